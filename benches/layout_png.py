"""Renders the drawn mixer core to doc/plots/ledrix_mixer_core.png."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "ledrix_mixer_core.gds")
PNG = os.path.join(ROOT, "doc", "plots", "ledrix_mixer_core.png")
COLOURS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# drawn layers only; implants, markers and text would hide the devices
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0)}

if not os.path.exists(GDS):
    sys.exit("no layout: run make layout first")

view = lay.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(COLOURS)
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layers, props)
    layers.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

width = 800
box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width())
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, width, height)
