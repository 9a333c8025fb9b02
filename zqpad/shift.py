"""Delay of the drawn legs against the schematic legs with their reserved wire loads."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .waveform import WaveformError, crossings, read

ROOT = Path(__file__).resolve().parent.parent
CODES = (16, 31)
VARIANTS = ("schematic", "extracted")
EDGE_INDEX = 1
STOP_NS = 44

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

DECK = """* Pre-driver and {variant} legs into 10 pF at code {code}
.include {header}
.include {netlist}
.include {predriver}
{extra}
* Supplies
vvdd vdd 0 {{vdd}}
vvddio vddio 0 {{vddio}}
vvssd vssd 0 0

* Data at 50 MHz and output enable, through 50 ohm
vdin din_source 0 pulse(0 {{vdd}} 2n 0.5n 0.5n 9.5n 20n)
rdin din_source din 50
voe oe_source 0 {{vdd}}
roe oe_source oe 50

* Pre-driver in fast mode at the code
xls_drive oe drive_h drive_hb vssd vdd vddio vssd ls_static
xls_slew 0 slew_h slew_hb vssd vdd vddio vssd ls_static
xpredriver din vssd drive_h slew_h slew_hb {enables}
+ gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4 vdd vddio vssd predriver

* Feed from the legs to the pad
xfeed_pad pad vssd wireload length=100 vias=2

* Legs, replicas off, into 10 pF
xlegs pad zq mid gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4
+ vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio vddio
+ 0 0 0 0 0 0 vddio vddio vssd 0 {legs}
{inside}rzq zq 0 200
cload pad 0 10p

.save v(din) v(pad)

.control
set wr_singlescale
set wr_vecnames
tran 10p {stop}n
wrdata {name}.txt v(din) v(pad)
.endc

.end
"""


class ShiftError(Exception):
    """A simulation that failed or a waveform that holds no answer."""


def enables(code):
    """The pre-driver's code pins: pull-up bit k at VDDIO and pull-down bit k at VSSD where the code has it."""
    pull_up = " ".join("vddio" if code >> bit & 1 else "vssd" for bit in range(5))
    pull_down = " ".join("vssd" if code >> bit & 1 else "vddio" for bit in range(5))
    return f"{pull_up} {pull_down}"


def schematic_legs(root):
    """The schematic legs renamed, so that they sit beside the extracted block in one netlist."""
    text = "\n".join((root / "ip" / name).read_text() for name in ("leg_p.spice", "leg_n.spice", "legs.spice"))
    text = re.sub(r"\bleg_p\b", "leg_p_schematic", text)
    text = re.sub(r"\bleg_n\b", "leg_n_schematic", text)
    return re.sub(r"\blegs\b", "legs_schematic", text)


def deck(variant, code, header, netlist, root):
    name = f"{variant}_{code}"
    if variant == "schematic":
        extra = f".include legs_schematic.spice\n.include {root / 'ip' / 'legs_wireload.spice'}\n"
        inside = ("xinside pad zq mid gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4 "
                  "vssd 0 legs_wireload\n")
        legs = "legs_schematic"
    else:
        extra, inside, legs = "", "", "legs"
    return name, DECK.format(variant=variant, code=code, header=header, netlist=netlist,
                             predriver=root / "ip" / "predriver.spice", extra=extra,
                             enables=enables(code), legs=legs, inside=inside,
                             stop=STOP_NS, name=name)


def edge_delays(trace):
    """Delay from the second din edge of each sense to the pad crossing VDDIO/2 after it, in ns."""
    din_level = 0.5 * max(trace["v(din)"])
    pad_level = 0.5 * max(trace["v(pad)"])
    delays = {}
    for edge in ("rise", "fall"):
        din_edges = crossings(trace.time, trace["v(din)"], din_level, edge)
        if len(din_edges) <= EDGE_INDEX:
            raise WaveformError(f"{trace.source}: din has fewer than {EDGE_INDEX + 1} {edge} edges")
        start = din_edges[EDGE_INDEX]
        answers = [time for time in crossings(trace.time, trace["v(pad)"], pad_level, edge) if time > start]
        if not answers:
            raise WaveformError(f"{trace.source}: the pad never answers the {edge} edge at {start:.4g} s")
        delays[edge] = (answers[0] - start) * 1e9
    return delays


def delay_shift(results):
    """The largest absolute difference, extracted against schematic, over codes and edges."""
    worst = None
    for code in CODES:
        for edge in ("rise", "fall"):
            try:
                difference = abs(results["extracted", code][edge] - results["schematic", code][edge])
            except KeyError as missing:
                raise ShiftError(f"no {edge} delay for {missing}") from None
            worst = difference if worst is None else max(worst, difference)
    return worst


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    print(f"shift: running {name}", file=sys.stderr)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*Error", run.stdout + run.stderr, re.MULTILINE):
        raise ShiftError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return edge_delays(read(folder / f"{name}.txt"))


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"shift: {missing} is not set; run through signoff", file=sys.stderr)
        return 2

    # Write both legs and the simulator settings
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "legs_schematic.spice").write_text(schematic_legs(ROOT))

    # Simulate each variant at each code
    results = {}
    try:
        for variant in VARIANTS:
            for code in CODES:
                name, text = deck(variant, code, header, netlist, ROOT)
                results[variant, code] = simulate(folder, name, text)
        worst = delay_shift(results)
    except (ShiftError, WaveformError) as problem:
        print(f"shift: {problem}", file=sys.stderr)
        return 1

    # Print figures
    for (variant, code), delays in results.items():
        for edge, value in delays.items():
            print(f"delay_{edge}_{variant}_{code}_ns = {value:.6g}")
    print(f"delay_shift_ns = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
