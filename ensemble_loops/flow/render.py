# -----------------------------------------------------------------------------
# render.py   PNG picture of a built layout
# -----------------------------------------------------------------------------

import argparse
import os
from pathlib import Path

import klayout.lay as klay

from . import kit

# marker and implant layers hide the wiring at datasheet scale
HIDDEN = {kit.HVI, kit.NSDM, kit.PSDM, (125, 20), (95, 20)}


def render(gds, png, width=900, height=320):
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    properties = kit.pdk_root() / kit.pdk_name() / "libs.tech" / "klayout" / "tech" / f"{kit.pdk_name()}.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
        layer.next()
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description="Render a GDS to PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=320)
    args = parser.parse_args()
    if not os.path.exists(args.gds):
        raise SystemExit(f"render: {args.gds} not found")
    render(args.gds, args.png, args.width, args.height)


if __name__ == "__main__":
    main()
