# alloy-pad: ZQ-calibrated 3.3 V QSPI output driver on SKY130

alloy-pad is the 3.3 V output driver of a quad-SPI flash port for a SKY130
microcontroller. At start-up it calibrates its pull-up and pull-down halves to
50 ohm against a 200 ohm resistor on the ZQ pin, so the board trace is
source-terminated at every corner, and it then holds its codes while it drives
data. Every analog block is transistors and kit resistors, and the search logic
is synthesisable SystemVerilog that runs in ngspice through d_cosim and Icarus.

The legs are reserved a parasitic budget at schematic level. Every leg gate,
every pre-driver net and the pad net carry an estimated wire capacitance
(`ip/wireload.spice`, instanced in `ip/zq_driver.spice` beside the blocks it
loads, with the routed length and via count of each estimate), and the
pre-driver is sized against that load. The leg arrays with their replicas are
now drawn (`layout/legs.py`, see doc/layout.rst), so every whole-driver
testbench simulates them extracted. Their wiring replaces the reservations
inside the block (`ip/legs_wireload.spice`), and the `shift` testbench compares
the two.

![The drawn legs](doc/legs.png)

```
 predriver:
 din, oe ──► ls_data ─► bbm ─┬─► slew_base ─► base leg_driver ──┬─► main pull-up (VDDIO) ─┐
 (VDD)                       └─► slew_delay ─► 5 leg_driver ───┴─► main pull-down (VSSD) ┴─► PAD
 slew ─► ls_static ─► slew_base, slew_delay, leg_driver
 clk, rst_n ─► zq_search ─► codes ─► ls_static ─► rep_driver
                   ▲                                  │
                   └── latch ◄── preamp A: ZQ / tap_hi ◄── RPU1 ─ ZQ ─ 200 ohm ─ VSSA
                                 preamp B: mid / tap_lo ◄── RPU2 ─ mid ─ RPD ─ VSSA
                                         ▲
                                         └── divider: taps at 0.5045 and 0.4955 of VDDIO
```

## Results

Figures from `signoff run signoff/zq_driver.toml` in the CI run of
2026-12-26 at 02:57 (`.ci/run` on a clean clone of commit 4636cf1 with an
empty HOME), the run that `make test` makes. The drawn legs are simulated
extracted (capacitance only) and every other block from its schematic;
signoff's own row lines call such a run "schematic". The model rows are model
figures with parameters from block simulations of the same run. The typical
corner is beside the worst of the four corners (tt, slow, fast, slow_cold),
and the tt figures of the data path and line rows come from the `signoff sim`
runs of commit cc6810c, whose circuits are those of 4636cf1 and whose worst
figures the CI run repeated exactly. That run ended SIGNOFF OPEN, with 68 of
70 items met. Every row of the specification was met. `powerup_pad` and
`line_reversal` stayed unmet, are recorded as out of reach with their attempts
under `doc/attempts/`, and stand on `signoff/pending`. All 6 planted faults
were caught. `signoff run signoff/legs.toml` ended SIGNOFF PASS. The rows of
the recalibration are under Recalibration below.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| pad swing at 50 MHz into 10 pF | at least 90% | 99.998% | 99.995% (slow) |
| calibrated pull-up impedance | 42.5 to 57.5 ohm | 50.02 ohm | 49.15 ohm (fast) |
| calibrated pull-down impedance | 42.5 to 57.5 ohm | 50.00 ohm | 50.26 ohm (slow), 49.10 ohm (fast) |
| untrimmed impedance at code 16 (reported) | none | 50.02 and 50.00 ohm | 40.33 to 61.04 ohm |
| codes, nominal and 10 mismatch samples at slow and at fast | 4 to 27 | 16 and 16 | 11 to 23 |
| cycles from reset release to `done` | at most 40 | 18 | 18 |
| code shift under ripple and bounce, both polarities | at most 1 LSB | 0 | 0 |
| core-to-pad delay, worse edge (also `delay_budget`, at most 3.0 ns) | at most 4 ns | 2.25 ns | 2.84 ns (slow) |
| duty cycle at 50 MHz | 45 to 55% | 50.65% | 50.91% (slow_cold) |
| extracted against schematic delay (`shift`, slow only) | at most 0.4 ns | | 0.025 ns |
| idle VDDIO current, pad low and high (tt only) | at most 1 uA | 0.027 uA | |
| slow mode: edge over fast-mode edge | at least 2.0 | 2.40 | 2.016 (fast) |
| slow mode: 20-80% edge | at most 4.0 ns | 2.74 ns | 3.46 ns (slow) |
| slow mode: core-to-pad delay | at most 5.0 ns | 3.67 ns | 4.76 ns (slow) |
| slow mode: duty cycle and swing | 45 to 55%; at least 90% | 49.07%; 99.96% | 49.07% (tt); 99.59% (slow) |
| base-gate gap, both modes and edges | at least 0.1 ns | 0.214 ns | 0.134 ns (fast) |
| leg-gate excursion beyond the rails, both modes (`gate_excursion`) | at most 0.2 V | 0.134 V | 0.150 V (fast) |
| far end of 50 ohm lines, slow mode: turn-back in the band (`line_reversal`) | at most 0.05 V | 0.160 V | 0.254 V (slow_cold), none at slow, unmet |
| far end of 50 ohm lines: overshoot; delay on the 1 ns line, fast mode (`line_overshoot`, `line_delay`) | at most 0.3 V; at most 4.5 ns | 0.192 V; 3.19 ns | 0.241 V (fast); 3.77 ns (slow) |
| model codes against one transistor calibration | at most 1 LSB | 0 | 0 |
| model comparator input against the transistors', ten strobes | at most 2 mV | 0.087 mV | 0.346 mV (slow) |
| drift from -40 to 85 C after calibration at 27 C (model, stretch) | at most 12% | 7.36% | 7.54% (slow) |
| divider taps over VDDIO (`model_fit`) | 0.5045 and 0.4955, each within 0.001 | 0.50430 and 0.49530 | 0.50427 to 0.50435, 0.49527 to 0.49536 |
| logic bench failures; unknown outputs after reset | 0; 0 | 0; 0 | |
| routed slack of the search logic, slow and fast with 5% derate | at least 0 | setup 7.494 ns, hold 0.096 ns | |
| routed violations of the search logic | 0 | 0 | |
| `por` thresholds, rising and falling VDD | 1.15 to 1.35 V | | 1.180 to 1.290 V |
| VDDIO current with VDD absent (`powerup`) | at most 1 uA | 0.006 uA | 0.018 uA (slow) |
| pad current before `done` (`powerup`) | at most 1 uA | 1.36 uA | 1.26 to 1.72 uA, unmet |
| pad current less the pad net's C dV/dt, 100 ns windows (`powerup`) | at most 1 uA | 0.703 uA | 0.871 uA (slow_cold) |
| legs off after VDD falls through 1.0 V while driving (`powerup`) | at most 1000 ns | 345 ns | 649 ns (slow) |
| lowest `off` over VDDIO on a VDDIO ramp with VDD absent (`por_ramp`) | at least 0.9 | | 0.931 (fast) |
| missing-clock timeout, clock stopped low and high (`clock_monitor`) | 0.5 to 5 us | | 1.02 us (fast) to 2.50 us |
| clock stopped in the pull-down phase: VDDIO current off after, and at the end of the stop (`clock_stop`, tt and slow_cold) | at most 5 us; at most 1 uA | | 2.55 us (slow_cold); 0.049 uA (tt) |
| after the clock returns: cycles to `done`, codes, `cal_err` | at most 40; 4 to 27; 0 | 18; 16 and 16; 0 | 18; 17 and 17; 0 (slow_cold) |
| comparator offset, 20 samples at slow and at fast | at most 7.5 mV | | 4.79 mV (slow) |
| comparator recovery errors | 0 | 0 | 0 |
| replica ratio error (`legs.toml`, extracted) | at most 1% | | 2.9e-5%, 0.123% in 10 samples |

The power-up rows and the rows without a limit of the specification that are
not met or not built stand in `signoff/pending` with their reasons and best
figures.

## Set-up

```
make sim     # one calibration at the typical corner: codes, impedances, done cycles
make test    # unit tests, signoff run on every configuration in signoff/, open items
make crossings   # outside CI: each block's shortest testbench at the crossings
make histograms  # outside CI: 10,000 mismatch samples of the model at each corner
make datasheet   # outside CI: the datasheet's testbenches and curves
make flow        # the search logic through the OpenROAD flow alone
```

`make sim` runs `signoff sim signoff/zq_driver.toml cal --corner tt --samples 0`,
so the kit's models are loaded exactly as in sign-off. It runs one quiet
calibration with the extracted legs and prints the `cal` figures (both codes,
both impedances, `done` cycles and `cal_err`) with the rows that they judge at
tt. On an 8-core AMD EPYC machine (`nproc` 8), alone, it took 2 min 18 s of
wall time and 136 s of CPU in one session, 4 min 34 s and 275 s in another,
and 2 min 48 s and 169 s in the session of the CI run under Results (see Run
time). `make test` is what CI runs (`.ci/run`, which
installs what it needs first).

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending` |
| ngspice 45 with XSPICE and the Icarus bridge (`ivlng`) | every testbench |
| Icarus Verilog 13 | the search logic, compiled for d_cosim and tested |
| SKY130 PDK (`sky130A` under `$PDK_ROOT`) | `sky130_fd_pr` devices and `sky130_fd_sc_hd` buffers |
| Python 3 with pytest and NumPy | bench figures (`zqpad/`), the calibration model (`model/`) and their tests; matplotlib for the plots in `doc/` |
| KLayout (`klayout.db` in Python 3) | draws the legs (`layout/legs.py`) and their picture |
| Magic and Netgen | DRC, extraction and LVS of the drawn legs, run by `signoff` |
| OpenROAD flow scripts (`$FLOW_HOME`) with Yosys (`read_slang`) | the search logic placed and routed on sky130hd (`flow/`, `python3 -m zqpad.flow`) |
| GNU make | the targets above |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDDIO | supply | 3.0 to 3.6 V | legs, replicas, divider, pre-driver, level-shifter outputs |
| VDD | supply | 1.62 to 1.98 V | logic, latch, preamplifier, bias, level-shifter inputs |
| VSSA | ground | analog | divider, preamplifier, latch, bias, replicas, ZQ resistor return |
| VSSD | ground | digital | logic, level shifters, pre-driver, main pull-down |
| PAD | output | VDDIO | to the flash |
| ZQ | analog | VDDIO | 200 ohm 1% to VSSA on the board |
| din, oe | input | VDD | data and output enable; the pad is driven only after `done` |
| slew | input | VDD | edge rate, static: 0 fast, 1 slow; change it only while `oe` is low |
| recal | input | VDD | recalibration request, a rising edge taken while `done` is high, no search runs and `oe` is low; hold `oe` low until `busy` falls |
| clk, rst_n | input | VDD | 10 MHz calibration clock; active-low reset, asserted asynchronously |
| done, cal_err | output | VDD | calibration finished; the last completed search ended at code 0 or 31 |
| busy | output | VDD | a recalibration runs |
| code_pu[4:0], code_pd[4:0] | output | VDD | codes on the main legs |

VDDIO must be within 3.0 to 3.6 V before `rst_n` rises, so `rst_n` must stay
low until VDDIO has settled. `rst_n` may be released at any time relative to
`clk`, because the search logic releases its registers through a two-flop
synchroniser. Either supply may come up first: while VDD is below about 1.2 V,
`por` holds every level shifter off, so the pad is at high impedance and no
replica conducts. A
calibration that runs on a ramping VDDIO freezes a code that is too strong once
VDDIO settles, until a recalibration or the next reset.

## Slew-rate control

With `slew` low the pad switches at full speed (about 1.1 ns 20-80% into 10 pF
at tt). With `slew` high every 20-80% edge is at least twice as long, for
boards where the flash runs below 50 MHz and crosstalk or EMI matters more than
delay. The slow mode raises the conductance in two parts rather than slowing
each gate. The base leg (`slew_base`) turns on at the edge, first through two
clamps that carry its gate through the dead travel up to threshold and then
through five small branches weighted by the calibrated code. Each binary leg
starts to turn on at the same edge through a long weak device in its own driver,
and its fast turn-on device joins after one RC delay in the VDDIO domain
(`slew_delay`). Every leg turns off at full speed in both modes, and every gate
still reaches its rail, so the DC impedance does not depend on the mode. `slew`
is shifted to VDDIO by its own `ls_static`, which `por` forces to fast mode.
Change `slew` only while `oe` is low. A change with the pad driven switches the
gate drive in the middle of an edge, which no testbench covers.

At the far end of a 50 ohm trace the slow mode is not yet monotonic. While the
base leg carries most of the conductance, the far end of a 1 ns line stands
inside the threshold band of a 3.3 V flash input, and the unmatched source
re-reflects the far-end capacitor's dip, so a slow-mode edge turns back inside
the band by up to about 0.15 V (`line_reversal`, on `signoff/pending` with its
figures and three recorded attempts). The fast mode turns back by nothing on
any line. Use the fast mode for a clock or strobe on a trace longer than a few
cm.

| Row (project's) | Limit | Corners |
|---|---|---|
| `slow_edge_ratio`: slow-mode 20-80% edge over the fast-mode edge, smaller over rise and fall | at least 2.0 | every |
| `slow_edge`: slow-mode 20-80% edge, larger over rise and fall | at most 4.0 ns | every |
| `slow_delay`: slow-mode core-to-pad delay, worse edge | at most 5.0 ns | every |
| `slow_duty`, `slow_swing`: as `duty` and the swing row, slow mode, 50 MHz into 10 pF | 45 to 55%; at least 90% | every |
| `overlap`: gap between one half's base gate coming within 0.8 V of its off rail and the other's leaving its own by 0.8 V, both modes and edges | at least 0.1 ns | every |
| `gate_excursion`: largest excursion of any of the twelve leg gates beyond VDDIO or below VSSD, both bursts of `data` | at most 0.2 V | every |
| `delay_budget`: fast-mode `delay` of `data`, against the data path's timing budget | at most 3.0 ns | every |
| `line_reversal`: largest turn-back of the far end inside 0.3 to 0.7 VDDIO, every edge, both modes, 0.4, 1 and 2 ns lines | at most 0.05 V | every |
| `line_overshoot`: far end beyond VDDIO or below VSSD, both modes, the same lines | at most 0.3 V | every |
| `line_delay`: `din` to the far end of the 1 ns line at VDDIO/2, fast mode, worse edge | at most 4.5 ns | every |

Every row of the specification runs with `slew` low. The `data` testbench
drives a fast burst, takes `oe` low while `slew` rises, and drives a slow burst.
The `line` testbench (`zqpad/line.py`) pins each corner's codes from the
model's search through the shifters, as `untrimmed` pins code 16 (the model
agrees with a transistor calibration within 1 LSB), and drives the same two
bursts into 50 ohm lines of 0.4, 1 and 2 ns, each an LC ladder of 25 ps
sections with 10 pF at the far end. `zq_driver`, `untrimmed`, `shift` and
`line` all instance the one data path of `ip/predriver.spice`.

![Pad in both modes](doc/pad.png)

![Far end of the 1 ns line in both modes](doc/line.png)

## Calibration

After `rst_n` rises and two clock edges have passed the release through the
synchroniser, the logic powers the divider, bias, preamplifier pair A and
replica RPU1, waits three cycles, and searches the RPU1 code bit by bit until ZQ
sits at the upper tap. It then copies that code to RPU2, searches the RPD code
until the RPU2-RPD midpoint sits at the lower tap, powers the analog parts down,
copies both codes to the main legs and raises `done` on the 18th rising clock
edge. The comparator strobes on the falling clock edge. If the clock stops
while the search runs, `clock_monitor` raises `lost` within 1.0 to 2.5 us.
`lost` resets the search registers, which turns the replicas off, and leaves
`done`, the main codes and `cal_err` to `rst_n`, so the start-up calibration
starts again two edges after the clock returns and a recalibration is ended.
A replica sub-leg is one cell and a main LSB is four, so the main legs are
exactly four times the replicas' conductance.

![Calibration sequence at the typical corner](doc/sequence.png)

## Recalibration

The codes follow VDDIO and temperature only through a new search. In an idle
window of the port, take `oe` low, raise `recal` for at least two clock
periods, and keep `oe` low until `busy` falls, on the 18th rising clock edge
counting the first that sees `recal` high (1.7 us). The logic takes the request only
while `done` is high, no search runs and its synchronised `oe` is low. It runs
the start-up sequence on the replicas alone and loads both new codes into the
main legs on one edge as `busy` falls. The pad stays at high impedance through
the window, so its own edges never reach the comparator. A synchronised `oe`
high or a lost clock ends the search and keeps the codes, `done` and
`cal_err`. A search that ends at code 0 or 31 is discarded and raises
`cal_err`, and a successful one clears it. A pad whose `oe` never falls is
recalibrated only by a reset. If the core raises `oe` in the last two clock
periods of a search, the transfer goes ahead under a driven pad and one edge
can see a mixed code for about 1 ns (an estimate) in the level shifters (see the datasheet,
Recalibration).

| Row (project's) | Limit | tt | Worst corner |
|---|---|---|---|
| `recal_impedance`: pull-up and pull-down after a recalibration at VDDIO moved by 0.3 V, the worse | 42.5 to 57.5 ohm | 49.16 ohm | 50.52 ohm (slow_cold) |
| `recal_drift`: error at the moved VDDIO before the recalibration, reported | none | +2.35% | -2.82% (slow) |
| `recal_cycles`: rising edges from the request to `busy` falling | at most 24 | 18 | 18 |
| `recal_abort`: code bits changed by a request aborted by `oe`, and `done` low after start-up | 0 | 0 | 0 |
| `drift_recal` (model, stretch): error from -40 to 85 C, recalibrated at every 1 C | at most 7% | 2.72% | 3.91% (fast) |

The figures come from the CI run of commit 889f3ad named under Results
(legs extracted, `drift_recal` from the model), and `signoff sim` runs of the
`recal` and `model` benches on commit 500ccd4 gave the same figures. On the
8-core AMD EPYC machine of session C one `recal` run took 13 to 15 min of wall
time and 777 to 915 s of CPU, two at a time, against 287 s of CPU for one `cal`
run at tt. The logic bench checks the
request, the ignored requests, the transfer, both aborts, a failed search and a
reset during a recalibration against the model's comparator.

![A recalibration at tt](doc/recal.png)

## Run time

Measured with `/usr/bin/time`; both figures depend on the machine, and the
same run differs by about 2.4 times between machines of one kind.

| Run | Machine | Wall time | CPU time | Memory |
|---|---|---|---|---|
| CI (`/usr/bin/time -v bash .ci/run` on a clean clone of commit 4636cf1 with an empty HOME), with the `line` testbench and the gate excursion | 8-core AMD EPYC (`nproc` 8), session D | 29 min 31 s | 12,468 s | 1.06 GB |
| CI, the same on commit 153cdbd (documents and pending text changed), started 40 min later; every signoff figure identical | the same, session D | 30 min 3 s | 12,859 s | 1.06 GB |
| one calibration at tt with the extracted legs (`make sim`), alone, in that clone after the CI run | the same, session D | 2 min 48 s | 169 s | |
| the same on commit 4eae82a, before the changes of session D | the same, session D | 3 min 0 s | 181 s | |
| CI (`/usr/bin/time -v bash .ci/run` on a clean clone of commit 889f3ad with an empty HOME), with the `recal` testbench | 8-core AMD EPYC (`nproc` 8), session C | 71 min 55 s | 30,981 s | 1.0 GB |
| CI, the same on commit 2a17c98 (documents and pending text changed), started 1 h 18 min later; every signoff figure identical | the same, session C | 70 min 12 s | 29,885 s | 1.0 GB |
| one calibration at tt with the extracted legs (`make sim`), alone, commit ec9c5c6 with the recalibration ports | the same, session C | 4 min 54 s | 293 s | |
| CI (`/usr/bin/time -v bash .ci/run` on a clean clone of commit cea4cca with an empty HOME) | 8-core AMD EPYC (`nproc` 8), session B | 81 min 19 s | 35,553 s | 1.0 GB |
| CI, the same on commit d4dc59e (documents, pending text and one comment changed), started 1 h 47 min later | the same, session B | 62 min 51 s | 26,756 s | 1.0 GB |
| one calibration at tt with the extracted legs (`make sim`), alone, commit cea4cca | the same, session B | 4 min 34 s | 275 s | 1.0 GB |
| the same on commit c506708, which lacks the pull-up gate capacitors | the same, session B | 4 min 29 s | 268 s | |
| CI on a clean clone of commit 35b57e9, with the slow-mode burst, the bisection comparator and model benches and the power-up AC run | 8-core AMD EPYC (`nproc` 8), session A | 63 min 48 s | 27,570 s | 1.0 GB |
| one calibration at tt (`make sim`), alone, commit 35b57e9 | the same, session A | 2 min 18 s | 136 s | 0.95 GB |
| CI on a clean clone of commit e203359, before those | another 8-core machine of the same kind | 27 min 10 s | 11,781 s | |
| CI of commit e434956 | an 8-core machine | 64 min 24 s | 29,018 s | 0.9 GB |

Sessions A and B ran on machines that `nproc` and `lscpu` describe alike. In
session B one calibration took about twice the CPU time of session A, also on
commit c506708, whose circuits are those of commit 35b57e9. The pull-up gate
capacitors of commit cea4cca added about 3% (275 s against 268 s), so the
longer CI run of session B is put down to the machine. A second CI run later
in session B, on the same circuits, took 62 min 51 s and gave the same figures,
so the speed of one machine also varies within a session. Session C ran on a
machine of the same description, where one calibration took 293 s of CPU. Its
CI run adds the `recal` testbench, four runs of 777 to 915 s of CPU each when
run alone, two at a time. In the CI run `signoff` started them 41 to 43
minutes in, after the benches of the specification, and they took 17 to 21
minutes beside the other runs. The last power-up runs ended 4 minutes after
them and the planted faults 4 minutes later.

CI misses its aims of 30 minutes on 8 cores and 12,000 CPU-seconds, which
`signoff/pending` records. The attempts and the analysis of what stays are in
doc/failures.rst ("CI time over its aim").

## Documents

- `doc/datasheet.rst`: the integration guide, with the I-V, pad and calibration curves, the sub-leg current density and the results (`make datasheet`).
- `doc/model.rst`: the calibration model, its parameters and its histograms (`make histograms`).
- `doc/attempts/`: the recorded attempts behind a row that stays out of reach.
- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/layout.rst`: the drawn legs, their wiring resistance and net capacitance.
- `doc/crossings.rst`: the crossing runs and their results.
- `signoff/pending`: every figure not yet met and every part not yet built.
