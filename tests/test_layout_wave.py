"""Wave unit layout: extracted W and L, and Gat.f only on Wave gates"""

import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from layout import gatf
from sizing import wave

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "tests/cases/wave/wave.toml"
GDS = ROOT / "build/gds"
EXTRACTED = ROOT / "build/extracted"
UM = 1e-6

UNITS = {
    "wave_pair_unit": (3.5, 4.55),
    "wave_tail_unit": (3.0, 3.9),
}


def build(name):
    r1, r2 = UNITS[name]
    width, length = wave.size(r1 * UM, r2 * UM)
    target = GDS / f"{name}.gds"
    target.unlink(missing_ok=True)
    subprocess.run([sys.executable, "-m", "layout.wave", name, f"{width / UM:.4f}", f"{length / UM:.4f}", str(target)],
                   cwd=ROOT, check=True)
    return target


@pytest.fixture(scope="module")
def extracted():
    for name in UNITS:
        build(name)
        (EXTRACTED / f"{name}.spice").unlink(missing_ok=True)
    run = subprocess.run(["signoff", "extract", str(CONFIG.relative_to(ROOT)), *UNITS], cwd=ROOT,
                         capture_output=True, text=True)
    print(run.stdout + run.stderr)
    return run


# Extracted size

@pytest.mark.parametrize("name", list(UNITS))
def test_extracted_size_matches_equation(extracted, name):
    r1, r2 = UNITS[name]
    width, length = wave.size(r1 * UM, r2 * UM)
    netlist = EXTRACTED / f"{name}.spice"
    assert netlist.is_file(), f"no extraction of {name}: {extracted.stdout}{extracted.stderr}"
    devices = [line for line in netlist.read_text().splitlines() if re.match(r"^X\S*\s.*sg13_lv_nmos", line)]
    assert len(devices) == 1, f"{name} extracted as {len(devices)} devices"
    w = float(re.search(r"\bw=([\d.]+)u", devices[0]).group(1)) * UM
    l = float(re.search(r"\bl=([\d.]+)u", devices[0]).group(1)) * UM
    print(f"{name}: extracted W = {w / UM:.4f} um, L = {l / UM:.4f} um; "
          f"equation W = {width / UM:.4f} um, L = {length / UM:.4f} um")
    assert w == pytest.approx(width, rel=0.005)
    assert l == pytest.approx(length, rel=0.005)


# Gat.f stand-in

def test_gatf_only_on_wave_gate(tmp_path):
    target = build("wave_pair_unit")
    stray, count, gates = gatf.unexplained(target, "wave_pair_unit", tmp_path)
    print(f"{count} Gat.f markers on {gates} Wave gates")
    assert gates == 1
    assert count == 1
    assert not stray


def test_gatf_check_catches_other_bent_gate(tmp_path):
    # An L-shaped gate outside any Wave cell must be reported
    cell = gdstk.Cell("bent")
    cell.add(gdstk.rectangle((0, 0), (3, 3), layer=1, datatype=0))
    cell.add(gdstk.Polygon([(1, -0.5), (1.5, -0.5), (1.5, 1.5), (3.5, 1.5), (3.5, 2), (1, 2)], layer=5, datatype=0))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    target = tmp_path / "bent.gds"
    library.write_gds(str(target))
    stray, count, gates = gatf.unexplained(target, "bent", tmp_path)
    assert count == 1 and gates == 0
    assert len(stray) == 1
