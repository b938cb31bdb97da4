======================
irpec characterisation
======================

1. Design
=========

Each cell is characterised at each corner by one job, ``irpec session CELL CORNER``, which runs in
its own folder ``build/run/CELL/CORNER`` as one ngspice process with one thread. The job fills
``templates/arc.sp`` with the kit's transistor netlist, the MOS section and temperature of the
corner, one transient per side state, input slew and load, the step check and one transient per
input pin for its capacitance, and writes the result as ``session.sp``. Each arc transient holds a
rising and a falling input edge, so both output edges come from one run. The finished session's
measurements are kept under ``build/cache`` by the SHA-256 of the deck and of every file that it
includes, one entry per cell and corner, so an unchanged deck is never simulated twice. The session
line gives the number of ngspice processes that the job started, which is 1 for a fresh run and 0
for a cached one, and a session that would start more fails.

``irpec characterise`` writes the jobs into ``build/jobs/characterise.jobs``, runs them with
``xargs -P N`` and writes ``build/liberty/CORNER.lib`` from their results. A job whose ngspice run
fails, reports an error or lacks a measure stops with the paths of its deck and log, and no Liberty
file is written for its corner.

2. Corners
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

3. Grid
=======

The index starts from the kit's ``TIMING_DELAY_7x7ds1`` template with the midpoint of every
interval inserted. The load axis also holds 3.8 fF and 6.6 fF, because delay and slew bend sharply
between 1 fF and 12.2 fF and bilinear interpolation there missed ngspice by up to 8.5%. The axes
are listed in the table below.

============================ ===== ==========================================================
axis                         count values
============================ ===== ==========================================================
input_net_transition         13    18.6, 57.6, 96.6, 135.3, 174, 251.7, 329.4, 485.1, 640.8,
                                   951.9, 1263, 1885.2, 2507.4 ps
total_output_net_capacitance 15    1, 3.8, 6.6, 12.2, 23.4, 31.2, 39, 51.9, 64.8, 86.4, 108,
                                   144, 180, 240, 300 fF
============================ ===== ==========================================================

4. Step and stop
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

5. Pin capacitance
==================

Each input is driven by a ramp of the smallest index slew into the smallest index load, with the
other inputs at the pin's first sensitising side state. ``rise_capacitance`` and
``fall_capacitance`` are the charge from the pin's source, divided by the swing, from the start of
the edge to the later of the ramp's end and the output's crossing of its far slew threshold.
``capacitance`` is the larger of the two. The window takes in the Miller charge that the output's
swing draws, which the ramp alone misses at the slow corner, and stops short of the settled state,
where the rising and falling charges are equal.

6. Cost
=======

Every cell was timed at slow_1p08V_125C with an empty cache by
``/usr/bin/time tclsh bin/irpec session CELL slow_1p08V_125C`` on an 8-core Intel Xeon at 2.0 GHz.
inv_1 ran alone, and the other five ran side by side. Core time is the user and system time of the
session and its ngspice process. The results are listed in the table below.

============== ============ =========== ============== ================
cell           side states  transients  core time (s)  points repeated
============== ============ =========== ============== ================
sg13g2_inv_1   1            197         20.6           0
sg13g2_nand2_2 2            393         77.8           0
sg13g2_o21ai_1 5            979         274.1          8
sg13g2_mux2_1  6            1174        658.9          0
sg13g2_xnor2_1 4            783         353.6          2
sg13g2_buf_8   1            197         50.3           5
============== ============ =========== ============== ================

One slow corner of all six cells costs 1436 core seconds, about 0.55 s a transient for mux2_1 and
0.1 s for inv_1. An earlier timing of the same command gave about a third of these figures (224 s
for mux2_1), and it was not reproduced on this machine. The sessions of inv_1 and nand2_2 at
typ_1p20V_25C and fast_1p32V_m40C, run by ``make shipped`` with five jobs, took within 20% of their
slow ones, so every corner is projected at the slow corner's cost.

The rule of the irpec architecture, section 3.5, is applied to the cells that are built. The
projections are listed in the table below.

================================== ============ ============= =============
set                                core (s)     2 cores (min) 8 cores (min)
================================== ============ ============= =============
inv_1 and nand2_2 at nine corners  886          7.4           1.8
six cells at nine corners          12920        107.7         26.9
================================== ============ ============= =============

The built set projects under 25 minutes on 2 cores, so CI characterises every built cell at every
corner. It signs off the three shipped corners with ``signoff/irpec.toml`` and the six others with
``signoff/irpec-corners.toml``, each whole. The six-cell set projects over 25 minutes, so when the
other four cells are built ``signoff/irpec-corners.toml`` narrows to inv_1 and buf_8, and the full
set is signed off by ``make release`` alone.

7. Sign-off
===========

``make release`` characterised inv_1 and nand2_2 at all nine corners with eight jobs and ran
``signoff run signoff/irpec-release.toml --release`` whole, which ended SIGNOFF PASS in 2 minutes
46 seconds in all. The written tables of the three shipped corners were identical, digit for digit,
to those written before the session became one ngspice process. The figures of that run are listed
in the table below.

=========================================== ==================================================
figure                                      value
=========================================== ==================================================
kit_median_error_typ_1p20V_25C_plain_pct    6.02%
kit_median_error_fast_1p32V_m40C_plain_pct  5.83%
kit_median_error_slow_1p08V_125C_plain_pct  5.68%
liberty, logic items passed                 90 of 90, 18 of 18
arcs items passed                           243 of 243
worst arcs item                             +3.8%, nand2_2 at fast_1p32V_125C, rise slew between
                                            points at 38.1 ps and 17.8 fF (34.37 ps against
                                            33.12 ps, 1.25 ps apart)
=========================================== ==================================================

The reference check compares only the three shipped corners, because the kit ships no tables at the
other six.

``bash .ci/run`` on a clean clone of the same change, with an empty ``HOME``, passed in 459 s on
this machine while an eight-job characterisation ran beside it. Its 99 unit tests passed, and both
CI configurations ended SIGNOFF PASS (``irpec``: arcs 81 of 81 and reference 3 of 3,
``irpec-corners``: arcs 162 of 162). On 2 cores its characterisation is projected at 7.4 minutes
(section 6), and the whole run at about 12 minutes.
