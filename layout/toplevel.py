# Top-level placement and wiring of drawn cells

from dataclasses import dataclass

import gdstk

from layout import rules as r
from layout.wave import snap

PAD = 0.45
SPACE = 0.22
TM2 = {"layer": 134, "datatype": 0}
TOPVIA2 = {"layer": 133, "datatype": 0}
METALS = {"M2": r.M2, "M3": r.M3, "M4": r.M4, "M5": r.M5, "TM1": r.TM1, "TM2": TM2}
STACK = ("M2", "M3", "M4", "M5", "TM1", "TM2")
CUTS = {"M2": r.VIA2, "M3": r.VIA3, "M4": r.VIA4, "M5": r.TOPVIA1, "TM1": TOPVIA2}
TEXT = dict(r.TEXT, TM2=(134, 25))
TEXT_LAYERS = {layer: name for name, (layer, _) in TEXT.items()}

# Cut size and the pads below and above it, by the lower metal: TopVia1 wants 0.1 um of Metal5 and 0.42 um
# of TopMetal1 round it, TopVia2 0.5 um of either top metal, and each top metal has its own least width.
CUT_SIZE = {"M5": 0.42, "TM1": 0.9}
CUT_PADS = {"M5": (0.62, 1.64), "TM1": (1.9, 2.0)}
SPACING = {"TM1": 1.64, "TM2": 2.0}


@dataclass
class Port:
    net: str
    layer: str
    box: tuple


class Placed:
    """A cell placed at an offset, optionally mirrored about x = 0, with its ports in top coordinates.
    The labels that name the ports are given apart, since the placed cell carries none. nets maps each
    port to its net at the top, and wires holds the cell's own metal on those nets that no label names."""

    def __init__(self, cell, labels, dy, mirror=False, nets=None, dx=0.0, wires=()):
        self.cell = cell
        self.dx = dx
        self.dy = dy
        self.mirror = mirror
        self.nets = nets or {}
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
        self.wires = [Port(wire.net, wire.layer, self.box((wire.box[:2], wire.box[2:]))) for wire in wires]
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.extent = self.box(((x0, y0), (x1, y1)))

    def box(self, corners):
        (x0, y0), (x1, y1) = corners
        if self.mirror:
            x0, x1 = -x1, -x0
        return (snap(x0 + self.dx), snap(y0 + self.dy), snap(x1 + self.dx), snap(y1 + self.dy))

    def reference(self):
        if self.mirror:
            return gdstk.Reference(self.cell, (self.dx, self.dy), rotation=3.141592653589793, x_reflection=True)
        return gdstk.Reference(self.cell, (self.dx, self.dy))

    def port(self, net):
        names = [name for name, top in self.nets.items() if top == net]
        if len(names) != 1 or names[0] not in self.ports:
            raise ValueError(f"{self.cell.name} has no single labelled port on {net}")
        return self.ports[names[0]]


class Top:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.drawn = []

    def rect(self, layer, box, net):
        box = tuple(snap(v) for v in box)
        self.cell.add(gdstk.rectangle(box[:2], box[2:], **METALS[layer]))
        self.drawn.append((layer, box, net))

    def cut(self, lower, x, y, net):
        half = CUT_SIZE.get(lower, r.VIA) / 2
        self.cell.add(gdstk.rectangle((snap(x - half), snap(y - half)), (snap(x + half), snap(y + half)), **CUTS[lower]))
        upper = STACK[STACK.index(lower) + 1]
        for layer, pad in zip((lower, upper), CUT_PADS.get(lower, (PAD, PAD))):
            self.rect(layer, (x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2), net)

    def rise(self, x, y, lower, upper, net):
        """Stack cuts at one point from one metal up to another."""
        for layer in STACK[STACK.index(lower):STACK.index(upper)]:
            self.cut(layer, x, y, net)

    def land(self, port, x, net):
        """Stack cuts from the port's metal up to Metal5 at x, on the port's centre line. Returns that y."""
        x0, y0, x1, y1 = port.box
        if not (x0 + PAD / 2 <= x <= x1 - PAD / 2 or x == snap((x0 + x1) / 2)):
            raise ValueError(f"{net}: x = {x} misses the port's {port.layer} from {x0} to {x1}")
        y = snap((y0 + y1) / 2)
        self.rise(x, y, port.layer, "M5", net)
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
        layer, texttype = TEXT[port.layer]
        x0, y0, x1, y1 = port.box
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer, texttype=texttype))

    def check(self, blocks):
        """Raise where a top-level shape comes near a block's metal of the same layer that it does not join,
        or near a top-level shape of another net."""
        for k, (layer, box, net) in enumerate(self.drawn):
            space = SPACING.get(layer, SPACE)
            joined = [port.box for block in blocks for name, port in block.ports.items()
                      if block.nets.get(name) == net and port.layer == layer]
            joined += [wire.box for block in blocks for wire in block.wires if wire.net == net and wire.layer == layer]
            for block in blocks:
                for other in block.shapes.get(layer, []):
                    if near(box, other, space) and not any(overlap(other, port) for port in joined) \
                            and not inside(box, other):
                        raise ValueError(f"{net} on {layer} at {box} meets {block.cell.name}'s metal at {other}")
            for other_layer, other, other_net in self.drawn[k + 1:]:
                if other_layer == layer and other_net != net and near(box, other, space):
                    raise ValueError(f"{net} and {other_net} on {layer} meet at {box} and {other}")


def near(a, b, space=SPACE):
    return a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space


def overlap(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def inside(a, b):
    return b[0] <= a[0] and a[2] <= b[2] and b[1] <= a[1] and a[3] <= b[3]


def unlabelled(path, name):
    """The cell with its own labels taken off, its labels, and every cell under it."""
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise ValueError(f"{path} has no cell {name}")
    top = cells[name]
    bare = top.copy(name)
    bare.remove(*bare.labels)
    return bare, list(top.labels), [cell for cell in library.cells if cell.name != name]
