"""docs/txmux_layout.png: the drawn block txmux as Magic wrote it (build/layout/txmux.gds), in
the kit's KLayout layer colours, hierarchy flattened for the view. Run by `make layout-plot`
(after `make layout`) with the Python that has the klayout module ($PYTHON_EXE).
With arguments, GDS OUT WIDTH HEIGHT: another GDS (the logic's, `make flow-plot`) into OUT."""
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
    gds, out, size = GDS, OUT, (1600, 1080)
    if len(sys.argv) == 5:
        gds, out, size = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve(), (int(sys.argv[3]), int(sys.argv[4]))
    elif len(sys.argv) != 1:
        sys.exit("usage: plot.py [GDS OUT WIDTH HEIGHT]")
    if not gds.exists():
        sys.exit(f"plot: {gds} is missing (make layout, or make flow for the logic)")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    view.set_config("text-visible", "false")   # the flow's GDS labels every pin and cell
    view.max_hier()
    view.zoom_fit()
    # pins' text and the implant/marker layers only clutter the picture
    for node in view.each_layer():
        if any(k in node.source for k in ("93/44", "94/20", "95/20", "81/4", "86/20", "125/", "122/16")):
            node.visible = False
    view.save_image_with_options(str(out), size[0], size[1], 0, 0, 0, db.DBox(), False)
    top = view.cellview(0).layout().top_cell()
    bb = top.dbbox()
    print(f"plot: wrote {out} ({bb.width():.1f} x {bb.height():.1f} um)")


if __name__ == "__main__":
    main()
