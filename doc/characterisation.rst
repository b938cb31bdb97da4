======================
irpec characterisation
======================

1. Design
=========

Each cell is characterised at each corner by one job, ``irpec session CELL CORNER``, which runs in
its own folder ``build/run/CELL/CORNER`` as one ngspice process with one thread. The job fills
``templates/arc.sp`` with the kit's transistor netlist, the MOS section and temperature of the
corner, two transients per side state, input slew and load, the step check and two transients per
input pin for its capacitance, and writes the result as ``session.sp``. Each input edge has a
transient of its own that starts from the operating point, with the switching pin at the edge's
first level, so no edge sees the history of another. The side pins and the load of a point are set
by ``alterparam`` and a ``reset``, and the switching source by ``alter`` for each of its edges. The finished session's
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
2507.4 ps and 7 loads from 1 fF to 300 fF. sg13g2_buf_8 also gets 600 fF, because it drives 5 mm of
Metal2 (465 fF) in the long-wire ring. Each round simulates every cell at the three shipped corners,
at its grid points and at the midpoint of every interval on every grid line of the other axis. A
midpoint is inserted wherever linear interpolation between the ends of its interval misses ngspice by
more than 1.5% of the larger of the value and 40 ps, which is 1.5% or 0.6 ps, in any table of any
side state or of the slowest state of a pin. The worst intervals are inserted first while an axis
holds fewer than 16 points. Refinement stops after three rounds or when nothing is inserted, and a
last round measures the midpoints of the final index. Each round runs only the points that no
earlier round simulated, as one ngspice process per cell and corner (``irpec points``), and the
union of the three corners' insertions is used at all nine. The line of section 7 is refined in
the same run, on its slew and ``connect_delay`` axes.

``tclsh bin/irpec grid -jobs 7`` (2026-12-20) took 22 minutes and 6436 core seconds on the 8-core
machine of section 8 and gave the index in the table below. The worst midpoint error is given on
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
output slew and at least 1 ps. The estimate is ln4·Rd·(C + 2 fF) plus a tenth of the input slew,
where Rd is the cell's drive estimate. Each edge is followed by twice the cell's intrinsic delay
estimate and eight estimated slews. Both estimates are given for the slow corner in the cell
table, and the typical and fast corners take 0.65 and 0.45 of them. A point whose measured slew is
more than twice its estimate runs again with the measured slew as its estimate, so with at least
half the step. The decision and the repeat are written into the deck in ngspice's control language
(``let``, ``if`` and ``alterparam``), so a repeat costs no second process. The log marks a repeated
point, and its second set of measures replaces the first. At the middle point of the first side
state every session also runs with a step four times finer, and both delays must move by less than
0.3%. Each session line prints its repeat count and that move.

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

The six cells were characterised at all nine corners with an empty cache by
``tclsh bin/irpec characterise -cells "..." -corners "..." -jobs 7`` on an 8-core Intel Xeon at
2.0 GHz. The run took 33 minutes 1 second and 13530 core seconds, and the session lines add up to
13640 s, so with one job a core a session's seconds are its core time. They are listed in the table
below.

============== ============ =========== =================== ================ ================
cell           side states  transients  mean per corner (s) slow_1p08V_125C  points repeated
============== ============ =========== =================== ================ ================
sg13g2_inv_1   1            394         23.9                24.9             0
sg13g2_nand2_2 2            786         83.0                79.9             0
sg13g2_o21ai_1 5            1958        276.4               264.2            2 to 22
sg13g2_mux2_1  6            2348        719.2               705.6            0 or 1
sg13g2_xnor2_1 4            1566        352.2               344.9            0 to 2
sg13g2_buf_8   1            498         60.3                59.8             3 to 5
============== ============ =========== =================== ================ ================

One corner of all six cells costs about 1515 core seconds, 0.3 s a transient for mux2_1 and 0.06 s
for inv_1. Each point runs two transients, one per input edge (section 1), as long together as the
two-edge transient was. An earlier timing of ``/usr/bin/time tclsh bin/irpec session CELL
slow_1p08V_125C`` gave about a third of these figures (224 s for mux2_1), and it was not reproduced
on this machine, where the same command took 659 s for mux2_1 with one transient per point.

The rule of the irpec architecture, section 3.5, is applied to the six cells. The projections are
listed in the table below.

================================================== ======== ============= =============
set                                                core (s) 2 cores (min) 8 cores (min)
================================================== ======== ============= =============
six cells at nine corners                          13640    113.7         28.4
six cells at three corners, inv_1 and buf_8 at six 5050     42.1          10.5
================================================== ======== ============= =============

The full set projects over 25 minutes on 2 cores, so CI characterises the sample of the second row.
It signs off the three shipped corners with ``signoff/irpec.toml`` and the six others with
``signoff/irpec-corners.toml``, each whole, and the full set is signed off by ``make release``
alone. The sample itself is over the 24 minutes that the budget table of the irpec architecture,
section 12, gives this step, and it stands in ``signoff/pending`` until ``irpec grid`` brings the
point count down.

9. Sign-off
===========

``make release`` ran on the cache of the nine-corner run of section 8, mapped the adder of
``tests/cases`` onto all nine libraries with Yosys (24 or 25 cells each, of inv_1, nand2_2, o21ai_1
and xnor2_1) and ran ``signoff run signoff/irpec-release.toml --release`` whole, which ended SIGNOFF
PASS for the six cells at nine corners. The figures of that run are listed in the table below.

=========================================== ==================================================
figure                                      value
=========================================== ==================================================
kit_median_error_typ_1p20V_25C_plain_pct    2.41%
kit_median_error_fast_1p32V_m40C_plain_pct  2.71%
kit_median_error_slow_1p08V_125C_plain_pct  2.02%
liberty, logic items passed                 198 of 198, 54 of 54
arcs items passed                           1908 of 1908
worst arcs item                             o21ai_1 at fast_1p32V_125C, A2 to Y fall delay
                                            between points at 2196 ps and 2.4 fF, 7.69 ps in
                                            the table against 9.26 ps from ngspice (1.57 ps,
                                            3.9% of the 40 ps floor of the 5% or 2 ps bound)
=========================================== ==================================================

The reference check compares only the three shipped corners, because the kit ships no tables at the
other six. Against the run before each edge had a transient of its own, the tables and pin
capacitances of inv_1 and nand2_2 at the three shipped corners moved by 0.026% at most.

``bash .ci/run`` on a clean clone of the same change, with an empty ``HOME``, passed in 866 s on this
machine. Its 158 unit tests passed, every one of its 30 session lines showed one ngspice process,
the adder mapped onto the three shipped libraries with 25 cells each, and both CI configurations
ended SIGNOFF PASS (``irpec``: liberty 66 of 66, logic 18 of 18, reference 3 of 3, arcs 636 of 636
and faults 1 of 1, ``irpec-corners``: liberty 60 of 60, logic 12 of 12 and arcs 108 of 108). The
kit medians of that run equal those of the release run above.

The same script was run once more on another clean clone under ``taskset -c 0,1``, so that it saw 2
of the 8 cores (``nproc`` gave 2). It passed in 2457 s, 41.0 minutes, with the same verdicts, and
its 30 sessions added up to 4577 s, so characterisation took about 38 of those minutes.
