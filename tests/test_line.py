"""Known-answer, ordering and bad-input tests of the line testbench figures"""

import pytest

from zqpad import line
from zqpad.waveform import WaveformError

from test_zqpad import square, write_table

STEP = 5e-12
VDD = 1.8
VDDIO = 3.3
LOW, HIGH = 0.3 * VDDIO, 0.7 * VDDIO


def ramp(start, stop, count=201):
    return [start + (stop - start) * index / (count - 1) for index in range(count)]


def notched(depth, count=201):
    """A rising ramp from 0 to VDDIO that falls back by depth at VDDIO/2 before going on."""
    rising = ramp(0.0, VDDIO / 2, count)
    return rising + ramp(VDDIO / 2, VDDIO / 2 - depth, 21)[1:] + ramp(VDDIO / 2 - depth, VDDIO, count)[1:]


def grid(stop):
    return [index * STEP for index in range(int(round(stop / STEP)) + 1)]


def line_columns(rise_delay, fall_delay):
    """The line deck's stimulus, with the far end following the din edges that oe lets through."""
    time = grid(line.STOP_NS * 1e-9)
    din_edges = [(period + edge) * 1e-9 for period in range(0, 160, 20) for edge in (2, 12)]
    far_edges = [edge + (rise_delay if index % 2 == 0 else fall_delay) for index, edge in enumerate(din_edges)
                 if not 70e-9 < edge < 90e-9]
    return {
        "time": time,
        "v(din)": square(time, din_edges, VDD),
        "v(oe)": square(time, [70e-9, 90e-9], VDD, start_high=True),
        "v(slew)": square(time, [78e-9], VDD),
        "v(pad)": square(time, far_edges, VDDIO),
        "v(far)": square(time, far_edges, VDDIO),
        "v(vddio)": [VDDIO] * len(time),
    }


def notch(columns, when, width, depth):
    """Hold the far end from the given time for width, depth below its last value, then let it go on."""
    held = None
    far = columns["v(far)"]
    for index, t in enumerate(columns["time"]):
        if when < t < when + width:
            held = far[index - 1] if held is None else held
            far[index] = held - depth
    return columns


def test_monotonic_ramp_reads_no_reversal():
    print("turn-back of monotonic ramps")
    assert line.turn_back(ramp(0.0, VDDIO), LOW, HIGH, "rise") == 0.0
    assert line.turn_back(ramp(VDDIO, 0.0), LOW, HIGH, "fall") == 0.0


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_notch_reads_its_depth(sense):
    print(f"turn-back of a 0.12 V notch on a {sense} edge")
    values = notched(0.12)
    if sense == "fall":
        values = [VDDIO - value for value in values]
    assert line.turn_back(values, LOW, HIGH, sense) == pytest.approx(0.12, abs=1e-9)


def test_ringing_counts_inside_the_band_only():
    print("ring-back from above the band counts from the top of the band")
    values = ramp(0.0, 0.9 * VDDIO) + ramp(0.9 * VDDIO, HIGH - 0.05)[1:] + ramp(HIGH - 0.05, VDDIO)[1:]
    assert line.turn_back(values, LOW, HIGH, "rise") == pytest.approx(0.05, abs=1e-9)


def test_waveform_outside_the_band_fails():
    print("edges that never cross the band")
    with pytest.raises(WaveformError):
        line.turn_back(ramp(0.0, 0.6 * VDDIO), LOW, HIGH, "rise")
    with pytest.raises(WaveformError):
        line.turn_back(ramp(0.0, VDDIO), LOW, HIGH, "fall")
    with pytest.raises(WaveformError):
        line.turn_back([0.5 * VDDIO] * 10, LOW, HIGH, "rise")


def test_measure_finds_a_notch_in_slow_mode(tmp_path):
    print("a 0.1 V notch on one slow-mode rising edge")
    columns = notch(line_columns(2.0e-9, 2.0e-9), 104.2e-9, 0.2e-9, 0.1)
    figures = line.measure(write_table(tmp_path / "line_1ns.txt", columns), VDD, VDDIO)
    assert figures["reversal_slow"] == pytest.approx(0.1, abs=1e-6)
    assert figures["reversal_fast"] == 0.0


def test_measure_finds_a_ring_back_through_the_band(tmp_path):
    print("a fast-mode rising edge that rings back to 0 V")
    columns = notch(line_columns(2.0e-9, 2.0e-9), 25e-9, 0.5e-9, VDDIO)
    figures = line.measure(write_table(tmp_path / "line_1ns.txt", columns), VDD, VDDIO)
    assert figures["reversal_fast"] == pytest.approx(HIGH - LOW, abs=1e-6)
    assert figures["reversal_slow"] == 0.0


@pytest.mark.parametrize("first, second", [(0.02, 0.07), (0.07, 0.02)])
def test_worst_part_is_picked(first, second):
    print(f"worst of {first} and {second}")
    name, value = line.worst({"reversal_fast_1ns_v": first, "reversal_slow_1ns_v": second})
    assert value == 0.07
    assert name == ("reversal_slow_1ns_v" if second > first else "reversal_fast_1ns_v")


def test_missing_file_fails(tmp_path):
    print("a missing waveform file")
    with pytest.raises(WaveformError):
        line.measure(tmp_path / "line_1ns.txt", VDD, VDDIO)


def test_garbled_file_fails(tmp_path):
    print("a garbled waveform file")
    path = tmp_path / "line_1ns.txt"
    path.write_text("time v(din) v(oe) v(slew) v(pad) v(far) v(vddio)\n0 0 0 0 0 0 3.3\n1e-9 0 x 0 0 0 3.3\n")
    with pytest.raises(WaveformError):
        line.measure(path, VDD, VDDIO)


def test_overshoot_reads_its_size():
    print("overshoot of 0.25 V above VDDIO and 0.4 V below 0")
    above = ramp(0.0, VDDIO + 0.25) + ramp(VDDIO + 0.25, VDDIO)[1:]
    below = ramp(VDDIO, -0.4) + ramp(-0.4, 0.0)[1:]
    assert line.overshoot(above, [VDDIO] * len(above)) == pytest.approx(0.25)
    assert line.overshoot(below, [VDDIO] * len(below)) == pytest.approx(0.4)
    assert line.overshoot(ramp(0.0, VDDIO), [VDDIO] * 201) == 0.0


@pytest.mark.parametrize("rise_delay, fall_delay", [(2.0e-9, 3.1e-9), (3.1e-9, 2.0e-9)])
def test_measure_reads_known_delays(tmp_path, rise_delay, fall_delay):
    print(f"delays of {rise_delay * 1e9:g} ns rising and {fall_delay * 1e9:g} ns falling")
    figures = line.measure(write_table(tmp_path / "line_1ns.txt", line_columns(rise_delay, fall_delay)), VDD, VDDIO)
    assert figures["delay_rise"] == pytest.approx(rise_delay, abs=0.02e-9)
    assert figures["delay_fall"] == pytest.approx(fall_delay, abs=0.02e-9)
    for mode in line.MODES:
        assert figures[f"reversal_{mode}"] == 0.0
        assert figures[f"overshoot_{mode}"] == 0.0


def test_far_end_too_slow_for_its_half_period_has_no_reversal(tmp_path):
    print("a far end that finishes a rising edge after the next din edge")
    figures = line.measure(write_table(tmp_path / "line_1ns.txt", line_columns(10.0e-9, 2.0e-9)), VDD, VDDIO)
    for mode in line.MODES:
        assert figures[f"reversal_{mode}"] is None
        assert figures[f"unfinished_{mode}"] and all("rise edge" in problem for problem in figures[f"unfinished_{mode}"])
    assert figures["delay_rise"] == pytest.approx(10.0e-9, abs=0.02e-9)


def test_turn_back_of_an_unfinished_edge_fails():
    print("a rising edge that stops inside the band")
    with pytest.raises(WaveformError):
        line.turn_back(ramp(0.0, VDDIO / 2), LOW, HIGH, "rise")
    with pytest.raises(WaveformError):
        line.turn_back(ramp(VDDIO, VDDIO / 2), LOW, HIGH, "fall")


def test_far_end_that_never_answers_fails(tmp_path):
    print("a far end held low")
    columns = line_columns(2.0e-9, 2.0e-9)
    columns["v(far)"] = [0.0] * len(columns["time"])
    with pytest.raises(WaveformError):
        line.measure(write_table(tmp_path / "line_1ns.txt", columns), VDD, VDDIO)


def test_deck_pins_codes_and_draws_the_line():
    print("deck at codes 22/11 on the 2 ns line")
    _, text = line.deck("2ns", "slow", (22, 11), "header.spice", "netlist.spice")
    assert text.count("line_section\n") == 80
    assert "xls_pu1 vdd pu1 pu1_b" in text and "xls_pu0 0 pu0 pu0_b" in text
    assert "xls_pd0 vdd pd0 pd0_b" in text and "xls_pd2 0 pd2 pd2_b" in text
    assert "set num_threads=1" in text
