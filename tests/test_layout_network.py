"""Drawn feedback network: interleaved striped strings and mirrored tap switches"""

from pathlib import Path

import pytest

from layout import illa_network, netlist

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "circuit/illa_network.spice"


@pytest.fixture(scope="module")
def network():
    _, listed = netlist.read(NETLIST, "illa_network")
    drawing = illa_network.Network({device.name: device for device in listed})
    drawing.build()
    return drawing


@pytest.fixture(scope="module")
def drawn(network):
    return network.role, {one.name: one for one in network.block.placed}


def test_every_port_labelled_on_metal(tmp_path):
    ports, _ = netlist.read(NETLIST, "illa_network")
    block = illa_network.build(NETLIST, tmp_path / "illa_network.gds")
    labels = {label.text: label.layer for label in block.cell.labels}
    print(labels)
    assert (tmp_path / "illa_network.gds").stat().st_size > 0
    assert set(ports) <= set(labels)


def stripe_length(one, unit):
    """Drawn length of a stripe, from its width against a unit stripe's."""
    return round(unit[1] + (one.box[2] - one.box[0]) - unit[0], 3)


def test_stripes_interleave_between_dummies(drawn):
    role, placed = drawn
    strings = [[name for name, _, _ in role[f"string{side}"]] for side in (0, 1)]
    stripes = sorted((one for one in placed.values() if one.part.kind == "rppd"), key=lambda one: -one.box[1])
    order = ["dummy" if one.name.startswith("dummy") else "P" if one.name in strings[0] else "N" for one in stripes]
    print(" ".join(order))
    assert order == ["dummy"] + ["P", "N"] * len(strings[0]) + ["dummy"]

    # one axis (a trim of odd grid steps sits half a step off), one pitch, and each N stripe as the P one above
    centres = [(one.box[0] + one.box[2]) / 2 for one in stripes]
    steps = {round(a.box[1] - b.box[1], 3) for a, b in zip(stripes, stripes[1:])}
    assert centres == pytest.approx([0.0] * len(stripes), abs=0.005)
    assert steps == {illa_network.PITCH}
    for p_name, n_name in zip(*strings):
        assert placed[p_name].box[2] - placed[p_name].box[0] == pytest.approx(placed[n_name].box[2] - placed[n_name].box[0])


def test_segments_are_units_and_one_trim(drawn):
    role, placed = drawn
    dummy = next(one for name, one in placed.items() if name.startswith("dummy"))
    unit = (dummy.box[2] - dummy.box[0], max(netlist.value(d.params["l"]) for d in netlist.read(NETLIST, "illa_network")[1]
                                             if d.model == "rppd"))
    for side in (0, 1):
        taps = role[f"nodes{side}"][1:]
        segment, found = [], []
        for name, _, leaving in role[f"string{side}"]:
            segment.append(stripe_length(placed[name], unit))
            if leaving in taps:
                found.append(segment)
                segment = []
        print(f"string {side}: {found}")
        assert len(found) == len(taps)
        for lengths in found:
            trims = [length for length in lengths if length != unit[1]]
            assert len(trims) <= 1
            assert len(lengths) - len(trims) >= 1


def test_switches_mirror_about_axis(drawn):
    role, placed = drawn
    for left, right in zip(role["switch0"], role["switch1"]):
        a, b = placed[left].box, placed[right].box
        print(f"{left} {a} mirrors {right} {b}")
        assert (round(-a[2], 3), round(a[1], 3), round(-a[0], 3), round(a[3], 3)) == tuple(round(v, 3) for v in b)
        assert placed[right].mirror and not placed[left].mirror
    assert len(role["switch0"]) == 3


def test_switches_face_the_top_edge(drawn):
    role, placed = drawn
    stripes_top = max(one.box[3] for one in placed.values() if one.part.kind == "rppd")
    caps_top = max(one.box[3] for one in placed.values() if one.part.kind == "cmim")
    for name in role["switch0"] + role["switch1"]:
        assert placed[name].box[1] > max(stripes_top, caps_top)


def test_tap_paths_mirror(network):
    role, placed = network.role, {one.name: one for one in network.block.placed}
    stripes_top = max(one.box[3] for one in placed.values() if one.part.kind == "rppd")

    def wires(net):
        shapes = [(layer, box) for layer, box, name in network.wires.shapes if name == net]
        above = sorted((layer, tuple(round(v, 3) for v in box)) for layer, box in shapes if box[1] >= stripes_top)
        length = sum(max(box[2] - box[0], box[3] - box[1]) for _, box in shapes)
        return above, length

    feeds = (illa_network.SIDES[0][1], illa_network.SIDES[1][1])
    pairs = list(zip(role["nodes0"][1:-1], role["nodes1"][1:-1])) + [feeds]
    for left, right in pairs:
        (above_left, length_left), (above_right, length_right) = wires(left), wires(right)
        mirrored = sorted((layer, (round(-box[2], 3), box[1], round(-box[0], 3), box[3])) for layer, box in above_left)
        print(f"{left}: {length_left:.2f} um of wire, {right}: {length_right:.2f} um")
        assert above_left and mirrored == above_right
        assert length_left == pytest.approx(length_right)
