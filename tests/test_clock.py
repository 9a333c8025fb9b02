"""Known-answer, ordering and bad-input tests of the clock monitor figures."""

import bisect

import pytest

from zqpad import clock
from zqpad.waveform import WaveformError

from test_zqpad import write_table

VDD = 1.8
STEP = 5e-9
RAMP = 1e-9
STOP = 40e-6

# Clock edges of tb/blocks/clock_monitor.sp
LAST_FALL = 21.06e-6
RESTART = 29.1e-6
STOP_HIGH = 31.1e-6
ENABLE_FALL = 39.1e-6


def clock_edges(inverted=False):
    """Edge times and the level after each, as the bench's series sources make them."""
    edges = [(3e-6, 1), (6e-6, 0)]
    for start, high, count in ((6.1e-6, 50e-9, 50), (11.1e-6, 40e-9, 50), (16.1e-6, 60e-9, 50), (RESTART, 50e-9, 20)):
        for n in range(count):
            edges += [(start + n * 100e-9, 1), (start + n * 100e-9 + high, 0)]
    edges.append((STOP_HIGH, 1))
    if inverted:
        edges = [(time, 1 - level) for time, level in edges]
    return edges


def levels(time, edges, high, start=0):
    """A logic signal with linear edges of RAMP at the given (time, level) changes."""
    moments = [edge for edge, _ in edges]
    values = []
    for t in time:
        index = bisect.bisect_right(moments, t) - 1
        if index < 0:
            values.append(start * high)
            continue
        before = edges[index - 1][1] if index > 0 else start
        after = edges[index][1]
        share = min(1.0, (t - moments[index]) / RAMP)
        values.append(high * (before + (after - before) * share))
    return values


def ramp(time, bump_at, peak, stop, lost_at, trip):
    """A timing node with one bump to peak while running, and a linear rise to trip at lost_at."""
    values = []
    for t in time:
        if bump_at <= t <= bump_at + 60e-9:
            values.append(peak * min(1.0, (t - bump_at) / 50e-9))
        elif stop <= t <= lost_at + 1e-6:
            values.append(trip * (t - stop) / (lost_at - stop))
        else:
            values.append(0.0)
    return values


def monitor_columns(timeout_low=1.5e-6, timeout_high=1.2e-6, restart=5e-9, release=5e-9,
                    idd_low_na=1.0, idd_high_na=1.0, peak_low=0.04, peak_high=0.04, trip_low=0.9, trip_high=0.9,
                    glitches=(), low_trips=True, inverted=False):
    """The run of tb/blocks/clock_monitor.sp with known figures; glitches are (time, height) lost pulses of 20 ns."""
    lost_edges = []
    if low_trips:
        lost_edges += [(LAST_FALL + timeout_low, 1), (RESTART + restart, 0)]
    lost_edges += [(STOP_HIGH + timeout_high, 1), (ENABLE_FALL + release, 0)]
    enable_edges = [(6.05e-6, 1), (ENABLE_FALL, 0)]

    # Sample coarsely, with a point at every corner of the piecewise-linear signals
    corners = [edge + shift for edge, _ in clock_edges(inverted) + lost_edges + enable_edges for shift in (0, RAMP)]
    corners += [at + shift for at, _ in glitches for shift in (-1e-12, 0, 20e-9, 20e-9 + 1e-12)]
    corners += [bump + shift for bump in (12e-6, 18e-6) for shift in (0, 50e-9, 60e-9, 60e-9 + 1e-12)]
    corners += [LAST_FALL, LAST_FALL + timeout_low, STOP_HIGH, STOP_HIGH + timeout_high]
    time = sorted(set([index * STEP for index in range(int(round(STOP / STEP)) + 1)] + corners))
    lost = levels(time, lost_edges, VDD)
    for at, height in glitches:
        lost = [max(value, height) if at <= t <= at + 20e-9 else value for t, value in zip(time, lost)]

    def supply(t):
        if clock.DISABLED_LOW[0] - 0.2e-6 <= t <= clock.DISABLED_LOW[1]:
            return -idd_low_na * 1e-9
        if clock.DISABLED_HIGH[0] - 0.2e-6 <= t <= clock.DISABLED_HIGH[1]:
            return -idd_high_na * 1e-9
        return -1e-6

    return {
        "time": time,
        "v(clk)": levels(time, clock_edges(inverted), VDD, start=int(inverted)),
        "v(enable)": levels(time, enable_edges, VDD),
        "v(lost)": lost,
        "v(xdut.ramp_low)": ramp(time, 12e-6, peak_low, LAST_FALL, LAST_FALL + timeout_low, trip_low),
        "v(xdut.ramp_high)": ramp(time, 18e-6, peak_high, STOP_HIGH, STOP_HIGH + timeout_high, trip_high),
        "i(vvdd_dut)": [supply(t) for t in time],
        "v(vdd_dut)": [VDD] * len(time),
    }


def figures_of(tmp_path, **options):
    write_table(tmp_path / "clock_monitor.txt", monitor_columns(**options))
    return clock.clock_monitor(tmp_path)


def test_timeouts_known(tmp_path):
    figures = figures_of(tmp_path, timeout_low=1.5e-6, timeout_high=1.2e-6)
    assert figures["timeout_low_us"] == pytest.approx(1.5, rel=0.01)
    assert figures["timeout_high_us"] == pytest.approx(1.2, rel=0.01)


def test_timeouts_keep_their_stop(tmp_path):
    figures = figures_of(tmp_path, timeout_low=0.7e-6, timeout_high=3.1e-6)
    assert figures["timeout_low_us"] == pytest.approx(0.7, rel=0.01)
    assert figures["timeout_high_us"] == pytest.approx(3.1, rel=0.01)


def test_quiet_monitor(tmp_path):
    figures = figures_of(tmp_path)
    assert figures["running_trips"] == 0
    assert figures["disabled_trips"] == 0
    assert figures["restart_ns"] == pytest.approx(5, rel=0.05)
    assert figures["release_ns"] == pytest.approx(5, rel=0.05)


def test_release_and_restart_known(tmp_path):
    figures = figures_of(tmp_path, restart=12e-9, release=3e-9)
    assert figures["restart_ns"] == pytest.approx(12, rel=0.05)
    assert figures["release_ns"] == pytest.approx(3, rel=0.05)


def test_running_trips_counted(tmp_path):
    figures = figures_of(tmp_path, glitches=[(8e-6, VDD), (13e-6, 0.3 * VDD), (30e-6, VDD)])
    assert figures["running_trips"] == 3
    assert figures["disabled_trips"] == 0


def test_small_glitch_is_no_trip(tmp_path):
    figures = figures_of(tmp_path, glitches=[(8e-6, 0.15 * VDD), (1e-6, 0.15 * VDD)])
    assert (figures["running_trips"], figures["disabled_trips"]) == (0, 0)


def test_disabled_trips_counted(tmp_path):
    figures = figures_of(tmp_path, glitches=[(1e-6, VDD), (4e-6, 0.5 * VDD)])
    assert figures["disabled_trips"] == 2
    assert figures["running_trips"] == 0


def test_trip_before_enable_falls_counted(tmp_path):
    figures = figures_of(tmp_path, glitches=[(39.5e-6, VDD)])
    assert figures["disabled_trips"] == 1


@pytest.mark.parametrize("low, high", [(2.0, 5.0), (5.0, 2.0)])
def test_disabled_current_takes_the_worse(tmp_path, low, high):
    figures = figures_of(tmp_path, idd_low_na=low, idd_high_na=high)
    assert figures["idd_disabled_na"] == pytest.approx(5.0, rel=0.01)


@pytest.mark.parametrize("low, high", [(0.03, 0.06), (0.06, 0.03)])
def test_running_peak_takes_the_higher(tmp_path, low, high):
    figures = figures_of(tmp_path, peak_low=low, peak_high=high)
    assert figures["running_peak_v"] == pytest.approx(0.06, rel=0.01)


@pytest.mark.parametrize("low, high", [(0.8, 1.0), (1.0, 0.8)])
def test_trip_takes_the_lower(tmp_path, low, high):
    figures = figures_of(tmp_path, trip_low=low, trip_high=high, peak_low=0.04, peak_high=0.02)
    assert figures["trip_v"] == pytest.approx(0.8, rel=0.01)
    assert figures["trip_over_peak"] == pytest.approx(20, rel=0.02)


def test_missing_trip_is_not_printed(tmp_path):
    figures = figures_of(tmp_path, low_trips=False)
    assert "timeout_low_us" not in figures
    assert figures["timeout_high_us"] == pytest.approx(1.2, rel=0.01)


def test_swapped_clock_fails(tmp_path):
    with pytest.raises(WaveformError):
        figures_of(tmp_path, inverted=True)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        clock.clock_monitor(tmp_path)


def test_missing_vector_fails(tmp_path):
    columns = monitor_columns()
    del columns["v(xdut.ramp_high)"]
    write_table(tmp_path / "clock_monitor.txt", columns)
    with pytest.raises(WaveformError):
        clock.clock_monitor(tmp_path)


def test_garbled_file_fails(tmp_path):
    path = write_table(tmp_path / "clock_monitor.txt", monitor_columns())
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        clock.clock_monitor(tmp_path)


def test_main_prints_figures_and_fails_on_no_data(tmp_path, capsys):
    assert clock.main(["clock", "monitor", str(tmp_path)]) == 1
    write_table(tmp_path / "clock_monitor.txt", monitor_columns())
    assert clock.main(["clock", "monitor", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "timeout_low_us = 1.5" in printed
    assert "running_trips = 0" in printed


# ---------------------------------------------------------------- clock stopped in a whole calibration

STOP_AT = 1.55e-6
RESTART_AT = 8.0e-6
RUN_END = 10e-6


def stop_columns(off_after=1.5e-6, stopped_ua=0.05, done_edge=18, code_pu=16, code_pd=17, cal_err=0,
                 stop_high=False, done_in_stop=False, stays_on=False, second_gap=False, ringing=0.0):
    """A clock stopped after its edge at STOP_AT and restarted at RESTART_AT, with known figures."""
    edges = []
    for n in range(1, 15):
        edges += [(n * 100e-9 + 100e-9, 1), (n * 100e-9 + 150e-9, 0)]
    last_edge = STOP_AT
    if stop_high:
        # Held high from the last rising edge, falling just before the restart
        edges = edges[:-1] + [(RESTART_AT - 50e-9, 0)]
        last_edge = STOP_AT - 50e-9
    for n in range(20):
        if second_gap and 5 <= n <= 16:
            continue
        edges += [(RESTART_AT + n * 100e-9, 1), (RESTART_AT + n * 100e-9 + 50e-9, 0)]
    edges.sort()
    done_at = RESTART_AT + (done_edge - 1) * 100e-9 + 0.3e-9
    off_at = last_edge + off_after

    marks = [edge + shift for edge, _ in edges for shift in (0, RAMP)]
    marks += [off_at, off_at + 1e-12, done_at, done_at + RAMP, 4e-6, 4e-6 + RAMP]
    time = sorted(set([index * STEP for index in range(int(round(RUN_END / STEP)) + 1)] + marks))

    def supply(t):
        if t < 0.5e-6:
            return -0.1e-6
        if t <= off_at or stays_on or t >= RESTART_AT + 2e-7:
            return -8e-3
        return -stopped_ua * 1e-6

    # Integration ringing flips sign at every sample while the circuit is quiet
    signs = [1 if index % 2 else -1 for index in range(len(time))]

    done_edges = [(done_at, 1)]
    if done_in_stop:
        done_edges = [(4e-6, 1), (4e-6 + 2 * RAMP, 0)] + done_edges
    done = levels(time, done_edges, VDD)
    bit_edges = lambda value, bit: [(done_at - 5e-9, (value >> bit) & 1)]
    columns = {"time": time, "v(vdd)": [VDD] * len(time), "v(clk)": levels(time, edges, VDD),
               "v(done)": done, "v(cal_err)": levels(time, [(done_at - 5e-9, cal_err)], VDD),
               "i(vvddio)": [supply(t) + (sign * ringing if off_at < t < RESTART_AT else 0.0)
                             for t, sign in zip(time, signs)]}
    for half, value in (("pu", code_pu), ("pd", code_pd)):
        for bit in range(5):
            columns[f"v(code_{half}{bit})"] = levels(time, bit_edges(value, bit), VDD)
    return columns


def stop_figures(tmp_path, **options):
    write_table(tmp_path / "clock_stop.txt", stop_columns(**options))
    return clock.clock_stop(tmp_path)


def test_stop_known_answer(tmp_path):
    figures = stop_figures(tmp_path)
    assert figures["off_us"] == pytest.approx(1.5, abs=0.01)
    assert figures["stopped_iddio_ua"] == pytest.approx(0.05, rel=0.01)
    assert figures["running_iddio_ma"] == pytest.approx(8.0, rel=0.01)
    assert figures["done_in_stop"] == 0
    assert figures["restart_done_cycles"] == 18
    assert (figures["restart_code_pu"], figures["restart_code_pd"], figures["restart_cal_err"]) == (16, 17, 0)


def test_stop_reads_a_longer_timeout_and_other_codes(tmp_path):
    figures = stop_figures(tmp_path, off_after=3.0e-6, done_edge=20, code_pu=9, code_pd=22, cal_err=1)
    assert figures["off_us"] == pytest.approx(3.0, abs=0.01)
    assert figures["restart_done_cycles"] == 20
    assert (figures["restart_code_pu"], figures["restart_code_pd"], figures["restart_cal_err"]) == (9, 22, 1)


def test_stop_high_counts_from_the_last_rising_edge(tmp_path):
    figures = stop_figures(tmp_path, stop_high=True)
    assert figures["off_us"] == pytest.approx(1.5, abs=0.01)


def test_stop_flags_done_during_the_stop(tmp_path):
    assert stop_figures(tmp_path, done_in_stop=True)["done_in_stop"] == 1


def test_stop_with_the_current_left_on_prints_no_off_time(tmp_path):
    figures = stop_figures(tmp_path, stays_on=True)
    assert "off_us" not in figures
    assert figures["stopped_iddio_ua"] > 1000


def test_stop_with_two_gaps_fails(tmp_path):
    with pytest.raises(WaveformError):
        stop_figures(tmp_path, second_gap=True)


def test_stop_without_a_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        clock.clock_stop(tmp_path)


def test_stop_with_a_missing_vector_fails(tmp_path):
    columns = stop_columns()
    del columns["i(vvddio)"]
    write_table(tmp_path / "clock_stop.txt", columns)
    with pytest.raises((WaveformError, KeyError)):
        clock.clock_stop(tmp_path)


def test_main_runs_the_stop_bench_and_rejects_an_unknown_one(tmp_path, capsys):
    write_table(tmp_path / "clock_stop.txt", stop_columns())
    assert clock.main(["clock", "stop", str(tmp_path)]) == 0
    assert "restart_done_cycles = 18" in capsys.readouterr().out
    assert clock.main(["clock", "nokit", str(tmp_path)]) == 2


def test_stop_averages_out_integration_ringing(tmp_path):
    figures = stop_figures(tmp_path, ringing=25e-6)
    assert figures["off_us"] == pytest.approx(1.5, abs=0.06)
    assert figures["stopped_iddio_ua"] < 1.0
