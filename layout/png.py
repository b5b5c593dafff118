# Picture of a drawn block

import argparse
import os
from pathlib import Path

import klayout.lay as lay

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def picture(gds, out, width=1200, height=900):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    print(f"wrote {out} from {gds}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of a GDS top cell")
    parser.add_argument("gds", type=Path)
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args(argv)
    picture(arguments.gds, arguments.out)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
