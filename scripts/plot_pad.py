#!/usr/bin/env python3
"""Pad waveform plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zqpad.bench import burst_windows, done_time, first_after, logic_level  # noqa: E402
from zqpad.waveform import WaveformError, crossings, read  # noqa: E402

CORNERS = [("tt", "tab:green"), ("slow", "tab:blue"), ("fast", "tab:red")]
MODES = [("fast", "tab:green"), ("slow", "tab:purple")]
RUN = "build/datasheet/data_{corner}/spec/data/{corner}/data.txt"
COMMAND = "signoff sim tb/datasheet.toml data --corner C --samples 0 --out build/datasheet/data_C"
SHOWN = 100e-9
SHOWN_MODES = 40e-9


def bursts(path):
    """The trace of one run and its fast and slow burst windows."""
    trace = read(path)
    done = done_time(trace)
    if done is None:
        raise WaveformError(f"{path}: done never rises")
    return trace, dict(zip(("fast", "slow"), burst_windows(trace, done)))


def window(trace, burst, length, path):
    """Sample indices and times of the last stretch of a burst, from a rising data edge."""
    begin, end = burst
    rises = [time for time in crossings(trace.time, trace["v(din)"], logic_level(trace), "rise") if begin < time < end]
    start = first_after(rises, end - length - 25e-9)
    if start is None or start + length > end:
        raise WaveformError(f"{path}: too few data edges in a burst")
    shown = [index for index, time in enumerate(trace.time) if start - 2e-9 <= time <= start + length]
    return [(trace.time[index] - start) * 1e9 for index in shown], [trace["v(pad)"][index] for index in shown]


def main():
    parser = argparse.ArgumentParser(description="Plot the pad at 50 MHz into 10 pF at three corners and in both slew modes.")
    parser.add_argument("--output", default="doc/pad.png")
    parser.add_argument("--runs", default=RUN, help="path of each corner's data.txt, with {corner} in it")
    args = parser.parse_args()

    figure, (corner_axis, mode_axis) = plt.subplots(1, 2, figsize=(9.6, 3.9), dpi=100,
                                                    gridspec_kw={"width_ratios": [5, 3]}, sharey=True)
    runs = {}
    for corner, colour in CORNERS:
        # Read one corner's run
        path = args.runs.format(corner=corner)
        print(f"plot_pad: reading {path}")
        runs[corner] = bursts(path)
        trace, windows = runs[corner]

        # Show the last fast-mode periods
        times, pad = window(trace, windows["fast"], SHOWN, path)
        vddio = trace["v(vddio)"][-1]
        corner_axis.plot(times, pad, color=colour, label=f"{corner}, VDDIO {vddio:.1f} V")

    # Overlay both modes at tt
    trace, windows = runs["tt"]
    for mode, colour in MODES:
        times, pad = window(trace, windows[mode], SHOWN_MODES, args.runs.format(corner="tt"))
        mode_axis.plot(times, pad, color=colour, label=f"slew {'high' if mode == 'slow' else 'low'} ({mode})")

    corner_axis.set_xlabel("time from a rising din edge at the driver input (ns)")
    corner_axis.set_ylabel("pad voltage (V)")
    corner_axis.set_title("fast mode at three corners", fontsize=8)
    corner_axis.legend(loc="lower right", fontsize=7)
    mode_axis.set_xlabel("time from a rising din edge (ns)")
    mode_axis.set_title("both modes at tt", fontsize=8)
    mode_axis.legend(loc="lower right", fontsize=7)
    for axis in (corner_axis, mode_axis):
        axis.grid(alpha=0.3)
    figure.suptitle("pad at 50 MHz into 10 pF after calibration, extracted legs, other blocks schematic\n"
                    f"runs: {COMMAND}, C = tt, slow, fast", fontsize=7)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_pad: wrote {args.output}")


if __name__ == "__main__":
    main()
