"""Picture of a drawn GDS for the documents: layout/picture.py GDS PNG."""

import sys

import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(sys.argv[1])
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 560, 1000)
