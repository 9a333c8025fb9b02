Design failures
===============

Each entry is a failure met while the first circuit was brought up, with its
cause and the fix that is in the design now. Figures are from the schematic, most of them from block testbenches that
were run outside the repository while each block was sized.

Break-before-make with an interlock was too slow
------------------------------------------------

The first ``bbm`` fed the buffered phases back into NAND3 gates. At the slow
corner its delay was 1.16 and 1.31 ns and the non-overlap 0.68 and 1.0 ns,
because the whole turn-off chain of one phase sat in series with the turn-on of
the other. The interlock was removed. The ordering now comes from ``ls_data``,
whose ``out`` and ``outb`` are each buffered from the opposite side of the
cross-coupled pair, so one can rise only after the other has fallen.

Non-overlap collapsed at the fast corner
----------------------------------------

Without the interlock the non-overlap at the fast corner was 0.13 ns at the
``bbm`` outputs and 0.044 ns at the leg gates, because ``gp`` turned off more
slowly than ``gn`` turned on. The first buffer inverters in ``ls_data`` are now
skewed (NMOS 0.8 um against PMOS 3 um) and the turn-off stages in ``bbm`` and
``leg_driver`` are faster. An NMOS of 0.6 um overshot to 0.77 ns at the slow
corner, so 0.8 um was kept.

Light legs lagged the heavy ones
--------------------------------

With every width in ``leg_driver`` scaled by the leg weight, the weight-1 leg
switched 0.08 ns after the weight-16 leg, because every gate net carries a
fixed 100 um of feed wire. The widths now scale with the weight plus 0.4 LSB,
which brings the spread to 0.04 ns or less.

Divider halves did not share a centroid
---------------------------------------

The first divider generator placed all units of the upper half on one side of
the centre unit and all of the lower half on the other. The generator now
alternates sides at every step, and the two halves end within half a pitch of
each other.

Comparator remembered the previous decision
-------------------------------------------

The preamplifier output has a time constant of about 12 ns, so several
millivolts of the previous cycle's swing were still on the 74 kohm loads at
the next strobe, which flipped decisions on 2 mV inputs. A PMOS in the latch now
shorts ``inp`` to ``inn`` from the decision until the next rising clock edge.
The ss corners still failed, which the next entry explains.

VDD ripple reached the comparator through the taps
--------------------------------------------------

The divider taps have a source resistance near 10 kohm, and the input pair's
gate-drain capacitance turned every ripple edge into a differential kick of
about 1.5 mV. A 1 pF MOS capacitor on each tap holds the taps still at the
strobe. With it, the threshold under ripple moved by less than the 0.25 mV
step of a block sweep at tt and slow, run outside the repository. The
capacitors were later removed, because they held the previous input (see
"Comparator kept the previous input on its taps"), and the ``ripple`` bench is
the check that the code still holds under ripple without them. In the CI run
with the legs extracted, both codes shift by 1 LSB at fast, which meets the
1 LSB row with no margin; they shifted by 0 with the capacitors.

Preamplifier gain at the slow corner
------------------------------------

Input pairs of 50 um gave a gain of 2.76 at the slow corner, below 3. The pairs
are now 100 um wide and the loads longer, for a gain of 3.11. An RC filter on
the load supply was tried and removed, because it cost load headroom and gain
for almost no rejection.

Icarus ran only once in an ngspice process
------------------------------------------

The ``ripple`` and ``zq_fault`` testbenches first ran their calibrations as
separate transients with ``alterparam`` and ``reset``. The reset reloads the
circuit, but the Icarus co-simulation cannot start a second time in the same
process, so the second calibration ran against a co-simulator with no ports
(``mismatched XSPICE/co-simulator input counts: 3/0``). Both testbenches now run
their calibrations in one transient and pulse ``rst_n`` between them. The
ripple squares and the ZQ fault are switched in the testbench while ``rst_n``
is low.

Comparator kept the previous input on its taps
----------------------------------------------

In the ``comparator`` testbench, a 2 mV input right after 200 mV of the other
sign was decided wrongly in 9 of 9 cases at slow, 6 of 9 at slow_cold and at ss
-40 C (VDD 1.62 V, VDDIO 3.0 V), and 5 of 9 at tt. Three memories added up. The
1 pF tap capacitors, behind the divider's 13.6 kohm and with both taps joined
through one unit, gave the tap node a time constant near 40 ns, so a 200 mV
step coupled through the pair still held the tap 2.3 mV off at the strobe. The
6 uA tails slewed the source nodes slowly after each large step. At the phase
switch, pair A's source node floated and its tap-side device went on charging
it, which left the loads 7 mV apart and both taps 2.5 mV high at the first pair
B strobe. The tap capacitors were removed, the tails now carry 24 uA into
18.5 kohm loads, both tails run while the bias is on, and the phase steers each
pair's drains to the loads or to VDD. All nine cases pass at tt, slow, fast,
slow_cold and both crossings, and the gain is 3.23 or more at every corner
(``tb/blocks/comparator_gain.sp``). The preamplifier now draws about 54 uA from
VDD during calibration, up from 12 uA.

Latch decisions depended on the time step
-----------------------------------------

With ngspice's default truncation-error tolerance and a 0.5 ns step, the latch
resolved 10 mV inputs the wrong way while the preamplifier outputs had the
right sign. A 0.02 ns step decided them correctly. The ``comparator`` bench
sets ``trtol=1``, which agreed with the 0.02 ns run within 0.001 mV of the
threshold at a fifth of its run time. The whole-driver benches already run at
``trtol=1``, because ngspice lowers the tolerance to 1 whenever a circuit holds
XSPICE devices (the bridges and the d_cosim search logic), and says so in every
``cal``, ``ripple``, ``data``, ``idle``, ``zq_fault`` and ``powerup`` log of the
CI run (``Reducing trtol to 1 for xspice 'A' devices``).

Comparator offset shared by both pairs
--------------------------------------

In the first CI run one of 20 samples at slow read 7.52 mV against the 7.5 mV
row, with 1 sigma 3.24 mV for pair A and 2.85 mV for pair B. The two pairs'
offsets correlated at 0.84, so most of the spread sat in the loads and the
latch that both pairs share. Loads drawn at four times the area (2/114 in place
of 1/57) left it unchanged within the sampling spread (3.62 and 3.00 mV, largest
9.01 mV at slow), so they were put back. The latch input pair went from 4/0.3 to
8/0.6, which brought 1 sigma to 2.24 and 1.86 mV and the largest to 5.00 mV at
slow (4.02 mV at fast), with no recovery error at any corner.

Power-on detector spread over the corners
-----------------------------------------

The first ``por`` had a thick NMOS sensing VDD against a PMOS load from VDDIO.
Its trip moved by 0.19 V over the corners (0.95 V at slow to 1.14 V at
slow_cold), mostly with temperature and VDDIO, which is wider than the window
between the shifters' 1.09 V headroom and 1.35 V. The sense stage now runs
from VDD with a 914 kohm res_high_po load and a 1/12 sense device, and trips
between 1.195 and 1.287 V. A 0.42/8 translation load with its gate on VDD drew
0.29 uA from VDDIO at tt against a 0.1 uA budget; three 0.42/20 devices in
series bring it to 0.036 uA.

Power-up testbench forward-biased the pad
-----------------------------------------

The first ``powerup`` bench held the 1 kohm pad load at a fixed VDDIO/2. With
VDDIO at 0 this forward-biased the pull-up drain junctions and 801 uA flowed at
the start. The load is now two 2 kohm resistors on a copy of the VDDIO ramp.

Bbm turn-off at the slow corner
-------------------------------

The pull-up turn-off of ``bbm`` was 0.407 ns at slow against its 0.4 ns budget
(``tb/blocks/predriver_path.sp``). The output NMOS went from 10 to 13 um, and
the input devices that drive its gate from 6 to 8 um. The turn-on and turn-off
of both phases are now 0.35 to 0.38 ns at slow and the non-overlap 0.20 to
0.48 ns over the four corners.

Via arrays of the legs off the grid
-----------------------------------

The first ``layout/legs.py`` snapped each edge of each via cut to the 5 nm grid
separately, so some via1 cuts were 0.145 um and some via2 cuts 0.205 um, which
both DRC decks reported. The array origin is now snapped once and every cut is
placed at an exact multiple of the pitch in database units.

Wide straps of the legs too close to the tap rails
--------------------------------------------------

Pad and midpoint straps widened to 6.55 um in the middle channel became wide
metal, which needs 0.4 um of space, and sat 0.35 um from the tap rails. The
wide part now starts 1 um past the row end.

Gate wiring of the legs far above its reservation
-------------------------------------------------

The first floorplan ran every gate bus the full row length to met2 trunks in
the side channels, which gave gp0 256 fF and gp_base 328 fF against 4.7 and
56 fF reserved. The trunks moved to met4 over the centre of each side and the
small bits sit beside the centre, which brings gp0 to 49 fF and gp_base to
201 fF. Both still exceed the floorplan estimate, because a bit's four rows
span about 330 um, so the reservations in ``ip/legs_wireload.spice`` were
raised to the extracted values plus about 10% and the ``shift`` and ``data``
rows are judged again with them.

Ratio testbench read the pull-up current with the wrong sign
------------------------------------------------------------

ngspice gives a source's current as positive into its + terminal, so the first
``tb/ratio.sp`` read every pull-up current as negative and printed no figure.
The signs were corrected, and the testbench still prints nothing when any
current is not positive.

Quiet testbenches stepped at every ripple edge
----------------------------------------------

The harness ran the ripple squares in every testbench and gated them off where
the run is quiet, but each square edge is still a breakpoint, so the quiet
runs took the short steps of the rippled ones. Quiet testbenches now start the
squares after their end, and ``ripple`` starts them just before its second
calibration. With a 5 ns largest step, the ``idle`` run at tt went from 8,452
to 4,182 time points and from 501 to 366 s of CPU on a loaded machine, with the
same current within 0.1%.

CI time over its aim
--------------------

The CI run with the extracted legs took 66 min 3 s on 8 cores and 29,986 s of
CPU against aims of 30 min and 12,000 s. Three attempts were made on the long
transients, each without dropping a run, a corner or a sample.

1. Quiet testbenches start the ripple squares after their end, and every
   calibration runs with a 5 ns largest step (the entry above). This roughly
   halved the time points of the quiet runs.
2. The KLU sparse solver was tried on one calibration and gave no speedup,
   because the matrix factor is under a fifth of the analysis time. It is not
   used.
3. Simulator tolerances were measured on one calibration at fast, alone on the
   machine. The truncation-error tolerance has no effect, because ngspice
   already lowers it to 1 for a circuit with XSPICE devices. Device bypass cut
   the analysis by 17% but moved the comparator's thresholds by 0.5 mV at slow,
   so it is not used. Gear integration took 31% more iterations. Ripple
   squares with smooth edges and no breakpoints saved 5% and would change the
   stimulus, so they were not kept. A charge tolerance of 1e-13 C cut the time
   points by 43% but moved the fast calibration from codes 11 and 11 to 12 and
   13, and 1e-12 C decided a 2 mV recovery case of the ``comparator`` bench
   wrongly. A charge tolerance of 3e-14 C cut the time points from 5,469 to
   4,023 and the CPU time from 329 to 266 s, left the codes and impedance at
   fast and slow unchanged (within 0.001 ohm) and the comparator thresholds
   within 0.001 mV. It is set for every bench in ``signoff/zq_driver.toml``.
   With it, the quiet calibration of ``ripple`` at fast lands on code 11
   instead of 10 and the shift reads 0 LSB instead of 1, which shows that the
   fast pull-up threshold lies within the simulator's tolerance of a code
   boundary.

Two costs stay, whatever the step control. Every run that holds the legs spends
about 60 to 75 s of CPU before the analysis starts, because ngspice expands the
kit's device subcircuit, with all its model bins, once for each of the 473
thick-oxide sub-leg devices (the schematic legs cost the same 51 s of
expansion as the extracted ones, and the cost grows faster than the device
count). The lock's run table holds about 50 such runs and about 50 calibration
equivalents at 200 to 270 s each. Beside seven other runs a calibration also
takes about 1.7 times its CPU time alone (580 s against 333 s), because the
runs compete for the shared cache and memory. The CI time therefore stays on
the pending list with the figure of the last CI run.

A clean clone of commit 35b57e9 took 63 min 48 s and 27,570 s of CPU on an
8-core AMD EPYC machine, on which one calibration alone takes 136 s of CPU.
That release added the slow-mode burst to ``data``, the bisection searches of
``comparator`` and of the model benches and the second ngspice process of
``powerup``. No run of another commit was made on that machine, so the share
of each addition was not measured. A clean clone of commit cea4cca, which
adds six capacitors to the leg drivers, took 81 min 19 s and 35,553 s of CPU
on a machine of the same description in a later session, in which one
calibration alone took 275 s of CPU, and 268 s on commit c506708 (the
circuits of 35b57e9).

Reset held low from time zero was no edge
-----------------------------------------

The first logic testbench declared ``rst_n`` low in its declaration. Icarus
applies that value before any process starts, so the asynchronous reset branch
never ran, and the first case gave 134 failures with every output unknown. The
testbench now leaves ``rst_n`` unknown at power-on and then drives it low,
which is a falling edge, as the reset test does.

No case ended the pull-down search alone at an end of the range
---------------------------------------------------------------

With the first ten cases of the logic bench, a search logic whose ``cal_err``
ignored ``rpd_code`` passed, because only the ZQ cases reached code 0 or 31 and
in those the pull-up search did too. Two cases were added with pair B stuck low
and stuck high, which end the pull-down search at 0 and 31 with the pull-up at
16. The logic bench reports 5 failures against that slip.

Planted divider fault first dropped two units
---------------------------------------------

``scripts/gen_divider.py`` pairs the two halves with ``zip`` when it
interleaves them. Moving one unit makes the halves 72 and 74 units long, so the
first version of the planted fault silently dropped the last two lower units,
the one to VSSA among them. The patch now appends the leftover lower units
after the loop, and the faulted copy keeps all 147 units with the lower end on
VSSA.

Model's threshold transient ended before its last decision
----------------------------------------------------------

The first threshold deck of the model stopped one clock period after the last
ramp strobe, so the rising edge that reads that decision was missing and the
comparator reader refused the run. The ramp mark now falls at the end of the
last ramp, and the run goes on 1.5 periods past it.

Pull-down impedance read with the ground bounce on
--------------------------------------------------

The ``cal`` testbench kept the 0 to 50 mV VSSD bounce running while it held the
pad at VDDIO/2 after ``done``, and took the pull-down as V(PAD)/I against the
bench ground. The mean bounce of 25 mV lowered the pull-down current, so
``r_pd_ohm`` read about 1.5% high: 50.83 against 50.00 ohm from the quiet I-V
sweep at tt, 49.83 against 49.10 at fast and 51.22 against 50.26 at slow
(extracted legs, ``signoff sim tb/datasheet.toml cal`` and ``iv``). The pull-up
agreed within 0.13 ohm. Ripple and bounce now stop at 1740 ns, after ``done``
and before the pad is driven, so the impedance is measured quietly, as the
calibration alone is meant to see them.

Pull-down code moves 2 LSB under strobe ripple at a common tap shift
--------------------------------------------------------------------

In the model sweep at tt, with both divider taps 0.5 LSB (14.5 mV) low, the
first pull-up decision keeps its bit by 0.03 mV. A VDD step at the strobe,
with the fitted a_A of -8 mV/V, lowers the upper threshold by more than that,
so the pull-up ends at 15 instead of 16. RPU2 takes that code, and the
pull-down then ends at 15 instead of 17. The pull-down search inherits every
pull-up flip through RPU2, so it moves by 2 LSB whenever the pull-up flips and
its own last decision lies near its boundary in the same direction.

The sweep first applied 5 mV of VDD at the strobe, which is the budget's
threshold disturbance and not the testbench's supply step. It now applies the
100 mV step that the ``ripple`` testbench's square makes at every strobe, and
a second grid moves each tap on its own over one LSB. With the fitted terms,
4.25e-4 of those positions move the pull-down by 2 LSB at tt, and none at the
other corners (``make sweep``, model). Two changes were tried in the model on a
1000 by 1000 grid at tt. Cutting a_A and a_B tenfold, as a supply filter on
the comparator would, leaves 1.71e-4 of the positions. Cutting them a
hundredfold leaves none on that grid, but the 2 LSB shift remains for any
nonzero coupling when both thresholds sit on their boundaries. No filter was
built in transistors, and the row stays open.

Leg gates stepped when the pre-driver woke on a VDDIO ramp
----------------------------------------------------------

While VDDIO ramped with VDD absent, no thick-oxide device conducted below about
1.3 V at ss and -40 C, so every pre-driver node sat where its capacitances
divided VDDIO, with pm of the base leg driver near 0.4 V and gp_base at 0.72 of
VDDIO. When the chain woke at 1.38 V, pm fell in 4 ns and the 62 um output PMOS
lifted gp_base by 0.39 V, which put 9.07 uA into the 1 kohm pad load of the
``powerup`` bench through the legs' gate-drain capacitance. Three attempts were
run at slow_cold (``tb/blocks/legs_powerup.sp`` and ``signoff sim ... powerup``,
extracted legs). A capacitor from pm to VSSD alone removed that step and left a
-1.70 uA step when gn fell. A second capacitor from nm to VDDIO removed that
too, and the first-ramp peak fell to 1.11 uA, the pad capacitance following the
load. Both capacitors at half size still left a 4.7 uA step. The full-size pair
is kept. It costs 0.14 ns of delay at slow (2.70 to 2.84 ns) and raises
``hiz_ns`` at slow from 12.7 to 20.5 ns. The row stays unmet at 3.06 to
4.16 uA, because the peak is now at the replica switch-over during
calibration, and the pad capacitance following the bench's VDDIO/2 load alone
draws 1.27 to 1.73 uA while VDDIO is removed.

Antenna script failures passed as success
-----------------------------------------

The first antenna script called Tcl's ``clock`` command, which Magic's
interpreter here does not provide. The script stopped before the check and
Magic still exited with status 0. The parser now requires every step's line in
order and the closing ``antenna: done``. The first clean run also left two
feedback areas with no violation printed, both extraction warnings from the
dummy switches, so the script now clears the feedback before ``antennacheck``
and the parser requires the count to agree with the violations printed.

Power-on detector released the shifters on a VDDIO ramp
-------------------------------------------------------

With VDD absent and VDDIO ramping in 10 us at slow_cold, no thick-oxide device
of ``por`` conducted below about 1.4 V of VDDIO. ``hold``, ``holdb`` and
``off`` sat where their own capacitances divided VDDIO (0.34, 0.5 and 0.3 of
it), so the shifters were not held at all. At 1.39 V the buffer woke with
``hold`` still low, and ``off`` fell to 0 V until the 0.42/20 loads lifted
``hold`` at 1.5 V. MIM capacitors now hold each node near its off state while
nothing conducts: 3 by 3 um from VDDIO to ``hold``, 8 by 8 um from ``holdb`` to
VSSD and 20 by 20 um from VDDIO to ``off``. A kept path (two 0.42/4 PMOS with
gates on VDD and ``holdb``) holds ``hold`` high with VDD absent and carries no
current with VDD present. ``off`` now stays at 0.93 of VDDIO or more on a
10 us and a 200 us ramp at every corner and crossing (``tb/blocks/por_ramp.sp``,
schematic, ``signoff sim ... por_ramp``). Every shifter holds its off state from
1.0 V of VDDIO up. A 5 by 5 um hold capacitor delayed the falling trip to
1.161 V at slow, under its 1.15 V floor by too little margin, so 3 by 3 um is
used (1.180 V).

Power-on detector current at the hot fast crossing
--------------------------------------------------

The three 0.42/20 loads of ``por`` drew 0.133 uA from VDDIO at ff, 85 C, VDD
1.62 V and VDDIO 3.6 V, against its 0.1 uA budget. Five in series draw
0.080 uA there and 0.021 uA at tt (schematic, ``signoff sim ... por``). The
weaker load and the hold capacitor slow the response to a VDD loss while the
pad is driven (``hiz_ns`` in the ``powerup`` testbench, below).

Fixed testbench windows assumed done on the 16th edge
-----------------------------------------------------

The testbenches and the model's calibration deck placed the ripple gates, data,
output enable and the end of each transient at fixed times after a ``done`` on
the 16th rising edge. The reset release synchroniser moved ``done`` to the
18th edge (1900 ns), so every such time moved by 200 ns. The model's deck was
found still ending at 1760 ns, where it would have seen no ``done``, and now
ends at 1960 ns.

Mirror ratio of the clock monitor
---------------------------------

The first clock monitor mirrored its reference with one 4.2/4 um PMOS diode
into 0.42/4 um ramp sources, meant as a 10 to 1 ratio. A planted fault that
widens one source tenfold shortened the timeout only 3 to 5.4 times. At tt the
diode needed 1.29 V of gate drive, so the reference was 2.8 uA rather than the
6 uA estimated, and each narrow source carried about a fifth of it. In this
PDK the narrow PMOS carries more current for its width than the wide one. The
diode is now five copies of the source device, so identical devices set the
ratio at 5 to 1. The timeout at tt moved from 1.49 to 1.54 us (``signoff sim
... clock_monitor``, schematic).

Pad released later after a VDD loss
-----------------------------------

With the ramp capacitors and five loads in ``por``, ``hold`` rises more slowly
once VDD collapses, so the main legs turn off later after VDD falls through
1.0 V while the pad is driven. ``hiz_ns`` in the ``powerup`` testbench is now
344.95 ns at tt, 649.09 ns at slow, 121.84 ns at fast and 231.08 ns at
slow_cold (``signoff sim ... powerup``, legs extracted), against 20.5 ns or
less before and the row's 1000 ns. The row is met. A faster release would need
a stronger load, which costs the VDDIO current that the five loads saved, and
no such change was tried.

Power-on ramp rows refused in the CI run
----------------------------------------

The ``por_ramp`` testbench holds VDD at 0 V, so its deck never uses the
corner's VDD. In the CI run of commit e434956 signoff refused to judge its two
rows for that reason, and their planted fault could then catch nothing. The
single-corner ``signoff sim`` runs used while the testbench was built do not
make that check. Each row now gives the reason that VDD is absent in this
testbench. A scratch configuration that holds only the four corners, this
testbench, its rows and its fault met both rows and caught the fault
(``signoff run ... --only spec,faults``). The whole CI run was not repeated
after the change.

Stopped-clock current read from integration ringing
---------------------------------------------------

The first ``clock_stop`` measurement averaged the magnitude of the VDDIO
current. Once the replicas were off, ngspice's trapezoidal rule rang the supply
current by about 25 uA with its sign flipping at every time step, so the
figure read 25 uA at tt and the timeout seemed never to turn the current off.
A run that split VDDIO by block showed the ringing on the level shifters'
supply, with a mean near zero. ``zqpad/clock.py`` now averages the current with
its sign over 50 ns windows and over the last 1 us of the stop. The stopped
current then reads 0.031 uA at tt.

Midpoint strap coupled onto the pad
-----------------------------------

The replica midpoint strap crossed the middle channel on met4, right under the
met5 pad collector, which put 17.9 fF between ``mid`` and ``pad`` in the
extraction. When RPU2 and RPD switched on during the power-up calibration, the
pad stepped by 3.1 to 4.2 mV, which ``pad_leak_ua`` read as 3 to 4 uA into its
1 kohm load. A single 17.9 fF capacitor driven by the simulated ``mid``
waveform predicts the step to within 1.2% at all four corners. The strap now
crosses on met3 alone under a VSSA strip of met4, which leaves 0.7 fF and a
step of 0.09 to 0.13 mV (legs extracted, ``signoff sim ... powerup`` at each
corner), and ``signoff run signoff/legs.toml`` still passes.

AC analysis beside the calibration
----------------------------------

An AC analysis of the pad in the same ngspice process as the power-up
transient left the Icarus search logic dead in whichever analysis came second,
because a VVP simulation runs only once in a process, and ``signoff`` voids a
run on the warnings that follow. The AC analysis is now a branch of the same
deck (``-D pad_ac``), which the post-processing runs in a second ngspice
process after the transient.

Model held the replica conductance at VDDIO/2
---------------------------------------------

The first model used each sub-leg's conductance at VDDIO/2 for every trial
code, and missed the transistors' comparator input by up to 7.3 mV at trials
200 mV off the tap (``model_margin_mv`` 7.32 mV at tt and 5.14 mV at fast).
The switch and the poly resistor lose 1 to 3.6% of conductance per volt across
them. The model now fits a linear and a square term for each half from DC runs
at VDDIO/2 and 0.3 V either side, and solves ZQ and the midpoint as fixed
points, which brought the margin to 0.35 mV or less at every corner.

Mismatch histograms compared quiet with rippled samples
-------------------------------------------------------

The model's 10,000 samples at fast split evenly between codes 10 and 11, while
every transistor sample of ``cal`` gave 11. The histograms were quiet, and the
``cal`` samples run under the 50 MHz square, which raises both taps by 1.4 to
2.2 mV at the strobe. The supply term of the first fit, one 10 ns VDD step,
caught a fifth of that shift. The histograms now also run the same draws with
the threshold shift read under the square, and the comparator sigma comes from
the bisection samples of each corner.

Base gates overlapped at the fast corner
----------------------------------------

With the three-high gate stacks of the slow mode, ``gn_base`` left its off rail
0.07 ns after ``gp_base`` came within 0.8 V of VDDIO, in fast mode at the fast
corner, because ``XNPM`` and ``XPNM`` (1.5 and 2 um per LSB) were too weak
against the power-up hold capacitors on ``pm`` and ``nm``. They are now 3 and
4 um per LSB, which gives an ``overlap`` of 0.14 to 0.35 ns over the four
corners.

A weak turn-on device added delay rather than edge
--------------------------------------------------

The first slow mode slowed the base leg with one weak device in its driver. A
sub-leg is 78% ballast resistor, so the base leg conducts only once its gate
has about 2 V of overdrive, and a uniformly weak drive cost about 0.5 ns of
delay at slow for each 0.1 ns of edge at fast. At code 11 the edge ratio at
fast was 1.98 and 1.83. ``slew_base`` now moves the base gate through its dead
travel at full speed with two clamps and then drives it through five small
branches weighted by the calibrated code, so the drive grows at the corners
where the transistors are weak. The variants were run outside the repository
in plain ngspice on the deck that ``signoff sim`` writes for the block
testbench with the extracted legs, at fast with code 11 and at slow with
code 22.

Pull-up gates caught up with VDDIO within 100 ns
------------------------------------------------

With VDD absent on the first VDDIO ramp nothing conducts below the
thick-oxide thresholds, so each main pull-up gate rests on its capacitors at
about 0.72 of VDDIO. Near 1.05 V at slow_cold the output PMOS of each leg
driver starts to conduct and the gates close the gap of about 0.3 V within
about 100 ns. The subthreshold slope at -40 C sets that time, whatever the size
of the device. About 80 fC then reached the pad through the gate-to-drain
capacitance of the legs, and ``powerup_conduction`` read 1.086 uA at slow_cold
and 0.998 uA at fast against 1 uA in the CI run of commit 35b57e9. A PMOS keeper from VDDIO with its gate on
the detector's ``holdb`` (held near VSSD while VDD is absent) changed nothing
(1.06 to 1.14 uA over six sizes, from 0.42/1 with and without a series
resistor up to twice the width of the output PMOS), because it turns on at the
same VDDIO. Each binary leg driver now carries a MIM
capacitor of 20 fF per LSB from ``gp`` to VDDIO, and the base driver 4 fF per
LSB, which lifts the resting level of the largest gate to about 0.82 of VDDIO. The base driver
takes less because ``slew_base`` drives its gate in slow mode, and 10 fF per LSB
there raised ``slow_delay`` at slow from 4.77 to 4.94 ns. The variants were run
outside the repository in plain ngspice on the first 5 us of the deck that
``signoff sim signoff/zq_driver.toml powerup --corner slow_cold --samples 0``
writes. With the capacitors, ``signoff sim`` of ``powerup`` gives 0.654,
0.534, 0.815 and 0.844 uA at tt, slow, fast and slow_cold, and ``data`` gives
``slow_delay`` 4.83 ns at slow and ``overlap`` 0.145 ns at fast (extracted
legs).

Fast-mode delay over its budget after the slow mode
---------------------------------------------------

Adding the slow mode raised the fast-mode ``delay`` at slow from 2.84 to
3.12 ns, past the 3.0 ns that the data path's timing budget allows. That change
did four things at once, so each was undone alone on a short deck at slow with
code 22 pinned through the shifters, the data path of commit 2ec3394 and the
extracted legs into 10 pF (din at VDD/2 to the pad at VDDIO/2, rise and fall,
each run on its own copy of the netlists through ``signoff sim``):

.. list-table::
   :header-rows: 1

   * - Variant
     - Rise (ns)
     - Fall (ns)
     - Share of the fall delay added
   * - as built
     - 2.909
     - 3.112
     -
   * - cut devices ``XNPF`` and ``XPNF`` shorted
     - 2.869
     - 3.063
     - 18%
   * - gate stacks of two devices
     - 2.905
     - 3.110
     - 0.4%
   * - ``slew_base`` off the ``up`` and ``dnb`` buses
     - 2.859
     - 2.983
     - 47%
   * - ``XNPM`` and ``XPNM`` halved
     - 2.842
     - 3.012
     - 36%
   * - all four undone
     - 2.748
     - 2.837
     - 100%

The shares add up to within 2 ps of the run with all four undone, so the
changes barely interact. The load of ``slew_base`` on the buses and the doubled
inverters on ``pn`` and ``nn`` cost the most. The third device in each stack
cost almost nothing, because its partner was already twice as wide. The fall
edge is the slower one in every variant.

Now ``slew_base`` takes its own copies of the two buses from ``bbm``, the
turn-on device of each leg driver takes its gate from a node of its own
(``pmf``, ``nmf``) that the mode switch holds off in slow mode, so no device is
in series with it, and ``dnb`` is pulled down by a 16 um pair. The ``data``
testbench at slow gives a fast-mode ``delay`` of 2.84 ns (``signoff sim`` run of
commit cc6810c).

Non-overlap lost when the turn-on got faster
--------------------------------------------

With the turn-on devices on their own gates, the turn-on at fast became about
0.15 ns faster, and the gap between the base gates (``overlap``) fell to 0.02
and -0.01 ns at fast with code 11 in ``tb/blocks/slew.sp``. Stronger turn-off
stages alone brought it back only with the fall delay at slow near 3.0 ns,
because ``pm`` and ``nm`` carry the power-up hold capacitors, which were most
of their load. Each hold capacitor now hangs from its node through a 10 kohm
``res_high_po``. Its time constant of a few ns is short against any supply
ramp, and ``powerup`` at slow_cold still gives ``powerup_conduction`` of
0.87 uA. With 4.5 um per LSB in ``XNPM`` and ``XPNM`` and faster first stages,
the block testbench gives gaps of 0.14 ns at fast and fall delays of 2.93 ns at
slow (code 17), and the ``data`` testbench an ``overlap`` of 0.134 ns at fast
(``signoff sim`` run of commit cc6810c).

Gate of the lightest leg kicked by its neighbours
-------------------------------------------------

With every leg gate recorded in the ``data`` testbench, the gate of a disabled
weight-1 leg moved 0.27 V below VSSD (``gn0``) and 0.17 V above VDDIO
(``gp0``) at slow while the enabled gates switched. Inside the drawn legs its
trunk runs beside the others', and its own turn-off device, sized for 1.4 LSB,
held it too weakly. The turn-off devices of every driver are now sized for at
least 3.5 LSB, which leaves 0.15 V.

Base gates kicked when the slow branches released
-------------------------------------------------

In the slow burst ``gn_base`` rose 0.38 V above VDDIO at fast and ``gp_base``
fell 0.23 V below VSSD. The long branch devices of ``slew_base`` couple their
gate edge onto the base gate through their channel, and they released on the
same bus edge that starts the turn-off, two stages before the turn-off device
conducts. The bus copies that feed ``slew_base`` now release about 0.3 ns late
(1 um pull-up and pull-down devices on the release edge), so the turn-off device
holds the gate when the kick comes. The worst excursion of any gate in
``tb/blocks/slew.sp`` fell to 0.12 V at slow and 0.10 V at fast.

A slow mode without a plateau lost its edge ratio
-------------------------------------------------

The binary legs were first ramped from the edge by one long weak device each,
with no delayed step, so the conductance rose without a plateau. At fast the
``data`` testbench then gave a ``slow_edge_ratio`` of 1.99 with 3 um channels,
below the 2.0 that the row needs, and at slow the far end of the 2 ns line
stayed inside the threshold band past the next ``din`` edge. A plain ramp runs
about 2.5 times faster at fast than at slow, and the base leg alone already
makes a slow-mode edge of about twice the fast-mode edge at fast, through its
96 ohm into the pad and 10 pF, so any binary conductance before the pad reaches
80% costs edge ratio. A code-weighted ramp mirrored into each binary leg and a
clamp per binary leg did no better (doc/attempts, ``line_reversal_2`` and
``_3``). The delayed step of ``slew_delay`` is back, now through the split
turn-on gates of the binary drivers, with a weak ramp of 5 um channels beside it
that starts each binary leg at the edge. ``slow_edge_ratio`` is 2.016 at fast
and ``slow_swing`` 99.59% at slow (``signoff sim`` runs of commit cc6810c), and
``line_reversal`` stays open.
