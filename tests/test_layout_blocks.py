"""Drawn core blocks, Wave and enclosed-gate: every Gat.f marker lies on a unit gate, and matched devices are
placed about the axis"""

import subprocess
import sys
from pathlib import Path

import pytest

from layout import gatf, illa_cmfb, illa_ota, netlist

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = {"illa_ota": ROOT / "layout/illa_ota.py", "illa_cmfb": ROOT / "layout/illa_cmfb.py"}
MODULES = {"illa_ota": illa_ota, "illa_cmfb": illa_cmfb}
PAIRS = {"illa_ota": ("pair_a", "pair_b"), "illa_cmfb": ("pair0", "pair1")}
# each core: the schematic suffix and the unit drawn
CORES = {"wave": "", "elt": "_elt"}
DRAWN = [(name, unit) for name in BLOCKS for unit in CORES]


def schematic(name, unit):
    return ROOT / f"circuit/{name}{CORES[unit]}.spice"


@pytest.mark.parametrize("name,unit", DRAWN)
def test_gatf_only_on_unit_gates(tmp_path, name, unit):
    target = tmp_path / f"{name}.gds"
    subprocess.run([sys.executable, str(BLOCKS[name]), "--netlist", str(schematic(name, unit)), "--unit", unit,
                    "--out", str(target)], cwd=ROOT, check=True)
    stray, count, gates = gatf.unexplained(target, name, tmp_path)
    print(f"{name} ({unit}): {count} Gat.f markers on {gates} unit gates, {len(stray)} elsewhere")
    assert gates > 0
    assert count == gates
    assert not stray


# Placement

def drawn(name, tmp_path, unit="wave"):
    module = MODULES[name]
    block = module.build(schematic(name, unit), tmp_path / f"{name}.gds", unit)
    _, listed = netlist.read(schematic(name, unit), name)
    role = module.roles({device.name: device for device in listed if device.model != "cparasitic"})
    boxes = {one.name: one.box for one in block.placed}
    return role, boxes


@pytest.mark.parametrize("name,unit", DRAWN)
def test_sides_mirror_about_axis(tmp_path, name, unit):
    role, boxes = drawn(name, tmp_path, unit)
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


@pytest.mark.parametrize("name,unit", DRAWN)
def test_pair_in_common_centroid(tmp_path, name, unit):
    role, boxes = drawn(name, tmp_path, unit)
    centres = []
    for key in PAIRS[name]:
        points = [((boxes[n][0] + boxes[n][2]) / 2, (boxes[n][1] + boxes[n][3]) / 2) for n in role[key]]
        centres.append((sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points)))
    print(f"{name}: pair centroids {centres}")
    assert centres[0] == pytest.approx(centres[1], abs=0.01)
    assert centres[0][0] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("unit", list(CORES))
def test_tail_diode_on_axis(tmp_path, unit):
    role, boxes = drawn("illa_ota", tmp_path, unit)
    (diode,) = role["tail_diode"]
    middle = (boxes[diode][0] + boxes[diode][2]) / 2
    print(f"illa_ota: tail diode {diode} centred at x = {middle:.3f} um")
    assert middle == pytest.approx(0.0, abs=0.01)


# Enclosed-gate core against the Wave core

@pytest.mark.parametrize("name", list(BLOCKS))
def test_elt_schematic_differs_only_in_units(name):
    _, wave_devices = netlist.read(schematic(name, "wave"), name)
    _, elt_devices = netlist.read(schematic(name, "elt"), name)
    wave_by_name = {device.name: device for device in wave_devices}
    elt_by_name = {device.name: device for device in elt_devices}
    assert list(wave_by_name) == list(elt_by_name)
    units = 0
    for device_name, wave in wave_by_name.items():
        elt = elt_by_name[device_name]
        assert (elt.model, elt.nodes) == (wave.model, wave.nodes), device_name
        if "ad" not in wave.params:
            assert elt.params == wave.params, device_name
            continue
        units += 1
        for key in ("w", "l"):
            assert netlist.value(elt.params[key]) == pytest.approx(netlist.value(wave.params[key]), rel=0.005), key
        assert elt.params["ng"] == "1"
        # The drain is the inner terminal, so its junction is the larger area and the shorter perimeter
        assert netlist.value(elt.params["ad"]) > netlist.value(elt.params["as"])
        assert netlist.value(elt.params["pd"]) < netlist.value(elt.params["ps"])
    print(f"{name}: {units} units replaced, every other device as in the Wave core")
    assert units >= 18


@pytest.mark.parametrize("name", list(BLOCKS))
def test_elt_core_keeps_the_placement(tmp_path, name):
    orders = {}
    for unit in CORES:
        role, boxes = drawn(name, tmp_path, unit)
        orders[unit] = {key: sorted(names, key=lambda n: (round(boxes[n][1], 3), round(boxes[n][0], 3)))
                        for key, names in role.items()}
    print(f"{name}: roles {sorted(orders['wave'])}")
    assert orders["elt"] == orders["wave"]
