# =============================================================================
# nartic_rect_png.py        generates nartic_rect.png from the drawn core
# =============================================================================
"""Generated layout/nartic_rect.png from build/layout/nartic_rect.gds (run after layout/nartic_rect.tcl)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/nartic_rect.gds"
PNG = ROOT / "layout/nartic_rect.png"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Implants, markers and the MIM's via array only hide the wiring at this scale
HIDDEN = {"44/0", "14/0", "7/0", "111/0", "128/0", "28/0", "52/0", "189/4", "129/0", "46/21"}


def main():
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    if LYP.is_file():
        view.load_layer_props(str(LYP))
    view.max_hier()
    for layer in view.each_layer():
        if f"{layer.source_layer}/{layer.source_datatype}" in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(str(PNG), 900, 1300)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
