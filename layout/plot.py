# Core layout picture

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["sense_resistor", "reference_mirror", "comparator_bias", "comparator"]
SPACING = 10000


def main():
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")

    # place the four leaves side by side, bottoms aligned
    x = 0
    for name in CELLS:
        source = db.Layout()
        source.read(str(folder / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + SPACING
        print(f"layout-plot: placed {name}, {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")

    # draw with the kit's layer colours
    view = lay.LayoutView()
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.select_cell(top.cell_index(), index)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), 1600, 700)
    print(f"layout-plot: wrote {output}")


if __name__ == "__main__":
    main()
