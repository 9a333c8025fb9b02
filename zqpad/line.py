"""Far end of 50 ohm lines driven by the data path"""

import os
import re
import subprocess
import sys
from pathlib import Path

from model import blocks
from model.bench import fit_comparator, fit_parameters, parameters
from model.equations import search

from .waveform import WaveformError, crossings, read

ROOT = Path(__file__).resolve().parent.parent
MODES = ("fast", "slow")
BAND = (0.3, 0.7)
DELAY_LINE = "1ns"
# Stop just before the din edge at 162 ns, so that the last edge has a whole half period to settle
STOP_NS = 162

# Line lengths in 25 ps sections
LINES = {"0p4ns": 16, "1ns": 40, "2ns": 80}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

DECK = """* Data path into a {delay_ps} ps 50 ohm line with 10 pF at the far end
.include {header}
.include {netlist}
.include {predriver}

* Codes {code_pu}/{code_pd} at {corner} from the model's search, within 1 LSB of a transistor calibration

* One 25 ps section of a 50 ohm line
.subckt line_section near far
lsection near far 1.25n
csection far 0 0.5p
.ends

* Supplies
vvdd vdd 0 {{vdd}}
vvddio vddio 0 {{vddio}}
vvssd vssd 0 0

* Data at 50 MHz through 50 ohm
vdin din_source 0 pulse(0 {{vdd}} 2n 0.5n 0.5n 9.5n 20n)
rdin din_source din 50

* Fast burst, then slew rises while oe is low, then a slow burst
voe oe_source 0 pwl(0 {{vdd}} 70n {{vdd}} 70.5n 0 90n 0 90.5n {{vdd}})
roe oe_source oe 50
vslew slew_source 0 pwl(0 0 78n 0 78.5n {{vdd}})
rslew slew_source slew 50

* Codes at the shifter inputs
{code_shifters}

* Mode shifters and pre-driver
xls_oe oe drive_h drive_hb vssd vdd vddio vssd ls_static
xls_slew slew slew_h slew_hb vssd vdd vddio vssd ls_static
xpredriver din vssd drive_h slew_h slew_hb pu0 pu1 pu2 pu3 pu4 pd0_b pd1_b pd2_b pd3_b pd4_b
+ gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4 vdd vddio vssd predriver

* Legs, replicas off and midpoint clamped
xlegs pad zq mid gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4
+ vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio
+ 0 0 0 0 0 0 vddio vddio vssd 0 legs
rzq zq 0 200
xfeed_pad pad vssd wireload length=100 vias=2

* Line as an LC ladder, 10 pF at the far end
* The ladder stands in for a T element, which stops with "timestep too small" at short delays on this pad.
{ladder}
cfar far 0 10p

.save v(din) v(oe) v(slew) v(pad) v(far) v(vddio)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "line: transient on the {delay_ps} ps line"
tran 10p {stop}n 0 25p
wrdata {name}.txt v(din) v(oe) v(slew) v(pad) v(far) v(vddio)
.endc

.end
"""


class LineError(Exception):
    """A simulation that failed, or a search that ended in cal_err."""


def model_codes(corner, folder):
    """Final codes of the model's search at the corner, with the offsets of its own comparator runs."""
    fit = fit_parameters(corner, folder, workers=1)
    comparator = fit_comparator(corner, folder, fit, workers=1)
    offsets = {"v_os_a": comparator["v_os_a"], "v_os_b": comparator["v_os_b"]}
    result = search(parameters(fit, corner.vddio, corner.temp, offsets))
    if result.cal_err:
        raise LineError(f"the model's search ends in cal_err at codes {result.code_pu}/{result.code_pd}")
    return result.code_pu, result.code_pd


def code_shifters(code_pu, code_pd):
    """Static shifters pinning both codes; the pre-driver takes the pull-down bits inverted."""
    lines = []
    for half, code in (("pu", code_pu), ("pd", code_pd)):
        for bit in range(5):
            level = "vdd" if code >> bit & 1 else "0"
            lines.append(f"xls_{half}{bit} {level} {half}{bit} {half}{bit}_b vssd vdd vddio vssd ls_static")
    return "\n".join(lines)


def ladder(sections):
    nodes = ["pad"] + [f"line{index}" for index in range(1, sections)] + ["far"]
    return "\n".join(f"xsection{index} {near} {far} line_section"
                     for index, (near, far) in enumerate(zip(nodes, nodes[1:]), start=1))


def deck(length, corner, codes, header, netlist):
    code_pu, code_pd = codes
    name = f"line_{length}"
    text = DECK.format(delay_ps=25 * LINES[length], header=header, netlist=netlist, predriver=ROOT / "ip" / "predriver.spice",
                       code_pu=code_pu, code_pd=code_pd, corner=corner,
                       code_shifters=code_shifters(code_pu, code_pd), ladder=ladder(LINES[length]),
                       stop=STOP_NS, name=name)
    return name, text


def turn_back(values, low, high, sense):
    """Largest turn-back inside the band on one edge, which must end beyond the band, in the unit of values.

    The voltage is clipped to the band first, so only the part of a turn-back inside it counts.
    """
    clipped = [min(max(value, low), high) for value in values]
    if not clipped or clipped[-1] != (high if sense == "rise" else low):
        raise WaveformError(f"the far end does not get through the band {low:.4g} to {high:.4g} V "
                            f"on a {sense} edge before the next din edge")
    if sense == "fall":
        clipped = [-value for value in clipped]
    peak = clipped[0]
    largest = 0.0
    for value in clipped:
        peak = max(peak, value)
        largest = max(largest, peak - value)
    return largest


def spans(din_edges, first, last, stop):
    """Sense, start and stop of each din edge from first to last, each running to the next edge or to stop."""
    times = [time for time, _ in din_edges]
    found = []
    for index, (time, sense) in enumerate(din_edges):
        if first <= time <= last:
            following = times[index + 1] if index + 1 < len(times) else stop
            found.append((sense, time, min(following, stop)))
    return found


def overshoot(values, tops, bottom=0.0):
    """Largest excursion above the supply samples in tops or below bottom, 0 if there is none."""
    if not values or len(values) != len(tops):
        raise WaveformError(f"{len(values)} samples against {len(tops)} supply samples")
    return max(0.0, max(value - top for value, top in zip(values, tops)), bottom - min(values))


def edge_delays(time, din, far, din_level, far_level, last_start=None):
    """Delay from each din crossing to the far end's next crossing of the same sense, the worst of each sense."""
    delays = {}
    for sense in ("rise", "fall"):
        starts = [start for start in crossings(time, din, din_level, sense)
                  if last_start is None or start <= last_start]
        answers = crossings(time, far, far_level, sense)
        if not starts:
            raise WaveformError(f"din has no {sense} edge")
        for start in starts:
            later = [answer for answer in answers if answer > start]
            if not later:
                raise WaveformError(f"the far end never answers the din {sense} edge at {start:.4g} s")
            delays[sense] = max(delays.get(sense, 0.0), later[0] - start)
    return delays


def worst(parts):
    """Name and value of the largest part."""
    if not parts:
        raise WaveformError("no parts to take the worst of")
    name = max(parts, key=parts.get)
    return name, parts[name]


def window(trace, names, start, stop):
    """The named vectors between two times."""
    inside = [index for index, t in enumerate(trace.time) if start <= t <= stop]
    if len(inside) < 2:
        raise WaveformError(f"{trace.source} holds no samples from {start:.4g} to {stop:.4g} s")
    return [[trace[name][index] for index in inside] for name in names]


def measure(path, vdd, vddio):
    """Reversal and overshoot of the far end in each mode, and the fast-mode delay, in V and s.

    A mode with an edge that does not get through the band before the next din edge has reversal None,
    and its edges are listed under unfinished_MODE.
    """
    trace = read(path)
    din_edges = sorted([(time, sense) for sense in ("rise", "fall")
                        for time in crossings(trace.time, trace["v(din)"], vdd / 2, sense)])
    slew_rises = crossings(trace.time, trace["v(slew)"], vdd / 2, "rise")
    oe_falls = crossings(trace.time, trace["v(oe)"], vdd / 2, "fall")
    oe_rises = crossings(trace.time, trace["v(oe)"], vdd / 2, "rise")
    if not din_edges:
        raise WaveformError(f"{trace.source}: din never crosses VDD/2")
    if not len(slew_rises) == len(oe_falls) == len(oe_rises) == 1:
        raise WaveformError(f"{trace.source}: slew rises {len(slew_rises)} times, oe falls {len(oe_falls)} and "
                            f"rises {len(oe_rises)} times, not once each")

    # Split at the slew change, after the first din edge, and drive only the din edges that oe lets through
    end = trace.time[-1]
    windows = {"fast": (din_edges[0][0], slew_rises[0], din_edges[0][0], oe_falls[0]),
               "slow": (slew_rises[0], end, oe_rises[0], end)}
    low, high = (share * vddio for share in BAND)
    figures = {}
    for mode, (start, stop, first, last) in windows.items():
        time, din, far, supply = window(trace, ("time", "v(din)", "v(far)", "v(vddio)"), start, stop)
        reversals, unfinished = [0.0], []
        for sense, edge_start, edge_stop in spans(din_edges, first, last, stop):
            edge = [value for t, value in zip(time, far) if edge_start <= t <= edge_stop]
            try:
                reversals.append(turn_back(edge, low, high, sense))
            except WaveformError as problem:
                unfinished.append(f"{trace.source}, {mode} mode, din edge at {edge_start:.4g} s: {problem}")
        if len(reversals) + len(unfinished) == 1:
            raise WaveformError(f"{trace.source}: no din edge reaches the pad in {mode} mode")

        # An edge still inside the band at the next din edge has no turn-back to report, so the mode gets none
        figures[f"reversal_{mode}"] = None if unfinished else max(reversals)
        figures[f"unfinished_{mode}"] = unfinished
        figures[f"overshoot_{mode}"] = overshoot(far, supply)
        if mode == "fast":
            delays = edge_delays(time, din, far, vdd / 2, vddio / 2, last_start=last)
            figures.update({f"delay_{sense}": value for sense, value in delays.items()})
    return figures


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    print(f"line: running {name}", file=sys.stderr, flush=True)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*Error", run.stdout + run.stderr, re.MULTILINE):
        raise LineError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return folder / f"{name}.txt"


def main():
    try:
        corner = blocks.Corner.from_environment()
        folder = Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, blocks.SimulationError) as problem:
        print(f"line: {problem}", file=sys.stderr)
        return 2

    # Take the codes from the model, fitted at this corner
    try:
        codes = model_codes(corner, folder / "model")
    except (LineError, blocks.SimulationError, WaveformError) as problem:
        print(f"line: model: {problem}", file=sys.stderr)
        return 1
    print(f"line: codes {codes[0]}/{codes[1]} at {corner.name} from the model's search, "
          "which agrees with the transistors within 1 LSB", file=sys.stderr, flush=True)

    # Simulate and measure each line, going on past a failed one so that the others are still printed
    (folder / ".spiceinit").write_text(SPICEINIT)
    results, problems = {}, []
    for length in LINES:
        name, text = deck(length, corner.name, codes, corner.header, corner.netlist)
        try:
            results[length] = measure(simulate(folder, name, text), corner.vdd, corner.vddio)
        except (LineError, WaveformError) as problem:
            problems.append(str(problem))

    # Print the parts, then the worst of each
    reversals, overshoots, unfinished = {}, {}, []
    for length, figures in results.items():
        for mode in MODES:
            if figures[f"reversal_{mode}"] is None:
                unfinished += figures[f"unfinished_{mode}"]
            else:
                reversals[f"reversal_{mode}_{length}_v"] = figures[f"reversal_{mode}"]
            overshoots[f"overshoot_{mode}_{length}_v"] = figures[f"overshoot_{mode}"]
        for sense in ("rise", "fall"):
            print(f"delay_{sense}_fast_{length}_ns = {figures[f'delay_{sense}'] * 1e9:.6g}")
    for name, value in {**reversals, **overshoots}.items():
        print(f"{name} = {value:.6g}")
    print(f"line_code_pu = {codes[0]}")
    print(f"line_code_pd = {codes[1]}")
    if problems:
        for problem in problems:
            print(f"line: {problem}", file=sys.stderr)
        return 1
    # Leave line_reversal_v unprinted, so that its row fails, where an edge never got through the band
    if unfinished:
        for problem in unfinished:
            print(f"line: line_reversal_v is not printed: {problem}", file=sys.stderr)
        figures = (("line_overshoot_v", overshoots),)
    else:
        figures = (("line_reversal_v", reversals), ("line_overshoot_v", overshoots))
    for figure, parts in figures:
        name, value = worst(parts)
        print(f"line: {figure} comes from {name}", file=sys.stderr)
        print(f"{figure} = {value:.6g}")
    delay = max(results[DELAY_LINE]["delay_rise"], results[DELAY_LINE]["delay_fall"])
    print(f"line_delay_ns = {delay * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
