#!/usr/bin/env python3
"""Calibration sequence plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zqpad.bench import logic_level, reset_release  # noqa: E402
from zqpad.waveform import crossings, read, value_at  # noqa: E402

DEFAULT_RUN = "build/datasheet/cal_tt/spec/cal/tt/cal.txt"
LABEL = ("extracted legs, other blocks schematic, tt\n"
         "run: signoff sim tb/datasheet.toml cal --corner tt --samples 0 --out build/datasheet/cal_tt")
PERIOD = 100e-9
CYCLES = 19
STROBE_READ = 60e-9
DECIDING_CYCLES = list(range(6, 11)) + list(range(12, 17))


def bus(trace, prefix, when):
    level = logic_level(trace)
    return sum((value_at(trace.time, trace[f"v(xdut.{prefix}{bit})"], when) > level) << bit for bit in range(5))


def main():
    parser = argparse.ArgumentParser(description="Plot the calibration sequence of one cal run.")
    parser.add_argument("waveform", nargs="?", default=DEFAULT_RUN)
    parser.add_argument("--output", default="doc/sequence.png")
    parser.add_argument("--label", default=LABEL)
    args = parser.parse_args()

    # Sample codes and decisions at every rising edge
    print(f"plot_sequence: reading {args.waveform}")
    trace = read(args.waveform)
    level = logic_level(trace)
    release = reset_release(trace)
    edges = [edge for edge in crossings(trace.time, trace["v(clk)"], level, "rise") if edge > release][:CYCLES]
    cycles = list(range(1, len(edges) + 1))
    pull_up = [bus(trace, "rpu", edge + 20e-9) for edge in edges]
    pull_down = [bus(trace, "rpd", edge + 20e-9) for edge in edges]
    decisions = [int(value_at(trace.time, trace["v(xdut.cmp)"], edge + STROBE_READ) > level) for edge in edges]

    # Convert time to clock cycles after release
    start = edges[0] - PERIOD
    window = [index for index, time in enumerate(trace.time) if start <= time <= edges[-1] + PERIOD]
    axis_cycles = [(trace.time[index] - start) / PERIOD for index in window]
    done = [trace["v(done)"][index] / trace["v(vdd)"][index] for index in window]
    decision = [trace["v(xdut.cmp)"][index] / trace["v(vdd)"][index] for index in window]

    # Draw codes, decisions and done
    figure, (codes, flags) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1.3]})
    codes.step(cycles, pull_up, where="post", label="RPU1 and RPU2 trial code", color="tab:red")
    codes.step(cycles, pull_down, where="post", label="RPD trial code", color="tab:blue")
    for cycle, value in zip(cycles, decisions):
        if cycle in DECIDING_CYCLES:
            codes.annotate(str(value), (cycle + 0.5, 32.5), ha="center", fontsize=8)
    codes.text(0.9, 32.5, "comparator at strobe", fontsize=7, ha="left")
    codes.set_ylim(0, 35)
    codes.set_ylabel("code")
    codes.set_title(args.label, fontsize=7)
    codes.legend(loc="lower right", fontsize=7)
    codes.grid(alpha=0.3)

    flags.plot(axis_cycles, decision, color="tab:gray", linewidth=0.8, label="comparator / VDD")
    flags.plot(axis_cycles, done, color="tab:green", label="done / VDD")
    flags.set_ylim(-0.15, 1.25)
    flags.set_xlim(0, len(cycles) + 1)
    flags.set_xlabel("clock cycle after reset release")
    flags.legend(loc="upper left", fontsize=7)
    flags.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_sequence: wrote {args.output}")


if __name__ == "__main__":
    main()
