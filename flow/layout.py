# sieslice_logic layout picture (KLayout, batch)
# klayout -b -r flow/layout.py -rd gds=FILE -rd lyp=FILE -rd png=FILE

import pya

# routing layers shown, solid; the cells' own layers and the fill stay hidden
COLOURS = {"M2 drawing": 0x4060ff, "M3 drawing": 0xe04040, "M4 drawing": 0x30a030,
           "M5 drawing": 0xe0a000, "M6 drawing": 0x00b0c0, "M7 drawing": 0xc040c0}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    name = " ".join(props.name.split()[3:]) if props.name else ""
    props.visible = name in COLOURS
    if props.visible:
        props.fill_color = props.frame_color = COLOURS[name]
        props.dither_pattern = 0
        props.transparent = False
    view.set_layer_properties(it, props)
    it.next()
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)
print(f"layout: {png}")
