"""Known-answer, ordering and bad-input tests of the bench figures."""

import pytest

from zqpad import bench
from zqpad.waveform import WaveformError, crossings, mean, read

VDD = 1.8
VDDIO = 3.3
STEP = 0.1e-9


def square(time, edges, high, start_high=False, ramp=0.5e-9):
    """A signal toggling at the given edge times, with linear ramps."""
    level = high if start_high else 0.0
    values = []
    for t in time:
        value = high if start_high else 0.0
        for edge in edges:
            target = 0.0 if value == high else high
            if t >= edge + ramp:
                value = target
            elif t > edge:
                value = value + (target - value) * (t - edge) / ramp
                break
        values.append(value)
    return values


def write_table(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def grid(stop):
    return [index * STEP for index in range(int(round(stop / STEP)) + 1)]


def calibration_columns(done_edge, code_pu, code_pd, cal_err=0, stop=2.2e-6):
    """A clock from 100 ns, reset released at 150 ns, done raised on the given rising edge."""
    time = grid(stop)
    clock_edges = [edge for n in range(1, int(stop / 100e-9) + 1) for edge in (n * 100e-9, n * 100e-9 + 50e-9)]
    done_at = 150e-9 + 50e-9 + (done_edge - 1) * 100e-9 + 0.3e-9
    columns = {
        "time": time,
        "v(vdd)": [VDD] * len(time),
        "v(vddio)": [VDDIO] * len(time),
        "v(clk)": square(time, clock_edges, VDD),
        "v(rst_n)": square(time, [150e-9], VDD),
        "v(done)": square(time, [done_at], VDD),
        "v(cal_err)": square(time, [done_at] if cal_err else [], VDD),
    }
    for prefix, code in (("code_pu", code_pu), ("code_pd", code_pd)):
        for bit in range(5):
            columns[f"v({prefix}{bit})"] = square(time, [done_at] if code >> bit & 1 else [], VDD)
    return columns


# Reader

def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read(tmp_path / "absent.txt")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(a)\n0 1\n1e-9 one\n2e-9 1\n")
    with pytest.raises(WaveformError):
        read(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 1\n2e-9 1 2\n")
    with pytest.raises(WaveformError):
        read(path)


def test_missing_header_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 1\n1e-9 1\n2e-9 1\n")
    with pytest.raises(WaveformError):
        read(path)


def test_missing_vector_fails(tmp_path):
    trace = read(write_table(tmp_path / "w.txt", {"time": [0, 1e-9, 2e-9], "v(a)": [0, 1, 2]}))
    with pytest.raises(WaveformError):
        trace["v(b)"]


# Crossings and averages

def test_crossings_tell_rise_from_fall():
    time = [0, 1, 2, 3, 4]
    values = [0, 2, 0, 2, 0]
    assert crossings(time, values, 1, "rise") == pytest.approx([0.5, 2.5])
    assert crossings(time, values, 1, "fall") == pytest.approx([1.5, 3.5])


def test_mean_of_ramp():
    assert mean([0, 10], [0, 10], 2, 4) == pytest.approx(3)
    with pytest.raises(WaveformError):
        mean([0, 10], [0, 10], 5, 11)


# Calibration figures

def test_done_cycles_counts_edges_from_release(tmp_path):
    trace = read(write_table(tmp_path / "cal.txt", calibration_columns(18, 22, 9)))
    assert bench.done_cycles(trace) == 18
    trace = read(write_table(tmp_path / "cal.txt", calibration_columns(8, 22, 9)))
    assert bench.done_cycles(trace) == 8


def test_done_missing_prints_nothing(tmp_path):
    columns = calibration_columns(18, 22, 9)
    columns["v(done)"] = [0.0] * len(columns["time"])
    trace = read(write_table(tmp_path / "cal.txt", columns))
    assert bench.calibration(trace) == {}


def test_codes_read_bit_order(tmp_path):
    trace = read(write_table(tmp_path / "cal.txt", calibration_columns(18, 0b10110, 0b00011, cal_err=1)))
    figures = bench.calibration(trace)
    assert figures["code_pu"] == 22
    assert figures["code_pd"] == 3
    assert figures["cal_err"] == 1


def impedance_columns(current_up, current_down):
    """Pad held at VDDIO/2, pull-up from 100 ns, pull-down from 300 ns."""
    time = grid(500e-9)
    current = [current_up if 100e-9 <= t < 300e-9 else current_down if t >= 300e-9 else 0.0 for t in time]
    return {"time": time, "v(vddio)": [VDDIO] * len(time), "v(pad)": [VDDIO / 2] * len(time), "i(vpad)": current}


def test_impedance_known_answer(tmp_path):
    trace = read(write_table(tmp_path / "w.txt", impedance_columns(33e-3, -16.5e-3)))
    assert bench.pull_up_ohm(trace, 100e-9) == pytest.approx(50, rel=1e-3)
    assert bench.pull_down_ohm(trace, 300e-9) == pytest.approx(100, rel=1e-3)


def test_impedance_wrong_sign_fails(tmp_path):
    trace = read(write_table(tmp_path / "w.txt", impedance_columns(-33e-3, 33e-3)))
    with pytest.raises(WaveformError):
        bench.pull_up_ohm(trace, 100e-9)
    with pytest.raises(WaveformError):
        bench.pull_down_ohm(trace, 300e-9)


# Ripple shift

def test_shift_is_absolute_and_worst_of_both_runs():
    quiet = {"code_pu": 24, "code_pd": 20}
    assert bench.code_shift(quiet, [{"code_pu": 21, "code_pd": 20}, {"code_pu": 24, "code_pd": 22}]) == \
        {"code_pu_shift_lsb": 3, "code_pd_shift_lsb": 2}
    assert bench.code_shift(quiet, [{"code_pu": 24, "code_pd": 22}, {"code_pu": 21, "code_pd": 20}]) == \
        {"code_pu_shift_lsb": 3, "code_pd_shift_lsb": 2}
    assert bench.code_shift({"code_pu": 21, "code_pd": 22}, [{"code_pu": 24, "code_pd": 20}, {"code_pu": 21, "code_pd": 22}]) == \
        {"code_pu_shift_lsb": 3, "code_pd_shift_lsb": 2}


def test_shift_needs_every_run():
    assert bench.code_shift({"code_pu": 24, "code_pd": 20}, [{}, {"code_pu": 24, "code_pd": 20}]) == {}


# Data path

DONE = 20e-9
FAST_EDGES = [40e-9 + n * 10e-9 for n in range(12)]
OE_FALL, SLEW_RISE, OE_RISE = 158e-9, 162e-9, 166e-9
SLOW_EDGES = [180e-9 + n * 10e-9 for n in range(12)]
DATA_STOP = 300e-9
GATE_RAMP = 1e-9
GATE_SHARE = bench.GATE_MARGIN / VDDIO


def ramps(time, initial, moves):
    """A signal that moves linearly to each (start, duration, target) in turn."""
    moves = sorted(moves)
    values, level, index = [], initial, 0
    for t in time:
        while index < len(moves) and t >= moves[index][0] + moves[index][1]:
            level = moves[index][2]
            index += 1
        if index < len(moves) and t > moves[index][0]:
            start, duration, target = moves[index]
            values.append(level + (target - level) * (t - start) / duration)
        else:
            values.append(level)
    return values


def burst_moves(edges, timing, high=VDDIO, low=0.0):
    """Pad and base gate moves for one burst; timing holds delay, edge (20-80%) and gate gap, in ns, by sense.

    din crosses its middle 0.25 ns after each edge time, and the delay counts from there.
    """
    pad, gate_pu, gate_pd = [], [], []
    for n, din in enumerate(edges):
        sense = "rise" if n % 2 == 0 else "fall"
        delay, edge, gap = (timing[sense][key] * 1e-9 for key in ("delay", "edge", "gap"))
        span = edge / 0.6
        pad.append((din + 0.25e-9 + delay - span / 2, span, high if sense == "rise" else low))

        # Turn one half off, then the other on after the gap
        off_start = din + 0.2e-9
        off_cross = off_start + (1 - GATE_SHARE) * GATE_RAMP
        on_start = off_cross + gap - GATE_SHARE * GATE_RAMP
        if sense == "rise":
            gate_pd.append((off_start, GATE_RAMP, 0.0))
            gate_pu.append((on_start, GATE_RAMP, 0.0))
        else:
            gate_pu.append((off_start, GATE_RAMP, VDDIO))
            gate_pd.append((on_start, GATE_RAMP, VDDIO))
    return pad, gate_pu, gate_pd


def timing(rise_delay=2.0, fall_delay=2.0, rise_edge=1.0, fall_edge=1.0, rise_gap=0.5, fall_gap=0.5):
    return {"rise": {"delay": rise_delay, "edge": rise_edge, "gap": rise_gap},
            "fall": {"delay": fall_delay, "edge": fall_edge, "gap": fall_gap}}


def data_columns(fast=None, slow=None, slew_rise=SLEW_RISE, slow_edges=SLOW_EDGES, low_level=0.0, high_level=VDDIO):
    """Done at 20 ns, a fast burst, oe low while slew rises, then a slow burst."""
    fast = fast or timing()
    slow = slow or timing(3.0, 3.0, 2.5, 2.5, 1.0, 1.0)
    time = [index * 0.02e-9 for index in range(int(round(DATA_STOP / 0.02e-9)) + 1)]
    din = [(edge, 0.5e-9, VDD if n % 2 == 0 else 0.0) for edges in (FAST_EDGES, slow_edges) for n, edge in enumerate(edges)]
    pad_fast, pu_fast, pd_fast = burst_moves(FAST_EDGES, fast, high_level, low_level)
    pad_slow, pu_slow, pd_slow = burst_moves(slow_edges, slow, high_level, low_level)

    # Both halves off while oe is low, then the pull-down on
    between_pd = [(OE_FALL, 0.5e-9, 0.0), (OE_RISE, 0.5e-9, VDDIO)]
    gate_pu = ramps(time, VDDIO, pu_fast + pu_slow)
    gate_pd = ramps(time, VDDIO, pd_fast + between_pd + pd_slow)
    columns = {
        "time": time,
        "v(vdd)": [VDD] * len(time),
        "v(vddio)": [VDDIO] * len(time),
        "v(vssd)": [0.0] * len(time),
        "v(rst_n)": ramps(time, 0.0, [(10e-9, 0.5e-9, VDD)]),
        "v(done)": ramps(time, 0.0, [(DONE, 0.5e-9, VDD)]),
        "v(oe)": ramps(time, 0.0, [(30e-9, 0.5e-9, VDD), (OE_FALL, 0.5e-9, 0.0), (OE_RISE, 0.5e-9, VDD)]),
        "v(slew)": ramps(time, 0.0, [(slew_rise, 0.5e-9, VDD)]),
        "v(din)": ramps(time, 0.0, din),
        "v(pad)": ramps(time, low_level, pad_fast + pad_slow),
    }

    # Binary legs follow the base leg
    for name in bench.LEG_GATES:
        columns[name] = gate_pu if "(xdut.gp" in name else gate_pd
    return columns


def data_figures(tmp_path, **settings):
    return bench.data_path(read(write_table(tmp_path / "d.txt", data_columns(**settings))))


def test_data_known_answers_of_both_bursts(tmp_path):
    figures = data_figures(tmp_path, fast=timing(2.0, 2.0, 1.0, 1.0, 0.5, 0.5), slow=timing(3.0, 3.0, 2.5, 2.5, 1.0, 1.0))
    assert figures["delay_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["slow_delay_ns"] == pytest.approx(3.0, abs=0.02)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.2)
    assert figures["slow_duty_pct"] == pytest.approx(50.0, abs=0.2)
    assert figures["swing_pct"] == pytest.approx(100.0, abs=0.1)
    assert figures["slow_swing_pct"] == pytest.approx(100.0, abs=0.1)
    assert figures["edge_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["slow_edge_ns"] == pytest.approx(2.5, abs=0.01)
    assert figures["slow_edge_ratio"] == pytest.approx(2.5, abs=0.02)
    assert figures["overlap_ns"] == pytest.approx(0.5, abs=0.01)


def test_data_delay_is_worse_edge_in_both_orders(tmp_path):
    figures = data_figures(tmp_path, fast=timing(2.0, 3.0), slow=timing(3.5, 4.5, 2.5, 2.5))
    assert figures["delay_ns"] == pytest.approx(3.0, abs=0.02)
    assert figures["slow_delay_ns"] == pytest.approx(4.5, abs=0.02)
    figures = data_figures(tmp_path, fast=timing(3.0, 2.0), slow=timing(4.5, 3.5, 2.5, 2.5))
    assert figures["delay_ns"] == pytest.approx(3.0, abs=0.02)
    assert figures["slow_delay_ns"] == pytest.approx(4.5, abs=0.02)


def test_data_duty_sign(tmp_path):
    figures = data_figures(tmp_path, fast=timing(2.0, 3.0), slow=timing(4.0, 3.0, 2.5, 2.5))
    assert figures["duty_pct"] == pytest.approx(55.0, abs=0.2)
    assert figures["slow_duty_pct"] == pytest.approx(45.0, abs=0.2)
    figures = data_figures(tmp_path, fast=timing(3.0, 2.0), slow=timing(3.0, 4.0, 2.5, 2.5))
    assert figures["duty_pct"] == pytest.approx(45.0, abs=0.2)
    assert figures["slow_duty_pct"] == pytest.approx(55.0, abs=0.2)


def test_data_swing_takes_smaller_side(tmp_path):
    figures = data_figures(tmp_path, low_level=0.1 * VDDIO)
    assert figures["swing_pct"] == pytest.approx(90.0, abs=0.1)
    assert figures["slow_swing_pct"] == pytest.approx(90.0, abs=0.1)
    figures = data_figures(tmp_path, high_level=0.85 * VDDIO)
    assert figures["swing_pct"] == pytest.approx(85.0, abs=0.1)
    assert figures["slow_swing_pct"] == pytest.approx(85.0, abs=0.1)


def test_data_edges_take_the_worse_sense_in_both_orders(tmp_path):
    # Ratios 3.0 and 2.2 by sense; the larger slow edge is 3.3 ns
    figures = data_figures(tmp_path, fast=timing(rise_edge=1.0, fall_edge=1.5), slow=timing(4.0, 4.0, 3.0, 3.3))
    assert figures["edge_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["slow_edge_ns"] == pytest.approx(3.3, abs=0.01)
    assert figures["slow_edge_ratio"] == pytest.approx(2.2, abs=0.02)
    figures = data_figures(tmp_path, fast=timing(rise_edge=1.5, fall_edge=1.0), slow=timing(4.0, 4.0, 3.3, 3.0))
    assert figures["edge_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["slow_edge_ns"] == pytest.approx(3.3, abs=0.01)
    assert figures["slow_edge_ratio"] == pytest.approx(2.2, abs=0.02)


def test_data_overlap_takes_the_smallest_gap_of_both_bursts(tmp_path):
    figures = data_figures(tmp_path, fast=timing(rise_gap=0.6, fall_gap=0.4), slow=timing(3.0, 3.0, 2.5, 2.5, 1.0, 0.9))
    assert figures["overlap_ns"] == pytest.approx(0.4, abs=0.01)
    figures = data_figures(tmp_path, fast=timing(rise_gap=0.6, fall_gap=0.8), slow=timing(3.0, 3.0, 2.5, 2.5, 0.3, 0.9))
    assert figures["overlap_ns"] == pytest.approx(0.3, abs=0.01)


def test_data_overlap_of_a_swapped_gate_edge_is_negative(tmp_path):
    figures = data_figures(tmp_path, slow=timing(3.0, 3.0, 2.5, 2.5, 1.0, -0.4))
    assert figures["overlap_ns"] == pytest.approx(-0.4, abs=0.01)


def test_data_slew_high_in_the_fast_burst_fails(tmp_path):
    with pytest.raises(WaveformError, match="fast burst"):
        data_figures(tmp_path, slew_rise=100e-9)
    with pytest.raises(WaveformError, match="fast burst"):
        data_figures(tmp_path, slew_rise=5e-9)


def test_data_slew_falling_in_the_slow_burst_fails(tmp_path):
    columns = data_columns()
    columns["v(slew)"] = ramps(columns["time"], 0.0, [(SLEW_RISE, 0.5e-9, VDD), (250e-9, 0.5e-9, 0.0)])
    with pytest.raises(WaveformError, match="slow burst"):
        bench.data_path(read(write_table(tmp_path / "d.txt", columns)))


def test_data_without_slew_rise_fails(tmp_path):
    with pytest.raises(WaveformError):
        data_figures(tmp_path, slew_rise=1.0)


@pytest.mark.parametrize("name", ["v(oe)", "v(slew)", bench.GATE_PU, bench.GATE_PD])
def test_data_missing_column_fails(tmp_path, name):
    columns = data_columns()
    del columns[name]
    with pytest.raises(WaveformError):
        bench.data_path(read(write_table(tmp_path / "d.txt", columns)))


def test_data_gates_within_their_rails_read_zero_excursion(tmp_path):
    assert data_figures(tmp_path)["gate_excursion_v"] == 0


def test_data_missing_binary_gate_fails(tmp_path):
    columns = data_columns()
    del columns["v(xdut.gn3)"]
    with pytest.raises(WaveformError, match="gn3"):
        bench.data_path(read(write_table(tmp_path / "d.txt", columns)))


def test_data_short_slow_burst_fails(tmp_path):
    with pytest.raises(WaveformError, match="slow burst"):
        data_figures(tmp_path, slow_edges=SLOW_EDGES[:6])


def test_data_without_done_prints_nothing(tmp_path):
    columns = data_columns()
    columns["v(done)"] = [0.0] * len(columns["time"])
    assert bench.data_path(read(write_table(tmp_path / "d.txt", columns))) == {}


# Leg gate excursion

EXCURSION_START = 10e-9


def excursion_trace(tmp_path, peaks=()):
    """Pull-up gates at VDDIO and pull-down gates at VSSD, with 1 ns triangles of the given (gate, time, volts) peaks."""
    time = grid(40e-9)
    columns = {"time": time, "v(vddio)": [VDDIO] * len(time), "v(vssd)": [0.0] * len(time)}
    for name in bench.LEG_GATES:
        columns[name] = [VDDIO if "(xdut.gp" in name else 0.0] * len(time)
    for name, when, peak in peaks:
        rest = columns[name][0]
        columns[name] = [rest + (peak - rest) * max(0.0, 1 - abs(t - when) / 0.5e-9) for t in time]
    return read(write_table(tmp_path / "g.txt", columns))


def test_excursion_above_vddio(tmp_path):
    trace = excursion_trace(tmp_path, [("v(xdut.gp2)", 20e-9, VDDIO + 0.4)])
    assert bench.gate_excursion(trace, EXCURSION_START) == pytest.approx(0.4, abs=1e-6)


def test_excursion_below_vssd(tmp_path):
    trace = excursion_trace(tmp_path, [("v(xdut.gn_base)", 20e-9, -0.3)])
    assert bench.gate_excursion(trace, EXCURSION_START) == pytest.approx(0.3, abs=1e-6)


def test_excursion_takes_the_larger_gate_in_both_orders(tmp_path):
    trace = excursion_trace(tmp_path, [("v(xdut.gp_base)", 15e-9, VDDIO + 0.2), ("v(xdut.gn4)", 25e-9, -0.5)])
    assert bench.gate_excursion(trace, EXCURSION_START) == pytest.approx(0.5, abs=1e-6)
    trace = excursion_trace(tmp_path, [("v(xdut.gp_base)", 15e-9, VDDIO + 0.5), ("v(xdut.gn4)", 25e-9, -0.2)])
    assert bench.gate_excursion(trace, EXCURSION_START) == pytest.approx(0.5, abs=1e-6)


def test_excursion_of_gates_within_their_rails_is_zero(tmp_path):
    trace = excursion_trace(tmp_path, [("v(xdut.gp0)", 20e-9, 0.0), ("v(xdut.gn1)", 30e-9, VDDIO)])
    assert bench.gate_excursion(trace, EXCURSION_START) == 0


def test_excursion_before_start_is_ignored(tmp_path):
    trace = excursion_trace(tmp_path, [("v(xdut.gp4)", 5e-9, VDDIO + 0.7)])
    assert bench.gate_excursion(trace, EXCURSION_START) == 0


def test_excursion_with_a_missing_gate_fails(tmp_path):
    columns = {"time": [0, 1e-9, 2e-9], "v(vddio)": [VDDIO] * 3, "v(vssd)": [0.0] * 3}
    for name in bench.LEG_GATES[:-1]:
        columns[name] = [0.0] * 3
    with pytest.raises(WaveformError):
        bench.gate_excursion(read(write_table(tmp_path / "g.txt", columns)), 0)


# Idle current

def idle_columns(low_amps, high_amps, din_rise=3.0e-6, stop=4.05e-6):
    """Done on edge 18 (about 1.9 us), din rising at din_rise; VDDIO current -low_amps before it, -high_amps after."""
    columns = calibration_columns(18, 16, 16, stop=stop)
    time = columns["time"]
    columns["v(din)"] = square(time, [din_rise], VDD)
    columns["i(vvddio)"] = [-(high_amps if t >= din_rise else low_amps) for t in time]
    return columns


def test_idle_current_sign_and_scale(tmp_path):
    figures = bench.idle_current(read(write_table(tmp_path / "i.txt", idle_columns(0.4e-6, 0.4e-6))))
    assert figures["iddio_ua"] == pytest.approx(0.4, rel=1e-3)


def test_idle_current_takes_the_worse_state_in_both_orders(tmp_path):
    figures = bench.idle_current(read(write_table(tmp_path / "i.txt", idle_columns(0.2e-6, 0.7e-6))))
    assert figures["iddio_low_ua"] == pytest.approx(0.2, rel=1e-3)
    assert figures["iddio_high_ua"] == pytest.approx(0.7, rel=1e-3)
    assert figures["iddio_ua"] == pytest.approx(0.7, rel=1e-3)
    figures = bench.idle_current(read(write_table(tmp_path / "i.txt", idle_columns(0.7e-6, 0.2e-6))))
    assert figures["iddio_ua"] == pytest.approx(0.7, rel=1e-3)


def test_idle_without_din_rise_fails(tmp_path):
    columns = idle_columns(0.4e-6, 0.4e-6)
    columns["v(din)"] = [0.0] * len(columns["time"])
    with pytest.raises(WaveformError):
        bench.idle_current(read(write_table(tmp_path / "i.txt", columns)))


def test_idle_din_rising_inside_the_low_window_fails(tmp_path):
    with pytest.raises(WaveformError):
        bench.idle_current(read(write_table(tmp_path / "i.txt", idle_columns(0.4e-6, 0.4e-6, din_rise=2.6e-6))))


def test_idle_window_past_run_fails(tmp_path):
    with pytest.raises(WaveformError):
        bench.idle_current(read(write_table(tmp_path / "i.txt", idle_columns(0.4e-6, 0.4e-6, stop=3.7e-6))))


# Command line

def test_command_fails_on_missing_waveform(tmp_path, capsys):
    assert bench.main(["bench", "cal", str(tmp_path)]) == 1


def test_command_prints_figures(tmp_path, capsys):
    columns = calibration_columns(18, 22, 9)
    time = columns["time"]
    columns["v(din)"] = square(time, [1.95e-6, 2.05e-6], VDD)
    columns["v(pad)"] = [VDDIO / 2] * len(time)
    columns["i(vpad)"] = [33e-3 if 1.95e-6 <= t < 2.05e-6 else -33e-3 if t >= 2.05e-6 else 0.0 for t in time]
    write_table(tmp_path / "cal.txt", columns)
    assert bench.main(["bench", "cal", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "code_pu = 22" in printed
    assert "done_cycles = 18" in printed
    assert "r_pu_ohm = 50" in printed


# Calibrations sharing one transient

def segmented_columns(done_edges, codes_pu):
    """Three calibrations released at 175, 2075 and 3975 ns; done raised on the given edges."""
    stop = 5.85e-6
    time = grid(stop)
    clock_edges = [edge for n in range(1, int(stop / 100e-9) + 1) for edge in (n * 100e-9, n * 100e-9 + 50e-9)]
    releases = [175e-9, 2075e-9, 3975e-9]
    asserts = [2000e-9, 3900e-9]
    reset_edges = sorted(releases + asserts)
    done_edges_times, code_edges = [], {bit: [] for bit in range(5)}
    for index, (release, edge_count, code) in enumerate(zip(releases, done_edges, codes_pu)):
        end = asserts[index] if index < len(asserts) else stop
        if edge_count is None:
            continue
        rise = release + 25e-9 + (edge_count - 1) * 100e-9 + 0.3e-9
        if rise > end:
            continue
        done_edges_times += [rise] + ([end] if end < stop else [])
        for bit in range(5):
            if code >> bit & 1:
                code_edges[bit] += [rise] + ([end] if end < stop else [])
    columns = {
        "time": time,
        "v(vdd)": [VDD] * len(time),
        "v(clk)": square(time, clock_edges, VDD),
        "v(rst_n)": square(time, reset_edges, VDD),
        "v(done)": square(time, done_edges_times, VDD),
        "v(cal_err)": [0.0] * len(time),
    }
    for bit in range(5):
        columns[f"v(code_pu{bit})"] = square(time, code_edges[bit], VDD)
        columns[f"v(code_pd{bit})"] = [0.0] * len(time)
    return columns


def test_calibrations_are_read_one_per_release(tmp_path):
    trace = read(write_table(tmp_path / "r.txt", segmented_columns([18, 18, 12], [24, 21, 25])))
    results = bench.calibrations(trace, 3)
    assert [result["code_pu"] for result in results] == [24, 21, 25]
    assert [result["done_cycles"] for result in results] == [18, 18, 12]


def test_calibration_without_done_is_empty(tmp_path):
    trace = read(write_table(tmp_path / "r.txt", segmented_columns([18, None, 18], [24, 21, 25])))
    results = bench.calibrations(trace, 3)
    assert results[1] == {}
    assert results[2]["code_pu"] == 25


def test_calibration_count_must_match(tmp_path):
    trace = read(write_table(tmp_path / "r.txt", segmented_columns([18, 18, 18], [24, 21, 25])))
    with pytest.raises(WaveformError):
        bench.calibrations(trace, 2)


def test_ripple_figures_from_three_runs(tmp_path):
    write_table(tmp_path / "ripple.txt", segmented_columns([18, 18, 18], [24, 21, 25]))
    figures = bench.ripple(tmp_path)
    assert figures["code_pu_shift_lsb"] == 3
    assert figures["code_pd_shift_lsb"] == 0
