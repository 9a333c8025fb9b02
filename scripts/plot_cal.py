#!/usr/bin/env python3
"""Calibration plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zqpad.bench import logic_level, reset_release  # noqa: E402
from zqpad.waveform import crossings, read, value_at  # noqa: E402

DEFAULT_RUN = "build/signoff/zq_driver.sim.cal/spec/cal/tt/cal.txt"


def bus(trace, prefix, when):
    level = logic_level(trace)
    return sum((value_at(trace.time, trace[f"v(xdut.{prefix}{bit})"], when) > level) << bit for bit in range(5))


def main():
    parser = argparse.ArgumentParser(description="Plot the search of one calibration run.")
    parser.add_argument("waveform", nargs="?", default=DEFAULT_RUN)
    parser.add_argument("--output", default="doc/cal_tt.png")
    parser.add_argument("--label", default="schematic, tt corner, run: signoff sim signoff/zq_driver.toml cal --corner tt")
    args = parser.parse_args()

    # Sample code and decision at every rising edge
    print(f"reading {args.waveform}")
    trace = read(args.waveform)
    level = logic_level(trace)
    release = reset_release(trace)
    edges = [edge for edge in crossings(trace.time, trace["v(clk)"], level, "rise") if edge > release][:17]
    cycles = list(range(1, len(edges) + 1))
    pull_up = [bus(trace, "rpu", edge + 20e-9) for edge in edges]
    pull_down = [bus(trace, "rpd", edge + 20e-9) for edge in edges]
    decisions = [value_at(trace.time, trace["v(xdut.cmp)"], edge - 1e-9) > level for edge in edges]

    # Draw codes and decisions
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.step(cycles, pull_up, where="post", label="replica pull-up code", color="tab:red")
    axis.step(cycles, pull_down, where="post", label="replica pull-down code", color="tab:blue")
    for cycle, decision, in zip(cycles, decisions):
        if 5 <= cycle <= 9 or 11 <= cycle <= 15:
            axis.annotate("1" if decision else "0", (cycle, 32.5), ha="center", fontsize=8)
    axis.text(0.6, 32.5, "cmp", fontsize=8, ha="right")
    axis.set_xlim(0, len(cycles) + 1)
    axis.set_ylim(0, 35)
    axis.set_xlabel("clock cycle after reset release")
    axis.set_ylabel("code")
    axis.set_title(args.label, fontsize=8)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
