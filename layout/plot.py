# picture of the drawn core for the datasheet: make layout-plot
import sys
import klayout.db as db
import klayout.lay as lay
from PIL import Image, ImageDraw

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()

# metals and the mim only, so that the floorplan reads at this size
keep = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0), (1, 0), (5, 0), (31, 0)}
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in keep
    it.next()

cell = view.active_cellview().cell
box = cell.dbbox()
view.zoom_box(box.enlarged(5, 5))
width = 900
height = int(width * box.height() / box.width()) + 40
view.save_image("/tmp/osc_core_layout_raw.png", width, height - 40)

image = Image.new("RGB", (width, height), "white")
image.paste(Image.open("/tmp/osc_core_layout_raw.png").convert("RGB"), (0, 40))
ImageDraw.Draw(image).text(
    (10, 10),
    f"osc_core as drawn by layout/osc_core.tcl (make layout), {box.width():.0f} x {box.height():.0f} um: "
    "drawn layout, not a simulation",
    fill="black")
image.quantize(64).save(png, optimize=True)
