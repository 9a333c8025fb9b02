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
     - 2.31 and 2.48
     - 1.99 and 2.13
     - 1.74 and 1.85
     - 2.61 and 2.79
   * - ``predriver_path``: non-overlap of ``dnb`` and ``up``, rise and fall (ns)
     - 0.17 and 0.36
     - 0.08 and 0.30
     - 0.06 and 0.23
     - 0.21 and 0.46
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
runs of the ``predriver`` subcircuit of commit cc6810c at code 10001. The
non-overlap there is taken at the ``bbm`` outputs, before the leg drivers. The
wider pull-down inputs of the leg drivers load ``dnb`` more than before, so its
rising edge comes later and this gap is smaller than in the previous release
(0.21 ns at ``ff_res_high``), while the leg drivers' faster turn-off keeps the
gap at the base gates, which the ``overlap`` row judges, at 0.17 ns or more at
both pre-driver crossings (Slow mode at the pre-driver crossings, below). The
other rows are from the last ``make crossings`` run, which came before the
leg-driver hold capacitors and the reset release synchroniser and has not been
repeated since. Every figure meets the rows of the four sign-off corners. With
five loads in series the VDDIO current of ``por`` at ``ff_hot_1v62`` is
0.080 uA, inside its 0.1 uA budget (it was 0.133 uA with three). In the last
``make crossings`` run the whole calibration met its rows at every crossing,
which covers the crossing run of the review's finding 3.

Slow mode at the pre-driver crossings
-------------------------------------

The ``slew`` block testbench (``tb/blocks/slew.sp``) drives the ``predriver``
subcircuit into the extracted legs and 10 pF at code 16, with a 50 MHz pattern
in fast mode, ``oe`` low while ``slew`` rises, then the same pattern in slow
mode. The ``line`` testbench drives the same data path at the codes of the
model's search into the 0.4, 1 and 2 ns lines. Both ran at the two crossings
that stress the pre-driver, with ``signoff sim tb/crossings.toml BENCH --corner
CORNER --samples 0`` on commit cc6810c. Edges are 20-80%, delays run from
``din`` at the shifter input to the pad at VDDIO/2 (to the far end for the
line), and the gap is the ``overlap`` figure of the base-leg gates.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ss_cold_3v0``
     - ``ff_hot_1v62``
   * - fast mode: edge, rise and fall (ns)
     - 1.20 and 1.21
     - 0.94 and 0.98
   * - slow mode: edge, rise and fall (ns)
     - 3.00 and 2.91
     - 2.43 and 2.36
   * - edge ratio, rise and fall
     - 2.50 and 2.40
     - 2.57 and 2.41
   * - fast mode: delay, rise and fall (ns)
     - 2.32 and 2.50
     - 2.00 and 2.15
   * - slow mode: delay, rise and fall (ns)
     - 4.09 and 3.93
     - 3.33 and 3.23
   * - smallest gate gap, fast and slow mode (ns)
     - 0.263 and 0.368
     - 0.174 and 0.290
   * - slow mode: pad high and low at the end of each half-period (V)
     - 2.968 and 0.018
     - 3.598 and 0.002
   * - largest leg-gate excursion beyond its rails (V)
     - 0.109
     - 0.124
   * - line: codes from the model
     - 18/18
     - 14/14
   * - line: slow-mode turn-back in the band (V)
     - 0.184 (2 ns line)
     - 0.185 (1 ns line)
   * - line: overshoot (V)
     - 0.190
     - 0.227
   * - line: ``din`` to far end of the 1 ns line, fast mode (ns)
     - 3.41
     - 3.15

Both crossings meet the slow-mode rows of the four sign-off corners (ratio at
least 2.0, edge at most 4.0 ns, delay at most 5.0 ns, gap at least 0.1 ns) and
the gate excursion (at most 0.2 V). On the lines they meet ``line_overshoot``
and ``line_delay``, and miss ``line_reversal`` as the sign-off corners do. The
fast mode turns back by nothing on any line.

