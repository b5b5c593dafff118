"""Enclosed-gate unit layout: extracted size and junctions, and Gat.f only on its gate"""

import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from layout import elt, gatf
from layout import rules as r
from layout.wave import write

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/elt"
CONFIG = CASES / "elt.toml"
GDS = ROOT / "build/gds"
EXTRACTED = ROOT / "build/extracted"
UM = 1e-6
NAMES = {kind: f"elt_{kind}_unit" for kind in elt.SIZES}


def build(kind):
    target = GDS / f"{NAMES[kind]}.gds"
    target.unlink(missing_ok=True)
    subprocess.run([sys.executable, "-m", "layout.elt", "draw", kind, str(target)], cwd=ROOT, check=True)
    return target


@pytest.fixture(scope="module")
def extracted():
    for kind, name in NAMES.items():
        build(kind)
        (EXTRACTED / f"{name}.spice").unlink(missing_ok=True)
    run = subprocess.run(["signoff", "extract", str(CONFIG.relative_to(ROOT)), *NAMES.values()], cwd=ROOT,
                         capture_output=True, text=True)
    print(run.stdout + run.stderr)
    return {kind: EXTRACTED / f"{name}.spice" for kind, name in NAMES.items()}


# Extracted size and junctions

@pytest.mark.parametrize("kind", list(elt.SIZES))
def test_extracted_size_matches_wave_unit(extracted, kind):
    size = elt.SIZES[kind]
    found = elt.device(extracted[kind])
    print(f"{NAMES[kind]}: extracted W = {found['w'] / UM:.4f} um, L = {found['l'] / UM:.4f} um; "
          f"Wave unit W = {size.w} um, L = {size.l} um")
    assert found["w"] == pytest.approx(size.w * UM, rel=0.005)
    assert found["l"] == pytest.approx(size.l * UM, rel=0.005)


@pytest.mark.parametrize("kind", list(elt.SIZES))
def test_junctions_match_schematic(extracted, kind):
    found = elt.device(extracted[kind])
    entered = elt.device(CASES / f"{NAMES[kind]}.spice")
    for key in ("w", "l", "ad", "pd", "as", "ps"):
        print(f"{NAMES[kind]}: {key} extracted {found[key]:.5g}, schematic {entered[key]:.5g}")
        assert found[key] == pytest.approx(entered[key], rel=0.01), key


@pytest.mark.parametrize("kind", list(elt.SIZES))
def test_drain_is_inside_ring(extracted, kind):
    # The inner region is a regular octagon of apothem a1, and the source band is the smaller one
    a1 = elt.SIZES[kind].a1 * UM
    found = elt.device(extracted[kind])
    area, perimeter = 8 * math.tan(math.pi / 8) * a1 ** 2, 16 * math.tan(math.pi / 8) * a1
    print(f"{NAMES[kind]}: ad = {found['ad'] / 1e-12:.3f} p against {area / 1e-12:.3f} p, "
          f"pd = {found['pd'] / UM:.3f} u against {perimeter / UM:.3f} u, as = {found['as'] / 1e-12:.3f} p")
    assert found["ad"] == pytest.approx(area, rel=0.05)
    assert found["pd"] == pytest.approx(perimeter, rel=0.05)
    assert found["ad"] > found["as"]
    assert found["pd"] < found["ps"]


# Placement part

@pytest.mark.parametrize("kind", list(elt.SIZES))
def test_part_has_wave_pins(kind):
    made = elt.part(f"elt_{kind}_check", kind)
    assert made.kind == "elt"
    assert made.box == made.unit.box
    assert sorted(pin.net for pin in made.pins) == ["b", "b", "d", "g", "s"]
    x0, y0, x1, y1 = made.box
    for pin in made.pins:
        assert pin.layer == "M2"
        if pin.net == "b":
            middle = (pin.rect[1] + pin.rect[3]) / 2
            assert min(abs(middle - y0), abs(middle - y1)) == pytest.approx(r.TIE_WIDTH / 2), pin
            assert (pin.rect[0], pin.rect[2]) == pytest.approx((x0, x1)), pin
        else:
            assert x0 + r.TIE_WIDTH <= pin.rect[0] < pin.rect[2] <= x1 - r.TIE_WIDTH, pin
            assert y0 + r.TIE_WIDTH <= pin.rect[1] < pin.rect[3] <= y1 - r.TIE_WIDTH, pin


def test_unit_name_needs_prefix():
    with pytest.raises(ValueError):
        elt.unit("pair_unit", 3.155, 1.05)


# Gat.f stand-in

def test_gatf_once_on_unit_gate(tmp_path):
    target = build("pair")
    stray, count, gates = gatf.unexplained(target, NAMES["pair"], tmp_path)
    print(f"{count} Gat.f markers on {gates} unit gates")
    assert gates == 1
    assert count == 1
    assert not stray


def test_gatf_once_per_unit_in_abutted_row(tmp_path):
    made = elt.part("elt_pair_row_unit", "pair")
    pitch = made.box[2] - made.box[0] - r.TIE_WIDTH
    row = gdstk.Cell("row")
    for k in range(3):
        row.add(gdstk.Reference(made.cell, (k * pitch, 0)))
    target = tmp_path / "row.gds"
    write([row, made.cell], target)
    stray, count, gates = gatf.unexplained(target, "row", tmp_path)
    print(f"{count} Gat.f markers on {gates} unit gates in a row of three")
    assert gates == 3
    assert count == 3
    assert not stray


# Netlist reading

LINE = "X0 d g s vss sg13_lv_nmos ad=32.97087p pd=20.815u as=14.58655p ps=59.19u w=25.135u l=1.05u pre_layout=0"


def netlist(tmp_path, *lines):
    path = tmp_path / "unit.spice"
    path.write_text("\n".join([".subckt unit d g s vss", *lines, ".ends unit"]) + "\n")
    return path


def test_device_reads_values(tmp_path):
    found = elt.device(netlist(tmp_path, LINE, "Cw0 d g 3.409e-16"))
    assert found["w"] == pytest.approx(25.135e-6)
    assert found["l"] == pytest.approx(1.05e-6)
    assert found["ad"] == pytest.approx(32.97087e-12)
    assert found["as"] == pytest.approx(14.58655e-12)
    assert found["pd"] == pytest.approx(20.815e-6)
    assert found["ps"] == pytest.approx(59.19e-6)


def test_device_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        elt.device(tmp_path / "none.spice")


@pytest.mark.parametrize("lines", [
    [LINE.replace(" ps=59.19u", "")],
    [LINE.replace("w=25.135u", "w=25.1x35u")],
    [LINE.replace("as=14.58655p", "as=0")],
    [LINE, LINE.replace("X0", "X1")],
    ["Cw0 d g 3.409e-16"],
], ids=["no ps", "garbled w", "zero as", "two devices", "no device"])
def test_device_bad_netlist_fails(tmp_path, lines):
    with pytest.raises(ValueError):
        elt.device(netlist(tmp_path, *lines))


# Trim loop on a stand-in extraction

def stand_in(monkeypatch, width):
    def extract(kind, a1, folder):
        return {"w": width(a1) * UM, "l": elt.SIZES[kind].l * UM, "line": ""}
    monkeypatch.setattr(elt, "extract", extract)


@pytest.mark.parametrize("below, expected", [(0.01, 3.105), (0.025, 3.11)])
def test_trim_picks_nearer_grid_point(monkeypatch, tmp_path, below, expected):
    # W rises 0.033 um a grid step, and the target lies 0.01 or 0.025 um above W at a1 = 3.105 um
    target = elt.SIZES["pair"].w
    stand_in(monkeypatch, lambda a1: target + 6.6 * (a1 - 3.105) - below)
    a1, found = elt.trim("pair", tmp_path)
    print(f"target {target} um reached at a1 = {a1:.3f} um, W = {found['w'] / UM:.4f} um")
    assert a1 == pytest.approx(expected)


def test_trim_fails_without_convergence(monkeypatch, tmp_path):
    stand_in(monkeypatch, lambda a1: 30.0)
    with pytest.raises(RuntimeError):
        elt.trim("pair", tmp_path, tries=4)
