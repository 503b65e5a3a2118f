# Drawn core figure
import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"

# Load the flattened core
print(f"core_figure: reading {source}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(source, True)
view.max_hier()

# Show the layers that tell the structure apart
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    info = view.cellview(index).layout().get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
    properties.visible = info is not None and (info.layer, info.datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image(target, 1400, 800)
print(f"core_figure: wrote {target}")
