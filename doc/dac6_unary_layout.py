import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
SHOWN = {"64/20", "65/20", "65/44", "66/20", "68/20", "69/20", "70/20", "71/20", "68/5", "69/5", "70/5", "71/5", "235/4"}


def render(gds, png, width=2400):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    for layer in view.each_layer():
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 2, 0, box, False)


if __name__ == "__main__":
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "dac6_unary.gds"
    render(gds, Path(__file__).with_name("dac6_unary_layout.png"))
