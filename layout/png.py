import os

import pya

# klayout -zz -r layout/png.py -rd gds=IN -rd png=OUT
gds, png = globals()["gds"], globals()["png"]
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# keep the wiring layers and the devices' outlines readable at a small size
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0), (128, 0)}
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(iterator, props)
    iterator.next()

view.zoom_fit()
view.save_image(png, 900, 900)
