"""Layout pictures of the drawn cells."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ("feedback", "csa")
SIDE_PX = 600


def draw(cell, source, target):
    layout_path = os.path.join(source, f"{cell}.gds")
    if not os.path.exists(layout_path):
        sys.exit(f"layout_png: {layout_path} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(layout_path, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    scale = SIDE_PX / max(box.width(), box.height())
    width, height = int(box.width() * scale), int(box.height() * scale)
    path = os.path.join(target, f"{cell}_layout.png")
    view.save_image(path, width, height)
    print(f"layout_png: wrote {path} ({box.width():.1f} x {box.height():.1f} um)")
    return box.width(), box.height()


if __name__ == "__main__":
    here = os.path.dirname(os.path.abspath(__file__))
    source = os.path.join(here, "..", "build", "layout")
    sizes = [(name, *draw(name, source, here)) for name in CELLS]

    # Keep the sizes beside the layouts for the datasheet
    with open(os.path.join(source, "area.txt"), "w") as handle:
        for name, width, height in sizes:
            handle.write(f"{name} {width:.3f} {height:.3f}\n")
