"""docs/txmux_layout.png: the drawn block txmux as Magic wrote it (build/layout/txmux.gds), in
the kit's KLayout layer colours, hierarchy flattened for the view. Run by `make layout-plot`
(after `make layout`) with the Python that has the klayout module ($PYTHON_EXE)."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "txmux.gds"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
OUT = ROOT / "docs" / "txmux_layout.png"


def main():
    if not GDS.exists():
        sys.exit(f"plot: {GDS} is missing (make layout)")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    # pins' text and the implant/marker layers only clutter the picture
    for node in view.each_layer():
        if any(k in node.source for k in ("93/44", "94/20", "95/20", "81/4", "86/20", "125/", "122/16")):
            node.visible = False
    view.save_image_with_options(str(OUT), 1600, 820, 0, 0, 0, db.DBox(), False)
    top = view.cellview(0).layout().top_cell()
    bb = top.dbbox()
    print(f"plot: wrote {OUT.relative_to(ROOT)} ({bb.width():.1f} x {bb.height():.1f} um)")


if __name__ == "__main__":
    main()
