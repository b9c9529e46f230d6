# Logic layout plot, generated from the flow's final GDS into doc/logic_layout.png
# Run with $PYTHON_EXE, which has the klayout module, after the flow (make flow).

import os
import re
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESULTS = os.path.join(ROOT, "build", "flow", "results", "asap7", "pll_logic", "base")
GDS = os.path.join(RESULTS, "6_final.gds")
DEF = os.path.join(RESULTS, "6_final.def")
PNG = os.path.join(ROOT, "doc", "logic_layout.png")
SIZE = 900

# routing layers of the ASAP7 stream, lowest first
LAYERS = [
    ("M1", 19, 0x3060ff),
    ("M2", 20, 0xff4040),
    ("M3", 30, 0x30c030),
    ("M4", 40, 0xe0a000),
    ("M5", 50, 0xc040e0),
    ("M6", 60, 0x20c0c0),
    ("M7", 70, 0xa0a0a0),
]


def die_area(path):
    """Die box in microns from the DEF's DIEAREA."""
    with open(path) as handle:
        text = handle.read()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.MULTILINE)
    area = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.MULTILINE)
    if not units or not area:
        raise SystemExit(f"no units or die area in {path}")
    scale = int(units.group(1))
    return db.DBox(*(int(value) / scale for value in area.groups()))


def main():
    for path in (GDS, DEF):
        if not os.path.isfile(path):
            print(f"no {path}: run the flow first (make flow)")
            return 1

    # load the layout
    print(f"reading {GDS}", flush=True)
    view = lay.LayoutView()
    index = view.load_layout(GDS, True)
    layout = view.cellview(index).layout()
    view.max_hier()

    # draw the die outline on a layer of its own
    die = die_area(DEF)
    outline = layout.layer(db.LayerInfo(999, 0, "die"))
    layout.top_cell().shapes(outline).insert(db.DPath(
        [die.p1, db.DPoint(die.left, die.top), die.p2, db.DPoint(die.right, die.bottom), die.p1],
        0.3))

    # colour the metals and the outline
    view.clear_layers()
    for name, number, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/0@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    props = lay.LayerPropertiesNode()
    props.source = f"999/0@{index + 1}"
    props.fill_color = 0xffffff
    props.frame_color = 0xffffff
    props.dither_pattern = 0
    view.insert_layer(view.end_layers(), props)

    # render
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(die.enlarged(1.0, 1.0))
    view.save_image(PNG, SIZE, SIZE)
    print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB), die {die.width():.2f} x {die.height():.2f} um",
          flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
