import argparse
import os

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--cell")
parser.add_argument("--width", type=int, default=800)
parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"))
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(args.gds, True)
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
view.load_layer_props(properties)

layout = view.cellview(0).layout()
cell = layout.cell(args.cell) if args.cell else layout.top_cell()
view.select_cell(cell.cell_index(), 0)
view.max_hier()

# only the drawn layers, so that implants and markers do not hide the wiring
shown = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44),
         (70, 20), (70, 44), (71, 20), (71, 44), (72, 20), (64, 5), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5)}
entry = view.begin_layers()
while not entry.at_end():
    node = entry.current()
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in shown
    entry.next()

box = db.DBox(*args.window) if args.window else cell.dbbox()
height = max(1, int(args.width * box.height() / box.width()))
view.zoom_box(box)
view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)
