"""Figures of each bench, printed as 'name = value' for signoff's post step."""

import sys

from .waveform import WaveformError, bench_main, crossings, mean, read, value_at

SETTLE = 50e-9
AVERAGE = 20e-9
CODE_READ_DELAY = 20e-9
IDLE_START = 0.5e-6
IDLE_LENGTH = 0.5e-6
DATA_PERIODS = 4
EDGE_LOW = 0.2
EDGE_HIGH = 0.8
GATE_MARGIN = 0.8
GATE_PU = "v(xdut.gp_base)"
GATE_PD = "v(xdut.gn_base)"
LEG_GATES = tuple(f"v(xdut.{half}{leg})" for half in ("gp", "gn") for leg in ("_base", 0, 1, 2, 3, 4))


def logic_level(trace):
    return 0.5 * max(trace["v(vdd)"])


def first_after(times, start):
    later = [time for time in times if time > start]
    return later[0] if later else None


def reset_release(trace):
    release = crossings(trace.time, trace["v(rst_n)"], logic_level(trace), "rise")
    if not release:
        raise WaveformError(f"{trace.source}: rst_n never rises")
    return release[0]


def done_time(trace):
    """When done first rises after the first reset release, or None."""
    rises = crossings(trace.time, trace["v(done)"], logic_level(trace), "rise")
    return first_after(rises, reset_release(trace))


def cycles_between(trace, release, done):
    """Rising clock edges after release up to and including the one that raised done."""
    edges = crossings(trace.time, trace["v(clk)"], logic_level(trace), "rise")
    return sum(release < edge <= done for edge in edges)


def done_cycles(trace):
    done = done_time(trace)
    return None if done is None else cycles_between(trace, reset_release(trace), done)


def read_bit(trace, name, when):
    return int(value_at(trace.time, trace[f"v({name})"], when) > logic_level(trace))


def read_code(trace, prefix, when):
    """A 5-bit code from its pins, bit 4 first."""
    return sum(read_bit(trace, f"{prefix}{bit}", when) << bit for bit in range(5))


def pull_up_ohm(trace, start):
    """(VDDIO - V(PAD)) / I averaged over the window after settling; I flows into the pad source."""
    window = (start + SETTLE, start + SETTLE + AVERAGE)
    current = trace["i(vpad)"]
    if mean(trace.time, current, *window) <= 0:
        raise WaveformError(f"{trace.source}: the pull-up sources no current into the pad")
    ohms = [(vddio - pad) / amps if amps > 0 else float("inf")
            for vddio, pad, amps in zip(trace["v(vddio)"], trace["v(pad)"], current)]
    return mean(trace.time, ohms, *window)


def pull_down_ohm(trace, start):
    """V(PAD) / I averaged over the window after settling; I flows out of the pad source."""
    window = (start + SETTLE, start + SETTLE + AVERAGE)
    current = trace["i(vpad)"]
    if mean(trace.time, current, *window) >= 0:
        raise WaveformError(f"{trace.source}: the pull-down sinks no current from the pad")
    ohms = [pad / -amps if amps < 0 else float("inf") for pad, amps in zip(trace["v(pad)"], current)]
    return mean(trace.time, ohms, *window)


def calibrations(trace, count):
    """Codes and done cycles of each calibration, one for each release of rst_n.

    A calibration whose done never rose before rst_n fell again gives an empty result.
    """
    level = logic_level(trace)
    releases = crossings(trace.time, trace["v(rst_n)"], level, "rise")
    if len(releases) != count:
        raise WaveformError(f"{trace.source}: rst_n was released {len(releases)} times, not {count}")
    asserts = crossings(trace.time, trace["v(rst_n)"], level, "fall")
    dones = crossings(trace.time, trace["v(done)"], level, "rise")

    results = []
    for release in releases:
        end = first_after(asserts, release) or trace.time[-1]
        done = first_after(dones, release)
        when = None if done is None else done + CODE_READ_DELAY
        if when is None or when > end:
            results.append({})
            continue
        results.append({
            "code_pu": read_code(trace, "code_pu", when),
            "code_pd": read_code(trace, "code_pd", when),
            "cal_err": read_bit(trace, "cal_err", when),
            "done_cycles": cycles_between(trace, release, done),
        })
    return results


def calibration(trace):
    """The one calibration of a trace; empty where done never rose."""
    return calibrations(trace, 1)[0]


def cal(folder):
    trace = read(folder / "cal.txt")
    figures = calibration(trace)
    if not figures:
        return {}
    level = logic_level(trace)
    up = first_after(crossings(trace.time, trace["v(din)"], level, "rise"), done_time(trace))
    if up is None:
        raise WaveformError(f"{trace.source}: din never rises after done")
    down = first_after(crossings(trace.time, trace["v(din)"], level, "fall"), up)
    if down is None:
        raise WaveformError(f"{trace.source}: din never falls after the pull-up window")
    figures["r_pu_ohm"] = pull_up_ohm(trace, up)
    figures["r_pd_ohm"] = pull_down_ohm(trace, down)
    del figures["cal_err"]
    return figures


def code_shift(quiet, disturbed):
    """The larger absolute code change over the disturbed runs, for each half."""
    if not quiet or not all(disturbed):
        return {}
    return {
        f"code_{half}_shift_lsb": max(abs(run[f"code_{half}"] - quiet[f"code_{half}"]) for run in disturbed)
        for half in ("pu", "pd")
    }


def ripple(folder):
    quiet, rise, fall = calibrations(read(folder / "ripple.txt"), 3)
    figures = code_shift(quiet, [rise, fall])
    if figures:
        figures["code_pu_quiet"], figures["code_pd_quiet"] = quiet["code_pu"], quiet["code_pd"]
    return figures


def burst_windows(trace, done):
    """The fast burst from done to oe falling, and the slow burst from oe rising after slew has risen."""
    level = logic_level(trace)
    oe_fall = first_after(crossings(trace.time, trace["v(oe)"], level, "fall"), done)
    if oe_fall is None:
        raise WaveformError(f"{trace.source}: oe never falls after the fast burst")
    slew_rises = crossings(trace.time, trace["v(slew)"], level, "rise")
    if any(done < time < oe_fall for time in slew_rises) or value_at(trace.time, trace["v(slew)"], done) > level:
        raise WaveformError(f"{trace.source}: slew is high during the fast burst")
    slew_rise = first_after(slew_rises, oe_fall)
    if slew_rise is None:
        raise WaveformError(f"{trace.source}: slew never rises after the fast burst")
    oe_rise = first_after(crossings(trace.time, trace["v(oe)"], level, "rise"), slew_rise)
    if oe_rise is None:
        raise WaveformError(f"{trace.source}: oe never rises again after slew")
    if first_after(crossings(trace.time, trace["v(slew)"], level, "fall"), slew_rise) is not None:
        raise WaveformError(f"{trace.source}: slew falls during the slow burst")
    return (done, oe_fall), (oe_rise, trace.time[-1])


def answered_edges(trace, window, name):
    """(din time, sense, pad time at VDDIO/2, next din time) for the last data periods of one burst."""
    start, stop = window
    level = logic_level(trace)
    din_edges = sorted((time, edge) for edge in ("rise", "fall")
                       for time in crossings(trace.time, trace["v(din)"], level, edge) if start < time < stop)
    answered = []
    for index, (time, edge) in enumerate(din_edges):
        following = din_edges[index + 1][0] if index + 1 < len(din_edges) else stop
        pad_level = 0.5 * value_at(trace.time, trace["v(vddio)"], time)
        pad = [cross for cross in crossings(trace.time, trace["v(pad)"], pad_level, edge) if time < cross < following]
        if pad:
            answered.append((time, edge, pad[0], following))
    if len(answered) < 2 * DATA_PERIODS + 1:
        raise WaveformError(f"{trace.source}: the pad answered {len(answered)} data edges of the {name} burst, "
                            f"too few for {DATA_PERIODS} periods")
    return answered[-(2 * DATA_PERIODS + 1):]


def burst_timing(trace, last):
    """Worse delay, duty cycle furthest from 50% and smaller swing over the answered edges."""
    delays = [pad - din for din, _, pad, _ in last[:-1]]

    duties = []
    for index in range(len(last) - 2):
        (_, edge, first, _), (_, _, middle, _), (_, _, following, _) = last[index:index + 3]
        if edge == "rise":
            duties.append(100 * (middle - first) / (following - first))

    swings = []
    for (_, edge, _, _), (next_time, _, _, _) in zip(last, last[1:]):
        pad = value_at(trace.time, trace["v(pad)"], next_time)
        supply = value_at(trace.time, trace["v(vddio)"], next_time)
        swings.append(100 * (pad if edge == "rise" else supply - pad) / supply)

    return max(delays) * 1e9, max(duties, key=lambda duty: abs(duty - 50)), min(swings)


def first_crossing(trace, name, level, edge, start, stop):
    found = [time for time in crossings(trace.time, trace[name], level, edge) if start < time < stop]
    if not found:
        raise WaveformError(f"{trace.source}: {name} never crosses {level:.3g} V ({edge}) "
                            f"between {start:.4g} and {stop:.4g} s")
    return found[0]


def edge_times(trace, last):
    """Mean 20-80% time of the pad for each sense, in ns."""
    times = {"rise": [], "fall": []}
    for din, edge, _, following in last[:-1]:
        supply = value_at(trace.time, trace["v(vddio)"], din)
        low, high = EDGE_LOW * supply, EDGE_HIGH * supply
        if edge == "rise":
            start = first_crossing(trace, "v(pad)", low, "rise", din, following)
            end = first_crossing(trace, "v(pad)", high, "rise", start, following)
        else:
            start = first_crossing(trace, "v(pad)", high, "fall", din, following)
            end = first_crossing(trace, "v(pad)", low, "fall", start, following)
        times[edge].append(end - start)
    return {edge: 1e9 * sum(values) / len(values) for edge, values in times.items()}


def gate_gaps(trace, last):
    """Time from the turning-off half's base gate within GATE_MARGIN of its off rail to the other
    half's base gate leaving its own off rail by GATE_MARGIN, for each edge, in ns."""
    gaps = []
    for din, edge, _, following in last[:-1]:
        supply = value_at(trace.time, trace["v(vddio)"], din)
        if edge == "rise":
            off = first_crossing(trace, GATE_PD, GATE_MARGIN, "fall", din, following)
            on = first_crossing(trace, GATE_PU, supply - GATE_MARGIN, "fall", din, following)
        else:
            off = first_crossing(trace, GATE_PU, supply - GATE_MARGIN, "rise", din, following)
            on = first_crossing(trace, GATE_PD, GATE_MARGIN, "rise", din, following)
        gaps.append((on - off) * 1e9)
    return gaps


def gate_excursion(trace, start):
    """Largest excursion of any leg gate above VDDIO or below VSSD from start to the end of the run, in V; 0 if none."""
    vddio, vssd = trace["v(vddio)"], trace["v(vssd)"]
    worst = 0.0
    for name in LEG_GATES:
        gate = trace[name]
        for index, time in enumerate(trace.time):
            if time >= start:
                worst = max(worst, gate[index] - vddio[index], vssd[index] - gate[index])
    return worst


def data_path(trace):
    """Timing of the fast burst, then of the slow burst, the base gates' gap and the leg gates' excursion over both."""
    done = done_time(trace)
    if done is None:
        return {}
    fast_window, slow_window = burst_windows(trace, done)
    fast = answered_edges(trace, fast_window, "fast")
    slow = answered_edges(trace, slow_window, "slow")

    figures = dict(zip(("delay_ns", "duty_pct", "swing_pct"), burst_timing(trace, fast)))
    fast_edges = edge_times(trace, fast)
    figures["edge_ns"] = max(fast_edges.values())

    slow_figures = burst_timing(trace, slow)
    figures.update(zip(("slow_delay_ns", "slow_duty_pct", "slow_swing_pct"), slow_figures))
    slow_edges = edge_times(trace, slow)
    figures["slow_edge_ns"] = max(slow_edges.values())
    figures["slow_edge_ratio"] = min(slow_edges[edge] / fast_edges[edge] for edge in ("rise", "fall"))
    figures["overlap_ns"] = min(gate_gaps(trace, fast) + gate_gaps(trace, slow))
    figures["gate_excursion_v"] = gate_excursion(trace, done)
    return figures


def data(folder):
    return data_path(read(folder / "data.txt"))


def idle_current(trace):
    """Mean VDDIO supply current with the pad static low after done, then high, in uA; the worse of the two."""
    done = done_time(trace)
    if done is None:
        return {}
    rise = first_after(crossings(trace.time, trace["v(din)"], logic_level(trace), "rise"), done)
    if rise is None:
        raise WaveformError(f"{trace.source}: din never rises after done")
    low_start, high_start = done + IDLE_START, rise + IDLE_START
    if low_start + IDLE_LENGTH > rise:
        raise WaveformError(f"{trace.source}: din rises before the low window ends")
    currents = [-mean(trace.time, trace["i(vvddio)"], start, start + IDLE_LENGTH) * 1e6
                for start in (low_start, high_start)]
    return {"iddio_low_ua": currents[0], "iddio_high_ua": currents[1], "iddio_ua": max(currents)}


def idle(folder):
    return idle_current(read(folder / "idle.txt"))


def untrimmed(folder):
    trace = read(folder / "untrimmed.txt")
    level = 0.5 * max(trace["v(vddio)"])
    up = crossings(trace.time, trace["v(xpredriver.up)"], level, "rise")
    down = crossings(trace.time, trace["v(xpredriver.dnb)"], level, "fall")
    if not up or not down:
        raise WaveformError(f"{trace.source}: the pre-driver inputs never switched")
    return {"r_pu_ohm": pull_up_ohm(trace, up[0]), "r_pd_ohm": pull_down_ohm(trace, down[0])}


def zq_fault(folder):
    figures = {}
    for case, result in zip(("open", "short"), calibrations(read(folder / "zq_fault.txt"), 2)):
        if result:
            figures[f"cal_err_{case}"] = result["cal_err"]
            figures[f"done_cycles_{case}"] = result["done_cycles"]
    return figures


BENCHES = {"cal": cal, "ripple": ripple, "data": data, "idle": idle, "untrimmed": untrimmed, "zq_fault": zq_fault}


def main(argv):
    return bench_main(argv, "zqpad.bench", BENCHES, empty="done never rose, so no figure is printed")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
