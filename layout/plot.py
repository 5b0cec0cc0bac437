# -----------------------------------------------------------------------------
# plot.py                              small PNG of the drawn OTA core
# -----------------------------------------------------------------------------

import os

import pya

# input and output, given as -rd gds=PATH -rd png=PATH
GDS = globals().get("gds", "build/gds/ota_core.gds")
PNG = globals().get("png", "doc/ota_core_layout.png")
WIDTH = 800

# ---- layers shown -----------------------------------------------------------
# Fill patterns at this scale only add size to the file, so every layer is
# drawn as a solid tint with its outline.
SHOWN = [((31, 0), 0xC8E6C9, "nwell"), ((1, 0), 0x66BB6A, "activ"), ((14, 0), 0xFFF59D, "psd"),
         ((5, 0), 0xE53935, "poly"), ((8, 0), 0x1E88E5, "metal1"), ((10, 0), 0x8E24AA, "metal2"),
         ((30, 0), 0xFB8C00, "metal3"), ((50, 0), 0x6D4C41, "metal4")]

if not os.path.exists(GDS):
    raise RuntimeError(f"{GDS} is missing: run make layout first")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.clear_layers()
for (number, datatype), color, name in SHOWN:
    layer = pya.LayerPropertiesNode()
    layer.source = f"{number}/{datatype}@1"
    layer.name = name
    layer.fill_color = color
    layer.frame_color = color
    layer.dither_pattern = 0
    layer.transparent = True
    view.insert_layer(view.end_layers(), layer)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

extent = view.active_cellview().cell.dbbox()
height = round(WIDTH * extent.height() / extent.width())
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, extent.enlarged(1.0, 1.0), False)
print(f"wrote {PNG}, {WIDTH} x {height} px, {os.path.getsize(PNG) // 1024} kB")
