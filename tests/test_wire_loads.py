"""Top-level wiring capacitance from extracted netlists"""

from pathlib import Path

import pytest

from sizing import wire_loads

CASES = Path(__file__).resolve().parent / "cases"
NETS = {"left": {"p": "a"}, "right": {"q": "a", "r": "b"}}


def read(name):
    return wire_loads.net_capacitance((CASES / f"wiring_{name}.spice").read_text())


def test_net_totals():
    top = read("top")
    print(top)
    assert top["a"] == pytest.approx(4e-15)
    assert top["b"] == pytest.approx(6e-15)
    assert top["vss"] == pytest.approx(10e-15)


def test_top_level_less_blocks():
    loads = wire_loads.top_level(read("top"), {"left": read("left"), "right": read("right")}, NETS)
    print(loads)
    # a: 4 fF in the top, 1 on left's p and 0.75 on right's q
    assert loads["a"] == pytest.approx(2.25e-15)
    # b: 6 fF in the top, 4.25 on right's r
    assert loads["b"] == pytest.approx(1.75e-15)


def test_blocks_in_either_order():
    blocks = {"right": read("right"), "left": read("left")}
    nets = {"right": NETS["right"], "left": NETS["left"]}
    assert wire_loads.top_level(read("top"), blocks, nets) == pytest.approx(
        wire_loads.top_level(read("top"), {"left": read("left"), "right": read("right")}, NETS))


def test_missing_block_fails():
    with pytest.raises(wire_loads.WiringError):
        wire_loads.top_level(read("top"), {"left": read("left")}, NETS)


def test_net_missing_from_top_fails():
    with pytest.raises(wire_loads.WiringError):
        wire_loads.top_level(read("top"), {"left": read("left"), "right": read("right")},
                             {"left": {"p": "a"}, "right": {"q": "c"}})


def test_garbled_capacitor_fails():
    with pytest.raises(wire_loads.WiringError):
        wire_loads.net_capacitance("Cw0 a vss 3e-15\nCw1 a b one\n")
    with pytest.raises(wire_loads.WiringError):
        wire_loads.net_capacitance("Cw0 a vss\n")


def test_netlist_without_wiring_fails():
    with pytest.raises(wire_loads.WiringError):
        wire_loads.net_capacitance("X0 a b vss vss sg13_lv_nmos w=1u l=1u\n")
