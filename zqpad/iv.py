"""Pad current against pad voltage at the calibrated codes."""

import os
import sys
from pathlib import Path

from .bench import cal, calibration, done_time, first_after, logic_level, read_code, reset_release
from .waveform import WaveformError, crossings, mean, read, value_at

TABLE = "iv_table.csv"
GRID_STEP = 0.05
GRID_MARGIN = 0.15
SHARE_RANGE = (0.1, 0.9)
SHARE_LIMIT = 0.005
SLOW_RAMP = 100e-9

BASE_LSB = 12
MAIN_PER_LSB = 4
RESISTOR_WIDTH_UM = 2.85
ZQ_OHM = 200.0
PAD_LOAD = 10e-12
SETTLED = (25e-9, 45e-9)
CYCLES = 18


def ramps(trace, start, stop):
    """The rising and falling pad ramps between start and stop, as (first, last, direction) spans, in time order."""
    vddio = trace["v(vddio)"][-1]
    low, high = 0.001 * vddio, 0.999 * vddio
    sweep = trace["v(sweep)"]
    spans = []
    for edge, (begin, end) in (("rise", (low, high)), ("fall", (high, low))):
        starts = [time for time in crossings(trace.time, sweep, begin, edge) if start < time < stop]
        ends = [time for time in crossings(trace.time, sweep, end, edge) if start < time < stop]
        for first in starts:
            last = first_after(ends, first)
            if last is not None:
                spans.append((first, last, edge))
    return sorted(spans)


def slow_and_fast(trace, start, stop, half):
    """The slow and the fast rising and falling ramps of one half, each exactly once."""
    found = {}
    for first, last, edge in ramps(trace, start, stop):
        speed = "slow" if last - first > SLOW_RAMP else "fast"
        if (speed, edge) in found:
            raise WaveformError(f"{trace.source}: the {half} sweep has two {speed} {edge} ramps")
        found[speed, edge] = (first, last)
    missing = [f"{speed} {edge}" for speed in ("slow", "fast") for edge in ("rise", "fall") if (speed, edge) not in found]
    if missing:
        raise WaveformError(f"{trace.source}: the {half} sweep has no {', '.join(missing)} ramp")
    return found


def current_at(trace, span, edge, volts):
    """Current out of the pad into the sweep source, and the pad slope, where the pad crosses volts on one ramp."""
    first, last = span
    times = [time for time in crossings(trace.time, trace["v(pad)"], volts, edge) if first <= time <= last]
    if len(times) != 1:
        raise WaveformError(f"{trace.source}: the pad crosses {volts:.3f} V {len(times)} times on one {edge} ramp")
    when = times[0]
    step = 0.2e-9 if last - first < SLOW_RAMP else 5e-9
    slope = (value_at(trace.time, trace["v(pad)"], when + step) -
             value_at(trace.time, trace["v(pad)"], when - step)) / (2 * step)
    return value_at(trace.time, trace["i(vsweep)"], when), slope


def half_curve(trace, found, grid):
    """DC current, capacitive share on the slow ramps, and pad capacitance from the fast ramps."""
    currents, shares = [], []
    for volts in grid:
        rising, _ = current_at(trace, found["slow", "rise"], "rise", volts)
        falling, _ = current_at(trace, found["slow", "fall"], "fall", volts)
        currents.append(0.5 * (rising + falling))
        shares.append(abs(rising - falling) / max(abs(rising + falling), 1e-12))

    middle = 0.5 * trace["v(vddio)"][-1]
    rising, rise_slope = current_at(trace, found["fast", "rise"], "rise", middle)
    falling, fall_slope = current_at(trace, found["fast", "fall"], "fall", middle)
    capacitance = (falling - rising) / (rise_slope - fall_slope)
    return currents, shares, capacitance


def curves(trace):
    """The I-V table of both halves and the figures taken from it."""
    figures = calibration(trace)
    if not figures:
        return {}, []
    done = done_time(trace)
    level = logic_level(trace)
    up = first_after(crossings(trace.time, trace["v(din)"], level, "rise"), done)
    if up is None:
        raise WaveformError(f"{trace.source}: din never rises after done")
    down = first_after(crossings(trace.time, trace["v(din)"], level, "fall"), up)
    if down is None:
        raise WaveformError(f"{trace.source}: din never falls after the pull-up sweep")

    # Grid of pad voltages inside both sweeps
    vddio = trace["v(vddio)"][-1]
    count = int((vddio - 2 * GRID_MARGIN) / GRID_STEP + 1e-9)
    grid = [GRID_MARGIN + index * GRID_STEP for index in range(count + 1)]
    middle = 0.5 * vddio
    if middle not in grid:
        grid = sorted(grid + [middle])

    # Read each half on its own window
    pull_up = slow_and_fast(trace, up, down, "pull-up")
    pull_down = slow_and_fast(trace, down, trace.time[-1], "pull-down")
    up_currents, up_shares, up_capacitance = half_curve(trace, pull_up, grid)
    down_currents, down_shares, down_capacitance = half_curve(trace, pull_down, grid)

    # Check the halves source and sink
    centre = grid.index(middle)
    if up_currents[centre] <= 0:
        raise WaveformError(f"{trace.source}: the pull-up sources no current at VDDIO/2")
    if down_currents[centre] >= 0:
        raise WaveformError(f"{trace.source}: the pull-down sinks no current at VDDIO/2")

    # Worst capacitive share away from the ends of each ramp
    inside = [index for index, volts in enumerate(grid) if SHARE_RANGE[0] * vddio <= volts <= SHARE_RANGE[1] * vddio]
    share = max(max(up_shares[index], down_shares[index]) for index in inside)
    if share > SHARE_LIMIT:
        raise WaveformError(f"{trace.source}: the pad capacitance carries {100 * share:.2f}% of the current, "
                            f"over {100 * SHARE_LIMIT:.1f}%, so the ramps are too fast for a DC reading")

    table = [(volts, 1e3 * pull, -1e3 * push, vddio) for volts, pull, push in zip(grid, up_currents, down_currents)]
    figures.pop("done_cycles")
    figures.update({
        "r_pu_ohm": (vddio - middle) / up_currents[centre],
        "r_pd_ohm": middle / -down_currents[centre],
        "i_pu_near_rail_ma": table[0][1],
        "i_pd_near_rail_ma": table[-1][2],
        "cap_share_pct": 100 * share,
        "c_pad_pu_pf": 1e12 * up_capacitance,
        "c_pad_pd_pf": 1e12 * down_capacitance,
    })
    return figures, table


def write_table(path, table):
    lines = ["pad_v,pull_up_ma,pull_down_ma,vddio_v"]
    lines += [f"{volts:.4f},{pull:.6g},{push:.6g},{vddio:.4f}" for volts, pull, push, vddio in table]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """The table written by write_table, as columns."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = [line.split(",") for line in path.read_text().splitlines() if line.strip()]
    names = ["pad_v", "pull_up_ma", "pull_down_ma", "vddio_v"]
    if not lines or lines[0] != names or len(lines) < 3:
        raise WaveformError(f"{path} is not an I-V table")
    try:
        rows = [[float(word) for word in words] for words in lines[1:]]
    except ValueError:
        raise WaveformError(f"{path} holds a value that is not numeric") from None
    if any(len(row) != len(names) for row in rows):
        raise WaveformError(f"{path} has a short row")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def replica_currents(trace):
    """Replica current and its worst sub-leg in the settled part of every search cycle, in A.

    RPU1 drives the 200 ohm ZQ resistor, so its current is V(ZQ) / 200. RPU2 and RPD are
    read from the VDDIO supply less the divider and leakage, which is the supply current
    less V(ZQ) / 200 while RPU1 alone is on.
    """
    level = logic_level(trace)
    release = reset_release(trace)
    edges = [edge for edge in crossings(trace.time, trace["v(clk)"], level, "rise") if edge > release][:CYCLES]
    if len(edges) < CYCLES:
        raise WaveformError(f"{trace.source}: {len(edges)} clock cycles after reset release, not {CYCLES}")
    supply = [-amps for amps in trace["i(vvddio)"]]

    pull_up, pull_down, other = [], [], []
    for edge in edges:
        start, stop = edge + SETTLED[0], edge + SETTLED[1]
        middle = 0.5 * (start + stop)
        enabled = {name: value_at(trace.time, trace[f"v(xdut.{name})"], middle) > level
                   for name in ("en_rpu1", "en_rpu2", "en_rpd")}
        if enabled["en_rpu1"] and not (enabled["en_rpu2"] or enabled["en_rpd"]):
            amps = mean(trace.time, trace["v(zq)"], start, stop) / ZQ_OHM
            other.append(mean(trace.time, supply, start, stop) - amps)
            pull_up.append((edge, amps, read_code(trace, "xdut.rpu", middle)))
        elif enabled["en_rpu2"] and enabled["en_rpd"] and not enabled["en_rpu1"]:
            pull_down.append((edge, mean(trace.time, supply, start, stop),
                              read_code(trace, "xdut.rpu", middle), read_code(trace, "xdut.rpd", middle)))
    if not pull_up or not pull_down:
        raise WaveformError(f"{trace.source}: the search shows {len(pull_up)} pull-up and {len(pull_down)} pull-down cycles")

    divider = sum(other) / len(other)
    worst_up = max(amps / (BASE_LSB + code) for _, amps, code in pull_up)
    worst_down = max((amps - divider) / (BASE_LSB + min(code_up, code_down))
                     for _, amps, code_up, code_down in pull_down)
    return {
        "rpu1_ma": 1e3 * max(amps for _, amps, _ in pull_up),
        "rpu2_rpd_ma": 1e3 * max(amps - divider for _, amps, _, _ in pull_down),
        "divider_ua": 1e6 * divider,
        "replica_subleg_ma": 1e3 * max(worst_up, worst_down),
        "replica_density_ma_um": 1e3 * max(worst_up, worst_down) / RESISTOR_WIDTH_UM,
    }


def edge_currents(data_trace, code_pu, code_pd, pad_capacitance):
    """Worst main sub-leg current at the data edges, in A, from the pad slope.

    The legs carry the 10 pF load and the pad's own capacitance, shared by the
    4 (12 + code) sub-legs of the half that is on.
    """
    done = done_time(data_trace)
    if done is None:
        raise WaveformError(f"{data_trace.source}: done never rises")
    time, pad = data_trace.time, data_trace["v(pad)"]
    slopes = [(pad[index + 1] - pad[index]) / (time[index + 1] - time[index])
              for index in range(len(time) - 1) if time[index] > done and time[index + 1] > time[index]]
    if not slopes:
        raise WaveformError(f"{data_trace.source}: no pad samples after done")
    load = PAD_LOAD + pad_capacitance
    rising = load * max(slopes)
    falling = -load * min(slopes)
    if rising <= 0 or falling <= 0:
        raise WaveformError(f"{data_trace.source}: the pad never both rises and falls after done")
    up = rising / (MAIN_PER_LSB * (BASE_LSB + code_pu))
    down = falling / (MAIN_PER_LSB * (BASE_LSB + code_pd))
    return {
        "edge_pu_ma": 1e3 * rising,
        "edge_pd_ma": 1e3 * falling,
        "edge_subleg_ma": 1e3 * max(up, down),
        "edge_density_ma_um": 1e3 * max(up, down) / RESISTOR_WIDTH_UM,
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def sweep(folder):
    figures, table = curves(read(folder / "iv.txt"))
    if not figures:
        raise WaveformError(f"{folder / 'iv.txt'}: done never rose")
    write_table(folder / TABLE, table)
    print(f"wrote {folder / TABLE}", file=sys.stderr)
    return figures


def replica(folder):
    figures = cal(folder)
    if not figures:
        raise WaveformError(f"{folder / 'cal.txt'}: done never rose")
    figures.update(replica_currents(read(folder / "cal.txt")))
    return figures


def edge(data_folder, iv_folder):
    figures, _ = curves(read(Path(iv_folder) / "iv.txt"))
    if not figures:
        raise WaveformError(f"{Path(iv_folder) / 'iv.txt'}: done never rose")
    capacitance = 1e-12 * max(figures["c_pad_pu_pf"], figures["c_pad_pd_pf"])
    result = {"code_pu": figures["code_pu"], "code_pd": figures["code_pd"], "c_pad_pf": 1e12 * capacitance}
    result.update(edge_currents(read(Path(data_folder) / "data.txt"), figures["code_pu"], figures["code_pd"], capacitance))
    result["iv_subleg_ma"] = max(figures["i_pu_near_rail_ma"] / (MAIN_PER_LSB * (BASE_LSB + figures["code_pu"])),
                                 figures["i_pd_near_rail_ma"] / (MAIN_PER_LSB * (BASE_LSB + figures["code_pd"])))
    return result


def main(argv):
    usage = "usage: python3 -m zqpad.iv [sweep [FOLDER] | replica [FOLDER] | edge DATA_FOLDER IV_FOLDER]"
    mode = argv[1] if len(argv) > 1 else "sweep"
    here = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if mode in ("sweep", "replica") and len(argv) <= 3:
            folder = Path(argv[2] if len(argv) == 3 else here)
            print(f"reading the {mode} waveforms in {folder}", file=sys.stderr)
            figures = sweep(folder) if mode == "sweep" else replica(folder)
        elif mode == "edge" and len(argv) == 4:
            print(f"reading the data edges in {argv[2]} and the sweep in {argv[3]}", file=sys.stderr)
            figures = edge(argv[2], argv[3])
        else:
            print(usage, file=sys.stderr)
            return 2
    except WaveformError as problem:
        print(f"zqpad: {problem}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
