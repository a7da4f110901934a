"""Pictures of the drawn cells for the documentation: doc/layout_CELL.png from build/gds/CELL.gds.

Run with $PYTHON_EXE layout/png.py CELL [CELL ...] after make layout. The PNGs are committed;
this script made them.
"""

import os
import pathlib
import sys

import klayout.lay as lay

LAYER_PROPERTIES = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def picture(cell, folder):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(folder / "build/gds" / f"{cell}.gds"))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(folder / "doc" / f"layout_{cell}.png"), 900, 700)


def main():
    folder = pathlib.Path(__file__).resolve().parent.parent
    for cell in sys.argv[1:]:
        picture(cell, folder)


if __name__ == "__main__":
    main()
