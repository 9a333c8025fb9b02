"""Block simulations of the model"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from zqpad import bench as driver_bench
from zqpad import comparator as comparator_figures
from zqpad.waveform import WaveformError, read, value_at

from .equations import BASE_LSB, TEMPERATURES, TOP_CODE

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
REPLICA_SUB_LEGS = BASE_LSB + TOP_CODE
MAIN_SUB_LEGS = 4 * REPLICA_SUB_LEGS
PERIOD = 100e-9
SEARCH_STROBES = 14
SEARCH_SPAN = 8e-3
SEARCH_CAPACITANCE = 1e-12
SEARCH_PULSE = 1e-9
SEARCH_PULSE_EDGE = 0.1e-9
SEARCH_PULSE_DELAY = 1e-9
SEARCH_WINDOW_DELAY = 2e-9
SUPPLY_STEP = -0.1
BOUNCE = 0.05
BIAS_STEP = 0.3
STANDARD_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__and2_2")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(Exception):
    """A block simulation that failed, or output that holds no answer."""


class Corner:
    def __init__(self, name, vdd, vddio, temp, header, netlist):
        self.name, self.vdd, self.vddio, self.temp = name, vdd, vddio, temp
        self.header, self.netlist = header, netlist

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ["SIGNOFF_VDDIO"]), float(os.environ["SIGNOFF_TEMP"]),
                       os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set; run through signoff") from None
        except ValueError as garbled:
            raise SimulationError(f"a corner variable is not a number: {garbled}") from None


def simulate(folder, name, text, files=None):
    """Write a deck and its side files into its own folder, run ngspice there and return the log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for file_name, content in (files or {}).items():
        (folder / file_name).write_text(content)
    (folder / f"{name}.sp").write_text(text)
    print(f"model: running {name} in {folder}", file=sys.stderr, flush=True)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise SimulationError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return log


def tagged(log, tag, keys):
    """Every line 'tag key=value ...' of a log, as dictionaries holding exactly the keys asked for."""
    records = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        record = {}
        for word in words[1:]:
            key, _, value = word.partition("=")
            if not re.fullmatch(NUMBER, value):
                raise SimulationError(f"{tag}: '{word}' is not a number in line '{line.strip()}'")
            record[key] = float(value)
        if set(record) != set(keys):
            raise SimulationError(f"{tag}: line '{line.strip()}' does not hold exactly {', '.join(keys)}")
        if not all(math.isfinite(value) for value in record.values()):
            raise SimulationError(f"{tag}: line '{line.strip()}' holds a value that is not finite")
        records.append(record)
    if not records:
        raise SimulationError(f"the log holds no '{tag}' line")
    return records


# ---------------------------------------------------------------- legs

LEGS_DECK = """* Extracted legs at VDDIO/2 over temperature
.include {header}
.include {netlist}

* Supplies
vvddio vddio 0 {vddio}
vvssd vssd 0 0
vvssa vssa 0 0

* Pad and replica nodes held at VDDIO/2
vpad pad 0 {half}
vzq zq 0 {half}
vmid mid 0 {half}

* Every pull-up and pull-down gate, main and replicas, through 1 kohm
vgp gp_drive 0 0
vgn gn_drive 0 0
rgp gp_drive gp 1k
rgn gn_drive gn 1k
rclamp clamp 0 1k
xlegs pad zq mid gp gp gp gp gp gp gn gn gn gn gn gn
+ gp gp gp gp gp gp gp gp gp gp gp gp
+ gn gn gn gn gn gn clamp vddio vssd vssa legs

* One sub-leg of each kind for the switch share
vsingle_p single_p 0 {half}
vsingle_n single_n 0 {half}
xsingle_p gp single_p vddio vssa leg_p
xsingle_n gn single_n vssa leg_n

.control
set num_threads=1
foreach temperature {temperatures}
  option temp=$temperature

  * Pull-up half on
  alter vgp dc=0
  alter vgn dc=0
  op
  let main = i(vpad)
  let rpu1 = i(vzq)
  let rpu2 = i(vmid)
  let single = i(vsingle_p)
  let switch = {vddio} - v(xsingle_p.sw)
  echo "legs_pu temp=$temperature main=$&main rpu1=$&rpu1 rpu2=$&rpu2 single=$&single switch=$&switch"

  * Pull-down half on
  alter vgp dc={vddio}
  alter vgn dc={vddio}
  op
  let main = -i(vpad)
  let rpd = -i(vmid)
  let single = -i(vsingle_n)
  let switch = v(xsingle_n.sw)
  echo "legs_pd temp=$temperature main=$&main rpd=$&rpd single=$&single switch=$&switch"
end

* Replica rows at the corner temperature over the voltage across them
option temp={temp}
{bias_points}
.endc

.end
"""


LEGS_BIAS = """
* {across:.9g} V across each replica row
alter vgp dc=0
alter vgn dc=0
alter vzq dc={zq:.9g}
op
let rpu1 = i(vzq)
echo "legs_bias_pu across={across:.9g} rpu1=$&rpu1"
alter vgp dc={vddio:.9g}
alter vgn dc={vddio:.9g}
alter vmid dc={mid:.9g}
op
let rpd = -i(vmid)
echo "legs_bias_pd across={across:.9g} rpd=$&rpd"
alter vzq dc={half:.9g}
alter vmid dc={half:.9g}"""


def bias_voltages(vddio):
    """Voltages across a replica row for the fit of its conductance: VDDIO/2 and a step either side."""
    return [vddio / 2 - BIAS_STEP, vddio / 2, vddio / 2 + BIAS_STEP]


def legs_deck(corner, temperatures=TEMPERATURES):
    listed = " ".join(f"{temperature:g}" for temperature in temperatures)
    points = "".join(LEGS_BIAS.format(across=across, zq=corner.vddio - across, mid=across, vddio=corner.vddio,
                                      half=corner.vddio / 2) for across in bias_voltages(corner.vddio))
    return LEGS_DECK.format(header=corner.header, netlist=corner.netlist, vddio=corner.vddio,
                            half=corner.vddio / 2, temperatures=listed, temp=f"{corner.temp:g}", bias_points=points)


def parse_legs(log, vddio, temperatures=TEMPERATURES):
    """Sub-leg conductance, main against replica error and switch share of each half at each temperature."""
    half = vddio / 2
    pull_up = {record["temp"]: record for record in
               tagged(log, "legs_pu", ("temp", "main", "rpu1", "rpu2", "single", "switch"))}
    pull_down = {record["temp"]: record for record in
                 tagged(log, "legs_pd", ("temp", "main", "rpd", "single", "switch"))}
    fit = {"g_pu": {}, "g_pd": {}, "e_ratio_pu": {}, "e_ratio_pd": {}, "share_pu": {}, "share_pd": {},
           "e_rpu2": {}, "r_main_pu": {}, "r_main_pd": {}}
    for temperature in temperatures:
        if temperature not in pull_up or temperature not in pull_down:
            raise SimulationError(f"legs: no operating point at {temperature:g} C")
        up, down = pull_up[temperature], pull_down[temperature]
        currents = [up["main"], up["rpu1"], up["rpu2"], up["single"], down["main"], down["rpd"], down["single"]]
        if any(current <= 0 for current in currents):
            raise SimulationError(f"legs: a current at {temperature:g} C is not positive")
        for share in (up["switch"], down["switch"]):
            if not 0 < share < half:
                raise SimulationError(f"legs: a switch drop of {share:g} V at {temperature:g} C is outside 0 to {half:g} V")
        g_pu = up["rpu1"] / half / REPLICA_SUB_LEGS
        g_pd = down["rpd"] / half / REPLICA_SUB_LEGS
        fit["g_pu"][temperature] = g_pu
        fit["g_pd"][temperature] = g_pd
        fit["e_ratio_pu"][temperature] = up["main"] / (4 * up["rpu1"]) - 1
        fit["e_ratio_pd"][temperature] = down["main"] / (4 * down["rpd"]) - 1
        fit["e_rpu2"][temperature] = up["rpu2"] / up["rpu1"] - 1
        fit["share_pu"][temperature] = up["switch"] / half
        fit["share_pd"][temperature] = down["switch"] / half
        fit["r_main_pu"][temperature] = half / up["main"]
        fit["r_main_pd"][temperature] = half / down["main"]
    return fit


def parse_bias(log, vddio):
    """Terms in the voltage across a sub-leg and in its square, relative to its conductance at VDDIO/2, each half."""
    expected = bias_voltages(vddio)
    terms = {}
    for half, current in (("pu", "rpu1"), ("pd", "rpd")):
        records = tagged(log, f"legs_bias_{half}", ("across", current))
        found = {}
        for record in records:
            matches = [across for across in expected if abs(record["across"] - across) < 1e-6]
            if len(matches) != 1 or matches[0] in found:
                raise SimulationError(f"legs: an unexpected or repeated point at {record['across']:g} V across {half}")
            if not record[current] > 0:
                raise SimulationError(f"legs: no {half} current with {record['across']:g} V across the row")
            found[matches[0]] = record[current] / matches[0]
        if len(found) != len(expected):
            raise SimulationError(f"legs: {len(found)} of {len(expected)} bias points for {half}")
        low, centre, high = (found[across] / found[expected[1]] for across in expected)
        terms[half] = ((high - low) / (2 * BIAS_STEP), (high + low - 2 * centre) / (2 * BIAS_STEP ** 2))
    return terms


# ---------------------------------------------------------------- divider

DIVIDER_DECK = """* Divider taps
.include {header}
.include {netlist}

vvddio vddio 0 {vddio}
ven en 0 {vddio}
venb enb 0 0
xdivider en enb tap_hi tap_lo vddio 0 divider

.control
set num_threads=1
op
let high = v(tap_hi) / v(vddio)
let low = v(tap_lo) / v(vddio)
let current = -i(vvddio)
echo "divider high=$&high low=$&low current=$&current"
.endc

.end
"""


def divider_deck(corner):
    return DIVIDER_DECK.format(header=corner.header, netlist=corner.netlist, vddio=corner.vddio)


def parse_divider(log):
    records = tagged(log, "divider", ("high", "low", "current"))
    if len(records) != 1:
        raise SimulationError(f"divider: {len(records)} results, not one")
    record = records[0]
    if not 0 < record["low"] < record["high"] < 1:
        raise SimulationError(f"divider: taps {record['low']:g} and {record['high']:g} are not ordered inside the string")
    if record["current"] <= 0:
        raise SimulationError("divider: the string draws no current")
    return {"k_hi": record["high"], "k_lo": record["low"], "divider_current": record["current"]}


# ---------------------------------------------------------------- comparator thresholds

COMPARATOR_DECK = """* Comparator thresholds, quiet, with a VDD step at the strobe and under the testbench square
.include {header}
.include {netlist}
.include standard_cells.spice

* Supplies
* VDD steps at the strobe for 10 ns in the stepped searches. In the square searches VDD and
* VSSD follow the 50 MHz square of the cal and ripple testbenches, which falls at every strobe.
vvddio vddio 0 {vddio}
vsquare square 0 pulse(0 1 150n 0.5n 0.5n 9.5n {period})
vripple ripple 0 pulse(0 1 150n 0.5n 0.5n 9.5n 20n)
vgate gate 0 pwl(0 0 {step_a} 0 {step_a_on} 1 {square_a} 1 {square_a_on} 0 {step_b} 0 {step_b_on} 1
+ {square_b} 1 {square_b_on} 0)
vgate_square gate_square 0 pwl(0 0 {square_a} 0 {square_a_on} 1 {end_a} 1 {end_a_on} 0 {square_b} 0
+ {square_b_on} 1 {end_b} 1 {end_b_on} 0)
bvdd vdd 0 v={vdd} + {dv}*(v(square)*v(gate) + v(ripple)*v(gate_square))
bvssd vssd 0 v={bounce}*v(ripple)*v(gate_square)

* Clock through 50 ohm into the strobe buffer
vclk clk_source 0 pulse(0 {vdd} {period} 0.5n 0.5n {high} {period})
rclk clk_source clk 50
xbuf_clk clk vssd vssd vdd vdd strobe sky130_fd_sc_hd__buf_2

* Enables one nanosecond after a rising clock edge, through 50 ohm and kit buffers
ven_bias en_bias_source 0 pwl(0 0 {on} 0 {on_edge} {vdd})
ven_a en_a_source 0 pwl(0 0 {on} 0 {on_edge} {vdd} {switch} {vdd} {switch_edge} 0)
ven_b en_b_source 0 pwl(0 0 {switch} 0 {switch_edge} {vdd})
ren_bias en_bias_source en_bias_in 50
ren_a en_a_source en_a_in 50
ren_b en_b_source en_b_in 50
xbuf_en_bias en_bias_in vssd vssd vdd vdd en_bias sky130_fd_sc_hd__buf_2
xbuf_en_a en_a_in vssd vssd vdd vdd en_a sky130_fd_sc_hd__buf_2
xbuf_en_b en_b_in vssd vssd vdd vdd en_b sky130_fd_sc_hd__buf_2

* Divider enable pair at VDDIO levels through 1 kohm
ven_div_h en_div_h_source 0 pwl(0 0 {on} 0 {on_edge} {vddio})
ven_div_hb en_div_hb_source 0 pwl(0 {vddio} {on} {vddio} {on_edge} 0)
ren_div_h en_div_h_source en_div_h 1k
ren_div_hb en_div_hb_source en_div_hb 1k

* Bisection about each tap
* Each integrator is stepped by a charge pulse after every strobe of its search, towards the
* threshold and by half its last step, so the trial input converges on the threshold.
{searches}

* Replica nodes at their taps through their Thevenin resistance, plus the trial of the active search
vzq_tap zq_tap 0 pwl(0 0 {on} 0 {on_edge} {zq_tap} {end_a} {zq_tap} {end_a_on} 0)
bzq zq_source 0 v=v(zq_tap) + {zq_trial}
rzq zq_source zq {r_zq}
xwire_zq zq 0 wireload length=394 vias=43
vmid_tap mid_tap 0 pwl(0 0 {switch} 0 {switch_edge} {mid_tap})
bmid mid_source 0 v=v(mid_tap) + {mid_trial}
rmid mid_source mid {r_mid}
xwire_mid mid 0 wireload length=587 vias=86

* Search marks
vmark mark 0 pwl(0 0 {ramp_a} 0 {ramp_a_on} 1 {end_a} 1 {end_a_on} 0 {ramp_b} 0 {ramp_b_on} 1 {end_b} 1 {end_b_on} 0)
rmark mark 0 1meg

* Divider, bias, preamplifier and latch
xdivider en_div_h en_div_hb tap_hi tap_lo vddio 0 divider
xbias en_bias nbias vdd 0 bias
xpreamp zq tap_hi mid tap_lo outp outn en_a en_b nbias vdd 0 preamp
xwire_outp outp 0 wireload length=50 vias=2
xwire_outn outn 0 wireload length=50 vias=2
xlatch outp outn strobe decision decisionb vdd 0 latch
xbuf_cmp decision vssd vssd vdd vdd cmp sky130_fd_sc_hd__buf_2

.save v(strobe) v(cmp) v(zq) v(tap_hi) v(mid) v(tap_lo) v(en_a) v(en_b) v(mark)

* Tighten the truncation-error test for the latch, as in the comparator bench.
.option trtol=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n {stop}
wrdata thresholds.txt v(strobe) v(cmp) v(zq) v(tap_hi) v(mid) v(tap_lo) v(en_a) v(en_b) v(mark)
.endc

.end
"""

SUPPLIES = ("quiet", "stepped", "square")

SEARCH = """vweight_{name} weight_{name} 0 pwl(0 0 {pulses})
bstep_{name} 0 trial_{name} i=v(weight_{name})*(1 - 2*v(cmp)/v(vdd))
ctrial_{name} trial_{name} 0 {capacitance}
rtrial_{name} trial_{name} 0 1e12
vwindow_{name} window_{name} 0 pwl(0 0 {start} 0 {start_on} 1 {end} 1 {end_on} 0)"""


def comparator_plan():
    """Start and end of each search in seconds: pair A quiet, stepped and squared, then pair B."""
    search = SEARCH_STROBES * PERIOD
    ramp_a = 4 * PERIOD
    step_a = ramp_a + search
    square_a = step_a + search
    end_a = square_a + search
    switch = end_a + PERIOD
    ramp_b = switch + 3 * PERIOD
    step_b = ramp_b + search
    square_b = step_b + search
    end_b = square_b + search
    return {"ramp_a": ramp_a, "step_a": step_a, "square_a": square_a, "end_a": end_a, "switch": switch,
            "ramp_b": ramp_b, "step_b": step_b, "square_b": square_b, "end_b": end_b}


def search_windows(plan):
    """Start and end of each search, by pair and supply."""
    return {("a", "quiet"): (plan["ramp_a"], plan["step_a"]), ("a", "stepped"): (plan["step_a"], plan["square_a"]),
            ("a", "square"): (plan["square_a"], plan["end_a"]),
            ("b", "quiet"): (plan["ramp_b"], plan["step_b"]), ("b", "stepped"): (plan["step_b"], plan["square_b"]),
            ("b", "square"): (plan["square_b"], plan["end_b"])}


def search_steps(span=SEARCH_SPAN, strobes=SEARCH_STROBES):
    """Trial steps after each strobe but the last: half the span, then half the step before."""
    return [span / 2 ** (index + 1) for index in range(strobes - 1)]


def search_resolution(span=SEARCH_SPAN, strobes=SEARCH_STROBES):
    """Width of the last bracket about the threshold."""
    return 2 * search_steps(span, strobes)[-1]


def search_sources(name, first_edge, edge):
    """Integrator, charge pulses and window of one bisection whose first strobe follows the given rising edge."""
    current = SEARCH_CAPACITANCE / (SEARCH_PULSE - SEARCH_PULSE_EDGE)
    pulses = []
    for index, step in enumerate(search_steps()):
        begin = first_edge + (index + 1) * PERIOD + SEARCH_PULSE_DELAY
        for time, value in ((begin, 0), (begin + SEARCH_PULSE_EDGE, current * step),
                            (begin + SEARCH_PULSE - SEARCH_PULSE_EDGE, current * step), (begin + SEARCH_PULSE, 0)):
            pulses.append(f"{time:.9g} {value:.9g}")
    start = first_edge + SEARCH_WINDOW_DELAY
    end = start + SEARCH_STROBES * PERIOD
    return SEARCH.format(name=name, pulses=" ".join(pulses), capacitance=SEARCH_CAPACITANCE,
                         start=f"{start:.9g}", start_on=f"{start + edge:.9g}",
                         end=f"{end:.9g}", end_on=f"{end + edge:.9g}")


def comparator_deck(corner, k_hi, k_lo, r_zq, r_mid):
    plan = comparator_plan()
    offset = 2e-9
    edge = 0.5e-9
    times = {name: value + offset for name, value in plan.items()}
    times.update({f"{name}_on": value + edge for name, value in times.items()})
    searches = {f"{pair}_{kind}": start for (pair, kind), (start, _) in search_windows(plan).items()}
    values = {
        "header": corner.header, "netlist": corner.netlist, "vdd": corner.vdd, "vddio": corner.vddio,
        "dv": SUPPLY_STEP, "bounce": BOUNCE, "period": PERIOD, "high": PERIOD / 2 - 0.5e-9,
        "on": PERIOD + 1e-9, "on_edge": PERIOD + 1.5e-9,
        "switch_edge": times["switch"] + edge,
        "zq_tap": k_hi * corner.vddio, "mid_tap": k_lo * corner.vddio,
        "r_zq": r_zq, "r_mid": r_mid, "stop": plan["end_b"] + 1.5 * PERIOD,
        "searches": "\n".join(search_sources(name, start, edge) for name, start in searches.items()),
        "zq_trial": " + ".join(f"v(trial_a_{kind})*v(window_a_{kind})" for kind in SUPPLIES),
        "mid_trial": " + ".join(f"v(trial_b_{kind})*v(window_b_{kind})" for kind in SUPPLIES),
    }
    values.update(times)
    return COMPARATOR_DECK.format(**{key: f"{value:.9g}" if isinstance(value, float) else value
                                     for key, value in values.items()})


def parse_thresholds(path):
    """Threshold of each pair, quiet, its shift per volt of VDD step, and its shift under the testbench square.

    The square also moves the taps before the strobe, so its threshold is read against each tap's
    value in the quiet search, as the model's equations hold the taps at k VDDIO.
    """
    windows = search_windows(comparator_plan())
    taps = {"a": "v(tap_hi)", "b": "v(tap_lo)"}
    try:
        trace = read(path)
        records = comparator_figures.decisions(trace)
        found, tap_values = {}, {}
        for (pair, kind), (start, end) in windows.items():
            chosen = [record for record in records if record["pair"] == pair
                      and record["mark"] == comparator_figures.SEARCH and start < record["time"] < end]
            if len(chosen) != SEARCH_STROBES:
                raise WaveformError(f"pair {pair.upper()} {kind}: {len(chosen)} strobes, not {SEARCH_STROBES}")
            tap_values[pair, kind] = [value_at(trace.time, trace[taps[pair]], record["time"] - comparator_figures.LEAD)
                                      for record in chosen]
            points = [(record["input"], record["decision"]) for record in chosen]
            if kind == "square":
                quiet_tap = sum(tap_values[pair, "quiet"]) / SEARCH_STROBES
                points = [(value + tap - quiet_tap, decision)
                          for (value, decision), tap in zip(points, tap_values[pair, kind])]
            try:
                found[pair, kind] = comparator_figures.threshold(points)
            except WaveformError as problem:
                raise WaveformError(f"pair {pair.upper()} {kind}: {problem}") from None
    except WaveformError as problem:
        raise SimulationError(f"thresholds: {problem}") from None

    def tap_shift(pair):
        return (sum(tap_values[pair, "square"]) - sum(tap_values[pair, "quiet"])) / SEARCH_STROBES

    return {
        "v_os_a": found["a", "quiet"], "v_os_b": found["b", "quiet"],
        "a_a": (found["a", "stepped"] - found["a", "quiet"]) / SUPPLY_STEP,
        "a_b": (found["b", "stepped"] - found["b", "quiet"]) / SUPPLY_STEP,
        "ripple_a": found["a", "square"] - found["a", "quiet"],
        "ripple_b": found["b", "square"] - found["b", "quiet"],
        "ripple_tap_hi": tap_shift("a"), "ripple_tap_lo": tap_shift("b"),
    }


# ---------------------------------------------------------------- noise

NOISE_DECK = """* Preamplifier input noise with the real taps and the replica source resistance
.include {header}
.include {netlist}

* Supplies and static enables, latch held in reset
vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
ven_div_h en_div_h 0 {vddio}
ven_div_hb en_div_hb 0 0
ven_bias en_bias 0 {vdd}
ven_a en_a 0 {vdd}
ven_b en_b 0 0
vstrobe strobe 0 {vdd}

* Replica nodes at their taps through the replica resistance
* The switch share is noiseless here, because the kit gives a fully-on g5v0d10v5 switch
* negative noise. Its 4kT Ron is added afterwards as an estimate.
vzq zq_source 0 dc {zq} ac 1
rzq_ballast zq_source zq_switch {zq_ballast}
rzq_switch zq_switch zq {zq_switch} noisy=0
vmid mid_source 0 dc {mid} ac 1
rmid_ballast mid_source mid_switch {mid_ballast}
rmid_switch mid_switch mid {mid_switch} noisy=0

* Divider, bias, preamplifier and latch
xdivider en_div_h en_div_hb tap_hi tap_lo vddio 0 divider
xbias en_bias nbias vdd 0 bias
xpreamp zq tap_hi mid tap_lo outp outn en_a en_b nbias vdd 0 preamp
xlatch outp outn strobe decision decisionb vdd 0 latch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Pair A against the upper tap
noise v(outp,outn) vzq dec 20 1k 10g
setplot noise1
wrdata noise_a.txt onoise_spectrum inoise_spectrum

* Pair B against the lower tap
alter ven_a dc=0
alter ven_b dc={vdd}
alter vzq dc=0
noise v(outp,outn) vmid dec 20 1k 10g
setplot noise3
wrdata noise_b.txt onoise_spectrum inoise_spectrum
.endc

.end
"""


def source_split(resistance, switch_share):
    """Ballast and switch parts of a source resistance."""
    if not resistance > 0 or not 0 <= switch_share < 1:
        raise SimulationError(f"noise: source {resistance:g} ohm with switch share {switch_share:g} is not physical")
    return resistance * (1 - switch_share), resistance * switch_share


def noise_deck(corner, k_hi, k_lo, zq_split, mid_split):
    return NOISE_DECK.format(header=corner.header, netlist=corner.netlist, vdd=corner.vdd, vddio=corner.vddio,
                             zq=k_hi * corner.vddio, mid=k_lo * corner.vddio,
                             zq_ballast=zq_split[0], zq_switch=zq_split[1],
                             mid_ballast=mid_split[0], mid_switch=mid_split[1])


def read_spectrum(path):
    """Frequency, output and input noise density from a wrdata table of the noise plot."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"noise: {path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3 or lines[0] != ["frequency", "onoise_spectrum", "inoise_spectrum"]:
        raise SimulationError(f"noise: {path} has no frequency, onoise_spectrum, inoise_spectrum table")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"noise: {path} line {number} is not numeric") from None
        if len(row) != 3:
            raise SimulationError(f"noise: {path} line {number} has {len(row)} values, not 3")
        if not all(math.isfinite(value) for value in row):
            raise SimulationError(f"noise: {path} line {number} holds a nan or infinite figure")
        if row[1] < 0 or row[2] <= 0:
            raise SimulationError(f"noise: {path} line {number} holds a negative noise density")
        rows.append(row)
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise SimulationError(f"noise: {path} frequencies do not rise")
    return rows


def integrate(frequency, values):
    return sum((f2 - f1) * (v1 + v2) / 2 for f1, f2, v1, v2 in zip(frequency, frequency[1:], values, values[1:]))


def input_noise(rows, switch_density):
    """Input-referred rms noise: the simulated part, and the switches' 4kT Ron over the same bandwidth.

    switch_density is the switches' noise power density at the replica node, in V^2/Hz.
    """
    frequency = [row[0] for row in rows]
    gain = [row[1] / row[2] for row in rows]
    if not gain[0] > 0:
        raise SimulationError("noise: the preamplifier has no gain at the lowest frequency")
    output_power = integrate(frequency, [row[1] ** 2 for row in rows])
    bandwidth = integrate(frequency, [(value / gain[0]) ** 2 for value in gain])
    simulated = output_power / gain[0] ** 2
    estimate = switch_density * bandwidth
    total = math.sqrt(simulated + estimate)
    if not math.isfinite(total) or total <= 0:
        raise SimulationError(f"noise: the input noise {total!r} is not a positive figure")
    return {"simulated": math.sqrt(simulated), "switch_estimate": math.sqrt(estimate),
            "total": total, "bandwidth": bandwidth, "gain": gain[0]}


def thermal(temperature):
    return 4 * BOLTZMANN * (temperature + 273.15)


# ---------------------------------------------------------------- transistor calibration

CAL_CONTROL = """
* Quiet supplies, reset released between clock edges
.param square_start=1
vgate_rise gate_rise 0 0
vgate_fall gate_fall 0 0
vrst rst_source 0 pwl(0 0 175n 0 175.5n {vdd})

* Pad free, output disabled
cpad pad 0 10p
voe oe_source 0 0
roe oe_source oe 50
vdin din_source 0 0
rdin din_source din 50

* Comparator inputs and replica codes for the model's margins
.save v(vdd) v(clk) v(rst_n) v(done) v(cal_err)
+ v(code_pu4) v(code_pu3) v(code_pu2) v(code_pu1) v(code_pu0)
+ v(code_pd4) v(code_pd3) v(code_pd2) v(code_pd1) v(code_pd0)
+ v(zq) v(xdut.mid) v(xdut.tap_hi) v(xdut.tap_lo)
+ v(xdut.rpu4) v(xdut.rpu3) v(xdut.rpu2) v(xdut.rpu1) v(xdut.rpu0)
+ v(xdut.rpd4) v(xdut.rpd3) v(xdut.rpd2) v(xdut.rpd1) v(xdut.rpd0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1960n 0 5n
wrdata cal.txt v(vdd) v(clk) v(rst_n) v(done) v(cal_err)
+ v(code_pu4) v(code_pu3) v(code_pu2) v(code_pu1) v(code_pu0)
+ v(code_pd4) v(code_pd3) v(code_pd2) v(code_pd1) v(code_pd0)
+ v(zq) v(xdut.mid) v(xdut.tap_hi) v(xdut.tap_lo)
+ v(xdut.rpu4) v(xdut.rpu3) v(xdut.rpu2) v(xdut.rpu1) v(xdut.rpu0)
+ v(xdut.rpd4) v(xdut.rpd3) v(xdut.rpd2) v(xdut.rpd1) v(xdut.rpd0)
.endc

.end
"""


def standard_cells(names=STANDARD_CELLS):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise SimulationError(f"the kit's standard-cell netlist {library} is missing")
    text = library.read_text()
    blocks = []
    for name in names:
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
        if not found:
            raise SimulationError(f"{name} is not in {library}")
        blocks.append(found.group(0))
    return "\n\n".join(blocks) + "\n"


def cal_deck(corner, folder):
    """A quiet calibration on tb/harness.spice, with the kit's cells and the compiled search logic beside it."""
    logic = ROOT / "build" / "rtl" / "zq_search.vvp"
    if not logic.is_file():
        raise SimulationError(f"{logic} is missing; run make rtl")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(logic, folder / "zq_search.vvp")
    (folder / "standard_cells.spice").write_text(standard_cells())

    # Inline the driver and the harness, whose legs come from the netlist of this run
    driver = (ROOT / "ip" / "zq_driver.spice").read_text().replace("$ROOT/build/rtl/zq_search.vvp", "./zq_search.vvp")
    if "./zq_search.vvp" not in driver:
        raise SimulationError("ip/zq_driver.spice names no $ROOT/build/rtl/zq_search.vvp to replace")
    predriver = (ROOT / "ip" / "predriver.spice").read_text()
    harness = []
    for line in (ROOT / "tb" / "harness.spice").read_text().splitlines()[1:]:
        if line.lower().startswith(".include"):
            continue
        harness.append(line)
    return "\n".join([
        "* Quiet calibration of the whole driver",
        f".include {corner.header}",
        f".include {corner.netlist}",
        ".include standard_cells.spice",
        f".param vdd={corner.vdd} vddio={corner.vddio}",
        predriver,
        driver,
        "\n".join(harness),
        CAL_CONTROL.format(vdd=corner.vdd),
    ])


def parse_cal(path):
    """Codes and done cycles of the quiet calibration, with its waveform for the margins."""
    try:
        trace = read(path)
        result = driver_bench.calibration(trace)
    except WaveformError as problem:
        raise SimulationError(f"calibration: {problem}") from None
    if not result:
        raise SimulationError("calibration: done never rose")
    result["trace"] = trace
    return result
