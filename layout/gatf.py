# Gat.f markers against the drawn unit gates

import os
import re
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

import gdstk

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DECK = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
ACTIV, POLY = (1, 0), (5, 0)
UNIT_PREFIXES = ("wave_", "elt_")


def run_deck(gds, top, folder):
    """Run the kit's extra deck on one thread, flat, and return the path of its report."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{top}_extra.lyrdb"
    report.unlink(missing_ok=True)
    values = {"input": Path(gds).resolve(), "report": report.resolve(), "topcell": top, "top_cell": top,
              "thr": 1, "threads": 1, "run_mode": "flat", "no_recommended": "false", "log": os.devnull}
    command = ["klayout", "-b", "-r", str(DECK)] + [word for key, value in values.items() for word in ("-rd", f"{key}={value}")]
    log = folder / f"{top}_extra.log"
    with log.open("w") as out:
        subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, check=True, timeout=1800)
    if not report.is_file():
        raise RuntimeError(f"the deck left no report; see {log}")
    return report


def markers(report, rule="Gat.f"):
    """Outlines of one rule's markers in a KLayout report, each as its hull and a list of holes."""
    root = ElementTree.parse(report).getroot()
    found = []
    for item in root.iterfind("items/item"):
        if item.findtext("category", "").strip("'\"") != rule:
            continue
        for value in item.iterfind("values/value"):
            text = value.text or ""
            if text.startswith("polygon:"):
                # An enclosed gate's marker has a hole, written after a slash
                rings = [[(float(x), float(y)) for x, y in re.findall(r"(-?[\d.e+-]+),(-?[\d.e+-]+)", ring)]
                         for ring in text.split("/")]
                found.append((rings[0], rings[1:]))
            else:
                raise ValueError(f"unexpected marker {text[:60]!r}")
    return found


def unit_gates(gds, top):
    """Gate regions (GatPoly on Activ) of every placed Wave or enclosed-gate unit, in top's coordinates."""
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    gates = []

    def walk(cell, transforms):
        for reference in cell.references:
            child = reference.cell if isinstance(reference.cell, gdstk.Cell) else cells[reference.cell]
            step = transforms + [reference]
            if child.name.startswith(UNIT_PREFIXES):
                polygons = child.get_polygons(include_paths=True)
                poly = [p for p in polygons if (p.layer, p.datatype) == POLY]
                active = [p for p in polygons if (p.layer, p.datatype) == ACTIV]
                for gate in gdstk.boolean(poly, active, "and"):
                    for placed in reversed(step):
                        gate = apply(placed, gate)
                    gates.append(gate)
            else:
                walk(child, step)

    top_cell = cells[top]
    if top_cell.name.startswith(UNIT_PREFIXES):
        polygons = top_cell.get_polygons()
        gates += gdstk.boolean([p for p in polygons if (p.layer, p.datatype) == POLY],
                               [p for p in polygons if (p.layer, p.datatype) == ACTIV], "and")
    walk(top_cell, [])
    return gates


def apply(reference, polygon):
    """A polygon moved as a single reference moves its cell."""
    moved = polygon.copy()
    if reference.x_reflection:
        moved.mirror((0, 0), (1, 0))
    if reference.rotation:
        moved.rotate(reference.rotation)
    if reference.magnification and reference.magnification != 1:
        moved.scale(reference.magnification)
    moved.translate(*reference.origin)
    return moved


def unexplained(gds, top, folder):
    """Gat.f markers that lie on no unit gate, and the count of markers found."""
    found = markers(run_deck(gds, top, folder))
    gates = unit_gates(gds, top)
    stray = []
    for hull, holes in found:
        marker = gdstk.boolean(gdstk.Polygon(hull), [gdstk.Polygon(hole) for hole in holes], "not")
        if not any(not gdstk.boolean(marker, gate, "not", precision=1e-4) for gate in gates):
            stray.append(hull)
    return stray, len(found), len(gates)


def main(argv=None):
    gds, top = Path(argv[0]), argv[1]
    folder = Path(argv[2]) if len(argv) > 2 else Path("build/gatf")
    stray, count, gates = unexplained(gds, top, folder)
    print(f"{top}: {count} Gat.f markers, {gates} Wave gates, {len(stray)} markers on no Wave gate")
    for points in stray[:10]:
        print(f"  stray marker near {points[0]}")
    return 1 if stray else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
