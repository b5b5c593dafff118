"""Drawn top cell: Gat.f only on Wave gates, symmetric risers, and its wiring within budget"""

import re
from pathlib import Path

import pytest

from layout import gatf, netlist

ROOT = Path(__file__).resolve().parents[1]
BUDGET_FF = {"in_p": 50, "in_n": 50, "outp": 200, "outn": 200}


@pytest.fixture(scope="module")
def top(drawn_amplifier):
    folder, (drawn, placed) = drawn_amplifier
    return folder, drawn, placed


def test_gatf_only_on_wave_gates(top):
    folder, _, _ = top
    stray, count, gates = gatf.unexplained(folder / "illa_amp.gds", "illa_amp", folder / "gatf")
    print(f"illa_amp: {count} Gat.f markers on {gates} Wave gates, {len(stray)} elsewhere")
    assert gates > 0
    assert count == gates
    assert not stray


def riser_x(drawn, net):
    return {round((box[0] + box[2]) / 2, 3) for layer, box, name in drawn.drawn
            if layer == "M5" and name == net and box[3] - box[1] > 20}


@pytest.mark.parametrize("pair", [("in_p", "in_n"), ("outp", "outn")])
def test_pair_risers_mirror(top, pair):
    _, drawn, _ = top
    left, right = (riser_x(drawn, net) for net in pair)
    print(f"{pair[0]} at {sorted(left)}, {pair[1]} at {sorted(right)}")
    assert left and right
    assert {-x for x in left} == right


def test_matched_blocks_on_one_axis(top):
    _, _, placed = top
    for name in ("illa_network", "illa_ota", "illa_cmfb"):
        one = placed[name]
        x0, _, x1, _ = one.extent
        print(f"{name}: x from {x0} to {x1}")
        assert abs(x0 + x1) < 0.5


def test_wire_loads_cover_the_record():
    record = (ROOT / "doc/runs/top_wiring.txt").read_text()
    measured = {m[1]: float(m[2]) for m in re.finditer(r"^  (\w+)\s+([\d.]+)$", record, re.M)}
    _, devices = netlist.read(ROOT / "circuit/illa_amp.spice", "illa_amp")
    loads = {d.nodes[0]: netlist.value(d.params["c"]) * 1e9 for d in devices if d.model == "cparasitic"}
    print(f"record {measured}, loads {loads}")
    assert measured
    for net, budget in BUDGET_FF.items():
        assert measured[net] <= budget
        assert loads[net] >= measured[net]
        assert loads[net] <= measured[net] + 1.0
