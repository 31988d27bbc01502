"""Pictures of the drawn leaves for the datasheet (doc/CELL_layout.png, int1_core unless cells are named)."""
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
CELLS = sys.argv[1:] or ["int1_core"]

# layer, colour, stipple (0 solid, 1 hollow, 5 sparse hatch)
STYLE = [
    ((31, 0), 0xb8d8b8, 1),
    ((1, 0), 0x2e8b57, 0),
    ((5, 0), 0xd03030, 0),
    ((8, 0), 0x4060c0, 5),
    ((10, 0), 0x8080ff, 5),
    ((30, 0), 0x20a0a0, 0),
    ((50, 0), 0xc08000, 0),
    ((67, 0), 0x9a9a9a, 5),
    ((36, 0), 0x703090, 5),
    ((126, 0), 0xe0a020, 5),
    ((128, 0), 0xd07090, 0),
]


def render(cell):
    source = ROOT / "build" / "gds" / f"{cell}.gds"
    target = ROOT / "doc" / f"{cell}_layout.png"
    if not source.exists():
        sys.exit(f"{source.relative_to(ROOT)} is missing, run make layout first")

    view = pya.LayoutView()
    view.load_layout(str(source), False)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, stipple in STYLE:
        node = pya.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # the core keeps its old size; other leaves follow their own aspect
    if cell == "int1_core":
        width, height = 1100, 1300
    else:
        box = view.cellview(0).cell.dbbox()
        width = 900
        height = max(300, min(1300, round(width * box.height() / box.width())))
    view.save_image(str(target), width, height)
    print(f"wrote {target.relative_to(ROOT)}, {target.stat().st_size // 1024} kB")


for name in CELLS:
    render(name)
