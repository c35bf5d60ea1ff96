#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot.py    small PNG of the drawn preamp core
# ----------------------------------------------------------------------------
"""Draw build/layout/preamp.gds (written by layout/preamp.tcl) into
doc/plots/preamp_layout.png with the layers that show the floorplan:

    $PYTHON_EXE layout/plot.py [--gds build/layout/preamp.gds]
                               [--out doc/plots/preamp_layout.png]
                               [--cell preamp]

Needs the klayout module (klayout.db and klayout.lay, headless)."""

import argparse
import pathlib

import klayout.db as db
import klayout.lay as lay

# (GDS layer, datatype, name, colour, stipple index), drawn bottom to top
LAYERS = [
    (64, 20, "nwell", 0x2f7f2f, 1),
    (65, 20, "diff",  0x00c000, 0),
    (66, 20, "poly",  0xd00000, 0),
    (67, 20, "li",    0x9060ff, 5),
    (68, 20, "met1",  0x3060ff, 5),
    (69, 20, "met2",  0xe040e0, 5),
    (70, 20, "met3",  0x00b0b0, 9),
    (89, 44, "capm",  0xffa000, 1),
    (71, 20, "met4",  0x8080ff, 9),
    (72, 20, "met5",  0xc0c0c0, 12),
]


def main():
    root = pathlib.Path(__file__).resolve().parent.parent
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", default=str(root / "build/layout/preamp.gds"))
    ap.add_argument("--out", default=str(root / "doc/plots/preamp_layout.png"))
    ap.add_argument("--cell", default="preamp", help="preamp, or a subcell such as preamp_ota")
    ap.add_argument("--width", type=int, default=1000, help="pixels")
    args = ap.parse_args()

    gds = pathlib.Path(args.gds)
    if not gds.is_file():
        raise SystemExit(f"plot.py: {gds} is missing; run layout/preamp.tcl first")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(args.cell)
    if top is None:
        raise SystemExit(f"plot.py: {gds} has no cell {args.cell}")
    box = top.dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "4")
    view.load_layout(str(gds), True)
    view.select_cell(top.cell_index(), 0)
    view.clear_layers()
    for number, datatype, name, colour, stipple in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    # port labels (met1 to met4 label purpose)
    for number in (68, 69, 70, 71):
        props = lay.LayerProperties()
        props.source = f"{number}/5@1"
        props.name = f"label{number}"
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    height = int(args.width * box.height() / box.width()) + 1
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), args.width, height)
    print(f"plot.py: wrote {out} ({out.stat().st_size // 1024} kB), "
          f"cell {box.width():.1f} um x {box.height():.1f} um")


if __name__ == "__main__":
    main()
