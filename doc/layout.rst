Drawn legs
==========

The ``legs`` block holds the main pull-up and pull-down arrays and the three
replicas (RPU1, RPU2, RPD). It is drawn by ``layout/legs.py``, a short
``klayout.db`` script that writes ``build/legs.gds`` with the cells ``leg_p``,
``leg_n`` and ``legs``. You rebuild it with ``make layout`` or
``python3 layout/legs.py``. Every device is drawn by the script itself. The
layers and enclosures were read from devices drawn by the kit's Magic
generator.

.. figure:: legs.png
   :width: 100%

   The drawn layout of ``legs`` (``build/legs.gds``), pull-up side on the left,
   pull-down side on the right. The shaded areas carry the substrate isolation
   marker. Poly, nwell, diffusion and met3 to met5 are shown.

Floorplan
---------

A sub-leg is one column 4.8 um wide. The res_high_po (2.85 um by 37 um) sits at
the bottom with its own tap ring, and its pad end is the lower contact. The
switch sits above it in its own tap ring, with the source on the left, the drain
joined to the upper resistor contact by met1, and one gate contact on top. Each
column carries its share of three met3 rails: the tap rail at the bottom, the
pad strap over the lower resistor contact, and the source rail above the switch.
Columns abut, so the rails of a row are continuous.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Contents
   * - ``leg_p``
     - 4.8 x 55.9
     - pfet_g5v0d10v5 w=6.2 l=0.5 in an n-tap ring, res_high_po w=2.85 l=37
   * - ``leg_n``
     - 4.8 x 53.8
     - nfet_g5v0d10v5 w=2.05 l=0.5 in a p-tap ring, res_high_po w=2.85 l=37
   * - ``row_p``, ``row_n``
     - 216 x 64.6
     - 43 sub-legs between two dummies, six gate buses on met3
   * - ``legs``
     - 560 x 403
     - six pull-up rows, five pull-down rows, collectors and gate trunks

A row places bit 0 in the centre column. On each side of it, going outward,
come one sub-leg of bit 1, two of bit 2, four of bit 3, eight of bit 4 and six
of the base, so every bit is symmetric about the centre and the short bits need
short buses. A dummy sub-leg at each end has its gate, source, drain and both
resistor ends tied to its source rail, so LVS drops it. Every row of a side is
the same cell, so a main leg of bit k (its sub-legs in the four main rows) is
exactly four times the replica of bit k, straps included.

.. list-table::
   :header-rows: 1

   * - Row position (bottom up)
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
   * - Pull-up side
     - main
     - main
     - RPU1
     - RPU2
     - main
     - main
   * - Pull-down side
     - (empty)
     - main
     - main
     - RPD
     - main
     - main

The row pitch is 65.5 um. RPU2 and RPD share position 3, so the midpoint strap
runs straight across the middle channel. It crosses on met3 alone, under a
VSSA strip of met4 that shields it from the met5 pad collector. On met4 right
under the collector the strap coupled 17.9 fF onto the pad and stepped it by 3
to 4 mV when the replicas switched on, while the shield leaves 0.7 fF. The
midpoint clamp (nfet_g5v0d10v5 w=1 l=0.5 in its own p-tap ring) sits in that
channel above the strap.

Every row feeds its pad strap from the end that faces the middle channel, and
its source rail from the outer end. Replica rows are fed exactly like the main
rows, so the resistance inside a row is common to main and replica and only the
routes outside the rows differ. The metals are used as follows.

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - li1, met1
     - device contacts, drain to resistor, tap rings
   * - met2
     - gate stubs from each switch to its bus
   * - met3
     - rails and gate buses along the rows, row extensions into the channels
   * - met4
     - gate trunks over the centre of each side, ground strips in the side channels, VSSA shield over the midpoint strap
   * - met5
     - three collectors, 30 um wide: pad (middle channel), VDDIO (left), VSSD (right)

Substrate
---------

The main rows tap the substrate to VSSD. RPU1, RPU2, RPD and the clamp tap it
to VSSA, so their rows and the clamp lie under the substrate isolation marker
(81/53), drawn as one L-shaped region over rows 2 and 3 of the pull-up side and
row 3 of the middle channel and the pull-down side. Without the marker the
extraction joins VSSA and VSSD through the substrate, and LVS reports the short.
The planted fault ``tests/faults/legs_rpd_outside_isolation.patch`` stops the
marker at the middle channel, and LVS of ``legs`` reports that VSSD and VSSA are
shorted.

Ports
-----

Every port is labelled in the top cell with the name used in ``ip/legs.spice``.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ``pad``
     - met5
     - middle collector, 10 um below row 3
   * - ``zq``
     - met3
     - RPU1 strap, 2 um into the middle channel
   * - ``mid``
     - met3
     - centre of the midpoint strap
   * - ``gp_base``, ``gp0`` to ``gp4``, ``gn_base``, ``gn0`` to ``gn4``
     - met4
     - bottom ends of the gate trunks
   * - ``r1g_*``, ``r2g_*``
     - met3
     - left edge, on the replica buses
   * - ``rdg_*``
     - met3
     - right edge, on the replica buses
   * - ``clamp``
     - met1
     - beside the clamp in the middle channel
   * - ``VDDIO``, ``VSSD``
     - met5
     - left and right collectors, at the centroid of the main rows they feed
   * - ``VSSA``
     - met4
     - right VSSA strip, where the RPD source rail lands

Area
----

The block is 560 um by 403 um, 0.226 mm\ :sup:`2` (``legs.area_um2`` =
225,680 um\ :sup:`2`, from ``signoff run signoff/legs.toml``).

Wire resistance
---------------

The extraction holds capacitance only, so the wiring outside the rows is
budgeted by hand from the drawn geometry in ``layout/legs.py``. The sheet
resistances are those of Magic's SKY130 tech file: met3 and met4
0.047 ohm/sq, met5 0.029 ohm/sq, via3 3.41 ohm and via4 0.38 ohm a cut. A row's
own rails and straps are not counted here, because replica and main rows are
the same cell fed the same way. The limit is 0.25 ohm for the pad bus and the
main rails and 1 ohm for the ZQ and midpoint routes.

Each main row reaches its collector through a met3 extension, then a landing
that is 30 um wide with via3 and via4 arrays.

.. list-table::
   :header-rows: 1

   * - Route, one row
     - Met3 extension
     - Via3
     - Via4
     - Total
   * - pad
     - 1/2.65 + 3/6.55 = 0.84 sq, 39 mohm
     - 1200 cuts, 3 mohm
     - 72 cuts, 5 mohm
     - 47 mohm
   * - VDDIO
     - 4/5 = 0.80 sq, 38 mohm
     - 900 cuts, 4 mohm
     - 54 cuts, 7 mohm
     - 48 mohm
   * - VSSD
     - 8/5 = 1.60 sq, 75 mohm
     - 900 cuts, 4 mohm
     - 54 cuts, 7 mohm
     - 86 mohm

The collector is met5, 30 um wide, so each 30 um of height is one square
(29 mohm). The worst path is the farthest main row. The whole leg sees the
four rows in parallel, each carrying a quarter of the current, so its
resistance is the sum over the collector segments of R (I\ :sub:`segment` /
I)\ :sup:`2` plus a quarter of one row's route.

.. list-table::
   :header-rows: 1

   * - Bus
     - Farthest main row from the port
     - Worst path
     - Whole main leg
   * - pad, pull-up rows
     - 181.8 um = 6.06 sq, 176 mohm
     - 176 + 47 = 223 mohm
     - 55 + 12 = 67 mohm
   * - pad, pull-down rows
     - 145.7 um = 4.86 sq, 141 mohm
     - 141 + 47 = 188 mohm
     - 40 + 12 = 51 mohm
   * - VDDIO
     - 165.2 um = 5.51 sq, 160 mohm
     - 160 + 48 = 208 mohm
     - 55 + 12 = 68 mohm
   * - VSSD
     - 132.5 um = 4.42 sq, 128 mohm
     - 128 + 86 = 214 mohm
     - 40 + 22 = 61 mohm

Every path is within 0.25 ohm. The replica routes are short.

.. list-table::
   :header-rows: 1

   * - Route
     - Squares
     - Resistance
   * - ZQ, RPU1 strap end to the ``zq`` label
     - 2/2.65 = 0.75 sq of met3
     - 35 mohm
   * - midpoint, each half (RPU2 or RPD strap end to the ``mid`` label)
     - 1/2.65 = 0.38 sq of met3, then 18/6.55 = 2.75 sq of met3
     - 18 + 129 = 147 mohm
   * - VSSA of RPD, source rail end to the VSSA strip
     - 2/5 = 0.40 sq of met3, 120 via3 cuts
     - 19 + 28 = 47 mohm

Net capacitance
---------------

The pre-driver was sized against the wire loads reserved for each net
(0.15 fF/um of length plus 0.5 fF a via stack). A 100 um feed with two via
stacks stays at the top level in ``ip/zq_driver.spice``, and the rest of each
reservation is the subcircuit ``legs_wireload`` in ``ip/legs_wireload.spice``,
which the ``shift`` testbench adds to the schematic legs. The table compares
that rest with the total capacitance that the extraction gives the drawn net
(all capacitors on the net, to rails and to other nets). Every extracted figure
is from ``signoff extract signoff/legs.toml legs``, tabulated by
``python3 scripts/net_caps.py``.

The first reservations came from the floorplan estimate of 4.5 um and one via
stack a sub-leg. Every drawn signal net exceeded them, by 2.6 to 10 times on
the main gates (for example gp0 49.0 fF against 4.7 fF and gp_base 200.8 fF
against 56.4 fF) and pad 977 fF against 276 fF, because a bit's four rows span
about 330 um and the pad collects the contacts of 344 sub-legs. The
reservations were raised to the extracted figure plus about 10%, each pull-down
gate taking the length of its pull-up twin, and the lengths below are
equivalent lengths. With them, the ``shift`` testbench gives 0.022 ns at the
slow corner (``signoff sim signoff/zq_driver.toml shift --corner slow``), and
the ``data`` testbench with the extracted legs gives a delay of 2.70 ns and a
duty cycle of 51.1% at slow (``signoff sim signoff/zq_driver.toml data
--corner slow``). The replica gates and the clamp are static while data is
driven and have no reservation.

========  ====================  =============  =============  ==============  ==========
Net       Length in block (um)  Vias in block  Reserved (fF)  Extracted (fF)  Status
========  ====================  =============  =============  ==============  ==========
pad       6030                  342            1075.5         977.0           within
zq        650                   41             118.0          106.7           within
mid       1510                  84             268.5          243.9           within
gp_base   1320                  48             222.0          200.8           within
gp0       350                   4              54.5           49.0            within
gp1       430                   8              68.5           61.3            within
gp2       620                   16             101.0          91.2            within
gp3       870                   32             146.5          132.8           within
gp4       1320                  64             230.0          207.9           within
gn_base   1320                  48             222.0          179.8           within
gn0       350                   4              54.5           47.0            within
gn1       430                   8              68.5           58.8            within
gn2       620                   16             101.0          87.4            within
gn3       870                   32             146.5          126.1           within
gn4       1320                  64             230.0          194.9           within
r1g_base  0                     0              0.0            50.6            unreserved
r1g0      0                     0              0.0            24.9            unreserved
r1g1      0                     0              0.0            27.5            unreserved
r1g2      0                     0              0.0            34.0            unreserved
r1g3      0                     0              0.0            42.9            unreserved
r1g4      0                     0              0.0            58.1            unreserved
r2g_base  0                     0              0.0            50.6            unreserved
r2g0      0                     0              0.0            24.9            unreserved
r2g1      0                     0              0.0            27.5            unreserved
r2g2      0                     0              0.0            33.9            unreserved
r2g3      0                     0              0.0            42.9            unreserved
r2g4      0                     0              0.0            58.1            unreserved
rdg_base  0                     0              0.0            46.0            unreserved
rdg0      0                     0              0.0            25.9            unreserved
rdg1      0                     0              0.0            27.5            unreserved
rdg2      0                     0              0.0            33.6            unreserved
rdg3      0                     0              0.0            41.7            unreserved
rdg4      0                     0              0.0            55.6            unreserved
clamp     0                     0              0.0            1.4             unreserved
VDDIO     0                     0              0.0            2408.4          supply
VSSD      0                     0              0.0            4045.5          supply
VSSA      0                     0              0.0            860.0           supply
========  ====================  =============  =============  ==============  ==========

Checks
------

``signoff run signoff/legs.toml`` judges the three cells. The figures below are
from the extracted layout of that run.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck and Magic full rules
     - no violation in ``leg_p``, ``leg_n`` or ``legs``
   * - LVS
     - ``legs``: 947 devices and 37 ports match (dummies dropped)
   * - extraction
     - capacitance only, 6027 fF of wiring in ``legs``
   * - ``replica_ratio``, at most 1%
     - 3.6e-6% (tt), 2.9e-5% (slow), 1.2e-6% (fast), 1.6e-6% (slow_cold)
   * - ``replica_ratio_mismatch``, 10 samples at tt, at most 1%
     - 0.054 to 0.123%
   * - planted fault (RPD outside the isolation)
     - caught by LVS of ``legs``

The ``ratio`` testbench (``tb/ratio.sp``) holds pad, ZQ and the midpoint at
VDDIO/2 with sources and sets every gate to a static level (0 V on a pull-up
gate that is on, VDDIO on a pull-down gate that is on). It runs one operating
point for each half at codes 4, 16 and 27 in one mismatch sample, and prints
``ratio_error_pct``, the worse of \|G(main) / (4 G(replica)) - 1\| over main
pull-up against RPU1 and against RPU2 and main pull-down against RPD. Without
mismatch the ratio is exact to within rounding, because the extraction holds no
resistance, so the nominal figure checks the connectivity and the mismatch
figure checks the devices.
