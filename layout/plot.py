import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/vco.gds"
PNG = ROOT / "doc/plots/vco_layout.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# the PCells' own annotation layers (device text, heat markers) only clutter a plot
HIDDEN = {(63, 0), (51, 0), (52, 0)}


def main():
    if not GDS.exists():
        sys.exit(f"plot.py: {GDS.relative_to(ROOT)} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(PROPERTIES))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 1000, 870)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
