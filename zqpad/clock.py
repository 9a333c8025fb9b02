"""Missing-clock monitor figures."""

import sys

from .waveform import WaveformError, bench_main, crossings, mean, read, value_at

# Timeline of tb/blocks/clock_monitor.sp
DISABLED_LOW = (2.5e-6, 3.0e-6)
DISABLED_HIGH = (5.5e-6, 6.0e-6)
RUNNING = (6.1e-6, 21.05e-6)
STOPPED_LOW = (21.0e-6, 29.1e-6)
RESTART = (29.1e-6, 31.1e-6)
STOPPED_HIGH = (31.1e-6, 39.1e-6)

# A pulse is counted from a fifth of VDD, well below the bridge's threshold at half of it
PULSE_SHARE = 0.2


def level_of(trace, name):
    """The highest value of a supply, which sets the logic levels read on it."""
    level = max(trace[name])
    if level <= 0:
        raise WaveformError(f"{trace.source}: {name} never rises")
    return level


def pulses(time, values, level):
    """Spans in which values lie above level; a span open at either end starts or stops with the run."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    starts = ([time[0]] if values[0] >= level else []) + rises
    stops = falls + ([time[-1]] if values[-1] >= level else [])
    if len(starts) != len(stops):
        raise WaveformError(f"{len(starts)} rises and {len(stops)} falls through {level:.3g} V do not pair")
    return list(zip(starts, stops))


def timeout(trace, window, vdd, stopped):
    """Time from the last clock edge before lost rises inside the window to that rise, and the ramp at the trip."""
    logic = vdd / 2
    rises = [time for time in crossings(trace.time, trace["v(lost)"], logic, "rise") if window[0] <= time <= window[1]]
    if not rises:
        return None
    lost_at = rises[0]
    edges = sorted([(time, "rise") for time in crossings(trace.time, trace["v(clk)"], logic, "rise")] +
                   [(time, "fall") for time in crossings(trace.time, trace["v(clk)"], logic, "fall")])
    before = [(time, edge) for time, edge in edges if time < lost_at]
    if not before:
        raise WaveformError(f"{trace.source}: no clock edge before lost rises at {lost_at * 1e6:.4g} us")
    last, edge = before[-1]
    if edge != ("fall" if stopped == "low" else "rise"):
        raise WaveformError(f"{trace.source}: the clock stopped with a {edge}, not stopped {stopped}")
    ramp = "v(xdut.ramp_low)" if stopped == "low" else "v(xdut.ramp_high)"
    return lost_at - last, value_at(trace.time, trace[ramp], lost_at)


def peak_in(trace, names, window):
    inside = [trace[name][index] for name in names
              for index, time in enumerate(trace.time) if window[0] <= time <= window[1]]
    if not inside:
        raise WaveformError(f"{trace.source}: no sample between {window[0]:.4g} and {window[1]:.4g} s")
    return max(inside)


def clock_monitor(folder):
    trace = read(folder / "clock_monitor.txt")
    vdd = level_of(trace, "v(vdd_dut)")
    logic = vdd / 2
    print(f"reading the clock monitor run with VDD at {vdd:.3g} V", file=sys.stderr)

    # Sort the lost pulses by when they start
    enable = trace["v(enable)"]
    lost_pulses = pulses(trace.time, trace["v(lost)"], PULSE_SHARE * vdd)
    disabled = [start for start, _ in lost_pulses if value_at(trace.time, enable, start) < logic]
    running = [start for start, _ in lost_pulses
               if RUNNING[0] <= start <= RUNNING[1] or RESTART[0] + 100e-9 <= start <= RESTART[1]]
    figures = {"running_trips": len(running), "disabled_trips": len(disabled)}

    # Take the supply current while disabled, the worse of the stopped levels
    print("measuring the disabled current and the ramp peaks while the clock runs", file=sys.stderr)
    figures["idd_disabled_na"] = max(-mean(trace.time, trace["i(vvdd_dut)"], *window) * 1e9
                                     for window in (DISABLED_LOW, DISABLED_HIGH))
    figures["running_peak_v"] = peak_in(trace, ("v(xdut.ramp_low)", "v(xdut.ramp_high)"), RUNNING)

    # Time both stops
    print("timing lost after the clock stops low and high", file=sys.stderr)
    trips = []
    for stopped, window in (("low", STOPPED_LOW), ("high", STOPPED_HIGH)):
        found = timeout(trace, window, vdd, stopped)
        if found is None:
            print(f"zqpad: lost never rises with the clock stopped {stopped}, so timeout_{stopped}_us "
                  "is not printed", file=sys.stderr)
            continue
        figures[f"timeout_{stopped}_us"] = found[0] * 1e6
        trips.append(found[1])
    if trips:
        figures["trip_v"] = min(trips)
        figures["trip_over_peak"] = figures["trip_v"] / figures["running_peak_v"]

    # Time lost falling after the restart and after enable falls
    restart_edges = [time for time in crossings(trace.time, trace["v(clk)"], logic, "rise")
                     if RESTART[0] <= time <= RESTART[1]]
    if not restart_edges:
        raise WaveformError(f"{trace.source}: the clock does not restart")
    restart_falls = [time for time in crossings(trace.time, trace["v(lost)"], logic, "fall")
                     if restart_edges[0] <= time <= RESTART[1]]
    if restart_falls:
        figures["restart_ns"] = (restart_falls[0] - restart_edges[0]) * 1e9
    else:
        print("zqpad: lost does not fall when the clock restarts, so restart_ns is not printed", file=sys.stderr)

    drops = [time for time in crossings(trace.time, enable, logic, "fall") if time > STOPPED_HIGH[0]]
    if not drops:
        raise WaveformError(f"{trace.source}: enable never falls after the clock stops high")
    if value_at(trace.time, trace["v(lost)"], drops[0]) < logic:
        print("zqpad: lost is low when enable falls, so release_ns is not printed", file=sys.stderr)
    else:
        falls = [time for time in crossings(trace.time, trace["v(lost)"], logic, "fall") if time > drops[0]]
        if falls:
            figures["release_ns"] = (falls[0] - drops[0]) * 1e9
        else:
            print("zqpad: lost stays high after enable falls, so release_ns is not printed", file=sys.stderr)
    return figures


# A stop is a gap of at least ten clock periods between rising edges
STOP_GAP = 1e-6
# Replicas and divider count as off below this VDDIO current
OFF_CURRENT = 10e-6
STOPPED_AVERAGE = 1e-6
OFF_WINDOW = 50e-9
RUNNING_AVERAGE = 40e-9
CODE_READ_DELAY = 20e-9


def stop_gap(edges):
    """The last rising edge before the one long gap in the clock, and the first after it."""
    gaps = [(later - earlier, earlier, later) for earlier, later in zip(edges, edges[1:]) if later - earlier >= STOP_GAP]
    if len(gaps) != 1:
        raise WaveformError(f"the clock has {len(gaps)} gaps of {STOP_GAP * 1e6:g} us or more, not one")
    return gaps[0][1], gaps[0][2]


def clock_stop(folder):
    trace = read(folder / "clock_stop.txt")
    vdd = level_of(trace, "v(vdd)")
    logic = vdd / 2
    rises = crossings(trace.time, trace["v(clk)"], logic, "rise")
    falls = crossings(trace.time, trace["v(clk)"], logic, "fall")
    last_rise, restart = stop_gap(rises)
    # A clock stopped low falls once more right after its last rising edge
    last_edge = max([last_rise] + [time for time in falls if last_rise < time < last_rise + STOP_GAP / 2])
    print(f"clock stopped at {last_edge * 1e6:.4g} us and restarted at {restart * 1e6:.4g} us", file=sys.stderr)

    # Take the VDDIO current before, during and at the end of the stop
    # The current is averaged with its sign over each window, because the trapezoidal
    # integration rings on the supply current from step to step once the circuit is quiet.
    current = trace["i(vvddio)"]
    running = abs(mean(trace.time, current, last_edge - RUNNING_AVERAGE, last_edge))
    if running < OFF_CURRENT:
        raise WaveformError(f"{trace.source}: {running * 1e6:.3g} uA from VDDIO when the clock stops, "
                            "so the stop is not in a powered phase")
    figures = {"running_iddio_ma": running * 1e3}
    count = int((restart - last_edge) / OFF_WINDOW)
    starts = [last_edge + index * OFF_WINDOW for index in range(count)]
    above = [start for start in starts if abs(mean(trace.time, current, start, start + OFF_WINDOW)) >= OFF_CURRENT]
    if not starts or (above and above[-1] == starts[-1]):
        print("zqpad: the VDDIO current stays on through the stop, so off_us is not printed", file=sys.stderr)
    else:
        off_at = above[-1] + OFF_WINDOW if above else last_edge
        figures["off_us"] = (off_at - last_edge) * 1e6
    figures["stopped_iddio_ua"] = abs(mean(trace.time, current, restart - STOPPED_AVERAGE, restart)) * 1e6
    figures["done_in_stop"] = int(any(value > logic for time, value in zip(trace.time, trace["v(done)"])
                                      if last_edge <= time < restart))

    # Read the calibration after the restart
    dones = [time for time in crossings(trace.time, trace["v(done)"], logic, "rise") if time > restart]
    if not dones:
        print("zqpad: done never rose after the restart, so no restart figure is printed", file=sys.stderr)
        return figures
    when = dones[0] + CODE_READ_DELAY
    if when > trace.time[-1]:
        raise WaveformError(f"{trace.source}: the run ends before the codes can be read after done")
    bits = {name: int(value_at(trace.time, trace[f"v({name})"], when) > logic)
            for name in [f"code_{half}{bit}" for half in ("pu", "pd") for bit in range(5)] + ["cal_err"]}
    figures["restart_done_cycles"] = sum(restart <= edge <= dones[0] for edge in rises)
    figures["restart_code_pu"] = sum(bits[f"code_pu{bit}"] << bit for bit in range(5))
    figures["restart_code_pd"] = sum(bits[f"code_pd{bit}"] << bit for bit in range(5))
    figures["restart_cal_err"] = bits["cal_err"]
    return figures


BENCHES = {"monitor": clock_monitor, "stop": clock_stop}


def main(argv):
    return bench_main(argv, "zqpad.clock", BENCHES)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
