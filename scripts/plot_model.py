#!/usr/bin/env python3
"""Impedance over temperature after calibration at 27 C and after recalibration"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.equations import BASE_LSB, TEMPERATURES, TOP_CODE, Parameters, drift, drift_recal  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")
VDDIO = re.compile(r"^\.param vddio=(\S+)$", re.MULTILINE)
R_ZQ = 200.0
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


def read_vddio(log):
    """The corner's VDDIO from the header that signoff wrote beside the log."""
    header = Path(log).parent / "header.spice"
    found = VDDIO.search(header.read_text()) if header.exists() else None
    if not found:
        raise KeyError("vddio")
    return float(found.group(1))


def points(figures, half, ratio=0.0):
    return {t: figures[f"g_sub_{half}_{label(t)}c_us"] * 1e-6 * (1 + ratio) for t in TEMPERATURES}


def recalibrated(figures, vddio):
    """Model impedance of each half with a new search at every temperature."""
    p = Parameters(vddio=vddio, r_zq=R_ZQ, g_sub=0.0, k_hi=figures["tap_hi_ratio"], k_lo=figures["tap_lo_ratio"],
                   v_os_a=figures["v_os_a_mv"] * 1e-3, v_os_b=figures["v_os_b_mv"] * 1e-3,
                   bias_pu=(figures["g_sub_pu_bias_pct_per_v"] / 100, figures["g_sub_pu_bias_pct_per_v2"] / 100),
                   bias_pd=(figures["g_sub_pd_bias_pct_per_v"] / 100, figures["g_sub_pd_bias_pct_per_v2"] / 100))
    replica = {half: points(figures, half) for half in ("pu", "pd")}
    main = {half: points(figures, half, figures[f"e_ratio_{half}_pct"] / 100) for half in ("pu", "pd")}
    curve, worst = drift_recal(p, replica, main)
    target = R_ZQ / 4
    result = {}
    for column, half in ((3, "pu"), (4, "pd")):
        result[half] = ([(row[0], target * (1 + row[column] / 100)) for row in curve], worst[half])
    return result


def curves(figures):
    """Model curve and the extracted legs' points of each half at its frozen code."""
    result = {}
    for half in ("pu", "pd"):
        code = int(figures[f"frozen_code_{half}"])
        curve, worst = drift(code, points(figures, half, figures[f"e_ratio_{half}_pct"] / 100))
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

    figure, axes = plt.subplots(1, 2, figsize=(7, 3.5), sharey=True)
    for log in logs:
        corner = Path(log).parent.name
        print(f"plot_model: reading {log} ({corner})")
        try:
            figures = read_figures(log)
            drawn = curves(figures)
            recal = recalibrated(figures, read_vddio(log))
        except KeyError as missing:
            print(f"plot_model: {log} has no figure {missing}", file=sys.stderr)
            return 1
        for axis, half in zip(axes, ("pu", "pd")):
            code, curve, worst, extracted = drawn[half]
            line, = axis.plot([t for t, _ in curve], [r for _, r in curve],
                              label=f"{corner}, code {code} at 27 C")
            axis.plot([t for t, _ in extracted], [r for _, r in extracted], "o", color=line.get_color(),
                      markersize=4, label=f"{corner}, extracted legs")
            recal_curve, recal_worst = recal[half]
            axis.plot([t for t, _ in recal_curve], [r for _, r in recal_curve], "--", color=line.get_color(),
                      linewidth=1, label=f"{corner}, recalibrated")
            print(f"plot_model: {corner} {half} code {code} drift {worst:.2f}%, recalibrated {recal_worst:.2f}% "
                  f"(model, log {figures.get(f'drift_recal_{half}_pct', float('nan')):.2f}%)")
    for axis, half in zip(axes, ("pull-up", "pull-down")):
        axis.set_title(half, fontsize=9)
        axis.set_xlabel("temperature (C)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("impedance (ohm)", fontsize=8)
    handles, labels = axes[1].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=4, fontsize=6, frameon=False)
    figure.tight_layout(rect=(0, 0.16, 1, 1))
    figure.savefig(OUTPUT, dpi=90)
    print(f"plot_model: wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
