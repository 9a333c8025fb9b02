"""Known-answer, ordering and bad-input tests of the recal figures."""

import pytest

from zqpad import recal
from zqpad.waveform import WaveformError, read

VDD = 1.8
VDDIO = 3.3
MOVED = 3.0
STEP = 1e-9
RAMP = 0.5e-9
STOP = 5.9e-6
DONE = 1900.3e-9
WINDOWS = {"start": 1950e-9, "moved": 2500e-9, "recal": 4850e-9}
MOVE = (2150e-9, 2450e-9)
REQUESTS = (2675e-9, 5025e-9)
ABORT_OE = 5460e-9


def levels(time, initial, moves):
    """A signal stepping to each (time, value) in turn, with linear ramps."""
    values = []
    for t in time:
        value = initial
        for when, target in moves:
            if t >= when + RAMP:
                value = target
            elif t > when:
                value += (target - value) * (t - when) / RAMP
                break
            else:
                break
        values.append(value)
    return values


def pulses(starts, length):
    return sorted([(start, VDD) for start in starts] + [(start + length, 0.0) for start in starts])


def edge_time(edge):
    """Just after rising clock edge number edge, counted from 100 ns."""
    return edge * 100e-9 + 0.3e-9


def recal_columns(impedances=None, recal_edges=18, abort_edges=3, codes=((16, 16), (19, 20)),
                  end_codes=None, done_dip=None, swing=1.0, requests=REQUESTS):
    """A start-up calibration, three windows with VDDIO moved from 3.3 to 3.0 V after the first, a
    recalibration between the second and third, and a second request aborted by oe with data after it.

    impedances holds (pull-up, pull-down) ohms for each window. recal_edges and abort_edges place busy
    falling on that rising edge, counted from the first edge after the request or the abort's oe rise;
    None leaves busy high.
    """
    impedances = impedances or {"start": (50.0, 50.0), "moved": (56.0, 46.0), "recal": (51.0, 47.5)}
    time = [index * STEP for index in range(int(round(STOP / STEP)) + 1)]
    vddio = [VDDIO if t < MOVE[0] else MOVED if t > MOVE[1] else
             VDDIO + (MOVED - VDDIO) * (t - MOVE[0]) / (MOVE[1] - MOVE[0]) for t in time]

    # Windows of 160 ns, din high for the first 80 ns
    oe_moves = pulses(list(WINDOWS.values()), 160e-9) + [(ABORT_OE, VDD)]
    din_moves = pulses([start - 10e-9 for start in WINDOWS.values()], 90e-9)
    burst = [ABORT_OE + 10e-9 + n * 10e-9 for n in range(int((STOP - ABORT_OE - 20e-9) / 10e-9))]
    din_moves += [(edge, VDD if n % 2 == 0 else 0.0) for n, edge in enumerate(burst)]

    # Pad held at VDDIO/2 until the abort, then following din
    pad_moves = [(edge + 2e-9, swing * MOVED if n % 2 == 0 else 0.0) for n, edge in enumerate(burst)]
    pad_held = [0.5 * supply for supply in vddio]
    pad_free = levels(time, 0.0, pad_moves)
    pad = [held if t < ABORT_OE - 10e-9 else free for t, held, free in zip(time, pad_held, pad_free)]
    current = [0.0] * len(time)
    for name, start in WINDOWS.items():
        pull_up, pull_down = impedances[name]
        for index, t in enumerate(time):
            if start <= t < start + 80e-9:
                current[index] = (vddio[index] - pad[index]) / pull_up
            elif start + 80e-9 <= t < start + 160e-9:
                current[index] = -pad[index] / pull_down

    # busy for each search, codes loaded when the recalibration ends
    first_edges = [int(request // 100e-9) + 1 for request in requests]
    busy_moves = []
    if requests:
        busy_moves.append((edge_time(first_edges[0] + 2), VDD))
        if recal_edges is not None:
            busy_moves.append((edge_time(first_edges[0] + recal_edges - 1), 0.0))
    if len(requests) > 1:
        busy_moves.append((edge_time(first_edges[1] + 2), VDD))
        if abort_edges is not None:
            busy_moves.append((edge_time(int(ABORT_OE // 100e-9) + abort_edges), 0.0))
    load = busy_moves[1][0] if len(busy_moves) > 1 and recal_edges is not None else STOP
    columns = {
        "time": time,
        "v(vdd)": [VDD] * len(time),
        "v(vddio)": vddio,
        "v(clk)": levels(time, 0.0, [(n * 50e-9, VDD if n % 2 == 0 else 0.0) for n in range(2, int(STOP / 50e-9))]),
        "v(rst_n)": levels(time, 0.0, [(150e-9, VDD)]),
        "v(done)": levels(time, 0.0, [(DONE, VDD)] + ([(done_dip, 0.0), (done_dip + 5e-9, VDD)] if done_dip else [])),
        "v(busy)": levels(time, 0.0, busy_moves),
        "v(recal)": levels(time, 0.0, pulses(list(requests), 400e-9)),
        "v(oe)": levels(time, 0.0, oe_moves),
        "v(din)": levels(time, 0.0, sorted(din_moves)),
        "v(pad)": pad,
        "i(vpad)": current,
    }
    end_codes = end_codes or codes[1]
    for position, prefix in enumerate(("code_pu", "code_pd")):
        for bit in range(5):
            moves = [(DONE, codes[0][position] >> bit & 1), (load, codes[1][position] >> bit & 1),
                     (STOP - 50e-9, end_codes[position] >> bit & 1)]
            columns[f"v({prefix}{bit})"] = levels(time, 0.0, [(when, VDD * value) for when, value in moves])
    return columns


def write_table(path, columns):
    rows = zip(*columns.values())
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def figures(tmp_path, **settings):
    return recal.recalibration(read(write_table(tmp_path / "recal.txt", recal_columns(**settings))))


# Known answers

def test_known_answers(tmp_path):
    print("recal: known answers of one synthetic run")
    result = figures(tmp_path)
    assert result["r_pu_start_ohm"] == pytest.approx(50.0, rel=1e-3)
    assert result["r_pu_moved_ohm"] == pytest.approx(56.0, rel=1e-3)
    assert result["r_pd_moved_ohm"] == pytest.approx(46.0, rel=1e-3)
    assert result["r_pu_recal_ohm"] == pytest.approx(51.0, rel=1e-3)
    assert result["r_pd_recal_ohm"] == pytest.approx(47.5, rel=1e-3)
    assert result["vddio_start_v"] == pytest.approx(VDDIO, abs=1e-3)
    assert result["vddio_moved_v"] == pytest.approx(MOVED, abs=1e-3)
    assert result["recal_impedance_ohm"] == pytest.approx(47.5, rel=1e-3)
    assert result["recal_drift_pct"] == pytest.approx(12.0, abs=0.05)
    assert result["recal_cycles"] == 18
    assert result["abort_busy_edges"] == 3
    assert (result["code_pu_start"], result["code_pd_start"]) == (16, 16)
    assert (result["code_pu_recal"], result["code_pd_recal"]) == (19, 20)
    assert result["recal_abort"] == 0
    assert result["burst_swing_pct"] == pytest.approx(100.0, abs=0.1)


def test_worse_half_in_both_orders(tmp_path):
    print("recal: the half farther from 50 ohm, whichever it is")
    result = figures(tmp_path, impedances={"start": (50.0, 50.0), "moved": (47.0, 56.0), "recal": (47.5, 51.0)})
    assert result["recal_impedance_ohm"] == pytest.approx(47.5, rel=1e-3)
    assert result["recal_drift_pct"] == pytest.approx(12.0, abs=0.05)
    result = figures(tmp_path, impedances={"start": (50.0, 50.0), "moved": (44.0, 53.0), "recal": (52.0, 50.5)})
    assert result["recal_impedance_ohm"] == pytest.approx(52.0, rel=1e-3)
    assert result["recal_drift_pct"] == pytest.approx(-12.0, abs=0.05)


def test_cycles_follow_busy(tmp_path):
    print("recal: cycles counted to the edge on which busy falls")
    assert figures(tmp_path, recal_edges=21)["recal_cycles"] == 21
    assert figures(tmp_path, recal_edges=9)["recal_cycles"] == 9


def test_abort_counts_changed_bits_and_done(tmp_path):
    print("recal: changed code bits and done low after the abort")
    assert figures(tmp_path, end_codes=(19, 21))["recal_abort"] == 1
    assert figures(tmp_path, end_codes=(16, 20))["recal_abort"] == 2
    result = figures(tmp_path, done_dip=5600e-9)
    assert result["abort_done_low"] == 1
    assert result["recal_abort"] == 1
    assert figures(tmp_path, end_codes=(16, 20), done_dip=3000e-9)["recal_abort"] == 3


def test_weak_burst_swing(tmp_path):
    print("recal: the burst swing after the abort")
    assert figures(tmp_path, swing=0.8)["burst_swing_pct"] == pytest.approx(80.0, abs=0.1)


# Bad inputs

def test_swapped_window_fails(tmp_path):
    print("recal: a window that drives low first is refused")
    columns = recal_columns()
    columns["v(din)"] = [VDD - value if 1900e-9 < t < 2150e-9 else value
                         for t, value in zip(columns["time"], columns["v(din)"])]
    with pytest.raises(WaveformError):
        recal.recalibration(read(write_table(tmp_path / "recal.txt", columns)))


def test_current_of_wrong_sign_fails(tmp_path):
    print("recal: a pull-up that sinks current is refused")
    columns = recal_columns()
    columns["i(vpad)"] = [-amps for amps in columns["i(vpad)"]]
    with pytest.raises(WaveformError):
        recal.recalibration(read(write_table(tmp_path / "recal.txt", columns)))


@pytest.mark.parametrize("name", ["v(busy)", "v(recal)", "i(vpad)", "v(code_pd3)", "v(din)"])
def test_missing_column_fails(tmp_path, name):
    print(f"recal: {name} missing")
    columns = recal_columns()
    del columns[name]
    with pytest.raises(WaveformError):
        recal.recalibration(read(write_table(tmp_path / "recal.txt", columns)))


def test_busy_never_falling_fails(tmp_path):
    print("recal: busy that never falls")
    with pytest.raises(WaveformError, match="busy never falls"):
        figures(tmp_path, recal_edges=None, abort_edges=None)
    with pytest.raises(WaveformError, match="busy never falls"):
        figures(tmp_path, abort_edges=None)


def test_missing_request_fails(tmp_path):
    print("recal: a run without both requests")
    with pytest.raises(WaveformError, match="recal rises"):
        figures(tmp_path, requests=REQUESTS[:1])
    with pytest.raises(WaveformError, match="recal rises"):
        figures(tmp_path, requests=())


def test_without_done_prints_nothing(tmp_path):
    print("recal: no figure without done")
    columns = recal_columns()
    columns["v(done)"] = [0.0] * len(columns["time"])
    assert recal.recalibration(read(write_table(tmp_path / "recal.txt", columns))) == {}


def test_command_prints_figures(tmp_path, capsys):
    print("recal: the command line")
    write_table(tmp_path / "recal.txt", recal_columns())
    assert recal.main(["recal", "recal", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "recal_cycles = 18" in printed
    assert "recal_abort = 0" in printed
    assert recal.main(["recal", "recal", str(tmp_path / "absent")]) == 1
