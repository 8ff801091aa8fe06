# Renders build/layout/{dly_elem,rep_line}.gds to doc/img with the kit's layer colours; run under klayout -zz.
import os

import klayout.db as db
import klayout.lay as lay

root = os.getcwd()
gds_dir = globals().get("gds") or os.path.join(root, "build", "layout")
img_dir = globals().get("img") or os.path.join(root, "doc", "img")
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if not os.path.isfile(properties):
    raise SystemExit(f"plot_layout.py: no layer properties at {properties} (set KLAYOUT_PATH to the kit's klayout folder)")

# device marker layers only add clutter to a picture
HIDDEN = {(51, 0), (63, 0), (40, 0)}

for name, size in (("dly_elem", (1100, 800)), ("rep_line", (2000, 150))):
    path = os.path.join(gds_dir, f"{name}.gds")
    if not os.path.isfile(path):
        raise SystemExit(f"plot_layout.py: {path} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if name == "dly_elem" else "false")
    view.load_layout(path, False)
    view.load_layer_props(properties)
    view.max_hier()
    layout = view.cellview(0).layout()
    used = {(info.layer, info.datatype) for info in (layout.get_info(index) for index in layout.layer_indexes())}
    for node in view.each_layer():
        shown = (node.source_layer, node.source_datatype) in used - HIDDEN
        node.visible = shown
        if node.source_datatype == 25:
            node.visible = name == "dly_elem"
    view.zoom_fit()
    os.makedirs(img_dir, exist_ok=True)
    target = os.path.join(img_dir, f"{name}_layout.png")
    view.save_image(target, *size)
    print(f"{target}: {os.path.getsize(target) // 1024} kB")
