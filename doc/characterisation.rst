======================
irpec characterisation
======================

1. Design
=========

Each cell is characterised at each corner by one job, ``irpec session CELL CORNER``, which runs in
its own folder ``build/run/CELL/CORNER`` with one ngspice thread. The job fills
``templates/arc.sp`` with the kit's transistor netlist, the MOS section and temperature of the
corner and one transient per side state, input slew and load. The transient holds a rising and a
falling input edge, so both output edges come from one run. A second deck from
``templates/pincap.sp`` measures the input pin capacitances. Every finished deck's measurements are
kept under ``build/cache`` by the SHA-256 of the deck and of every file that it includes, so an
unchanged deck is never simulated twice.

``irpec characterise`` writes the jobs into ``build/jobs/characterise.jobs``, runs them with
``xargs -P N`` and writes ``build/liberty/CORNER.lib`` from their results. A job whose ngspice run
fails, reports an error or lacks a measure stops with the paths of its deck and log, and no Liberty
file is written for its corner.

2. Corners
==========

The supply of each corner is the ``nom_voltage`` of the kit's Liberty header of the same process,
and the header's thresholds, derate and units are copied into the written library. The corners
built so far are listed in the table below. The other six of the irpec architecture, section 2,
stand in ``signoff/pending``.

================ ======= ======== ========= ==============================
corner           section VDD (V)  temp (C)  library
================ ======= ======== ========= ==============================
typ_1p20V_25C    mos_tt  1.20     25        irpec_sg13g2_typ_1p20V_25C
fast_1p32V_m40C  mos_ff  1.32     -40       irpec_sg13g2_fast_1p32V_m40C
slow_1p08V_125C  mos_ss  1.08     125       irpec_sg13g2_slow_1p08V_125C
================ ======= ======== ========= ==============================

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
half the step. At the middle point of the first side state every session also runs with a step
four times finer, and both delays must move by less than 0.3%. Each session line prints its repeat
count and that move.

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

One session of sg13g2_mux2_1 at slow_1p08V_125C, with its six side states on the 13 by 15 grid
(1170 transients, the step check and the pin capacitance deck), was timed with an empty cache by
``/usr/bin/time tclsh bin/irpec session sg13g2_mux2_1 slow_1p08V_125C``. It took 225.1 s of wall
time and 224.2 s of core time, about 0.19 s a transient. The same command for the other five cells,
run side by side with it, gave the core times listed in the table below.

============== ============ ============== ================
cell           side states  core time (s)  points repeated
============== ============ ============== ================
sg13g2_inv_1   1            7.7            0
sg13g2_nand2_2 2            26.0           0
sg13g2_o21ai_1 5            88.1           8
sg13g2_mux2_1  6            224.2          0
sg13g2_xnor2_1 4            111.4          2
sg13g2_buf_8   1            17.1           5
============== ============ ============== ================

One slow corner of all six cells costs 474 core seconds. The sessions of inv_1 and nand2_2 at the
typical and fast corners took within 10% of their slow ones, so nine corners are projected at
4270 core seconds. That is 36 minutes on 2 cores and 9 minutes on 8, before buf_8's load axis is
extended to 600 fF. The projection for 2 cores is over the 25 minutes that the irpec architecture,
section 3.5, allows for characterisation in CI.

7. Sign-off
===========

``bash .ci/run`` on a clean clone characterised inv_1 and nand2_2 at the three shipped corners and
ran ``signoff run signoff/irpec.toml`` whole, which ended SIGNOFF PASS. Its figures are listed in
the table below.

=========================================== ==================================================
figure                                      value
=========================================== ==================================================
kit_median_error_typ_1p20V_25C_plain_pct    6.02%
kit_median_error_fast_1p32V_m40C_plain_pct  5.83%
kit_median_error_slow_1p08V_125C_plain_pct  5.68%
arcs items passed                           81 of 81
worst arcs item                             -2.3%, inv_1 at fast_1p32V_m40C, rise delay between
                                            points at 1107 ps and 2.4 fF (69.84 ps against
                                            71.45 ps)
=========================================== ==================================================

The whole CI run took 62 s on 8 cores, and its characterisation step 29 s. On 2 cores the same
sessions take about 110 core seconds, so the step is projected at under 2 minutes there.
