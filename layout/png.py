# Picture of drawn blocks

import argparse
import os
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SPACING = 20.0


def side_by_side(gds_files, path):
    """One layout holding each file's top cell, left to right, bottoms aligned."""
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell("blocks")
    x = 0.0
    for gds in gds_files:
        source = db.Layout()
        source.read(str(gds))
        source_top = source.top_cell()
        copy = combined.create_cell(source_top.name)
        copy.copy_tree(source_top)
        box = copy.dbbox()
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + SPACING
    combined.write(str(path))


def picture(gds_files, out, width=1600, height=900):
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        combined = Path(folder) / "blocks.gds"
        side_by_side(gds_files, combined)
        view = lay.LayoutView()
        view.load_layout(str(combined), True)
        view.load_layer_props(str(LAYER_PROPERTIES))
        view.max_hier()
        view.zoom_fit()
        view.save_image(str(out), width, height)
    print(f"wrote {out} from {', '.join(str(gds) for gds in gds_files)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of GDS top cells side by side")
    parser.add_argument("gds", type=Path, nargs="+")
    parser.add_argument("out", type=Path)
    parser.add_argument("--size", default="1600x900", help="picture width and height in pixels, as WxH")
    arguments = parser.parse_args(argv)
    width, height = (int(value) for value in arguments.size.split("x"))
    picture(arguments.gds, arguments.out, width, height)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
