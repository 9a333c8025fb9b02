#!/usr/bin/env python3
"""Pad waveform plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zqpad.bench import done_time, first_after, logic_level  # noqa: E402
from zqpad.waveform import WaveformError, crossings, read  # noqa: E402

CORNERS = [("tt", "tab:green"), ("slow", "tab:blue"), ("fast", "tab:red")]
RUN = "build/datasheet/data_{corner}/spec/data/{corner}/data.txt"
COMMAND = "signoff sim tb/datasheet.toml data --corner C --samples 0 --out build/datasheet/data_C"
SHOWN = 100e-9


def main():
    parser = argparse.ArgumentParser(description="Plot the pad at 50 MHz into 10 pF at three corners.")
    parser.add_argument("--output", default="doc/pad.png")
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(7.2, 3.8), dpi=100)
    for corner, colour in CORNERS:
        # Read one corner's run
        path = RUN.format(corner=corner)
        print(f"plot_pad: reading {path}")
        trace = read(path)
        done = done_time(trace)
        if done is None:
            raise WaveformError(f"{path}: done never rises")

        # Show the last periods, from a rising data edge
        rises = [time for time in crossings(trace.time, trace["v(din)"], logic_level(trace), "rise") if time > done]
        start = first_after(rises, trace.time[-1] - SHOWN - 25e-9)
        if start is None:
            raise WaveformError(f"{path}: too few data edges after done")
        shown = [index for index, time in enumerate(trace.time) if start - 2e-9 <= time <= start + SHOWN]
        vddio = trace["v(vddio)"][-1]
        axis.plot([(trace.time[index] - start) * 1e9 for index in shown], [trace["v(pad)"][index] for index in shown],
                  color=colour, label=f"{corner}, VDDIO {vddio:.1f} V")

    axis.set_xlabel("time from a rising din edge at the driver input (ns)")
    axis.set_ylabel("pad voltage (V)")
    axis.set_title("pad at 50 MHz into 10 pF after calibration, extracted legs, other blocks schematic\n"
                   f"runs: {COMMAND}, C = tt, slow, fast", fontsize=7)
    axis.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_pad: wrote {args.output}")


if __name__ == "__main__":
    main()
