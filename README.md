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
pre-driver is sized against that load.

```
 din, oe ──► ls_data ─► bbm ─► leg_driver x6 ─┬─► main pull-up (VDDIO) ─┐
 (VDD)                                        └─► main pull-down (VSSD) ┴─► PAD
 clk, rst_n ─► zq_search ─► codes ─► ls_static ─► rep_driver
                   ▲                                  │
                   └── latch ◄── preamp A: ZQ / tap_hi ◄── RPU1 ─ ZQ ─ 200 ohm ─ VSSA
                                 preamp B: mid / tap_lo ◄── RPU2 ─ mid ─ RPD ─ VSSA
                                         ▲
                                         └── divider: taps at 0.5045 and 0.4955 of VDDIO
```

## Results

Figures from `signoff run signoff/zq_driver.toml`, the run that `make test`
makes. Every figure is from the schematic (no layout is extracted yet), at the
typical corner, with the worst of the four corners (tt, slow, fast, slow_cold)
beside it.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| pad swing at 50 MHz into 10 pF (`function_tt`) | at least 90% | 99.999% | 99.999% (slow) |
| calibrated pull-up impedance | 42.5 to 57.5 ohm | 50.12 ohm | 49.21 ohm (fast) |
| calibrated pull-down impedance | 42.5 to 57.5 ohm | 50.83 ohm | 51.22 ohm (slow) |
| pull-up and pull-down codes | 4 to 27 | 16 and 16 | 22 and 22 (slow), 11 and 11 (fast) |
| codes under mismatch, 10 samples at slow and at fast | 4 to 27 | | 10 to 23 |
| cycles from reset release to `done` | at most 40 | 16 | 16 |
| code shift under ripple and bounce, both polarities | at most 1 LSB | 0 and 0 | 0 and 0 |
| core-to-pad delay, worse edge | at most 4 ns | 2.01 ns | 2.55 ns (slow) |
| duty cycle at 50 MHz | 45 to 55% | 50.76% | 51.07% (slow_cold) |
| idle VDDIO current | at most 1 uA (tt only) | 0.0032 uA | |
| untrimmed impedance at code 16, pull-up and pull-down | reported | 50.02 and 50.00 ohm | 40.37 to 61.04 ohm |
| `cal_err` and `done` cycles with ZQ open and with ZQ shorted (tt only) | 1, at most 40 | 1 and 16, 1 and 16 | |

The rows on the extracted delay shift, the model and the logic flow are not
built yet. With them open the run ends SIGNOFF OPEN, and `signoff/pending` says
why for each.

## Set-up

```
make sim     # one calibration at the typical corner: codes, impedances, done cycles
make test    # unit tests, signoff run on every configuration in signoff/, open items
```

`make sim` runs `signoff sim signoff/zq_driver.toml cal --corner tt`, so the
kit's models are loaded exactly as in sign-off. `make test` is what CI runs
(`.ci/run`, which installs what it needs first).

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending` |
| ngspice 45 with XSPICE and the Icarus bridge (`ivlng`) | every testbench |
| Icarus Verilog 13 | the search logic, compiled for d_cosim and tested |
| SKY130 PDK (`sky130A` under `$PDK_ROOT`) | `sky130_fd_pr` devices and `sky130_fd_sc_hd` buffers |
| Python 3 with pytest | bench figures (`zqpad/`) and their tests; matplotlib for `scripts/plot_cal.py` |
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
| clk, rst_n | input | VDD | 10 MHz calibration clock; active-low reset, asserted asynchronously |
| done, cal_err | output | VDD | calibration finished; a search ended at code 0 or 31 |
| code_pu[4:0], code_pd[4:0] | output | VDD | final codes |

`rst_n` must stay low until VDDIO has settled within 3.0 to 3.6 V. A
calibration that runs on a ramping VDDIO freezes a code that is too strong once
VDDIO settles, and nothing recalibrates it.

## Calibration

After `rst_n` rises, the logic powers the divider, bias, preamplifier pair A and
replica RPU1, waits three cycles, and searches the RPU1 code bit by bit until ZQ
sits at the upper tap. It then copies that code to RPU2, searches the RPD code
until the RPU2-RPD midpoint sits at the lower tap, powers the analog parts down,
copies both codes to the main legs and raises `done` on the 16th rising clock
edge. The comparator strobes on the falling clock edge. A replica sub-leg is one
cell and a main LSB is four, so the main legs are exactly four times the
replicas' conductance.

![Calibration at the typical corner](doc/cal_tt.png)

## Run time

Both figures depend on the machine. They were measured once with
`/usr/bin/time` on an 8-core AMD EPYC machine.

| Run | Wall time | Memory |
|---|---|---|
| one calibration transient at tt (`tb/cal.sp`), one ngspice thread | 144 s | 1.1 GB |
| CI (`.ci/run` on a clean clone with an empty HOME, including package installs), 8 cores | 19 min 0 s | |

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met, with cause and fix.
- `signoff/pending`: every figure not yet met and every part not yet built.
