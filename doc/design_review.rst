Design review
=============

The plan was reviewed before design work by reading it against the
specification, with concrete cases worked by hand. This table keeps each fault
that was shown, its fix, and the test or run that covers it. A status names the
run that made its figure. Figures are from the schematic unless a row says
otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 1
     - VDDIO rises before VDD, or VDD is up with reset low and no clock. Every
       level shifter settles by mismatch, so RPU2 and RPD can conduct together
       (about 19 mA), RPU1 can drive 12 mA into the ZQ resistor, and PAD can be
       driven onto a shared flash line.
     - high
     - ``por`` block with a VDD-present detector in the VDDIO domain that forces
       every shifter off below about 1.2 V. The search logic resets
       asynchronously.
     - Asynchronous reset covered by ``tests/rtl/zq_search_tb.sv``, passing.
       ``por`` forces every shifter off, and the ``powerup`` testbench runs
       VDDIO first with the clock stopped. ``iddio_novdd_ua`` is at most
       0.018 uA at the four corners. ``pad_leak_ua`` misses its 1 uA row and
       stands on the pending list with its figure. The ``por_ramp`` testbench
       ramps VDDIO with VDD absent through ``por`` and all 26 shifters. MIM
       capacitors hold ``off`` at 0.93 of VDDIO or more through a 10 us and a
       200 us ramp at every corner and crossing, and no shifter leaves its off
       state from 1.2 V of VDDIO up (``signoff sim ... por_ramp``, rows
       ``por_ramp_off`` and ``por_ramp_held``).
   * - 2
     - Reset is released while VDDIO ramps through 2.0 V. The switch share of
       each sub-leg is about 2.2 times its 3.3 V value, so both halves end near
       40 ohm once VDDIO settles, and ``cal_err`` stays low.
     - medium
     - ``por`` adds a VDDIO-valid detector (about 2.7 V) that holds the search
       in reset. The README tells the integrator to release ``rst_n`` only with
       VDDIO in range.
     - Rule stated under Ports in the README. The detector and its ramp
       testbench are not built and stand on the pending list.
   * - 3
     - At ss, -40 C, VDD 1.62 V and VDDIO 3.0 V a transmission-gate mux in the
       comparator path passes 1.5 V with 3.0 V of gate drive, does not settle an
       8-LSB step in the 50 ns high phase, and leaves the tail near 0.31 V.
     - medium
     - No mux in the signal path. Two NMOS pairs share the loads, pair A for ZQ
       against the upper tap and pair B for the midpoint against the lower tap,
       selected by their tails.
     - Topology built (``ip/preamp.spice``). ``make crossings`` at that corner
       (doc/crossings.rst): ``cal`` gives codes 18 and 18 and 49.94 and
       50.08 ohm, and the ``comparator`` testbench decides all 9 recovery cases
       correctly.
   * - 4
     - The 50 MHz ripple is five times the clock, so a free start offset decides
       whether any strobe meets a supply edge, and a square added above 1.98 V
       at the fast corner stresses the 1.8 V devices.
     - medium
     - Ripple steps between VDD and 100 mV below it and bounce between 0 and
       +50 mV. Both switch at every falling clock edge.
     - Built in ``tb/harness.spice``. In the ``cal`` waveform at tt (``signoff
       sim signoff/zq_driver.toml cal --corner tt``) each of the 18 falling
       clock edges meets a falling VDD step, and VDD stays between 1.70 and
       1.80 V.
   * - 5
     - The clock stops in the pull-down phase, so RPU2 and RPD draw 8.3 mA with
       ``done`` low and no ``cal_err``. The same happens if reset is released
       before the clock starts.
     - low
     - The analog enables come only from clocked states. A clock monitor
       (``ip/clock_monitor.spice``), enabled by ``en_bias``, raises ``lost``
       when the clock has not toggled for its timeout. ``zq_search`` takes
       ``lost`` as a second asynchronous reset, combined with ``rst_n`` and
       released through the same two-flop synchroniser.
     - The ``logic`` bench (RTL in Icarus) releases reset with the clock
       stopped in each of its 12 cases and finds every enable, ``done`` and
       ``cal_err`` low. It also stops the clock in the pull-down phase and
       raises ``clk_lost``, finds every output low 1 ps later, and after the
       restart the search ends with the model's codes on the 18th edge, with
       failures = 0. The ``clock_monitor`` testbench times out in 1.02 to
       2.50 us over the corners and crossings (0.89 to 2.73 us in 10 mismatch
       samples at slow, fast and slow_cold, ``signoff sim`` outside CI), with
       no ``lost`` pulse while a 10 MHz clock runs at 40 to 60% duty or while
       disabled. The ``clock_stop`` testbench stops the clock of the whole
       driver in the pull-down phase at tt and slow_cold. VDDIO current falls
       below 10 uA 1.60 and 2.55 us after the last edge and is 0.031 and
       0.005 uA at the end of the stop, ``done`` stays low, and after the
       restart the codes are 16/16 and 17/17 with ``done`` on the 18th edge
       and ``cal_err`` low (``signoff sim ... clock_stop``, legs extracted).
   * - 6
     - The comparator offset budget was 0.6%, but a gain of 3 with a 10 mV latch
       gives 13.5 mV (3 sigma), 1.8% of the pull-up resistance at slow.
     - low
     - 2.5 mV (1 sigma) input-referred for each pair with the latch. Divider
       switch below 0.05% of the string.
     - Divider switch 0.046% at slow (a divider block testbench run outside the
       repository). The ``comparator`` testbench, 20 samples each: at slow
       1 sigma 3.24 mV (pair A) and 2.85 mV (pair B), largest 7.52 mV, which
       missed the 7.5 mV row. With the latch input pair at 8/0.6 (from 4/0.3),
       ``signoff sim signoff/zq_driver.toml comparator --corner slow`` and
       ``--corner fast`` give 1 sigma 2.24 and 1.86 mV at slow, largest
       5.00 mV, and 1.81 and 1.43 mV at fast, largest 4.02 mV (schematic), so
       the row is met. Recovery errors stay 0 at all four corners.
   * - 7
     - ``.noise`` through a fully-on nfet_g5v0d10v5 reads low or nan in this
       kit, so the model's noise term would be wrong or missing.
     - medium
     - Noise taken from the preamplifier inputs with the real tap and a source
       resistance, switch noise added as 4kT·Ron and labelled an estimate.
     - The model's ``.noise`` run uses the real taps and the replica source
       resistance, with the switch share as a noiseless resistor, and adds
       4kT·Ron over the preamplifier's noise bandwidth as a labelled estimate.
       A negative, nan or infinite density fails the bench, which
       ``tests/test_model.py`` checks. v_n is 155 to 274 uV over the corners
       (``signoff sim ... model``, schematic preamplifier).
   * - 8
     - With a base of 8 LSB the stacked quantisation of RPU2 and RPD, the taps,
       the replica terms and the ripple reach +15.4% at the fast corner (57.7
       ohm).
     - high
     - Base of 12 LSB, taps at half the tt LSB (0.5045 and 0.4955 of VDDIO),
       ripple budgeted as 5 mV at the strobe.
     - Sizes built. In ``signoff run signoff/zq_driver.toml`` the
       pull-down impedance lies between 49.83 ohm (fast) and 51.22 ohm (slow) and the
       pull-up between 49.21 and 50.12 ohm. The 20 mismatch samples at slow and
       fast keep the codes between 10 and 23.
   * - 9
     - About 70 calibration transients of up to 3 minutes on about 1,300
       devices with a supply edge every 5 ns exceed 30 minutes of CI on 8 cores.
     - medium
     - 41 transients, mismatch samples at slow and fast only, ripple only in
       ``cal`` and ``ripple``, faults aimed at short testbenches.
     - One calibration transient at tt took 144 s on one ngspice thread with
       the schematic legs and 333 s with the extracted legs (``/usr/bin/time``).
       The CI run of commit 5908340 took 55 min 5 s and 24,538 CPU-s against
       30 min and 12,000 CPU-s. Three attempts and the analysis of the fixed
       costs are in the design failures, and the miss stands on the pending
       list.
   * - 10
     - A sub-leg near 4 kohm drawn at 0.35 um carries 2.7 mA/um at the fast
       rising edge and 1.3 mA/um in calibration, against the kit's 0.5 mA/um
       model range, with 2% mismatch per sub-leg.
     - medium
     - res_high_po 2.85 um wide and 37 um long, on the pad side, with its
       substrate capacitance counted in the pad load.
     - Sizes built. At fast the worst replica sub-leg in calibration carries
       0.437 mA, 0.153 mA/um (``signoff sim tb/datasheet.toml cal_current
       --corner fast``), and the worst main sub-leg at the rising data edge
       0.690 mA, 0.242 mA/um (``data`` and ``iv`` at fast, ``python3 -m
       zqpad.iv edge``), with a DC bound of 0.261 mA/um at the opposite rail.
       All are from runs with the legs extracted, against the kit's 0.5 mA/um,
       and the datasheet records them under Current density.
   * - 11
     - The search must flip its keep-bit sense between the phases, because pair
       A and pair B see their replica on the same input.
     - medium
     - The keep sense is inverted in the pull-down phase.
     - ``tests/rtl/zq_search_tb.sv`` runs both phases to codes 20 and 11, and 7
       and 24, passing. The ``logic`` bench checks the trial code and the keep
       decision of both phases against the model at every cycle, and the
       planted fault that leaves the sense unflipped in the pull-down phase
       gives failures = 174 on a patched copy (``signoff sim``); in CI it is a
       ``[[fault]]`` entry aimed at ``logic_bench``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 12
     - With VDD valid, the clock running and ``rst_n`` high while VDDIO ramps at
       1 V/ms, a 2.7 V detector starts the search and the codes freeze with
       VDDIO at 2.70 V. At 3.6 V the switch share has fallen, so the impedance
       ends near 16% low, and nothing recalibrates it.
     - medium
     - ``rst_n`` must stay low until VDDIO has settled within 3.0 to 3.6 V, and
       after the detector trips the search waits for the next ``rst_n`` pulse.
     - Not built. The shortest run that shows it, the
       ``untrimmed`` testbench at tt with VDDIO at 2.7, 3.0, 3.3 and 3.6 V
       (``signoff sim signoff/zq_driver.toml untrimmed --corner tt --at
       vddio=2.7,3.0,3.3,3.6``), moves code 16 from 52.79 to 49.15 ohm in the
       pull-up (-6.9%) and from 52.19 to 49.30 ohm in the pull-down (-5.5%). The
       case holds, at a smaller size than the 10% it assumed. The rule is under
       Ports in the README, and the detector and its ramp testbench stand on
       the pending list.
   * - 13
     - The rows on ripple shift, delay shift and model agreement have only a
       maximum. A signed difference (a code that falls by 3 LSB, an extracted
       delay 0.6 ns shorter) passes them.
     - medium
     - Every such figure is an absolute difference, the larger over both codes
       or both edges.
     - ``code_pu_shift_lsb`` and ``code_pd_shift_lsb`` are absolute and take the
       worse of two disturbed runs, tested with the change in both directions
       (``tests/test_zqpad.py``). The ``shift`` and ``model`` testbenches are not
       built, and their pending rows carry the same definition.
   * - 14
     - Ripple of 5 mV at the strobe can move the pull-down code by 2 LSB at the
       slow corner, and a testbench whose strobes all meet one edge polarity can
       miss it.
     - medium
     - Run ``ripple`` with both polarities. Keep the ripple at the strobe well
       below 5 mV.
     - The ``ripple`` testbench runs a quiet calibration,
       then one with VDD rising and one with VDD falling at every strobe. In
       ``signoff run signoff/zq_driver.toml`` both shifts are 0 LSB at all four
       corners. No supply filter was added, because in a comparator block
       testbench run outside the repository the threshold moved by less than its 0.25 mV sweep step under
       ripple at tt and slow, once 1 pF capacitors held the taps. The model
       sweep (``make sweep``, outside CI) moves both taps together across one
       LSB in tenths of an LSB, and each tap on its own over a 200 by 200 grid,
       and applies +100 and -100 mV of VDD at every strobe through the fitted
       a_A and a_B and the bounds of their 8 mV/V step. At slow, fast and
       slow_cold every code shift is 1 LSB or less. At tt, with both taps
       0.5 LSB low, the pull-down code moves by 2 LSB (17 to 15), and so it does
       at 4.25e-4 of the own-tap positions, a miss that stands on the pending
       list.

Second review of the plan for stages 2 and 3
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 2.1
     - The planted model fault (a divider unit moved between the halves) moves
       no impedance or code row, and the model reads the same faulted taps.
     - high
     - A ``model_fit`` bench with rows on both tap ratios, and the fault aimed
       at it.
     - ``model_fit`` prints both taps and the rows ``tap_hi_ratio`` and
       ``tap_lo_ratio`` judge them (0.50430 and 0.49530 at tt, schematic
       divider). The fault ``divider_unit_moved`` moved ``tap_hi_ratio`` to
       0.51329 at tt on a patched copy (``signoff sim``), and is a ``[[fault]]``
       entry of the CI run.
   * - 2.2
     - The model took its offset and leg ratio from other benches' results,
       and used a sigma as the offset of one nominal run.
     - medium
     - Each model bench runs its own block simulations, and compares a nominal
       run with the systematic offset only.
     - Each model bench runs its own DC runs of the legs and the divider, a
       threshold transient and ``.noise``, each in its own folder, and compares
       one quiet transistor calibration with the systematic offsets only.
       ``code_error_lsb`` was 0, 1, 0 and 0 at tt, slow, fast and slow_cold
       (``signoff sim ... model``, extracted legs); the CI run gives the
       figures of record.
   * - 2.3
     - At slow the strobe sees VDD - VSSD at 1.47 V for 10 ns, so a ``por``
       tripping in the old 1.0 to 1.5 V band turns every shifter off at each
       strobe.
     - medium
     - Both thresholds at 1.35 V or below, above the shifters' headroom, and no
       trip on a 20 ns dip to 1.35 V.
     - ``por`` testbench: thresholds 1.195 to 1.287 V over the four corners,
       shifters flip down to 1.093 V at slow_cold, no trip on the dip or the
       strobe dips. ``cal`` at slow with ``por`` gives codes 22 and 22,
       ``ripple`` at slow 0 and 0 LSB (``signoff sim``, legs extracted).
   * - 2.4
     - VDD first, then ``rst_n`` released while VDDIO ramps, freezes codes near
       40 ohm; the ``powerup`` bench ran only one order.
     - medium
     - The sequencing rule in the README and the datasheet. ``powerup`` runs
       both orders. The VDDIO-valid detector is left for later.
     - ``powerup`` runs both orders in one transient. With VDD first the VDDIO
       current stays below 0.04 uA with ``rst_n`` low. The detector stands on
       the pending list.
   * - 2.5
     - The CI count missed runs, and ``legs.toml`` ran after
       ``zq_driver.toml``.
     - medium
     - Count corrected, faults aimed at short benches, ``legs.toml`` beside
       ``zq_driver.toml``, one extracted calibration timed first.
     - ``make signoff`` starts both configurations at once. One extracted
       ``cal`` at tt took 334 s of CPU alone. The CI run time is in the
       README.

The replica rows and the midpoint clamp lie under one isolation region, and
the planted fault that moves RPD out of it is caught by LVS of ``legs``.
``replica_ratio`` is met at every corner (at most 2.9e-5%) and in 10 samples at
tt (at most 0.123%), extracted, and the hand estimate of the wiring in
doc/layout.rst gives 0.223 ohm on the worst pad path and 0.147 ohm on each
midpoint half.

Third review of the plan for the later modes
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 3.1
     - A slow mode made by weakening each leg's turn-on device spends most of
       its added time in the gate's dead travel up to threshold, so the slow
       mode's delay passes the 10 ns half-period at slow before the edge
       doubles at fast.
     - high
     - Step the conductance: the base leg at the edge with its turn-on slowed
       a little, the binary legs after one VDDIO-domain delay of about 2 ns,
       every turn-off at full speed. A block testbench before the rows.
     - ``tb/blocks/slew.sp`` at fast, slow and the two pre-driver crossings
       (doc/crossings.rst). The ``data`` testbench adds a slow-mode burst, and
       the rows ``slow_edge_ratio``, ``slow_edge``, ``slow_delay``,
       ``slow_duty``, ``slow_swing`` and ``overlap`` judge it at every corner.
       All were met at the four corners in the CI run of commit 35b57e9 (legs
       extracted), most thinly ``slow_edge_ratio`` 2.055 at fast and
       ``slow_delay`` 4.77 ns at slow. The fast-mode rows still hold
       (``delay`` 3.12 ns at slow, ``delay_shift`` 0.029 ns). With the
       pull-up gate capacitors of commit cea4cca the CI run reads
       ``slow_edge_ratio`` 2.055 at fast, ``slow_delay`` 4.83 ns at slow and
       ``overlap`` 0.145 ns at fast.
   * - 3.2
     - A background recalibration whose transfer waits for a synchronised
       ``oe`` low for two edges can load new codes 90 to 190 ns into live data
       when ``oe`` is low between two edges only, and a step from 01111 to
       10000 can pass through code 0 (117 ohm) or 31 (33 ohm) in the
       shifters' skew. A hold figure counted against the synchronised ``oe``
       reads 0 by construction.
     - medium
     - The whole recalibration runs in an idle window. The core requests it
       with ``oe`` low and holds ``oe`` low until ``busy`` falls. A
       synchronised ``oe`` high or ``lost`` aborts the search and keeps the
       codes, all ten bits load on one edge, and the datasheet states the
       nanosecond of shifter skew that a breach of the protocol exposes.
     - The ``recal`` testbench requests a recalibration with ``oe`` low
       after moving VDDIO by 0.3 V and aborts a second request by raising
       ``oe``. ``recal_impedance`` read 49.16 to 50.52 ohm, ``recal_cycles``
       18 and ``recal_abort`` 0 at the four corners, and ``busy`` fell on the
       third rising clock edge after ``oe`` rose (``signoff sim`` runs of
       ``recal`` on commit 500ccd4 and the CI run of commit 889f3ad, legs
       extracted). The logic bench checks
       the aborts on ``oe`` in settling, in each search phase and on the
       transfer edge, the abort on ``lost`` and a one-edge transfer of all
       ten bits, with 0 failures in 14 cases. The planted
       ``recal_abort_oe_ignored`` fault made 940 failures in the logic bench
       run on a patched copy. The datasheet states the protocol and the
       nanosecond of shifter skew under a breach.
   * - 3.5
     - A search that runs while the pad switches sees each edge's charge on
       the VDDIO decoupling and the package ringing through the taps, about
       10 mV at the comparator for one pad and 15 to 40 mV for a quad write
       (0.25 to 1 LSB).
     - medium
     - The recalibration runs with the pad at high impedance (3.2). Other
       pads on the ring are what the ripple and bounce of the ``cal`` and
       ``ripple`` testbenches stand for.
     - Every ``recal`` run holds ``oe`` low from before the request until
       ``busy`` falls, so the pad is at high impedance through each search
       that loads codes. The ``ripple`` and ``cal`` testbenches run as
       before. The aborted search of the ``recal`` testbench is the only one
       that sees the pad switch, and it loads nothing. No testbench runs a
       search beside other switching pads on the ring.
   * - note
     - ``powerup_pad`` counts the pad net's own capacitance following the
       load and a step coupled at the replica switch-over, which no leg
       conducts.
     - medium
     - Keep the row with its best figure, and add ``powerup_conduction``: the
       pad current less the pad net's C dV/dt over 100 ns windows, with C
       from an AC run with the legs off. Find where the step couples in.
     - ``powerup`` prints ``conduction_ua``, ``pad_cap_pf`` and
       ``switch_step_mv``. The step came from the midpoint strap under the pad
       collector (17.9 fF), now shielded (0.7 fF, step 0.09 to 0.13 mV),
       and ``signoff/legs.toml`` still passes. ``powerup_conduction`` read
       0.67 to 1.00 uA at tt, slow and fast and 1.086 uA at slow_cold in the CI
       run of commit 35b57e9. Its worst window was the pull-up gates catching
       up to VDDIO near 1.05 V on the first ramp, and a MIM capacitor from
       each pull-up gate to VDDIO in the leg drivers now holds them closer.
       In the CI run of commit cea4cca the row is met, 0.534 to 0.844 uA
       (worst at slow_cold). Closed.
   * - note
     - The model's mismatch histograms disagreed with the transistor samples
       at fast and slow, and its fit read ``a_a`` and ``a_b`` to one 8 mV/V
       ramp step and the comparator offsets to 0.5 mV.
     - medium
     - Read the thresholds to 0.1 mV and the supply terms to 0.1 mV/V, read
       the offsets finer, add ``model_margin_mv``, mend the term behind the
       spread, rerun the histograms and the sweep.
     - Thresholds by bisection to 2 uV, supply terms to about 0.04 mV/V
       (about 0.3 mV/V at slow_cold), comparator offsets by bisection. The
       replica conductance now follows the voltage across it, and
       ``model_margin`` is met at 0.02 to 0.35 mV at every corner (CI run of
       commit 35b57e9). The
       histograms also run the threshold shift of the ``cal`` square, which
       makes 16 of 16 transistor samples at 11 a 3.3% outcome at fast
       (doc/model.rst). ``model_sweep`` stays open.

Fourth review: the slow mode on a line, and the plan for the later stages
-------------------------------------------------------------------------

The built slow mode was run on 50 ohm lines with a flash input at the far end,
and the revised plan was read against the specification and the built circuit.
Findings 4.4 to 4.6 belong to later stages (the VDDIO-valid detector, the IBIS
view and the assembled core) and stay open here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 4.1
     - While only the base leg conducts in slow mode, the far end of a 50 ohm
       line stands inside the threshold band of a 3.3 V input until the binary
       legs arrive, and the unmatched source re-reflects the far-end
       capacitor's dip, so the edge turns back inside the band.
     - high
     - Raise the conductance without a plateau, and judge it on lines of 0.4,
       1 and 2 ns with 10 pF, band 0.3 to 0.7 VDDIO, on the same data path as
       the driver.
     - ``tb/blocks/slew_line.sp`` and the ``line`` testbench with the rows
       ``line_reversal``, ``line_overshoot`` and ``line_delay``. Three schemes
       were run (doc/attempts, ``line_reversal_1`` to ``_3``): a weak ramp per
       binary leg, a code-weighted ramp mirrored into each binary leg, and a
       clamp per binary leg. Each either removed the turn-back only by taking
       the slow-mode edge at fast below twice the fast-mode edge, or left it.
       The release keeps the delayed binary turn-on with a weak ramp beside it.
       ``line_reversal`` stays open with 0.143 to 0.254 V (``signoff sim``
       runs of commit cc6810c), and at slow a slow-mode edge on the 2 ns line
       stays inside the band past the next ``din`` edge. ``line_overshoot``
       and ``line_delay`` are met at tt, fast and slow_cold. The datasheet
       tells you to drive a clock on a longer trace in the fast mode.
   * - 4.2
     - The fast-mode ``delay`` at slow was 3.12 ns against the 3.0 ns budget,
       after a change that did four things at once.
     - medium
     - Measure each share, give the slow-mode blocks their own input buffers,
       take the mode switch out of the turn-on path.
     - Shares measured (doc/failures.rst): ``slew_base`` on the buses 47%,
       the doubled inverters 36%, the cut devices 18%, the third stack device
       0.4% of the added fall delay. ``slew_base`` now takes its own bus copies
       and each turn-on device a gate of its own. Row ``delay_budget``: 2.25,
       2.84, 1.84 and 2.20 ns at tt, slow, fast and slow_cold (``signoff sim``
       runs of ``data`` on commit cc6810c). Met. ``delay_shift`` 0.025 ns at
       slow.
   * - 4.3
     - Base gates left undriven in the slow burst between the slow branches'
       release and the turn-off, 0.45 V above VDDIO and 0.27 V below VSSD.
     - low
     - Drive every leg gate at every instant in both modes.
     - A weak ramp device on the turn-off node of every driver holds each
       gate, the bus copies release ``slew_base`` after the turn-off device
       conducts, and the lightest leg's turn-off devices are sized for
       3.5 LSB. Row ``gate_excursion`` over all twelve gates and both bursts:
       0.134, 0.120, 0.150 and 0.143 V at tt, slow, fast and slow_cold (the
       same runs). Met.
   * - 4.4
     - VDDIO-valid detector referred to VDD, its trip window and the wait in a
       state with a replica on.
     - high
     - A later stage.
     - Open: ``vddio_valid`` and ``vddio_ramp`` on ``signoff/pending``.
   * - 4.5
     - The IBIS converter's periodic stimulus drifts.
     - medium
     - A later stage, with single edges from a settled state.
     - Open: the IBIS view is not built.
   * - 4.6
     - The assembled core on one substrate shorts VSSA to VSSD, and a DC row on a
       capacitance-only extraction cannot fail.
     - medium
     - A later stage.
     - Open: the comparator, divider and pre-driver are not drawn yet.
