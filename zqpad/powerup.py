"""Power-up figures."""

import bisect
import math
import subprocess
import sys
from pathlib import Path

from .waveform import WaveformError, bench_main, crossings, mean, read


def value_at(time, values, when):
    """The value at one time, interpolated between samples, found by bisection."""
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"{when:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    index = max(1, bisect.bisect_left(time, when))
    span = time[index] - time[index - 1]
    share = 0.0 if span == 0 else (when - time[index - 1]) / span
    return values[index - 1] + share * (values[index] - values[index - 1])

# Timeline of tb/blocks/por.sp
HOLD = (110e-6, 120e-6)
DIP = (124.9e-6, 128e-6)
STROBE = (129.9e-6, 134e-6)
RAMP_UP = (2e-6, 102e-6)
RAMP_DOWN = (135e-6, 235e-6)
TRIP_SHARE = 0.1
FORCE_CHECKS = (0.9, 1.0, 1.1)
FORCE_BELOW_TRIP = 0.02
FLIP_WAIT = 0.95e-6

# Timeline of tb/powerup.sp
VDDIO_SETTLED = (15e-6, 20e-6)
HIZ_GATE_SHARE = 0.15
VDD_LOST_LEVEL = 1.0
NOVDD_LEVEL = 0.1
PAD_MEAN_WIDTH = 100e-9
PAD_AC_COLUMNS = ["frequency", "pad_cap", "pad_conductance"]
PAD_AC_VDDIO_COLUMNS = ["frequency", "pad_cap_vddio"]
LEGS_OFF_CONDUCTANCE = 1e-6
SWITCH_SHARE = 0.25
STEP_BEFORE = 50e-9
STEP_AFTER = 300e-9


def supply_level(trace, name):
    """The highest value of a supply, which sets the logic levels read on it."""
    level = max(trace[name])
    if level <= 0:
        raise WaveformError(f"{trace.source}: {name} never rises")
    return level


def crossing_in(trace, name, level, edge, window):
    """The only crossing of a level inside a window; one or none is an error."""
    found = [time for time in crossings(trace.time, trace[name], level, edge) if window[0] <= time <= window[1]]
    if len(found) != 1:
        raise WaveformError(f"{trace.source}: {name} crosses {level:.3g} V {edge} {len(found)} times "
                            f"between {window[0] * 1e6:.4g} and {window[1] * 1e6:.4g} us, not once")
    return found[0]


def peak_in(trace, name, window):
    inside = [value for time, value in zip(trace.time, trace[name]) if window[0] <= time <= window[1]]
    if not inside:
        raise WaveformError(f"{trace.source}: no sample of {name} between {window[0]:.4g} and {window[1]:.4g} s")
    return max(inside)


def thresholds(trace, vddio):
    """VDD at which off falls on the rising ramp and rises on the falling ramp."""
    rise = crossing_in(trace, "v(off)", vddio / 2, "fall", RAMP_UP)
    fall = crossing_in(trace, "v(off)", vddio / 2, "rise", RAMP_DOWN)
    return value_at(trace.time, trace["v(vdd_det)"], rise), value_at(trace.time, trace["v(vdd_det)"], fall)


def force_errors(trace, vddio, vth_rise):
    """Forced shifter outputs that are not in the off state on the rising ramp below the trip."""
    levels = [level for level in FORCE_CHECKS if level < vth_rise - FORCE_BELOW_TRIP]
    levels.append(vth_rise - FORCE_BELOW_TRIP)
    errors = 0
    for level in levels:
        when = crossing_in(trace, "v(vdd_det)", level, "rise", RAMP_UP)
        for low, high in (("v(fs)", "v(fsb)"), ("v(fd)", "v(fdb)")):
            errors += value_at(trace.time, trace[low], when) > vddio / 2
            errors += value_at(trace.time, trace[high], when) < vddio / 2
    return errors


def shifter_min(trace, vddio):
    """VDD at the first input edge from which both free shifters follow every edge."""
    edges = sorted(crossings(trace.time, trace["v(in)"], 0.25, "rise") +
                   crossings(trace.time, trace["v(in)"], 0.25, "fall"))
    edges = [edge for edge in edges if edge + FLIP_WAIT <= trace.time[-1]]
    if len(edges) < 2:
        raise WaveformError(f"{trace.source}: the shifter input toggles {len(edges)} times")

    follows = []
    for edge in edges:
        when = edge + FLIP_WAIT
        high = value_at(trace.time, trace["v(in)"], when) > value_at(trace.time, trace["v(vdd_ls)"], when) / 2
        outputs = [value_at(trace.time, trace[name], when) > vddio / 2 for name in ("v(s)", "v(d)")]
        complements = [value_at(trace.time, trace[name], when) > vddio / 2 for name in ("v(sb)", "v(db)")]
        follows.append(all(out == high for out in outputs) and all(outb != high for outb in complements))

    if not follows[-1]:
        raise WaveformError(f"{trace.source}: a shifter misses the last input edge, so no headroom is found")
    first = len(follows)
    while first > 0 and follows[first - 1]:
        first -= 1
    return value_at(trace.time, trace["v(vdd_ls)"], edges[first])


def por(folder):
    trace = read(folder / "por.txt")
    vddio = supply_level(trace, "v(vddio)")
    print(f"finding the trip points with VDDIO at {vddio:.3g} V", file=sys.stderr)
    vth_rise, vth_fall = thresholds(trace, vddio)
    trip = TRIP_SHARE * vddio
    print("checking the dip, the strobe dips and the held shifters", file=sys.stderr)
    figures = {
        "vth_rise_v": vth_rise,
        "vth_fall_v": vth_fall,
        "dip_trips": int(peak_in(trace, "v(off)", DIP) > trip),
        "strobe_trips": int(peak_in(trace, "v(off)", STROBE) > trip),
        "iddio_ua": -mean(trace.time, trace["i(vvddio_por)"], *HOLD) * 1e6,
        "force_errors": force_errors(trace, vddio, vth_rise),
    }
    print("finding the lowest VDD at which the shifters flip", file=sys.stderr)
    figures["shifter_min_v"] = shifter_min(trace, vddio)
    figures["vth_margin_v"] = min(vth_rise, vth_fall) - figures["shifter_min_v"]
    return figures


def integral_of(time, values):
    """A function of time giving the trapezoidal integral of values from the first sample."""
    integral = [0.0]
    for index in range(1, len(time)):
        integral.append(integral[-1] + (time[index] - time[index - 1]) * (values[index] + values[index - 1]) / 2)

    def area(when):
        index = max(1, bisect.bisect_left(time, when))
        step = time[index] - time[index - 1]
        share = 0.0 if step == 0 else (when - time[index - 1]) / step
        middle = values[index - 1] + share * (values[index] - values[index - 1])
        return integral[index - 1] + (when - time[index - 1]) * (values[index - 1] + middle) / 2

    return area


def largest_change(time, charge, width, window):
    """The largest absolute change of charge(t) over any span of the given width inside the window, over the width."""
    starts = [when for when in time if window[0] <= when <= window[1] - width]
    if not starts:
        raise WaveformError(f"window {window[0]:.4g} to {window[1]:.4g} s is shorter than {width:.3g} s")
    return max(abs(charge(start + width) - charge(start)) / width for start in starts)


def largest_mean(time, values, width, window):
    """The largest absolute mean over any span of the given width inside the window."""
    return largest_change(time, integral_of(time, values), width, window)


def largest_conduction(time, current, voltage, capacitance, width, window, coupled=()):
    """The largest absolute mean of current less capacitance times the slope of voltage, over spans of the given width.

    Over a span the capacitor's share is C (V(end) - V(start)), so no derivative of the waveform is taken. Each
    (capacitance, voltage) pair in coupled is a capacitance whose far end moves, and its current is given back."""
    area = integral_of(time, current)

    def charge(when):
        moved = sum(far_capacitance * value_at(time, far, when) for far_capacitance, far in coupled)
        return area(when) - capacitance * value_at(time, voltage, when) + moved

    return largest_change(time, charge, width, window)


def ac_row(path, columns):
    """The one numeric row of an AC result written by wrdata, under the expected header."""
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 2 or lines[0] != columns or len(lines[1]) != len(columns):
        raise WaveformError(f"{path} holds no single row of {', '.join(columns)}")
    try:
        return [float(word) for word in lines[1]]
    except ValueError:
        raise WaveformError(f"{path} line 2 is not numeric") from None


def pad_capacitance(folder):
    """Pad capacitance and conductance from the AC run with the legs held off."""
    path = Path(folder) / "powerup_ac.txt"
    frequency, capacitance, conductance = ac_row(path, PAD_AC_COLUMNS)
    if not all(map(math.isfinite, (frequency, capacitance, conductance))):
        raise WaveformError(f"{path} holds a value that is not finite")
    if frequency <= 0:
        raise WaveformError(f"{path}: the AC run is at {frequency:.4g} Hz")
    if capacitance <= 0:
        raise WaveformError(f"{path}: pad capacitance {capacitance:.4g} F is not positive")

    # Refuse a capacitance taken with a leg on
    if abs(conductance) > LEGS_OFF_CONDUCTANCE:
        raise WaveformError(f"{path}: pad conductance {conductance:.4g} S at the AC operating point, so a leg is on")
    return capacitance


def vddio_capacitance(folder, total):
    """The part of the pad capacitance that follows VDDIO, from the second AC run."""
    path = Path(folder) / "powerup_ac_vddio.txt"
    frequency, capacitance = ac_row(path, PAD_AC_VDDIO_COLUMNS)
    if not all(map(math.isfinite, (frequency, capacitance))) or frequency <= 0:
        raise WaveformError(f"{path} holds no finite capacitance at a positive frequency")
    if not 0 <= capacitance < total:
        raise WaveformError(f"{path}: {capacitance:.4g} F to VDDIO lies outside 0 to the pad's {total:.4g} F")
    return capacitance


def run_pad_ac(folder):
    """Run the bench's own deck again for its AC branch, in a process of its own."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise WaveformError(f"{deck} is missing, so the pad capacitance cannot be measured")
    for name in ("powerup_ac.txt", "powerup_ac_vddio.txt"):
        (Path(folder) / name).unlink(missing_ok=True)
    print(f"measuring the pad capacitance with ngspice -b -D pad_ac {deck.name}", file=sys.stderr)
    with open(Path(folder) / "powerup_ac.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "-D", "pad_ac", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise WaveformError(f"the AC run of {deck} exited with {status}, see powerup_ac.log")


def switch_step(trace, vddio, release, end):
    """Largest pad excursion around the first rise of the replica midpoint after the reset release, or None."""
    rises = [time for time in crossings(trace.time, trace["v(xdut.mid)"], SWITCH_SHARE * vddio, "rise")
             if release < time <= end]
    if not rises:
        return None
    start = rises[0] - STEP_BEFORE
    base = value_at(trace.time, trace["v(pad)"], start)
    inside = [abs(value - base) for time, value in zip(trace.time, trace["v(pad)"])
              if start <= time <= rises[0] + STEP_AFTER]
    return max(inside)


def first_time(trace, condition, start, stop=None):
    """The first sample time in [start, stop] at which condition(index) holds, or None."""
    for index, time in enumerate(trace.time):
        if time < start:
            continue
        if stop is not None and time > stop:
            break
        if condition(index):
            return time
    return None


def powerup(folder):
    trace = read(folder / "powerup.txt")
    vddio = supply_level(trace, "v(vddio)")
    vdd = supply_level(trace, "v(vdd)")
    logic = vdd / 2
    print(f"reading the power-up run with VDDIO at {vddio:.3g} V and VDD at {vdd:.3g} V", file=sys.stderr)

    # Find the events of the run
    vdd_up = crossings(trace.time, trace["v(vdd)"], logic, "rise")
    releases = crossings(trace.time, trace["v(rst_n)"], logic, "rise")
    dones = crossings(trace.time, trace["v(done)"], logic, "rise")
    vdd_down = crossings(trace.time, trace["v(vdd)"], VDD_LOST_LEVEL, "fall")
    if len(releases) != 1:
        raise WaveformError(f"{trace.source}: rst_n was released {len(releases)} times, not once")
    if not vdd_up or not vdd_down:
        raise WaveformError(f"{trace.source}: VDD does not rise and fall through the run")
    release = releases[0]
    done = next((time for time in dones if time > release), None)
    loss = next((time for time in vdd_down if time > release), None)
    if loss is None:
        raise WaveformError(f"{trace.source}: VDD is never lost after the reset release")

    # Take VDDIO current with VDD absent
    if peak_in(trace, "v(vdd)", VDDIO_SETTLED) > NOVDD_LEVEL:
        raise WaveformError(f"{trace.source}: VDD is not absent while VDDIO settles")
    print("measuring VDDIO current with VDD absent and the pad current before done", file=sys.stderr)
    figures = {"iddio_novdd_ua": -mean(trace.time, trace["i(vvddio)"], *VDDIO_SETTLED) * 1e6}

    # Take the pad current before done, and through the second power-up
    removed = next((time for time in crossings(trace.time, trace["v(vddio)"], vddio / 2, "fall") if time > loss), None)
    if removed is None:
        raise WaveformError(f"{trace.source}: VDDIO is never removed after VDD is lost")
    end = done if done is not None else loss
    spans = ((trace.time[0], end), (removed, trace.time[-1]))
    pad = [abs(value) for time, value in zip(trace.time, trace["i(vpad_sense)"]) if time <= end or time >= removed]
    figures["pad_leak_ua"] = max(pad) * 1e6
    figures["pad_leak_mean_ua"] = max(largest_mean(trace.time, trace["i(vpad_sense)"], PAD_MEAN_WIDTH, window)
                                      for window in spans) * 1e6

    # Take what the legs conduct over the same spans
    capacitance = pad_capacitance(folder)
    print(f"removing the pad capacitance of {capacitance * 1e12:.4g} pF from the pad current", file=sys.stderr)
    into_pad = [-value for value in trace["i(vpad_sense)"]]
    figures["pad_cap_pf"] = capacitance * 1e12
    figures["conduction_ua"] = max(largest_conduction(trace.time, into_pad, trace["v(pad)"], capacitance,
                                                      PAD_MEAN_WIDTH, window) for window in spans) * 1e6

    # Give back the current of the capacitance that follows VDDIO
    # That part moves at twice the pad's rate on a VDDIO ramp and the other way, so C dV/dt of the pad alone
    # overstates the displacement current by twice its share.
    follows = vddio_capacitance(folder, capacitance)
    figures["pad_cap_vddio_pf"] = follows * 1e12
    figures["conduction_split_ua"] = max(largest_conduction(trace.time, into_pad, trace["v(pad)"], capacitance,
                                                            PAD_MEAN_WIDTH, window, ((follows, trace["v(vddio)"]),))
                                         for window in spans) * 1e6

    # Take the coupled step at the replica switch-over
    step = switch_step(trace, vddio, release, end)
    if step is None:
        print("zqpad: the replica midpoint never rises before done, so switch_step_mv is not printed", file=sys.stderr)
    else:
        figures["switch_step_mv"] = step * 1e3

    if done is not None:
        edges = crossings(trace.time, trace["v(clk)"], logic, "rise")
        figures["done_cycles"] = sum(release < edge <= done for edge in edges)
    else:
        print("zqpad: done never rose, so done_cycles is not printed", file=sys.stderr)

    # Find the pad at high impedance after VDD is lost
    print("timing the pad release after VDD is lost", file=sys.stderr)
    pull_up = [name for name in trace.columns if name.startswith("v(xdut.gp")]
    pull_down = [name for name in trace.columns if name.startswith("v(xdut.gn")]
    if not pull_up or not pull_down:
        raise WaveformError(f"{trace.source}: the main leg gates are not saved")
    margin = HIZ_GATE_SHARE * vddio
    supply = trace["v(vddio)"]

    def released(index):
        return (all(trace[name][index] > supply[index] - margin for name in pull_up) and
                all(trace[name][index] < margin for name in pull_down))

    still_driven = [time for index, time in enumerate(trace.time) if release <= time <= loss and not released(index)]
    if not still_driven:
        raise WaveformError(f"{trace.source}: the pad is never driven before VDD is lost")
    released_at = first_time(trace, released, still_driven[-1], removed)
    if released_at is None:
        raise WaveformError(f"{trace.source}: the pad is still driven when VDDIO is removed")
    figures["hiz_ns"] = max(0.0, released_at - loss) * 1e9
    figures["vdd_at_release_v"] = value_at(trace.time, trace["v(vdd)"], released_at)
    return figures


def powerup_bench(folder):
    run_pad_ac(folder)
    return powerup(folder)


BENCHES = {"por": por, "powerup": powerup_bench}


def main(argv):
    return bench_main(argv, "zqpad.powerup", BENCHES)


# Timeline of tb/blocks/por_ramp.sp
VDDIO_RAMPS = ((0.0, 10e-6), (40e-6, 240e-6))
RAMP_FLOOR = 0.25

# Check the held shifters from 1.2 V of VDDIO up
# Below about 1 V at ss and -40 C no shifter device conducts on a 10 us ramp, so the shifters' own capacitors set their outputs.
HELD_FLOOR = 1.2


def held_pairs(trace):
    """The shifter outputs saved by the ramp deck, each with its complement."""
    pairs = [("v(data)", "v(datab)")] if "v(data)" in trace else []
    pairs += [(name, name[:-1] + "b)") for name in trace.columns if name.endswith("_h)")]
    missing = [name for pair in pairs for name in pair if name not in trace]
    if missing:
        raise WaveformError(f"{trace.source} has no complement {missing[0]}")
    return pairs


def por_ramp(folder):
    trace = read(folder / "por_ramp.txt")
    vddio = trace["v(vddio)"]
    if peak_in(trace, "v(vdd)", (trace.time[0], trace.time[-1])) > NOVDD_LEVEL:
        raise WaveformError(f"{trace.source}: VDD is not absent through the run")
    pairs = held_pairs(trace)
    if not pairs:
        raise WaveformError(f"{trace.source}: no shifter output is saved")
    print(f"following off and {len(pairs)} held shifters through {len(VDDIO_RAMPS)} VDDIO ramps", file=sys.stderr)

    # Find the lowest off against VDDIO on every rising ramp
    lowest = None
    wrong = set()
    last_wrong = 0.0
    for start, stop in VDDIO_RAMPS:
        inside = [index for index, time in enumerate(trace.time)
                  if start <= time <= stop and vddio[index] >= RAMP_FLOOR]
        if not inside or peak_in(trace, "v(vddio)", (start, stop)) < 2 * HELD_FLOOR:
            raise WaveformError(f"{trace.source}: VDDIO does not ramp between {start * 1e6:.4g} and {stop * 1e6:.4g} us")
        for index in inside:
            share = trace["v(off)"][index] / vddio[index]
            if lowest is None or share < lowest[0]:
                lowest = (share, vddio[index])

            # Count held outputs out of their off state
            for out, outb in pairs:
                if trace[out][index] > vddio[index] / 2 or trace[outb][index] < vddio[index] / 2:
                    last_wrong = max(last_wrong, vddio[index])
                    if vddio[index] >= HELD_FLOOR:
                        wrong.add(out)

    return {
        "off_min_share": lowest[0],
        "off_min_vddio_v": lowest[1],
        "held_errors": len(wrong),
        "held_wrong_vddio_v": last_wrong,
    }


BENCHES["por_ramp"] = por_ramp


if __name__ == "__main__":
    sys.exit(main(sys.argv))
