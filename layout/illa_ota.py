# ILLA OTA layout

import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import netlist, parts  # noqa: E402
from layout import rules as r  # noqa: E402
from layout.route import Block  # noqa: E402
from layout.wave import snap  # noqa: E402
from sizing import wave as sizing  # noqa: E402

UM = 1e-6
PAIR_UNIT = sizing.size(3.5 * UM, 4.55 * UM)
TAIL_UNIT = sizing.size(3.0 * UM, 3.9 * UM)
GAP = 1.0
ROW_GAP = 2.0


class Builder:
    """Parts for the devices of one subcircuit, one cell per distinct size."""

    def __init__(self, prefix):
        self.prefix = prefix
        self.cache = {}

    def part(self, device):
        p = device.params
        model = device.model
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            w, l, ng = netlist.value(p["w"]), netlist.value(p["l"]), int(p.get("ng", 1))
            for unit, (uw, ul) in (("wave_pair_unit", PAIR_UNIT), ("wave_tail_unit", TAIL_UNIT)):
                if model == "sg13_lv_nmos" and abs(w / (uw / UM) - 1) < 0.01 and abs(l / (ul / UM) - 1) < 0.01:
                    return self.cached(unit, lambda: parts.wave_part(unit, uw / UM, ul / UM))
            kind = "nmos" if model.endswith("nmos") else "pmos"
            name = f"{self.prefix}_{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
            return self.cached(name, lambda: parts.mos(name, kind, w, l, ng))
        if model == "rppd":
            w, l, b = netlist.value(p["w"]), netlist.value(p["l"]), int(p.get("b", 0))
            name = f"{self.prefix}_rppd_w{w:g}_l{l:g}_b{b}".replace(".", "p")
            return self.cached(name, lambda: parts.rppd(name, w, l, b))
        if model == "cap_cmim":
            w, l = netlist.value(p["w"]), netlist.value(p["l"])
            name = f"{self.prefix}_cmim_w{w:g}_l{l:g}".replace(".", "p")
            return self.cached(name, lambda: parts.cmim(name, w, l))
        raise ValueError(f"{device.name}: no part for {model}")

    def cached(self, name, make):
        if name not in self.cache:
            self.cache[name] = make()
        return self.cache[name]


def terminals(device):
    """Part pin names to nets."""
    if device.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        d, g, s, b = device.nodes
        return {"d": d, "g": g, "s": s, "b": b}
    if device.model == "rppd":
        return {"a": device.nodes[0], "b": device.nodes[1]}
    return {"plus": device.nodes[0], "minus": device.nodes[1]}


def row(block, builder, devices, names, y, gap=GAP, mirror_right=True):
    """Place named devices left to right, centred on x = 0; the right half is mirrored. Returns the row's top."""
    chosen = [devices[name] for name in names]
    made = [builder.part(device) for device in chosen]
    widths = [part.box[2] - part.box[0] for part in made]
    total = sum(widths) + gap * (len(made) - 1)
    x = -total / 2
    top = y
    for index, (device, part, width) in enumerate(zip(chosen, made, widths)):
        centre = x + width / 2
        mirror = mirror_right and part.kind not in ("wave", "cmim") and centre > 0.01
        block.place(device.name, part, snap(x), y, terminals(device), mirror=mirror)
        top = max(top, y + part.box[3] - part.box[1])
        x += width + gap
    return top


def wave_array(block, builder, devices, pattern, y, dummy_nets):
    """Wave units in rows of the pattern, letters naming the device groups, D a dummy. Returns the top."""
    groups = {letter: list(names) for letter, names in pattern["groups"].items()}
    any_device = devices[next(iter(groups.values()))[0]]
    part = builder.part(any_device)
    width, height = part.box[2] - part.box[0], part.box[3] - part.box[1]
    top = y
    for line in reversed(pattern["rows"]):
        pitch = width - r.TIE_WIDTH
        x = -(pitch * len(line) + r.TIE_WIDTH) / 2
        for index, letter in enumerate(line):
            if letter == "D":
                name = f"dummy_{len(block.placed)}"
                block.place(name, part, snap(x), y, dict(dummy_nets))
            else:
                device = devices[groups[letter].pop(0)]
                if builder.part(device) is not part:
                    raise ValueError(f"{device.name} is not the array's unit")
                block.place(device.name, part, snap(x), y, terminals(device))
            x += pitch
        y += height - r.TIE_WIDTH
        top = y + r.TIE_WIDTH
    return top


def tie_row(block, name, left, right, y, kind, net):
    length = snap(right - left)
    part = (parts.ptap_strip if kind == "p" else parts.ntap_strip)(name, length)
    block.place(name, part, snap(left), snap(y), {"b": net})
    return y + part.box[3] - part.box[1]


def is_unit(device, size):
    if device.model != "sg13_lv_nmos":
        return False
    w, l = netlist.value(device.params["w"]), netlist.value(device.params["l"])
    return abs(w / (size[0] / UM) - 1) < 0.01 and abs(l / (size[1] / UM) - 1) < 0.01


def centroid(count):
    """Rows of A and B units in common centroid (AB over BA, ABBA over BAAB), a dummy at each end."""
    if count % 2:
        raise ValueError("the pair needs an even count of units a side")
    first = "AB" if count == 2 else "".join("ABBA"[k % 4] for k in range(count))
    second = first.translate(str.maketrans("AB", "BA"))
    return ["D" + first + "D", "D" + second + "D"]


def interleave(first, second):
    out = []
    for a, b in zip(first, second):
        out += [a, b]
    return out + first[len(second):] + second[len(first):]


def build(source, out):
    ports, devices_list = netlist.read(source, "illa_ota")
    devices = {device.name: device for device in devices_list if device.model != "cparasitic"}
    builder = Builder("ota")
    block = Block("illa_ota")
    net = {name: terminals(device) for name, device in devices.items()}
    by_model = lambda model: [name for name, device in devices.items() if device.model == model]  # noqa: E731

    # sort the devices into their places
    pair_a = [name for name, device in devices.items() if is_unit(device, PAIR_UNIT) and net[name]["g"] == "in_p"]
    pair_b = [name for name, device in devices.items() if is_unit(device, PAIR_UNIT) and net[name]["g"] == "in_n"]
    tail = [name for name, device in devices.items() if is_unit(device, TAIL_UNIT)]
    tail_diode = [name for name in tail if net[name]["d"] == net[name]["g"]]
    tail_out = [name for name in tail if name not in tail_diode]
    plain_n = [name for name in by_model("sg13_lv_nmos") if name not in pair_a + pair_b + tail]
    sinks = {side: [name for name in plain_n if net[name]["d"] == side] for side in ("out_p", "out_n")}
    other_n = [name for name in plain_n if name not in sinks["out_p"] + sinks["out_n"]]
    pmos = by_model("sg13_lv_pmos")
    second = {side: [name for name in pmos if net[name]["d"] == side] for side in ("out_p", "out_n")}
    loads = {side: [name for name in pmos if net[name]["d"] == side] for side in ("o1n", "o1p")}
    other_p = [name for name in pmos if name not in sum(second.values(), []) + sum(loads.values(), [])]
    caps = {net[name]["plus"]: name for name in by_model("cap_cmim")}
    resistors = by_model("rppd")

    # tail mirror with its diode in the middle
    y = 0.0
    half = len(tail_out) // 2
    order = tail_out[:half] + tail_diode + tail_out[half:]
    y = row(block, builder, devices, order, y, gap=-r.TIE_WIDTH, mirror_right=False) + ROW_GAP

    # input pair in common centroid with dummies, sinks on both sides, other NMOS beyond
    pair = {"rows": centroid(len(pair_a)), "groups": {"A": pair_a, "B": pair_b}}
    if len(pair_a) != len(pair_b):
        raise ValueError("the pair's sides differ in unit count")
    pair_bottom = y
    pair_top = wave_array(block, builder, devices, pair, y, {"d": "vss", "g": "vss", "s": "vss", "b": "vss"})
    unit_width = builder.part(devices[pair_a[0]]).box[2] - builder.part(devices[pair_a[0]]).box[0]
    pair_half = (len(pair["rows"][0]) * (unit_width - r.TIE_WIDTH) + r.TIE_WIDTH) / 2
    for side, sign in (("out_p", -1), ("out_n", 1)):
        x = -pair_half - GAP if sign < 0 else pair_half + GAP
        names = sinks[side] + (other_n if sign < 0 else [])
        for name in names:
            part = builder.part(devices[name])
            width = part.box[2] - part.box[0]
            left = x - width if sign < 0 else x
            tie_row(block, f"ota_tie_{name}", left, left + width, pair_bottom, "p", "vss")
            block.place(name, part, left, pair_bottom + 2.0, net[name], mirror=sign > 0)
            x += sign * (width + GAP)
    y = pair_top + ROW_GAP

    # channel
    channel = y
    order = ["vss", "tail", "in_p", "in_n", "o1n", "o1p", "ibias", "vbn", "vbp", "vcmfb", "zp", "zn", "out_p", "out_n", "vdd"]
    nets = {name for terminal in net.values() for name in terminal.values()}
    y = channel + len(nets | {"vss", "vdd"}) * 1.0 + ROW_GAP

    # first-stage loads around the other PMOS, second stage outside, in one well
    k = (len(loads["o1n"]) + 1) // 2
    left_loads = interleave(loads["o1n"][:k], loads["o1p"][:k])
    right_loads = interleave(loads["o1n"][k:], loads["o1p"][k:])[::-1]
    placement = second["out_p"] + left_loads + other_p + right_loads + second["out_n"]
    pmos_bottom = y + 1.0
    pmos_top = row(block, builder, devices, placement, pmos_bottom)
    left = min(one.box[0] for one in block.placed if one.name in placement) - 0.6
    right = max(one.box[2] for one in block.placed if one.name in placement) + 0.6
    tie_top = tie_row(block, "ota_ntap", left + 0.4, right - 0.4, pmos_top + 0.6, "n", "vdd")
    block.cell.add(gdstk.rectangle((snap(left), snap(pmos_bottom - 0.2)), (snap(right), snap(tie_top + 0.4)), **r.NWELL))

    # Miller capacitors and zero resistors at both ends
    for side, sign in (("o1n", -1), ("o1p", 1)):
        cap_name = caps[side]
        cap = builder.part(devices[cap_name])
        cap_width = cap.box[2] - cap.box[0]
        x = left - 3.0 - cap_width if sign < 0 else right + 3.0
        block.place(cap_name, cap, x, pmos_bottom, net[cap_name])
        zero = [name for name in resistors if net[cap_name]["minus"] in net[name].values()]
        for res_name in zero:
            res = builder.part(devices[res_name])
            rx = x - 3.0 - (res.box[2] - res.box[0]) if sign < 0 else x + cap_width + 3.0
            block.place(res_name, res, rx, pmos_bottom, net[res_name])

    unplaced = set(devices) - {one.name for one in block.placed}
    if unplaced:
        raise ValueError(f"no place for {sorted(unplaced)}")
    tracks, spans = block.route(channel, order=order)
    for port in ports:
        xs = spans[port]
        block.label(port, (min(xs) + max(xs)) / 2, tracks[port])
    block.write(out)
    x0, y0, x1, y1 = block.extent()
    print(f"illa_ota: {len(block.placed)} parts, {len(tracks)} nets, {x1 - x0:.1f} um by {y1 - y0:.1f} um, wrote {out}")
    return block


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the ILLA OTA")
    parser.add_argument("--netlist", type=Path, default=ROOT / "circuit/illa_ota.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build/gds/illa_ota.gds")
    arguments = parser.parse_args(argv)
    build(arguments.netlist, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
