"""Mismatch histograms of the calibrated impedance"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import montecarlo

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast", "slow_cold")
SAMPLES = 10000
SEED = 20261224
WIDE = (42.5, 57.5)
TIGHT = (46.5, 53.5)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class HistogramError(Exception):
    """A fit that did not run or printed no usable figure."""


def fitted(config, corner, out):
    """Run the block simulations of model_fit at one corner and read every printed figure."""
    print(f"histograms: fitting {corner} with signoff sim {config} model_fit", flush=True)
    run = subprocess.run(["signoff", "sim", config, "model_fit", "--corner", corner, "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    log = out / "spec" / "model_fit" / corner / "command.log"
    if run.returncode != 0 or not log.is_file():
        raise HistogramError(f"model_fit at {corner} failed: {run.stdout.strip()} {run.stderr.strip()}")
    figures = {}
    for line in log.read_text().splitlines():
        found = FIGURE.match(line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise HistogramError(f"{log}: '{line.strip()}' is not a number") from None
    needed = ("tap_hi_ratio", "tap_lo_ratio", "g_sub_pu_us", "g_sub_pd_us", "v_os_a_mv", "v_os_b_mv",
              "e_ratio_pu_pct", "e_ratio_pd_pct", "switch_share_pu_pct", "switch_share_pd_pct", "v_n_a_uv", "v_n_b_uv",
              "g_sub_pu_bias_pct_per_v", "g_sub_pu_bias_pct_per_v2", "g_sub_pd_bias_pct_per_v", "g_sub_pd_bias_pct_per_v2",
              "ripple_shift_a_mv", "ripple_shift_b_mv")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise HistogramError(f"{log} has no {', '.join(missing)}")
    return figures


def corner_vddio(corner):
    text = (ROOT / "signoff" / "zq_driver.limits.toml").read_text()
    for block in text.split("[[corner]]")[1:]:
        if re.search(rf'^name = "{corner}"', block, re.MULTILINE):
            found = re.search(r"vddio = ([0-9.]+)", block)
            if found:
                return float(found.group(1))
    raise HistogramError(f"no vddio for corner {corner}")


def code_shares(codes):
    """Each code with its share of the samples in percent, lowest code first."""
    values, counts = np.unique(codes.astype(int), return_counts=True)
    return ", ".join(f"{value} {100.0 * count / len(codes):.1f}%" for value, count in zip(values, counts))


def yield_pct(values, window):
    return 100.0 * np.mean((values >= window[0]) & (values <= window[1]))


def draw(results, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw the codes of both halves at each corner
    figure, axes = plt.subplots(1, 2, figsize=(7, 2.8), sharey=True)
    for axis, column, title in ((axes[0], 0, "pull-up code"), (axes[1], 1, "pull-down code")):
        for corner, (samples, _) in results.items():
            axis.hist(samples[:, column], bins=np.arange(-0.5, 32.5, 1), histtype="step", label=corner)
        axis.set_title(f"{title} (model)", fontsize=9)
        axis.set_xlabel("code", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel(f"samples of {SAMPLES}", fontsize=8)
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "model_codes.png", dpi=90)
    plt.close(figure)

    # Draw both calibrated impedances with the limits
    figure, axes = plt.subplots(1, 2, figsize=(7, 2.8), sharey=True)
    for axis, column, title in ((axes[0], 2, "pull-up"), (axes[1], 3, "pull-down")):
        for corner, (samples, _) in results.items():
            axis.hist(samples[:, column], bins=np.linspace(40, 60, 81), histtype="step", label=corner)
        for limit in WIDE + TIGHT:
            axis.axvline(limit, color="grey", linewidth=0.6, linestyle="--" if limit in TIGHT else "-")
        axis.set_title(f"{title} impedance (model)", fontsize=9)
        axis.set_xlabel("ohm", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel(f"samples of {SAMPLES}", fontsize=8)
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "model_impedance.png", dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.histograms")
    parser.add_argument("--config", default="signoff/zq_driver.toml")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--output", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)

    results, rippled = {}, {}
    try:
        for corner in arguments.corners:
            figures = fitted(arguments.config, corner, ROOT / "build" / "histograms" / corner)
            vddio = corner_vddio(corner)
            fit = {
                "e_ratio_pu": figures["e_ratio_pu_pct"] / 100, "e_ratio_pd": figures["e_ratio_pd_pct"] / 100,
                "share_pu": figures["switch_share_pu_pct"] / 100, "share_pd": figures["switch_share_pd_pct"] / 100,
                "v_n_a": figures["v_n_a_uv"] * 1e-6, "v_n_b": figures["v_n_b_uv"] * 1e-6,
            }
            nominal = montecarlo.nominal_parameters(figures, vddio)
            print(f"histograms: {arguments.samples} samples at {corner}, seed {SEED}", flush=True)
            samples, sigma = montecarlo.run(nominal, fit, arguments.samples, SEED, vddio, corner)
            results[corner] = (samples, sigma)

            # Repeat the same draws with the thresholds the cal testbench's square gives
            shift = (figures["ripple_shift_a_mv"] * 1e-3, figures["ripple_shift_b_mv"] * 1e-3)
            rippled[corner] = montecarlo.run(nominal, fit, arguments.samples, SEED, vddio, corner, shift)[0]
    except (HistogramError, montecarlo.StatisticsError) as problem:
        print(f"histograms: {problem}", file=sys.stderr)
        return 1

    # Print yields and spreads
    print("corner     sigma A  sigma B  sigma unit  sigma leg pu  sigma leg pd  codes pu    codes pd    "
          "yield 15% pu  pd     yield 7% pu  pd")
    for corner, (samples, sigma) in results.items():
        print(f"{corner:10s} {sigma['offset_a'] * 1e3:4.2f} mV  {sigma['offset_b'] * 1e3:4.2f} mV  "
              f"{sigma['unit'] * 100:8.3f}%  {sigma['leg_pu'] * 100:10.3f}%  {sigma['leg_pd'] * 100:10.3f}%  "
              f"{int(samples[:, 0].min()):3d} to {int(samples[:, 0].max()):3d}  "
              f"{int(samples[:, 1].min()):3d} to {int(samples[:, 1].max()):3d}  "
              f"{yield_pct(samples[:, 2], WIDE):8.2f}% {yield_pct(samples[:, 3], WIDE):7.2f}%  "
              f"{yield_pct(samples[:, 2], TIGHT):8.2f}% {yield_pct(samples[:, 3], TIGHT):7.2f}%")
        for column, half in ((2, "pu"), (3, "pd")):
            print(f"{corner} r_{half}_ohm mean {samples[:, column].mean():.3f} sigma {samples[:, column].std():.3f} "
                  f"min {samples[:, column].min():.3f} max {samples[:, column].max():.3f}")
        for column, half in ((0, "pu"), (1, "pd")):
            print(f"{corner} code_{half} quiet: {code_shares(samples[:, column])}; "
                  f"under the cal square: {code_shares(rippled[corner][:, column])}")
    draw(results, Path(arguments.output))
    print(f"histograms: wrote model_codes.png and model_impedance.png in {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
