#!/usr/bin/env python3
"""Far end of the 1 ns line in both slew modes"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zqpad.waveform import WaveformError, crossings, read  # noqa: E402

CORNERS = ("tt", "slow_cold")
MODES = [("fast", "tab:green"), ("slow", "tab:purple")]
RUN = "build/datasheet/line_{corner}/spec/line/{corner}/line_1ns.txt"
COMMAND = "signoff sim tb/datasheet.toml line --corner C --samples 0 --out build/datasheet/line_C"
SHOWN = 20e-9


def mode_start(trace, mode):
    """The second rising din edge after oe rises in the slow burst, or in the fast burst before oe falls."""
    level = 0.5 * max(trace["v(din)"])
    rises = crossings(trace.time, trace["v(din)"], level, "rise")
    oe_rise = crossings(trace.time, trace["v(oe)"], level, "rise")
    oe_fall = crossings(trace.time, trace["v(oe)"], level, "fall")
    if not oe_rise or not oe_fall:
        raise WaveformError(f"{trace.source}: oe does not fall and rise once")
    if mode == "fast":
        found = [time for time in rises if time < oe_fall[0] - SHOWN]
        return found[-1] if found else None
    found = [time for time in rises if time > oe_rise[0]]
    return found[1] if len(found) > 1 else None


def main():
    parser = argparse.ArgumentParser(description="Plot the far end of the 1 ns line in both modes at two corners.")
    parser.add_argument("--output", default="doc/line.png")
    parser.add_argument("--runs", default=RUN, help="path of each corner's line_1ns.txt, with {corner} in it")
    parser.add_argument("--corners", nargs=2, default=CORNERS)
    args = parser.parse_args()

    figure, axes = plt.subplots(1, 2, figsize=(9.6, 3.6), dpi=100, sharey=True)
    for axis, corner in zip(axes, args.corners):
        # Read one corner's run
        path = args.runs.format(corner=corner)
        print(f"plot_line: reading {path}")
        trace = read(path)
        vddio = trace["v(vddio)"][-1]

        # Overlay one period of each mode from a rising din edge
        for mode, colour in MODES:
            start = mode_start(trace, mode)
            if start is None:
                raise WaveformError(f"{path}: too few data edges in the {mode} burst")
            shown = [index for index, time in enumerate(trace.time) if start - 1e-9 <= time <= start + SHOWN]
            axis.plot([(trace.time[index] - start) * 1e9 for index in shown],
                      [trace["v(far)"][index] for index in shown], color=colour,
                      label=f"slew {'high' if mode == 'slow' else 'low'} ({mode})")

        # Mark the threshold band of a 3.3 V flash input
        axis.axhspan(0.3 * vddio, 0.7 * vddio, color="0.9", zorder=0, label="0.3 to 0.7 VDDIO")
        axis.set_title(f"{corner}, VDDIO {vddio:.1f} V", fontsize=8)
        axis.set_xlabel("time from a rising din edge (ns)")
        axis.grid(alpha=0.3)
        axis.legend(loc="center right", fontsize=7)
    axes[0].set_ylabel("far-end voltage (V)")
    figure.suptitle("far end of a 1 ns 50 ohm line with 10 pF, codes from the model, extracted legs, "
                    f"other blocks schematic\nruns: {COMMAND}, C = {', '.join(args.corners)}", fontsize=7)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_line: wrote {args.output}")


if __name__ == "__main__":
    main()
