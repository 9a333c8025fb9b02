"""Known-answer and bad-input tests of the calibration model"""

import math
from pathlib import Path

import pytest

from model import bench, blocks
from model.blocks import SimulationError
from model.equations import (Parameters, conductance_at, drift, drift_recal, impedance, main_conductance, midpoint_voltage,
                             pull_down_keep, pull_up_keep, replica_conductance, search, zq_voltage)

CASES = Path(__file__).resolve().parent / "cases" / "model_search.txt"
G_SUB = 1 / 5600
VDDIO = 3.3


def at_tap(code, **changes):
    """Parameters whose upper tap sits exactly on ZQ at the given code."""
    probe = Parameters(vddio=VDDIO, r_zq=200, g_sub=G_SUB, k_hi=0.5, k_lo=0.5)
    return Parameters(vddio=VDDIO, r_zq=200, g_sub=G_SUB, k_hi=zq_voltage(probe, code) / VDDIO, k_lo=0.5, **changes)


# ---------------------------------------------------------------- equations

def test_replica_and_main_conductance():
    assert replica_conductance(16, G_SUB) == pytest.approx(28 / 5600, rel=1e-12)
    assert replica_conductance(0, G_SUB) == pytest.approx(12 / 5600, rel=1e-12)
    assert main_conductance(16, G_SUB) == pytest.approx(4 * 28 / 5600, rel=1e-12)
    assert main_conductance(16, G_SUB, 0.01) == pytest.approx(1.01 * 4 * 28 / 5600, rel=1e-12)
    assert impedance(16, G_SUB) == pytest.approx(50.0, rel=1e-12)


def test_replica_conductance_rejects_codes_outside_five_bits():
    for code in (-1, 32):
        with pytest.raises(ValueError):
            replica_conductance(code, G_SUB)


def test_pull_up_keep_at_the_tap_and_one_lsb_either_side():
    p = at_tap(16)
    assert not pull_up_keep(p, 17)
    assert pull_up_keep(p, 15)
    assert pull_up_keep(at_tap(16, v_os_a=1e-6), 16)
    assert not pull_up_keep(at_tap(16, v_os_a=-1e-6), 16)


def test_pull_up_keep_terms_add_to_the_threshold():
    # One LSB at code 16 and 3.3 V moves ZQ by about 30 mV
    step = zq_voltage(at_tap(16), 17) - zq_voltage(at_tap(16), 16)
    assert 0.025 < step < 0.035
    assert pull_up_keep(at_tap(16, v_os_a=1.2 * step), 17)
    assert not pull_up_keep(at_tap(16, v_os_a=0.8 * step), 17)
    assert pull_up_keep(at_tap(16, v_n=1.2 * step), 17)
    assert pull_up_keep(at_tap(16, a_a=-0.5, dv=-2.4 * step), 17)
    assert not pull_up_keep(at_tap(16, a_a=-0.5, dv=-1.6 * step), 17)


def test_pull_down_keep_sense():
    p = Parameters(vddio=VDDIO, r_zq=200, g_sub=G_SUB, k_hi=0.5, k_lo=0.5)
    assert pull_down_keep(p, 16, 15)
    assert not pull_down_keep(p, 16, 17)
    assert pull_down_keep(Parameters(VDDIO, 200, G_SUB, 0.5, 0.5, v_os_b=-1e-6), 16, 16)
    assert not pull_down_keep(Parameters(VDDIO, 200, G_SUB, 0.5, 0.5, v_os_b=1e-6), 16, 16)


def test_pull_down_uses_its_own_sub_leg():
    # Balance RPU2 at code 16 with a pull-down sub-leg twice as strong at code 2
    p = Parameters(vddio=VDDIO, r_zq=200, g_sub=G_SUB, k_hi=0.5, k_lo=0.5, g_sub_pd=2 * G_SUB)
    assert p.g_pd == 2 * G_SUB
    assert pull_down_keep(p, 16, 1)
    assert not pull_down_keep(p, 16, 3)
    assert pull_down_keep(Parameters(VDDIO, 200, G_SUB, 0.5, 0.5, g_sub_pd=2 * G_SUB, v_os_b=-1e-6), 16, 2)
    assert not pull_down_keep(Parameters(VDDIO, 200, G_SUB, 0.5, 0.5, g_sub_pd=2 * G_SUB, v_os_b=1e-6), 16, 2)


# ---------------------------------------------------------------- search

def read_cases():
    cases = []
    for line in CASES.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, *numbers = line.split()
        vddio, r_zq, g_sub, k_hi, k_lo, v_os_a, v_os_b = map(float, numbers[:7])
        code_pu, code_pd, cal_err = map(int, numbers[7:])
        cases.append((name, Parameters(vddio, r_zq, g_sub, k_hi, k_lo, v_os_a=v_os_a, v_os_b=v_os_b),
                      code_pu, code_pd, bool(cal_err)))
    return cases


@pytest.mark.parametrize("name, p, code_pu, code_pd, cal_err", read_cases())
def test_search_hand_worked(name, p, code_pu, code_pd, cal_err):
    print(f"search case {name}")
    result = search(p)
    assert (result.code_pu, result.code_pd, result.cal_err) == (code_pu, code_pd, cal_err)
    assert result.done_cycles == 18


def test_search_decisions_follow_the_search_logic():
    result = search(Parameters(3.3, 200, 1 / (200 * 28.5), 0.5, 0.5))
    assert result.decisions == [
        (7, "pu", 16, True), (8, "pu", 24, False), (9, "pu", 20, False), (10, "pu", 18, False), (11, "pu", 17, False),
        (13, "pd", 16, False), (14, "pd", 8, True), (15, "pd", 12, True), (16, "pd", 14, True), (17, "pd", 15, True),
    ]


# ---------------------------------------------------------------- temperature

def test_conductance_at_passes_through_its_points():
    points = {-40.0: 1.2, 27.0: 1.0, 85.0: 0.9}
    for temperature, value in points.items():
        assert conductance_at(temperature, points) == pytest.approx(value, rel=1e-12)
    with pytest.raises(ValueError):
        conductance_at(0.0, {27.0: 1.0, 85.0: 0.9})


def test_drift_known_answer():
    points = {-40.0: 1.1 * G_SUB, 27.0: G_SUB, 85.0: 0.9 * G_SUB}
    curve, worst = drift(16, points)
    assert worst == pytest.approx(100 * (1 / 0.9 - 1), rel=1e-6)
    assert curve[0][0] == -40.0 and curve[-1][0] == 85.0


# Place code 16 at 28.5 sub-legs per 200 ohm, with a lower tap that keeps the pull-down at the pull-up's code
G_RECAL = 1 / (200 * 28.5)
RECAL = Parameters(vddio=VDDIO, r_zq=200, g_sub=G_RECAL, k_hi=0.5, k_lo=0.495)
FLAT = {-40.0: G_RECAL, 27.0: G_RECAL, 85.0: G_RECAL}
SCALED = {-40.0: 1.1 * G_RECAL, 27.0: G_RECAL, 85.0: 0.9 * G_RECAL}
SKEWED = {-40.0: 1.25 * G_RECAL, 27.0: G_RECAL, 85.0: 0.95 * G_RECAL}


def test_drift_recal_known_answer():
    # Steady replicas hold code 16, so the error follows the main legs alone, worst at -40 C
    curve, worst = drift_recal(RECAL, {"pu": FLAT, "pd": FLAT}, {"pu": SKEWED, "pd": SKEWED})
    assert {(code_pu, code_pd) for _, code_pu, code_pd, _, _ in curve} == {(16, 16)}
    assert worst["pu"] == pytest.approx(100 * (1 - 28.5 / 35), rel=1e-9)
    assert curve[-1][3] == pytest.approx(100 * (28.5 / 26.6 - 1), rel=1e-9)

    # Replicas that follow the main legs move the codes to 13 and 19
    curve, worst = drift_recal(RECAL, {"pu": SCALED, "pd": SCALED}, {"pu": SCALED, "pd": SCALED})
    rows = {row[0]: row[1:] for row in curve}
    assert rows[-40.0] == pytest.approx((13, 13, 100 * (28.5 / 27.5 - 1), 100 * (28.5 / 27.5 - 1)), rel=1e-9)
    assert rows[27.0] == pytest.approx((16, 16, 100 * (28.5 / 28 - 1), 100 * (28.5 / 28 - 1)), rel=1e-9)
    assert rows[85.0] == pytest.approx((19, 19, 100 * (28.5 / 27.9 - 1), 100 * (28.5 / 27.9 - 1)), rel=1e-9)
    assert 3.6 < worst["pu"] < 100 * 1.1 / (28.5 - 1.1)


def test_drift_recal_rejects_missing_or_unmatched_points():
    two = {27.0: G_RECAL, 85.0: 0.9 * G_RECAL}
    with pytest.raises(ValueError):
        drift_recal(RECAL, {"pu": two, "pd": two}, {"pu": two, "pd": two})
    with pytest.raises(ValueError):
        drift_recal(RECAL, {"pu": FLAT, "pd": {-40.0: G_RECAL, 25.0: G_RECAL, 85.0: G_RECAL}},
                    {"pu": FLAT, "pd": FLAT})


# ---------------------------------------------------------------- block outputs

LEGS_LOG = "\n".join(
    f"legs_pu temp={t} main=0.0506569 rpu1=0.0126642 rpu2=0.0126642 single=0.000294517 switch=0.366629\n"
    f"legs_pd temp={t} main=0.0506821 rpd=0.0126705 single=0.000294663 switch=0.365991"
    for t in (-40, 27, 85))


def test_parse_legs_known_answer():
    fit = blocks.parse_legs(LEGS_LOG, 3.3)
    assert fit["g_pu"][27.0] == pytest.approx(0.0126642 / 1.65 / 43, rel=1e-9)
    assert fit["g_pd"][27.0] == pytest.approx(0.0126705 / 1.65 / 43, rel=1e-9)
    assert fit["e_ratio_pu"][27.0] == pytest.approx(0.0506569 / (4 * 0.0126642) - 1, abs=1e-12)
    assert fit["share_pu"][27.0] == pytest.approx(0.366629 / 1.65, rel=1e-9)


@pytest.mark.parametrize("log", [
    "",
    LEGS_LOG.replace("rpu1=0.0126642", "rpu1=nan", 1),
    LEGS_LOG.replace("rpu1=0.0126642", "rpu1=-0.0126642", 1),
    LEGS_LOG.replace("switch=0.366629", "", 1),
    "\n".join(line for line in LEGS_LOG.splitlines() if "temp=85" not in line),
])
def test_parse_legs_rejects_bad_logs(log):
    with pytest.raises(SimulationError):
        blocks.parse_legs(log, 3.3)


def test_parse_divider():
    fit = blocks.parse_divider("noise\ndivider high=0.504296 low=0.4953 current=7.99653E-05\n")
    assert fit["k_hi"] == pytest.approx(0.504296)
    assert fit["k_lo"] == pytest.approx(0.4953)
    for log in ("", "divider high=0.4953 low=0.504296 current=8e-05", "divider high=0.5 low=0.49",
                "divider high=0.5 low=0.49 current=-nan", "divider high=0.5 low=0.49 current=8e-05\n" * 2):
        with pytest.raises(SimulationError):
            blocks.parse_divider(log)


def test_thresholds_missing_or_garbled(tmp_path):
    with pytest.raises(SimulationError):
        blocks.parse_thresholds(tmp_path / "thresholds.txt")
    (tmp_path / "thresholds.txt").write_text("time v(strobe)\n0 garbled\n1 2\n")
    with pytest.raises(SimulationError):
        blocks.parse_thresholds(tmp_path / "thresholds.txt")


def test_calibration_missing(tmp_path):
    with pytest.raises(SimulationError):
        blocks.parse_cal(tmp_path / "cal.txt")


# ---------------------------------------------------------------- noise

def spectrum_file(path, rows):
    lines = ["frequency onoise_spectrum inoise_spectrum"]
    lines += [" ".join(f"{value:.9e}" if isinstance(value, float) else value for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def flat(density, gain, points=11, stop=1e9):
    return [(1e3 + (stop - 1e3) * index / (points - 1), gain * density, density) for index in range(points)]


def test_input_noise_known_answer(tmp_path):
    rows = blocks.read_spectrum(spectrum_file(tmp_path / "noise.txt", flat(10e-9, 4.0)))
    result = blocks.input_noise(rows, 0.0)
    assert result["simulated"] == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3), rel=1e-9)
    assert result["gain"] == pytest.approx(4.0)
    with_switch = blocks.input_noise(rows, (10e-9) ** 2)
    assert with_switch["total"] == pytest.approx(math.sqrt(2) * result["total"], rel=1e-9)


@pytest.mark.parametrize("bad", ["nan", "-1e-8", "inf", "garbled"])
def test_noise_rejects_negative_nan_or_garbled(tmp_path, bad):
    rows = [[f"{value:.9e}" for value in row] for row in flat(10e-9, 4.0)]
    rows[3][1] = bad
    with pytest.raises(SimulationError):
        blocks.read_spectrum(spectrum_file(tmp_path / "noise.txt", rows))


def test_noise_missing_or_zero(tmp_path):
    with pytest.raises(SimulationError):
        blocks.read_spectrum(tmp_path / "noise.txt")
    with pytest.raises(SimulationError):
        blocks.input_noise(flat(10e-9, 0.0), 0.0)
    with pytest.raises(SimulationError):
        blocks.source_split(100.0, 1.2)


# ---------------------------------------------------------------- bench figures

def synthetic_fit():
    fit = {"k_hi": 0.5, "k_lo": 0.5, "bias": {"pu": (0.0, 0.0), "pd": (0.0, 0.0)}}
    for half in ("pu", "pd"):
        fit[f"g_{half}"] = {-40.0: 1.1 / (200 * 28.5), 27.0: 1 / (200 * 28.5), 85.0: 0.9 / (200 * 28.5)}
        fit[f"e_ratio_{half}"] = {-40.0: 0.0, 27.0: 0.0, 85.0: 0.0}
    return fit


@pytest.mark.parametrize("transistors, error", [
    ({"code_pu": 17, "code_pd": 13, "done_cycles": 18}, 2),
    ({"code_pu": 14, "code_pd": 16, "done_cycles": 18}, 2),
    ({"code_pu": 16, "code_pd": 15, "done_cycles": 18}, 0),
])
def test_code_error_takes_the_worse_code(transistors, error):
    corner = blocks.Corner("tt", 1.8, 3.3, 27.0, "header", "netlist")
    figures = bench.model_figures(corner, synthetic_fit(), {"v_os_a": 0.0, "v_os_b": 0.0}, transistors)
    assert (figures["model_code_pu"], figures["model_code_pd"]) == (16, 15)
    assert figures["code_error_lsb"] == error
    assert figures["drift_pct"] == pytest.approx(100 * (1 / 0.9 - 1), rel=1e-6)
    assert (figures["recal_code_pu_m40c"], figures["recal_code_pu_27c"], figures["recal_code_pu_85c"]) == (13, 16, 19)


def recal_fit(e_ratio_pu, e_ratio_pd):
    """Steady replica sub-legs at code 16, with a ratio error over temperature on each half's main legs."""
    fit = {"k_hi": 0.5, "k_lo": 0.495, "bias": {"pu": (0.0, 0.0), "pd": (0.0, 0.0)}}
    for half, e_ratio in (("pu", e_ratio_pu), ("pd", e_ratio_pd)):
        fit[f"g_{half}"] = dict(FLAT)
        fit[f"e_ratio_{half}"] = dict(zip(FLAT, e_ratio))
    return fit


@pytest.mark.parametrize("e_ratio_pu, e_ratio_pd, error_pu, error_pd", [
    ((0.25, 0.0, -0.05), (0.0, 0.0, 0.0), 100 * (1 - 28.5 / 35), 100 * (28.5 / 28 - 1)),
    ((0.0, 0.0, 0.0), (0.25, 0.0, -0.05), 100 * (28.5 / 28 - 1), 100 * (1 - 28.5 / 35)),
])
def test_drift_recal_takes_the_worse_half(e_ratio_pu, e_ratio_pd, error_pu, error_pd):
    corner = blocks.Corner("tt", 1.8, 3.3, 27.0, "header", "netlist")
    transistors = {"code_pu": 16, "code_pd": 16, "done_cycles": 18}
    figures = bench.model_figures(corner, recal_fit(e_ratio_pu, e_ratio_pd), {"v_os_a": 0.0, "v_os_b": 0.0},
                                  transistors)
    assert figures["drift_recal_pu_pct"] == pytest.approx(error_pu, rel=1e-9)
    assert figures["drift_recal_pd_pct"] == pytest.approx(error_pd, rel=1e-9)
    assert figures["drift_recal_pct"] == pytest.approx(100 * (1 - 28.5 / 35), rel=1e-9)
    assert figures["recal_failed_searches"] == 0


# ---------------------------------------------------------------- thresholds

def bisection(threshold):
    """Trial inputs of one search about its tap, against a comparator of known threshold."""
    trials = [0.0]
    for step in blocks.search_steps():
        trials.append(trials[-1] - step if trials[-1] > threshold else trials[-1] + step)
    return trials


def threshold_table(path, thresholds, tap_shift=(0.0, 0.0)):
    """Strobes, enables and searches of the threshold deck, with a comparator of known thresholds.

    Under the square the taps sit tap_shift above their quiet values, and the thresholds hold
    against the shifted taps.
    """
    plan = blocks.comparator_plan()
    step = 1e-9
    stop = plan["end_b"] + 1.5 * blocks.PERIOD
    windows = blocks.search_windows(plan)
    trials = {key: bisection(threshold) for key, threshold in thresholds.items()}
    lines = ["time v(strobe) v(cmp) v(zq) v(tap_hi) v(mid) v(tap_lo) v(en_a) v(en_b) v(mark)"]
    decision = 0.0
    for index in range(int(stop / step)):
        time = index * step
        phase = (time % blocks.PERIOD) / blocks.PERIOD
        strobe = 1.8 if time >= blocks.PERIOD and phase < 0.5 else 0.0
        pair_a = blocks.PERIOD < time < plan["switch"]
        pair_b = time >= plan["switch"]
        tap_hi, tap_lo = 1.665, 1.635
        zq, mid, mark, threshold = tap_hi - 0.05, tap_lo - 0.05, 0, 0.0
        for (pair, kind), (start, end) in windows.items():
            if start <= time < end:
                if kind == "square":
                    tap_hi, tap_lo = tap_hi + tap_shift[0], tap_lo + tap_shift[1]
                trial = trials[pair, kind][int((time - start) / blocks.PERIOD + 1e-6)]
                mark, threshold = 1, thresholds[pair, kind]
                if pair == "a":
                    zq = tap_hi + trial
                else:
                    mid = tap_lo + trial
        # Decide just after each falling strobe edge and hold to the next one
        if index and abs(phase - 0.5) < step / blocks.PERIOD / 2 and time > blocks.PERIOD:
            difference = (zq - tap_hi) if pair_a else (mid - tap_lo)
            decision = 1.8 if difference > threshold else 0.0
        lines.append(f"{time:.12e} {strobe} {decision} {zq:.9f} {tap_hi:.9f} {mid:.9f} {tap_lo:.9f} "
                     f"{1.8 if pair_a else 0.0} {1.8 if pair_b else 0.0} {mark}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_search_reaches_its_resolution():
    steps = blocks.search_steps()
    assert len(steps) == blocks.SEARCH_STROBES - 1
    assert steps[0] == pytest.approx(blocks.SEARCH_SPAN / 2)
    assert blocks.search_resolution() < 0.01e-3
    for threshold in (-7.3e-3, -0.0123e-3, 0.0, 2.5e-3, 7.9e-3):
        trials = bisection(threshold)
        below = max(value for value in trials if value <= threshold)
        above = min(value for value in trials if value > threshold)
        assert above - below <= blocks.search_resolution() * 1.0001


def test_thresholds_known_answer(tmp_path):
    print("model: thresholds 1.234 and -0.321 mV, stepped 1.7 and -0.15 mV, under the square 0.9 and -1.1 mV")
    known = {("a", "quiet"): 1.234e-3, ("a", "stepped"): 1.7e-3, ("a", "square"): 0.9e-3,
             ("b", "quiet"): -0.321e-3, ("b", "stepped"): -0.15e-3, ("b", "square"): -1.1e-3}
    found = blocks.parse_thresholds(threshold_table(tmp_path / "thresholds.txt", known, (1.5e-3, 0.4e-3)))
    resolution = blocks.search_resolution()
    assert found["v_os_a"] == pytest.approx(1.234e-3, abs=resolution)
    assert found["v_os_b"] == pytest.approx(-0.321e-3, abs=resolution)
    # A 100 mV step down, so a threshold that rises gives a negative term
    assert found["a_a"] == pytest.approx(-4.66e-3, abs=0.04e-3)
    assert found["a_b"] == pytest.approx(-1.71e-3, abs=0.04e-3)
    # The square's threshold is read against the quiet taps
    assert found["ripple_tap_hi"] == pytest.approx(1.5e-3, abs=1e-9)
    assert found["ripple_tap_lo"] == pytest.approx(0.4e-3, abs=1e-9)
    assert found["ripple_a"] == pytest.approx(0.9e-3 + 1.5e-3 - 1.234e-3, abs=2 * resolution)
    assert found["ripple_b"] == pytest.approx(-1.1e-3 + 0.4e-3 + 0.321e-3, abs=2 * resolution)


def test_thresholds_in_swapped_order(tmp_path):
    known = {("a", "quiet"): 1.7e-3, ("a", "stepped"): 1.234e-3, ("a", "square"): 1.7e-3,
             ("b", "quiet"): -0.15e-3, ("b", "stepped"): -0.321e-3, ("b", "square"): -0.15e-3}
    found = blocks.parse_thresholds(threshold_table(tmp_path / "thresholds.txt", known, (-1.5e-3, -0.4e-3)))
    assert found["a_a"] == pytest.approx(4.66e-3, abs=0.04e-3)
    assert found["a_b"] == pytest.approx(1.71e-3, abs=0.04e-3)
    assert found["ripple_a"] == pytest.approx(-1.5e-3, abs=2 * blocks.search_resolution())
    assert found["ripple_b"] == pytest.approx(-0.4e-3, abs=2 * blocks.search_resolution())


def test_threshold_outside_the_search_fails(tmp_path):
    known = {("a", "quiet"): 9e-3, ("a", "stepped"): 1e-3, ("a", "square"): 1e-3,
             ("b", "quiet"): 0.0, ("b", "stepped"): 0.0, ("b", "square"): 0.0}
    with pytest.raises(SimulationError):
        blocks.parse_thresholds(threshold_table(tmp_path / "thresholds.txt", known))


def test_truncated_threshold_run_fails(tmp_path):
    known = {("a", "quiet"): 1e-3, ("a", "stepped"): 1e-3, ("a", "square"): 1e-3,
             ("b", "quiet"): 0.0, ("b", "stepped"): 0.0, ("b", "square"): 0.0}
    path = threshold_table(tmp_path / "thresholds.txt", known)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-600]) + "\n")
    with pytest.raises(SimulationError, match="strobes"):
        blocks.parse_thresholds(path)


# ---------------------------------------------------------------- replica conductance over its bias

def bias_log(terms_pu, terms_pd, vddio=3.3, g=1 / 5600):
    """Row currents at the three bias points of a sub-leg with known terms."""
    lines = []
    for across in blocks.bias_voltages(vddio):
        shift = across - vddio / 2
        for half, name, terms in (("pu", "rpu1", terms_pu), ("pd", "rpd", terms_pd)):
            current = 43 * g * (1 + terms[0] * shift + terms[1] * shift ** 2) * across
            lines.append(f"legs_bias_{half} across={across:.9g} {name}={current:.12g}")
    return "\n".join(lines) + "\n"


def test_parse_bias_known_answer():
    print("model: sub-leg conductance -4.5 %/V and +1.2 %/V^2 (pu), +2.5 %/V and -0.8 %/V^2 (pd)")
    terms = blocks.parse_bias(bias_log((-0.045, 0.012), (0.025, -0.008)), 3.3)
    assert terms["pu"] == pytest.approx((-0.045, 0.012), abs=1e-9)
    assert terms["pd"] == pytest.approx((0.025, -0.008), abs=1e-9)


@pytest.mark.parametrize("change", [
    lambda log: "",
    lambda log: "\n".join(line for line in log.splitlines() if "across=1.35 rpd" not in line),
    lambda log: log + log.splitlines()[0] + "\n",
    lambda log: log.replace("rpu1=", "rpu1=-", 1),
    lambda log: log.replace("rpu1=", "rpu1=x", 1),
    lambda log: log.replace("across=1.35", "across=1.4", 1),
])
def test_parse_bias_rejects_bad_logs(change):
    with pytest.raises(SimulationError):
        blocks.parse_bias(change(bias_log((-0.045, 0.012), (0.025, -0.008))), 3.3)


def root(function, low, high):
    """Bisection root of a function that changes sign between low and high."""
    for _ in range(200):
        middle = (low + high) / 2
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_replica_nodes_follow_the_bias_of_their_legs():
    terms_pu, terms_pd = (-0.05, 0.02), (0.03, -0.01)
    p = Parameters(VDDIO, 200, G_SUB, 0.5, 0.5, bias_pu=terms_pu, bias_pd=terms_pd)

    def g_pu(across):
        shift = across - VDDIO / 2
        return G_SUB * (1 + terms_pu[0] * shift + terms_pu[1] * shift ** 2)

    def g_pd(across):
        shift = across - VDDIO / 2
        return G_SUB * (1 + terms_pd[0] * shift + terms_pd[1] * shift ** 2)

    # Code 16 against 200 ohm holds ZQ at VDDIO/2, where the terms vanish
    assert zq_voltage(p, 16) == pytest.approx(VDDIO / 2, abs=1e-12)
    for code in (4, 11, 24, 31):
        expected = root(lambda v: v * (1 / 200 + (12 + code) * g_pu(VDDIO - v)) - VDDIO * (12 + code) * g_pu(VDDIO - v),
                        0.0, VDDIO)
        plain = zq_voltage(Parameters(VDDIO, 200, G_SUB, 0.5, 0.5), code)
        assert zq_voltage(p, code) == pytest.approx(expected, abs=1e-9)
        assert abs(expected - plain) > 1e-4 or code == 16
    for code_pu, code in ((16, 16), (11, 24), (24, 8)):
        expected = root(lambda v: (VDDIO - v) * (12 + code_pu) * g_pu(VDDIO - v) - v * (12 + code) * g_pd(v),
                        0.0, VDDIO)
        assert midpoint_voltage(p, code_pu, code) == pytest.approx(expected, abs=1e-9)


def test_replica_nodes_without_bias_terms_are_closed_form():
    p = Parameters(VDDIO, 200, G_SUB, 0.5, 0.5)
    g = 20 * G_SUB
    assert zq_voltage(p, 8) == pytest.approx(VDDIO * 200 * g / (1 + 200 * g), rel=1e-15)
    assert midpoint_voltage(p, 16, 8) == pytest.approx(VDDIO * 28 / (28 + 20), rel=1e-15)


# ---------------------------------------------------------------- margins

EDGES = [(7, "pu"), (8, "pu"), (9, "pu"), (10, "pu"), (11, "pu"), (13, "pd"), (14, "pd"), (15, "pd"), (16, "pd"),
         (17, "pd")]
RELEASE = 175e-9


def test_trial_codes_known_answer():
    assert bench.trial_codes(11) == [16, 8, 12, 10, 11]
    assert bench.trial_codes(22) == [16, 24, 20, 22, 23]
    assert bench.trial_codes(0) == [16, 8, 4, 2, 1]
    assert bench.trial_codes(31) == [16, 24, 28, 30, 31]


def margin_trace(path, inputs, codes, tap_hi=1.6642, tap_lo=1.6345, sign=1, release_twice=False):
    """A quiet calibration's waveform with known comparator inputs and replica codes at the ten strobes.

    Edge e after the release of rst_n rises at (e + 1) x 100 ns, and the strobe before it falls 50 ns earlier.
    """
    rows = []
    names = ["time", "v(vdd)", "v(clk)", "v(rst_n)", "v(zq)", "v(xdut.mid)", "v(xdut.tap_hi)", "v(xdut.tap_lo)"]
    names += [f"v(xdut.rpu{bit})" for bit in range(4, -1, -1)] + [f"v(xdut.rpd{bit})" for bit in range(4, -1, -1)]
    for index in range(2001):
        time = index * 1e-9
        phase = time % 100e-9
        clock = 1.8 if time >= 100e-9 and 0.5e-9 < phase <= 50e-9 else 0.0
        reset = 1.8 if time > RELEASE and not (release_twice and 600e-9 < time < 700e-9) else 0.0
        zq, mid, rpu, rpd = tap_hi - 0.3, tap_lo - 0.3, 0, 0
        for (edge, phase_name), value, code in zip(EDGES, inputs, codes):
            if edge * 100e-9 + 2e-9 <= time < (edge + 1) * 100e-9 + 2e-9:
                if phase_name == "pu":
                    zq, rpu = tap_hi + sign * value, code
                else:
                    mid, rpd = tap_lo + sign * value, code
        row = [time, 1.8, clock, reset, zq, mid, tap_hi, tap_lo]
        row += [1.8 * (rpu >> bit & 1) for bit in range(4, -1, -1)] + [1.8 * (rpd >> bit & 1) for bit in range(4, -1, -1)]
        rows.append(row)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")
    return path


def margin_case(tmp_path, differences, sign=1, codes=None, **changes):
    """Transistor inputs that differ from the model's by known amounts, at codes 13 (pu) and 18 (pd)."""
    p = Parameters(VDDIO, 200, G_SUB, 0.5045, 0.4955)
    trials = bench.trial_codes(13) + bench.trial_codes(18)
    model = [VDDIO * 200 * (12 + code) * G_SUB / (1 + 200 * (12 + code) * G_SUB) - 0.5045 * VDDIO
             for code in trials[:5]]
    model += [VDDIO * 25 / (25 + 12 + code) - 0.4955 * VDDIO for code in trials[5:]]
    measured = [value + difference for value, difference in zip(model, differences)]
    trace = margin_trace(tmp_path / "cal.txt", measured, codes or trials, tap_hi=0.5045 * VDDIO,
                         tap_lo=0.4955 * VDDIO, sign=sign, **changes)
    from zqpad.waveform import read
    return p, {"code_pu": 13, "code_pd": 18, "trace": read(trace)}, model, measured


DIFFERENCES = [0.1e-3, -0.3e-3, 0.2e-3, 0.0, 0.5e-3, -1.7e-3, 0.4e-3, 0.0, 0.3e-3, -0.2e-3]


def test_margin_known_answer(tmp_path):
    print("model: ten strobes whose inputs differ from the model's by up to -1.7 mV")
    p, transistors, model, measured = margin_case(tmp_path, DIFFERENCES)
    figures = bench.margin_figures(p, transistors)
    assert figures["model_margin_mv"] == pytest.approx(1.7, abs=1e-6)
    assert figures["input_pu1_mv"] == pytest.approx(measured[0] * 1e3, abs=1e-6)
    assert figures["input_pd5_mv"] == pytest.approx(measured[9] * 1e3, abs=1e-6)
    assert figures["model_input_pu2_mv"] == pytest.approx(model[1] * 1e3, abs=1e-9)
    assert figures["model_input_pd1_mv"] == pytest.approx(model[5] * 1e3, abs=1e-9)


def test_margin_catches_a_sign_flip_of_the_tap(tmp_path):
    print("model: the tap taken with the wrong sign")
    p, transistors, _, _ = margin_case(tmp_path, [0.0] * 10, sign=-1)
    assert bench.margin_figures(p, transistors)["model_margin_mv"] > 20


@pytest.mark.parametrize("differences, worst, index", [
    ([0.0, 2.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -3.0, 0.0], 3.0, 8),
    ([0.0, -3.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 2.0, 0.0], 3.0, 1),
])
def test_margin_takes_the_largest_in_both_orders(tmp_path, differences, worst, index):
    values = [difference * 1e-3 for difference in differences]
    assert bench.largest_difference(values, [0.0] * 10) == (pytest.approx(worst * 1e-3), index)
    p, transistors, _, _ = margin_case(tmp_path, values)
    assert bench.margin_figures(p, transistors)["model_margin_mv"] == pytest.approx(worst, abs=1e-6)


def test_margin_rejects_a_strobe_at_the_wrong_code(tmp_path):
    codes = bench.trial_codes(13) + bench.trial_codes(18)
    codes[7] += 1
    p, transistors, _, _ = margin_case(tmp_path, [0.0] * 10, codes=codes)
    with pytest.raises(SimulationError, match="strobe 8"):
        bench.margin_figures(p, transistors)


def test_margin_rejects_bad_traces(tmp_path):
    p, transistors, _, _ = margin_case(tmp_path, [0.0] * 10, release_twice=True)
    with pytest.raises(SimulationError, match="released"):
        bench.margin_figures(p, transistors)

    # A trace without the lower tap, and one that ends before the last strobe
    p, transistors, _, _ = margin_case(tmp_path, [0.0] * 10)
    trace = transistors["trace"]
    del trace.columns["v(xdut.tap_lo)"]
    with pytest.raises(SimulationError, match="tap_lo"):
        bench.margin_figures(p, transistors)
    p, transistors, _, _ = margin_case(tmp_path, [0.0] * 10)
    lines = (tmp_path / "cal.txt").read_text().splitlines()
    (tmp_path / "cal.txt").write_text("\n".join(lines[:1500]) + "\n")
    from zqpad.waveform import read
    transistors["trace"] = read(tmp_path / "cal.txt")
    with pytest.raises(SimulationError, match="edge"):
        bench.margin_figures(p, transistors)
    with pytest.raises(SimulationError):
        bench.largest_difference([], [])
    with pytest.raises(SimulationError):
        bench.largest_difference([1.0], [1.0, 2.0])


def test_parse_cal_keeps_a_garbled_trace_out(tmp_path):
    (tmp_path / "cal.txt").write_text("time v(vdd)\n0 1.8\n1e-9 garbled\n")
    with pytest.raises(SimulationError):
        blocks.parse_cal(tmp_path / "cal.txt")


# ---------------------------------------------------------------- mismatch samples

def test_comparator_sigma_follows_the_corner():
    from model import montecarlo
    assert montecarlo.comparator_sigma("fast") == {"a": 1.821e-3, "b": 1.481e-3}
    assert montecarlo.comparator_sigma("tt") == montecarlo.comparator_sigma("slow")
    assert montecarlo.comparator_sigma("slow_cold") == montecarlo.comparator_sigma("slow")
    assert montecarlo.comparator_sigma("slow")["a"] > montecarlo.comparator_sigma("fast")["a"]


def test_square_shift_moves_every_paired_sample():
    from model import montecarlo
    print("model: 200 paired samples, the pull-up threshold moved by +/-10 mV")
    p = at_tap(16)
    fit = {"e_ratio_pu": 0.0, "e_ratio_pd": 0.0, "share_pu": 0.2, "share_pd": 0.2, "v_n_a": 0.0, "v_n_b": 0.0}
    quiet, _ = montecarlo.run(p, fit, 200, 7, VDDIO, "fast")
    again, _ = montecarlo.run(p, fit, 200, 7, VDDIO, "fast")
    raised, _ = montecarlo.run(p, fit, 200, 7, VDDIO, "fast", (10e-3, 0.0))
    lowered, _ = montecarlo.run(p, fit, 200, 7, VDDIO, "fast", (-10e-3, 0.0))
    assert (quiet == again).all()
    # About a third of an LSB keeps or drops the last bit in every sample
    assert set(raised[:, 0]) == {16} and set(lowered[:, 0]) == {15}
    assert set(quiet[:, 0]) == {15, 16}
