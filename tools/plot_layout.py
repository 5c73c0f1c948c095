# Layout picture of the delay line, doc/images/delay_line_layout.png

import os

import pya

gds = globals().get("gds", "build/gds/delay_line.gds")
png = globals().get("png", "doc/images/delay_line_layout.png")
width = int(globals().get("width", 1200))

# Show the drawing layers with the kit's colours, labels off
view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.max_hier()
drawn = view.cellview(0).cell.dbbox()
height = int(width * drawn.height() / drawn.width()) + 1
view.resize(width, height)
view.zoom_box(drawn.enlarged(2.0, 2.0))
print(f"plot_layout: {gds} to {png}, {width} x {height} pixels", flush=True)
view.save_image(png, width, height)
