"""Picture of the drawn splitter for the design notes: $PYTHON_EXE doc/splitter_layout.py after make layout."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "splitter.gds"
PNG = ROOT / "doc" / "splitter_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# Top metals hide the array, so they are drawn as outlines only
OUTLINED = {"126/0", "134/0", "125/0", "133/0"}
HIDDEN = {"51/0", "63/0", "189/0", "189/4"}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS}: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    for layer in view.each_layer():
        source = f"{layer.source_layer}/{layer.source_datatype}"
        if source in HIDDEN:
            layer.visible = False
        elif source in OUTLINED:
            layer.dither_pattern = 1
            layer.width = 1
    view.zoom_fit()
    view.save_image(str(PNG), 900, 900)
    print(f"wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
