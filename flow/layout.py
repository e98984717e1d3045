# sieslice_logic layout picture (KLayout, batch)
# klayout -b -r flow/layout.py -rd gds=FILE -rd lyp=FILE -rd png=FILE

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 600, 600)
print(f"layout: {png}")
