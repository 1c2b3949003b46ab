# Generates doc/filter_core_layout.png and doc/channel_layout.png from their GDS (make layout-png)

import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/filter_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/filter_core_layout.png"

# Drawn layers, bottom up: name, layer, datatype, colour, dither
# (dither 0 is solid, 1 hollow, 5 and 9 sparse hatches)
layers = [
    ("NWell", 31, 0, 0x5a4a2a, 1),
    ("Activ", 1, 0, 0x2ecc40, 0),
    ("GatPoly", 5, 0, 0xe8202a, 0),
    ("Metal1", 8, 0, 0x3a7bd5, 5),
    ("Metal2", 10, 0, 0xc86fe0, 5),
    ("Metal3", 30, 0, 0xf0a030, 9),
    ("Metal4", 50, 0, 0x30d0d0, 9),
    ("Metal5", 67, 0, 0xf0e040, 5),
    ("MIM", 36, 0, 0xff70b0, 9),
    ("TopMetal1", 126, 0, 0xb0b0b0, 1),
]
text_layer_number = (255, 0)
plate_layer_number = (255, 1)
text_height = 10.0

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
box = top.dbbox()

# Block names under a dark plate, each centred on its block. The OTA stacks
# are told apart by the x of their columns, left to right. In the channel the
# cells beside the core are too small for a name inside, so theirs go to the
# right of the channel, all but the comparator's under the core.
stack_names = ["Gm1", "Gm3", "Gm2", "Gm4"]
side_cells = ["swap", "in_mux", "hold_sw", "lag_trim", "step_ref", "hyst_comp", "meter_power"]
columns = []
labels = []
side_x = box.right + 45
for instance in top.each_inst():
    name = instance.cell.name
    bounds = instance.dbbox()
    if name in ("wlr_slice", "wlr_load"):
        for at, column in enumerate(columns):
            if abs(column.center().x - bounds.center().x) < 5:
                columns[at] = column + bounds
                break
        else:
            columns.append(bounds)
    elif name == "bias_bank":
        labels.append(("bias bank", bounds.center()))
    elif name == "cap_pair":
        labels.append(("C1 and C2", bounds.center()))
    elif name == "filter_core":
        labels.append(("filter core", bounds.center()))
    elif name in side_cells and bounds.right < side_x - 145:
        labels.append((name.replace("_", " "), bounds.center()))
    elif name in side_cells:
        labels.append((name.replace("_", " "), db.DPoint(side_x, bounds.center().y)))
        box = box + db.DBox(side_x - 45, bounds.bottom, side_x + 45, bounds.top)

labels += [(name, column.center()) for name, column in zip(stack_names, sorted(columns, key=lambda b: b.left))]

generator = db.TextGenerator.default_generator()
text_layer = layout.layer(*text_layer_number)
plate_layer = layout.layer(*plate_layer_number)
for text, centre in labels:
    glyphs = generator.text(text, layout.dbu, text_height / (generator.height() * generator.dbu()))
    glyphs.move(db.Vector(
        round(centre.x / layout.dbu) - glyphs.bbox().center().x,
        round(centre.y / layout.dbu) - glyphs.bbox().center().y))
    top.shapes(text_layer).insert(glyphs)
    top.shapes(plate_layer).insert(glyphs.bbox().enlarged(round(2.0 / layout.dbu)))

# View with our own colours only
view = lay.LayoutView()
view.set_config("background-color", "#101010")
view.set_config("grid-visible", "false")
index = view.show_layout(layout, False)
view.clear_layers()
view.max_hier()

# Later layers are drawn over earlier ones
overlay = [("plates", *plate_layer_number, 0x101010, 0), ("labels", *text_layer_number, 0xffffff, 0)]
for name, layer, datatype, colour, dither in layers + overlay:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    node.width = 1
    view.insert_layer(view.end_layers(), node)

view.zoom_box(box.enlarged(4, 4))
scale = 3.0
view.save_image(png, int((box.width() + 8) * scale), int((box.height() + 8) * scale))
print(f"{png}: {top.name}, {box.width():.1f} x {box.height():.1f} um")
