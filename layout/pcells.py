# Kit PCells, drawn by KLayout and handed over as flat gdstk cells

import os
import sys
import tempfile
from pathlib import Path

import gdstk

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PYTHON = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/python"
_library = None


def _load():
    global _library
    if _library is None:
        for path in (PYTHON, PYTHON / "pycell4klayout-api/source/python"):
            if str(path) not in sys.path:
                sys.path.insert(0, str(path))
        import klayout.db  # noqa: F401

        # The kit's library writes preprocessed modules under fixed names in the temporary folder,
        # so two builds at once would delete each other's files: give it a folder of its own.
        saved = tempfile.tempdir
        with tempfile.TemporaryDirectory() as folder:
            tempfile.tempdir = folder
            try:
                import sg13g2_pycell_lib  # noqa: F401
            finally:
                tempfile.tempdir = saved
        _library = True


def pcell(kind, name, **parameters):
    """One variant of a kit PCell as a flat gdstk cell of the given name."""
    _load()
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    device = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    if device is None:
        raise ValueError(f"the kit has no PCell {kind}")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(-1, True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "pcell.gds"
        layout.write(str(path), options)
        cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    cell = cells[name]
    # Merge shapes per layer; the pmos draws some twice over
    merged = gdstk.Cell(name)
    layers = {}
    for polygon in cell.polygons:
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    for (layer, datatype), polygons in layers.items():
        merged.add(*gdstk.boolean(polygons, [], "or", layer=layer, datatype=datatype))
    return merged
