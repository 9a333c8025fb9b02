Calibration model
=================

The Python package ``model/`` follows the calibration as equations. You use it
to predict the codes at a corner, to compare them with one transistor
calibration, to follow the impedance over temperature at frozen codes and to
draw mismatch histograms. Every parameter is taken from block simulations that
the bench runs at the same corner, in its own folder, through the kit models
and netlists that ``signoff`` supplies.

Equations
---------

The replica conductance at code ``c`` is ``G_R(c) = (12 + c) g``, where ``g`` is
one replica sub-leg at VDDIO/2. A main leg of the same code has
``G_M(c) = 4 G_R(c) (1 + e_ratio)``, and its impedance is ``1 / G_M(c)``. The
pull-up and pull-down sub-legs have their own ``g`` (``g_sub`` and
``g_sub_pd``).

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
   * - ``g_sub``, ``g_sub_pd``, ``e_ratio``
     - DC operating points of the extracted ``legs`` with the pad and replica
       nodes at VDDIO/2, all sub-legs on, at -40, 27 and 85 C in one ngspice
       process (``legs/``)
     - ``g_sub_pu_us``, ``g_sub_pd_us``, per temperature, ``e_ratio_pu_pct``,
       ``e_ratio_pd_pct``
   * - switch share
     - the same run, one extracted ``leg_p`` and ``leg_n`` beside the array
     - ``switch_share_pu_pct``, ``switch_share_pd_pct``
   * - ``k_hi``, ``k_lo``
     - DC operating point of ``divider`` with its switch on (``divider/``)
     - ``tap_hi_ratio``, ``tap_lo_ratio``
   * - ``v_os_a``, ``v_os_b``, ``a_a``, ``a_b``
     - one transient of divider, bias, preamplifier and latch, with the replica
       nodes driven through their Thevenin resistance at the model's codes.
       Each pair sees a 20-strobe ramp of 16 mV across its tap, once with quiet
       supplies and once with VDD stepping down 100 mV at every strobe
       (``thresholds/``)
     - ``v_os_a_mv``, ``v_os_b_mv``, ``a_a_mv_per_v``, ``a_b_mv_per_v``
   * - ``v_n``
     - ``.noise`` of the preamplifier with the real taps, the latch held in
       reset and the replica source resistance (``noise/``)
     - ``v_n_a_uv``, ``v_n_b_uv``, with the simulated part and the switch
       estimate printed beside each

The threshold is read to one ramp step (0.8 mV), so ``a_a`` and ``a_b`` are
resolved to 8 mV/V. The ``model`` bench also runs one quiet calibration of the
whole driver on ``tb/harness.spice`` (``cal/``) and prints the model's codes,
the transistors' codes, ``code_error_lsb`` and ``drift_pct``. The model with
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
     - 3.24 mV for pair A and 2.85 mV for pair B (1 sigma), from the 20 mismatch
       samples at slow in the CI sign-off run of ``signoff/zq_driver.toml``
       (schematic), used at every corner
   * - noise
     - one draw of ``v_n`` at every decision

Every nominal parameter of the histograms comes from a ``model_fit`` run that
the script starts at each corner under ``build/histograms/``.

Results
-------

Each column is one run of ``signoff sim build/wip/model.toml model --corner
CORNER``, a copy of ``signoff/zq_driver.toml`` with the two model benches added.
Taps and comparator figures come from the schematic blocks, sub-leg figures
from the extracted legs, codes of the transistors from one quiet calibration of
the whole driver with the extracted legs, and the remaining rows from the
model.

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
   * - ``e_ratio``, larger half (%)
     - 0.0002
     - 0.0001
     - 0.0003
     - 0.0002
   * - ``v_os_a``, ``v_os_b`` (mV)
     - -0.025, -0.024
     - -0.010, -0.011
     - -0.033, -0.030
     - -0.016, -0.018
   * - ``v_n`` pair A, pair B (uV)
     - 209, 212
     - 272, 274
     - 155, 157
     - 170, 172
   * - model codes
     - 16, 16
     - 22, 23
     - 11, 11
     - 17, 17
   * - transistor codes
     - 16, 16
     - 22, 22
     - 11, 11
     - 17, 17
   * - ``code_error_lsb``
     - 0
     - 1
     - 0
     - 0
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

At slow the model keeps the last pull-down bit (code 23) with the midpoint
0.03 mV above its threshold, and the transistors drop it (code 22). That margin
is far below the 0.8 mV step of the threshold ramp and the 0.27 mV of noise, so
the two agree to within the resolution of the fit. The supply terms ``a_a`` and
``a_b`` read -8.0 mV/V at tt and slow (one ramp step) and below 0.02 mV/V at
fast and slow_cold (no step).

.. figure:: model_drift.png
   :width: 100%

   Impedance after calibration at 27 C (model), with the main-leg resistance of
   the extracted legs from the same DC run scaled to the frozen code. Drawn by
   ``python3 scripts/plot_model.py`` from the logs of the four ``model`` runs in
   the table above.

The histograms below come from ``python3 -m model.histograms --config
build/wip/model.toml`` (seed 20261224, 10,000 samples a corner). Every sample
at every corner lies inside both the 15% window (42.5 to 57.5 ohm) and the 7%
window (46.5 to 53.5 ohm).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - codes (pu, pd)
     - pull-up (ohm)
     - pull-down (ohm)
     - yield, 15% and 7%
   * - tt
     - 16, 16
     - 49.97 to 50.08
     - 49.94 to 50.05
     - 100%, 100%
   * - slow
     - 21 to 23, 21 to 24
     - 48.33 to 51.29
     - 47.47 to 51.81
     - 100%, 100%
   * - fast
     - 10 to 11, 10 to 11
     - 49.09 to 51.42
     - 49.06 to 51.39
     - 100%, 100%
   * - slow_cold
     - 16 to 17, 16 to 17
     - 49.74 to 51.57
     - 49.59 to 51.41
     - 100%, 100%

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
thresholds by ``a_a dV`` and ``a_b dV``. The threshold ramp of ``model_fit``
reads ``a_a`` and ``a_b`` only to one ramp step (8 mV/V), so every point is
also run with each term at both ends of that step, in all nine combinations.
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
     - 28.95
     - -7.99, -7.99
     - 1, 2 (miss)
     - 2, 4.25e-4 (miss)
     - 47.45 to 52.82
     - 47.43 to 52.79
   * - slow
     - 22, 23
     - 21.74
     - -8.02, -8.02
     - 1, 1
     - 1, 0
     - 49.04 to 52.03
     - 48.14 to 50.99
   * - fast
     - 11, 11
     - 38.29
     - 0.02, 0.02
     - 1, 1
     - 0, 0
     - 48.10 to 52.52
     - 48.05 to 52.47
   * - slow_cold
     - 17, 17
     - 30.51
     - 0.01, 0.01
     - 1, 1
     - 0, 0
     - 48.94 to 52.46
     - 48.79 to 52.31

The figures are from the model (``make sweep``), with its parameters fitted in
that run from the schematic divider, bias, preamplifier and latch and the
extracted legs. The pull-up never moves by more than 1 LSB on either grid.

At tt with both taps 0.5 LSB (14.5 mV) low, the first pull-up decision keeps
its bit by 0.03 mV. A 100 mV step lowers the upper threshold by 0.8 mV, the bit
is dropped and the pull-up ends at 15 instead of 16. The pull-down search then
runs against RPU2 at code 15. With ``a_b`` at the upper end of its ramp step
(0.01 mV/V) the lower threshold does not move, and the pull-down ends at 15
instead of 17. The pull-down search inherits every pull-up flip through RPU2,
so it moves by 2 LSB whenever the pull-up flips and its own last decision lies
close to its boundary in the same direction. On the grid of own tap positions
this happens at 4.25e-4 of the positions at tt with the fitted terms, and at
none at the other corners.

Two changes were tried in the model at tt, on the 1000 by 1000 grid of own tap
positions (a script run outside the repository with the ``tap_grid`` function
of ``model/sweep.py`` and the tt fit of the run above). A supply filter on the
comparator that cuts ``a_a`` and ``a_b`` tenfold leaves the share at 1.71e-4
(4.18e-4 unfiltered on that grid). A hundredfold cut leaves no position above
1 LSB on that grid, but a pull-up threshold that lies closer to its boundary
than the 0.008 mV step still flips, and ``tests/test_sweep.py`` shows the 2 LSB
shift for any nonzero coupling with both thresholds on their boundaries. No
filter was built in transistors for that reason. The row stays open on the
pending list.
