import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, lyp, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, 900, 780)


if __name__ == "__main__":
    main(*sys.argv[1:4])
