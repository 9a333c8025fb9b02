"""Known-answer, ordering and bad-input tests of the power-up figures."""

import math
from pathlib import Path

import pytest

from zqpad import powerup
from zqpad.waveform import WaveformError

from test_zqpad import write_table

VDD = 1.8
VDDIO = 3.3


def pwl(time, points):
    """Linear interpolation through (time, value) points, flat outside them."""
    values = []
    index = 0
    for t in time:
        while index + 1 < len(points) and points[index + 1][0] <= t:
            index += 1
        if index + 1 == len(points) or t <= points[0][0]:
            values.append(points[index][1] if t > points[0][0] else points[0][1])
            continue
        (t0, v0), (t1, v1) = points[index], points[index + 1]
        values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return values


# Detector bench

def por_columns(rise=1.25, fall=1.15, static_min=1.0, data_min=1.1, iddio_ua=0.05,
                dip_peak=0.0, strobe_peak=0.0, forced_wrong=False):
    """A detector that trips at the given VDD on each ramp, and free shifters that follow from the given VDD."""
    step = 0.05e-6
    time = [index * step for index in range(int(round(240e-6 / step)) + 1)]
    vdd_det = pwl(time, [(0, 0), (2e-6, 0), (102e-6, VDD), (235e-6, 0)])
    rising = [t < 120e-6 for t in time]
    off = [VDDIO if (v < rise if up else v < fall) else 0.0 for v, up in zip(vdd_det, rising)]
    off = [max(value, dip_peak if 125e-6 <= t <= 125.5e-6 else 0.0, strobe_peak if 131e-6 <= t <= 131.5e-6 else 0.0)
           for t, value in zip(time, off)]
    vdd_ls = pwl(time, [(0, 0.5), (240e-6, 1.62)])

    # Toggle the free input every microsecond, with 10 ns edges
    edge_points = [(0, 0.0)]
    for n in range(1, 240):
        before, after = (0.0, 1.0) if n % 2 else (1.0, 0.0)
        edge_points += [(n * 1e-6, before), (n * 1e-6 + 10e-9, after)]
    share = pwl(time, edge_points)
    in_high = [value > 0.5 for value in share]

    def follow(threshold):
        out = [VDDIO if high and v >= threshold else (VDDIO if v < threshold else 0.0) for high, v in zip(in_high, vdd_ls)]
        outb = [VDDIO if (not high and v >= threshold) or v < threshold else 0.0 for high, v in zip(in_high, vdd_ls)]
        return out, outb

    static, static_b = follow(static_min)
    data, data_b = follow(data_min)
    return {
        "time": time,
        "v(vdd_det)": vdd_det,
        "v(off)": off,
        "i(vvddio_por)": [-iddio_ua * 1e-6 if 105e-6 <= t <= 122e-6 else -1e-6 for t in time],
        "v(fs)": [VDDIO if forced_wrong and 60e-6 < t < 70e-6 else 0.0 for t in time],
        "v(fsb)": [VDDIO] * len(time),
        "v(fd)": [0.0] * len(time),
        "v(fdb)": [VDDIO] * len(time),
        "v(vdd_ls)": vdd_ls,
        "v(in)": [value * v for value, v in zip(share, vdd_ls)],
        "v(s)": static,
        "v(sb)": static_b,
        "v(d)": data,
        "v(db)": data_b,
        "v(vddio)": [VDDIO] * len(time),
    }


def por_figures(tmp_path, **options):
    write_table(tmp_path / "por.txt", por_columns(**options))
    return powerup.por(tmp_path)


def test_thresholds_known(tmp_path):
    figures = por_figures(tmp_path, rise=1.25, fall=1.15)
    assert figures["vth_rise_v"] == pytest.approx(1.25, abs=0.005)
    assert figures["vth_fall_v"] == pytest.approx(1.15, abs=0.005)


def test_thresholds_keep_their_ramp(tmp_path):
    figures = por_figures(tmp_path, rise=1.1, fall=1.3)
    assert figures["vth_rise_v"] == pytest.approx(1.1, abs=0.005)
    assert figures["vth_fall_v"] == pytest.approx(1.3, abs=0.005)


def test_quiet_detector(tmp_path):
    figures = por_figures(tmp_path, iddio_ua=0.05)
    assert figures["iddio_ua"] == pytest.approx(0.05, rel=0.01)
    assert figures["dip_trips"] == 0
    assert figures["strobe_trips"] == 0
    assert figures["force_errors"] == 0


def test_dip_and_strobe_are_told_apart(tmp_path):
    figures = por_figures(tmp_path, dip_peak=1.0)
    assert (figures["dip_trips"], figures["strobe_trips"]) == (1, 0)
    figures = por_figures(tmp_path, strobe_peak=1.0)
    assert (figures["dip_trips"], figures["strobe_trips"]) == (0, 1)


def test_small_glitch_is_no_trip(tmp_path):
    assert por_figures(tmp_path, dip_peak=0.1 * VDDIO - 0.05)["dip_trips"] == 0


def test_forced_output_wrong(tmp_path):
    assert por_figures(tmp_path, forced_wrong=True)["force_errors"] > 0


@pytest.mark.parametrize("static_min, data_min", [(1.0, 1.1), (1.1, 1.0)])
def test_shifter_min_takes_the_worse(tmp_path, static_min, data_min):
    figures = por_figures(tmp_path, rise=1.25, fall=1.2, static_min=static_min, data_min=data_min)
    assert figures["shifter_min_v"] == pytest.approx(1.1, abs=0.01)
    assert figures["vth_margin_v"] == pytest.approx(0.1, abs=0.01)


def test_missing_detector_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        powerup.por(tmp_path)


def test_detector_that_never_releases_fails(tmp_path):
    columns = por_columns()
    columns["v(off)"] = [VDDIO] * len(columns["time"])
    write_table(tmp_path / "por.txt", columns)
    with pytest.raises(WaveformError):
        powerup.por(tmp_path)


def test_shifter_missing_last_edge_fails(tmp_path):
    with pytest.raises(WaveformError):
        por_figures(tmp_path, static_min=1.7)


# Power-up bench

GATES_UP = ["v(xdut.gp_base)"] + [f"v(xdut.gp{bit})" for bit in range(5)]
GATES_DOWN = ["v(xdut.gn_base)"] + [f"v(xdut.gn{bit})" for bit in range(5)]
VDDIO_POINTS = [(0, 0), (10e-6, VDDIO), (40e-6, VDDIO), (46e-6, 0), (62e-6, 0), (72e-6, VDDIO)]
PAD_CAP = 5.5e-12
SWITCH_AT = 32.2e-6


def slope(points, when, after):
    """Slope of a PWL at one time, on the later segment at a corner when after is set."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 < when < t1 or (after and when == t0) or (not after and when == t1):
            return (v1 - v0) / (t1 - t0)
    return 0.0


def powerup_columns(done_edge=18, release_after_loss=200e-9, novdd_ua=0.3, pad_spike_ua=0.0,
                    late_spike_ua=0.0, drive_low=False, pad_cap=0.0, vddio_cap=0.0, leak_ohm=None, step_mv=0.0):
    """The run of tb/powerup.sp with known figures; VDD falls through 1.0 V at 36.444 us.

    The pad follows VDDIO/2 and carries the current of pad_cap to ground, of vddio_cap to VDDIO and of leak_ohm
    to ground, and step_mv decays on it with 5 ns from 10 ns after the midpoint starts to rise."""
    # Sample every 10 ns, twice at each VDDIO corner, so that a stepped current integrates exactly
    step = 10e-9
    time = sorted([round(index * step, 12) for index in range(int(round(80e-6 / step)) + 1)] +
                  [when for when, _ in VDDIO_POINTS[1:]])
    later = [index == 0 or time[index - 1] == time[index] or index + 1 == len(time) or time[index + 1] != time[index]
             for index in range(len(time))]
    vddio = pwl(time, VDDIO_POINTS)
    pad_slope = [slope(VDDIO_POINTS, t, after) / 2 for t, after in zip(time, later)]
    bump = [step_mv * 1e-3 * math.exp(-(t - SWITCH_AT - 10e-9) / 5e-9) if t >= SWITCH_AT + 10e-9 else 0.0
            for t in time]
    pad = [v / 2 + extra for v, extra in zip(vddio, bump)]
    vdd = pwl(time, [(0, 0), (20e-6, 0), (30e-6, VDD), (36e-6, VDD), (37e-6, 0), (50e-6, 0), (60e-6, VDD)])

    clock = [(0, 0.0)]
    for n in range(40):
        start = 31e-6 + n * 100e-9
        clock += [(start, 0.0), (start + 1e-9, VDD), (start + 50e-9, VDD), (start + 51e-9, 0.0)]
    release = 31.075e-6
    done_at = 31e-6 + done_edge * 100e-9 + 2e-9 if done_edge else None
    loss = 36e-6 + (VDD - 1.0) / VDD * 1e-6
    free = loss + release_after_loss

    def driven(t):
        return 34e-6 <= t < free

    columns = {
        "time": time,
        "v(vdd)": vdd,
        "v(vddio)": vddio,
        "v(clk)": pwl(time, clock),
        "v(rst_n)": pwl(time, [(release, 0), (release + 1e-9, VDD), (36e-6, VDD), (37e-6, 0)]),
        "v(done)": pwl(time, [(done_at, 0), (done_at + 1e-9, VDD), (36e-6, VDD), (37e-6, 0)]) if done_at else [0.0] * len(time),
        "i(vvddio)": [-novdd_ua * 1e-6 if 12e-6 <= t <= 20e-6 else -5e-3 for t in time],
        "i(vpad_sense)": [(1.6e-3 if driven(t) else 0.1e-6)
                          + (pad_spike_ua * 1e-6 if 25e-6 <= t <= 25.05e-6 else 0.0)
                          + (late_spike_ua * 1e-6 if 65e-6 <= t <= 65.05e-6 else 0.0)
                          - pad_cap * rate + vddio_cap * rate - (v / leak_ohm if leak_ohm else 0.0)
                          for t, rate, v in zip(time, pad_slope, pad)],
        "v(pad)": pad,
        "v(xdut.mid)": pwl(time, [(SWITCH_AT, 0), (SWITCH_AT + 20e-9, VDDIO / 2), (40e-6, VDDIO / 2), (46e-6, 0)]),
    }
    for name in GATES_UP:
        columns[name] = [0.0 if driven(t) and not drive_low else v for t, v in zip(time, vddio)]
    for name in GATES_DOWN:
        columns[name] = [v if driven(t) and drive_low else 0.0 for t, v in zip(time, vddio)]
    return columns


def write_ac(folder, capacitance=PAD_CAP, conductance=1e-10, frequency=1e5, vddio_cap=0.0):
    (folder / "powerup_ac_vddio.txt").write_text(f" frequency pad_cap_vddio\n {frequency:.10e} {vddio_cap:.10e}\n")
    path = folder / "powerup_ac.txt"
    path.write_text(" frequency pad_cap pad_conductance\n"
                    f" {frequency:.10e} {capacitance:.10e} {conductance:.10e}\n")
    return path


def powerup_figures(tmp_path, ac_cap=PAD_CAP, ac_vddio_cap=0.0, **options):
    write_table(tmp_path / "powerup.txt", powerup_columns(**options))
    write_ac(tmp_path, ac_cap, vddio_cap=ac_vddio_cap)
    return powerup.powerup(tmp_path)


def test_powerup_known(tmp_path):
    figures = powerup_figures(tmp_path)
    assert figures["iddio_novdd_ua"] == pytest.approx(0.3, rel=0.01)
    assert figures["pad_leak_ua"] == pytest.approx(0.1, rel=0.01)
    assert figures["done_cycles"] == 18
    assert figures["hiz_ns"] == pytest.approx(200, abs=15)


@pytest.mark.parametrize("drive_low", [False, True])
def test_hiz_on_either_half(tmp_path, drive_low):
    figures = powerup_figures(tmp_path, release_after_loss=600e-9, drive_low=drive_low)
    assert figures["hiz_ns"] == pytest.approx(600, abs=15)


def test_release_before_vdd_passes_one_volt(tmp_path):
    figures = powerup_figures(tmp_path, release_after_loss=-100e-9)
    assert figures["hiz_ns"] == 0
    assert figures["vdd_at_release_v"] > 1.0


def test_pad_spike_counts_in_either_order(tmp_path):
    assert powerup_figures(tmp_path, pad_spike_ua=2.0)["pad_leak_ua"] == pytest.approx(2.1, rel=0.01)
    assert powerup_figures(tmp_path, late_spike_ua=3.0)["pad_leak_ua"] == pytest.approx(3.1, rel=0.01)


def test_done_cycles_counted(tmp_path):
    assert powerup_figures(tmp_path, done_edge=20)["done_cycles"] == 20


def test_no_done_prints_no_cycles(tmp_path):
    figures = powerup_figures(tmp_path, done_edge=0)
    assert "done_cycles" not in figures
    assert "hiz_ns" in figures


def test_pad_never_released_fails(tmp_path):
    with pytest.raises(WaveformError):
        powerup_figures(tmp_path, release_after_loss=60e-6)


def test_missing_gate_fails(tmp_path):
    columns = powerup_columns()
    for name in GATES_DOWN:
        del columns[name]
    write_table(tmp_path / "powerup.txt", columns)
    write_ac(tmp_path)
    with pytest.raises(WaveformError):
        powerup.powerup(tmp_path)


def test_missing_powerup_file_fails(tmp_path):
    write_ac(tmp_path)
    with pytest.raises(WaveformError):
        powerup.powerup(tmp_path)


def test_pad_mean_ignores_short_spike(tmp_path):
    figures = powerup_figures(tmp_path, pad_spike_ua=2.0)
    assert figures["pad_leak_ua"] == pytest.approx(2.1, rel=0.01)
    assert figures["pad_leak_mean_ua"] == pytest.approx(0.1 + 2.0 * 60e-9 / 100e-9, rel=0.05)


def test_pad_mean_sees_a_driven_pad(tmp_path):
    figures = powerup_figures(tmp_path, pad_spike_ua=2000.0)
    assert figures["pad_leak_mean_ua"] > 1000


# VDDIO ramp with VDD absent

RAMP_POINTS = [(0, 0), (10e-6, VDDIO), (20e-6, VDDIO), (30e-6, 0), (40e-6, 0), (240e-6, VDDIO), (250e-6, VDDIO)]


def ramp_columns(share=0.95, dips=(), wrong=(), vdd_level=0.0):
    """off at a share of VDDIO, lowered to each dip's share in a band of VDDIO on one ramp, and held outputs
    wrong in a band of VDDIO; dips are (ramp, vddio, share) and wrong are (ramp, vddio, name)."""
    step = 0.05e-6
    time = [index * step for index in range(int(round(250e-6 / step)) + 1)]
    vddio = pwl(time, RAMP_POINTS)
    ramp = [0 if t <= 20e-6 else 1 for t in time]
    rising = [t <= 10e-6 or 40e-6 <= t <= 240e-6 for t in time]

    def near(index, which, level):
        return rising[index] and ramp[index] == which and abs(vddio[index] - level) < 0.05

    off = []
    for index, v in enumerate(vddio):
        lowered = [dip_share for which, level, dip_share in dips if near(index, which, level)]
        off.append(min([share] + lowered) * v)
    columns = {"time": time, "v(vdd)": [vdd_level] * len(time), "v(vddio)": vddio, "v(off)": off}
    for out in ("v(data)", "v(pu0_h)", "v(en_div_h)"):
        columns[out] = [0.0] * len(time)
        columns[out[:-1] + "b)"] = list(vddio)
    for which, level, name in wrong:
        for index, v in enumerate(vddio):
            if near(index, which, level):
                columns[name][index] = v if name.endswith("_h)") or name == "v(data)" else 0.0
    return columns


def ramp_figures(tmp_path, **options):
    write_table(tmp_path / "por_ramp.txt", ramp_columns(**options))
    return powerup.por_ramp(tmp_path)


def test_ramp_known(tmp_path):
    figures = ramp_figures(tmp_path, share=0.95)
    assert figures["off_min_share"] == pytest.approx(0.95, abs=0.002)
    assert figures["held_errors"] == 0
    assert figures["held_wrong_vddio_v"] == 0


def test_ramp_off_at_half_supply(tmp_path):
    assert ramp_figures(tmp_path, share=0.5)["off_min_share"] == pytest.approx(0.5, abs=0.002)


@pytest.mark.parametrize("first, second, expected", [((0.6, 1.4), (0.8, 2.0), (0.6, 1.4)),
                                                     ((0.8, 1.4), (0.6, 2.0), (0.6, 2.0))])
def test_ramp_takes_the_lower_dip(tmp_path, first, second, expected):
    figures = ramp_figures(tmp_path, dips=((0, first[1], first[0]), (1, second[1], second[0])))
    assert figures["off_min_share"] == pytest.approx(expected[0], abs=0.002)
    assert figures["off_min_vddio_v"] == pytest.approx(expected[1], abs=0.06)


def test_ramp_ignores_the_falling_supply(tmp_path):
    columns = ramp_columns()
    columns["v(off)"] = [0.0 if 21e-6 <= t <= 29e-6 else value for t, value in zip(columns["time"], columns["v(off)"])]
    write_table(tmp_path / "por_ramp.txt", columns)
    assert powerup.por_ramp(tmp_path)["off_min_share"] == pytest.approx(0.95, abs=0.002)


@pytest.mark.parametrize("name", ["v(pu0_h)", "v(pu0_hb)", "v(data)", "v(datab)"])
def test_ramp_counts_either_output_of_a_pair(tmp_path, name):
    figures = ramp_figures(tmp_path, wrong=((1, 1.5, name),))
    assert figures["held_errors"] == 1
    assert figures["held_wrong_vddio_v"] == pytest.approx(1.55, abs=0.01)


def test_ramp_counts_each_pair_once(tmp_path):
    figures = ramp_figures(tmp_path, wrong=((0, 1.5, "v(pu0_h)"), (0, 1.5, "v(pu0_hb)"), (1, 2.5, "v(en_div_h)")))
    assert figures["held_errors"] == 2
    assert figures["held_wrong_vddio_v"] == pytest.approx(2.55, abs=0.01)


def test_ramp_wrong_below_the_floor_is_reported_not_counted(tmp_path):
    figures = ramp_figures(tmp_path, wrong=((0, 0.6, "v(pu0_h)"),))
    assert figures["held_errors"] == 0
    assert figures["held_wrong_vddio_v"] == pytest.approx(0.65, abs=0.01)


def test_missing_ramp_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        powerup.por_ramp(tmp_path)


@pytest.mark.parametrize("name", ["v(off)", "v(vdd)", "v(pu0_hb)"])
def test_ramp_missing_vector_fails(tmp_path, name):
    columns = ramp_columns()
    del columns[name]
    write_table(tmp_path / "por_ramp.txt", columns)
    with pytest.raises(WaveformError):
        powerup.por_ramp(tmp_path)


def test_ramp_with_vdd_present_fails(tmp_path):
    with pytest.raises(WaveformError):
        ramp_figures(tmp_path, vdd_level=1.8)


def test_ramp_without_second_ramp_fails(tmp_path):
    columns = ramp_columns()
    columns["v(vddio)"] = [value if t <= 30e-6 else 0.0 for t, value in zip(columns["time"], columns["v(vddio)"])]
    write_table(tmp_path / "por_ramp.txt", columns)
    with pytest.raises(WaveformError):
        powerup.por_ramp(tmp_path)


def garble(path, index):
    """Spoil one number of a written table."""
    lines = path.read_text().splitlines()
    lines[index] = lines[index].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def test_ramp_garbled_line_fails(tmp_path):
    garble(write_table(tmp_path / "por_ramp.txt", ramp_columns()), 100)
    with pytest.raises(WaveformError):
        powerup.por_ramp(tmp_path)


# Pad conduction less the pad capacitance

def test_capacitor_alone_conducts_nothing(tmp_path):
    figures = powerup_figures(tmp_path, novdd_ua=0.3, pad_cap=PAD_CAP)
    assert figures["pad_cap_pf"] == pytest.approx(5.5, rel=1e-6)
    assert figures["pad_leak_ua"] == pytest.approx(0.1 + PAD_CAP * VDDIO / 2 / 6e-6 * 1e6, rel=0.01)
    assert figures["conduction_ua"] == pytest.approx(0.1, abs=1e-4)


def test_resistor_across_the_capacitor_gives_its_current(tmp_path):
    # Check against the resistor's current less the 0.1 uA that the pad sources
    figures = powerup_figures(tmp_path, pad_cap=PAD_CAP, leak_ohm=2.2e6)
    assert figures["conduction_ua"] == pytest.approx(VDDIO / 2 / 2.2e6 * 1e6 - 0.1, rel=1e-3)


def test_capacitance_to_vddio_is_given_back(tmp_path):
    figures = powerup_figures(tmp_path, pad_cap=4.0e-12, vddio_cap=1.0e-12, ac_cap=5.0e-12, ac_vddio_cap=1.0e-12)
    assert figures["pad_cap_vddio_pf"] == pytest.approx(1.0, rel=1e-6)
    assert figures["conduction_split_ua"] == pytest.approx(0.1, abs=1e-4)
    assert figures["conduction_ua"] == pytest.approx(2 * 1.0e-12 * VDDIO / 2 / 6e-6 * 1e6 - 0.1, rel=0.01)


def test_capacitance_to_vddio_with_a_resistor(tmp_path):
    figures = powerup_figures(tmp_path, pad_cap=4.0e-12, vddio_cap=1.0e-12, ac_cap=5.0e-12, ac_vddio_cap=1.0e-12,
                              leak_ohm=2.2e6)
    assert figures["conduction_split_ua"] == pytest.approx(VDDIO / 2 / 2.2e6 * 1e6 - 0.1, rel=1e-3)


@pytest.mark.parametrize("text", [
    "",
    " frequency pad_cap_vddio\n 1e5 1x-12\n",
    " frequency pad_cap_vddio\n 1e5 nan\n",
    " frequency pad_cap_vddio\n 1e5 -1e-12\n",
    " frequency pad_cap_vddio\n 1e5 6e-12\n",
    " frequency pad_cap_vddio\n 0 1e-12\n",
    " frequency pad_cap\n 1e5 1e-12\n",
])
def test_bad_vddio_capacitance_fails(tmp_path, text):
    (tmp_path / "powerup_ac_vddio.txt").write_text(text)
    with pytest.raises(WaveformError):
        powerup.vddio_capacitance(tmp_path, 5.5e-12)


def test_missing_vddio_capacitance_fails(tmp_path):
    write_table(tmp_path / "powerup.txt", powerup_columns())
    write_ac(tmp_path)
    (tmp_path / "powerup_ac_vddio.txt").unlink()
    with pytest.raises(WaveformError):
        powerup.powerup(tmp_path)


def test_capacitance_off_by_two_is_seen(tmp_path):
    figures = powerup_figures(tmp_path, pad_cap=PAD_CAP, ac_cap=PAD_CAP / 2)
    assert figures["conduction_ua"] == pytest.approx(0.1 + PAD_CAP / 2 * VDDIO / 2 / 6e-6 * 1e6, rel=0.01)


@pytest.mark.parametrize("early, late", [(2.0, 3.0), (3.0, 2.0)])
def test_conduction_takes_the_larger_window(tmp_path, early, late):
    figures = powerup_figures(tmp_path, pad_cap=PAD_CAP, pad_spike_ua=early, late_spike_ua=late)
    assert figures["conduction_ua"] == pytest.approx(0.1 + 3.0 * 60e-9 / 100e-9, rel=0.01)


def test_conduction_over_unequal_windows():
    time = [index * 10e-9 for index in range(201)]
    current = [(1e-6 if 200e-9 <= t <= 250e-9 else 0.0) + (-2e-6 if 1500e-9 <= t <= 1520e-9 else 0.0) for t in time]
    voltage = [0.0] * len(time)
    windows = ((0.0, 1e-6), (1e-6, 2e-6))
    for order in (windows, windows[::-1]):
        largest = max(powerup.largest_conduction(time, current, voltage, 1e-12, 100e-9, window) for window in order)
        assert largest == pytest.approx(1e-6 * 60e-9 / 100e-9, rel=1e-6)


def test_conduction_sign_of_capacitor_current():
    time = [index * 10e-9 for index in range(101)]
    voltage = [1e5 * t for t in time]
    charging = [1e-12 * 1e5] * len(time)
    assert powerup.largest_conduction(time, charging, voltage, 1e-12, 100e-9, (0, 1e-6)) == pytest.approx(0, abs=1e-15)
    assert powerup.largest_conduction(time, [-value for value in charging], voltage, 1e-12, 100e-9,
                                      (0, 1e-6)) == pytest.approx(2e-7, rel=1e-6)


def test_missing_ac_file_fails(tmp_path):
    write_table(tmp_path / "powerup.txt", powerup_columns())
    with pytest.raises(WaveformError):
        powerup.powerup(tmp_path)


@pytest.mark.parametrize("text", [
    "",
    " frequency pad_cap pad_conductance\n",
    " frequency pad_cap pad_conductance\n 1e5 5.5x-12 1e-10\n",
    " frequency pad_cap pad_conductance\n 1e5 5.5e-12\n",
    " frequency pad_conductance pad_cap\n 1e5 5.5e-12 1e-10\n",
    " frequency pad_cap pad_conductance\n 1e5 5.5e-12 1e-10\n 2e5 5.5e-12 1e-10\n",
    " frequency pad_cap pad_conductance\n 0 5.5e-12 1e-10\n",
])
def test_garbled_ac_file_fails(tmp_path, text):
    (tmp_path / "powerup_ac.txt").write_text(text)
    with pytest.raises(WaveformError):
        powerup.pad_capacitance(tmp_path)


@pytest.mark.parametrize("capacitance", [-5.5e-12, 0.0, float("nan"), float("inf")])
def test_bad_capacitance_fails(tmp_path, capacitance):
    write_table(tmp_path / "powerup.txt", powerup_columns())
    write_ac(tmp_path, capacitance)
    with pytest.raises(WaveformError):
        powerup.powerup(tmp_path)


@pytest.mark.parametrize("conductance", [1e-3, -1e-3, float("nan")])
def test_capacitance_with_a_leg_on_fails(tmp_path, conductance):
    write_ac(tmp_path, conductance=conductance)
    with pytest.raises(WaveformError):
        powerup.pad_capacitance(tmp_path)


def test_garbled_powerup_file_fails(tmp_path):
    garble(write_table(tmp_path / "powerup.txt", powerup_columns()), 200)
    write_ac(tmp_path)
    with pytest.raises(WaveformError):
        powerup.powerup(tmp_path)


@pytest.mark.parametrize("name", ["v(pad)", "v(xdut.mid)"])
def test_missing_pad_or_midpoint_fails(tmp_path, name):
    columns = powerup_columns()
    del columns[name]
    write_table(tmp_path / "powerup.txt", columns)
    write_ac(tmp_path)
    with pytest.raises(WaveformError):
        powerup.powerup(tmp_path)


# Coupled step at the replica switch-over

@pytest.mark.parametrize("step_mv", [3.0, -3.0, 6.0])
def test_switch_step_known(tmp_path, step_mv):
    assert powerup_figures(tmp_path, step_mv=step_mv)["switch_step_mv"] == pytest.approx(abs(step_mv), rel=0.01)


def test_quiet_switch_over(tmp_path):
    assert powerup_figures(tmp_path)["switch_step_mv"] == pytest.approx(0, abs=1e-6)


def test_midpoint_that_never_rises_prints_no_step(tmp_path):
    columns = powerup_columns(step_mv=3.0)
    columns["v(xdut.mid)"] = [0.0] * len(columns["time"])
    write_table(tmp_path / "powerup.txt", columns)
    write_ac(tmp_path)
    assert "switch_step_mv" not in powerup.powerup(tmp_path)


# AC branch of the bench's own deck

ROOT = Path(__file__).resolve().parent.parent
AC_CIRCUIT = """* pad capacitance check
vvddio vddio 0 dc 3.3 pwl(0 0 10u 3.3)
vbus bus_supply 0 dc 3.3 pwl(0 0 10u 3.3)
rbus_top bus_supply bus_mid 2k
rbus_bottom bus_mid 0 2k
vpad_sense pad bus_mid 0 ac 1
cpad pad 0 4.5p
cio pad vddio 1p
rpad pad 0 10meg
"""


def ac_deck():
    """The control section of tb/powerup.sp on a pad of 4.5 pF to ground and 1 pF to VDDIO."""
    deck = (ROOT / "tb" / "powerup.sp").read_text()
    return AC_CIRCUIT + deck[deck.index(".control"):deck.index(".endc")] + ".endc\n.end\n"


def test_pad_ac_runs_the_branch_of_the_deck(tmp_path):
    (tmp_path / "run.sp").write_text(ac_deck())
    powerup.run_pad_ac(tmp_path)
    assert powerup.pad_capacitance(tmp_path) == pytest.approx(5.5e-12, rel=1e-6)
    assert powerup.vddio_capacitance(tmp_path, 5.5e-12) == pytest.approx(1e-12, rel=1e-6)


def test_pad_ac_without_its_branch_leaves_no_stale_result(tmp_path):
    (tmp_path / "run.sp").write_text(ac_deck().replace("$?pad_ac", "$?other"))
    write_ac(tmp_path)
    with pytest.raises(WaveformError):
        powerup.run_pad_ac(tmp_path)
        powerup.pad_capacitance(tmp_path)
    assert not (tmp_path / "powerup_ac.txt").exists()


def test_pad_ac_without_a_deck_fails(tmp_path):
    with pytest.raises(WaveformError):
        powerup.run_pad_ac(tmp_path)
