# ILLA amplifier top cell

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import rules as r  # noqa: E402
from layout.wave import snap  # noqa: E402

GDS = ROOT / "build/gds"
GAP = 6.0
RISER = 0.5
SUPPLY = 1.0
PAD = 0.45
SPACE = 0.22
METALS = {"M2": r.M2, "M3": r.M3, "M4": r.M4, "M5": r.M5}
STACK = ("M2", "M3", "M4", "M5")
CUTS = {"M2": r.VIA2, "M3": r.VIA3, "M4": r.VIA4}
TEXT_LAYERS = {layer: name for name, (layer, _) in r.TEXT.items()}

# Block ports on the amplifier's nets
NETS = {
    "illa_ota": {"in_p": "in_p", "in_n": "in_n", "out_p": "outp", "out_n": "outn", "ibias": "ibias_ota",
                 "vbp": "vbp", "vbn": "vbn", "vbc": "vbc", "vcmfb": "vcmfb", "vdd": "vdd", "vss": "vss"},
    "illa_cmfb": {"out_p": "outp", "out_n": "outn", "ibias": "ibias_ota", "vbp": "vbp", "vbn": "vbn", "vbc": "vbc",
                  "vcmfb": "vcmfb", "vcm": "vcm", "vdd": "vdd", "vss": "vss"},
    "illa_bias": {"ibias_ota": "ibias_ota", "vbp": "vbp", "vdd": "vdd", "vss": "vss"},
    "illa_network": {"in_p": "in_p", "in_n": "in_n", "out_p": "outp", "out_n": "outn", "inp": "inp", "inn": "inn",
                     "sel0": "sel0", "sel6": "sel6", "sel12": "sel12", "vdd": "vdd", "vss": "vss"},
}

# Top-level ports and the block whose port metal carries each label
PORTS = {"vdd": "illa_ota", "vss": "illa_ota", "outp": "illa_ota", "outn": "illa_ota", "vcm": "illa_cmfb",
         "inp": "illa_network", "inn": "illa_network", "sel0": "illa_network", "sel6": "illa_network",
         "sel12": "illa_network"}

# Risers on Metal5: net, x (None for the centre of the lowest port, else the place asked for inside
# the span that the ports share), width, and the blocks they land in, lowest first
# The core's risers run from the bias down through the CMFB to the OTA's channel, the network's from
# its switch edge up into the same channel. build() carries the outputs on beside the network to its far end.
RISERS = (
    ("in_p", None, RISER, ("illa_network", "illa_ota")),
    ("in_n", None, RISER, ("illa_network", "illa_ota")),
    ("vdd", -6.0, SUPPLY, ("illa_network", "illa_ota")),
    ("vss", 6.0, SUPPLY, ("illa_network", "illa_ota")),
    ("ibias_ota", -3.5, RISER, ("illa_ota", "illa_cmfb", "illa_bias")),
    ("vbc", -9.0, RISER, ("illa_ota", "illa_cmfb")),
    ("vbp", 10.0, RISER, ("illa_ota", "illa_cmfb", "illa_bias")),
    ("vdd", 15.0, SUPPLY, ("illa_ota", "illa_cmfb", "illa_bias")),
    ("vss", -15.0, SUPPLY, ("illa_ota", "illa_cmfb", "illa_bias")),
    ("vbn", 25.0, RISER, ("illa_ota", "illa_cmfb")),
    ("vcmfb", -40.0, RISER, ("illa_ota", "illa_cmfb")),
    ("outp", -92.0, RISER, ("illa_ota", "illa_cmfb")),
    ("outn", 92.0, RISER, ("illa_ota", "illa_cmfb")),
)


@dataclass
class Port:
    net: str
    layer: str
    box: tuple


class Placed:
    """A block's cell placed at an offset, optionally mirrored about x = 0, with its ports in top coordinates.
    The labels that name the ports are given apart, since the placed cell carries none."""

    def __init__(self, cell, labels, dy, mirror=False):
        self.cell = cell
        self.dy = dy
        self.mirror = mirror
        self.ports = {}
        self.shapes = {}
        flat = cell.copy(cell.name + "_flat").flatten()
        for polygon in flat.polygons:
            layer = next((name for name, spec in METALS.items()
                          if (polygon.layer, polygon.datatype) == (spec["layer"], spec["datatype"])), None)
            if layer:
                self.shapes.setdefault(layer, []).append(self.box(polygon.bounding_box()))
        for label in labels:
            layer = TEXT_LAYERS.get(label.layer)
            if layer is None:
                continue
            x, y = label.origin
            found = [polygon for polygon in flat.polygons
                     if (polygon.layer, polygon.datatype) == (METALS[layer]["layer"], METALS[layer]["datatype"])
                     and polygon.contain((x, y))]
            if not found:
                raise ValueError(f"{cell.name}: label {label.text} lies on no {layer} shape")
            self.ports[label.text] = Port(label.text, layer, self.box(found[0].bounding_box()))
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.extent = self.box(((x0, y0), (x1, y1)))

    def box(self, corners):
        (x0, y0), (x1, y1) = corners
        if self.mirror:
            x0, x1 = -x1, -x0
        return (snap(x0), snap(y0 + self.dy), snap(x1), snap(y1 + self.dy))

    def reference(self):
        if self.mirror:
            return gdstk.Reference(self.cell, (0, self.dy), rotation=3.141592653589793, x_reflection=True)
        return gdstk.Reference(self.cell, (0, self.dy))

    def port(self, net):
        names = [name for name, top in NETS[self.cell.name].items() if top == net]
        if len(names) != 1 or names[0] not in self.ports:
            raise ValueError(f"{self.cell.name} has no single labelled port on {net}")
        return self.ports[names[0]]


class Top:
    def __init__(self):
        self.cell = gdstk.Cell("illa_amp")
        self.drawn = []

    def rect(self, layer, box, net):
        box = tuple(snap(v) for v in box)
        self.cell.add(gdstk.rectangle(box[:2], box[2:], **METALS[layer]))
        self.drawn.append((layer, box, net))

    def cut(self, lower, x, y, net):
        half = r.VIA / 2
        self.cell.add(gdstk.rectangle((snap(x - half), snap(y - half)), (snap(x + half), snap(y + half)), **CUTS[lower]))
        upper = STACK[STACK.index(lower) + 1]
        for layer in (lower, upper):
            self.rect(layer, (x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2), net)

    def land(self, port, x, net):
        """Stack cuts from the port's metal up to Metal5 at x, on the port's centre line. Returns that y."""
        x0, y0, x1, y1 = port.box
        if not (x0 + PAD / 2 <= x <= x1 - PAD / 2 or x == snap((x0 + x1) / 2)):
            raise ValueError(f"{net}: x = {x} misses the port's {port.layer} from {x0} to {x1}")
        y = snap((y0 + y1) / 2)
        for layer in STACK[STACK.index(port.layer):-1]:
            self.cut(layer, x, y, net)
        return y

    def riser(self, net, x, width, stops):
        """Metal5 from the lowest landing to the highest."""
        if x is None:
            x = snap((stops[0].box[0] + stops[0].box[2]) / 2)
        else:
            # Move a riser into the span that all its ports share, nearest the place asked for
            low = max(port.box[0] for port in stops) + PAD / 2
            high = min(port.box[2] for port in stops) - PAD / 2
            if low > high:
                raise ValueError(f"{net}: its ports share no span for a riser")
            x = snap(min(max(x, low), high))
        ys = [self.land(port, x, net) for port in stops]
        self.rect("M5", (x - width / 2, min(ys) - PAD / 2, x + width / 2, max(ys) + PAD / 2), net)
        return x

    def label(self, net, port):
        layer, texttype = r.TEXT[port.layer]
        x0, y0, x1, y1 = port.box
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer, texttype=texttype))

    def check(self, blocks):
        """Raise where a top-level shape comes near a block's metal of the same layer that it does not join,
        or near a top-level shape of another net."""
        for k, (layer, box, net) in enumerate(self.drawn):
            joined = [port.box for block in blocks for name, port in block.ports.items()
                      if NETS[block.cell.name].get(name) == net and port.layer == layer]
            for block in blocks:
                for other in block.shapes.get(layer, []):
                    if near(box, other) and not any(overlap(other, port) for port in joined) and not inside(box, other):
                        raise ValueError(f"{net} on {layer} at {box} meets {block.cell.name}'s metal at {other}")
            for other_layer, other, other_net in self.drawn[k + 1:]:
                if other_layer == layer and other_net != net and near(box, other):
                    raise ValueError(f"{net} and {other_net} on {layer} meet at {box} and {other}")


def near(a, b, space=SPACE):
    return a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space


def overlap(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def inside(a, b):
    return b[0] <= a[0] and a[2] <= b[2] and b[1] <= a[1] and a[3] <= b[3]


def unlabelled(path, name):
    """The block's top cell with its own labels taken off, and every cell under it."""
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise ValueError(f"{path} has no cell {name}")
    top = cells[name]
    bare = top.copy(name)
    bare.remove(*bare.labels)
    return bare, list(top.labels), [cell for cell in library.cells if cell.name != name]


def build(gds, out):
    cells, labels, others = {}, {}, {}
    for name in NETS:
        cells[name], labels[name], below = unlabelled(gds / f"{name}.gds", name)
        for cell in below:
            others.setdefault(cell.name, cell)

    # Stack the blocks on the axis: network (mirrored, so its outputs face the OTA's), OTA, CMFB, bias
    placed = {}
    y = 0.0
    for name, mirror in (("illa_network", True), ("illa_ota", False), ("illa_cmfb", False), ("illa_bias", False)):
        (_, bottom), _ = cells[name].bounding_box()
        one = Placed(cells[name], labels[name], snap(y - bottom), mirror)
        placed[name] = one
        y = one.extent[3] + GAP

    top = Top()
    for one in placed.values():
        top.cell.add(one.reference())

    # Risers into the blocks' ports
    placed_x = {}
    for net, x, width, stops in RISERS:
        placed_x[net] = top.riser(net, x, width, [placed[name].port(net) for name in stops])

    # Outputs down beside the network to its far end
    network = placed["illa_network"]
    for net in ("outp", "outn"):
        x = placed_x[net]
        port = network.port(net)
        y_port = snap((port.box[1] + port.box[3]) / 2)
        low = snap(network.extent[1] - 2.0)
        high = placed["illa_ota"].port(net)
        top.rect("M5", (x - RISER / 2, low - PAD / 2, x + RISER / 2, (high.box[1] + high.box[3]) / 2), net)
        near_x = port.box[2] - PAD / 2 if x > 0 else port.box[0] + PAD / 2
        top.cut("M4", x, low, net)
        top.rect("M4", (min(x, near_x) - RISER / 2, low - RISER / 2, max(x, near_x) + RISER / 2, low + RISER / 2), net)
        top.rect("M4", (near_x - RISER / 2, low - RISER / 2, near_x + RISER / 2, y_port), net)

    # Label the ports
    for net, name in PORTS.items():
        top.label(net, placed[name].port(net))

    top.check(list(placed.values()))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top.cell, *cells.values(), *others.values())
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    print(f"illa_amp: {len(placed)} blocks, {len(RISERS)} risers, {x1 - x0:.1f} um by {y1 - y0:.1f} um, wrote {out}")
    return top, placed


def main(argv=None):
    parser = argparse.ArgumentParser(description="assemble the ILLA amplifier from its drawn blocks")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=GDS / "illa_amp.gds")
    arguments = parser.parse_args(argv)
    build(arguments.gds, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
