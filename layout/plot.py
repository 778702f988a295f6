# Plot of the core layout
# Generates doc/core_layout.png from build/layout/core.gds.

import os

try:
    import klayout.lay as lay
except ImportError:
    import pya as lay

gds = "build/layout/core.gds"
png = "doc/core_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Load the layout with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Hide the implant and marker layers, which cover the devices
hidden = {"pSD", "nSD", "EXTBlock", "ThickGateOx", "Substrate", "PWell"}
item = view.begin_layers()
while not item.at_end():
    props = item.current()
    if props.source_name in hidden or any(props.name.startswith(word) for word in hidden):
        props.visible = False
        view.set_layer_properties(item, props)
    item.next()

print(f"plot: writing {png}")
view.save_image(png, 900, 900)
