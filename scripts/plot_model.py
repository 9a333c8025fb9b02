#!/usr/bin/env python3
"""Impedance drift after calibration at 27 C"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.equations import BASE_LSB, TEMPERATURES, TOP_CODE, drift  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")
OUTPUT = ROOT / "doc" / "model_drift.png"


def label(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def curves(figures):
    """Model curve and the extracted legs' points of each half at its frozen code."""
    result = {}
    for half in ("pu", "pd"):
        code = int(figures[f"frozen_code_{half}"])
        ratio = 1 + figures[f"e_ratio_{half}_pct"] / 100
        points = {t: figures[f"g_sub_{half}_{label(t)}c_us"] * 1e-6 * ratio for t in TEMPERATURES}
        curve, worst = drift(code, points)
        scale = (BASE_LSB + TOP_CODE) / (BASE_LSB + code)
        extracted = [(t, figures[f"r_main_{half}_31_{label(t)}c_ohm"] * scale) for t in TEMPERATURES]
        result[half] = (code, curve, worst, extracted)
    return result


def main(argv):
    logs = argv[1:] or sorted(str(path) for path in (ROOT / "build" / "model").glob("*/spec/model/*/command.log"))
    if not logs:
        print("plot_model: no command.log of the model bench given or found under build/model", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7, 2.8), sharey=True)
    for log in logs:
        corner = Path(log).parent.name
        print(f"plot_model: reading {log} ({corner})")
        try:
            drawn = curves(read_figures(log))
        except KeyError as missing:
            print(f"plot_model: {log} has no figure {missing}", file=sys.stderr)
            return 1
        for axis, half in zip(axes, ("pu", "pd")):
            code, curve, worst, extracted = drawn[half]
            line, = axis.plot([t for t, _ in curve], [r for _, r in curve],
                              label=f"{corner}, code {code}, model")
            axis.plot([t for t, _ in extracted], [r for _, r in extracted], "o", color=line.get_color(),
                      markersize=4, label=f"{corner}, extracted legs")
            print(f"plot_model: {corner} {half} code {code} drift {worst:.2f}% (model)")
    for axis, half in zip(axes, ("pull-up", "pull-down")):
        axis.set_title(f"{half} after calibration at 27 C", fontsize=9)
        axis.set_xlabel("temperature (C)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("impedance (ohm)", fontsize=8)
    axes[1].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=90)
    print(f"plot_model: wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
