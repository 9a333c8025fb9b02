"""Threshold and leg-ratio sweep under strobe ripple"""

import argparse
import itertools
import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

from . import blocks, montecarlo
from .equations import BASE_LSB, TOP_CODE, impedance, midpoint_voltage, search, zq_voltage
from .histograms import HistogramError, corner_vddio

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast", "slow_cold")
STRIDE = 10
FRACTIONS = tuple(index / STRIDE for index in range(-STRIDE // 2, STRIDE // 2 + 1))
# The ripple testbench's VDD square falls or rises by its full 100 mV at every strobe.
STROBE_STEP = 0.1
GRID_POINTS = 200
RIPPLE_LIMIT_LSB = 1
FIGURE = re.compile(r"^(\w+) = (\S+)$")
NEEDED = ("tap_hi_ratio", "tap_lo_ratio", "g_sub_pu_us", "g_sub_pd_us", "e_ratio_pu_pct", "e_ratio_pd_pct",
          "v_os_a_mv", "v_os_b_mv", "a_a_mv_per_v", "a_b_mv_per_v", "g_sub_pu_bias_pct_per_v",
          "g_sub_pu_bias_pct_per_v2", "g_sub_pd_bias_pct_per_v", "g_sub_pd_bias_pct_per_v2")

# The bisection of model_fit brackets each threshold within its last step, so a_a and a_b are
# known to two brackets over the supply step.
A_QUANTUM = 2 * blocks.search_resolution() / abs(blocks.SUPPLY_STEP)


class SweepError(Exception):
    """A fit that did not run, or printed no usable figure."""


def parse_fit(text, source):
    """Every 'name = value' figure of a model_fit log, with the ones the sweep needs checked."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        name, word = found.groups()
        try:
            value = float(word)
        except ValueError:
            raise SweepError(f"{source}: '{line.strip()}' is not a number") from None
        if not math.isfinite(value):
            raise SweepError(f"{source}: '{line.strip()}' is not finite")
        if name in figures:
            raise SweepError(f"{source}: {name} is printed twice")
        figures[name] = value
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise SweepError(f"{source} has no {', '.join(missing)}")
    for name in ("g_sub_pu_us", "g_sub_pd_us"):
        if figures[name] <= 0:
            raise SweepError(f"{source}: {name} = {figures[name]:g} is not positive")
    if not 0 < figures["tap_lo_ratio"] < figures["tap_hi_ratio"] < 1:
        raise SweepError(f"{source}: the taps are not ordered inside the string")
    return figures


def read_fit(log):
    log = Path(log)
    if not log.is_file():
        raise SweepError(f"{log} is missing")
    return parse_fit(log.read_text(errors="replace"), log)


def run_fit(config, corner, out):
    """Run the block simulations of model_fit at one corner and read its printed figures."""
    command = ["signoff", "sim", config, "model_fit", "--corner", corner, "--samples", "0", "--out", str(out)]
    print(f"sweep: fitting {corner} with {' '.join(command)}", flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise SweepError(f"model_fit at {corner} failed: {run.stdout.strip()} {run.stderr.strip()}")
    return read_fit(out / "spec" / "model_fit" / corner / "command.log")


def supply_terms(fitted):
    """The fitted supply term, and the bounds of its resolution when the fit resolves it to one step or none."""
    steps = round(abs(fitted) / A_QUANTUM)
    if steps > 1:
        return [("fit", fitted)]
    return [("fit", fitted), ("bound", fitted - A_QUANTUM), ("bound", fitted + A_QUANTUM)]


def node_lsb(p, code_pu, code_pd):
    """Step of ZQ and of the replica midpoint for one code at the given codes, in volts."""
    upper_pu = min(code_pu + 1, TOP_CODE)
    upper_pd = min(code_pd + 1, TOP_CODE)
    zq_step = (zq_voltage(p, upper_pu) - zq_voltage(p, upper_pu - 1))
    mid_step = (midpoint_voltage(p, code_pu, upper_pd - 1) - midpoint_voltage(p, code_pu, upper_pd))
    if not zq_step > 0 or not mid_step > 0:
        raise SweepError(f"a code step moves ZQ by {zq_step:g} V and the midpoint by {mid_step:g} V")
    return zq_step, mid_step


def shifted(p, fraction, lsb):
    """Both taps moved together by a fraction of each node's LSB."""
    return replace(p, k_hi=p.k_hi + fraction * lsb[0] / p.vddio, k_lo=p.k_lo + fraction * lsb[1] / p.vddio)


def margins(p, result):
    """Distance of every decision's input from its threshold, in volts."""
    values = []
    for _, phase, code, _ in result.decisions:
        if phase == "pu":
            values.append(zq_voltage(p, code) - (p.k_hi * p.vddio + p.v_os_a + p.v_n))
        else:
            values.append(midpoint_voltage(p, result.code_pu, code) - (p.k_lo * p.vddio + p.v_os_b + p.v_n))
    return values


def ripple_codes(p, a_a, a_b, dv):
    result = search(replace(p, a_a=a_a, a_b=a_b, dv=dv))
    return result.code_pu, result.code_pd


def sweep_corner(p, e_ratio_pu, e_ratio_pd, fractions=FRACTIONS, ratio_fractions=FRACTIONS, step=STROBE_STEP,
                 grid=True):
    """Codes, shifts and impedances over the threshold and ratio sweeps, quiet and rippled."""
    nominal = search(p)
    lsb = node_lsb(p, nominal.code_pu, nominal.code_pd)
    terms_a = supply_terms(p.a_a)
    terms_b = supply_terms(p.a_b)
    ratio_pu = [e_ratio_pu + fraction / (BASE_LSB + nominal.code_pu) for fraction in ratio_fractions]
    ratio_pd = [e_ratio_pd + fraction / (BASE_LSB + nominal.code_pd) for fraction in ratio_fractions]

    rows = []
    for fraction in fractions:
        point = shifted(p, fraction, lsb)
        quiet = search(point)
        codes = {("quiet", None, None, 0.0): (quiet.code_pu, quiet.code_pd)}
        for (kind_a, a_a), (kind_b, a_b) in itertools.product(terms_a, terms_b):
            kind = "fit" if kind_a == kind_b == "fit" else "bound"
            for dv in (step, -step):
                codes[(kind, a_a, a_b, dv)] = ripple_codes(point, a_a, a_b, dv)

        # Take the shifts against the quiet run and the impedance over the ratio sweep
        shifts = []
        for (kind, a_a, a_b, dv), (code_pu, code_pd) in codes.items():
            if kind != "quiet":
                shifts.append({"kind": kind, "a_a": a_a, "a_b": a_b, "dv": dv, "code_pu": code_pu,
                               "code_pd": code_pd, "pu": abs(code_pu - quiet.code_pu),
                               "pd": abs(code_pd - quiet.code_pd)})
        impedances_pu = [impedance(code_pu, p.g_sub, ratio) for code_pu, _ in codes.values() for ratio in ratio_pu]
        impedances_pd = [impedance(code_pd, p.g_pd, ratio) for _, code_pd in codes.values() for ratio in ratio_pd]
        rows.append({
            "fraction": fraction, "shift_a": fraction * lsb[0], "shift_b": fraction * lsb[1],
            "quiet": (quiet.code_pu, quiet.code_pd), "shifts": shifts,
            "margin": min(abs(value) for value in margins(point, quiet)),
            "r_pu": (min(impedances_pu), max(impedances_pu)), "r_pd": (min(impedances_pd), max(impedances_pd)),
        })
    return {"nominal": (nominal.code_pu, nominal.code_pd), "lsb": lsb, "terms_a": terms_a, "terms_b": terms_b,
            "ratio_pu": (min(ratio_pu), max(ratio_pu)), "ratio_pd": (min(ratio_pd), max(ratio_pd)), "rows": rows,
            "grid": tap_grid(p, lsb, step=step) if grid else None}


def tap_grid(p, lsb, points=GRID_POINTS, step=STROBE_STEP):
    """Shifts over independent tap positions, each over one LSB of its own node, with the fitted terms."""
    offsets = [(index + 0.5) / points - 0.5 for index in range(points)]
    counts = {"pu": 0, "pd": 0}
    worst = {"pu": 0, "pd": 0}
    for fraction_a in offsets:
        for fraction_b in offsets:
            point = replace(p, k_hi=p.k_hi + fraction_a * lsb[0] / p.vddio,
                            k_lo=p.k_lo + fraction_b * lsb[1] / p.vddio)
            quiet = search(point)
            moved = {"pu": 0, "pd": 0}
            for dv in (step, -step):
                code_pu, code_pd = ripple_codes(point, p.a_a, p.a_b, dv)
                moved["pu"] = max(moved["pu"], abs(code_pu - quiet.code_pu))
                moved["pd"] = max(moved["pd"], abs(code_pd - quiet.code_pd))
            for half in ("pu", "pd"):
                worst[half] = max(worst[half], moved[half])
                counts[half] += moved[half] > RIPPLE_LIMIT_LSB
    total = points * points
    return {"points": points, "worst_pu": worst["pu"], "worst_pd": worst["pd"],
            "share_pu": counts["pu"] / total, "share_pd": counts["pd"] / total}


def worst_shift(rows, half, kind=None):
    """The largest shift of one half over the rows, and the run that made it."""
    worst = None
    for row in rows:
        for shift in row["shifts"]:
            if kind is not None and shift["kind"] != kind:
                continue
            if worst is None or shift[half] > worst[1][half]:
                worst = (row, shift)
    if worst is None:
        raise SweepError(f"no rippled run of kind {kind} to judge")
    return worst


def summarize(sweep):
    rows = sweep["rows"]
    summary = {}
    for half in ("pu", "pd"):
        summary[f"shift_{half}"] = worst_shift(rows, half)[1][half]
        summary[f"shift_{half}_fit"] = worst_shift(rows, half, "fit")[1][half]
        summary[f"r_{half}"] = (min(row[f"r_{half}"][0] for row in rows), max(row[f"r_{half}"][1] for row in rows))
    summary["margin"] = min(row["margin"] for row in rows)
    summary["codes_pu"] = sorted({shift["code_pu"] for row in rows for shift in row["shifts"]} |
                                 {row["quiet"][0] for row in rows})
    summary["codes_pd"] = sorted({shift["code_pd"] for row in rows for shift in row["shifts"]} |
                                 {row["quiet"][1] for row in rows})
    summary["miss"] = max(summary["shift_pu"], summary["shift_pd"]) > RIPPLE_LIMIT_LSB
    grid = sweep.get("grid")
    if grid is not None:
        summary["grid"] = grid
        summary["miss"] = summary["miss"] or max(grid["worst_pu"], grid["worst_pd"]) > RIPPLE_LIMIT_LSB
    return summary


def describe_terms(name, terms):
    fitted = terms[0][1] * 1e3
    if len(terms) == 1:
        return f"{name} {fitted:.2f} mV/V"
    bounds = " and ".join(f"{value * 1e3:.2f}" for _, value in terms[1:])
    return f"{name} {fitted:.2f} mV/V, resolved to {A_QUANTUM * 1e3:.3f} mV/V, bounds {bounds} also run"


def corner_table(corner, sweep):
    lines = [f"# {corner}: threshold sweep, codes (pu, pd), quiet and worst rippled shift (model)",
             "fraction_lsb  shift_zq_mv  shift_mid_mv  quiet  plus_dv  minus_dv  shift_pu  shift_pd  margin_mv"]
    for row in sweep["rows"]:
        fitted = {shift["dv"]: (shift["code_pu"], shift["code_pd"]) for shift in row["shifts"]
                  if shift["kind"] == "fit"}
        plus, minus = fitted[STROBE_STEP], fitted[-STROBE_STEP]
        lines.append(f"{row['fraction']:+12.1f}  {row['shift_a'] * 1e3:+11.2f}  {row['shift_b'] * 1e3:+12.2f}  "
                     f"{row['quiet'][0]:2d},{row['quiet'][1]:2d}  {plus[0]:4d},{plus[1]:2d}  {minus[0]:5d},{minus[1]:2d}  "
                     f"{max(shift['pu'] for shift in row['shifts']):8d}  {max(shift['pd'] for shift in row['shifts']):8d}  "
                     f"{row['margin'] * 1e3:9.3f}")
    return lines


def quotable(corner, summary):
    common_miss = max(summary["shift_pu"], summary["shift_pd"]) > RIPPLE_LIMIT_LSB
    verdict = "a miss against the 1 LSB ripple limit" if common_miss else "within the 1 LSB ripple limit"
    step = STROBE_STEP * 1e3
    grid = summary.get("grid")
    grid_text = ""
    if grid is not None:
        grid_text = (f"With each tap on its own over one LSB ({grid['points']} by {grid['points']} positions, fitted "
                     f"terms), the largest shift is {grid['worst_pu']} LSB (pull-up) and {grid['worst_pd']} LSB "
                     f"(pull-down), and a code moves by more than 1 LSB at {grid['share_pu']:.2e} (pull-up) and "
                     f"{grid['share_pd']:.2e} (pull-down) of the positions"
                     f"{', a miss' if max(grid['worst_pu'], grid['worst_pd']) > RIPPLE_LIMIT_LSB else ''}. ")
    return (f"{corner}: with a VDD step of +{step:.0f} mV or -{step:.0f} mV at every strobe, and both divider taps "
            f"moved together across one LSB of the replica node in tenths of an LSB, the model's largest code shift "
            f"is {summary['shift_pu']} LSB in the pull-up and {summary['shift_pd']} LSB in the pull-down ({verdict}). "
            f"{grid_text}"
            f"Over the common sweep, with e_ratio across one LSB of impedance, the calibrated impedance is "
            f"{summary['r_pu'][0]:.2f} to {summary['r_pu'][1]:.2f} ohm (pull-up) and "
            f"{summary['r_pd'][0]:.2f} to {summary['r_pd'][1]:.2f} ohm (pull-down).")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweep")
    parser.add_argument("--config", default="signoff/zq_driver.toml")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--output", default=str(ROOT / "build" / "sweep"))
    parser.add_argument("--fitted", action="store_true",
                        help="read the model_fit logs already under the output folder instead of running model_fit")
    arguments = parser.parse_args(argv)
    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)

    # Fit, sweep and judge each corner
    results = {}
    try:
        for corner in arguments.corners:
            folder = output / corner
            if arguments.fitted:
                figures = read_fit(folder / "spec" / "model_fit" / corner / "command.log")
            else:
                figures = run_fit(arguments.config, corner, folder)
            nominal = replace(montecarlo.nominal_parameters(figures, corner_vddio(corner)),
                              a_a=figures["a_a_mv_per_v"] * 1e-3, a_b=figures["a_b_mv_per_v"] * 1e-3)
            print(f"sweep: {corner} fitted from {folder}, codes {search(nominal).code_pu}, {search(nominal).code_pd}",
                  flush=True)
            sweep = sweep_corner(nominal, figures["e_ratio_pu_pct"] / 100, figures["e_ratio_pd_pct"] / 100)
            results[corner] = (figures, sweep, summarize(sweep))
    except (SweepError, HistogramError) as problem:
        print(f"sweep: {problem}", file=sys.stderr)
        return 1

    # Write the point tables and the summary
    detail, summary_lines, quotes = [], [], []
    summary_lines.append("corner     codes   lsb_zq_mv  lsb_mid_mv  a_a_mv_per_v  a_b_mv_per_v  shift_pu  shift_pd  "
                         "verdict  r_pu_ohm          r_pd_ohm          margin_mv  grid_pu  grid_pd  share_pu  share_pd")
    for corner, (figures, sweep, summary) in results.items():
        detail += corner_table(corner, sweep) + [""]
        summary_lines.append(
            f"{corner:10s} {sweep['nominal'][0]:2d},{sweep['nominal'][1]:2d}  {sweep['lsb'][0] * 1e3:9.2f}  "
            f"{sweep['lsb'][1] * 1e3:10.2f}  {figures['a_a_mv_per_v']:12.2f}  {figures['a_b_mv_per_v']:12.2f}  "
            f"{summary['shift_pu']:8d}  {summary['shift_pd']:8d}  {'miss' if summary['miss'] else 'met':7s}  "
            f"{summary['r_pu'][0]:6.2f} to {summary['r_pu'][1]:6.2f}  {summary['r_pd'][0]:6.2f} to {summary['r_pd'][1]:6.2f}  "
            f"{summary['margin'] * 1e3:9.3f}  {summary['grid']['worst_pu']:7d}  {summary['grid']['worst_pd']:7d}  "
            f"{summary['grid']['share_pu']:8.2e}  {summary['grid']['share_pd']:8.2e}")
        quotes.append(quotable(corner, summary))
    (output / "thresholds.txt").write_text("\n".join(detail))
    (output / "summary.txt").write_text("\n".join(summary_lines + [""] + quotes) + "\n")

    # Print the figures and their source
    for corner, (figures, sweep, summary) in results.items():
        print(f"{corner}: {describe_terms('a_a', sweep['terms_a'])}")
        print(f"{corner}: {describe_terms('a_b', sweep['terms_b'])}")
        print(f"{corner}: one LSB is {sweep['lsb'][0] * 1e3:.2f} mV at ZQ and {sweep['lsb'][1] * 1e3:.2f} mV at the "
              f"midpoint; e_ratio {sweep['ratio_pu'][0] * 100:+.3f} to {sweep['ratio_pu'][1] * 100:+.3f}% (pull-up), "
              f"{sweep['ratio_pd'][0] * 100:+.3f} to {sweep['ratio_pd'][1] * 100:+.3f}% (pull-down)")
        print(f"{corner}: largest shift with the fitted terms {summary['shift_pu_fit']} LSB (pu), "
              f"{summary['shift_pd_fit']} LSB (pd); with the bounds too {summary['shift_pu']} LSB (pu), "
              f"{summary['shift_pd']} LSB (pd); smallest quiet decision margin {summary['margin'] * 1e3:.3f} mV")
        for half in ("pu", "pd"):
            row, shift = worst_shift(sweep["rows"], half)
            if shift[half]:
                print(f"{corner}: worst {half} shift at {row['fraction']:+.1f} LSB, dv {shift['dv'] * 1e3:+.0f} mV, "
                      f"a_a {shift['a_a'] * 1e3:.2f} and a_b {shift['a_b'] * 1e3:.2f} mV/V ({shift['kind']}): "
                      f"codes {row['quiet'][0]}, {row['quiet'][1]} quiet, {shift['code_pu']}, {shift['code_pd']} rippled")
    print("\n".join(summary_lines))
    print()
    print("Source: the model (model/equations.py), with parameters fitted by model_fit at each corner from "
          f"schematic divider, bias, preamplifier and latch runs and extracted-leg runs under {output}.")
    for quote in quotes:
        print(quote)
    print(f"sweep: wrote {output / 'summary.txt'} and {output / 'thresholds.txt'}")
    if any(summary["miss"] for _, _, summary in results.values()):
        print("sweep: MISS, a code moved by more than 1 LSB under strobe ripple", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
