"""Figures of the recalibration bench."""

import sys

from .bench import (AVERAGE, CODE_READ_DELAY, SETTLE, answered_edges, burst_timing, cycles_between, done_time,
                    first_after, logic_level, pull_down_ohm, pull_up_ohm, read_code)
from .waveform import WaveformError, bench_main, crossings, read, value_at

TARGET_OHM = 50.0
WINDOWS = ("start", "moved", "recal")
HALVES = ("pu", "pd")


def edges(trace, name, edge):
    return crossings(trace.time, trace[f"v({name})"], logic_level(trace), edge)


def impedance_window(trace, oe_rise, name):
    """Pull-up and pull-down impedance of one window: din high when oe rises, then low while oe stays high."""
    level = logic_level(trace)
    oe_fall = first_after(edges(trace, "oe", "fall"), oe_rise)
    if oe_fall is None:
        raise WaveformError(f"{trace.source}: oe never falls after the {name} window")
    if value_at(trace.time, trace["v(din)"], oe_rise) < level:
        raise WaveformError(f"{trace.source}: din is low when oe rises for the {name} window")
    down = first_after(edges(trace, "din", "fall"), oe_rise)
    if down is None or down > oe_fall:
        raise WaveformError(f"{trace.source}: din never falls within the {name} window")
    if down - oe_rise < SETTLE + AVERAGE or oe_fall - down < SETTLE + AVERAGE:
        raise WaveformError(f"{trace.source}: a half of the {name} window is shorter than "
                            f"{(SETTLE + AVERAGE) * 1e9:.0f} ns")
    return {"pu": pull_up_ohm(trace, oe_rise), "pd": pull_down_ohm(trace, down),
            "vddio": value_at(trace.time, trace["v(vddio)"], oe_rise + SETTLE)}


def worse_half(window):
    """The half farther from 50 ohm."""
    return max(HALVES, key=lambda half: abs(window[half] - TARGET_OHM))


def search(trace, request, name):
    """busy rising after a request at the recal pin, and busy falling after that."""
    rise = first_after(edges(trace, "busy", "rise"), request)
    if rise is None:
        raise WaveformError(f"{trace.source}: busy never rises after the {name} request")
    fall = first_after(edges(trace, "busy", "fall"), rise)
    if fall is None:
        raise WaveformError(f"{trace.source}: busy never falls after the {name} request")
    return rise, fall


def codes(trace, when):
    return read_code(trace, "code_pu", when), read_code(trace, "code_pd", when)


def changed_bits(before, after):
    return sum(bin(old ^ new).count("1") for old, new in zip(before, after))


def recalibration(trace):
    """Every figure of one recal run; empty where the start-up calibration never finished."""
    done = done_time(trace)
    if done is None:
        return {}
    level = logic_level(trace)
    figures = {}

    # Find both requests and the four oe windows
    requests = [time for time in edges(trace, "recal", "rise") if time > done]
    if len(requests) != 2:
        raise WaveformError(f"{trace.source}: recal rises {len(requests)} times after done, not 2")
    enables = [time for time in edges(trace, "oe", "rise") if time > done]
    if len(enables) != 4:
        raise WaveformError(f"{trace.source}: oe rises {len(enables)} times after done, not 4")

    # Measure the three impedance windows
    windows = {name: impedance_window(trace, oe_rise, name) for name, oe_rise in zip(WINDOWS, enables)}
    for name, window in windows.items():
        figures[f"vddio_{name}_v"] = window["vddio"]
        for half in HALVES:
            figures[f"r_{half}_{name}_ohm"] = window[half]
    after = windows["recal"]
    figures["recal_impedance_ohm"] = after[worse_half(after)]
    moved = windows["moved"]
    figures["recal_drift_pct"] = 100 * (moved[worse_half(moved)] - TARGET_OHM) / TARGET_OHM

    # Count the recalibration's edges, with oe low from before the request to busy falling
    _, busy_fall = search(trace, requests[0], "first")
    if not enables[1] < requests[0] < enables[2] or not busy_fall < enables[2]:
        raise WaveformError(f"{trace.source}: the first search does not lie between the moved and recal windows")
    if value_at(trace.time, trace["v(oe)"], requests[0]) > level:
        raise WaveformError(f"{trace.source}: oe is high when the first request rises")
    figures["recal_cycles"] = cycles_between(trace, requests[0], busy_fall)

    # Read the codes at start-up and after the recalibration
    figures["code_pu_start"], figures["code_pd_start"] = codes(trace, done + CODE_READ_DELAY)
    figures["code_pu_recal"], figures["code_pd_recal"] = codes(trace, busy_fall + CODE_READ_DELAY)

    # Check the request aborted by oe
    abort_rise, abort_fall = search(trace, requests[1], "second")
    abort_oe = enables[3]
    if not abort_rise < abort_oe < abort_fall:
        raise WaveformError(f"{trace.source}: oe does not rise while the second search runs")
    figures["abort_busy_edges"] = cycles_between(trace, abort_oe, abort_fall)
    figures["abort_code_bits"] = changed_bits(codes(trace, requests[1]), codes(trace, trace.time[-1]))
    figures["abort_done_low"] = int(any(value < level for time, value in zip(trace.time, trace["v(done)"])
                                        if time > done))
    figures["recal_abort"] = figures["abort_code_bits"] + figures["abort_done_low"]

    # Check that the burst after the abort swings
    burst = answered_edges(trace, (abort_oe, trace.time[-1]), "abort")
    figures["burst_swing_pct"] = burst_timing(trace, burst)[2]
    return figures


def recal(folder):
    return recalibration(read(folder / "recal.txt"))


BENCHES = {"recal": recal}


def main(argv):
    return bench_main(argv, "zqpad.recal", BENCHES, empty="done never rose, so no figure is printed")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
