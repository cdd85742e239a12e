"""Draw a built GDS into a small PNG with KLayout's own layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900  # pixels
LAYERS = {  # layer: (fill, frame)
    (31, 0): ("#c8e6c9", "#66bb6a"),   # NWell
    (1, 0): ("#a5d6a7", "#2e7d32"),    # Activ
    (5, 0): ("#ef9a9a", "#c62828"),    # GatPoly
    (8, 0): ("#90caf9", "#1565c0"),    # Metal1
    (10, 0): ("#ce93d8", "#6a1b9a"),   # Metal2
    (30, 0): ("#ffe082", "#ff8f00"),   # Metal3
    (50, 0): ("#80cbc4", "#00695c"),   # Metal4
    (67, 0): ("#bcaaa4", "#4e342e"),   # Metal5
    (36, 0): ("#fff59d", "#f9a825"),   # MIM
    (126, 0): ("#b0bec5", "#37474f"),  # TopMetal1
}


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_layout.py CELL.gds OUT.png [WIDTH]")
    width = int(sys.argv[3]) if len(sys.argv) == 4 else WIDTH
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(sys.argv[1], True)
    view.max_hier()

    view.clear_layers()
    for (layer, datatype), (fill, frame) in LAYERS.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = int(fill[1:], 16)
        node.frame_color = int(frame[1:], 16)
        node.dither_pattern = 1
        view.insert_layer(view.end_layers(), node)

    box = view.cellview(index).layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(2, 2))
    height = int(width * box.height() / box.width())
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[2])), exist_ok=True)
    view.save_image(sys.argv[2], width, height)
    print(f"{sys.argv[2]}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
