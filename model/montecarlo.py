"""Mismatch sampler of the calibration"""

import math
import os
import re
from dataclasses import replace
from pathlib import Path

import numpy as np

from .equations import BASE_LSB, BITS, MAIN_PER_REPLICA, TRIAL, TOP_CODE, Parameters, pull_down_keep, pull_up_keep

GLOBAL_MODELS = "sky130A/libs.tech/combined/continuous/models_global.spice"
RESISTOR_MODELS = "sky130A/libs.tech/combined/continuous/models_resistors.spice"
NOMINAL_RESISTORS = "sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"

# Sub-leg and divider unit geometry, in um, as drawn in ip/leg_p.spice and ip/divider.spice
LEG_WIDTH, LEG_LENGTH = 2.85, 37.0
SWITCH_P = (6.2, 0.5)
SWITCH_N = (2.05, 0.5)
UNIT_WIDTH, UNIT_LENGTH = 5.73, 5.27
SERIES, PARALLEL = 55, 18

# Comparator offset, pair with latch: 1 sigma of the 20 mismatch samples of the comparator bench
# (bisection, schematic) at slow and at fast. The earlier 3.24 and 2.85 mV came from the 0.5 mV
# ramp at slow and were used at every corner, which widened the fast codes. The corners without
# samples take the slow figure, the larger.
COMPARATOR_SIGMA = {"slow": {"a": 2.164e-3, "b": 1.862e-3}, "fast": {"a": 1.821e-3, "b": 1.481e-3}}

# Estimates where the kit gives no figure: the thick-oxide threshold near 0.9 V sets the switch
# overdrive, and the binning terms of the kit's delvto line scale the Pelgrom term by about 3.
SWITCH_THRESHOLD = 0.9
BINNING_FACTOR = 3.0


class StatisticsError(Exception):
    """A kit statistic that could not be read."""


def kit_text(relative):
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / relative
    if not path.is_file():
        raise StatisticsError(f"{path} is missing")
    return path.read_text()


def kit_parameter(name, relative=GLOBAL_MODELS, text=None):
    text = kit_text(relative) if text is None else text
    found = re.search(rf"^(?:\+|\.param)?\s*{re.escape(name)}\s*=\s*\{{?([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", text, re.MULTILINE)
    if not found:
        raise StatisticsError(f"{name} is not in {relative}")
    return float(found.group(1))


def resistor_sigma(width, length):
    """Relative 1-sigma mismatch of one res_high_po, body and head together, from the kit's formulas."""
    body_match = kit_parameter("sw_mm_sky130_fd_pr__res_high_po")
    head_match = kit_parameter("sw_mm_sky130_fd_pr__res_generic_po_head")
    sheet = kit_parameter("sw_sky130_fd_pr__res_high_po_rs", NOMINAL_RESISTORS)
    block = re.search(r"^\.subckt\s+sky130_fd_pr__res_high_po\s.*?^\.ends", kit_text(RESISTOR_MODELS), re.MULTILINE | re.DOTALL)
    if not block:
        raise StatisticsError(f"sky130_fd_pr__res_high_po is not in {RESISTOR_MODELS}")
    head_sheet = kit_parameter("rhead_ps", RESISTOR_MODELS, block.group(0))
    body = sheet * (length + 0.247) / width
    head = head_sheet / (width + 0.1558)
    variance = (body * body_match / math.sqrt(width * length)) ** 2 + (head * head_match / math.sqrt(width)) ** 2
    return math.sqrt(variance) / (body + head)


def switch_sigma(kind, vddio, share):
    """Relative 1-sigma of a sub-leg from its switch threshold mismatch, an estimate."""
    width, length = SWITCH_P if kind == "p" else SWITCH_N
    vth_sigma = BINNING_FACTOR * kit_parameter(f"sw_mm_vth0_sky130_fd_pr__{kind}fet_g5v0d10v5") / math.sqrt(width * length)
    return share * vth_sigma / (vddio - SWITCH_THRESHOLD)


def comparator_sigma(corner):
    return COMPARATOR_SIGMA.get(corner, COMPARATOR_SIGMA["slow"])


def statistics(vddio, share_pu, share_pd, corner):
    leg = resistor_sigma(LEG_WIDTH, LEG_LENGTH)
    offset = comparator_sigma(corner)
    return {
        "offset_a": offset["a"], "offset_b": offset["b"],
        "unit": resistor_sigma(UNIT_WIDTH, UNIT_LENGTH),
        "leg_pu": math.hypot(leg * (1 - share_pu), switch_sigma("p", vddio, share_pu)),
        "leg_pd": math.hypot(leg * (1 - share_pd), switch_sigma("n", vddio, share_pd)),
    }


def bit_mask():
    """Which of a row's 43 sub-legs belong to the base and to each bit."""
    owners = [-1] * BASE_LSB
    for bit in range(BITS):
        owners += [bit] * (1 << bit)
    return np.array(owners)


OWNERS = bit_mask()


def row_conductance(sub_legs, code):
    """Conductance of one row at a code, from its 43 sub-leg conductances."""
    on = (OWNERS < 0) | ((code >> np.maximum(OWNERS, 0)) & 1).astype(bool)
    return float(sub_legs[on].sum())


def taps(units):
    """Tap ratios of the string from its 147 unit resistances."""
    top = units[:SERIES].sum() + 1 / (1 / units[SERIES:SERIES + PARALLEL]).sum()
    bottom = units[SERIES + PARALLEL:2 * SERIES + PARALLEL].sum() + 1 / (1 / units[2 * SERIES + PARALLEL:-1]).sum()
    centre = units[-1]
    total = top + centre + bottom
    return (bottom + centre) / total, bottom / total


def sample(nominal, sigma, fit, rng, noise=True):
    """One mismatch sample: the codes and both calibrated impedances."""
    # Draw taps about the fitted nominal, which carries the switch drop
    units = 1 + sigma["unit"] * rng.standard_normal(2 * (SERIES + PARALLEL) + 1)
    k_hi, k_lo = taps(units)
    ideal_hi, ideal_lo = taps(np.ones(2 * (SERIES + PARALLEL) + 1))
    k_hi *= nominal.k_hi / ideal_hi
    k_lo *= nominal.k_lo / ideal_lo

    # Draw every replica and main sub-leg
    rpu1 = nominal.g_sub * (1 + sigma["leg_pu"] * rng.standard_normal(BASE_LSB + TOP_CODE))
    rpu2 = nominal.g_sub * (1 + sigma["leg_pu"] * rng.standard_normal(BASE_LSB + TOP_CODE))
    rpd = nominal.g_pd * (1 + sigma["leg_pd"] * rng.standard_normal(BASE_LSB + TOP_CODE))
    main_pu = nominal.g_sub * (1 + fit["e_ratio_pu"]) * (1 + sigma["leg_pu"] * rng.standard_normal((MAIN_PER_REPLICA, BASE_LSB + TOP_CODE)))
    main_pd = nominal.g_pd * (1 + fit["e_ratio_pd"]) * (1 + sigma["leg_pd"] * rng.standard_normal((MAIN_PER_REPLICA, BASE_LSB + TOP_CODE)))

    # Draw offsets once and noise at every decision
    base = replace(nominal, k_hi=k_hi, k_lo=k_lo,
                   v_os_a=nominal.v_os_a + sigma["offset_a"] * rng.standard_normal(),
                   v_os_b=nominal.v_os_b + sigma["offset_b"] * rng.standard_normal())
    noise_a = fit["v_n_a"] * rng.standard_normal(BITS) if noise else np.zeros(BITS)
    noise_b = fit["v_n_b"] * rng.standard_normal(BITS) if noise else np.zeros(BITS)

    # Search with the sampled rows, in the order of the search logic
    code = TRIAL
    for index in range(BITS):
        trial_bit = TRIAL >> index
        effective = replace(base, g_sub=row_conductance(rpu1, code) / (BASE_LSB + code), v_n=noise_a[index])
        kept = pull_up_keep(effective, code)
        code = (code if kept else code & ~trial_bit) | (trial_bit >> 1)
    code_pu = code
    code = TRIAL
    for index in range(BITS):
        trial_bit = TRIAL >> index
        effective = replace(base, g_sub=row_conductance(rpu2, code_pu) / (BASE_LSB + code_pu),
                            g_sub_pd=row_conductance(rpd, code) / (BASE_LSB + code), v_n=noise_b[index])
        kept = pull_down_keep(effective, code_pu, code)
        code = (code if kept else code & ~trial_bit) | (trial_bit >> 1)
    code_pd = code

    r_pu = 1 / sum(row_conductance(row, code_pu) for row in main_pu)
    r_pd = 1 / sum(row_conductance(row, code_pd) for row in main_pd)
    return code_pu, code_pd, r_pu, r_pd


def run(nominal, fit, count, seed, vddio, corner, shift=(0.0, 0.0)):
    """Samples of the calibration, with each threshold moved by the given shift (the testbench square)."""
    sigma = statistics(vddio, fit["share_pu"], fit["share_pd"], corner)
    moved = replace(nominal, v_os_a=nominal.v_os_a + shift[0], v_os_b=nominal.v_os_b + shift[1])
    rng = np.random.default_rng(seed)
    results = np.array([sample(moved, sigma, fit, rng) for _ in range(count)])
    return results, sigma


def nominal_parameters(figures, vddio):
    """Model parameters at the corner from the printed figures of model_fit."""
    return Parameters(
        vddio=vddio, r_zq=200.0,
        g_sub=figures["g_sub_pu_us"] * 1e-6, g_sub_pd=figures["g_sub_pd_us"] * 1e-6,
        k_hi=figures["tap_hi_ratio"], k_lo=figures["tap_lo_ratio"],
        v_os_a=figures["v_os_a_mv"] * 1e-3, v_os_b=figures["v_os_b_mv"] * 1e-3,
        bias_pu=(figures["g_sub_pu_bias_pct_per_v"] / 100, figures["g_sub_pu_bias_pct_per_v2"] / 100),
        bias_pd=(figures["g_sub_pd_bias_pct_per_v"] / 100, figures["g_sub_pd_bias_pct_per_v2"] / 100),
    )
