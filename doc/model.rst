Calibration model
=================

The Python package ``model/`` follows the calibration as equations. You use it
to predict the codes at a corner, to compare them with one transistor
calibration, to follow the impedance over temperature at frozen codes or with a
new search at every temperature, and to draw mismatch histograms. Every
parameter is taken from block simulations that the bench runs at the same
corner, in its own folder, through the kit models and netlists that ``signoff``
supplies.

Equations
---------

The replica conductance at code ``c`` is ``G_R(c) = (12 + c) g``, where ``g`` is
one replica sub-leg at VDDIO/2. A main leg of the same code has
``G_M(c) = 4 G_R(c) (1 + e_ratio)``, and its impedance is ``1 / G_M(c)``. The
pull-up and pull-down sub-legs have their own ``g`` (``g_sub`` and
``g_sub_pd``).

A sub-leg's conductance falls with the voltage ``V`` across it, because the
switch and the poly resistor are not linear. In the decisions it is
``g (1 + b1 (V - VDDIO/2) + b2 (V - VDDIO/2)^2)``, with ``b1`` and ``b2`` fitted
for each half, and ZQ and the midpoint are solved as fixed points of their
dividers. With a constant ``g`` the model put the comparator input up to 7.3 mV
away from the transistors' at trials 200 mV off the tap.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Decision
     - The search logic keeps the trial bit while
   * - pull-up (pair A)
     - ``VDDIO R_ZQ G_R / (1 + R_ZQ G_R) < k_hi VDDIO + v_os_a + v_n + a_a dV``
   * - pull-down (pair B)
     - ``VDDIO G_PU2 / (G_PU2 + G_PD) > k_lo VDDIO + v_os_b + v_n + a_b dV``

``search`` runs the two five-bit searches of ``rtl/zq_search.sv`` in the same
order: one edge to power up, three to settle, pull-up bits on edges 5 to 9, the
hand-over on edge 10, pull-down bits on edges 11 to 15 and ``done`` on edge 16.
Each decision is returned as (edge, phase, trial code, keep), and ``cal_err`` is
set when either code ends at 0 or 31. The logic testbench imports
``model.equations`` for its expected codes.

The sub-leg conductance over temperature is the quadratic through its values at
-40, 27 and 85 C. For ``drift_pct`` the codes are found at 27 C, held, and the
main-leg impedance is followed from -40 to 85 C. The figure is the largest
absolute change of either half.

``drift_recal_pct`` follows the idle-window recalibration instead. Both
figures are taken on a 1 C grid from -40 to 85 C. For ``drift_recal_pct`` the
whole search is run again at every step, at the corner's VDDIO and with the
same systematic offsets, and the main-leg impedance at that temperature is
taken at the new codes. The figure is the largest absolute error of either
half against the 50 ohm target (``R_ZQ / 4``), so it contains the rounding to a
whole code, which ``drift_pct`` does not. The bench also prints
each half (``drift_recal_pu_pct``, ``drift_recal_pd_pct``), the codes found at
-40, 27 and 85 C (``recal_code_pu_m40c`` to ``recal_code_pd_85c``) and
``recal_failed_searches``, the number of grid steps whose search ended at code 0
or 31. The logic discards such a search and keeps the old codes, which the
model does not follow, so the figure holds only while that count is zero.

Parameters at run time
----------------------

Both command benches (``model_fit`` and ``model``) run the same block
simulations, each in a subfolder of ``$SIGNOFF_DIR``.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Parameter
     - Simulation
     - Figure printed
   * - ``g_sub``, ``g_sub_pd``, ``e_ratio``, ``b1``, ``b2``
     - DC operating points of the extracted ``legs`` with the pad and replica
       nodes at VDDIO/2, all sub-legs on, at -40, 27 and 85 C in one ngspice
       process, and two more at the corner with VDDIO/2 - 0.3 V and
       VDDIO/2 + 0.3 V across the replica rows (``legs/``)
     - ``g_sub_pu_us``, ``g_sub_pd_us``, per temperature, ``e_ratio_pu_pct``,
       ``e_ratio_pd_pct``, ``g_sub_pu_bias_pct_per_v`` and ``_per_v2`` and the
       same for ``pd``
   * - switch share
     - the same run, one extracted ``leg_p`` and ``leg_n`` beside the array
     - ``switch_share_pu_pct``, ``switch_share_pd_pct``
   * - ``k_hi``, ``k_lo``
     - DC operating point of ``divider`` with its switch on (``divider/``)
     - ``tap_hi_ratio``, ``tap_lo_ratio``
   * - ``v_os_a``, ``v_os_b``, ``a_a``, ``a_b``
     - one transient of divider, bias, preamplifier and latch, with the replica
       nodes driven through their Thevenin resistance at the model's codes.
       Each pair's threshold is found by a 14-strobe bisection over 16 mV
       about its tap, which brackets it to 2 uV, once with quiet supplies and
       once with VDD stepping down 100 mV for 10 ns at every strobe
       (``thresholds/``)
     - ``v_os_a_mv``, ``v_os_b_mv``, ``a_a_mv_per_v``, ``a_b_mv_per_v``
   * - threshold under the ``cal`` square
     - the same bisection under the 50 MHz square of the ``cal`` testbench
       (VDD 100 mV low and VSSD 50 mV high, falling at every strobe), read
       against the quiet taps
     - ``ripple_shift_a_mv``, ``ripple_shift_b_mv``, ``ripple_tap_hi_mv``,
       ``ripple_tap_lo_mv``
   * - ``v_n``
     - ``.noise`` of the preamplifier with the real taps, the latch held in
       reset and the replica source resistance (``noise/``)
     - ``v_n_a_uv``, ``v_n_b_uv``, with the simulated part and the switch
       estimate printed beside each

The bisection resolves ``a_a`` and ``a_b`` to about 0.04 mV/V. At slow_cold
repeated runs with other time steps move the threshold by up to 0.05 mV, so
there the two terms are known to about 0.3 mV/V only. The ``model`` bench also
runs one quiet calibration of the whole driver on ``tb/harness.spice``
(``cal/``) and prints the model's codes, the transistors' codes,
``code_error_lsb``, ``drift_pct`` and ``drift_recal_pct`` (row ``drift_recal``,
at most 7%, a stretch row). It reads the comparator input (ZQ less the upper
tap, or the midpoint less the lower tap) from that run just before each
of the ten strobes and prints the largest difference from the model's input at
the same trial code as ``model_margin_mv`` (row ``model_margin``, at most
2 mV). The model with
its systematic offsets alone is compared with that run, because a nominal
transistor run has no random offset. The model is never tuned on the
transistor result.

Estimates
---------

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so the switch
share of each replica source resistance is a noiseless resistor in the
``.noise`` run. Its noise is added as 4kT Ron over the preamplifier's noise
bandwidth, where Ron is the switch share measured in the ``legs`` run. That
term is printed as ``v_n_a_switch_estimate_uv`` and ``v_n_b_switch_estimate_uv``
and is an estimate. A negative, infinite or nan noise density fails the bench.

The histograms (``python3 -m model.histograms``) take these statistics:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Term
     - Source
   * - divider units and sub-leg resistors
     - the kit's res_high_po body and head matching coefficients, read from the
       kit's global model parameters at run time, with the drawn widths and
       lengths
   * - sub-leg switches
     - the kit's g5v0d10v5 threshold matching coefficient over the square root
       of the gate area, times 3 for the kit's binning terms, over an overdrive
       of VDDIO less 0.9 V (an estimate)
   * - comparator offset
     - 1 sigma of the 20 mismatch samples of the ``comparator`` testbench
       (schematic, bisection to 2 uV): 1.82 mV for pair A and 1.48 mV for pair
       B at fast, 2.16 and 1.86 mV at slow, which tt and slow_cold also take
   * - noise
     - one draw of ``v_n`` at every decision

Every nominal parameter of the histograms comes from a ``model_fit`` run that
the script starts at each corner under ``build/histograms/``. The same draws are
run twice, quiet and with both thresholds moved by ``ripple_shift_a_mv`` and
``ripple_shift_b_mv``, because the transistor samples of ``cal`` run under the
square and the quiet model does not.

Results
-------

Each column is one run of ``signoff sim signoff/zq_driver.toml model_fit model
--corner CORNER --samples 0`` with the model and benches of this release, made
before the midpoint strap of the legs was shielded and the slow mode added. Taps and comparator
figures come from the schematic blocks, sub-leg figures from the extracted
legs, codes and comparator inputs of the transistors from one quiet
calibration of the whole driver with the extracted legs, and the remaining rows
from the model. The rows of the recalibrated codes and ``drift_recal`` come
from later runs of ``signoff sim signoff/zq_driver.toml model --corner CORNER
--samples 0`` on commit ec9c5c6 with the recalibration added to the model
(schematic blocks, extracted legs, model). Those runs gave the same codes,
``model_margin_mv`` and ``drift_pct`` as the table. No search on the grid ended
at code 0 or 31. The CI run gives the figures of record.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - slow
     - fast
     - slow_cold
   * - ``tap_hi_ratio``
     - 0.50430
     - 0.50427
     - 0.50432
     - 0.50435
   * - ``tap_lo_ratio``
     - 0.49530
     - 0.49527
     - 0.49533
     - 0.49536
   * - sub-leg at the corner, pull-up (uS)
     - 178.5
     - 147.8
     - 221.2
     - 173.2
   * - sub-leg at the corner, pull-down (uS)
     - 178.6
     - 146.3
     - 221.4
     - 173.7
   * - ``b1``, pull-up and pull-down (%/V)
     - -1.75, -2.52
     - -2.33, -3.59
     - -1.32, -1.87
     - -1.00, -1.36
   * - ``v_os_a``, ``v_os_b`` (mV)
     - 0.094, 0.119
     - 0.143, 0.162
     - 0.124, 0.146
     - 0.002, 0.059
   * - ``a_a``, ``a_b`` (mV/V)
     - -4.01, -4.05
     - -5.86, -5.89
     - -1.56, -1.59
     - -2.05, -1.65
   * - threshold shift under the ``cal`` square, A and B (mV)
     - 2.71, 2.72
     - 3.27, 3.27
     - 1.85, 1.86
     - 2.71, 2.66
   * - ``v_n`` pair A, pair B (uV)
     - 209, 212
     - 272, 274
     - 155, 157
     - 170, 172
   * - model codes
     - 16, 16
     - 22, 22
     - 11, 11
     - 17, 17
   * - transistor codes
     - 16, 16
     - 22, 22
     - 11, 11
     - 17, 17
   * - ``code_error_lsb``
     - 0
     - 0
     - 0
     - 0
   * - ``model_margin_mv``
     - 0.087
     - 0.346
     - 0.021
     - 0.245
   * - codes frozen at 27 C
     - 16, 16
     - 20, 20
     - 12, 12
     - 19, 19
   * - ``drift_pct``
     - 7.36
     - 7.54
     - 7.36
     - 6.91
   * - codes recalibrated at -40, 27, 85 C, pull-up
     - 14, 16, 18
     - 18, 20, 22
     - 11, 12, 14
     - 17, 19, 21
   * - codes recalibrated at -40, 27, 85 C, pull-down
     - 14, 16, 18
     - 18, 20, 22
     - 11, 12, 14
     - 17, 19, 22
   * - ``drift_recal_pu_pct``
     - 2.07
     - 1.66
     - 2.55
     - 1.70
   * - ``drift_recal_pd_pct``
     - 2.72
     - 2.78
     - 3.91
     - 3.20
   * - ``drift_recal_pct``
     - 2.72
     - 2.78
     - 3.91
     - 3.20

At fast the last pull-up decision sees +0.119 mV in the transistors and in the
model, against a threshold of 0.124 mV, so the quiet calibration sits 5 uV from
the boundary between codes 10 and 11. At slow the last pull-down decision sees
-0.588 mV against the model's -0.633 mV.

.. figure:: model_drift.png
   :width: 100%

   Impedance after calibration at 27 C (model, solid), with the main-leg
   resistance of the extracted legs from the same DC run scaled to the frozen
   code, and with a new search at every 1 C (model, dashed). Drawn by
   ``python3 scripts/plot_model.py`` from the logs of the four ``model`` runs on
   commit ec9c5c6 with the recalibration added.

The histograms below come from ``make histograms`` (``python3 -m
model.histograms``, seed 20261224, 10,000 samples a corner), run with the same
design as the table above. It took 7 min 37 s of CPU on an 8-core AMD EPYC
machine. Every sample at every corner lies inside both the 15% window (42.5 to
57.5 ohm) and the 7% window (46.5 to 53.5 ohm).

.. list-table::
   :header-rows: 1
   :widths: 14 24 24 19 19

   * - Corner
     - codes (pu, pd), quiet
     - codes under the ``cal`` square
     - pull-up (ohm)
     - pull-down (ohm)
   * - tt
     - 16, 16
     - 16, 16
     - 49.97 to 50.08
     - 49.94 to 50.05
   * - slow
     - 22; 22 (65.4%) and 23 (34.6%)
     - 22; 22 (97.2%) and 23 (2.8%)
     - 49.71 to 49.82
     - 48.78 to 50.32
   * - fast
     - 10 (49.7%) and 11 (50.3%), both halves
     - 10 (19.1%) and 11 (80.8%), both halves
     - 49.09 to 51.42
     - 49.06 to 51.39
   * - slow_cold
     - 17, 17
     - 17, 17
     - 49.74 to 49.83
     - 49.59 to 49.68

The transistor samples of ``cal`` at fast (seeds 1 to 16) all gave codes 11 and
11, and all 10 at slow gave 22 and 22. Against the quiet model that outcome has
a probability near 1e-5 at fast. The ``cal`` samples run under the square,
which raises both taps by 1.4 to 2.2 mV at the strobe while the replica nodes
stay put, and the old supply term, one 10 ns VDD step, caught a fifth of that
shift. Under the square the model gives 16 of 16 at fast a probability of 3.3%
and 10 of 10 at slow 75%. The comparator sigma taken from the bisection
samples is also smaller than the 3.24 and 2.85 mV that the coarse ramp read.

The relative 1-sigma mismatch taken from the kit is 0.52% for a divider unit
and 0.22 to 0.34% for a sub-leg, the switch term included.

.. figure:: model_codes.png
   :width: 100%

   Codes of 10,000 mismatch samples of the model at each corner, drawn by
   ``python3 -m model.histograms``.

.. figure:: model_impedance.png
   :width: 100%

   Calibrated impedance of the same samples (model), with the 15% and 7% limits.

Sweep under strobe ripple
-------------------------

The sweep shows how close a comparator threshold can sit to a code boundary
before a supply step at the strobe moves a code. You run it outside CI with
``make sweep`` (``python3 -m model.sweep``). At each corner it first runs
``signoff sim signoff/zq_driver.toml model_fit --corner CORNER --samples 0
--out build/sweep/CORNER`` and reads the printed parameters, so every figure
comes from block simulations made for that run. With ``--fitted`` it reads the
logs already in those folders instead.

Both divider taps are moved together from -0.5 to +0.5 LSB of their own
replica node (ZQ for the upper tap, the RPU2-RPD midpoint for the lower one) in
steps of 0.1 LSB. At every threshold the search is run quiet, then with VDD
100 mV above and 100 mV below its value at every strobe, which is the step that
the ``ripple`` testbench's square makes at each strobe. The step moves the
thresholds by ``a_a dV`` and ``a_b dV``, with both terms as the bisection of
``model_fit`` reads them. Both lie 40 to 150 steps of its resolution from
zero, so no bounds are run.
The ratio error ``e_ratio`` is swept across one LSB of impedance about its
fitted value. It acts on the main legs alone, so it widens the impedance range
and leaves the codes unchanged. Noise is left out, and the systematic offsets
are kept.

A second grid moves each tap on its own over one LSB of its node, 200 positions
a side, with the fitted ``a_a`` and ``a_b``. Mismatch leaves each threshold
anywhere within its LSB, so the share of grid positions at which a code moves by
more than 1 LSB is the share of parts that would show it under this ripple.

The code shift of each rippled run is taken against the quiet run at the same
threshold, as in the ``ripple`` testbench. A shift above 1 LSB on either grid is
printed as a miss, and the script then exits with status 1. The per-threshold
codes go to ``build/sweep/thresholds.txt`` and the summary to
``build/sweep/summary.txt``.

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 16 16 16 14 14

   * - Corner
     - codes
     - LSB at ZQ (mV)
     - ``a_a``, ``a_b`` (mV/V)
     - largest shift, pu and pd, common sweep (LSB)
     - largest shift and share above 1 LSB, pd, own taps
     - pull-up (ohm)
     - pull-down (ohm)
   * - tt
     - 16, 16
     - 29.37
     - -4.01, -4.05
     - 1, 1
     - 2, 2.00e-4 (miss)
     - 47.45 to 52.82
     - 49.12 to 52.79
   * - slow
     - 22, 22
     - 22.12
     - -5.86, -5.89
     - 1, 1
     - 2, 2.75e-4 (miss)
     - 49.04 to 52.03
     - 48.12 to 51.01
   * - fast
     - 11, 11
     - 38.75
     - -1.56, -1.59
     - 1, 1
     - 1, 0
     - 48.10 to 52.52
     - 48.05 to 52.47
   * - slow_cold
     - 17, 17
     - 30.78
     - -2.05, -1.65
     - 0, 0
     - 1, 0
     - 48.94 to 52.46
     - 48.79 to 52.31

The figures are from the model (``make sweep``, 8 min 1 s of CPU on the same
machine, run with the same design as the histograms), with its parameters fitted
in that run from the schematic divider, bias, preamplifier and latch and the
extracted legs. The pull-up never moves by more than 1 LSB on either grid, and
on the common sweep no code moves by more than 1 LSB at any corner.

The pull-down search inherits every pull-up flip through RPU2, so it moves by
2 LSB whenever the pull-up flips and its own last decision lies close to its
boundary in the same direction. On the grid of own tap positions this happens
at 2.00e-4 of the positions at tt and 2.75e-4 at slow, against 1e-5, and at
none at fast and slow_cold. With the ramp-step bounds the share was 4.25e-4 at
tt and zero at slow, because the coarse ramp read ``a_a`` and ``a_b`` as 8 mV/V
at tt and slow alike. The sweep still models the ``ripple`` square as
``a_a`` times 100 mV, while the bisection under the ``cal`` square reads 1.85 to
3.27 mV of threshold shift, five to ten times more.

Two changes were tried in the model at tt with the earlier coarse fit, on the
1000 by 1000 grid of own tap positions (a script run outside the repository with
the ``tap_grid`` function of ``model/sweep.py``). A supply filter on the
comparator that cuts ``a_a`` and ``a_b`` tenfold left the share at 1.71e-4
(4.18e-4 unfiltered on that grid). A hundredfold cut left no position above
1 LSB on that grid, but any nonzero coupling still gives the 2 LSB shift with
both thresholds on their boundaries, as ``tests/test_sweep.py`` shows. No
filter was built in transistors. The row stays open on the pending list.
