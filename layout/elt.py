# Enclosed-gate NMOS unit

import argparse
import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from layout import parts
from layout import rules as r
from layout.wave import contacts_in, corner, nm, path_points, snap, tie_ring, um, write

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/elt/elt.toml"
PREFIX = "elt_"
TAN = math.tan(math.pi / 8.0)

# source band, gate leg and gate pad
BAND = 0.5
LEG = 0.3
GATE_CONTACTS = 3
# The gap under the active holds the gate pad and keeps the gate bar 0.25 um clear of the tie bar
GATE_GAP = 0.85


@dataclass(frozen=True)
class Size:
    w: float
    l: float
    a1: float


# W and L of the Wave unit that each size replaces; a1 found by `python -m layout.elt trim`
SIZES = {
    "pair": Size(w=25.15, l=1.05, a1=3.155),
    "tail": Size(w=21.56, l=0.9, a1=2.71),
}


@dataclass
class Unit:
    """One drawn unit: its cell and the places that the part connects to, in um and unit coordinates."""
    cell: gdstk.Cell
    a1: float
    a2: float
    box: tuple
    drain: list = field(default_factory=list)
    source: list = field(default_factory=list)
    gate: tuple = None
    source_top: tuple = None


def pushed(a, t, step):
    """Apothem and corner of an octagon moved out by step nm normal to every edge."""
    return a + step, t + round(step * (math.sqrt(2) - 1) / 5) * 5


def octagon(a, t):
    points = [(a, -t), (a, t), (t, a), (-t, a), (-a, t), (-a, -t), (-t, -a), (t, -a)]
    return [(um(x), um(y)) for x, y in points]


def closed(points):
    return points + points[:1]


def unit(name, a1_um, l_um):
    """Draw an enclosed-gate NMOS unit of inner apothem a1 and gate length L (um), drain inside the ring."""
    if not name.startswith(PREFIX):
        raise ValueError(f"{name}: unit cells must be named {PREFIX}*")
    a1 = nm(a1_um)
    length = nm(l_um)
    if a1 % 5 or length % 5:
        raise ValueError(f"{name}: a1 = {a1_um} um and L = {l_um} um must lie on the 5 nm grid")
    t1 = corner(a1)
    # The ring keeps its width along the diagonals, which Magic needs for L
    a2, t2 = pushed(a1, t1, length)
    edge, t_edge = pushed(a2, t2, nm(BAND))
    cell = gdstk.Cell(name)
    add = cell.add

    # draw gate ring, leg and pad
    active_edge = um(edge)
    pad_top = -active_edge - r.LEG_CONT_START + r.CONT_IN_POLY
    span = GATE_CONTACTS * r.CONT + (GATE_CONTACTS - 1) * r.CONT_SPACE
    pad_bottom = pad_top - r.CONT - 2 * r.CONT_IN_POLY
    ring = gdstk.boolean(gdstk.Polygon(octagon(a2, t2)), gdstk.Polygon(octagon(a1, t1)), "not")
    leg = gdstk.rectangle((-LEG / 2, pad_top), (LEG / 2, -um(a1 + a2) / 2))
    pad = gdstk.rectangle((snap(-span / 2 - r.CONT_IN_POLY), snap(pad_bottom)),
                          (snap(span / 2 + r.CONT_IN_POLY), snap(pad_top)))
    gate = gdstk.boolean(ring, [leg, pad], "or", **r.POLY)
    add(*gate)

    # draw active as one octagon
    active = [gdstk.Polygon(octagon(edge, t_edge), **r.ACTIV)]
    add(*active)

    # place drain and source contact rows
    allowed = gdstk.boolean(gdstk.offset(active, -r.CONT_IN_ACTIV, join="miter"),
                            gdstk.offset(gate, r.CONT_TO_GATE, join="miter"), "not")
    inset = nm(r.CONT_TO_GATE + r.CONT / 2 + 0.06)
    drain_row = pushed(a1, t1, -inset)
    source_row = pushed(a2, t2, nm(BAND / 2))
    placed = []
    for a, t in (drain_row, source_row):
        placed += contacts_in(allowed, path_points(closed(octagon(a, t)), 0.05), placed)
    for x, y in placed:
        add(gdstk.rectangle((x - r.CONT / 2, y - r.CONT / 2), (x + r.CONT / 2, y + r.CONT / 2), **r.CONT_LAYER))

    # draw drain island and source ring
    gap = nm(r.M1_TO_GATE)
    drain_metal = gdstk.Polygon(octagon(*pushed(a1, t1, -gap)), **r.M1)
    source_metal = gdstk.boolean(gdstk.Polygon(octagon(*pushed(a2, t2, nm(BAND) + 50))),
                                 gdstk.Polygon(octagon(*pushed(a2, t2, gap))), "not", **r.M1)
    add(drain_metal, *source_metal)

    # contact the gate pad
    left = snap(-span / 2)
    bottom = snap(pad_bottom + r.CONT_IN_POLY)
    for k in range(GATE_CONTACTS):
        x = snap(left + k * (r.CONT + r.CONT_SPACE))
        add(gdstk.rectangle((x, bottom), (x + r.CONT, bottom + r.CONT), **r.CONT_LAYER))
    gate_pad = (snap(left - r.M1_END), snap(bottom - r.M1_END), snap(left + span + r.M1_END),
                snap(bottom + r.CONT + r.M1_END))
    add(gdstk.rectangle(gate_pad[:2], gate_pad[2:], **r.M1))

    # ring the unit with ties
    reach = active_edge + r.TIE_GAP + r.TIE_WIDTH
    box = (snap(-reach), snap(-active_edge - GATE_GAP - r.TIE_WIDTH), snap(reach), snap(reach))
    tie_ring(cell, box, r.TIE_WIDTH)

    drawn = Unit(cell, um(a1), um(a2), box, gate=gate_pad)
    drawn.drain = [drain_metal.points.tolist()]
    drawn.source = [polygon.points.tolist() for polygon in source_metal]
    inner, inner_t = pushed(a2, t2, gap)
    drawn.source_top = (-um(inner_t), um(inner), um(inner_t), um(inner + nm(BAND) + 50 - gap))
    return drawn


def sized(name, kind, a1=None):
    size = SIZES[kind]
    return unit(name, size.a1 if a1 is None else a1, size.l)


def labelled(name, kind, a1=None):
    """A unit with its terminals labelled d, g, s and vss on Metal1, for extraction on its own."""
    drawn = sized(name, kind, a1)
    layer, texttype = r.TEXT["M1"]
    pad = drawn.gate
    x0, _, x1, y1 = drawn.source_top
    for text, spot in (("d", (0.0, 0.0)), ("s", (snap((x0 + x1) / 2), snap(y1 - 0.2))),
                       ("g", (snap((pad[0] + pad[2]) / 2), snap((pad[1] + pad[3]) / 2))),
                       ("vss", (snap(drawn.box[0] + r.TIE_WIDTH / 2), 0.0))):
        drawn.cell.add(gdstk.Label(text, spot, layer=layer, texttype=texttype))
    return drawn


def part(name, kind, a1=None):
    """An enclosed-gate unit whose drain, source, gate and tie ring each have a Metal2 bar across it."""
    drawn = sized(name, kind, a1)
    cell = drawn.cell
    x0, y0, x1, y1 = drawn.box
    inner_x0, inner_x1 = x0 + r.TIE_WIDTH + 0.2, x1 - r.TIE_WIDTH - 0.2
    pins = []

    def bar(net, y, via_from, via_to):
        box = (snap(inner_x0), snap(y - 0.2), snap(inner_x1), snap(y + 0.2))
        parts.rect(cell, box, r.M2)
        parts.vias(cell, (snap(via_from), box[1], snap(via_to), box[3]), r.VIA1)
        pins.append(parts.Pin(net, "M2", box))

    # bar the drain, source and gate
    reach = drawn.a1 - 0.3
    bar("d", 0.0, -reach, reach)
    top = drawn.source_top
    bar("s", snap((top[1] + top[3]) / 2), top[0] + 0.1, top[2] - 0.1)
    pad = drawn.gate
    bar("g", snap((pad[1] + pad[3]) / 2), pad[0] + 0.06, pad[2] - 0.06)

    # bar the tie ring top and bottom
    for y in (y0 + r.TIE_WIDTH / 2, y1 - r.TIE_WIDTH / 2):
        box = (snap(x0), snap(y - 0.2), snap(x1), snap(y + 0.2))
        parts.rect(cell, box, r.M2)
        parts.vias(cell, (x0 + 0.5, y - r.TIE_WIDTH / 2, x1 - 0.5, y + r.TIE_WIDTH / 2), r.VIA1)
        pins.append(parts.Pin("b", "M2", box))
    made = parts.Part(name, cell, drawn.box, pins=pins, kind="elt")
    made.unit = drawn
    return made


# Extracted device

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
KEYS = ("w", "l", "ad", "pd", "as", "ps")


def device_line(path):
    """The line of the one sg13_lv_nmos in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no netlist")
    lines = [line for line in path.read_text().splitlines() if re.match(r"^X\S*\s.*\bsg13_lv_nmos\b", line, re.I)]
    if len(lines) != 1:
        raise ValueError(f"{path}: {len(lines)} sg13_lv_nmos devices, expected one")
    return lines[0]


def device(path):
    """w, l, ad, pd, as and ps (SI units) of the one sg13_lv_nmos in a SPICE file."""
    line = device_line(path)
    values = {}
    for key in KEYS:
        found = re.search(rf"\s{key}=([-+\d.eE]+)([fpnum]?)(?=\s|$)", line)
        if not found:
            raise ValueError(f"{path}: no {key}= in {line!r}")
        values[key] = float(found.group(1)) * SCALE[found.group(2)]
        if not math.isfinite(values[key]) or values[key] <= 0:
            raise ValueError(f"{path}: {key} must be positive, got {found.group(0).strip()!r}")
    values["line"] = line
    return values


def extract(kind, a1, folder):
    """Draw one labelled unit in folder, extract it with signoff and return its device."""
    name = f"{PREFIX}{kind}_unit"
    write([labelled(name, kind, a1).cell], folder / "gds" / f"{name}.gds")
    # The test case's configuration, with the layouts taken from folder
    text, count = re.subn(r'(?m)^layout = ".*"$', f'layout = "{folder / "gds"}/{{cell}}.gds"', CASE.read_text())
    if count != 1:
        raise ValueError(f"{CASE}: expected one layout line, found {count}")
    config = folder / "trim.toml"
    config.write_text(text)
    netlist = ROOT / "build/extracted" / f"{name}.spice"
    netlist.unlink(missing_ok=True)
    run = subprocess.run(["signoff", "extract", str(config), name], cwd=ROOT,
                         capture_output=True, text=True)
    if not netlist.is_file():
        raise RuntimeError(f"{name}: signoff extract wrote no netlist\n{run.stdout}{run.stderr}")
    return device(netlist)


def trim(kind, folder, tries=10):
    """Step a1 on the grid until the target W lies between two neighbouring extracted points.
    Returns a1 (um) and the extracted device, or raises when it does not converge."""
    size = SIZES[kind]
    step = nm(r.GRID)
    slope = 16 * TAN
    found = {}
    a1 = nm(size.a1)
    for attempt in range(1, tries + 1):
        found[a1] = extract(kind, um(a1), folder)
        w, l = found[a1]["w"] / 1e-6, found[a1]["l"] / 1e-6
        print(f"{kind} {attempt}: a1 = {um(a1):.3f} um, W = {w:.4f} um ({100 * (w / size.w - 1):+.3f}%), "
              f"L = {l:.4f} um", flush=True)

        # stop once neighbours bracket the target
        error = {a: found[a]["w"] / 1e-6 - size.w for a in found}
        best = min(found, key=lambda a: abs(error[a]))
        side = best + step if error[best] < 0 else best - step
        if abs(error[best]) < 1e-6 or (side in found and error[side] * error[best] <= 0):
            # Draw and extract the best point again, so that the files left behind are its own
            if a1 != best:
                found[best] = extract(kind, um(best), folder)
            return um(best), found[best]

        # update the secant slope
        if len(found) > 1:
            last = list(found)[-2:]
            rise = found[last[1]]["w"] - found[last[0]]["w"]
            if rise > 0:
                slope = min(max(rise / 1e-6 / um(last[1] - last[0]), 4.0), 40.0)
        a1 = best + step * round(-error[best] / slope / um(step))
        if a1 == best or a1 in found:
            a1 = side
        if a1 in found:
            break
    raise RuntimeError(f"{kind}: W did not settle within {tries} extractions")


def main(argv=None):
    parser = argparse.ArgumentParser(description="enclosed-gate NMOS units")
    commands = parser.add_subparsers(dest="command", required=True)
    draw = commands.add_parser("draw", help="one unit, labelled for extraction, as GDS")
    draw.add_argument("kind", choices=SIZES)
    draw.add_argument("out", type=Path)
    draw.add_argument("--part", action="store_true", help="the placement part with its Metal2 bars")
    fit = commands.add_parser("trim", help="trim a1 of each size by extraction until W meets the Wave unit's")
    fit.add_argument("kinds", nargs="*", default=list(SIZES), help="pair, tail or both")
    fit.add_argument("--folder", type=Path, default=ROOT / "build/elt_work/trim")
    arguments = parser.parse_args(argv)

    if arguments.command == "draw":
        name = f"{PREFIX}{arguments.kind}_unit"
        drawn = part(name, arguments.kind).unit if arguments.part else labelled(name, arguments.kind)
        write([drawn.cell], arguments.out)
        x0, y0, x1, y1 = drawn.box
        print(f"{name}: a1 = {drawn.a1:.3f} um, a2 = {drawn.a2:.3f} um, footprint {x1 - x0:.3f} by {y1 - y0:.3f} um "
              f"({(x1 - x0) * (y1 - y0):.1f} um^2), wrote {arguments.out}")
        return 0

    unknown = set(arguments.kinds) - set(SIZES)
    if unknown:
        parser.error(f"unknown sizes {sorted(unknown)}, expected some of {list(SIZES)}")
    failed = 0
    for kind in arguments.kinds:
        size = SIZES[kind]
        try:
            a1, found = trim(kind, arguments.folder.resolve())
        except RuntimeError as error:
            print(f"{kind}: {error}")
            failed += 1
            continue
        w, l = found["w"] / 1e-6, found["l"] / 1e-6
        print(f"{kind}: a1 = {a1:.3f} um, W = {w:.4f} um against {size.w} um ({100 * (w / size.w - 1):+.3f}%), "
              f"L = {l:.4f} um against {size.l} um ({100 * (l / size.l - 1):+.3f}%)")
        print(f"{kind}: {found['line']}")
        if abs(w / size.w - 1) > 0.005 or abs(l / size.l - 1) > 0.005:
            print(f"{kind}: outside 0.5% of the Wave unit")
            failed += 1
        elif abs(a1 - size.a1) > 1e-6:
            print(f"{kind}: the recorded a1 is {size.a1:.3f} um, change it to {a1:.3f} um")
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
