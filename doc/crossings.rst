Crossings
=========

The four corners of sign-off pair slow transistors with high resistors, a low
VDD and a hot die, and the reverse. The ranges of the specification also allow
the crossings below, which are run outside CI. Each block's shortest testbench
and one calibration ran once at each crossing, nominal (no mismatch sample),
with the schematic of every block and the drawn legs extracted, by this
command:

::

    make crossings

It calls ``signoff sim tb/crossings.toml BENCH --corner CORNER --samples 0``
for the testbenches ``predriver_path``, ``slew``, ``untrimmed``, ``comparator``,
``por``, ``por_ramp``, ``clock_monitor`` and ``cal`` and writes each log under
``build/crossings/``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - VDDIO (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ``ss_cold_3v0``
     - ss
     - 1.62
     - 3.0
     - -40
     - high
   * - ``ff_hot_1v62``
     - ff
     - 1.62
     - 3.6
     - 85
     - low
   * - ``ff_res_high``
     - ff
     - 1.98
     - 3.6
     - -40
     - high
   * - ``ss_res_low``
     - ss
     - 1.62
     - 3.0
     - 85
     - low

Results
-------

.. list-table::
   :header-rows: 1

   * - Testbench and figure
     - ``ss_cold_3v0``
     - ``ff_hot_1v62``
     - ``ff_res_high``
     - ``ss_res_low``
   * - ``cal``: codes (pull-up and pull-down)
     - 18 and 18
     - 14 and 14
     - 17 and 17
     - 16 and 16
   * - ``cal``: impedance, pull-up and pull-down (ohm)
     - 49.94 and 50.08
     - 49.33 and 50.85
     - 49.29 and 49.86
     - 49.69 and 51.39
   * - ``cal``: done (cycles)
     - 16
     - 16
     - 16
     - 16
   * - ``untrimmed``: pull-up and pull-down at code 16 (ohm)
     - 53.38 and 52.69
     - 45.73 and 46.51
     - 51.00 and 50.89
     - 49.52 and 50.42
   * - ``predriver_path``: pad rise and fall from ``din`` (ns)
     - 2.48 and 2.61
     - 2.10 and 2.24
     - 1.84 and 1.93
     - 2.80 and 2.95
   * - ``predriver_path``: non-overlap, rise and fall (ns)
     - 0.35 and 0.37
     - 0.27 and 0.31
     - 0.21 and 0.24
     - 0.44 and 0.48
   * - ``comparator``: offset, pair A and pair B (mV)
     - -0.020 and -0.019
     - -0.024 and -0.020
     - -0.017 and -0.016
     - -0.019 and -0.015
   * - ``comparator``: recovery errors
     - 0 of 9
     - 0 of 9
     - 0 of 9
     - 0 of 9
   * - ``por``: thresholds, rising and falling VDD (V)
     - 1.289 and 1.250
     - 1.188 and 1.169
     - 1.192 and 1.178
     - 1.311 and 1.285
   * - ``por``: lowest VDD at which every shifter flips (V)
     - 1.051
     - 0.808
     - 0.971
     - 0.911
   * - ``por``: dip and strobe trips
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
   * - ``por``: VDDIO current (uA)
     - 0.008
     - 0.080
     - 0.038
     - 0.013
   * - ``por_ramp``: lowest off over VDDIO, VDD absent
     - 0.948
     - 0.932
     - 0.945
     - 0.936
   * - ``clock_monitor``: timeout, clock stopped low and high (us)
     - 2.498 and 2.498
     - 1.378 and 1.379
     - 1.630 and 1.632
     - 1.494 and 1.494
   * - ``clock_monitor``: lost pulses, running and disabled
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - 0 and 0

The ``por``, ``por_ramp`` and ``clock_monitor`` rows come from ``signoff sim
BENCH --corner CORNER --samples 0`` runs of the current ``por`` and
``clock_monitor`` at each crossing, made one by one outside ``make crossings``
while those testbenches were built. The ``predriver_path`` rows come from
``signoff sim tb/crossings.toml predriver_path --corner CORNER --samples 0``
runs of the pre-driver of this release, with the slow-mode gate stacks and the
capacitors that hold each pull-up gate near VDDIO during a VDDIO ramp. The
other rows are from the last ``make crossings`` run, which came before the
leg-driver hold capacitors and the reset release synchroniser and has not been
repeated since. Every figure meets the rows of the four sign-off corners. With
five loads in series the VDDIO current of ``por`` at ``ff_hot_1v62`` is
0.080 uA, inside its 0.1 uA budget (it was 0.133 uA with three). In the last
``make crossings`` run the whole calibration met its rows at every crossing,
which covers the crossing run of the review's finding 3.

Slow mode at the pre-driver crossings
-------------------------------------

The ``slew`` block testbench (``tb/blocks/slew.sp``) drives the shifters, the
break-before-make, both delay blocks and the six leg drivers into the extracted
legs and 10 pF at code 16, with a 50 MHz pattern in fast mode, ``oe`` low while
``slew`` rises, then the same pattern in slow mode. It ran at the two crossings
that stress the pre-driver with ``signoff sim tb/crossings.toml slew --corner
CORNER --samples 0`` on the design of this release. Edges are 20-80%, delays
run from ``din`` at the shifter input to the pad at VDDIO/2, and the gap is the
``overlap`` figure of the base-leg gates.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ss_cold_3v0``
     - ``ff_hot_1v62``
   * - fast mode: edge, rise and fall (ns)
     - 1.20 and 1.21
     - 0.94 and 0.98
   * - slow mode: edge, rise and fall (ns)
     - 3.04 and 3.04
     - 2.48 and 2.48
   * - edge ratio, rise and fall
     - 2.53 and 2.51
     - 2.62 and 2.53
   * - fast mode: delay, rise and fall (ns)
     - 2.54 and 2.71
     - 2.15 and 2.34
   * - slow mode: delay, rise and fall (ns)
     - 4.19 and 4.01
     - 3.37 and 3.31
   * - smallest gate gap, fast and slow mode (ns)
     - 0.360 and 0.299
     - 0.215 and 0.184
   * - slow mode: pad high and low at the end of each half-period (V)
     - 2.949 and 0.025
     - 3.596 and 0.003

Both crossings meet the slow-mode rows of the four sign-off corners (ratio at
least 2.0, edge at most 4.0 ns, delay at most 5.0 ns, gap at least 0.1 ns).
Code 16 is two codes stronger than the calibrated code at ``ff_hot_1v62`` (14)
and two weaker than at ``ss_cold_3v0`` (18), so the edges of the first are a
little faster, and those of the second a little slower, than a calibrated
part's.
