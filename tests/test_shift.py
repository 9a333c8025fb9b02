"""Known-answer, ordering and bad-input tests of the shift testbench figures."""

import pytest

from zqpad import shift
from zqpad.waveform import WaveformError, read

from test_zqpad import square, write_table

STEP = 5e-12
VDD = 1.62
VDDIO = 3.0


def pad_trace(tmp_path, rise_delay, fall_delay, stop=44e-9):
    """din at 50 MHz from 2 ns; the pad follows each edge after the given delay."""
    time = [index * STEP for index in range(int(round(stop / STEP)) + 1)]
    din_edges = [2e-9 + index * 10e-9 for index in range(4)]
    pad_edges = [edge + (rise_delay if index % 2 == 0 else fall_delay) for index, edge in enumerate(din_edges)]
    columns = {"time": time, "v(din)": square(time, din_edges, VDD), "v(pad)": square(time, pad_edges, VDDIO)}
    return read(write_table(tmp_path / "pad.txt", columns))


def test_edge_delays_known_answer(tmp_path):
    delays = shift.edge_delays(pad_trace(tmp_path, 2.0e-9, 2.6e-9))
    assert delays["rise"] == pytest.approx(2.0, abs=0.01)
    assert delays["fall"] == pytest.approx(2.6, abs=0.01)


def test_edge_delays_swapped_senses(tmp_path):
    delays = shift.edge_delays(pad_trace(tmp_path, 2.6e-9, 2.0e-9))
    assert delays["rise"] == pytest.approx(2.6, abs=0.01)
    assert delays["fall"] == pytest.approx(2.0, abs=0.01)


def test_pad_that_never_answers_fails(tmp_path):
    trace = pad_trace(tmp_path, 2.0e-9, 2.0e-9)
    trace.columns["v(pad)"] = [0.0] * len(trace.time)
    with pytest.raises(WaveformError):
        shift.edge_delays(trace)


def test_too_short_a_run_fails(tmp_path):
    with pytest.raises(WaveformError):
        shift.edge_delays(pad_trace(tmp_path, 2.0e-9, 2.0e-9, stop=15e-9))


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(din) v(pad)\n0 0 0\n1e-9 x 0\n2e-9 0 0\n")
    with pytest.raises(WaveformError):
        read(path)


def results(extracted_rise, extracted_fall):
    table = {}
    for code in shift.CODES:
        table["schematic", code] = {"rise": 2.0, "fall": 2.5}
        table["extracted", code] = {"rise": 2.0, "fall": 2.5}
    table["extracted", 31] = {"rise": extracted_rise, "fall": extracted_fall}
    return table


def test_delay_shift_is_absolute_and_takes_the_worst_in_both_orders():
    assert shift.delay_shift(results(2.3, 2.4)) == pytest.approx(0.3)
    assert shift.delay_shift(results(1.9, 2.8)) == pytest.approx(0.3)
    assert shift.delay_shift(results(1.7, 2.6)) == pytest.approx(0.3)


def test_delay_shift_with_a_missing_run_fails():
    table = results(2.0, 2.5)
    del table["extracted", 16]
    with pytest.raises(shift.ShiftError):
        shift.delay_shift(table)


def test_enables_set_only_the_code_bits():
    assert shift.enables(16).split() == ["vssd"] * 4 + ["vddio"] + ["vddio"] * 4 + ["vssd"]
    assert shift.enables(31).split() == ["vddio"] * 5 + ["vssd"] * 5
    assert shift.enables(1).split() == ["vddio"] + ["vssd"] * 4 + ["vssd"] + ["vddio"] * 4


def test_schematic_legs_are_renamed(tmp_path):
    ip = tmp_path / "ip"
    ip.mkdir()
    (ip / "leg_p.spice").write_text(".subckt leg_p g pad VDDIO VSUB\n.ends leg_p\n")
    (ip / "leg_n.spice").write_text(".subckt leg_n g pad VSS\n.ends leg_n\n")
    (ip / "legs.spice").write_text(".subckt legs pad\nx1 g pad VDDIO VSSD leg_p\nx2 g pad VSSD leg_n\n.ends legs\n")
    text = shift.schematic_legs(tmp_path)
    assert ".subckt legs_schematic pad" in text and ".ends legs_schematic" in text
    assert "leg_p_schematic" in text and "leg_n_schematic" in text
    assert " leg_p\n" not in text and ".subckt legs " not in text
