"""Known-answer and bad-input tests of the calibration model"""

import math
from pathlib import Path

import pytest

from model import bench, blocks
from model.blocks import SimulationError
from model.equations import (Parameters, conductance_at, drift, impedance, main_conductance, pull_down_keep,
                             pull_up_keep, replica_conductance, search, zq_voltage)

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
    fit = {"k_hi": 0.5, "k_lo": 0.5}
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


# ---------------------------------------------------------------- thresholds

def threshold_table(path, thresholds):
    """Strobes, enables and ramps of the threshold deck, with a comparator of known thresholds."""
    plan = blocks.comparator_plan()
    step = 1e-9
    stop = plan["end_b"] + 1.5 * blocks.PERIOD
    windows = {("a", "quiet"): (plan["ramp_a"], plan["step_a"]), ("a", "stepped"): (plan["step_a"], plan["end_a"]),
               ("b", "quiet"): (plan["ramp_b"], plan["step_b"]), ("b", "stepped"): (plan["step_b"], plan["end_b"])}
    tap_hi, tap_lo = 1.665, 1.635
    lines = ["time v(strobe) v(cmp) v(zq) v(tap_hi) v(mid) v(tap_lo) v(en_a) v(en_b) v(mark)"]
    decision = 0.0
    for index in range(int(stop / step)):
        time = index * step
        phase = (time % blocks.PERIOD) / blocks.PERIOD
        strobe = 1.8 if time >= blocks.PERIOD and phase < 0.5 else 0.0
        pair_a = blocks.PERIOD < time < plan["switch"]
        pair_b = time >= plan["switch"]
        zq, mid, mark, threshold = tap_hi - 0.05, tap_lo - 0.05, 0, 0.0
        for (pair, kind), (start, end) in windows.items():
            if start <= time < end:
                ramp = -8e-3 + 16e-3 * (time - start) / (end - start)
                mark, threshold = 1, thresholds[pair, kind]
                if pair == "a":
                    zq = tap_hi + ramp
                else:
                    mid = tap_lo + ramp
        # Decide just after each falling strobe edge and hold to the next one
        if index and abs(phase - 0.5) < step / blocks.PERIOD / 2 and time > blocks.PERIOD:
            difference = (zq - tap_hi) if pair_a else (mid - tap_lo)
            decision = 1.8 if difference > threshold else 0.0
        lines.append(f"{time:.12e} {strobe} {decision} {zq:.9f} {tap_hi} {mid:.9f} {tap_lo} "
                     f"{1.8 if pair_a else 0.0} {1.8 if pair_b else 0.0} {mark}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_thresholds_known_answer(tmp_path):
    known = {("a", "quiet"): 1e-3, ("a", "stepped"): 2e-3, ("b", "quiet"): -1e-3, ("b", "stepped"): -3e-3}
    found = blocks.parse_thresholds(threshold_table(tmp_path / "thresholds.txt", known))
    assert found["v_os_a"] == pytest.approx(1e-3, abs=0.5e-3)
    assert found["v_os_b"] == pytest.approx(-1e-3, abs=0.5e-3)
    assert found["a_a"] == pytest.approx(-10e-3, abs=6e-3)
    assert found["a_b"] == pytest.approx(20e-3, abs=6e-3)
