ZQ-calibrated QSPI output driver
================================

The driver is the 3.3 V output stage of a quad-SPI flash port on SKY130. At
start-up it calibrates its pull-up and pull-down halves to 50 ohm against a
200 ohm resistor on the ZQ pin, so the board trace is source-terminated at every
process, supply and temperature corner. It then holds its codes and drives the
pad from the core's ``din`` and ``oe``. You supply a 10 MHz clock, a reset and
the resistor. Everything else is inside the macro.

Each half of the pad is an array of sub-legs, each a thick-oxide switch in
series with a res_high_po ballast resistor on the pad side. A fixed base of
12 LSB and five binary legs (1 to 16 LSB) give 28 LSB, or 50 ohm, at code 16.
Quarter-scale replicas of both halves sit beside the main arrays and are the
only parts that the calibration measures.

Figures in this document come from ngspice runs of the transistor netlists.
The leg arrays are simulated as extracted from their drawn layout (capacitance
only) and every other block from its schematic. Each figure names the run that
made it.

Block diagram
-------------

.. list-table::
   :header-rows: 1
   :widths: 18 52 15

   * - Block
     - Function
     - Supply
   * - ``zq_search``
     - Two 5-bit successive-approximation searches, pull-up then pull-down, on
       the 10 MHz clock. Drives ``done``, ``cal_err`` and the code pins.
     - VDD
   * - ``ls_static``, ``ls_data``
     - Level shifters from VDD to VDDIO for every code and enable bit, and for
       ``din``
     - VDD, VDDIO
   * - ``por``
     - VDD-present detector that forces every level shifter off while VDD is
       low
     - VDDIO
   * - ``bbm``, ``leg_driver``
     - Break-before-make split of the data into pull-up and pull-down phases,
       and one gate driver for each leg
     - VDDIO
   * - ``legs``
     - Main pull-up and pull-down arrays, replicas RPU1, RPU2 and RPD (drawn)
     - VDDIO
   * - ``divider``
     - res_high_po string with taps at 0.5045 and 0.4955 of VDDIO, on only
       during calibration
     - VDDIO
   * - ``preamp``, ``latch``, ``bias``
     - Comparator. Pair A compares ZQ with the upper tap, pair B the replica
       midpoint with the lower tap, and a StrongARM latch decides on the falling
       clock edge.
     - VDD

The signal flow is shown below.

::

    din, oe ──► ls_data ─► bbm ─┬─► slew_base ─► base leg_driver ──┬─► main pull-up (VDDIO) ──┐
                                └─► slew_delay ─► 5 leg_driver ───┴─► main pull-down (VSSD) ─┴─► PAD
    slew ─► ls_static ─► slew_base, slew_delay
    clk, rst_n ─► zq_search ─► codes ─► ls_static ─► replica drivers
                      ▲                                    │
                      └── latch ◄── preamp A: ZQ / upper tap ◄── RPU1 ─ ZQ ─ 200 ohm ─ VSSA
                                    preamp B: mid / lower tap ◄── RPU2 ─ mid ─ RPD ─ VSSA

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 50

   * - Port
     - Direction
     - Domain
     - Function
   * - VDDIO
     - supply
     - 3.0 to 3.6 V
     - Legs, replicas, divider, pre-driver, level-shifter outputs
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - Search logic, comparator, bias, level-shifter inputs
   * - VSSA
     - ground
     - analog
     - Divider, comparator, bias, replicas, return of the ZQ resistor
   * - VSSD
     - ground
     - digital
     - Logic, level shifters, pre-driver, main pull-down
   * - PAD
     - output
     - VDDIO
     - To the flash. The bond pad and ESD belong to the pad frame.
   * - ZQ
     - analog
     - VDDIO
     - 200 ohm 1% to VSSA on the board
   * - ``din``, ``oe``
     - input
     - VDD
     - Data and output enable from the core
   * - ``slew``
     - input
     - VDD
     - Edge rate, static: low for fast edges, high for slow edges. Change it
       only while ``oe`` is low.
   * - ``recal``
     - input
     - VDD
     - Recalibration request, a rising edge taken while ``done`` is high, no
       search runs and ``oe`` is low. Hold ``oe`` low until ``busy`` falls.
   * - ``clk``
     - input
     - VDD
     - 10 MHz calibration clock
   * - ``rst_n``
     - input
     - VDD
     - Active-low reset, asserted asynchronously and released through a
       two-flop synchroniser. Its release starts a calibration.
   * - ``done``
     - output
     - VDD
     - Calibration finished, codes on the legs
   * - ``cal_err``
     - output
     - VDD
     - The last completed search ended at code 0 or 31
   * - ``busy``
     - output
     - VDD
     - A recalibration runs
   * - ``code_pu[4:0]``, ``code_pd[4:0]``
     - output
     - VDD
     - Codes on the main legs, valid while ``done`` is high

Operation
---------

Reset
~~~~~

While ``rst_n`` is low every leg and replica is off, the divider and comparator
are powered down, ``done`` and ``cal_err`` are low and PAD is at high impedance.
Release ``rst_n`` only once VDDIO is within its range (see Power-up). The
release may come at any time relative to ``clk``, because a two-flop
synchroniser on ``clk`` starts every search register on the same edge. A
release within the first flop's setup window adds one cycle.

Calibration
~~~~~~~~~~~

After ``rst_n`` rises, the search logic powers the divider, bias, comparator
pair A and replica RPU1, and runs the steps below. A trial code changes on the
rising clock edge, the replica node settles in the high phase, and the latch
decides on the falling edge.

.. list-table::
   :header-rows: 1
   :widths: 12 70

   * - Cycles
     - Step
   * - 2
     - Release passed through the synchroniser, every enable still low
   * - 1
     - Divider, bias, pair A and RPU1 on, trial code 10000
   * - 3
     - Settling of the divider and bias
   * - 5
     - Pull-up search, one bit a cycle, until ZQ sits at the upper tap
   * - 1
     - RPU1 off, RPU2 at the pull-up code, RPD at trial 10000, pair B on
   * - 5
     - Pull-down search, until the RPU2-RPD midpoint sits at the lower tap
   * - 1
     - Analog parts off, codes to the main legs, ``done`` rises

``done`` rises on the 18th rising clock edge after the release. The clock must
be 10 MHz with a 50% duty cycle, because the 50 ns high phase is the settling
time of each trial. Other clock rates have not been characterised.

Done and calibration error
~~~~~~~~~~~~~~~~~~~~~~~~~~

When ``done`` rises, ``code_pu`` and ``code_pd`` hold the final codes and the
main legs use them until the next reset or recalibration. ``cal_err`` rises
with ``done`` when either search ended at code 0 or 31. That happens when the
ZQ resistor is open or shorted to VSSA, and the testbench ``zq_fault`` checks
both cases at tt. The start-up codes still reach the legs, so the pad is driven
at the end of its range. Treat ``cal_err`` as a board fault. After a
recalibration ``cal_err`` tells whether the last completed search ended at
code 0 or 31 (see Recalibration).

Data
~~~~

The pad follows ``din`` while ``oe`` is high and ``done`` is high. Inside the
macro ``oe`` is gated with ``done``, so the pad stays at high impedance during
calibration even if ``oe`` is already high. The data path is specified at
50 MHz into 10 pF.

Slew-rate control
~~~~~~~~~~~~~~~~~

With ``slew`` high the pad's 20-80% edges into 10 pF are at least twice as long
as with ``slew`` low, at most 4.0 ns, and the core-to-pad delay is at most
5.0 ns. Use the slow mode where the flash runs below 50 MHz and crosstalk or EMI
matters more than delay. The base leg turns on at the edge. Each binary leg
starts to turn on at the same edge through a weak ramp device in its driver, and
its fast turn-on device joins after one RC delay. Every leg turns off at full
speed in both modes, and the calibrated impedance is the same in both, because
every leg gate still reaches its rail. Change ``slew`` only while ``oe`` is low.
A change with the pad driven is not covered by any testbench. While VDD is
absent ``por`` forces the fast mode.

The slow mode is meant for a short trace or a load near the pad. On a longer
trace the base leg carries most of the conductance until the binary legs join,
and the far end of the line then stands inside the threshold band of a 3.3 V
input (0.3 to 0.7 VDDIO) while the source is still unmatched. A slow-mode edge
turns back inside that band, as the figure below shows, and a clock edge that
turns back there can be seen twice. Drive a clock or strobe on a trace of more
than a few cm in the fast mode, which turns back by nothing on any of the lines.

.. figure:: line.png
   :width: 100%

   Far end of a 1 ns 50 ohm line with 10 pF, in both modes, at tt and at
   slow_cold, the corner of the largest turn-back (codes from the model's search
   at each corner, extracted legs, other blocks schematic). Runs of commit
   cc6810c: ``signoff sim tb/datasheet.toml line --corner C --samples 0 --out
   build/datasheet/line_C`` for C = tt, slow_cold, drawn by
   ``scripts/plot_line.py``.

.. list-table::
   :header-rows: 1

   * - Corner (codes)
     - Turn-back in the band, slow mode (V)
     - Overshoot, fast and slow mode (V)
     - ``din`` to far end of the 1 ns line, fast mode (ns)
   * - tt (16/16)
     - 0.160 (1 ns line)
     - 0.192 and 0.138 (2 ns line)
     - 3.19
   * - fast (11/11)
     - 0.143 (1 ns line)
     - 0.241 and 0.183 (2 ns line)
     - 2.80
   * - slow_cold (17/17)
     - 0.254 (1 ns line)
     - 0.231 and 0.210 (2 ns line)
     - 3.15
   * - slow (22/22)
     - none: on the 2 ns line a slow-mode edge stays inside the band past the next ``din`` edge
     - 0.177 and 0.141 (2 ns line)
     - 3.77

The fast mode turns back by nothing on every line at every corner. The figures
come from ``signoff sim`` runs of the ``line`` testbench on commit cc6810c
(extracted legs, other blocks schematic; the slow corner on commit 2aa8c06,
whose testbench prints the other figures when an edge does not finish).

Recalibration
~~~~~~~~~~~~~

The codes are set against the VDDIO and temperature of their search. To follow
a later change, request a recalibration in an idle window of the port, as a DDR
controller schedules its short ZQ calibration:

1. Take ``oe`` low.
2. Raise ``recal`` and hold it high for at least two clock periods.
3. Keep ``oe`` low until ``busy`` falls. It falls on the 18th rising clock
   edge, counting the first that sees ``recal`` high, 1.7 us after that edge.

The logic takes a request on a rising edge of ``recal``, seen through a
two-flop synchroniser, while ``done`` is high, no search runs and its own
synchronised copy of ``oe`` is low. ``busy`` then rises and the start-up
sequence runs on the replicas alone. The main legs, ``done`` and the code pins
keep their values. On the edge after the pull-down search both new codes load
into the main registers together and ``busy`` falls. The pad is at high
impedance for the whole window, so its own edges never reach the comparator.
A request while ``oe`` is high, while ``done`` is low or while a search runs is
ignored, and only a new rising edge of ``recal`` is a new request, so take
``recal`` low for two clock periods between requests.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Event during a recalibration
     - Result
   * - Both codes end between 1 and 30
     - The new codes drive the legs, ``cal_err`` falls, ``busy`` falls
   * - A code ends at 0 or 31
     - The search is discarded and the legs keep their codes. ``cal_err``
       rises and ``busy`` falls.
   * - ``oe`` rises
     - The search ends on the third rising clock edge after ``oe`` rises.
       Replicas, divider and
       comparator turn off, ``busy`` falls, and the codes, ``done`` and
       ``cal_err`` are kept.
   * - ``clk`` stops
     - The clock monitor ends the search after 1.0 to 2.5 us, with the same
       result as ``oe`` rising. The logic then waits for a new request.
   * - ``rst_n`` falls
     - Everything resets, and the release starts a full calibration with the
       pad at high impedance until ``done``.

A pad whose ``oe`` never falls, such as a chip select or a clock, can be
recalibrated only by a reset.

If the core breaks the protocol and raises ``oe`` within the last two clock
periods of the search, the synchroniser has not yet seen it and the transfer
goes ahead under a driven pad. The level shifters pass the ten bits to the legs
with a skew estimated at about 1 ns, so one edge in that nanosecond can be driven
through a mixed code, anywhere from 33 ohm (code 31) to 117 ohm (code 0) at tt
in a step from 01111 to 10000. The last decisions of that search also see the
pad's own switching, estimated at up to one LSB. ``oe`` raised earlier in the
search only ends it, and the pad is then driven with the codes it already had.

The ``recal`` testbench calibrates at the corner's VDDIO, measures both halves
with the pad held at VDDIO/2, moves VDDIO by 0.3 V within its range (down from
3.3 and 3.6 V, up from 3.0 V), measures again, requests a recalibration with
``oe`` low and measures a third time. A second request is then aborted by
raising ``oe`` in its pull-up search, and the pad drives 50 MHz data into 10 pF
from there on.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure (``recal`` testbench)
     - Limit
     - tt
     - slow
     - fast
     - slow_cold
   * - VDDIO at start-up, then moved to
     -
     - 3.3, 3.0 V
     - 3.0, 3.3 V
     - 3.6, 3.3 V
     - 3.6, 3.3 V
   * - codes at start-up, pull-up and pull-down
     -
     - 16, 16
     - 22, 22
     - 11, 11
     - 17, 17
   * - impedance at start-up (ohm)
     -
     - 50.02, 50.00
     - 49.76, 50.26
     - 49.15, 49.10
     - 49.78, 49.63
   * - impedance at the moved VDDIO (ohm)
     -
     - 51.18, 50.92
     - 48.59, 49.20
     - 49.94, 49.65
     - 50.52, 50.16
   * - ``recal_drift``, the worse half (%)
     - reported
     - +2.35
     - -2.82
     - -0.71
     - +1.05
   * - codes after the recalibration
     -
     - 17, 17
     - 21, 22
     - 11, 11
     - 17, 17
   * - ``recal_impedance``, the worse half (ohm)
     - 42.5 to 57.5
     - 49.16
     - 49.20
     - 49.65
     - 50.52
   * - ``recal_cycles``
     - 24 or less
     - 18
     - 18
     - 18
     - 18
   * - ``recal_abort``
     - 0
     - 0
     - 0
     - 0
     - 0

The figures come from the CI run of commit 889f3ad (see Results, schematic
with the legs extracted), and ``signoff sim signoff/zq_driver.toml recal
--corner CORNER --samples 0`` on commit 500ccd4 gave the same figures. A 0.3 V move changes the impedance by less than 3%, because
78% of each sub-leg is ballast resistor, so at fast and slow_cold the search
found the codes it already had. In every run ``busy`` fell on the third rising
clock edge after ``oe`` rose in the aborted search, and the data
burst that followed swung over 99.99% of VDDIO. The run ends 60 ns after the
abort, so a search that ignored the abort would show as ``busy`` never
falling, which the testbench reports as a failure. Over temperature the model
gives the error of a driver recalibrated at every 1 C from -40 to 85 C
(``drift_recal``, a stretch row of at most 7%): 2.72% at tt and at most 3.91%
(fast), against 6.91 to 7.54% with the codes frozen at 27 C (model, the same
CI run).

.. figure:: recal.png
   :width: 100%

A recalibration at tt (``recal`` testbench, schematic with the legs
   extracted, same run as the table). VDDIO falls from 3.3 to 3.0 V, the
   request is taken with ``oe`` low, both codes move from 16 to 17 on one
   edge, and a second request is aborted when ``oe`` rises for data. Drawn by
   ``python3 scripts/plot_recal.py``.

Stopped clock
~~~~~~~~~~~~~

If ``clk`` stops while the search runs, the clock monitor raises its ``lost``
flag after 1.0 to 2.5 us (block testbench ``clock_monitor``, schematic, over
the corners and crossings), whether the clock stopped high or low. ``lost``
resets the search registers, so every replica, the divider and the comparator
turn off. It leaves ``done``, the main codes and ``cal_err`` alone, which only
``rst_n`` resets. In the start-up calibration ``done`` is still low, so a new
calibration starts two edges after the clock returns and ``done`` rises on the
18th edge. A recalibration that loses its clock is ended as if ``oe`` had
risen, and the logic waits for a new request. The monitor runs only while the
search has its bias enabled, so a clock that stops between searches changes
nothing. Keep the clock running until ``done`` rises or ``busy`` falls,
because the replicas draw about 8 mA from VDDIO until the monitor times out.

Power-up
--------

Either supply may come up first. While VDD is absent or low, the VDD-present
detector ``por`` holds every level shifter in its off state, so no leg or
replica conducts and PAD is at high impedance. ``por`` releases the shifters
when VDD - VSSD rises through a threshold between 1.207 and 1.290 V over the
four corners (CI run of ``signoff run signoff/zq_driver.toml`` of commit
e434956), and it ignores a 20 ns dip to 1.35 V. You need not sequence the
supplies against each other. While VDDIO ramps with VDD absent, a capacitor to
VDDIO in each leg driver holds the pull-up gate near VDDIO, so the legs add at
most 0.844 uA to the current of the pad's own capacitance in any 100 ns
(``powerup_conduction``, worst at slow_cold, CI run of commit cea4cca). If VDD
is lost while the pad is driven, every leg is off within 650 ns of VDD falling
through 1.0 V (``powerup`` testbench, worst at slow, ``signoff sim`` runs of
the present ``por``).

VDDIO must be within 3.0 to 3.6 V before ``rst_n`` rises. Keep ``rst_n`` low
until VDDIO has settled. There is no VDDIO-valid detector in this release, and
a calibration that runs on a ramping VDDIO is not caught. It freezes a code
that is too strong once VDDIO settles, and nothing recalibrates it until the
next reset. For scale, at code 16 and tt the pull-up falls from 52.79 to 49.15
ohm and the pull-down from 52.19 to 49.30 ohm as VDDIO goes from 2.7 to 3.6 V
(schematic legs, ``untrimmed`` testbench with ``--at vddio=2.7,3.0,3.3,3.6``,
recorded in the design review under finding 12).

ZQ resistor and board
---------------------

Connect a 200 ohm 1% resistor from ZQ to VSSA, close to the pin. Its tolerance
enters the calibrated impedance one for one, so a 1% part spends 1% of the
15% budget. Return the resistor to the analog ground (VSSA) and not to VSSD,
because the replica pull-down and the comparator are referred to VSSA and the
digital ground bounces while the core switches. The testbenches load ZQ with
2 pF beside the resistor. A larger capacitance on ZQ slows the settling of each
trial in the 50 ns high phase and has not been characterised.

Keep VSSA and VSSD as separate nets up to their pins, because 50 mV of bounce
on VSSD is more than one LSB at the comparator. During calibration the replicas
draw about 10 mA from VDDIO at fast (see Current density), and VDDIO must hold
its value through the 1.6 us of calibration, because the codes are set against
it.

Pad with ``oe`` low
-------------------

While ``oe`` is low, or before ``done``, both halves are off and PAD is at high
impedance. With no other driver on the line, the pad floats. In the ``data``
runs with the pad load alone, the undriven pad sat at 0.90 V at tt, 0.02 V at
slow and 1.78 V at fast before calibration (operating point, extracted legs),
because only the balance of the off legs' leakage sets its level. On the board
the pad frame, the flash input and the trace leakage decide it. A QSPI line
that must idle high while no device drives it needs its own pull-up resistor.

Main curves
-----------

Pad current against pad voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: iv.png
   :width: 100%

   Pull-up and pull-down current against pad voltage at the calibrated codes,
   at tt, slow and fast, with the 42.5 and 57.5 ohm lines through VDDIO/2
   (extracted legs, other blocks schematic). Runs:
   ``signoff sim tb/datasheet.toml iv --corner C --samples 0 --out
   build/datasheet/iv_C`` for C = tt, slow, fast.

The ``iv`` testbench runs a quiet calibration, sets ``oe`` and ``din`` high and
sweeps the pad from 0 to VDDIO and back through a 1 ohm source in 1 us each
way, then does the same with ``din`` low. The current is the mean of the two
directions, which cancels the pad capacitance. Half their difference is the
capacitive current, and it stays under 0.3% of the pad current between 10% and
90% of VDDIO at every corner (figure ``cap_share_pct``), inside the 0.5% that
the sweep is allowed. A 10 ns ramp each way after the slow ones gives the
capacitance of the pad node inside the macro, without the pad frame.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Pull-up, sweep (ohm)
     - Pull-up, ``cal`` (ohm)
     - Pull-down, sweep (ohm)
     - Pull-down, ``cal`` (ohm)
     - Pad capacitance (pF)
   * - tt
     - 16 and 16
     - 50.02
     - 50.12
     - 50.00
     - 50.83
     - 5.2 and 5.9
   * - slow
     - 22 and 22
     - 49.76
     - 49.89
     - 50.26
     - 51.22
     - 5.7 and 6.3
   * - fast
     - 11 and 11
     - 49.15
     - 49.21
     - 49.10
     - 49.83
     - 4.8 and 5.3

The sweep figures are ``iv.r_pu_ohm`` and ``iv.r_pd_ohm``, and the ``cal``
figures are from ``signoff sim tb/datasheet.toml cal --corner C --samples 0``
(``cal_current`` at fast, the same testbench with more nodes saved). The pad
capacitance is given with the pull-up on, then with the pull-down on.

Both halves are close to linear, because the ballast resistors carry about
four fifths of each sub-leg's resistance. The ``untrimmed`` testbench at code
16 and tt reads 50.021 and 49.996 ohm, the same as the sweep at tt, which
calibrates to code 16.

The ``cal`` figures in the table were measured with the VSSD bounce still
running, which raised the pull-down reading by about 1.5%. The ``cal``
testbench now stops ripple and bounce after ``done``, and at tt it reads 50.021
and 49.996 ohm, the same as the sweep within 0.001 ohm (``signoff sim
signoff/zq_driver.toml cal --corner tt --samples 0``, extracted legs).

Pad at 50 MHz
~~~~~~~~~~~~~

.. figure:: pad.png
   :width: 100%

   Pad voltage at 50 MHz into 10 pF after calibration, in fast mode at tt, slow
   and fast, and in both modes at tt (extracted legs, other blocks schematic).
   Runs of commit cc6810c: ``signoff sim tb/datasheet.toml data --corner C --samples 0 --out
   build/datasheet/data_C`` for C = tt, slow, fast, drawn by
   ``scripts/plot_pad.py``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay, worse edge (ns)
     - Duty cycle (%)
     - Swing (% of VDDIO)
     - 20-80% edge, slower sense (ns)
   * - tt, fast mode
     - 2.246
     - 50.65
     - 99.998
     - 1.108
   * - tt, slow mode
     - 3.672
     - 49.07
     - 99.96
     - 2.735
   * - slow, fast mode
     - 2.845
     - 50.85
     - 99.995
     - 1.155
   * - slow, slow mode
     - 4.763
     - 49.45
     - 99.59
     - 3.462
   * - fast, fast mode
     - 1.838
     - 50.64
     - 99.999
     - 1.042
   * - fast, slow mode
     - 2.798
     - 49.12
     - 99.995
     - 2.111

The same runs give a slow-mode edge ratio of 2.405 at tt, 2.814 at slow and
2.016 at fast, a base-gate gap (``overlap``) of 0.214, 0.322 and 0.134 ns, and a
largest leg-gate excursion beyond its rails of 0.134, 0.120 and 0.150 V. The
turn-on device of each leg driver now takes its gate from a node of its own,
which the mode switch holds off in slow mode, so the fast-mode delay is back
below the 3.0 ns of the data path's timing budget (2.45 and 3.12 ns at tt and
slow in the previous release).

Calibration sequence
~~~~~~~~~~~~~~~~~~~~

.. figure:: sequence.png
   :width: 100%

   Trial codes of the replicas in each clock cycle after the reset release, the
   comparator output at each strobe, and ``done``, at tt (extracted legs, other
   blocks schematic, with 100 mV of VDD ripple and 50 mV of VSSD bounce). Run:
   ``signoff sim tb/datasheet.toml cal --corner tt --samples 0 --out
   build/datasheet/cal_tt``.

In the pull-up search a comparator output of 0 keeps the trial bit, and in the
pull-down search a 1 keeps it. Both pairs see their replica on the positive
input, and a weak pull-up replica pulls ZQ low while a weak pull-down replica
leaves the midpoint high.

Model figures
~~~~~~~~~~~~~

The Python model of the calibration runs the long mismatch histograms and the
temperature drift. Its parameters come from block simulations at the same
corner, and its codes are compared with one transistor calibration at every
corner (row ``model_codes``), as are its comparator inputs at each of the ten
strobes (row ``model_margin``, at most 2 mV).

.. figure:: model_codes.png
   :width: 100%

   Final codes over 10,000 mismatch samples at each corner (model, run:
   ``make histograms``).

.. figure:: model_impedance.png
   :width: 100%

   Calibrated impedance over 10,000 mismatch samples at each corner (model,
   run: ``make histograms``).

.. figure:: model_drift.png
   :width: 100%

   Impedance against temperature at the codes frozen at 27 C (solid) and with
   a new search at every 1 C (dashed), model, drawn by
   ``python3 scripts/plot_model.py`` from the four ``model`` runs that the
   calibration model's description names.

Layout of the legs
~~~~~~~~~~~~~~~~~~

.. figure:: legs.png
   :width: 100%

   The drawn ``legs`` block (layout, ``build/legs.gds`` drawn by
   ``layout/legs.py`` and pictured by ``scripts/plot_layout.py``), pull-up
   side on the left and pull-down side on the right. The shaded areas carry the
   substrate isolation marker.

Current density
---------------

Each ballast resistor is res_high_po, 2.85 um wide. The kit's models cover
0.5 mA/um. The worst sub-leg at the fast corner stays inside that range, as the
table shows. Every figure in it is from a run with the extracted legs and every
other block schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 14 14

   * - Case at fast
     - Current (mA)
     - Sub-legs on
     - Per sub-leg (mA)
     - Density (mA/um)
   * - Replicas in calibration, DC, worst cycle (RPU2 at code 11 against the
       first RPD trial, 16)
     - 10.05
     - 23
     - 0.437
     - 0.153
   * - Main pull-up at the rising data edge, 10 pF plus the pad's own
       5.3 pF
     - 63.45
     - 92
     - 0.690
     - 0.242
   * - Main pull-up, DC with the pad 0.15 V above VSSD, the largest an on
       sub-leg can carry
     - 68.40
     - 92
     - 0.743
     - 0.261
   * - Main legs in use at VDDIO/2 (49.15 ohm)
     - 36.6
     - 92
     - 0.398
     - 0.140

The replica figure is from ``signoff sim tb/datasheet.toml cal_current --corner
fast --samples 0 --out build/datasheet/cal_current_fast``, the ``cal``
testbench with ripple and bounce and with ZQ, the midpoint and the VDDIO supply
current saved. In each search cycle the current is averaged over 20 ns before
the strobe. RPU1's current is V(ZQ) / 200 ohm. The current of RPU2 and RPD in
series is the VDDIO supply current less the divider and leakage (104.7 uA),
which is the supply current less V(ZQ) / 200 ohm while RPU1 alone is on. Each
current is divided over the 12 + code sub-legs of the weaker replica in that
cycle.

The edge figure is the largest slope of the pad in ``signoff sim
tb/datasheet.toml data --corner fast --samples 0 --out build/datasheet/data_fast``
times the 10 pF load plus the larger of the two pad capacitances that the
``iv`` sweep at fast measures, divided over the 4 (12 + 11) sub-legs of the
pull-up. The codes are those of the ``iv`` run at fast, whose quiet
calibration is the same as the one in ``data``. The falling edge gives
61.31 mA over the same count of pull-down sub-legs. The slope is taken between
the time points that ngspice wrote. An earlier run of the same testbench,
before the charge tolerance was set and the latch input pair was widened, gave
a peak 4% lower, so the edge figure holds to a few percent. The edge and DC
rows are computed by ``python3 -m zqpad.iv edge
build/datasheet/data_fast/spec/data/fast build/datasheet/iv_fast/spec/iv/fast``
from that run and from ``signoff sim tb/datasheet.toml iv --corner fast
--samples 0 --out build/datasheet/iv_fast``. The edge peak lies below the DC
figure with the pad at the opposite rail, because the leg gates are still
ramping when the pad starts to move.

Every sub-leg of a half is the same cell, so in a nominal run each carries the
same share. Under mismatch a sub-leg carries more in proportion to its lower
resistance, and the worst figure keeps about half of the 0.5 mA/um range in
reserve for that.

Supply currents and untrimmed spread
------------------------------------

The idle and power-up figures below are from ``signoff run
signoff/zq_driver.toml`` in the CI run of commit cea4cca (``.ci/run`` on a
clean clone), with the legs extracted.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Limit
     - Result
   * - VDDIO current after calibration, pad static low and high (tt)
     - at most 1 uA
     - 0.026 uA
   * - VDDIO current with VDD absent (``powerup``), worst of four corners
     - at most 1 uA
     - 0.018 uA (slow)
   * - Pad current into 1 kohm to VDDIO/2 before ``done`` (``powerup``)
     - at most 1 uA
     - 1.26 to 1.72 uA, unmet
   * - Pad current less the pad net's C dV/dt, 100 ns windows (``powerup``)
     - at most 1 uA
     - 0.53 to 0.84 uA
   * - Cycles from reset release to ``done``, every corner
     - at most 40
     - 18

The untrimmed impedance at code 16 shows the spread that the calibration
removes. It is reported and has no limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pull-up at code 16 (ohm)
     - Pull-down at code 16 (ohm)
   * - tt
     - 50.02
     - 50.00
   * - slow
     - 60.42
     - 61.04
   * - fast
     - 40.37
     - 40.33
   * - slow_cold
     - 51.56
     - 51.41

These are from ``signoff sim tb/datasheet.toml untrimmed --corner C --samples 0
--out build/datasheet/untrimmed_C`` (extracted legs, pre-driver and level
shifters schematic, pad held at VDDIO/2).

Results
-------

Figures from ``signoff run signoff/zq_driver.toml`` in the CI run of commit
4636cf1 (``.ci/run`` on a clean clone with an empty HOME), with the legs
extracted and every other block from its schematic, unless marked model. The tt
figures of the data path and line rows come from the ``signoff sim`` runs of
commit cc6810c, whose circuits are those of 4636cf1 and whose worst figures the
CI run repeated exactly. That run ended SIGNOFF OPEN. Every row of the
specification was met, and all six planted faults were caught. Of the
project's rows ``powerup_pad`` and ``line_reversal`` are open, each recorded as
out of reach (see Open rows). The legs' own sign-off ended
SIGNOFF PASS. The pad waveform, I-V, sequence and current-density figures above
come from the separate ``signoff sim`` runs of ``make datasheet``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 15 25

   * - Row
     - Limit
     - tt
     - Worst corner
   * - Pad swing at 50 MHz into 10 pF
     - at least 90%
     - 99.998%
     - 99.995% (slow)
   * - Calibrated pull-up impedance
     - 42.5 to 57.5 ohm
     - 50.02 ohm
     - 49.15 ohm (fast)
   * - Calibrated pull-down impedance
     - 42.5 to 57.5 ohm
     - 50.00 ohm
     - 49.10 (fast) to 50.26 ohm (slow)
   * - Untrimmed impedance at code 16 (reported)
     - none
     - 50.02 and 50.00 ohm
     - 40.33 to 61.04 ohm
   * - Codes, with 10 mismatch samples at slow and fast
     - 4 to 27
     - 16 and 16
     - 11 to 23
   * - Cycles from reset release to done
     - at most 40
     - 18
     - 18
   * - Code shift under ripple and bounce
     - at most 1 LSB
     - 0
     - 0
   * - Core-to-pad delay, worse edge (also the data path budget)
     - at most 4 ns (3.0 ns)
     - 2.25 ns
     - 2.84 ns (slow)
   * - Duty cycle at 50 MHz
     - 45 to 55%
     - 50.65%
     - 50.91% (slow_cold)
   * - Extracted against schematic delay (slow)
     - at most 0.4 ns
     - 
     - 0.025 ns
   * - Idle VDDIO current, pad static (tt)
     - at most 1 uA
     - 0.027 uA
     - 
   * - Slow mode: edge over the fast-mode edge
     - at least 2.0
     - 2.40
     - 2.016 (fast)
   * - Slow mode: 20-80% edge
     - at most 4.0 ns
     - 2.74 ns
     - 3.46 ns (slow)
   * - Slow mode: core-to-pad delay
     - at most 5.0 ns
     - 3.67 ns
     - 4.76 ns (slow)
   * - Slow mode: duty cycle
     - 45 to 55%
     - 49.07%
     - 49.07% (tt)
   * - Slow mode: swing
     - at least 90%
     - 99.96%
     - 99.59% (slow)
   * - Base-gate gap, both modes and edges
     - at least 0.1 ns
     - 0.214 ns
     - 0.134 ns (fast)
   * - Leg-gate excursion beyond the rails, both modes
     - at most 0.2 V
     - 0.134 V
     - 0.150 V (fast)
   * - Far end of 50 ohm lines, slow mode: turn-back in the band
     - at most 0.05 V
     - 0.160 V
     - 0.254 V (slow_cold), none at slow, unmet
   * - Far end of 50 ohm lines: overshoot
     - at most 0.3 V
     - 0.192 V
     - 0.241 V (fast)
   * - Far end of the 1 ns line: delay, fast mode
     - at most 4.5 ns
     - 3.19 ns
     - 3.77 ns (slow)
   * - Model codes against the transistors (model)
     - at most 1 LSB
     - 0
     - 0
   * - Model comparator input against the transistors (model)
     - at most 2 mV
     - 0.087 mV
     - 0.346 mV (slow)
   * - Drift, -40 to 85 C after calibration at 27 C (model)
     - at most 12% (stretch)
     - 7.36%
     - 7.54% (slow)
   * - Error from -40 to 85 C, recalibrated at every 1 C (model)
     - at most 7% (stretch)
     - 2.72%
     - 3.91% (fast)
   * - Recalibration at VDDIO moved by 0.3 V, the worse half (``recal``)
     - 42.5 to 57.5 ohm
     - 49.16 ohm
     - 50.52 ohm (slow_cold)
   * - Error before that recalibration (``recal``, reported)
     - none
     - +2.35%
     - -2.82% (slow)
   * - Rising edges from the request to ``busy`` falling (``recal``)
     - at most 24
     - 18
     - 18
   * - Code bits changed by an aborted request, and ``done`` low after start-up (``recal``)
     - 0
     - 0
     - 0
   * - Pad current before done (powerup)
     - at most 1 uA
     - 1.36 uA
     - 1.72 uA (slow_cold), unmet
   * - Pad current less the pad net's C dV/dt (powerup)
     - at most 1 uA
     - 0.703 uA
     - 0.871 uA (slow_cold)
   * - Legs off after VDD falls through 1.0 V while driving
     - at most 1000 ns
     - 345 ns
     - 649 ns (slow)
   * - Lowest ``off`` over VDDIO, VDDIO ramp with VDD absent
     - at least 0.9
     - 
     - 0.931 (fast)
   * - Missing-clock timeout, clock stopped low and high
     - 0.5 to 5 us
     - 
     - 1.02 (fast) to 2.50 us
   * - Clock stopped in the pull-down phase, VDDIO current at the end of the stop (tt and slow_cold)
     - at most 1 uA
     - 0.049 uA
     - 0.013 uA (slow_cold)
   * - VDDIO current with VDD absent
     - at most 1 uA
     - 0.006 uA
     - 0.018 uA (slow)
   * - Comparator offset, 20 samples at slow and fast
     - at most 7.5 mV
     - 
     - 4.79 mV (slow)

Open rows
---------

These rows are unmet or not built in this release. Each stands in
``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Row or part
     - Status
     - Best figure or reason
   * - ``powerup_pad``
     - open, out of reach
     - 1.26 to 1.72 uA against 1 uA over the four corners (extracted legs, CI
       run of commit cea4cca, with the midpoint strap shielded). The peak
       is the pad capacitance following the testbench's VDDIO/2 load while
       VDDIO is removed, which no leg conducts. Four attempts are recorded
       with the row.
   * - ``line_reversal``
     - open, out of reach
     - the slow mode's far end turns back inside 0.3 to 0.7 VDDIO by 0.160 V at
       tt, 0.143 V at fast and 0.254 V at slow_cold on the 1 ns line, and at
       slow a slow-mode edge on the 2 ns line stays inside the band past the
       next ``din`` edge (``signoff sim`` runs of the ``line`` testbench on
       commit cc6810c, extracted legs). The fast mode turns back by nothing.
       Three attempts are recorded with the row.
   * - ``model_sweep``
     - open
     - with the supply terms read by bisection, a 100 mV VDD step at every
       strobe moves the pull-down code by 2 LSB at 2.00e-4 of the independent
       tap positions at tt and 2.75e-4 at slow, against 1e-5 (``make sweep``,
       model). Fast and slow_cold stay within 1 LSB, and the common tap sweep
       within 1 LSB at every corner.
   * - ``divider_current_fast``
     - open
     - the divider alone draws 104.2 uA at fast (VDDIO 3.6 V, low resistors)
       against its 80 uA budget line (schematic, ``make sweep``). The whole
       driver draws 104.7 uA from VDDIO besides the ZQ current during
       calibration there.
   * - ``ci_time``
     - open
     - aims of 30 min and 12,000 CPU-s. A clean clone of commit 4636cf1, with
       the ``line`` testbench, took 29 min 31 s and 12,468 CPU-s on an 8-core
       AMD EPYC machine where one calibration took 169 s of CPU. A clean clone of commit 889f3ad, with
       the ``recal`` testbench, took 71 min 55 s and 30,981 CPU-s on an 8-core
       AMD EPYC machine where one calibration took 293 s of CPU. A clean clone
       of commit cea4cca took 81 min 19 s and 35,553 CPU-s on a machine of the
       same description, in a session
       where one calibration took twice the CPU time of an earlier session
       (see the README, Run time). The CI run of commit e434956 took
       64 min 24 s and 29,018 CPU-s, and a clean clone of commit e203359 took
       27 min 10 s and 11,781 CPU-s on another 8-core machine of the same
       kind. Run times differ by about 2.4 times between such machines.
   * - ``vddio_valid``, ``vddio_ramp``
     - not built
     - a VDDIO-valid detector needs a reference that does not follow VDD. Until
       it exists, the sequencing rule under Power-up applies.
   * - ``legs_antenna``
     - tool
     - the sign-off command runs no antenna rules on the analog block, so a
       Magic antenna check stands in (``make antenna``). It finds no
       violation on the drawn legs and catches a planted one.
