"""Routed logic as a PNG, drawn by KLayout from the flow's final GDS (run with $PYTHON_EXE)."""

import argparse
import os
import pathlib

import klayout.lay as lay

LAYERS = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"

# M2 to M7 drawn, and the die outline (asap7 GDS numbers). M1 holds the cells' own
# shapes and rails and hides the routing under it.
SHOWN = {(20, 0), (30, 0), (40, 0), (50, 0), (60, 0), (70, 0), (235, 5)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path, help="6_final.gds of a flow run")
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--size", type=int, default=640, help="width and height in pixels")
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(LAYERS))
    layout = view.cellview(0).layout()
    for entry in view.each_layer():
        index = entry.layer_index()
        info = layout.get_info(index) if index >= 0 else None
        entry.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.size, args.size)
    print(f"wrote {args.png} ({args.png.stat().st_size} bytes)")


if __name__ == "__main__":
    main()
