# Wave (S-gate) NMOS unit

import math
from dataclasses import dataclass, field

import gdstk

from layout import rules as r
from sizing import wave as sizing

TAN = math.tan(math.pi / 8.0)


def snap(value):
    return round(value / r.GRID) * r.GRID


def nm(value):
    return round(value * 1000)


def um(value):
    return value / 1000.0


@dataclass
class Unit:
    """One drawn unit: its cell and the places that the arrays connect to, in um and unit coordinates."""
    cell: gdstk.Cell
    a1: float
    a2: float
    width: float
    length: float
    box: tuple
    drain: list = field(default_factory=list)
    source: list = field(default_factory=list)
    gate: list = field(default_factory=list)
    ring: tuple = None
    gates_on_active: list = field(default_factory=list)


def half_octagon(a, t, cx=0, cy=0, down=False):
    """Half-octagon outline of apothem a (nm) above (or below) its centre, corners at t."""
    s = -1 if down else 1
    points = [(a, 0), (a, t), (t, a), (-t, a), (-a, t), (-a, 0)]
    return [(um(cx + x), um(cy + s * y)) for x, y in points]


def band(a_in, t_in, a_out, t_out, cx=0, cy=0, down=False):
    """Half-octagon band between two apothems, as one polygon."""
    s = -1 if down else 1
    outer = [(-a_out, 0), (-a_out, t_out), (-t_out, a_out), (t_out, a_out), (a_out, t_out), (a_out, 0)]
    inner = [(a_in, 0), (a_in, t_in), (t_in, a_in), (-t_in, a_in), (-a_in, t_in), (-a_in, 0)]
    return [(um(cx + x), um(cy + s * y)) for x, y in outer + inner]


def corner(a):
    """Grid corner offset of a regular octagon of apothem a (nm)."""
    return round(a * TAN / 5) * 5


def edge_length(a, t):
    """Length in um of a half-octagon outline of apothem a and corner t (nm), 45-degree edges at true length."""
    return um(4 * t + 2 * math.sqrt(2) * (a - t))


def contacts_in(region, candidates, placed):
    """Keep the candidate contacts that lie in region and clear the ones placed already."""
    kept = []
    half = r.CONT / 2
    for x, y in candidates:
        square = gdstk.rectangle((x - half, y - half), (x + half, y + half))
        if gdstk.boolean(square, region, "not", precision=1e-4):
            continue
        if any(max(abs(x - px), abs(y - py)) < r.CONT + r.CONT_SPACE
               and math.hypot(max(abs(x - px) - r.CONT, 0), max(abs(y - py) - r.CONT, 0)) < r.CONT_SPACE + 0.001
               for px, py in placed + kept):
            continue
        kept.append((x, y))
    return kept


def path_points(outline, step):
    """Points every step um along an open outline, on the grid."""
    points = []
    for (x0, y0), (x1, y1) in zip(outline, outline[1:]):
        length = math.hypot(x1 - x0, y1 - y0)
        count = max(int(length / step), 1)
        for k in range(count + 1):
            f = k / count
            points.append((snap(x0 + f * (x1 - x0)), snap(y0 + f * (y1 - y0))))
    return points


def offset_outline(a, t, offset, cx, cy, down):
    """Half-octagon outline pushed out by offset um normal to each edge, for a row of contacts."""
    a_o = a + nm(offset)
    # A 45-degree edge moves out by offset when both its ends move by offset (sqrt 2 - 1)
    t_o = t + round(nm(offset) * (math.sqrt(2) - 1) / 5) * 5
    return half_octagon(a_o, t_o, cx, cy, down)


def unit(name, w_um, l_um, band_um=0.5, ring=True):
    """Draw a Wave NMOS unit of schematic W and L (um): two half-octagon gate bands in an S."""
    a1_f, a2_f = sizing.octagon_apothems(w_um * 1e-6, l_um * 1e-6)
    a1, a2 = round(a1_f * 1e9 / 5) * 5, round(a2_f * 1e9 / 5) * 5
    t1 = corner(a1)
    # The band keeps its width along the diagonals, which Magic needs for L
    t2 = t1 + round((a2 - a1) * (math.sqrt(2) - 1) / 5) * 5
    b = nm(band_um)
    c2 = a1 + a2
    cell = gdstk.Cell(name)
    add = cell.add

    # gate: upper band on the left centre, lower band on the right, and the two legs
    gate = [gdstk.Polygon(band(a1, t1, a2, t2), **r.POLY),
            gdstk.Polygon(band(a1, t1, a2, t2, cx=c2, down=True), **r.POLY)]
    top_edge = um(a2 + b) + r.TIE_GAP + r.TIE_WIDTH
    leg_end = top_edge - r.TIE_WIDTH - r.LEG_TO_TIE
    gate.append(gdstk.rectangle((um(-a2), -leg_end), (um(-a1), 0), **r.POLY))
    gate.append(gdstk.rectangle((um(c2 + a1), 0), (um(c2 + a2), leg_end), **r.POLY))
    gate = gdstk.boolean(gate, [], "or", **r.POLY)
    add(*gate)

    # active: two half-octagon discs in the same S
    active = gdstk.boolean(gdstk.Polygon(half_octagon(a2 + b, corner(a2 + b))),
                           gdstk.Polygon(half_octagon(a2 + b, corner(a2 + b), cx=c2, down=True)), "or", **r.ACTIV)
    add(*active)
    gates_on_active = gdstk.boolean(gate, active, "and")

    # contacts on diffusion: clear of the gate and inside the active
    allowed = gdstk.boolean(gdstk.offset(active, -r.CONT_IN_ACTIV, join="miter"),
                            gdstk.offset(gate, r.CONT_TO_GATE, join="miter"), "not")
    step = 0.05
    rows = {
        # drain: inside the upper band and outside the lower one
        "drain": [offset_outline(a1, t1, -(r.CONT_TO_GATE + r.CONT / 2 + 0.06), 0, 0, False),
                  offset_outline(a2, t2, b / 2000, c2, 0, True)],
        "source": [offset_outline(a2, t2, b / 2000, 0, 0, False),
                   offset_outline(a1, t1, -(r.CONT_TO_GATE + r.CONT / 2 + 0.06), c2, 0, True)],
    }
    placed = []
    found = {}
    for net, outlines in rows.items():
        found[net] = []
        for outline in outlines:
            kept = contacts_in(allowed, path_points(outline, step), placed)
            placed += kept
            found[net] += kept
    for x, y in placed:
        add(gdstk.rectangle((x - r.CONT / 2, y - r.CONT / 2), (x + r.CONT / 2, y + r.CONT / 2), **r.CONT_LAYER))

    # metal on diffusion: the inner discs whole, the outer bands over their contacts
    gap = nm(r.M1_TO_GATE)
    outer_in, outer_out = a2 + gap, a2 + b + nm(0.05)
    inner = a1 - gap
    drain_metal = [gdstk.Polygon(half_octagon(inner, corner(inner))),
                   gdstk.Polygon(band(outer_in, corner(outer_in), outer_out, corner(outer_out), cx=c2, down=True))]
    source_metal = [gdstk.Polygon(half_octagon(inner, corner(inner), cx=c2, down=True)),
                    gdstk.Polygon(band(outer_in, corner(outer_in), outer_out, corner(outer_out)))]
    drain_metal = gdstk.boolean(drain_metal, [], "or", **r.M1)
    source_metal = gdstk.boolean(source_metal, [], "or", **r.M1)
    add(*drain_metal, *source_metal)

    # gate contacts down each leg, clear of the active
    gate_pads = []
    for x0, x1, lo, hi in ((um(-a2), um(-a1), -leg_end + r.CONT_IN_POLY, -r.LEG_CONT_START),
                           (um(c2 + a1), um(c2 + a2), r.LEG_CONT_START, leg_end - r.CONT_IN_POLY)):
        columns = max(int((x1 - x0 - 2 * r.CONT_IN_POLY + r.CONT_SPACE) / (r.CONT + r.CONT_SPACE)), 1)
        span = columns * r.CONT + (columns - 1) * r.CONT_SPACE
        left = snap((x0 + x1 - span) / 2)
        count = int((hi - lo + r.CONT_SPACE) / (r.CONT + r.CONT_SPACE))
        yspan = count * r.CONT + (count - 1) * r.CONT_SPACE
        bottom = snap(hi - yspan) if hi < 0 else snap(lo)
        for i in range(columns):
            for j in range(count):
                x = left + i * (r.CONT + r.CONT_SPACE)
                y = bottom + j * (r.CONT + r.CONT_SPACE)
                add(gdstk.rectangle((x, y), (x + r.CONT, y + r.CONT), **r.CONT_LAYER))
        pad = (snap(left - r.M1_END), snap(bottom - r.M1_END),
               snap(left + span + r.M1_END), snap(bottom + yspan + r.M1_END))
        add(gdstk.rectangle(pad[:2], pad[2:], **r.M1))
        gate_pads.append(pad)

    # substrate ties around the unit
    x_lo, x_hi = um(-a2 - b), um(c2 + a2 + b)
    y_lo, y_hi = -um(a2 + b), um(a2 + b)
    outer = (snap(x_lo - r.TIE_GAP - r.TIE_WIDTH), snap(y_lo - r.TIE_GAP - r.TIE_WIDTH),
             snap(x_hi + r.TIE_GAP + r.TIE_WIDTH), snap(y_hi + r.TIE_GAP + r.TIE_WIDTH))
    if ring:
        tie_ring(cell, outer, r.TIE_WIDTH)

    drawn = Unit(cell, um(a1), um(a2), 0.0, um(a2 - a1), outer, ring=outer)
    drawn.width = 2 * (edge_length(a1, t1) + edge_length(a2, t2)) / 2
    drawn.drain = [polygon.points.tolist() for polygon in drain_metal]
    drawn.source = [polygon.points.tolist() for polygon in source_metal]
    drawn.gate = gate_pads
    drawn.gates_on_active = [polygon.points.tolist() for polygon in gates_on_active]
    drawn.centres = (0.0, um(c2))
    return drawn


def tie_ring(cell, outer, width):
    """Contacted P+ ring of the given outer box and width, with Metal1 over it."""
    x0, y0, x1, y1 = outer
    inner = (x0 + width, y0 + width, x1 - width, y1 - width)
    frame = gdstk.boolean(gdstk.rectangle(outer[:2], outer[2:]), gdstk.rectangle(inner[:2], inner[2:]), "not")
    for polygon in frame:
        cell.add(gdstk.Polygon(polygon.points, **r.ACTIV))
        cell.add(gdstk.Polygon(polygon.points, **r.M1))
    psd = gdstk.boolean(gdstk.rectangle((x0 - r.PSD_OVER, y0 - r.PSD_OVER), (x1 + r.PSD_OVER, y1 + r.PSD_OVER)),
                        gdstk.rectangle((inner[0] + r.PSD_OVER, inner[1] + r.PSD_OVER),
                                        (inner[2] - r.PSD_OVER, inner[3] - r.PSD_OVER)), "not")
    for polygon in psd:
        cell.add(gdstk.Polygon(polygon.points, **r.PSD))
    # Rows stop short of the corners, so rings of neighbouring units may overlap
    tie_contacts(cell, (x0 + width, y0, x1 - width, y0 + width))
    tie_contacts(cell, (x0 + width, y1 - width, x1 - width, y1))
    tie_contacts(cell, (x0, y0 + width, x0 + width, y1 - width), vertical=True)
    tie_contacts(cell, (x1 - width, y0 + width, x1, y1 - width), vertical=True)


def tie_contacts(cell, box, vertical=False):
    """A row of contacts centred in a strip of tie."""
    x0, y0, x1, y1 = box
    pitch = r.CONT + r.CONT_SPACE
    if vertical:
        length, across = y1 - y0 - 2 * r.CONT_SPACE, (x0 + x1) / 2
    else:
        length, across = x1 - x0 - 2 * r.CONT_IN_ACTIV - 0.2, (y0 + y1) / 2
    count = max(int((length + r.CONT_SPACE) / pitch), 0)
    span = count * r.CONT + (count - 1) * r.CONT_SPACE
    start = snap(((y0 + y1) if vertical else (x0 + x1)) / 2 - span / 2)
    middle = snap(across - r.CONT / 2)
    for k in range(count):
        along = start + k * pitch
        if vertical:
            cell.add(gdstk.rectangle((middle, along), (middle + r.CONT, along + r.CONT), **r.CONT_LAYER))
        else:
            cell.add(gdstk.rectangle((along, middle), (along + r.CONT, middle + r.CONT), **r.CONT_LAYER))


def inside(points):
    """A grid point well inside a polygon, for a label."""
    polygon = gdstk.Polygon(points)
    for shrink in (0.3, 0.15, 0.05):
        for piece in gdstk.offset(polygon, -shrink):
            x, y = piece.points[0]
            return snap(x), snap(y)
    return snap(points[0][0]), snap(points[0][1])


def labelled(name, w_um, l_um):
    """A unit with its terminals labelled d, g, s and vss on Metal1, for extraction on its own."""
    drawn = unit(name, w_um, l_um)
    layer, texttype = r.TEXT["M1"]
    pad = drawn.gate[0]
    for text, spot in (("d", inside(drawn.drain[0])), ("s", inside(drawn.source[0])),
                       ("g", (snap((pad[0] + pad[2]) / 2), snap((pad[1] + pad[3]) / 2))),
                       ("vss", (snap(drawn.box[0] + r.TIE_WIDTH / 2), 0.0))):
        drawn.cell.add(gdstk.Label(text, spot, layer=layer, texttype=texttype))
    return drawn


def write(cells, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def main(argv=None):
    import argparse
    import pathlib

    parser = argparse.ArgumentParser(description="one Wave unit, labelled, as GDS")
    parser.add_argument("name")
    parser.add_argument("w", type=float, help="schematic W in um")
    parser.add_argument("l", type=float, help="schematic L in um")
    parser.add_argument("out", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    drawn = labelled(arguments.name, arguments.w, arguments.l)
    write([drawn.cell], arguments.out)
    print(f"{arguments.name}: apothems {drawn.a1:.3f} and {drawn.a2:.3f} um, drawn W {drawn.width:.3f} um, "
          f"L {drawn.length:.3f} um, wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
