#!/usr/bin/env python3
"""Pad I-V plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zqpad.iv import TABLE, read_table  # noqa: E402

CORNERS = [("tt", "tab:green"), ("slow", "tab:blue"), ("fast", "tab:red")]
RUN = "build/datasheet/iv_{corner}/spec/iv/{corner}/" + TABLE
COMMAND = "signoff sim tb/datasheet.toml iv --corner C --samples 0 --out build/datasheet/iv_C"
LIMITS_OHM = (42.5, 57.5)
SPAN_V = 0.6


def main():
    parser = argparse.ArgumentParser(description="Plot pull-up and pull-down current against pad voltage.")
    parser.add_argument("--output", default="doc/iv.png")
    args = parser.parse_args()

    figure, (up_axis, down_axis) = plt.subplots(1, 2, figsize=(7.6, 3.9), dpi=100, sharey=True)
    for corner, colour in CORNERS:
        # Read one corner's table
        path = RUN.format(corner=corner)
        print(f"plot_iv: reading {path}")
        table = read_table(path)
        vddio = table["vddio_v"][0]
        middle = vddio / 2

        # Draw both halves
        up_axis.plot(table["pad_v"], table["pull_up_ma"], color=colour, label=f"{corner}, VDDIO {vddio:.1f} V")
        down_axis.plot(table["pad_v"], table["pull_down_ma"], color=colour, label=f"{corner}, VDDIO {vddio:.1f} V")

        # Draw the 42.5 and 57.5 ohm lines through VDDIO/2
        span = [middle - SPAN_V, middle + SPAN_V]
        for ohms, style in zip(LIMITS_OHM, ("--", ":")):
            up_axis.plot(span, [1e3 * (vddio - volts) / ohms for volts in span], style, color=colour, linewidth=0.8)
        up_axis.axvline(middle, color=colour, linewidth=0.4, alpha=0.5)
        down_axis.axvline(middle, color=colour, linewidth=0.4, alpha=0.5)

    # Draw the pull-down lines once, because V/R is the same line at every corner
    span = [1.5 - SPAN_V, 1.8 + SPAN_V]
    for ohms, style in zip(LIMITS_OHM, ("--", ":")):
        down_axis.plot(span, [1e3 * volts / ohms for volts in span], style, color="tab:gray", linewidth=0.8)

    up_axis.set_title("pull-up, current out of the pad", fontsize=8)
    down_axis.set_title("pull-down, current into the pad", fontsize=8)
    up_axis.set_ylabel("current (mA)")
    for axis, place in ((up_axis, "lower left"), (down_axis, "upper left")):
        axis.set_xlabel("pad voltage (V)")
        axis.grid(alpha=0.3)
        axis.legend(loc=place, fontsize=7)
    figure.suptitle("calibrated codes, extracted legs, other blocks schematic; dashed 42.5 ohm, dotted 57.5 ohm through "
                    f"VDDIO/2\nruns: {COMMAND}, C = tt, slow, fast", fontsize=7)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_iv: wrote {args.output}")


if __name__ == "__main__":
    main()
