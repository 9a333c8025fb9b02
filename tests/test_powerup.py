"""Known-answer, ordering and bad-input tests of the power-up figures."""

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


def powerup_columns(done_edge=18, release_after_loss=200e-9, novdd_ua=0.3, pad_spike_ua=0.0,
                    late_spike_ua=0.0, drive_low=False):
    """The run of tb/powerup.sp with known figures; VDD falls through 1.0 V at 36.444 us."""
    step = 10e-9
    time = [index * step for index in range(int(round(80e-6 / step)) + 1)]
    vddio = pwl(time, [(0, 0), (10e-6, VDDIO), (40e-6, VDDIO), (46e-6, 0), (62e-6, 0), (72e-6, VDDIO)])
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
                          + (late_spike_ua * 1e-6 if 65e-6 <= t <= 65.05e-6 else 0.0) for t in time],
    }
    for name in GATES_UP:
        columns[name] = [0.0 if driven(t) and not drive_low else v for t, v in zip(time, vddio)]
    for name in GATES_DOWN:
        columns[name] = [v if driven(t) and drive_low else 0.0 for t, v in zip(time, vddio)]
    return columns


def powerup_figures(tmp_path, **options):
    write_table(tmp_path / "powerup.txt", powerup_columns(**options))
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
    with pytest.raises(WaveformError):
        powerup.powerup(tmp_path)


def test_missing_powerup_file_fails(tmp_path):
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


def test_ramp_garbled_line_fails(tmp_path):
    path = write_table(tmp_path / "por_ramp.txt", ramp_columns())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        powerup.por_ramp(tmp_path)
