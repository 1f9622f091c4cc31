# klayout -zz -r flow/layout_png.py -rd gds=6_final.gds -rd layers=asap7.lyp -rd png=doc/logic_layout.png
import pya

WIDTH = 700
COLOURS = {"M2": 0x3b6fd4, "M3": 0xd43b3b, "M4": 0x2e9e4a, "M5": 0xc98a00, "M6": 0x8a3bd4, "M7": 0x00a0a0,
           "BOUNDARY": 0x404040}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.load_layer_props(layers)

# routing metals only, solid, because the cells' own layers hide the wires at this size
item = view.begin_layers()
while not item.at_end():
    node = item.current()
    words = node.name.split()
    name = words[3] if len(words) >= 5 and words[4] == "drawing" else None
    node.visible = name in COLOURS
    if node.visible:
        node.fill_color = node.frame_color = COLOURS[name]
        node.dither_pattern = 1 if name == "BOUNDARY" else 0
    item.next()

view.zoom_fit()
box = view.box()
view.save_image(png, WIDTH, max(1, round(WIDTH * box.height() / box.width())))
