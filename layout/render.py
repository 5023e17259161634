import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')

view = lay.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.load_layout(gds, True)
view.load_layer_props(os.path.join(kit, 'tech', 'sg13g2.lyp'))
view.max_hier()

# only the layers that show the array's structure
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

view.zoom_fit()
os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view.save_image(png, 500, 820)
