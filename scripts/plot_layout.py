#!/usr/bin/env python3
"""Picture of the drawn legs block."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "legs.gds"
OUTPUT = ROOT / "doc" / "legs.png"

# Layers shown, bottom first: (layer, datatype, colour, name)
LAYERS = [
    (81, 53, 0xF0E0A0, "substrate isolation"),
    (64, 20, 0xA0C8FF, "nwell"),
    (65, 20, 0x40A040, "diffusion"),
    (66, 20, 0xD04040, "poly"),
    (70, 20, 0x60A0E0, "met3"),
    (71, 20, 0x8060C0, "met4"),
    (72, 20, 0xC08040, "met5"),
]


def main():
    if not LAYOUT.exists():
        print(f"plot_layout: {LAYOUT} is missing; run layout/legs.py first")
        return 1
    print(f"plot_layout: reading {LAYOUT}")

    # Load the block with every level of hierarchy shown
    view = lay.LayoutView()
    view.load_layout(str(LAYOUT), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell("legs").cell_index(), 0)

    # Show the chosen layers only
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer in (81, 64) else 5
        props.name = name
        view.insert_layer(view.end_layers(), props)

    view.zoom_fit()
    view.save_image(str(OUTPUT), 900, 620)
    size = OUTPUT.stat().st_size
    print(f"plot_layout: wrote {OUTPUT} ({size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
