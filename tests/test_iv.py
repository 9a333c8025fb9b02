"""Known-answer and bad-input tests of the I-V figures."""

import pytest

from zqpad import iv
from zqpad.waveform import WaveformError, read

from test_zqpad import square, write_table

VDD = 1.8
VDDIO = 3.3
STEP = 1e-9
FIRST = 2050e-9
HALF = 2350e-9
STOP = 6650e-9
DONE = 1900.3e-9
DIN_FALL = 4300e-9
SERIES = 1.0

def sweep_points(start):
    """Corner points of one half's sweep, as in tb/iv.sp."""
    return [(start, 0), (start + 1000e-9, VDDIO), (start + 1050e-9, VDDIO), (start + 2050e-9, 0),
            (start + 2100e-9, 0), (start + 2110e-9, VDDIO), (start + 2160e-9, VDDIO), (start + 2170e-9, 0)]


def piecewise(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def times():
    """A 1 ns grid, refined to 0.1 ns over the fast ramps."""
    coarse = [index * STEP for index in range(int(round(STOP / STEP)) + 1)]
    fine = []
    for start in (FIRST, FIRST + HALF):
        for begin in (start + 2100e-9, start + 2160e-9):
            fine += [begin - 2e-9 + index * 0.1e-9 for index in range(141)]
    return sorted(set(round(time, 13) for time in coarse + fine))


def iv_columns(pull_up_ohm, pull_down_ohm, capacitance=0.0, code_pu=16, code_pd=9, swap=False):
    """Linear resistor halves behind the sweep source, the pull-up on VDDIO first, then the pull-down.

    The pad capacitance adds C dV/dt, where the pad follows the sweep divided by the series source.
    """
    grid = times()
    points = [(0.0, 0.0)] + sweep_points(FIRST) + sweep_points(FIRST + HALF)
    sweep = [piecewise(points, time) for time in grid]
    slopes = [0.0] + [(b - a) / (t1 - t0) for a, b, t0, t1 in zip(sweep, sweep[1:], grid, grid[1:])]

    pad, current = [], []
    for time, source, slope in zip(grid, sweep, slopes):
        pulling_up = DONE < time < DIN_FALL
        pulling_down = time >= DIN_FALL
        if swap:
            pulling_up, pulling_down = pulling_down, pulling_up
        if pulling_up:
            # (VDDIO - V) / R - C dV/dt = (V - source) / SERIES
            follow = (1 / SERIES) / (1 / pull_up_ohm + 1 / SERIES)
            volts = (VDDIO / pull_up_ohm + source / SERIES - capacitance * follow * slope) / (1 / pull_up_ohm + 1 / SERIES)
            amps = (volts - source) / SERIES
        elif pulling_down:
            follow = (1 / SERIES) / (1 / pull_down_ohm + 1 / SERIES)
            volts = (source / SERIES - capacitance * follow * slope) / (1 / pull_down_ohm + 1 / SERIES)
            amps = (volts - source) / SERIES
        else:
            volts, amps = source, 0.0
        pad.append(volts)
        current.append(amps)

    clock_edges = [edge for n in range(1, int(STOP / 100e-9) + 1) for edge in (n * 100e-9, n * 100e-9 + 50e-9)]
    columns = {
        "time": grid,
        "v(vdd)": [VDD] * len(grid),
        "v(vddio)": [VDDIO] * len(grid),
        "v(clk)": square(grid, clock_edges, VDD),
        "v(rst_n)": square(grid, [150e-9], VDD),
        "v(done)": square(grid, [DONE], VDD),
        "v(cal_err)": [0.0] * len(grid),
        "v(din)": square(grid, [1950e-9, DIN_FALL], VDD),
        "v(sweep)": sweep,
        "v(pad)": pad,
        "i(vsweep)": current,
    }
    for prefix, code in (("code_pu", code_pu), ("code_pd", code_pd)):
        for bit in range(5):
            columns[f"v({prefix}{bit})"] = square(grid, [DONE] if code >> bit & 1 else [], VDD)
    return columns


def figures_of(tmp_path, **options):
    print(f"writing a synthetic sweep {options}")
    return iv.curves(read(write_table(tmp_path / "iv.txt", iv_columns(**options))))


# Known answers

def test_linear_halves_give_their_resistance(tmp_path):
    figures, table = figures_of(tmp_path, pull_up_ohm=48.0, pull_down_ohm=53.0)
    assert figures["r_pu_ohm"] == pytest.approx(48.0, abs=0.01)
    assert figures["r_pd_ohm"] == pytest.approx(53.0, abs=0.01)
    assert figures["code_pu"] == 16 and figures["code_pd"] == 9
    assert figures["cap_share_pct"] < 0.01
    volts, pull, push, vddio = table[0]
    assert pull == pytest.approx(1e3 * (VDDIO - volts) / 48.0, rel=1e-3)
    assert push == pytest.approx(1e3 * volts / 53.0, rel=1e-3)
    assert vddio == VDDIO


def test_unequal_halves_in_both_orders(tmp_path):
    first, _ = figures_of(tmp_path, pull_up_ohm=45.0, pull_down_ohm=55.0)
    second, _ = figures_of(tmp_path, pull_up_ohm=55.0, pull_down_ohm=45.0)
    assert first["r_pu_ohm"] == pytest.approx(45.0, abs=0.01)
    assert first["r_pd_ohm"] == pytest.approx(55.0, abs=0.01)
    assert second["r_pu_ohm"] == pytest.approx(55.0, abs=0.01)
    assert second["r_pd_ohm"] == pytest.approx(45.0, abs=0.01)


def test_half_resistance_reads_half(tmp_path):
    figures, _ = figures_of(tmp_path, pull_up_ohm=25.0, pull_down_ohm=100.0)
    assert figures["r_pu_ohm"] == pytest.approx(25.0, abs=0.01)
    assert figures["r_pd_ohm"] == pytest.approx(100.0, abs=0.02)


def test_pad_capacitance_is_read_and_cancels(tmp_path):
    figures, _ = figures_of(tmp_path, pull_up_ohm=50.0, pull_down_ohm=50.0, capacitance=8e-12)
    assert figures["c_pad_pu_pf"] == pytest.approx(8.0, rel=0.02)
    assert figures["c_pad_pd_pf"] == pytest.approx(8.0, rel=0.02)
    assert figures["r_pu_ohm"] == pytest.approx(50.0, abs=0.01)
    assert figures["r_pd_ohm"] == pytest.approx(50.0, abs=0.01)
    # 8 pF at 3.3 V/us against 6.6 mA at 0.9 VDDIO is 0.4%
    assert 0.35 < figures["cap_share_pct"] < 0.45


def test_too_fast_a_sweep_fails(tmp_path):
    # 20 pF at 3.3 V/us against 6.6 mA at 0.9 VDDIO is 1%
    with pytest.raises(WaveformError):
        figures_of(tmp_path, pull_up_ohm=50.0, pull_down_ohm=50.0, capacitance=20e-12)


def test_swapped_halves_fail(tmp_path):
    with pytest.raises(WaveformError):
        figures_of(tmp_path, pull_up_ohm=50.0, pull_down_ohm=50.0, swap=True)


# Bad input

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError):
        iv.curves(read(tmp_path / "iv.txt"))
    assert iv.main(["iv", "sweep", str(tmp_path)]) == 1


def test_garbled_waveform_fails(tmp_path):
    path = write_table(tmp_path / "iv.txt", iv_columns(50.0, 50.0))
    lines = path.read_text().splitlines()
    lines[4000] = lines[4000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        iv.curves(read(path))
    assert iv.main(["iv", "sweep", str(tmp_path)]) == 1


def test_truncated_waveform_fails(tmp_path):
    path = write_table(tmp_path / "iv.txt", iv_columns(50.0, 50.0))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3000]) + "\n")
    with pytest.raises(WaveformError):
        iv.curves(read(path))


def test_table_round_trip_and_garbled_table(tmp_path):
    _, table = figures_of(tmp_path, pull_up_ohm=50.0, pull_down_ohm=50.0)
    iv.write_table(tmp_path / "table.csv", table)
    columns = iv.read_table(tmp_path / "table.csv")
    assert columns["pull_up_ma"][0] == pytest.approx(table[0][1], rel=1e-5)
    (tmp_path / "bad.csv").write_text("pad_v,pull_up_ma,pull_down_ma,vddio_v\n0.1,1,2,3.3\n0.2,one,2,3.3\n")
    with pytest.raises(WaveformError):
        iv.read_table(tmp_path / "bad.csv")
    with pytest.raises(WaveformError):
        iv.read_table(tmp_path / "absent.csv")


# Sub-leg currents

def cycle_columns(pull_up_codes, pull_down_codes, zq_volts, pull_down_amps, divider_amps=80e-6):
    """Eighteen search cycles from the release at 150 ns: RPU1 on in cycles 3 to 11, RPU2 and RPD in 12 to 17.

    pull_up_codes and zq_volts hold one entry for each cycle 3 to 11, pull_down_codes and
    pull_down_amps one for each cycle 12 to 17.
    """
    grid = [index * STEP for index in range(2201)]
    clock_edges = [edge for n in range(1, 23) for edge in (n * 100e-9, n * 100e-9 + 50e-9)]

    def cycle(time):
        return int((time - 200e-9) // 100e-9) + 1 if time >= 200e-9 else 0

    rpu, rpd, zq, supply = [], [], [], []
    for time in grid:
        number = cycle(time)
        if 3 <= number <= 11:
            volts = zq_volts[number - 3]
            rpu.append(pull_up_codes[number - 3])
            rpd.append(0)
            zq.append(volts)
            supply.append(volts / 200 + divider_amps)
        elif 12 <= number <= 17:
            rpu.append(pull_up_codes[-1])
            rpd.append(pull_down_codes[number - 12])
            zq.append(0.0)
            supply.append(pull_down_amps[number - 12] + divider_amps)
        else:
            rpu.append(0)
            rpd.append(0)
            zq.append(0.0)
            supply.append(0.0)
    columns = {
        "time": grid,
        "v(vdd)": [VDD] * len(grid),
        "v(clk)": square(grid, clock_edges, VDD),
        "v(rst_n)": square(grid, [150e-9], VDD),
        "i(vvddio)": [-amps for amps in supply],
        "v(zq)": zq,
        "v(xdut.en_rpu1)": square(grid, [400e-9, 1300e-9], VDD),
        "v(xdut.en_rpu2)": square(grid, [1300e-9, 1900e-9], VDD),
        "v(xdut.en_rpd)": square(grid, [1300e-9, 1900e-9], VDD),
    }
    for prefix, codes in (("rpu", rpu), ("rpd", rpd)):
        for bit in range(5):
            columns[f"v(xdut.{prefix}{bit})"] = [VDD * (code >> bit & 1) for code in codes]
    return columns


def test_replica_worst_sub_leg_in_both_orders(tmp_path):
    # Pull-down phase worse: 9 mA over 12 + 8 sub-legs of RPD
    columns = cycle_columns([16] * 9, [8] * 6, [1.665] * 9, [9e-3] * 6)
    figures = iv.replica_currents(read(write_table(tmp_path / "cal.txt", columns)))
    assert figures["replica_subleg_ma"] == pytest.approx(9.0 / 20, rel=1e-3)
    assert figures["replica_density_ma_um"] == pytest.approx(9.0 / 20 / 2.85, rel=1e-3)
    assert figures["divider_ua"] == pytest.approx(80, rel=1e-3)
    assert figures["rpu2_rpd_ma"] == pytest.approx(9.0, rel=1e-3)

    # Pull-up phase worse: 8.325 mA over 12 + 2 sub-legs of RPU1 in one trial
    columns = cycle_columns([16, 16, 16, 16, 2, 16, 16, 16, 16], [20] * 6, [1.665] * 9, [9e-3] * 6)
    figures = iv.replica_currents(read(write_table(tmp_path / "cal.txt", columns)))
    assert figures["replica_subleg_ma"] == pytest.approx(8.325 / 14, rel=1e-3)
    assert figures["rpu1_ma"] == pytest.approx(8.325, rel=1e-3)


def test_replica_with_no_pull_down_phase_fails(tmp_path):
    columns = cycle_columns([16] * 9, [8] * 6, [1.665] * 9, [9e-3] * 6)
    columns["v(xdut.en_rpd)"] = [0.0] * len(columns["time"])
    with pytest.raises(WaveformError):
        iv.replica_currents(read(write_table(tmp_path / "cal.txt", columns)))


def data_columns(rise_ns, fall_ns):
    """Done at 100 ns, then the pad ramps from 0 to VDDIO and back."""
    grid = [index * 0.01e-9 for index in range(30001)]
    rise_end, fall_start = 200e-9 + rise_ns * 1e-9, 250e-9
    points = [(0.0, 0.0), (200e-9, 0.0), (rise_end, VDDIO), (fall_start, VDDIO), (fall_start + fall_ns * 1e-9, 0.0), (300e-9, 0.0)]
    return {
        "time": grid,
        "v(vdd)": [VDD] * len(grid),
        "v(rst_n)": square(grid, [20e-9], VDD),
        "v(done)": square(grid, [100e-9], VDD),
        "v(pad)": [piecewise(points, time) for time in grid],
    }


def test_edge_current_from_slope_in_both_orders(tmp_path):
    # 6.6 V/ns into 12 pF over 4 (12 + 16) sub-legs on the rising edge
    trace = read(write_table(tmp_path / "data.txt", data_columns(0.5, 1.0)))
    figures = iv.edge_currents(trace, 16, 9, 2e-12)
    assert figures["edge_pu_ma"] == pytest.approx(79.2, rel=1e-3)
    assert figures["edge_pd_ma"] == pytest.approx(39.6, rel=1e-3)
    assert figures["edge_subleg_ma"] == pytest.approx(79.2 / 112, rel=1e-3)

    # The falling edge fast: 6.6 V/ns into 12 pF over 4 (12 + 9) sub-legs
    trace = read(write_table(tmp_path / "data.txt", data_columns(1.0, 0.5)))
    figures = iv.edge_currents(trace, 16, 9, 2e-12)
    assert figures["edge_subleg_ma"] == pytest.approx(79.2 / 84, rel=1e-3)
    assert figures["edge_density_ma_um"] == pytest.approx(79.2 / 84 / 2.85, rel=1e-3)


def test_edge_with_no_done_fails(tmp_path):
    columns = data_columns(0.5, 1.0)
    columns["v(done)"] = [0.0] * len(columns["time"])
    with pytest.raises(WaveformError):
        iv.edge_currents(read(write_table(tmp_path / "data.txt", columns)), 16, 9, 2e-12)
