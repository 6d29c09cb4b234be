"""Renders the drawn preamplifier and core side by side into one PNG."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ("addquen_preamp", "addquen_core")
SHOWN = ["nwell", "diff", "tap", "poly", "li1", "met1", "met2", "met3", "rpm", "lvtn"]


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/plots/layout_frontend.png")
    for cell in CELLS:
        if not (gds / f"{cell}.gds").exists():
            sys.exit(f"{gds / cell}.gds is missing: run make layout first")

    # both cells in one layout, the core right of the preamplifier
    layout = db.Layout()
    top = layout.create_cell("frontend")
    x = 0
    for name in CELLS:
        part = db.Layout()
        part.read(str(gds / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(part.top_cell())
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + 5000
    combined = out.with_suffix(".gds")
    layout.write(str(combined))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(combined), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    kept = {name + ".drawing" for name in SHOWN} | {"met1.label", "met2.label", "met3.label"}
    for node in view.each_layer():
        node.visible = any(node.name.startswith(name) for name in kept)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), 1100, 800)
    combined.unlink()
    print(f"wrote {out}, {out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
