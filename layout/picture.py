import os
import sys

import klayout.db as db
import klayout.lay as lay

SIDE = 800


def main(gds, png):
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()

    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1, 1)
    scale = SIDE / max(box.width(), box.height())
    width, height = round(scale * box.width()), round(scale * box.height())
    view.save_image_with_options(png, width, height, 1, 2, 0, box, False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
