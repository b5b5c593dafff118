# ILLA feedback network layout

import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import netlist, parts, place  # noqa: E402
from layout import rules as r  # noqa: E402
from layout.place import Builder, height, terminals, tie_strip, width  # noqa: E402
from layout.route import Block  # noqa: E402
from layout.wave import snap  # noqa: E402

# Each string: its input port, the OTA input that its switches feed, its output port
SIDES = (("inp", "in_p", "out_n"), ("inn", "in_n", "out_p"))
PITCH = 5.0
WIRE = 0.5
COLUMN = 1.0
ROW = 1.0
CAP_GAP = 2.0
DRIVER_PITCH = 4.5
WELL_SPACE = 1.8
WELL_OVER_ACTIVE = 0.31
WELL_OVER_TAP = 0.24
TIE = 0.5
TIE_TO_STRIPE = 0.81
METAL = {"M2": r.M2, "M3": r.M3, "M4": r.M4}
VIAS = {("M2", "M3"): r.VIA2, ("M3", "M4"): r.VIA3}
VIA_PAD = 0.145
SPACE = 0.24


def chain(devices, start):
    """The stripes of the string that starts at a port, in order, each with the nodes it enters and leaves by."""
    stripes = {name: device for name, device in devices.items() if device.model == "rppd"}
    found, node, used = [], start, set()
    while True:
        following = [name for name, device in stripes.items() if name not in used and node in device.nodes[:2]]
        if not following:
            return found
        if len(following) > 1:
            raise ValueError(f"the string forks at {node}: {following}")
        name = following[0]
        a, b = stripes[name].nodes[:2]
        leaving = b if a == node else a
        found.append((name, node, leaving))
        used.add(name)
        node = leaving


def roles(devices):
    """Sort the devices into their places by what they connect to."""
    net = {name: terminals(device) for name, device in devices.items()}
    pmos = [name for name in devices if devices[name].model == "sg13_lv_pmos"]
    found = {}
    for index, (start, feed, end) in enumerate(SIDES):
        string = chain(devices, start)
        if not string or string[-1][2] != end:
            raise ValueError(f"the string from {start} does not end at {end}")
        along = [start] + [leaving for _, _, leaving in string]
        switches = sorted((name for name in pmos if net[name]["s"] == feed and net[name]["d"] in along),
                          key=lambda name: along.index(net[name]["d"]))
        nodes = [start] + [net[name]["d"] for name in switches] + [end]
        caps = []
        for first, last in zip(nodes, nodes[1:]):
            shunt = [name for name, device in devices.items() if device.model == "cap_cmim" and device.nodes[:2] == [first, last]]
            if len(shunt) != 1:
                raise ValueError(f"no single cap_cmim from {first} to {last}")
            caps += shunt
        found[f"string{index}"] = string
        found[f"switch{index}"] = switches
        found[f"cap{index}"] = caps
        found[f"nodes{index}"] = nodes
    gates = [net[name]["g"] for name in found["switch0"]]
    if gates != [net[name]["g"] for name in found["switch1"]]:
        raise ValueError("the two strings' switches take different gates")
    taken = set(found["switch0"] + found["switch1"])
    for kind in ("nmos", "pmos"):
        drivers = [name for name in devices if devices[name].model == f"sg13_lv_{kind}" and name not in taken]
        found[f"driver_{kind[0]}"] = [next(name for name in drivers if net[name]["d"] == gate) for gate in gates]
    return found


class Wires:
    """Metal drawn by hand, with the net of every shape, checked for shorts before the cell is written."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = []

    def rect(self, layer, box, net):
        box = tuple(snap(v) for v in box)
        self.cell.add(gdstk.rectangle(box[:2], box[2:], **METAL[layer]))
        self.shapes.append((layer, box, net))

    def line(self, layer, start, end, net, width=WIRE, over=None):
        """A straight wire between two points, carried past each by half its width or by over."""
        (x0, y0), (x1, y1) = start, end
        half = width / 2
        past = half if over is None else over
        if x0 == x1:
            box = (x0 - half, min(y0, y1) - past, x0 + half, max(y0, y1) + past)
        else:
            box = (min(x0, x1) - past, y0 - half, max(x0, x1) + past, y0 + half)
        self.rect(layer, box, net)

    def via(self, x, y, lower, upper, net):
        corner = (snap(x - r.VIA / 2), snap(y - r.VIA / 2))
        self.cell.add(gdstk.rectangle(corner, (snap(corner[0] + r.VIA), snap(corner[1] + r.VIA)), **VIAS[lower, upper]))
        for layer in (lower, upper):
            self.rect(layer, (x - VIA_PAD, y - VIA_PAD, x + VIA_PAD, y + VIA_PAD), net)

    def check(self, block):
        """Raise on shapes of different nets, pins included, that touch or lie closer than the metal space."""
        shapes = self.shapes + [(pin.layer, pin.rect, pin.net) for one in block.placed for pin in one.pins()]
        for layer in METAL:
            boxes = sorted((box, net) for name, box, net in shapes if name == layer)
            for k, (a, net_a) in enumerate(boxes):
                for b, net_b in boxes[k + 1:]:
                    if b[0] > a[2] + SPACE - 1e-6:
                        break
                    if net_a != net_b and b[1] < a[3] + SPACE - 1e-6 and a[1] < b[3] + SPACE - 1e-6:
                        raise ValueError(f"{layer}: {net_a} at {a} is too close to {net_b} at {b}")


class Network:
    """Placement and wiring of the strings, their shunts, the tap switches and their drivers."""

    def __init__(self, devices):
        self.devices = devices
        self.role = roles(devices)
        self.block = Block("illa_network")
        self.builder = Builder("net")
        self.wires = Wires(self.block.cell)
        self.along = {}
        lengths = [[self.length(name) for name, _, _ in self.role[f"string{side}"]] for side in (0, 1)]
        if lengths[0] != lengths[1]:
            raise ValueError("the two strings differ in their stripes")
        self.width_param = devices[self.role["string0"][0][0]].params["w"]
        self.unit = max(lengths[0])
        self.count = len(lengths[0])
        unit = self.stripe(self.unit)
        self.head = max(abs(v) for pin in unit.pins for v in pin.rect[0::2])
        self.inner = snap(self.head + COLUMN)
        self.outer = snap(self.head + 2 * COLUMN)

    def length(self, name):
        return netlist.value(self.devices[name].params["l"])

    def stripe(self, length):
        """A stripe lying along x, centred on the origin."""
        if length not in self.along:
            device = netlist.Device("stripe", [], "rppd", {"w": self.width_param, "l": f"{length}u"})
            part = parts.turned(self.builder.part(device), f"net_rppd_l{length:g}_along".replace(".", "p"), -1)
            x0, y0, x1, y1 = part.box
            dx, dy = snap(-(x0 + x1) / 2), snap(-(y0 + y1) / 2)

            def moved(box):
                return (snap(box[0] + dx), snap(box[1] + dy), snap(box[2] + dx), snap(box[3] + dy))

            cell = gdstk.Cell(part.name + "_c")
            cell.add(gdstk.Reference(part.cell, (dx, dy)))
            cell.flatten()
            pins = [parts.Pin(pin.net, pin.layer, moved(pin.rect)) for pin in part.pins]
            self.along[length] = parts.Part(cell.name, cell, moved(part.box), pins=pins, kind="rppd")
        return self.along[length]

    def row(self, index):
        return -index * PITCH

    def column(self, sign, place):
        """x of the near column of a string's port or tap, counted outward from the jumpers."""
        return snap(sign * (self.head + (3 + place) * COLUMN))

    def head_x(self, name, sign):
        return snap(sign * (self.length(name) / 2 + self.head - self.unit / 2 - 0.2))

    def stub(self, name, y, sign, x, net):
        """Metal2 from a stripe's head on the given side out to x."""
        self.wires.line("M2", (self.head_x(name, sign), y), (x, y), net)

    def stripe_row(self, side, index):
        return self.row(2 * index + 1 + side)

    # Strings

    def strings(self):
        """Stripes interleaved P, N, P, N ... down the column with a dummy at each end, each string a serpentine.
        Returns the y of the substrate ties at the top and bottom."""
        ties = [self.dummy(0, 1), self.dummy(2 * self.count + 1, -1)]
        for side, sign in ((0, -1), (1, 1)):
            for index, (name, entering, leaving) in enumerate(self.role[f"string{side}"]):
                # Even stripes run from the near end, where the switches and caps are, to the far end
                near, far = (entering, leaving) if index % 2 == 0 else (leaving, entering)
                part = self.stripe(self.length(name))
                y = self.stripe_row(side, index)
                self.block.place(name, part, part.box[0], snap(y + part.box[1]), {"a": near, "b": far}, mirror=sign > 0)
            self.jumpers(side, sign)
        return ties

    def dummy(self, index, outward):
        """A unit stripe with both heads on a substrate tie beside it."""
        part = self.stripe(self.unit)
        y = self.row(index)
        self.block.place(f"dummy{index}", part, part.box[0], snap(y + part.box[1]), {"a": "vss", "b": "vss"})
        edge = part.box[3] if outward > 0 else part.box[1] - TIE
        tie_y = snap(y + edge + outward * TIE_TO_STRIPE)
        tie_strip(self.block, f"tie_dummy{index}", -self.head, self.head, tie_y, "p", "vss")
        for sign in (-1, 1):
            x = snap(sign * (self.head - 0.2))
            self.wires.line("M2", (x, y), (x, tie_y + TIE / 2), "vss", width=0.4)
        return tie_y

    def jumpers(self, side, sign):
        """Join each stripe to the next at alternate ends, near pairs on the outer column and far pairs on the inner."""
        string = self.role[f"string{side}"]
        for index, ((name, _, node), (following, _, _)) in enumerate(zip(string, string[1:])):
            upper, lower = self.stripe_row(side, index), self.stripe_row(side, index + 1)
            at_far = index % 2 == 0
            end = -sign if at_far else sign
            x = snap(end * (self.inner if at_far else self.outer))
            for stripe, y in ((name, upper), (following, lower)):
                self.stub(stripe, y, end, x, node)
                self.wires.via(x, y, "M2", "M3", node)
            self.wires.line("M3", (x, upper), (x, lower), node)

    def node_points(self, side, sign):
        """Where each port and tap of a string reaches its near column, as (node, x, y)."""
        string = self.role[f"string{side}"]
        points = []
        for place_index, node in enumerate(self.role[f"nodes{side}"]):
            x = self.column(sign, place_index)
            if place_index == 0:
                name, y = string[0][0], self.stripe_row(side, 0)
                self.stub(name, y, sign, x, node)
                self.wires.via(x, y, "M2", "M3", node)
                points.append((node, x, y))
                continue
            index = next(k for k, (_, _, leaving) in enumerate(string) if leaving == node)
            name, y = string[index][0], self.stripe_row(side, index)
            if index % 2 == 1:
                self.stub(name, y, sign, x, node)
                self.wires.via(x, y, "M2", "M3", node)
            else:
                # The node lies at the far end: Metal4 brings it back over the stripes
                far = snap(-sign * self.inner)
                if index + 1 < len(string):
                    y = self.row(2 * index + 2 + side)
                else:
                    self.stub(name, y, -sign, far, node)
                    self.wires.via(far, y, "M2", "M3", node)
                    self.wires.line("M3", (far, y), (far, y), node)
                self.wires.via(far, y, "M3", "M4", node)
                self.wires.line("M4", (far, y), (x, y), node)
                self.wires.via(x, y, "M3", "M4", node)
            points.append((node, x, y))
        return points

    # Shunts

    def shunts(self, side, sign, top):
        """cap_cmim shunts stacked beside the column from top down, each lower pad on the next upper pad.
        Returns the pads' x and each node's y on them."""
        names = self.role[f"cap{side}"]
        made = [self.builder.part(self.devices[name]) for name in names]
        widest = max(width(part) for part in made)
        centre = snap(self.column(sign, len(names)) + sign * (WIRE / 2 + CAP_GAP + widest / 2))
        levels = []
        for name, part in zip(names, made):
            pads = {pin.net: pin.rect for pin in part.pins}
            middle = (pads["plus"][0] + pads["plus"][2]) / 2
            bottom = snap(top - height(part))
            self.block.place(name, part, snap(centre - middle + part.box[0]), bottom, terminals(self.devices[name]))
            levels.append(self.middle(pads["plus"]) + bottom - part.box[1])
            last = self.middle(pads["minus"]) + bottom - part.box[1]
            top = bottom
        return centre, [snap(level) for level in levels + [last]]

    # Switches and drivers

    def switches(self, floor):
        """Tap switches in their own n-wells, flipped so the tap bar faces the column, outward from the axis.
        Returns each side's switches as (name, pins, box)."""
        placed = ([], [])
        edge = WELL_SPACE / 2
        for left, right in zip(self.role["switch0"], self.role["switch1"]):
            part = parts.turned(self.builder.part(self.devices[left]), f"net_switch_{left}", 0, flip=True)
            active = part.active
            well = (active[0] - WELL_OVER_ACTIVE, active[2] + WELL_OVER_ACTIVE)
            x = snap(-edge - well[1] + part.box[0])
            for name, sign, at in ((left, -1, x), (right, 1, snap(-x - width(part)))):
                one = self.block.place(name, part, at, floor, terminals(self.devices[name]), mirror=sign > 0)
                pins = self.pins(one)
                placed[sign > 0].append((name, pins, one.box))
                span = one.transform(active)[0::2]
                well_span = (snap(span[0] - WELL_OVER_ACTIVE), snap(span[1] + WELL_OVER_ACTIVE))
                tap = terminals(self.devices[name])["d"]
                tie_y = snap(pins["d"][1] - 0.3 - TIE)
                tie_strip(self.block, f"tie_{name}", span[0], span[1], tie_y, "n", tap)
                self.wires.rect("M2", (span[0], tie_y + 0.05, span[1], pins["d"][3]), tap)
                active_top = one.transform(active)[3]
                self.block.cell.add(gdstk.rectangle((well_span[0], snap(tie_y - WELL_OVER_TAP)),
                                                    (well_span[1], snap(active_top + WELL_OVER_ACTIVE)), **r.NWELL))
            edge = snap(edge + well[1] - well[0] + WELL_SPACE)
        return placed

    def drivers(self, floor):
        """One inverter a gate, NMOS over a substrate tie and PMOS above in one n-well, centred on the axis.
        Returns each inverter's output as (gate, x, y of its upper drain)."""
        nmos = [self.builder.part(self.devices[name]) for name in self.role["driver_n"]]
        pmos = [self.builder.part(self.devices[name]) for name in self.role["driver_p"]]
        centres = [((k + 1) // 2) * (-1) ** k * DRIVER_PITCH for k in range(len(nmos))]
        low, high = min(centres), max(centres)
        half = max(width(part) for part in nmos + pmos) / 2
        left, right = snap(low - half - 1.5), snap(high + half + 1.5)

        # substrate tie, NMOS row, PMOS row and n-well tie
        tie_strip(self.block, "tie_drivers_n", left - 0.5, right, floor, "p", "vss")
        n_floor = snap(floor + TIE + 0.6)
        p_floor = snap(n_floor + max(height(part) for part in nmos) + 1.0)
        rows = {}
        for names, made, y in ((self.role["driver_n"], nmos, n_floor), (self.role["driver_p"], pmos, p_floor)):
            for name, part, x in zip(names, made, centres):
                one = self.block.place(name, part, snap(x - width(part) / 2), y, terminals(self.devices[name]))
                rows[name] = self.pins(one)
        p_top = max(rows[name]["d"][3] for name in self.role["driver_p"])
        n_tie_y = snap(p_top + 0.6)
        tie_strip(self.block, "tie_drivers_p", left, right + 0.5, n_tie_y, "n", "vdd")
        p_active = p_floor + 0.85
        self.block.cell.add(gdstk.rectangle((snap(left - WELL_OVER_TAP), snap(p_active - WELL_OVER_ACTIVE)),
                                            (snap(right + 0.5 + WELL_OVER_TAP), snap(n_tie_y + TIE + WELL_OVER_TAP)), **r.NWELL))

        # supplies: source bars joined along each row, then down to the substrate tie and up to the well tie
        n_source = rows[self.role["driver_n"][0]]["s"]
        p_source = rows[self.role["driver_p"][0]]["s"]
        for y, net, x, tie in ((self.middle(n_source), "vss", left, floor), (self.middle(p_source), "vdd", right, n_tie_y)):
            self.wires.line("M2", (left, y), (right, y), net, width=0.4)
            self.wires.via(x, y, "M2", "M3", net)
            self.wires.line("M3", (x, y), (x, tie + TIE / 2), net)
            self.wires.via(x, tie + TIE / 2, "M2", "M3", net)
        self.block.label("vss", left, self.middle(n_source), "M2")
        self.block.label("vdd", right, self.middle(p_source), "M2")

        # each inverter: gates joined on the select, drains joined and led down to the gate line
        outputs = []
        for n_name, p_name, x in zip(self.role["driver_n"], self.role["driver_p"], centres):
            select = terminals(self.devices[n_name])["g"]
            gate = terminals(self.devices[n_name])["d"]
            sel_x = snap(x + 1.0)
            self.wires.via(sel_x, self.middle(rows[n_name]["g"]), "M2", "M3", select)
            self.wires.via(sel_x, self.middle(rows[p_name]["g"]), "M2", "M3", select)
            self.wires.line("M3", (sel_x, self.middle(rows[n_name]["g"])), (sel_x, self.middle(rows[p_name]["g"])), select)
            self.block.label(select, sel_x, self.middle(rows[p_name]["g"]), "M3")
            for pins in (rows[n_name], rows[p_name]):
                self.wires.via(x, self.middle(pins["d"]), "M2", "M3", gate)
            outputs.append((gate, snap(x), self.middle(rows[p_name]["d"])))
        return outputs

    @staticmethod
    def pins(one):
        """A placed part's pins by terminal name."""
        return {pin.net: one.transform(pin.rect) for pin in one.part.pins}

    @staticmethod
    def outer_end(bar, sign):
        """x of a via near the end of a pin bar away from the axis."""
        return snap(bar[0] + 0.3 if sign < 0 else bar[2] - 0.3)

    @staticmethod
    def middle(rect):
        return snap((rect[1] + rect[3]) / 2)

    # Whole block

    def build(self):
        top_tie, _ = self.strings()
        cap_top = snap(self.row(0) + 1.0)
        jog_rows = [snap(top_tie + TIE + 1.0 + ROW * k) for k in range(len(self.role["switch0"]))]
        floor = snap(jog_rows[-1] + 1.75)
        switches = self.switches(floor)

        for side, sign in ((0, -1), (1, 1)):
            points = self.node_points(side, sign)
            centre, levels = self.shunts(side, sign, cap_top)
            taps = {name: pins for name, pins, _ in switches[side]}
            feed = SIDES[side][1]
            for place_index, ((node, x, y), level) in enumerate(zip(points, levels)):
                ends = [y, level]

                # tap: up its column to a jog row, across to its switch and up to the tap bar
                switch = next((name for name in self.role[f"switch{side}"] if terminals(self.devices[name])["d"] == node), None)
                if switch:
                    pins = taps[switch]
                    jog = jog_rows[self.role[f"switch{side}"].index(switch)]
                    riser = self.outer_end(pins["d"], sign)
                    # A riser that falls next to the column shares its via, or the two cuts would crowd
                    if abs(riser - x) < r.VIA + r.VIA_SPACE and pins["d"][0] + VIA_PAD <= x <= pins["d"][2] - VIA_PAD:
                        riser = x
                    ends.append(jog)
                    self.wires.via(x, jog, "M3", "M4", node)
                    self.wires.line("M4", (x, jog), (riser, jog), node)
                    if riser != x:
                        self.wires.via(riser, jog, "M3", "M4", node)
                    self.wires.line("M3", (riser, jog), (riser, self.middle(pins["d"])), node, over=VIA_PAD)
                    self.wires.via(riser, self.middle(pins["d"]), "M2", "M3", node)
                    self.block.label(node, (x + riser) / 2, jog, "M4")
                self.wires.line("M3", (x, min(ends)), (x, max(ends)), node)

                # shunt pads: Metal4 out to the middle of the stack
                self.wires.via(x, level, "M3", "M4", node)
                self.wires.line("M4", (x, level), (centre, level), node)
                if place_index in (0, len(points) - 1):
                    self.block.label(node, (x + centre) / 2, level, "M4")

            # OTA input: one Metal3 line over the switches' source bars
            sources = [(snap((pins["s"][0] + pins["s"][2]) / 2), self.middle(pins["s"])) for _, pins, _ in switches[side]]
            for point in sources:
                self.wires.via(*point, "M2", "M3", feed)
            xs = [x for x, _ in sources]
            self.wires.line("M3", (min(xs), sources[0][1]), (max(xs), sources[0][1]), feed)
            self.block.label(feed, (min(xs) + max(xs)) / 2, sources[0][1], "M3")

        # gate lines above the switches, one row a gate across both sides
        gate_top = max(pins["g"][3] for side in switches for _, pins, _ in side)
        gate_rows = [snap(gate_top + ROW * (k + 1)) for k in range(len(switches[0]))]
        outputs = self.drivers(snap(gate_rows[-1] + 1.0))
        for (gate, x_out, y_out), y, left, right in zip(outputs, gate_rows, switches[0], switches[1]):
            xs = []
            for (_, pins, _), sign in ((left, -1), (right, 1)):
                riser = self.outer_end(pins["g"], sign)
                self.wires.via(riser, self.middle(pins["g"]), "M2", "M3", gate)
                self.wires.line("M3", (riser, self.middle(pins["g"])), (riser, y), gate)
                self.wires.via(riser, y, "M3", "M4", gate)
                xs.append(riser)
            self.wires.line("M4", (xs[0], y), (xs[1], y), gate)
            self.wires.line("M3", (x_out, y), (x_out, y_out), gate)
            self.wires.via(x_out, y, "M3", "M4", gate)

        missing = set(self.devices) - {one.name for one in self.block.placed}
        if missing:
            raise ValueError(f"no place for {sorted(missing)}")
        self.wires.check(self.block)
        return self.block


def build(source, out):
    ports, listed = netlist.read(source, "illa_network")
    devices = {device.name: device for device in listed if device.model != "cparasitic"}
    block = Network(devices).build()
    labels = {label.text for label in block.cell.labels}
    unlabelled = [port for port in ports if port not in labels]
    if unlabelled:
        raise ValueError(f"ports without a label: {unlabelled}")
    block.write(out)
    x0, y0, x1, y1 = block.extent()
    print(f"illa_network: {len(block.placed)} parts, {x1 - x0:.1f} um by {y1 - y0:.1f} um, wrote {out}")
    return block


def main(argv=None):
    return place.command(build, "draw the ILLA feedback network", ROOT / "circuit/illa_network.spice",
                         ROOT / "build/gds/illa_network.gds", argv)


if __name__ == "__main__":
    sys.exit(main())
