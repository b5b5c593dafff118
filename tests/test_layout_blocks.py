"""Drawn core blocks: every Gat.f marker lies on a Wave gate, and matched devices are placed about the axis"""

import subprocess
import sys
from pathlib import Path

import pytest

from layout import gatf, illa_cmfb, illa_ota, netlist

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = {"illa_ota": ROOT / "layout/illa_ota.py", "illa_cmfb": ROOT / "layout/illa_cmfb.py"}
MODULES = {"illa_ota": illa_ota, "illa_cmfb": illa_cmfb}
PAIRS = {"illa_ota": ("pair_a", "pair_b"), "illa_cmfb": ("pair0", "pair1")}


@pytest.mark.parametrize("name", list(BLOCKS))
def test_gatf_only_on_wave_gates(tmp_path, name):
    target = tmp_path / f"{name}.gds"
    subprocess.run([sys.executable, str(BLOCKS[name]), "--out", str(target)], cwd=ROOT, check=True)
    stray, count, gates = gatf.unexplained(target, name, tmp_path)
    print(f"{name}: {count} Gat.f markers on {gates} Wave gates, {len(stray)} elsewhere")
    assert gates > 0
    assert count == gates
    assert not stray


# Placement

def drawn(name, tmp_path):
    module = MODULES[name]
    block = module.build(ROOT / f"circuit/{name}.spice", tmp_path / f"{name}.gds")
    _, listed = netlist.read(ROOT / f"circuit/{name}.spice", name)
    role = module.roles({device.name: device for device in listed if device.model != "cparasitic"})
    boxes = {one.name: one.box for one in block.placed}
    return role, boxes


@pytest.mark.parametrize("name", list(BLOCKS))
def test_sides_mirror_about_axis(tmp_path, name):
    role, boxes = drawn(name, tmp_path)
    checked = 0
    for key in role:
        if not key.endswith("0") or key[:-1] + "1" not in role:
            continue
        left = {(round(-b[2], 3), round(b[1], 3), round(-b[0], 3), round(b[3], 3)) for b in (boxes[n] for n in role[key])}
        right = {tuple(round(v, 3) for v in boxes[n]) for n in role[key[:-1] + "1"]}
        print(f"{name}: {key[:-1]} {sorted(role[key])} mirror {sorted(role[key[:-1] + '1'])}")
        assert left == right, f"{key[:-1]} is not mirrored about the axis"
        checked += len(left)
    assert checked >= 8


@pytest.mark.parametrize("name", list(BLOCKS))
def test_pair_in_common_centroid(tmp_path, name):
    role, boxes = drawn(name, tmp_path)
    centres = []
    for key in PAIRS[name]:
        points = [((boxes[n][0] + boxes[n][2]) / 2, (boxes[n][1] + boxes[n][3]) / 2) for n in role[key]]
        centres.append((sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points)))
    print(f"{name}: pair centroids {centres}")
    assert centres[0] == pytest.approx(centres[1], abs=0.01)
    assert centres[0][0] == pytest.approx(0.0, abs=0.01)


def test_tail_diode_on_axis(tmp_path):
    role, boxes = drawn("illa_ota", tmp_path)
    (diode,) = role["tail_diode"]
    middle = (boxes[diode][0] + boxes[diode][2]) / 2
    print(f"illa_ota: tail diode {diode} centred at x = {middle:.3f} um")
    assert middle == pytest.approx(0.0, abs=0.01)
