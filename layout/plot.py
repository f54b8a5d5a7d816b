"""Plot the MSB core layout"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (66, 44), (67, 44), (68, 44), (69, 44)}


def main():
    gds, png = sys.argv[1:3]
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    print(f"plot: reading {gds}")

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    # Hide all but the wells, diffusion, poly, local interconnect, metals and cuts
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        shown = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = shown
        view.set_layer_properties(layers, node)
        layers.next()

    # Write a picture of the whole cell at the row's aspect ratio
    cell = view.cellview(index).layout().top_cell()
    box = cell.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)
    print(f"plot: wrote {png}, {WIDTH} x {height} pixels, cell {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
