#!/usr/bin/env python3
"""Recalibration timing diagram"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zqpad.bench import done_time, logic_level  # noqa: E402
from zqpad.recal import WINDOWS, edges, recalibration  # noqa: E402
from zqpad.waveform import read  # noqa: E402

RUN = "build/signoff/zq_driver.sim.recal/spec/recal/tt"
COMMAND = "signoff sim signoff/zq_driver.toml recal --corner tt --samples 0"
LOGIC = ["recal", "oe", "busy", "done"]
CODES = [("code_pu", "tab:red", "-", 3), ("code_pd", "tab:blue", "--", -10)]


def code_values(trace, prefix, level):
    """The code at every sample, from its five pins."""
    bits = [trace[f"v({prefix}{bit})"] for bit in range(5)]
    return [sum((value > level) << bit for bit, value in enumerate(values)) for values in zip(*bits)]


def label_steps(axis, times, values, colour, offset):
    """Write each new code value beside the step that sets it."""
    last = values[0]
    for time, value in zip(times, values):
        if value != last:
            axis.annotate(str(value), (time, value), xytext=(2, offset), textcoords="offset points",
                          fontsize=7, color=colour)
            last = value


def main():
    parser = argparse.ArgumentParser(description="Draw the recal testbench's timing diagram from one run folder.")
    parser.add_argument("--run", default=RUN, help="folder that holds recal.txt")
    parser.add_argument("--output", default="doc/recal.png")
    args = parser.parse_args()

    # Read the run
    path = Path(args.run) / "recal.txt"
    print(f"plot_recal: reading {path}")
    trace = read(path)
    level = logic_level(trace)
    times = [time * 1e6 for time in trace.time]
    figures = recalibration(trace)

    figure, (supply_axis, logic_axis, code_axis, pad_axis) = plt.subplots(
        4, 1, figsize=(9.6, 6.4), dpi=100, sharex=True, gridspec_kw={"height_ratios": [1.2, 2, 1.6, 1.2]})

    # Draw VDDIO
    supply_axis.plot(times, trace["v(vddio)"], color="tab:green")
    supply_axis.set_ylabel("VDDIO (V)")

    # Draw the control and status pins as lanes
    for lane, name in enumerate(reversed(LOGIC)):
        values = [lane * 1.5 + (value > level) for value in trace[f"v({name})"]]
        logic_axis.plot(times, values, color="black", linewidth=0.9)
        logic_axis.text(-0.02, lane * 1.5 + 0.5, name, transform=logic_axis.get_yaxis_transform(),
                        ha="right", va="center", fontsize=8)
    logic_axis.set_yticks([])

    # Draw both main codes as numbers
    for prefix, colour, style, offset in CODES:
        values = code_values(trace, prefix, level)
        code_axis.step(times, values, where="post", color=colour, linestyle=style, label=f"{prefix}[4:0]")
        label_steps(code_axis, times, values, colour, offset)
    code_axis.set_ylabel("main code")
    code_axis.set_ylim(-3, 32)
    code_axis.legend(loc="upper left", fontsize=7)

    # Draw the pad and the impedance of each window
    pad_axis.plot(times, trace["v(pad)"], color="tab:purple", linewidth=0.7)
    enables = [time for time in edges(trace, "oe", "rise") if time > done_time(trace)]
    for name, start in zip(WINDOWS, enables):
        pad_axis.annotate(f"{figures[f'r_pu_{name}_ohm']:.1f} / {figures[f'r_pd_{name}_ohm']:.1f} ohm",
                          (start * 1e6, 0.3), fontsize=7, ha="center")
    pad_axis.annotate("abort, then data ", (enables[-1] * 1e6, 2.3), fontsize=7, ha="right")
    pad_axis.set_ylabel("PAD (V)")
    pad_axis.set_xlabel("time (us)")

    for axis in (supply_axis, logic_axis, code_axis, pad_axis):
        axis.grid(alpha=0.3)
    figure.suptitle("recal testbench: start-up calibration, impedance windows (pull-up / pull-down), VDDIO moved, "
                    f"recalibration in {figures['recal_cycles']} edges, aborted request with data\n"
                    f"schematic with the legs extracted, as signoff sim runs it; run: {COMMAND}, folder {args.run}",
                    fontsize=7)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_recal: drew VDDIO, {', '.join(LOGIC)}, code_pu, code_pd and PAD "
          f"over {times[0]:.2f} to {times[-1]:.2f} us from {args.run}")
    print(f"plot_recal: wrote {args.output}")


if __name__ == "__main__":
    main()
