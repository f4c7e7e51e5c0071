import pya

WIDTH = 800


def render(gds_path, png_path, layers):
    view = pya.LayoutView()
    view.load_layout(gds_path, 0)
    view.load_layer_props(layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image(png_path, WIDTH, height)


# KLayout passes -rd NAME=VALUE as globals.
arguments = {key: globals().get(key) for key in ("gds", "png", "lyp")}
missing = [key for key, value in arguments.items() if not value]
if missing:
    raise RuntimeError("render.py needs -rd " + ", -rd ".join(f"{key}=..." for key in missing))
render(arguments["gds"], arguments["png"], arguments["lyp"])
