===============================
irpec driver and effective load
===============================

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
and slew of both edges. Each driver is looked up at the net's Ceff (section 6), which its own Rd
sets. Errors are given in percent of the larger of the cell's figure and 40 ps. ``tclsh bin/irpec
study driver -corner typ_1p20V_25C`` (2026-12-20, 6 nets, 28.1 s) gave the table below.

============== ======== ============ ====== ============
rule           delay %  net, edge    slew % net, edge
============== ======== ============ ====== ============
step           1.45     o21ai_1 fall 55.21  buf_8 fall
dmp (kept)     0.71     o21ai_1 fall -6.20  buf_8 rise
slope          1.45     o21ai_1 fall 57.58  buf_8 fall
dmp, Rd halved 1.17     o21ai_1 fall -20.06 buf_8 rise
dmp, Rd double 1.45     o21ai_1 fall 52.20  buf_8 fall
============== ======== ============ ====== ============

The dmp rule has the smaller worst error and is kept. On these nets the step and slope rules, and
dmp with Rd doubled, put tau at or near the cap, so the driver is close to a step, and its near-end
slew on buf_8_line (1161 um) misses by more than half. Halving Rd leaves the delays within 1.2% and
moves the worst slew from -6.2% to -20.1%, so the ladder is what shows Rd. The same study with
every driver looked up at the net's total capacitance, before the effective capacitance stage, also
kept dmp (worst delay 4.43% and slew 4.95%).

4. Driver bench
===============

``irpec bench driver`` is a ``[[bench]]`` of every sign-off configuration, so signoff runs it at
every corner, and ``[[spec]]`` rows bound its four figures at 5. The lumped half takes every timing
group and edge of every cell of the corner's models at nine unseen points: a third and two thirds
into the first, middle and last interval of each axis, which is never a grid point or a midpoint
that the index holds. The transistor cell runs at those points in one ngspice session per cell, and
the driver's delay and slew come from its solved ramp. The ladder half drives the full ladder of
every held-out net whose driver the corner holds, at the near end, as the study does, with the
driver looked up at the net's Ceff. A group,
point or net that cannot be judged fails the bench unless ``signoff/pending`` names it under a
``bench-driver:ITEM/CORNER`` key, with ``*`` for every corner, and its measured error.

The bench was run at all nine corners with every cell (2026-12-20, ``irpec bench driver -corner
CORNER`` after ``irpec driver``). Its figures are listed in the table below, with the five nets that
``signoff/pending`` leaves out of the ladder figures.

================ ============ =========== ============ ===========
corner           lumped delay lumped slew ladder delay ladder slew
================ ============ =========== ============ ===========
typ_1p20V_25C    2.04         1.65        1.51         1.12
fast_1p32V_m40C  2.19         1.45        1.51         0.97
slow_1p08V_125C  2.05         1.66        1.58         1.22
typ_1p20V_m40C   2.14         1.80        1.59         1.23
typ_1p20V_125C   1.94         1.44        1.46         0.98
fast_1p32V_25C   3.45         1.37        1.42         0.91
fast_1p32V_125C  3.86         1.22        1.45         0.82
slow_1p08V_m40C  1.82         2.22        1.34         0.91
slow_1p08V_25C   1.89         2.27        1.50         1.02
================ ============ =========== ============ ===========

Five held-out nets miss on the near-end slew: buf_8_5mm (up to +20.9%), inv_1_3mm (-12.0%),
buf_8_line (-10.0%), nand2_2_tree (-8.6%) and mux2_1_line (-7.3%), while their delays stay within
4.7%. A ramp behind Rd into the ladder cannot show the slow tail that the shielded far capacitance
puts on the near end, so these nets stand in ``signoff/pending`` with their errors and are left out
of the ladder figures. Looked up at the total capacitance instead, the same nets missed on delay by
up to 56.7%. The other five stay within 1.59%. One corner of all six cells costs about 50 core
seconds from an empty cache, 45 of them for the transistor cells at the unseen points.

The planted fault ``drive_resistance`` multiplies the looked-up Rd by 1000 and runs the bench at
slow_1p08V_125C alone. The held-out nets then no longer switch within their stop times, so they
cannot be judged and the bench fails.

5. RC reduction
===============

``irpec reduce NET.net|NET.spef ?NAME?`` reads a net in the project's own description, or one
``*D_NET`` of a SPEF file, and prints its pi model and the first three transfer moments at each
load. The driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3 is built by one pass from the
leaves to the root, and the pi follows the moment matching of O'Brien and Savarino: Cfar = y2^2 /
y3, Cnear = y1 - Cfar and R = -y3^2 / y2^3. The transfer moments take the sign convention
H(s) = 1 - m1 s + m2 s^2 - m3 s^3, so m1 is the Elmore delay. A net with a loop, a floating node, a
negative or missing value or a resistor to a missing node is refused with the node named, and so is
a SPEF with a coupling capacitor, a missing ``*END`` or an unknown unit, with its line.
``bin/irpec reduce tests/cases/heldout/NET.net`` (2026-12-20) gave the pi models listed in the table
below.

============= ========== ======= =========
net           Cnear (fF) R (ohm) Cfar (fF)
============= ========== ======= =========
inv_1_3mm     47.13      751.1   235.45
buf_8_5mm     78.12      1245.4  390.49
inv_1_short   5.81       30.8    8.76
xnor2_1_short 5.63       28.5    8.29
nand2_2_tree  18.38      298.5   131.42
nand2_2_line  3.21       46.0    13.42
o21ai_1_line  2.48       35.9    10.81
xnor2_1_line  5.98       92.7    28.52
mux2_1_line   25.42      404.6   126.74
buf_8_line    12.32      195.1   60.87
============= ========== ======= =========

6. Effective capacitance
========================

Ceff follows Qian, Pullela and Pillage. The driver of section 1, looked up at the current Ceff,
drives the pi in closed form: the near node's step response has the two real poles of
1 + s (Rd Cnear + R Cfar + Rd Cfar) + s^2 Rd Cnear R Cfar and the zero 1 + s R Cfar, and the ramp's
response is the difference of its integral over dt. Ceff is the charge that the pi draws until the
near node crosses the delay threshold, over the voltage there, which is Cnear + Cfar times the far
node's share over the near node's. The iteration starts at Cnear + Cfar and stops when two values
differ by less than 0.1%, or after 20 iterations, and every result carries its count and a
converged flag. The delay is the table's at this Ceff. A second Ceff is matched at the later slew
threshold, and the driver looked up there drives the pi again, so the near-end slew keeps the tail
that the far capacitor puts on it. ``irpec ceff -corner C -cell CELL -pin PIN -slew S NET.spef``
prints the pi, both Ceff values, the delay, the slew, the count and the flag of each edge.

The ceff bench, ``irpec bench ceff``, is a ``[[bench]]`` of every sign-off configuration, so at the
six corners of the CI sample it judges the held-out nets of inv_1 and buf_8. For both edges of every held-out net it finds, by the secant method
on the transistor cell's own ngspice runs, the lumped load that gives the same delay as the cell
into the full ladder, to 0.2%, and prints the worst Ceff error against it and the worst near-end
delay and slew errors against the cell in the ladder. ``[[spec]]`` rows bound all three at 5. It ran
at all nine corners with every cell (2026-12-20) and gave the figures listed in the table below, with
the items that ``signoff/pending`` leaves out.

================ =============================== =============================== ===============================
corner           Ceff %                          delay %                         slew %
================ =============================== =============================== ===============================
typ_1p20V_25C    3.98, inv_1_3mm fall            3.68, inv_1_3mm fall            4.71, buf_8_line rise
fast_1p32V_m40C  2.47, nand2_2_tree rise         1.65, nand2_2_tree rise         3.22, mux2_1_line rise
slow_1p08V_125C  2.29, inv_1_3mm fall            2.19, inv_1_3mm fall            2.96, buf_8_line rise
typ_1p20V_m40C   4.28, inv_1_3mm fall            3.94, inv_1_3mm fall            4.48, buf_8_line rise
typ_1p20V_125C   3.26, inv_1_3mm fall            3.05, inv_1_3mm fall            3.89, inv_1_3mm rise
fast_1p32V_25C   2.33, nand2_2_tree rise         1.62, nand2_2_tree rise         3.28, mux2_1_line rise
fast_1p32V_125C  2.17, nand2_2_tree rise         1.55, nand2_2_tree rise         3.50, mux2_1_line rise
slow_1p08V_m40C  2.74, inv_1_3mm fall            2.59, inv_1_3mm fall            2.27, buf_8_line rise
slow_1p08V_25C   2.65, inv_1_3mm fall            2.50, inv_1_3mm fall            2.43, buf_8_line rise
================ =============================== =============================== ===============================

The 180 iterations of that run took 6 at most and 2 at the median, and all converged. buf_8_5mm
misses at every corner (Ceff up to +51.3%, delay up to +6.2%, slew up to -29.1%), because buf_8's
delay moves little with its load, so a small delay error is a large Ceff error. buf_8_line misses
on the near-end slew at the three fast corners and typ_1p20V_125C (up to -6.7%), and inv_1_3mm at
the three fast corners (Ceff -5.1%, slew -5.9%). They stand in ``signoff/pending`` with those
errors. One corner of all six cells costs about 51 core seconds from an empty cache, so the two
benches take about 100 of the 240 core seconds that the irpec architecture, section 12, gives all
benches at a CI corner.

The planted fault ``pi_swapped`` exchanges Cnear and Cfar in the reduction and runs the ceff bench at
slow_1p08V_125C alone. inv_1_3mm, judged there, then misses its fall delay by 13.0%, and buf_8_line
its Ceff by 20.9%.

7. Sign-off
===========

``make release`` on commit 10cb2b3 (2026-12-20) ended SIGNOFF PASS for ``signoff/irpec-release.toml``
with ``--release``: the seven ``[[spec]]`` rows of both benches held at all nine corners and the three
planted faults were caught. ``bash .ci/run`` on a clean clone of the same commit, held to 2 cores by
``taskset -c 0,1`` with an empty ``HOME``, passed in 1476 s with both CI configurations at SIGNOFF
PASS (``irpec``: spec 7 of 7 and faults 3 of 3, ``irpec-corners``: spec 7 of 7). Its sign-off of the
three shipped corners spent 157 s on the two benches, about 100 core seconds a corner.
