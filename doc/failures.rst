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
At the ss corners a 2 mV input right after a 200 mV input still fails in a
block testbench run outside the repository (see the pending list).

VDD ripple reached the comparator through the taps
--------------------------------------------------

The divider taps have a source resistance near 10 kohm, and the input pair's
gate-drain capacitance turned every ripple edge into a differential kick of
about 1.5 mV. A 1 pF MOS capacitor on each tap holds the taps still at the
strobe. With it, the threshold under ripple moved by less than the 0.25 mV
step of a block sweep at tt and slow, run outside the repository.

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
