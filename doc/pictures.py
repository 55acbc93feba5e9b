import sys
from pathlib import Path

import klayout.lay as lay

from crumbcap import kit

PIXELS_PER_UM = 20


def render(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    properties = kit.pdk_root() / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not properties.is_file():
        raise SystemExit(f"pictures: no layer properties at {properties}")
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(str(png), round(box.width() * PIXELS_PER_UM), round(box.height() * PIXELS_PER_UM))


if __name__ == "__main__":
    for name in sys.argv[1:]:
        render(Path("build/gds") / f"{name}.gds", Path("doc") / f"{name}.png")
        print(f"wrote doc/{name}.png")
