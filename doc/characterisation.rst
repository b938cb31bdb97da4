======================
irpec characterisation
======================

1. Design
=========

Each cell is characterised at each corner by one job, ``irpec session CELL CORNER``, which runs in
its own folder ``build/run/CELL/CORNER`` as one ngspice process with one thread. The job fills
``templates/arc.sp`` with the kit's transistor netlist, the MOS section and temperature of the
corner, two transients per side state, input slew and load, the step check, two transients per
input pin for its capacitance and two per input pin at every other index slew for its receiver
charges (``doc/driver.rst``, section 6), and writes the result as ``session.sp``. Each input edge has a
transient of its own that starts from the operating point, with the switching pin at the edge's
first level, so no edge sees the history of another. The side pins and the load of a point, and the
switching source for each of its edges, are changed in place by ``alter``, so no point needs a
``reset``, which would read the deck again with its model cards. The finished session's
measurements are kept under ``build/cache`` by the SHA-256 of the deck and of every file that it
includes, one entry per cell and corner, so an unchanged deck is never simulated twice. The session
line gives the number of ngspice processes that the job started, which is 1 for a fresh run and 0
for a cached one, and a session that would start more fails.

``irpec characterise`` writes the jobs into ``build/jobs/characterise.jobs``, the cells with more
side states first so that the longest sessions start early, runs them with ``xargs -P N`` or GNU
parallel and writes ``build/liberty/CORNER.lib`` from their results. A job whose ngspice run fails,
reports an error or lacks a measure stops with the paths of its deck and log and caches nothing.
Its cell is left out of that corner's library, and the run fails unless ``signoff/pending`` holds
the row ``irpec:liberty:CELL/CORNER/present`` with the measured error. The same row leaves out a cell
whose tables miss in sign-off, and ``irpec:liberty:CORNER/present`` leaves out a whole corner. These
paths are run by ``tests/jobs.test`` on a copy of the project whose nand2_2 deck is broken on
purpose.

2. Arcs and timing groups
=========================

Arcs are derived from each cell's function. For every input and every level of the other inputs
under which the output follows that input, one side state is recorded with its sense, which gives
the 19 side states listed in the table below. A pin with one side state gets one timing group
without ``when``. A pin with several gets one group per state with its ``when`` and one group
without ``when`` that holds, entry by entry, the largest value of its states in each of the four
tables. That group is ``non_unate`` where the states have both senses.

============== ==== ==================================== ======================
cell           pin  ``when`` of each state               group without ``when``
============== ==== ==================================== ======================
sg13g2_inv_1   A    (one state)                          negative_unate
sg13g2_nand2_2 A, B (one state each)                     negative_unate
sg13g2_o21ai_1 A1   (one state, A2 low and B1 high)      negative_unate
sg13g2_o21ai_1 A2   (one state, A1 low and B1 high)      negative_unate
sg13g2_o21ai_1 B1   !A1&A2, A1&!A2, A1&A2                negative_unate
sg13g2_mux2_1  A0   !A1&!S, A1&!S                        positive_unate
sg13g2_mux2_1  A1   !A0&S, A0&S                          positive_unate
sg13g2_mux2_1  S    !A0&A1 (positive), A0&!A1 (negative) non_unate
sg13g2_xnor2_1 A    !B (negative), B (positive)          non_unate
sg13g2_xnor2_1 B    !A (negative), A (positive)          non_unate
sg13g2_buf_8   A    (one state)                          positive_unate
============== ==== ==================================== ======================

3. Corners
==========

The supply of each corner is the ``nom_voltage`` of the kit's Liberty header of the same process,
and the header's thresholds, derate and units are copied into the written library. The nine corners
are listed in the table below. Only the three with a shipped header of their own are compared with
the kit's tables by sign-off.

================ ======= ======== ========= ================ ==============================
corner           section VDD (V)  temp (C)  header           library
================ ======= ======== ========= ================ ==============================
typ_1p20V_m40C   mos_tt  1.20     -40       typ_1p20V_25C    irpec_sg13g2_typ_1p20V_m40C
typ_1p20V_25C    mos_tt  1.20     25        typ_1p20V_25C    irpec_sg13g2_typ_1p20V_25C
typ_1p20V_125C   mos_tt  1.20     125       typ_1p20V_25C    irpec_sg13g2_typ_1p20V_125C
fast_1p32V_m40C  mos_ff  1.32     -40       fast_1p32V_m40C  irpec_sg13g2_fast_1p32V_m40C
fast_1p32V_25C   mos_ff  1.32     25        fast_1p32V_m40C  irpec_sg13g2_fast_1p32V_25C
fast_1p32V_125C  mos_ff  1.32     125       fast_1p32V_m40C  irpec_sg13g2_fast_1p32V_125C
slow_1p08V_m40C  mos_ss  1.08     -40       slow_1p08V_125C  irpec_sg13g2_slow_1p08V_m40C
slow_1p08V_25C   mos_ss  1.08     25        slow_1p08V_125C  irpec_sg13g2_slow_1p08V_25C
slow_1p08V_125C  mos_ss  1.08     125       slow_1p08V_125C  irpec_sg13g2_slow_1p08V_125C
================ ======= ======== ========= ================ ==============================

4. Grid
=======

Each cell has an index of its own, which ``irpec grid`` writes into ``lib/irpec/grids.tcl``.
Refinement starts from the kit's ``TIMING_DELAY_7x7ds1`` template, 7 slews from 18.6 ps to
2507.4 ps and 7 loads from 1 fF to 300 fF. Every cell's slews also start at 6 ps, because the bare
ring's stages switch at 9 ps to 17 ps (``doc/rings.rst``, section 3). sg13g2_buf_8 also gets
600 fF, because it drives 5 mm of Metal2 (465 fF) in the long-wire ring. Each round simulates every cell at the three shipped corners,
at its grid points and at the midpoint of every interval on every grid line of the other axis. A
midpoint is inserted wherever linear interpolation between the ends of its interval misses ngspice by
more than 1.5% of the larger of the value and 40 ps, which is 1.5% or 0.6 ps, in any table of any
side state or of the slowest state of a pin. The worst intervals are inserted first while an axis
has gained fewer than 9 points over its base, which allows 16 on the kit's 7 and 17 on the slews
that start at 6 ps. Refinement stops after three rounds or when nothing is inserted, and a
last round measures the midpoints of the final index. Each round runs only the points that no
earlier round simulated, as one ngspice process per cell and corner (``irpec points``), and the
union of the three corners' insertions is used at all nine. The line of section 7 is refined in
the same run, on its slew and ``connect_delay`` axes.

``tclsh bin/irpec grid -jobs 7`` (2026-12-20) took 22 minutes and 6436 core seconds on the 8-core
machine of section 8 and gave the index in the table below, then without the 6 ps slew.
``tclsh bin/irpec grid -jobs 6`` (2026-12-21, with the 6 ps slew) took about 14 minutes on six
cores and inserted nothing into the new interval. It gave every cell the same index as before with
6 ps in front, and the line the same index. The worst midpoint error is given on
the kit's template and on the final index, as a share of the larger of the value and 40 ps.

============== ===== ===== ====== ============ =========== ======================================================
cell           slews loads points worst before worst after where, after
============== ===== ===== ====== ============ =========== ======================================================
sg13g2_inv_1   14    10    140    13.15%       2.37%       cell_rise at 2507 ps, 2.4 fF, fast_1p32V_m40C
sg13g2_nand2_2 14    11    154    14.59%       1.86%       cell_rise at 2507 ps, 2.4 fF, fast_1p32V_m40C
sg13g2_o21ai_1 16    10    160    13.69%       2.46%       A2 cell_fall at 2507 ps, 2.4 fF, fast_1p32V_m40C
sg13g2_mux2_1  12    10    120    5.82%        1.71%       A1 fall_transition at 174 ps, 2.4 fF, slow_1p08V_125C
sg13g2_xnor2_1 16    12    192    9.98%        2.81%       B fall_transition at 116 ps, 9.4 fF, fast_1p32V_m40C
sg13g2_buf_8   12    8     96     4.09%        1.38%       cell_fall at 18.6 ps, 12.2 fF, slow_1p08V_125C
line           14    13    182    6.50%        1.42%       fall degradation at 485.1 ps, 299.4 ps, typ_1p20V_25C
============== ===== ===== ====== ============ =========== ======================================================

That run came before a repeated point kept the step floor of its slew (section 5), so any 6 ps
point of it that repeated ran at a 1 ps step. ``irpec grid interval`` reads the last run's points
and gives the worst midpoint of the interval
from 6 ps to 18.6 ps (12.3 ps) per cell and corner, listed in the table below as a share of the
larger of the value and 40 ps. Each worst lies at 1 fF, except buf_8's at 23.4 fF at the fast and
slow corners and at 1 fF at the typical one.

============== ============= =============== ===============
cell           typ_1p20V_25C fast_1p32V_m40C slow_1p08V_125C
============== ============= =============== ===============
sg13g2_inv_1   0.36%         1.39%           0.35%
sg13g2_nand2_2 0.55%         1.38%           0.68%
sg13g2_o21ai_1 0.49%         0.58%           0.50%
sg13g2_mux2_1  0.20%         0.29%           0.10%
sg13g2_xnor2_1 0.53%         0.50%           0.39%
sg13g2_buf_8   0.09%         0.13%           0.05%
============== ============= =============== ===============

Delay bends sharply at light loads, so the first load interval of the kit, 1 fF to 23.4 fF, is split
at 12.2, 6.6 and 3.8 fF in the three rounds. Four cells end above 1.5% in the interval from 1 fF to
3.8 fF at the largest slew, where the rounds run out, and a fourth round would insert 2.4 fF. All
of them stay under the 5% or 2 ps of sign-off's arcs check. The slew axis gains points from 18.6 ps
to 174 ps, where the output of the two-stage cells follows the input ramp closely. The 13 by 15 grid
of the first runs had 195 points a cell, and the refined index has 96 to 192.

5. Step and stop
================

The input is a straight ramp whose full swing lasts the table slew times
``slew_derate_from_library`` over the span of the slew thresholds (31 ps for the 18.6 ps index).
Delay runs from the input's to the output's threshold crossing, and slew is the time between the
slew thresholds divided by the derate.

The largest internal step of ngspice is the print step, one fiftieth of a first estimate of the
output slew and at least 1 ps, or at least 0.25 ps at the 6 ps index slew. There the output edge
into 1 fF lasts a few ps, and a 1 ps step moved inv_1's slew at fast_1p32V_m40C by 0.94% and buf_8's
by 0.79% against a 0.25 ps step, which in turn moved them 0.06% against a 0.0625 ps step. The
1 ps floor moves the slews at 18.6 ps into 1 fF as much (0.91% and 0.88% against 0.0625 ps), which
``signoff/pending`` holds. The estimate is ln4·Rd·(C + 2 fF) plus a tenth of the input slew,
where Rd is the cell's drive estimate. Each edge is followed by twice the cell's intrinsic delay
estimate and eight estimated slews. Both estimates are given for the slow corner in the cell
table, and the typical and fast corners take 0.65 and 0.45 of them. A point whose measured slew is
more than twice its estimate runs again with the measured slew as its estimate, so with at least
half the step. The decision and the repeat are written into the deck in ngspice's control language
(``let``, ``if`` and ``alterparam``), so a repeat costs no second process. The log marks a repeated
point, and its second set of measures replaces the first. At the middle point of the first side
state every session also runs with a step four times finer, and both delays must move by less than
0.3%. So must both delays and both slews of the point of the smallest slew and load. The finer runs
repeat as their points do, at a quarter of the repeat's step, and every repeat keeps the step floor
of its slew. Each session line prints its repeat count and the two moves.

The stop time is only a limit. Every arc transient, the repeats and the step check among them, sets
ngspice's ``stop when`` on its output at 98% of the swing in the direction of its output edge (above
1.176 V for a rising output and below 0.024 V for a falling one at typ_1p20V_25C), which lies beyond
the later slew threshold at every corner. Every value of an arc lies before that level, so stopping
there changes none, and 69% (inv_1) to 72% (o21ai_1) of the steps at the largest step came after the
last slew threshold. ngspice numbers every save, stop and trace of a session in turn, and ``delete
all`` would remove the saves too, so each breakpoint is deleted after its transient by its number,
which the control script counts in ``irpec_break``. A transient whose output never reaches the
level runs to its stop time, and a crossing that is still missing repeats the point or fails the
session as before. The pin capacitance and receiver transients keep their stop time, because their
integrals run until the output's far slew threshold or the end of the ramp, and no stop condition
on one node comes after both.

A side source that is altered in place keeps the corners of the rising ramp that its parameters
gave it, at t1, at the end of the ramp and at 1 s, although its level stays put. Every corner of a
source is a breakpoint of the transient, and side sources with corners at 1 ps and 2 ps moved 93 of
o21ai_1's values at typ_1p20V_25C by more than 0.01% (up to 0.053%, a falling slew of 17.07 ps).
With the corners kept, all 3532 values of its result came out the same as with ``alterparam`` and
``reset``.

6. Pin capacitance
==================

Each input is driven by a ramp of the smallest index slew into the smallest index load, with the
other inputs at the pin's first sensitising side state. ``rise_capacitance`` and
``fall_capacitance`` are the charge from the pin's source, divided by the swing, from the start of
the edge to the later of the ramp's end and the output's crossing of its far slew threshold.
``capacitance`` is the larger of the two. The window takes in the Miller charge that the output's
swing draws, which the ramp alone misses at the slow corner, and stops short of the settled state,
where the rising and falling charges are equal.

7. Transition degradation
=========================

The library holds ``rise_transition_degradation`` and ``fall_transition_degradation`` tables at
library level, on a template of their own whose variables are ``output_pin_transition`` and
``connect_delay``. They describe a uniform line of the kit's Metal2 at its drawn width of 0.20 um,
which has 515 ohm and 93.02 fF per mm from the technology LEF (the area capacitance under the width
and the edge capacitance of both edges). Each corner has one job, ``irpec line CORNER``, which fills
``templates/line.sp`` with a line of 20 pi segments and runs it in ``build/run/line/CORNER`` as one
ngspice process. The deck is cached like a cell session. A corner whose line result is missing gets
no library, and the run fails.

The near end of the line is driven by an ideal straight ramp that follows the rule of section 5, and
the far end is open. The segment values are set once per length by ``alterparam`` and a ``reset``,
and each edge has a transient of its own. The far-end slew is the time between the slew thresholds
divided by the derate. ``connect_delay`` is the Elmore delay of the line, R·C/2, which a ladder of
pi segments has exactly (23.95 ps for 1 mm), and each index value is reached by the length that
gives it. The line is linear, the LEF gives no temperature coefficient and the three kit headers
share their slew thresholds and derate, so every corner holds the same tables to within ngspice's
tolerance.

The index comes from ``irpec grid`` (section 4), which starts from the kit's 7 slews and the Elmore
delays of 0.02, 0.5, 1, 2, 3, 4, 5 and 6 mm and applies the same rule as for the cells. The axes are
listed in the table below.

===================== ===== ==================================================================
axis                  count values
===================== ===== ==================================================================
output_pin_transition 14    18.6, 28.35, 38.1, 57.6, 96.6, 174, 251.7, 329.4, 485.1, 640.8,
                            951.9, 1263, 1885.2, 2507.4 ps
connect_delay         13    0.0096, 5.99, 10.48, 14.97, 23.95, 41.92, 59.88, 95.81, 155.7,
                            215.6, 383.2, 598.8, 862.3 ps (0.02 mm to 6 mm of Metal2)
===================== ===== ==================================================================

``tests/degradation.test`` runs the line session at typ_1p20V_25C and compares a rising entry (the
second slew, near 3 mm) and a falling entry (the middle slew, 6 mm) with a separate deck of the same
line in 40 segments under trapezoidal integration, within 2%. The same deck with the line's R·C
doubled misses the rising entry by more than 2%. The ``connect_delay`` of two entries is compared
with the hand calculation.

OpenSTA 3.1.0 and Yosys read the written tables with no warning, but none of OpenSTA's seven delay
calculators applies them. The test runs ``sta/degradation.tcl`` on an inv_1 that drives a wire to a
second inv_1, with the wire set by ``sta::set_pi_model`` and ``sta::set_elmore``, once with the
tables and once without, and every far-end slew is the same in both runs. ``dmp_ceff_elmore`` (the
default) computes the far-end slew from its own driver waveform and the Elmore delay, and
``ccs_ceff`` and ``prima`` give the same figures for a pi. ``dmp_ceff_two_pole`` and ``lumped_cap``
pass the driver slew on unchanged, ``arnoldi`` ignores the pi and times the driver without the
wire, and ``unit`` gives zero. OpenSTA's source calls the library's degradation lookup only from
its SimpleRC and SlewDegrade calculators, which 3.1.0 does not register, so the timing stage cannot
count on OpenSTA for it. The irpec architecture, section 4, calls the pair of variables the one
that OpenSTA accepts, which holds for reading only, and ``signoff/pending`` keeps the far-end slew
through OpenSTA open.

8. Cost
=======

The six cells and the line were characterised at all nine corners on the refined index of section 4
by ``make liberty CORNERS="..." JOBS=7`` (2026-12-20) on an 8-core Intel Xeon at 2.0 GHz, in about
18 minutes. Every session ran afresh except nand2_2 at typ_1p20V_25C, whose identical deck the unit
tests had just run. The session lines add up to 6896 s, and with one job a core a session's seconds
are its core time. They are listed in the table below.

============== ============ ============ =================== ================ ================
cell           side states  grid points  mean per corner (s) slow_1p08V_125C  points repeated
============== ============ ============ =================== ================ ================
sg13g2_inv_1   1            14 x 10      12.9                12.4             0
sg13g2_nand2_2 2            14 x 11      41.7                35.3             0
sg13g2_o21ai_1 5            16 x 10      153.6               137.2            6 to 37
sg13g2_mux2_1  6            12 x 10      302.4               298.3            0 or 1
sg13g2_xnor2_1 4            16 x 12      240.0               243.3            0 to 6
sg13g2_buf_8   1            12 x 8       18.2                18.1             1 or 2
line           (2 edges)    14 x 13      2.1                 2.0              none
============== ============ ============ =================== ================ ================

One corner of all six cells and the line costs about 770 core seconds. The last run on the 13 by 15
grid (195 points a cell, 19 loads for buf_8) cost 1515 core seconds a corner on the same machine,
with mux2_1 at 719 s. The step check moved a delay by 0.026% at most.

The rule of the irpec architecture, section 3.5, is applied to this run. The projections are listed
in the table below.

==================================================== ======== ============= =============
set                                                  core (s) 2 cores (min) 8 cores (min)
==================================================== ======== ============= =============
six cells at nine corners                            6896     57.5          14.4
six cells at three corners, inv_1 and buf_8 at six   2468     20.6          5.1
==================================================== ======== ============= =============

The full set projects over 25 minutes on 2 cores, so CI characterises the sample of the second row.
It signs off the three shipped corners with ``signoff/irpec.toml`` and the six others with
``signoff/irpec-corners.toml``, each whole, and the full set is signed off by ``make release``
alone. The sample projects under the 24 minutes that the budget table of the irpec architecture,
section 12, gives this step. ``bash .ci/run`` on a clean clone of commit 80b5433, held to 2 of the 8
cores by ``taskset -c 0,1`` with an empty ``HOME``, passed in 1171 s (19.5 minutes), and its 40
sessions added up to 2157 s, about 18 minutes of characterisation on 2 cores. With the driver and
ceff stages and their benches, the same run on commit 10cb2b3 passed in 1476 s (24.6 minutes), and
its sessions added up to 2228 s. ``irpec grid`` itself took 6436 core seconds at the three shipped
corners (section 4), and it is not part of CI.

The table above predates the receiver charges. The six cells at nine corners were characterised
twice more on 2026-12-20 with ``JOBS=6`` while other work ran on the same machine, so their seconds
are higher than above. With the receiver charges measured at the smallest index slew alone, the
sessions added up to 9647 s. With the charges at every index slew and up to all three thresholds,
they added up to 10315 s, 6.9% more. inv_1, whose arcs are fewest, grew most, from 13.7 s to 20.3 s
at typ_1p20V_25C.

The stop rule and the in-place values of section 5 were measured against the decks of commit
0b391f5 in one run on the same machine (2026-12-20): a clean clone of 0b391f5 and one of commit
51a309e each ran the CI sample (``make shipped`` and ``make corners``, then ``make driver``) with
``JOBS=4``, side by side on the 8 cores. The session seconds of both are listed in the table
below.

============== ======== ============= ============= =====
cell           sessions 0b391f5 (s)   51a309e (s)   ratio
============== ======== ============= ============= =====
sg13g2_inv_1   9        158.5         79.9          1.98
sg13g2_nand2_2 3        210.7         99.6          2.12
sg13g2_o21ai_1 3        775.9         394.8         1.97
sg13g2_mux2_1  3        1580.1        832.3         1.90
sg13g2_xnor2_1 3        1091.7        520.1         2.10
sg13g2_buf_8   9        231.7         123.6         1.87
line           9        24.9          27.7          0.90
all            39       4073.5        2078.0        1.96
============== ======== ============= ============= =====

The line keeps its stop time, because its transients read the far end of a line and are short. The
new run ended first, so the old decks ran their last sessions on a less loaded machine, and the
ratio errs low. ``irpec
compare`` of the two build folders found every value of the nine Liberty files and the nine driver
model files of the sample the same (144201 values, none different).

``bash .ci/run`` on a clean clone of commit 51a309e with an empty ``HOME``, held to two cores by
``taskset -c 0,1`` while ``make release`` used the other six (2026-12-20), passed in 1604 s (26.7
minutes). Its 40 sessions added up to 1948 s, and its characterisation ran from 22:17:35 to
22:33:57, 16.4 minutes. The same script on a clean clone of commit 74e10f4 on the idle machine,
held to the same two cores, characterised in 16.3 minutes (sessions 1941 s) and passed in 1555 s
(25.9 minutes).
Both lie over the 16 minutes that retire ``irpec-plan:budget/characterisation``, so the row stays
with these figures, and under the 24 minutes that the budget table of the irpec architecture,
section 12, gives the step. Before the stop rule the same sample took 3863 s of sessions and about
32 minutes on two cores (commit 711f1a4).

``make release`` on a clean clone of commit 51a309e (2026-12-20), held to six cores by ``taskset -c
2-7`` with ``JOBS=6`` while the two-core CI run below used the other two, characterised the six
cells and the line at nine corners in 63 sessions that added up to 5866 s (mux2_1 2568 s,
xnor2_1 1545 s, o21ai_1 1236 s, nand2_2 296 s, buf_8 119 s, inv_1 77 s and the line 26 s), against
10315 s for the same set on commit 1b3f681 with the receiver charges, 1.76 times less. Its ring
step stopped on the bare ring's lookups at the four corners that ``signoff/pending`` did not yet
name. With those rows added, ``make release`` on the same clone at commit 6e71c3e took every session
from the cache and ended SIGNOFF PASS for ``signoff/irpec-release.toml`` with ``--release``: spec 9
of 9 (the far_end rows among them), faults 3 of 3, rebuilt 1 of 1, and kit medians of 2.67%, 3.07%
and 2.23%, as before.

``make release`` on commit 7d2b849 with the 6 ps index slew and the repeat's own step floor in the
working tree (2026-12-21, held to six cores by ``taskset -c 2-7`` with ``JOBS=6`` while a two-core CI
run used the other two) characterised the six cells and the line at nine corners in 63 sessions
that added up to 4487 s, three of them from the cache of a check run beside it (buf_8 at
typ_1p20V_25C and fast_1p32V_m40C, mux2_1 at fast_1p32V_125C), in 758 s. Its first run, before the
repeat kept the step floor of its slew, stopped buf_8 at seven corners and mux2_1 at one on the step
check of the smallest slew and load (``doc/design_review.rst``, section 2).

In ``bash .ci/run`` held to two cores the 40 sessions of the CI sample added up to 1494 s on commit
73e6002 and 1770 s on commit 4b34803 before the 6 ps slew, and to 1991 s on commit 09566e0 with it,
while a second CI of that commit ran on the other six cores. The whole run took 2054 s (34.2
minutes) there.

``tclsh bin/irpec datasheet`` wrote ``doc/cells.rst`` from the nine libraries of that ``make release``: each
cell's area, the pin capacitance of every input and its delays and slews at two reference points
at every corner.

9. Sign-off
===========

After the run of section 8, ``make sample``, ``make map`` at all nine corners (25 cells each, of
inv_1, nand2_2, o21ai_1 and xnor2_1) and ``signoff run signoff/irpec-release.toml --release`` were
run (2026-12-20), the steps of ``make release``. Sign-off ended SIGNOFF PASS for the six cells at
nine corners on the refined index. The figures of that run are listed in the table below.

=========================================== ==================================================
figure                                      value
=========================================== ==================================================
kit_median_error_typ_1p20V_25C_plain_pct    2.67%
kit_median_error_fast_1p32V_m40C_plain_pct  3.07%
kit_median_error_slow_1p08V_125C_plain_pct  2.23%
liberty, logic items passed                 198 of 198, 54 of 54
arcs items passed                           1908 of 1908
rebuilt items passed                        1 of 1
worst arcs item                             inv_1 at fast_1p32V_m40C, A to Y rise delay between
                                            points at 796.4 ps and 2.4 fF, 64.8 ps in the table
                                            against 66.42 ps from ngspice (1.62 ps, 2.43% of
                                            the 66.42 ps against a bound of 5%)
=========================================== ==================================================

With the 6 ps index slew, ``signoff run signoff/irpec-release.toml --release`` on the libraries of
the run of section 8 (2026-12-21) gave kit medians of 2.67%, 3.07% and 2.23%, as before, because the
kit's points and their values are unchanged, with 198 of 198 liberty, 54 of 54 logic and 1908 of
1908 arcs items passed and faults 4 of 4. It ended SIGNOFF FAIL on two benches. The path_spice bench
stopped at slow_1p08V_25C on a deck of the bare ring that met a singular matrix, which the port links
of 1 mohm have since mended (``doc/rings.rst``, section 6), and the stage bench found stages at the
six corners without CI past the errors that their rows then stated, which the rows now state at
all nine corners. On the same libraries, with those changes and the path decks' stop at the
characterisation's stop level, ``signoff run signoff/irpec-release.toml --release`` (commit 0f0f345,
2026-12-21) ended SIGNOFF PASS: spec 12 of 12, faults 4 of 4, rebuilt 1 of 1, arcs 1908 of 1908, with
the worst period error 8.35% (slow_1p08V_m40C), the worst judged stage 4.68% (fast_1p32V_125C) and
the worst path 8.03% (slow_1p08V_m40C). The driver bench's unseen lumped points of the first slew interval now lie
between 6 ps and 18.6 ps, and its figures moved as listed in the table below, in percent against
the run of 2026-12-20 on the index without the 6 ps slew (``doc/driver.rst``, section 4). Its
ladder figures and every figure of the ceff bench came out the same, because the held-out nets'
slews lie above 18.6 ps.

================ ============ =========== ============== =============
corner           lumped delay lumped slew before, delay  before, slew
================ ============ =========== ============== =============
typ_1p20V_25C    2.21         1.85        2.04           1.65
fast_1p32V_m40C  2.19         1.61        2.19           1.45
slow_1p08V_125C  2.20         1.73        2.05           1.66
typ_1p20V_m40C   2.31         1.92        2.14           1.80
typ_1p20V_125C   2.09         1.63        1.94           1.44
fast_1p32V_25C   3.45         1.53        3.45           1.37
fast_1p32V_125C  3.86         1.38        3.86           1.22
slow_1p08V_m40C  1.82         2.22        1.82           2.22
slow_1p08V_25C   1.98         2.27        1.89           2.27
================ ============ =========== ============== =============

The reference check compares only the three shipped corners, because the kit ships no tables at the
other six. On the 13 by 15 grid the kit medians were 2.41%, 2.71% and 2.02%, and they moved because
the compared entries are the grid points of our index that lie inside the kit's tables.

``make histograms CONFIG=irpec-release OUT=doc`` binned the relative error of every compared entry
of that run per table at each shipped corner into ``doc/kit_histograms.txt`` and
``doc/kit_histograms.png``. Each corner has 3736 entries a table, and the median over the four tables
equals sign-off's kit median above. Most entries lie within 2% of the kit, and the tails beyond 20%
are led by o21ai_1 B1 with A1 high and A2 low. The kit has no B1 group for that state, so sign-off
compares ours with the kit's B1 group without ``when``, and cell_fall at the largest slew differs by
up to 64%.


10. Gate edge
=============

The irpec architecture, section 3.2, drives every deck with the kit's own gate edge in place of the
straight ramp. ``irpec waveform`` measures that edge at each corner and writes it to
``build/waveform/CORNER.tcl`` and, as ``[models] waveform`` for sign-off, to
``build/waveform/CORNER.toml``. The characterisation does not use it. Driven by it, the tables came
out slower than the closed rings by more than the ring bound allows, so the decks keep the ramp of
section 5, and the parts of the design that take the edge stand in ``signoff/pending`` under
``irpec-plan:edge/*``.

Each ngspice run at the corner holds two chains of sg13g2_inv_1 of the same length, in which each
inverter drives only the next. One chain is driven by a source ramp that crosses the full swing in
10 ps and the other by one that takes 1 ns. Both sources rise at 20 ps and fall 0.25 ns after the
rising 1 ns ramp has ended, and the run ends 0.25 ns after the falling one. The edge is recorded at
the input of the last inverter. The transient runs with a largest step and a print step of 0.1 ps,
and an edge whose window starts or ends more than 0.1% of the swing off its rail has not settled,
and the run fails. A chain run is cached under the key of its deck and model files, as a session
is, in ``build/cache/KEY.edge``.

Each recorded edge is taken as shares of the transition that it makes, so that a falling edge runs
from share 0 to share 1 as a rising one does. Its times at 17 shares (0.005, 0.01, 0.02, 0.05, 0.1 to
0.9 in steps of 0.1, 0.95, 0.98, 0.99 and 0.995) are measured from its crossing of the delay
threshold, in spans between its crossings of the two slew thresholds. The edge first moves a part of
the swing the wrong way, so a share below the delay threshold is taken at its last crossing before
the delay crossing and a share above it at its first crossing after. A chain is long enough when no
time of its rising or falling edge moves by 0.02 spans or more between the two source ramps. The
search starts at five stages, takes one off while the shorter chain still passes and adds one until
a chain passes, between two and eight. The rising and falling edges behind the 10 ps ramp are
averaged share by share into one edge, shifted so that share 0.005 lies at zero and written to four
significant digits. Times that do not rise strictly fail the run.

The chain length of each corner and the edge's times at five of its shares, in spans from share
0.005, are listed in the table below with the time from the delay threshold to 99% of the swing. The
figures come from the ``irpec waveform`` runs of ``make release`` on commit f712e61 (2026-12-21).

================ ====== ======= ======= ======= ======= ======= ===========
corner           stages 0.05    0.2     0.5     0.8     0.95    0.99 - 0.5
================ ====== ======= ======= ======= ======= ======= ===========
typ_1p20V_m40C   5      0.08445 0.3155  0.7209  1.316   2.271   2.118
typ_1p20V_25C    6      0.08499 0.3116  0.7073  1.312   2.185   2.040
typ_1p20V_125C   6      0.08891 0.3124  0.6975  1.312   2.091   1.948
fast_1p32V_m40C  6      0.08178 0.2949  0.6705  1.295   2.058   1.933
fast_1p32V_25C   6      0.08385 0.2946  0.6632  1.295   2.001   1.881
fast_1p32V_125C  6      0.09059 0.3022  0.6636  1.302   1.948   1.824
slow_1p08V_m40C  5      0.08695 0.3354  0.7695  1.335   2.504   2.312
slow_1p08V_25C   5      0.08735 0.3321  0.7585  1.332   2.42    2.240
slow_1p08V_125C  5      0.08973 0.3298  0.7443  1.33    2.303   2.130
================ ====== ======= ======= ======= ======= ======= ===========

Commit f712e61 drove every deck with this edge, scaled so that its span was the index slew, wrote it
into each library as ``normalized_driver_waveform``, gave it to sign-off as one variant per corner,
and refined the index under it. Sign-off's arcs check passed at typ_1p20V_25C and fast_1p32V_m40C
(212 of 212 items each), and the kit medians there were 2.78% and 2.45%. The ring and stage benches
on the nine libraries of that run are listed in the table below, with the error of each period
against the closed bare ring and the count of the 42 stage edges whose delay missed 5%. The two
CI corners come from the sign-off variants of ``make release``, the others from ``irpec bench ring``
and ``irpec bench stage`` on the same libraries after that run was stopped.

================ ============ ============== ============== ============= ============ ===========
corner           bare ring ps OpenSTA, D_NET OpenSTA, R_NET irpec         edges over 5 worst edge %
================ ============ ============== ============== ============= ============ ===========
typ_1p20V_m40C   904.35       +13.15%        +13.56%        +7.58%        23           +17.78
typ_1p20V_25C    925.38       +11.33%        +11.75%        +6.23%        18           +14.75
typ_1p20V_125C   962.19       +9.11%         +9.47%         +4.46%        9            +10.40
fast_1p32V_m40C  613.69       +9.59%         +10.02%        +4.77%        11           +10.54
fast_1p32V_25C   637.75       +8.47%         +8.83%         +3.83%        6            +8.70
fast_1p32V_125C  682.32       +6.98%         +7.25%         +2.63%        5            +6.45
slow_1p08V_m40C  1454.26      +18.49%        +18.90%        +11.12%       27           +32.37
slow_1p08V_25C   1463.55      +16.03%        +16.46%        +9.44%        26           +26.76
slow_1p08V_125C  1466.75      +12.81%        +13.20%        +7.25%        22           +18.66
================ ============ ============== ============== ============= ============ ===========

Under the ramp the same rings were 0.4% to 8.3% short (``doc/rings.rst``, section 5). Under the
edge every ring is long, and the bare ring misses the bound of 10% at six corners for OpenSTA and at
slow_1p08V_m40C for irpec too. 27 of the 42 stage edges miss 5% at one corner or more, against 31
under the ramp, but by up to 32.4% (long_wire s1 rise at slow_1p08V_m40C) against 19.0%. The inv_1
stage s2 of the bare ring at typ_1p20V_25C, in a separate deck driven by the edge at the ring's own
input slew (``closed-hand-1.0`` on that commit), took 35.03 and 28.05 ps to its rising and falling
output, 5.5% and 2.9% more than in the ring. The chain's edge is steeper in its lower half and
slower in its upper tail than the ring's own edges. At typ_1p20V_25C it reaches 50% 0.396 spans
after its 20% crossing and 90% 1.17 spans after 50%, where the input of s2 in a closed run of the
bare ring takes 0.445 and 0.89 spans. A working copy of commit 8cb1858 that gave the chain's last
inverter one more inv_1 as its load, which was not committed, measured 0.442 and 1.03 spans. Under
that edge s2 came to 3.2% and 1.2% long, but the bare ring's OpenSTA period at typ_1p20V_25C was
still 11.3% long.

The 63 sessions of that run took 5599.7 s on six cores beside a two-core CI run, against 4487 s for
the sessions of ``make release`` under the ramp on six cores, three of them from the cache
(section 9). The two runs were not made side by side and their indexes differ, so the ratio of 1.25
is no measured cost of the edge.
OpenSTA's path decks in the sign-off variants of that run missed their ngspice runs by 9.42% at
typ_1p20V_25C and 7.85% at fast_1p32V_m40C, against the bound of 10%.
