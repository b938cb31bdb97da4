============
irpec driver
============

1. Design
=========

Each timing group and output edge of a written Liberty library is modelled as a straight ramp behind
a resistance Rd. The ramp starts at t0, measured from the input's threshold crossing, and lasts dt.
``irpec driver -corners LIST`` builds the models of every cell of ``build/liberty/CORNER.lib`` from
the session results of its tables and writes them to ``build/driver/CORNER.tcl``, a generated file
that names its generator.

At every grid point the time constant tau = Rd·C of the grid load C is set by the Rd rule and capped
at the slew over h(0), where h(x) is the slew of a ramp of length x = dt / tau through R into C, in
units of tau. With the kit's thresholds h(0) is ln4. dt is then solved so that the ramp gives the
table's slew between the slew thresholds (the written slew times the derate), and t0 so that it
gives the table's delay. The response of the ramp is closed-form after the ramp's end and solved by
Newton's method during it. At the cap dt is zero, and above it h rises without bound, so the solve
has one answer. A point whose solve fails is named by cell, group, edge, slew and load, and the
command fails. The rules are listed in the table below, where D' is the local slope of delay over
load (central inside the load axis, one-sided at its ends).

===== ======================= ========================================================
rule  Rd                      note
===== ======================= ========================================================
step  D' / ln2                a step through Rd
dmp   ln2 · D'                the rule of OpenSTA's dmp_ceff_elmore, kept by the study
slope D' / g(x)               x where h(x) / g(x) = slew / (C·D'), at the cap where no
                              root exists (g is d(delay)/d(tau) at fixed dt)
===== ======================= ========================================================

The models store tau, delay and slew over the cell's slew and load index. ``irpec driver lookup
CELL PIN EDGE SLEW LOAD CORNER ?WHEN?`` interpolates the three bilinearly with the lookup of
``lib/irpec/table.tcl``, caps tau at the interpolated slew over h(0), takes Rd = tau / C and solves
dt and t0 there. Bilinear weights are never negative, so an interval whose ends are at the cap gives
dt zero between them and never a failed solve. Beyond the table the lookup goes on from the interval
at its end, as OpenSTA's table lookup does, and marks the result.

2. Nets
=======

The nets of the study and of the benches are RC trees of the kit's Metal2 at 0.20 um, in pi
segments of at most 50 um, with 515 ohm and 93.02 fF per mm from the technology LEF. Each load is
the A input of inv_1, with the 3.516 fF of ``doc/samples/typ_1p20V_25C_inv_1.lib``. Each net names
its driver arc among those that the rings switch on, and its input slew. Totals and slews lie at
least 3% away from every grid point and midpoint of the driver's index. ``bin/irpec nets -set
heldout`` (seed 2) and ``bin/irpec nets -set study`` (seed 1) wrote the nets listed in the table
below on 2026-12-20. The held-out set is read by the benches only.

======= ============= ====================== ========== ========= ========== =====
set     net           driver arc             slew (ps)  wire (um) total (fF) loads
======= ============= ====================== ========== ========= ========== =====
heldout inv_1_3mm     inv_1 A                67.6       3000      282.58     1
heldout buf_8_5mm     buf_8 A                228.2      5000      468.62     1
heldout inv_1_short   inv_1 A                1671.5     81        14.57      2
heldout xnor2_1_short xnor2_1 A with B low   29.5       74        13.92      2
heldout nand2_2_tree  nand2_2 A              107.9      1497      149.80     3
heldout nand2_2_line  nand2_2 A              26.1       141       16.63      1
heldout o21ai_1_line  o21ai_1 A1             24.9       105       13.28      1
heldout xnor2_1_line  xnor2_1 A with B low   35.8       333       34.49      1
heldout mux2_1_line   mux2_1 A0 with S low   44.5       1598      152.16     1
heldout buf_8_line    buf_8 A                24.2       749       73.19      1
study   inv_1_line    inv_1 A                35.5       438       44.26      1
study   nand2_2_line  nand2_2 A              54.4       116       14.31      1
study   o21ai_1_line  o21ai_1 A1             519.2      2026      191.97     1
study   xnor2_1_line  xnor2_1 A with B low   122.0      1451      138.49     1
study   mux2_1_line   mux2_1 A0 with S low   22.0       119       14.59      1
study   buf_8_line    buf_8 A                499.9      1161      111.51     1
======= ============= ====================== ========== ========= ========== =====

The two short nets carry a second load pin at the driver, so the Cnear and Cfar of their pi models
are close (5.81 fF and 8.76 fF for inv_1_short), where inv_1_3mm has 47.1 fF and 235 fF.

3. Driver study
===============

The study drives the full ladder of each study net with the driver of each rule in ngspice, and the
transistor cell with the characterisation ramp into the same ladder, and compares the near-end delay
and slew of both edges. Until the effective capacitance stage exists, the driver is looked up at the
net's total capacitance. Errors are given in percent of the larger of the cell's figure and 40 ps.
``tclsh bin/irpec study driver -corner typ_1p20V_25C`` (2026-12-20, 6 nets, 23.2 s with cached
decks) gave the table below.

============== ======== ============ ====== ============
rule           delay %  net, edge    slew % net, edge
============== ======== ============ ====== ============
step           3.76     o21ai_1 fall 22.83  buf_8 fall
dmp (kept)     4.43     o21ai_1 fall 4.95   buf_8 fall
slope          3.76     o21ai_1 fall 22.83  buf_8 fall
dmp, Rd halved 5.84     o21ai_1 fall 3.11   buf_8 fall
dmp, Rd double 3.76     o21ai_1 fall 22.83  buf_8 fall
============== ======== ============ ====== ============

The dmp rule has the smaller worst error and is kept. On these nets the step and slope rules, and
dmp with Rd doubled, all put tau at the cap, so the driver is a step and ignores the wire's
resistive shielding, which costs up to 23% of near-end slew on buf_8_line (1161 um). Halving Rd
moves the worst delay by 1.4 points of the bound.

4. Driver bench
===============

``irpec bench driver`` is a ``[[bench]]`` of every sign-off configuration, so signoff runs it at
every corner, and ``[[spec]]`` rows bound its four figures at 5. The lumped half takes every timing
group and edge of every cell of the corner's models at nine unseen points: a third and two thirds
into the first, middle and last interval of each axis, which is never a grid point or a midpoint
that the index holds. The transistor cell runs at those points in one ngspice session per cell, and
the driver's delay and slew come from its solved ramp. The ladder half drives the full ladder of
every held-out net whose driver the corner holds, at the near end, as the study does. A group,
point or net that cannot be judged fails the bench unless ``signoff/pending`` names it under a
``bench-driver:ITEM/CORNER`` key, with ``*`` for every corner, and its measured error.

The bench was run at all nine corners with every cell (2026-12-20, ``irpec bench driver -corner
CORNER`` after ``irpec driver``). Its figures are listed in the table below, with the five nets that
``signoff/pending`` leaves out of the ladder figures.

================ ============ =========== ============ ===========
corner           lumped delay lumped slew ladder delay ladder slew
================ ============ =========== ============ ===========
typ_1p20V_25C    2.04         1.65        1.50         1.11
fast_1p32V_m40C  2.19         1.45        1.49         0.95
slow_1p08V_125C  2.05         1.66        1.57         1.22
typ_1p20V_m40C   2.14         1.80        1.58         1.22
typ_1p20V_125C   1.94         1.44        1.45         0.97
fast_1p32V_25C   3.45         1.37        1.40         0.90
fast_1p32V_125C  3.86         1.22        1.44         0.81
slow_1p08V_m40C  1.82         2.22        1.33         0.91
slow_1p08V_25C   1.89         2.27        1.49         1.02
================ ============ =========== ============ ===========

Five held-out nets miss with the driver looked up at their total capacitance: buf_8_5mm (near-end
delay up to +56.7% and slew up to +172.7%), inv_1_3mm (+27.9%), nand2_2_tree (+12.8%), buf_8_line
(+9.1%) and mux2_1_line (+9.1%). The shielding wire lets the cell's near end switch faster than a
driver built for the whole capacitance, so these nets stand in ``signoff/pending`` until the
effective capacitance stage looks the driver up at Ceff. The other five stay within 1.58%. One
corner of all six cells costs about 50 core seconds from an empty cache, 45 of them for the
transistor cells at the unseen points.

The planted fault ``drive_resistance`` multiplies the looked-up Rd by 1000 and runs the bench at
slow_1p08V_125C alone. The held-out nets then no longer switch within their stop times, so they
cannot be judged and the bench fails.
