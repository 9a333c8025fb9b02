"""Model benches: fitted parameters, and the model against one transistor calibration"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from zqpad import bench as driver_bench
from zqpad.waveform import WaveformError, crossings, value_at

from . import blocks
from .blocks import SimulationError
from .equations import (BITS, CALIBRATION_TEMPERATURE, TEMPERATURES, TOP_CODE, TRIAL, Parameters, conductance_at, drift,
                        drift_recal, midpoint_voltage, replica_conductance, search, zq_voltage)

R_ZQ = 200.0
STROBE_LEAD = 1e-9
INPUTS = {"pu": ("v(zq)", "v(xdut.tap_hi)", "xdut.rpu"), "pd": ("v(xdut.mid)", "v(xdut.tap_lo)", "xdut.rpd")}


def corner_conductance(points, temperature):
    return conductance_at(temperature, points)


def temperature_label(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def main_points(fit, half):
    """Sub-leg conductance of the main legs over temperature, ratio error included."""
    return {t: fit[f"g_{half}"][t] * (1 + fit[f"e_ratio_{half}"][t]) for t in TEMPERATURES}


def parameters(fit, vddio, temperature, offsets=None):
    offsets = offsets or {}
    return Parameters(
        vddio=vddio, r_zq=R_ZQ,
        g_sub=corner_conductance(fit["g_pu"], temperature),
        g_sub_pd=corner_conductance(fit["g_pd"], temperature),
        k_hi=fit["k_hi"], k_lo=fit["k_lo"],
        v_os_a=offsets.get("v_os_a", 0.0), v_os_b=offsets.get("v_os_b", 0.0),
        e_ratio=conductance_at(temperature, fit["e_ratio_pu"]),
        bias_pu=fit["bias"]["pu"], bias_pd=fit["bias"]["pd"],
    )


def node_resistances(p, code_pu, code_pd):
    """Thevenin resistance of the ZQ node and of the replica midpoint at the given codes."""
    g_pu = replica_conductance(code_pu, p.g_sub)
    g_pd = replica_conductance(code_pd, p.g_pd)
    return 1 / (g_pu + 1 / p.r_zq), 1 / (g_pu + g_pd), g_pu, g_pd


def fit_parameters(corner, folder, workers=2):
    """The DC runs of the legs and the divider."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        legs_run = pool.submit(blocks.simulate, folder / "legs", "legs", blocks.legs_deck(corner))
        divider_run = pool.submit(blocks.simulate, folder / "divider", "divider", blocks.divider_deck(corner))
        legs_log = legs_run.result()
        fit = blocks.parse_legs(legs_log, corner.vddio)
        fit["bias"] = blocks.parse_bias(legs_log, corner.vddio)
        fit.update(blocks.parse_divider(divider_run.result()))
    return fit


def fit_comparator(corner, folder, fit, workers=2):
    # Take the source resistances at the codes of the model without offsets
    p = parameters(fit, corner.vddio, corner.temp)
    nominal = search(p)
    r_zq_node, r_mid_node, g_pu, g_pd = node_resistances(p, nominal.code_pu, nominal.code_pd)
    share_pu = conductance_at(corner.temp, fit["share_pu"])
    share_pd = conductance_at(corner.temp, fit["share_pd"])
    zq_switch = share_pu * g_pu * r_zq_node
    mid_switch = (share_pu * g_pu + share_pd * g_pd) * r_mid_node
    zq_split = blocks.source_split(r_zq_node, zq_switch)
    mid_split = blocks.source_split(r_mid_node, mid_switch)

    # Run the threshold ramps and the noise analysis
    with ThreadPoolExecutor(max_workers=workers) as pool:
        threshold_run = pool.submit(blocks.simulate, folder / "thresholds", "thresholds",
                                    blocks.comparator_deck(corner, fit["k_hi"], fit["k_lo"], r_zq_node, r_mid_node),
                                    {"standard_cells.spice": blocks.standard_cells(("sky130_fd_sc_hd__buf_2",))})
        noise_run = pool.submit(blocks.simulate, folder / "noise", "noise",
                                blocks.noise_deck(corner, fit["k_hi"], fit["k_lo"], zq_split, mid_split))
        threshold_run.result()
        noise_run.result()
    comparator = blocks.parse_thresholds(folder / "thresholds" / "thresholds.txt")

    # Add the switches' 4kT Ron as an estimate
    kt4 = blocks.thermal(corner.temp)
    noise_a = blocks.input_noise(blocks.read_spectrum(folder / "noise" / "noise_a.txt"), kt4 * zq_split[1])
    noise_b = blocks.input_noise(blocks.read_spectrum(folder / "noise" / "noise_b.txt"), kt4 * mid_split[1])
    comparator.update({"noise_a": noise_a, "noise_b": noise_b, "r_zq_node": r_zq_node, "r_mid_node": r_mid_node})
    return comparator


def print_fit(corner, fit, comparator):
    figures = {
        "tap_hi_ratio": fit["k_hi"],
        "tap_lo_ratio": fit["k_lo"],
        "divider_current_ua": fit["divider_current"] * 1e6,
    }
    for half in ("pu", "pd"):
        for temperature in TEMPERATURES:
            label = temperature_label(temperature)
            figures[f"g_sub_{half}_{label}c_us"] = fit[f"g_{half}"][temperature] * 1e6
            figures[f"r_main_{half}_31_{label}c_ohm"] = fit[f"r_main_{half}"][temperature]
        figures[f"g_sub_{half}_us"] = conductance_at(corner.temp, fit[f"g_{half}"]) * 1e6
        figures[f"e_ratio_{half}_pct"] = conductance_at(corner.temp, fit[f"e_ratio_{half}"]) * 100
        figures[f"switch_share_{half}_pct"] = conductance_at(corner.temp, fit[f"share_{half}"]) * 100
        figures[f"g_sub_{half}_bias_pct_per_v"] = fit["bias"][half][0] * 100
        figures[f"g_sub_{half}_bias_pct_per_v2"] = fit["bias"][half][1] * 100
    figures["e_rpu2_pct"] = conductance_at(corner.temp, fit["e_rpu2"]) * 100
    figures["v_os_a_mv"] = comparator["v_os_a"] * 1e3
    figures["v_os_b_mv"] = comparator["v_os_b"] * 1e3
    figures["a_a_mv_per_v"] = comparator["a_a"] * 1e3
    figures["a_b_mv_per_v"] = comparator["a_b"] * 1e3
    figures["ripple_shift_a_mv"] = comparator["ripple_a"] * 1e3
    figures["ripple_shift_b_mv"] = comparator["ripple_b"] * 1e3
    figures["ripple_tap_hi_mv"] = comparator["ripple_tap_hi"] * 1e3
    figures["ripple_tap_lo_mv"] = comparator["ripple_tap_lo"] * 1e3
    figures["r_zq_node_ohm"] = comparator["r_zq_node"]
    figures["r_mid_node_ohm"] = comparator["r_mid_node"]
    for pair in ("a", "b"):
        noise = comparator[f"noise_{pair}"]
        figures[f"v_n_{pair}_uv"] = noise["total"] * 1e6
        figures[f"v_n_{pair}_simulated_uv"] = noise["simulated"] * 1e6
        figures[f"v_n_{pair}_switch_estimate_uv"] = noise["switch_estimate"] * 1e6
        figures[f"preamp_gain_{pair}"] = noise["gain"]
    figures["v_n_uv"] = max(figures["v_n_a_uv"], figures["v_n_b_uv"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def model_figures(corner, fit, comparator, transistors):
    offsets = {"v_os_a": comparator["v_os_a"], "v_os_b": comparator["v_os_b"]}
    model = search(parameters(fit, corner.vddio, corner.temp, offsets))
    error = max(abs(model.code_pu - transistors["code_pu"]), abs(model.code_pd - transistors["code_pd"]))

    # Freeze the codes at 27 C and follow the main legs over temperature
    frozen = search(parameters(fit, corner.vddio, CALIBRATION_TEMPERATURE, offsets))
    _, drift_pu = drift(frozen.code_pu, main_points(fit, "pu"))
    _, drift_pd = drift(frozen.code_pd, main_points(fit, "pd"))

    # Search again at every temperature with the same offsets
    replica = {"pu": fit["g_pu"], "pd": fit["g_pd"]}
    main = {"pu": main_points(fit, "pu"), "pd": main_points(fit, "pd")}
    curve, recal = drift_recal(parameters(fit, corner.vddio, CALIBRATION_TEMPERATURE, offsets), replica, main)
    recal_codes = {}
    for temperature, code_pu, code_pd, _, _ in curve:
        if temperature in TEMPERATURES:
            recal_codes[f"recal_code_pu_{temperature_label(temperature)}c"] = code_pu
            recal_codes[f"recal_code_pd_{temperature_label(temperature)}c"] = code_pd
    failed = sum(1 for _, code_pu, code_pd, _, _ in curve if {code_pu, code_pd} & {0, TOP_CODE})

    return {
        "model_code_pu": model.code_pu, "model_code_pd": model.code_pd, "model_cal_err": int(model.cal_err),
        "model_done_cycles": model.done_cycles,
        "transistor_code_pu": transistors["code_pu"], "transistor_code_pd": transistors["code_pd"],
        "transistor_done_cycles": transistors["done_cycles"],
        "code_error_lsb": error,
        "frozen_code_pu": frozen.code_pu, "frozen_code_pd": frozen.code_pd,
        "drift_pu_pct": drift_pu, "drift_pd_pct": drift_pd, "drift_pct": max(drift_pu, drift_pd),
        "drift_recal_pu_pct": recal["pu"], "drift_recal_pd_pct": recal["pd"],
        "drift_recal_pct": max(recal["pu"], recal["pd"]),
        **recal_codes,
        "recal_failed_searches": failed,
    }


def trial_codes(code):
    """The five trial codes of a search that ended at the given code, first bit first."""
    trials = []
    for index in range(BITS):
        bit = TRIAL >> index
        trials.append((code & ~(2 * bit - 1)) | bit)
    return trials


def strobe_readings(trace, edges):
    """Comparator input (replica node less its tap) and the replica's code just before the strobe ahead of each edge.

    Edges are rising clock edges counted from the release of rst_n, as in the model's decisions.
    """
    level = driver_bench.logic_level(trace)
    releases = crossings(trace.time, trace["v(rst_n)"], level, "rise")
    if len(releases) != 1:
        raise WaveformError(f"{trace.source}: rst_n was released {len(releases)} times, not once")
    rises = [edge for edge in crossings(trace.time, trace["v(clk)"], level, "rise") if edge > releases[0]]
    falls = crossings(trace.time, trace["v(clk)"], level, "fall")
    readings = []
    for edge, phase in edges:
        if edge < 2 or edge > len(rises):
            raise WaveformError(f"{trace.source}: the run holds {len(rises)} rising clock edges, not edge {edge}")
        strobes = [fall for fall in falls if rises[edge - 2] < fall < rises[edge - 1]]
        if len(strobes) != 1:
            raise WaveformError(f"{trace.source}: {len(strobes)} falling clock edges before rising edge {edge}")
        node, tap, code = INPUTS[phase]
        when = strobes[0] - STROBE_LEAD
        readings.append((value_at(trace.time, trace[node], when) - value_at(trace.time, trace[tap], when),
                         driver_bench.read_code(trace, code, when)))
    return readings


def model_inputs(p, code_pu, code_pd):
    """The model's replica node less its tap at each trial code of a search that ended at the given codes."""
    values = [zq_voltage(p, trial) - p.k_hi * p.vddio for trial in trial_codes(code_pu)]
    values += [midpoint_voltage(p, code_pu, trial) - p.k_lo * p.vddio for trial in trial_codes(code_pd)]
    return values


def largest_difference(measured, expected):
    """The largest absolute difference of two equally long lists, and its index."""
    if len(measured) != len(expected) or not measured:
        raise SimulationError(f"margins: {len(measured)} measured inputs against {len(expected)} of the model")
    differences = [abs(value - model) for value, model in zip(measured, expected)]
    worst = max(range(len(differences)), key=differences.__getitem__)
    return differences[worst], worst


def margin_figures(p, transistors):
    """Comparator input at the ten strobes of the transistor calibration against the model's, at its trial codes."""
    edges = [(edge, phase) for edge, phase, _, _ in search(p).decisions]
    try:
        readings = strobe_readings(transistors["trace"], edges)
    except WaveformError as problem:
        raise SimulationError(f"margins: {problem}") from None

    # Check that each strobe saw the trial code of the transistors' own search
    trials = trial_codes(transistors["code_pu"]) + trial_codes(transistors["code_pd"])
    for index, ((_, phase), (_, code), trial) in enumerate(zip(edges, readings, trials)):
        if code != trial:
            raise SimulationError(f"margins: strobe {index + 1} ({phase}) saw replica code {code}, not trial {trial}")

    measured = [value for value, _ in readings]
    expected = model_inputs(p, transistors["code_pu"], transistors["code_pd"])
    worst, _ = largest_difference(measured, expected)
    figures = {}
    for index, ((_, phase), value, model) in enumerate(zip(edges, measured, expected)):
        figures[f"input_{phase}{index % BITS + 1}_mv"] = value * 1e3
        figures[f"model_input_{phase}{index % BITS + 1}_mv"] = model * 1e3
    figures["model_margin_mv"] = worst * 1e3
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] not in ("fit", "model"):
        print("usage: python3 -m model.bench fit|model", file=sys.stderr)
        return 2
    try:
        corner = blocks.Corner.from_environment()
        folder = Path(os.environ["SIGNOFF_DIR"])
        if argv[1] == "fit":
            fit = fit_parameters(corner, folder)
            comparator = fit_comparator(corner, folder, fit)
            print_fit(corner, fit, comparator)
            return 0

        # Start the transistor calibration beside the block simulations
        with ThreadPoolExecutor(max_workers=1) as pool:
            cal_run = pool.submit(blocks.simulate, folder / "cal", "cal", blocks.cal_deck(corner, folder / "cal"))
            fit = fit_parameters(corner, folder, workers=1)
            comparator = fit_comparator(corner, folder, fit, workers=1)
            cal_run.result()
        transistors = blocks.parse_cal(folder / "cal" / "cal.txt")
        print_fit(corner, fit, comparator)
        figures = model_figures(corner, fit, comparator, transistors)
        offsets = {"v_os_a": comparator["v_os_a"], "v_os_b": comparator["v_os_b"]}
        figures.update(margin_figures(parameters(fit, corner.vddio, corner.temp, offsets), transistors))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    except KeyError as missing:
        print(f"model: {missing} is not set; run through signoff", file=sys.stderr)
    except SimulationError as problem:
        print(f"model: {problem}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
