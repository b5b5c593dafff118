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


def build(source, out):
    ports, devices_list = netlist.read(source, "illa_ota")
    devices = {device.name: device for device in devices_list if device.model != "cparasitic"}
    builder = Builder("ota")
    block = Block("illa_ota")

    # tail mirror with its diode in the middle, then the sink diode
    y = 0.0
    tail = ["XMT1", "XMT2", "XMT3", "XMT0", "XMT4", "XMT5", "XMT6"]
    y = row(block, builder, devices, tail, y, gap=-r.TIE_WIDTH, mirror_right=False) + ROW_GAP

    # input pair in common centroid with dummies, sinks on both sides
    pair = {"rows": ["DABD", "DBAD"], "groups": {"A": ["XM1A", "XM1B"], "B": ["XM2A", "XM2B"]}}
    pair_bottom = y
    pair_top = wave_array(block, builder, devices, pair, y, {"d": "vss", "g": "vss", "s": "vss", "b": "vss"})
    sink = builder.part(devices["XM11"])
    unit_width = builder.part(devices["XM1A"]).box[2] - builder.part(devices["XM1A"]).box[0]
    pair_half = (len(pair["rows"][0]) * (unit_width - r.TIE_WIDTH) + r.TIE_WIDTH) / 2
    sink_width = sink.box[2] - sink.box[0]
    for name, sign in (("XM11", -1), ("XM12", 1)):
        x = -pair_half - GAP - sink_width if sign < 0 else pair_half + GAP
        tie_row(block, f"ota_sink_tie_{name}", x, x + sink_width, pair_bottom, "p", "vss")
        block.place(name, sink, x, pair_bottom + 2.0, terminals(devices[name]), mirror=sign > 0)
    diode = builder.part(devices["XM10"])
    diode_width = diode.box[2] - diode.box[0]
    x = -pair_half - 2 * GAP - sink_width - diode_width
    tie_row(block, "ota_diode_tie", x, x + diode_width, pair_bottom, "p", "vss")
    block.place("XM10", diode, x, pair_bottom + 2.0, terminals(devices["XM10"]))
    y = pair_top + ROW_GAP

    # channel
    channel = y
    order = ["vss", "tail", "in_p", "in_n", "o1n", "o1p", "ibias", "vbn", "vbp", "vcmfb", "zp", "zn", "out_p", "out_n", "vdd"]
    nets = {net for device in devices.values() for net in terminals(device).values()}
    count = len(nets | {"vss", "vdd"})
    y = channel + count * 1.0 + ROW_GAP

    # first-stage loads around the sink reference, second stage outside, in one well
    pmos = ["XM7", "XM3", "XM4", "XM9", "XM6", "XM5", "XM8"]
    pmos_bottom = y + 1.0
    pmos_top = row(block, builder, devices, pmos, pmos_bottom)
    left = min(one.box[0] for one in block.placed if one.name in pmos) - 0.6
    right = max(one.box[2] for one in block.placed if one.name in pmos) + 0.6
    tie_top = tie_row(block, "ota_ntap", left + 0.4, right - 0.4, pmos_top + 0.6, "n", "vdd")
    block.cell.add(gdstk.rectangle((snap(left), snap(pmos_bottom - 0.2)), (snap(right), snap(tie_top + 0.4)), **r.NWELL))

    # Miller capacitors and zero resistors at both ends
    cap = builder.part(devices["XCC1"])
    cap_width = cap.box[2] - cap.box[0]
    res = builder.part(devices["XRZ1"])
    for cap_name, res_name, sign in (("XCC1", "XRZ1", -1), ("XCC2", "XRZ2", 1)):
        x = left - 3.0 - cap_width if sign < 0 else right + 3.0
        block.place(cap_name, cap, x, pmos_bottom, terminals(devices[cap_name]))
        rx = x - 3.0 - (res.box[2] - res.box[0]) if sign < 0 else x + cap_width + 3.0
        block.place(res_name, res, rx, pmos_bottom, terminals(devices[res_name]))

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
