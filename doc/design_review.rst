=====================
Design review record
=====================

This table is the project's record of the findings on its plan. It holds the eight findings of the
design review of the irpec architecture, the five cases of a second review of the plan, the five
findings of a third review, the four findings of a fourth review, the five findings of a fifth
review and the six findings of a sixth review, each with its failing case, its fix and the tests or
runs that cover it. The second review gave its cases no severity, so they are
entered as not graded. A covering test or run that does not exist yet is marked "not built yet" and
stands in ``signoff/pending`` under an ``irpec-plan:`` key.

1. Findings
===========

The findings and their state are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - Design review, finding 1: driver model has no solution at heavy loads
     - inv_1 rise at 18.6 ps input. The delay slope asks for Rd = 3.98 kohm, but the table slew at
       300 fF allows at most 2.91 kohm, and from 65 fF upwards no ramp gives the slew.
     - high
     - Rd, t0 and dt are solved at every grid point, Rd from the local delay slope and capped at
       slew / (ln4·C) (the irpec architecture, section 5, as changed by case 3 below).
     - ``irpec driver``, which solves every grid point of every timing group and edge and fails on
       any point that has no solution, run by CI at every corner that it builds (``make driver``),
       ``driver-solve-1.0`` on a committed table, and the driver bench of ``doc/driver.rst``,
       section 4. Built.
   * - Design review, finding 2: OpenSTA keeps an R_NET pi for rising edges only
     - inv_1 into 3 mm and o21ai_1 A1 in sta 3.1.0. The falling output sees 3.6 fF of pins and
       49 ps instead of 562 ps, with no warning.
     - high
     - ``sta/time_ring.tcl`` sets every reduced net again with ``sta::set_pi_model`` and
       ``sta::set_elmore`` for both edges after ``read_spef``.
     - ``sta-rnet-1.0`` in ``tests/sta.test`` (every stage output of the reduced file carries the
       file's pi on the falling edge too, each value read back from OpenSTA), ``dcalc-wire-1.0``
       and ``dcalc-wire-1.1``, and ``irpec dcalc``, which fails on a reduced stage whose output sees
       no wire and prints both SPEF forms per stage and edge (``doc/rings.rst``, section 4). Built.
   * - Design review, finding 3: the plan's C1 and C2 were the reverse of SPEF's
     - Written under the plan's names, one net gives Ceff 281 fF instead of 237 fF and a delay 16%
       too long.
     - high
     - The names Cnear and Cfar are used everywhere and written near, R, far.
     - The pi_swapped fault, built: with Cnear and Cfar exchanged, the ceff bench at
       slow_1p08V_125C misses inv_1_3mm's fall delay by 13.0%. ``ceff-matched-2.0`` and
       ``reduce-pi-1.2`` test the same swap, and ``tests/spef.test`` reads the written
       ``*C2_R1_C1`` back as Cnear, R and Cfar within 1e-6. The hand-made pi against OpenSTA's
       Ceff is built as ``dcalc-handmade-1.1`` and misses the 1% of the irpec architecture,
       section 9 (OpenSTA 8.7% and 12.1% over irpec), so ``signoff/pending`` holds it under
       ``irpec-test:handmade_pi``.
   * - Design review, finding 4: write_path_spice refuses the kit netlist, and its decks set no
       temperature
     - A chain of inv_1, xnor2_1 and buf_8 stops with error 1605. A written deck has no ``.temp``,
       so ngspice runs at 27 C at every corner.
     - high
     - A subcircuit file under ``build`` that the scanner accepts, checked against the kit netlist,
       a model file per corner with ``.temp`` and the section, and the kit's ``.spiceinit`` beside
       the decks.
     - The path_spice bench, which checks ``build/path_spice/cells.sp`` against the kit's netlist
       by one point per cell at every corner that it runs, and ``path_spice-models-1.0`` to
       ``1.4`` in ``tests/path_spice.test``, which check that each corner's model file sets its
       section and temperature. Built.
   * - Design review, finding 5: characterisation cost was five to eight times the plan
     - At 18.6 ps into 300 fF at the slow corner one two-edge transient took 1.1 s for inv_1 and
       5.4 s for mux2_1, 62 to 93 minutes on 2 cores for the full set.
     - high
     - The step follows the output slew (slew / 50) with the ramp corners as breakpoints, the stop
       time follows the slews, and the budget comes from a timed mux2_1 session.
     - The timed run of ``bin/irpec session sg13g2_mux2_1 slow_1p08V_125C`` recorded in
       ``doc/characterisation.rst``, the step check at one point per cell and corner, which is part of every
       characterisation session, and CI's measured time. All three are built.
   * - Design review, finding 6: the long_nmos fault moves the ring period by only 2% to 3%
     - Doubling the NMOS length of the inv_1 on 3 mm moved the long-wire period by 2.4% at the
       typical corner, inside the 10% bound, while its fall delay moved by 13% to 19%.
     - high
     - The closed-ring run gives every stage's rise and fall delay, bound at 5% or 2 ps, and
       long_nmos must fail that stage bench.
     - The stage bench and the long_nmos ``[[fault]]`` entry, which names
       ``long_wire.s3.fall/slow_1p08V_125C`` in its ``says``. Both built. The stage's error moved
       from -14.80% to -19.97% at slow_1p08V_125C under the fault, where its stage delay, wire
       included, rose by 6.5%.
   * - Design review, finding 7: the pi_swapped fault moves Ceff by less than 5% on short nets
     - Swapping Cnear and Cfar moved Ceff by 2.4% at 0.5 mm and 5.1% at 1 mm, and by 18% at 3 mm.
     - high
     - The ceff bench and the fault use the strongly shielded nets, inv_1 on 3 mm and buf_8 on 5 mm.
     - The pi_swapped ``[[fault]]`` entry, which names inv_1_3mm in its ``says``. Built.
   * - Design review, finding 8: Metal2 capacitance without the edge term
     - Capacitance per square alone gives 10.9 fF for 3 mm instead of 279 fF, so the long-wire ring
       shows no shielding.
     - medium
     - c = W·CPERSQDIST + 2·EDGECAPACITANCE and r = RPERSQ / W, fixed lengths per ring net, buf_8
       on 5 mm with its load axis to 600 fF, and no x1 cell beyond its slew index at the slow
       corner.
     - ``wire-metal2-1.0`` (1 mm gives 515 ohm and 93.02 fF) and ``rings-nets-1.2`` (the long_wire
       ring's 5 mm net against 0.515 ohm/um and 0.093 fF/um within 0.5%), both built, and the
       lookup check of ``irpec stages`` (``doc/rings.rst``, section 3), built for irpec's own timing
       and run by CI at the three shipped corners. OpenSTA's half comes with the sta stage.
   * - Second review, case 1: accuracy bounds may be doubled after a miss
     - The irpec architecture, section 11.2, lets a class of arcs or stages take up to twice the
       table's bound with a measured reason, so a miss can be turned into a pass.
     - not graded
     - No class gets a wider bound. An arc that misses is left out of the library and listed by
       name with its measured error. The rule stands on the bench rows of ``signoff/pending`` and
       here.
     - The six benches. Not built yet.
   * - Second review, case 2: failed arcs and nets drop out of the worst-error figures
     - An arc with no driver solution or a net whose Ceff has not converged is left out of the
       worst error, so the figure passes on what remains.
     - not graded
     - The driver, ceff and far_end benches work through a fixed list of every arc and every net of
       ``tests/cases/heldout``. A missing entry fails the bench unless ``signoff/pending`` names it
       with its measured error.
     - The driver bench, built: it works through every timing group and edge at nine unseen points
       and every held-out net, and an item it cannot judge fails it unless ``signoff/pending``
       names it under ``bench-driver:`` with its measured error. The ceff and far_end benches work
       the same way under ``bench-ceff:`` and ``bench-far_end:``, the far_end bench through every
       load of every net. All three are built.
   * - Second review, case 3: the driver fit cannot reproduce the table slew at heavy loads
     - A ramp fitted to the 50% and 20% crossings gives a 20-80 slew 16% longer than the table's.
       An ngspice 45 batch run (``ngspice -b``, no kit models, deck not kept in the repository) of
       a 1.66 ns ramp through 1 kohm into 1 pF gave crossings at 0.942, 1.635 and 2.552 ns and a
       20-80 slew of 1.609 ns, 16.1% over ln4·Rd·C = 1.386 ns. The case holds.
     - not graded
     - dt is solved from the table's 20-80 slew and t0 from its delay. Rd stays the local delay
       slope, kept at or below slew / (ln4·C).
     - The driver bench, ``irpec driver`` at every corner of CI, and ``driver-cap-1.3`` (the solved
       ramp gives the table's slew and delay back). Built.
   * - Second review, case 4: nothing checks the written pin capacitances or degradation tables
       closely
     - Sign-off compares pin capacitance only within a factor of 1.35, and no check of the plan
       compares the transition degradation tables with a simulation.
     - not graded
     - A second, separate ngspice simulation of one pin's rise and fall capacitance, and a check
       of one transition degradation point per edge, with its connect_delay, against a separate
       simulation or a hand calculation.
     - The capacitance half is built as ``tests/pincap.test``. The degradation half is built as
       the ``degradation-check`` tests of ``tests/degradation.test``, which compare a rising and a
       falling entry with a separate 40-segment deck within 2% and the connect_delay with the hand
       calculation.
   * - Second review, case 5: benches at 90 core seconds each take CI past 60 minutes
     - Six benches at nine corners and 90 core seconds each are 4860 core seconds, 40.5 minutes on
       2 cores, on top of characterisation and the other steps.
     - not graded
     - The six benches together stay under 120 core seconds per corner (1080 core seconds, 9
       minutes on 2 cores for nine corners). The ring and stage benches share one closed-ring run,
       and each planted fault runs at one corner.
     - CI's measured time. The driver and ceff benches cost about 50 and 51 core seconds a corner
       with every cell (``doc/driver.rst``, sections 4 and 6), and the far_end bench 5.5 core
       seconds once the ceff bench has run its references (section 8). The other three benches are
       not built yet.

   * - Third review, finding 14: the CI sample can't pass a whole sign-off run
     - A configuration that lists six cells at nine corners, with only inv_1 and buf_8 written at
       typ_1p20V_m40C, fails 24 cell-corner items there, and pending rows for them would break the
       release run, where nothing fails under them.
     - high
     - CI runs ``signoff/irpec.toml`` (the cells at the three shipped corners) and
       ``signoff/irpec-corners.toml`` (inv_1 and buf_8 at the other six), each whole, and
       ``make release`` runs ``signoff/irpec-release.toml`` with every cell at every corner. The
       three share their corners, kit and faults through included files.
     - CI's two sign-off runs and the release run named in ``doc/characterisation.rst``, section 9.
       Built for inv_1 and nand2_2. buf_8 joins ``signoff/irpec-corners.toml`` with the six-cell
       characterisation.
   * - Third review, finding 15: the closed rings alone use up the bench budget
     - At slow_1p08V_125C with a 2 ps step, 12 periods of the three rings cost about 130 core
       seconds against 120 for all six benches, and a fault on a spec row reruns it at every
       corner.
     - high
     - 7 periods with the last 4 averaged and a settling check, 240 core seconds per corner for
       all benches at the three CI corners, and each fault as an own command at one corner.
     - CI's measured time and the bench seconds in each closing note. The driver and ceff benches
       take about 100 core seconds a corner together, and the three closed rings the seconds of
       ``doc/rings.rst``, section 8, run once a corner and shared by the ring and stage benches
       through the cache. Built.
   * - Third review, finding 16: interpolating Rd leaves no driver solution between points
     - inv_1 fall at slow_1p08V_125C, 18.6 ps input. At 5.2 fF the interpolated Rd of 4.79 kohm
       gives ln4·Rd·C = 34.5 ps, over the interpolated slew of 33.9 ps, so no ramp fits.
     - medium
     - tau = Rd·C is stored and interpolated with the delay and slew, and the Rd rule is chosen by
       a driver study on nets of their own seed.
     - ``driver-lookup-2.0`` (the middle of an interval whose ends are at the cap gives dt zero),
       the driver study of ``doc/driver.rst``, section 3, and the driver bench. Built.
   * - Third review, finding 17: a missed ring arc or net breaks or hides the ring checks
     - o21ai_1 A1 left out at the slow corner leaves OpenSTA no arc through that stage, and an
       o21ai_1 net dropped from the reduced SPEF removes 7.1% of the long-wire period, inside the
       10% bound.
     - medium
     - A miss on an arc that a ring switches on fails that corner's ring checks, and a net whose
       reduction misses keeps its full D_NET and is named.
     - The reduced SPEF keeps the full D_NET of every ring net whose twin among the held-out nets
       stands in a bench-ceff row (the long_wire ring's n2 and n3), and ``irpec stages`` names them
       (``doc/rings.rst``, section 2), both built. The ring and stage benches fail when a ring's
       timing or closed run fails, and no ring stage is left out of them. Built.
   * - Third review, finding 18: halving Rd passes the driver and ceff benches
     - At lumped loads dt and t0 absorb any Rd. On inv_1 into 3 mm at the slow corner, Ceff is
       -2.9% against ngspice with the planned Rd and -1.4% with Rd halved.
     - medium
     - The driver bench also drives the full ladder of the held-out nets and compares the
       near-end delay and slew with the transistor cell.
     - The driver bench's held-out nets and the study's Rd-halved and Rd-doubled rows (the kept
       dmp rule's worst delay error moves from 4.43% to 5.84% with Rd halved, and Rd doubled
       reaches the cap), both built, and the ``drive_resistance`` fault. The ceff bench is built
       and shows the same sensitivity on inv_1_3mm.
   * - Fourth review, finding 19: a waveform from a lumped load loses the far end of shielded nets
     - buf_8 into 5 mm of Metal2 (2575 ohm, 465 fF, one receiver of 3 fF), driven by an ideal ramp
       behind 400 ohm. Ceff is 91 fF and the second Ceff 265 fF. At the far end the ladder gives a
       delay of 604 ps and a slew of 918 ps. A ramp built from Ceff gives 504 ps (-16.6%) and
       697 ps (-24%), and a ramp built from both Ceff values 545 ps (-9.7%) and 721 ps (-21%). The
       driver into the pi (76 fF, 1250 ohm, 392 fF) through the Pade [1/2] transfer agrees within
       0.2%.
     - high
     - The far end is driven by the response of the driver at Ceff into the pi, which the Ceff
       iteration already solves. The ramp of a lumped load stays only as a candidate of the study
       (the irpec architecture, section 7).
     - The far_end study and bench of ``doc/driver.rst``, section 8, both built. The study puts the
       lumped ramp 29.7% under the cell in far-end slew on buf_8_line, and the bench judges every
       load of the held-out nets at every corner. On buf_8_5mm the kept waveform puts the far-end
       delay within 3.84% of the cell and the slew up to 9.55% over it at the slow corners, where
       the linear figure misses by as much; those corners stand in ``signoff/pending``.
   * - Fourth review, finding 20: real receivers take the error to the bound while the model holds
       Liberty pin capacitance
     - On a net with three receivers, the model gives inv_1 a delay 5.85% over ngspice when
       ngspice loads the net with real receivers, and within 0.2% when it loads it with linear
       capacitors of the Liberty capacitance. Every net of the fanout ring has four receivers.
     - high
     - irpec's Ceff, and later its far end, model each receiver pin and edge by its charge up to
       the threshold being matched (the delay threshold, and the later slew threshold), taken from
       the pin capacitance transients of the characterisation. No bound moves, and the figure with
       linear capacitors is printed beside it (the irpec architecture, sections 7 and 11.2). Two
       changes of section 2 below extend this: the charges are measured at every index slew, and
       the near-end slew also takes the charge up to the first slew threshold.
     - The ceff bench, whose references load every pin with a real receiver and which prints the
       figure with linear capacitors beside its own, and the tests in ``tests/pincap.test`` and
       ``tests/ceff.test``, which compare the receiver charge with a separate ngspice deck, check
       that the charge of inv_1 lies below its whole-edge capacitance and check a hand calculation
       of Ceff with two receivers, both with charges and with Liberty capacitance. All are built.
       The bench's figures at every corner are in ``doc/driver.rst``, section 7. The far_end bench
       is built on the same references (``doc/driver.rst``, section 8). The stage bench on the
       fanout ring is not built yet.
   * - Fourth review, finding 21: write_path_spice decks at a 0.1 ps step break the bench budget
     - sta 3.1.0 writes ``.tran 1e-13 2.45e-10`` with no maximum step. A path of 9 ns at the slow
       corner (buf_8 on 5 mm, inv_1 on 3 mm, inv_1 on 0.5 mm, inv_1) took 0.76 s of analysis with
       a maximum step of 2 ps and 12.26 s with the deck's own, 16 times as long. The long-wire
       paths alone would take about 90 s at the slow corner.
     - medium
     - irpec rewrites the ``.tran`` of each deck to the step of the closed ring and checks one
       deck against the unmodified one within 0.5% (the irpec architecture, sections 9 and 12).
     - ``path_spice-step-1.0``, where the bare ring's rising path at typ_1p20V_25C gave 460.60 ps
       at 2 ps and 460.57 ps at the written step (+0.007%), and the core seconds of the path_spice
       bench in ``doc/rings.rst``, section 8. Built. ngspice ended that deck at the written step,
       and the long_wire ring's falling path at slow_1p08V_m40C at 2 ps, on a step too small at
       the stop time after every crossing, so each deck's transient ends once the port out has
       passed 98% of its swing.
   * - Fourth review, finding 22: report_dcalc does not say which timing group a path used
     - A Liberty with a default group (0.300 ns) and groups when B and when !B (0.300 ns and
       0.100 ns), with B tied low. report_checks uses 0.100 ns, but report_dcalc prints all three
       blocks without their when text, the default first. For mux2_1 A0 the headers of the blocks
       are identical, and the shipped slow tables of xnor2_1 A differ by 13% to 27% between its
       two states.
     - medium
     - The group is taken from the arc and delay of the timed path, the report_dcalc block that
       matches it is used, and an arc that matches no block fails (the irpec architecture, section
       9).
     - ``sta-group-1.0`` and ``sta-group-1.1`` in ``tests/sta.test``, on a Liberty whose default,
       when B and when !B groups differ, with B tied low: the block taken is the when !B group
       that the path used, not the default printed first. Built.

   * - Fifth review, finding 23: the Ceff bound judges strong drivers harder than the delay bound
     - buf_8 into 5 mm with one inv_1 at typ_1p20V_25C and 80 ps: a Ceff 5% high moves the delay by
       1.15 ps, under the 2 ps floor, while inv_1 into 3 mm at the slow corner moves 45 ps.
     - not a fault
     - None. The Ceff bound stays at 5% and the near-end delay error is printed beside each Ceff
       error.
     - The ceff bench rows as they are. Built.
   * - Fifth review, finding 24: bare-ring stages switch faster than the smallest index slew
     - A closed bare ring gives nand2_2 A a 16.3 ps input slew at typ_1p20V_25C and inv_1 A 11.0 ps
       at fast_1p32V_m40C, under the index's 18.6 ps.
     - high
     - Every slew axis gains 6 ps, refined like any other interval, with receiver charges there.
       The new points take a step floor of 0.25 ps, because a 1 ps step moved inv_1's slew at 6 ps
       into 1 fF by 0.94% at fast_1p32V_m40C, and each session checks its point of the smallest
       slew and load at a step four times finer. A receiver charge taken beyond its slew index is
       marked, and ``irpec ceff`` prints the mark.
     - The lookup checks of ``irpec stages`` and ``irpec dcalc``, ``index-*`` in
       ``tests/index.test``, and ``irpec grid interval``, whose worst midpoint in the new interval
       is 1.39% (``doc/characterisation.rst``, section 4). Built.
   * - Fifth review, finding 25: the plan named the receiver thresholds by level, not by crossing
       order
     - For a falling edge the first slew threshold crossed is 80%, so thresholds taken by level
       count 80% twice and leave the window between the slew thresholds empty. inv_1 A at typ with
       an 80 ps falling input draws 2.52 fF to 80%, 2.98 fF to 20% and 3.13 fF between them.
     - medium
     - The thresholds are taken in crossing order on both edges, which the code already did.
     - ``ceff-window-1.1`` in ``tests/ceff.test``, a falling-edge hand calculation of the three
       charges and the window (2.52, 2.75 and 2.98 fF give 3.1333 fF between the slew
       thresholds). Built.
   * - Fifth review, finding 26: the error split booked the receiver model as delay calculation
     - Three inv_1 receivers on a fanout-ring net differ by about 2.4 fF between Liberty
       capacitance and receiver charge, about 5.7 ps of a 148 ps stage.
     - medium
     - Five parts, with receiver capacitance beside receiver charges, and delay calculation
       compared with Liberty capacitance on both sides.
     - ``irpec period`` and ``irpec worst`` (``doc/rings.rst``, section 7), with ``split-*`` in
       ``tests/split.test``, whose hand-made stage has five parts that all differ. Built.
   * - Fifth review, finding 27: the cost projection halved work that the stop rule does not touch
     - The pin capacitance and receiver transients keep their stop time and are at least 6.9% of a
       session, so a session falls to about 0.54 of its time, not 0.5. ``delete all`` also removes
       the deck's ``save`` lines.
     - low
     - The projections use 0.55, the stop rule's issue measures old and new side by side, and the
       breakpoint is deleted by its number.
     - The side-by-side run of ``doc/characterisation.rst``, section 8, built: the CI sample's
       sessions took 4073.5 s with the decks of commit 0b391f5 and 2078.0 s with the stop rule and
       the in-place values, 1.96 times less, with every value of its Liberty and driver models the
       same. The two-core CI runs stand there too, and ``irpec-plan:budget/characterisation``
       keeps their figure while the characterisation stays over 16 minutes.
   * - Sixth review, finding 28: the tables are characterised with a straight ramp, and no ring
       stage sees one
     - The bare ring's inv_1 s2 at typ_1p20V_25C takes 33.20 and 27.26 ps in the closed ring,
       29.60 and 23.58 ps under a ramp at the ring's measured 20-80 slew, and 33.17 and 27.23 ps
       when the ring's own input is replayed. irpec's period was 5.5% to 8.3% short at the nine
       corners.
     - high
     - Every deck that drives a cell input takes the corner's gate edge from ``irpec waveform``,
       scaled to its index slew, each library carries it as ``normalized_driver_waveform``, and
       sign-off takes it as ``[models] waveform`` (the irpec architecture, sections 3.2, 4 and
       11.1). Not built: the whole fix was built and run at the nine corners, and it misses the ring
       bound (``doc/characterisation.rst``, section 10). The bare ring's OpenSTA period came out
       18.9% long at slow_1p08V_m40C and 10.0% to 16.5% long at five other corners, and irpec's own
       11.1% long there, so the decks keep the ramp and the design must choose another edge
       (section 2, the inv_1 chain's edge).
     - ``irpec waveform`` and ``waveform-*`` in ``tests/waveform.test`` measure the edge. The
       stage and ring benches, ``closed-hand-1.0`` and the kit medians, not built yet.
   * - Sixth review, finding 29: one typical waveform misses the slow corner's tails
     - The mean edge reaches 99% of the swing 2.08 spans after the delay threshold at
       typ_1p20V_25C and 2.35 at slow_1p08V_m40C. inv_1 into 4 fF and one inv_1 at
       slow_1p08V_m40C took 60.45 ps under the typical mean and 64.98 ps under that corner's own
       rising edge (-7.0%).
     - high
     - The edge is measured at each corner, and sign-off runs one configuration per corner. The
       measurement is built (2.04 spans at typ_1p20V_25C and 2.31 at slow_1p08V_m40C) and the
       rest is not, as for finding 28.
     - The waveform table of ``doc/characterisation.rst``, section 10. The stage bench at the nine
       corners under each corner's edge, not built yet.
   * - Sixth review, finding 30: the waveform generator could give two answers
     - The edge at the inv_1 input first moves 9.5% to 13.9% of the swing the wrong way, so the
       0.5% share is crossed three times and its first crossing puts a 2-span foot on the
       waveform. A two-stage chain gave the 99% point at 2.08 and 1.74 spans under 10 ps and
       300 ps sources.
     - medium
     - The chain grows until its edge moves less than 0.02 spans between 10 ps and 1 ns sources,
       and shares below one half are taken at their last crossing before the delay threshold and
       the others at their first crossing after it. The grid's waveform hashes are not built, as
       for finding 28.
     - ``waveform-normalise-*`` (a non-monotone synthetic edge) and ``waveform-chain-1.0`` (the
       chain under both sources at typ_1p20V_25C) in ``tests/waveform.test``. The hash check, not
       built yet.
   * - Sixth review, finding 31: negative waveform times break OpenSTA's path decks with only a
       warning
     - With time zero at the delay threshold, sta 3.1.0 writes the points below one half after its
       own ``0 0`` point, ngspice 45 prints "non-increasing PWL time points" and steps the port,
       and the path delay came out 2.9% long.
     - medium
     - The log reader of every deck fails on that warning. The waveform of ``irpec waveform``
       starts at zero and rises strictly. The Liberty waveform and the path-deck test are not
       built, as for finding 28.
     - ``measure-log-2.6`` in ``tests/measure.test`` and ``waveform-rounded-*`` in
       ``tests/waveform.test``. The path-deck test, not built yet.
   * - Sixth review, finding 32: sky130's typical index is too short for the long_wire ring
     - The shipped typical inv_1 index of sky130_fd_sc_hd stops at 1.5 ns and 181 fF, while
       3 mm of met2 is 2.68 kohm and 234 fF, so the inv_1 stage and the o21ai_1 after it would
       look up outside their tables at ss_100C_1v60.
     - high
     - A sky130 cell's base grid is the union of its shipped indexes over the shipped corners,
       refined, and a ring length changes only where a release corner still leaves a table
       (the irpec architecture, section 15.1).
     - The ring lookup check at every corner of the sky130 release run, not built yet.
   * - Sixth review, finding 33: three sky130 CI corners break the 60 minutes
     - Six sky130 cells at three corners are about 12 minutes on 2 cores, not 4, and two more
       corners of benches add 4, which takes CI to about 66 minutes.
     - medium
     - CI runs sky130 at tt_025C_1v80 with every cell and bench, and the release run all nine
       (the irpec architecture, sections 12 and 15.1).
     - The two-core CI run of the sky130 characterisation, not built yet.

2. Changes made while building
==============================

Four faults of the plan showed up in the first characterisation runs, a fifth in the job structure
that they left and a sixth with the cells that have internal nodes. Grid refinement and the
transition degradation tables brought three more, the driver and ceff stages two, the
receiver charges two, the far end one, the closed rings three, the path decks two, the 6 ps
index slew four, the error split one and the gate edge two. Each changed the method of the irpec
architecture, sections 3 and 4, or what it can be taken to promise, and is entered in the table
below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - change
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - Pin capacitance window
     - inv_1 at slow_1p08V_125C. The charge over the 31 ps input ramp alone gave 2.583 fF, and
       sign-off's charge over the whole settled edge gave 3.555 fF, 1.38 times as much and outside
       its factor of 1.35. Over the whole settled edge the rise and fall charges are equal (3.748 fF
       each for inv_1 at typ_1p20V_25C), so the two attributes would say nothing.
     - medium
     - The charge runs from the start of each input edge to the later of the ramp's end and the
       output's crossing of its far slew threshold. inv_1 at slow_1p08V_125C now gives 3.334 fF
       rising and 3.315 fF falling.
     - The capacitance items of ``signoff run signoff/irpec.toml``, ``tests/pincap.test`` (nand2_2
       pin B against a separate deck within 0.5%) and the ``pick-pincap`` tests of
       ``tests/pick.test``. All are built.
   * - Light loads of the 13x13 grid
     - On the 7x7 index with every midpoint, sign-off's between-point items missed at 6.6 fF, the
       middle of the first load interval: inv_1 rise delay at fast_1p32V_m40C was 8.5% under
       ngspice at 1107 ps, and nand2_2 rise delay at typ_1p20V_25C 5.1% under at 155 ps.
     - high
     - 3.8 fF and 6.6 fF were inserted into the load axis, which gave 13 slews by 15 loads. The
       index of each cell now comes from ``irpec grid`` (the change below), which inserts the same
       two loads by simulation.
     - The between-point items of every ``signoff run signoff/irpec.toml`` in CI, and
       ``tests/grid.test``. Built.
   * - Stop time of two-stage cells
     - mux2_1 at slow_1p08V_125C. A stop at eight expected output slews after each edge ended before
       the falling output reached 20% at the first point, so the measure failed and the session
       with it.
     - high
     - Each edge is followed by twice a first estimate of the intrinsic delay as well as eight
       expected output slews. The estimate is given per cell in the cell table.
     - The timed mux2_1 session of ``doc/characterisation.rst`` and ``pick-times-1.0``. Built.
   * - First estimates of the output slew
     - nand2_2 at slow_1p08V_125C. With a drive estimate taken from the typical corner, 89 of its
       390 points measured a slew over twice the estimate and ran again.
     - low
     - The drive and intrinsic estimates of the cell table hold at the slow corner, and typical and
       fast corners take 0.65 and 0.45 of them. No point of inv_1 or nand2_2 runs again at the
       three shipped corners.
     - The repeat count on every session line, and ``pick-repeats-1.0``. Built.
   * - One ngspice process per cell and corner
     - Every cell and corner ran an arc deck and a pin capacitance deck, and a third deck when a
       point's slew came out over twice its estimate, so two or three ngspice processes and three
       cache entries, where the irpec architecture, section 3.2, asks for one session.
     - medium
     - The pin capacitance transients join the arc deck, and the repeat decision and the repeated
       point are written into its control script with ``let``, ``if`` and ``alterparam``. The
       written tables of inv_1 and nand2_2 at the three shipped corners came out identical to the
       last digit before and after the change.
     - ``tests/session.test`` (a fresh session starts one process, counted by a wrapper on the
       path; a low estimate repeats inside that process and stays within 0.1% of a good one; a
       failed measure in the repeat names the deck and log and caches nothing), the
       ``pick-repeat`` tests of ``tests/pick.test`` and the process count on every session line.
       Built.
   * - Each input edge from the settled state
     - mux2_1 A0 falling with A1 and S low at fast_1p32V_m40C, 951.9 ps and 1 fF. With the falling
       edge 1.1 ns after the rising one in the same transient, an internal node had not settled,
       and the written slew was 43.06 ps against 46.17 ps from the operating point (-6.7%) and
       46.24 ps in sign-off's run. Sign-off passed it, because in a group without ``when`` it
       accepts the value of any state. Over the 195 points of that corner, five points of each of
       mux2_1 A0 and A1 and four of o21ai_1 B1 were more than 5% off the operating-point run, and
       xnor2_1 delays up to 4.2%. inv_1, nand2_2 and buf_8 moved by less than 0.1%.
     - high
     - Every input edge, of the arcs and of the pin capacitance, runs in a transient of its own
       that starts from the operating point with the switching pin at the edge's first level. A
       point's stimulus is set once with a ``reset``, and the switching source is changed with
       ``alter`` for each edge, because a second ``reset`` per point cost about 50 ms for mux2_1.
       The two transients together are as long as the two-edge one was. The irpec architecture,
       section 3.2, still says that one transient holds both edges.
     - ``session-settle-1.0`` in ``tests/session.test`` (that mux2_1 point against a separate deck
       within 0.5%), the separate deck of ``tests/pincap.test``, which now also starts each edge
       from its operating point, and the arcs items of every sign-off run. Built.
   * - Index of each cell by refinement
     - On the kit's 7x7 template, linear interpolation at the midpoint of the first load interval
       (12.2 fF) missed ngspice by up to 14.59% of the larger of the value and 40 ps (nand2_2 rise
       delay at 2507 ps, fast_1p32V_m40C). The hand-placed 13 by 15 grid gave every cell 195
       points, most of them where the tables are nearly linear.
     - medium
     - ``irpec grid`` inserts midpoints by simulation at the three shipped corners, as the irpec
       architecture, section 3.3, asks, and writes ``lib/irpec/grids.tcl``. Each cell has a
       template of its own, because two cells with the same table size may have different
       indices. After three rounds, four cells still miss by 1.86% to 2.81% in the interval from 1
       fF to 3.8 fF or 9.4 fF, over the 1.5% of the rule and under the 5% of sign-off. A fourth
       round is not run, because the architecture sets three.
     - ``tests/grid.test`` (a synthetic bend gains a point and flat intervals none, a table that
       needs a fourth round stops after three, an axis of 15 points gains only the worse of two
       intervals, the 1.5% limit just past), ``tests/table.test``, the grid run of
       ``doc/characterisation.rst``, section 4, and the arcs items of every sign-off run. Built.
   * - Slew axis of the degradation tables
     - With the 13 slews of the cell tables and 16 hand-placed lengths, lookups halfway between the
       first three slews missed ngspice by up to 5.15% (2.49 ps at 38.1 ps and 30.69 ps of
       connect_delay).
     - low
     - The line is refined by ``irpec grid`` with the cells, on its slew and connect_delay axes,
       which gives 14 slews by 13 delays and a worst midpoint miss of 1.42%.
     - The grid run of ``doc/characterisation.rst``, section 4, and the ``degradation-check``
       tests. Built.
   * - OpenSTA does not apply the degradation tables
     - An inv_1 driving a wire to a second inv_1 in sta 3.1.0, with the wire set by
       ``sta::set_pi_model`` and ``sta::set_elmore``. Under each of the seven registered delay
       calculators the far-end slew is the same with the tables and without them. On the test's
       library the tables would give 0.2087 ns rising where ``dmp_ceff_elmore`` gives 0.2845 ns.
     - medium
     - None in irpec. The tables are written as the irpec architecture, section 4, asks, and read
       by OpenSTA and Yosys with no warning. The timing stage cannot count on them, and the row
       ``irpec-plan:sta/degradation_slew`` in ``signoff/pending`` keeps the far-end slew through
       OpenSTA open.
     - ``degradation-sta-1.0`` to ``degradation-sta-1.2`` in ``tests/degradation.test``, which
       fail once a calculator applies the tables. Built.
   * - Driver looked up at the total capacitance
     - Without the effective capacitance stage, the driver of a held-out net is looked up at the
       net's total capacitance. buf_8 into 5 mm then misses the transistor cell's near-end delay by
       up to 56.7% and its slew by up to 172.7%, inv_1 into 3 mm by 27.9%, nand2_2_tree by 12.8%,
       and buf_8_line and mux2_1_line by 9.1%, over the nine corners.
     - high
     - The driver bench and the study look the driver up at the net's Ceff. The delays of all ten
       nets then lie within 4.7%, but the same five nets miss the near-end slew by 7.3% to 20.9%,
       because a ramp behind Rd cannot show the tail of the shielded far capacitance. They stand
       in ``signoff/pending`` with those errors and are left out of the ladder figures, which the
       other five meet within 1.59%.
     - The driver bench of ``doc/driver.rst``, section 4, which still runs and prints the five
       nets. Built.
   * - Near-end slew from a lumped Ceff
     - With the near-end slew taken from the table at the second Ceff, the shielded nets missed the
       transistor cell in the ladder by -14% (inv_1_3mm) to -36% (buf_8_5mm) at typ_1p20V_25C,
       because a lumped load has no tail from the far capacitor.
     - medium
     - The driver looked up at the second Ceff drives the pi in closed form, and the near-end slew
       is that of its response. inv_1_3mm then misses by 3.4% at typ_1p20V_25C. The driver bench
       looks its driver up at the first Ceff, where its lookup at the total capacitance had
       missed the delay of buf_8_5mm by up to 56.7%.
     - The ceff and driver benches of ``doc/driver.rst``, sections 4 and 7, and the items that
       ``signoff/pending`` leaves out with their errors. Built.
   * - Receiver charges at every index slew
     - With each receiver charge taken from the pin capacitance transient alone, at the smallest
       index slew (18.6 ps), the ceff bench against real receivers at typ_1p20V_25C put Ceff 5.82%
       under the equal-delay load on inv_1_short and the near-end slew up to 18.36% under the cell
       (xnor2_1_short rise), 14.41% (inv_1_short rise) and 11.97% (inv_1_fanout rise). A slow input
       lets the receiver's output move before the input crosses its thresholds, so the receiver
       draws more charge by then. A separate deck of xnor2_1 A (B low) gave 4.69 fF up to the
       delay threshold with a 31 ps ramp and 5.53 fF with a 3 ns ramp, and 4.96 fF and 6.05 fF up
       to the later slew threshold, while its output load moved them by 1.5% at most.
     - high
     - Each input pin and edge is also driven at every other slew of the cell's index, in the
       same ngspice session, and the charges are stored per index slew. The Ceff iteration takes
       each receiver's charges at the driver's slew at the current Ceff. On the nets whose load is
       mostly receivers, Ceff then lay within 0.4% and the near-end delay within 1.0% at
       typ_1p20V_25C. The inv_1 session
       at typ_1p20V_25C grew from 13.7 s to 20.3 s. The irpec architecture, section 7, still
       says that the two values per pin and edge come at no extra cost.
     - ``pincap-slow`` in ``tests/pincap.test`` (nand2_2 pin B at the index slew of 251.7 ps
       against a separate deck within 1%), the interpolation tests of ``tests/driver.test`` and
       ``tests/table.test``, the Ceff tests of ``tests/ceff.test`` that follow the driver's slew,
       and the ceff bench. Built.
   * - Near-end slew from the charge drawn by each slew threshold
     - With receivers held at their charge up to the later slew threshold for the whole edge, the
       ceff bench at typ_1p20V_25C still put the near-end slew 9.07% under the cell on inv_1_short
       and 6.27% under on xnor2_1_short. A receiver draws less than that share of its charge before
       the first slew threshold and more per volt after it. Taking the first crossing on a pi with
       the charges up to the first slew threshold, from rest, left inv_1_short 5.2% to 5.8% under
       at five corners, one of them fast_1p32V_25C, where the CI sample then had no held-out net
       left to judge, so the bench gave no figure there and CI failed.
     - medium
     - A third charge per pin, edge and index slew runs up to the input's first slew threshold.
       The near node runs on the pi with those charges to the first slew threshold in closed form,
       and on from that state, stepped by the trapezoidal rule, on a pi whose receivers hold the
       charge drawn between the slew thresholds over the step between them. inv_1_short then lies
       within 3.8% at every corner, and xnor2_1_short misses its falling slew by 6.04% to 6.44% at
       three corners, with its linear figure within 0.03%. It stands in ``signoff/pending`` with
       both figures.
     - ``ceff-near`` (against an independent Runge-Kutta stepping of the same two pis),
       ``ceff-onward`` and ``ceff-window`` in ``tests/ceff.test``, the first-threshold comparison
       of ``tests/pincap.test`` and the ceff bench. Built.
   * - Far-end slew from the near-end slew and each threshold's lag
     - With every slew threshold read in closed form from the driver at Ceff into the pi, on a tree
       whose receivers hold their charge up to that threshold from the start of the edge, the
       far_end bench at typ_1p20V_25C put the far-end slew 10.64% under the cell on xnor2_1_short,
       7.70% under on inv_1_fanout and 7.30% under on inv_1_short, with their linear figures
       within 1.2%. A receiver draws more per volt late in its edge than early, which a charge
       held from the start cannot show.
     - medium
     - The far-end slew is the near-end slew of the Ceff stage (the driver at the second Ceff,
       stepped on the window pi after the first slew threshold) plus the difference of the load's
       lags behind the near node at the two slew thresholds, each in closed form from the driver
       at the second Ceff. The delay stays that of the driver at Ceff into the pi through the
       transfer. The candidate was added after the first bench run on the held-out nets, and the
       far_end study on the study nets then kept it (worst slew 4.97% against 5.03% for the
       driver at Ceff alone). The worst far-end slew at typ_1p20V_25C became +6.24%
       (xnor2_1_short, the receiver model, as on the near end), and every other net lies within
       5.72%. The irpec architecture, section 7, still says that the load's waveform is the
       driving-point waveform through the transfer for every threshold.
     - ``far_end-stepped-1.0`` in ``tests/far_end.test`` (a root load takes the near-end slew),
       the far_end study and the far_end bench of ``doc/driver.rst``, section 8. Built.
   * - Load pins in the reduced SPEF
     - With the pi of the wire alone in ``RING.rnet.spef``, OpenSTA 3.1.0 timed every reduced net
       on the pi without its load pins, which it adds to a ``*D_NET`` only, and the fanout ring's
       period came out 2.035 ns against 2.949 ns from ``RING.spef`` at typ_1p20V_25C. With the
       stand-in pin capacitance of the net files in the pi, it dropped the pi of the bare ring's
       n4, n6 and n7 altogether, whose load pins (xnor2_1 A 5.68 fF, for one) hold more than the
       pi's 4.45 fF, and timed those nets on their pins with no wire.
     - medium
     - The reduced file is written per corner, with each load pin at the Liberty capacitance of
       the corner in the pi and in the Elmore delays. Both SPEF forms then give periods within
       0.4% of each other on the three rings at the shipped corners.
     - ``spef-write-1.1`` in ``tests/spef.test`` and the no-wire check of ``irpec dcalc``. Built.
   * - Matching report_dcalc blocks to the timed path
     - The fanout ring's s4 at typ_1p20V_25C: the path's arc delay, a difference of two arrivals
       in single precision, was 0.33831343 ns, and report_dcalc, which computes the arc again,
       printed 0.338314, 0.57 of a printed unit away, so no block matched within half a unit.
       Within one unit, mux2_1 A0 at slow_1p08V_125C matched both its default group and its own
       state's group, whose slews differ.
     - low
     - A block matches within one printed unit and one single-precision step of the later
       arrival. Where the default group and a state's group both match, the state's group is
       taken, because the path used it and the default holds the slowest state at each grid point.
       The groups that the match tells apart differ by far more (13% to 27% for xnor2_1 A).
     - ``sta-match-1.0``, ``sta-match-1.1`` and ``sta-pick-1.0`` in ``tests/sta.test``. Built.
   * - Side sources altered in place
     - With the side pins set by ``alter`` to a constant source whose corners lay at 1 ps and 2 ps,
       93 of o21ai_1's 3532 values at typ_1p20V_25C moved by more than 0.01% against the session
       with ``alterparam`` and ``reset`` (up to 0.053%, a falling slew of 17.07 ps at the ninth
       slew and sixth load of its fifth state), because every corner of a source is a breakpoint
       of the transient and sets its time steps.
     - medium
     - A side source altered in place keeps the corners of the rising ramp that its parameters
       gave it (t1, the ramp's end and 1 s). All 3532 values then came out the same, and so did
       inv_1's 672 and the line's 405.
     - ``stop-alter-1.0`` in ``tests/stop.test`` and ``irpec compare`` of the CI sample against
       the decks of commit 0b391f5 (``doc/characterisation.rst``, section 8). Built.
   * - Stage rows hold to their measured error
     - The inv_1 on 3 mm of the long_wire ring misses the stage bound by itself (-14.80% at
       slow_1p08V_125C), so its row in ``signoff/pending`` would excuse the stage by name, and the
       long_nmos fault on that very stage would pass the bench.
     - high
     - A ``bench-stage`` row states its measured error at every corner, and it excuses the stage
       only while the error keeps its sense and stays within the figure of its corner, or the
       row's worst at a corner that it does not name, and one point more. long_nmos moves the
       stage to -19.97% at slow_1p08V_125C, past the -14.79% that its row states there.
     - ``stage_kept`` tests in ``tests/ringbench.test`` and the long_nmos ``[[fault]]``. Built.
   * - Table delays against the rings' own input edges
     - In the closed rings at the three shipped corners, irpec's stage delay misses the bound on
       26 stage edges at one corner or more, 70 edges and corners in all, each 5.1% to 15.4% under
       the ring (irpec bench stage, 2026-12-21). At all nine corners, on the libraries of
       ``make release`` with the 6 ps index slew, 31 stage edges miss, 214 edges and corners in
       all, each 5.0% to 19.0% under the ring. Most of them are inv_1 and buf_8 stages, and every
       one is slower in the ring. The bare ring's inv_1 s2 at typ_1p20V_25C takes 33.20 and 27.25 ps
       in the ring and 29.60 and 23.57 ps in a deck that drives it with a ramp at the ring's
       measured slew, and 33.17 and 27.23 ps when an ideal source replays the ring's own input
       waveform. The difference is the shape of the edge, which the characterisation's straight
       ramp does not have.
     - high
     - None in this change. Each such stage stands in ``signoff/pending`` with its error and the
       part that holds it, and the hand check of the irpec architecture stands there too. A
       characterisation driven by a gate's own edge (signoff's ``[models] waveform`` and
       Liberty's ``normalized_driver_waveform``) is the fix in view; it changes every table, so
       it needs its own study against the kit's tables and the rings.
     - ``closed-hand-1.0`` (listed) and ``closed-hand-1.1`` in ``tests/closed.test``, and the
       stage bench. Not built yet.
   * - One period more in the closed-ring run
     - irpec's first estimate of the period is 5% to 7% short of the closed rings. A run of 7.5
       estimated periods left the fanout ring at typ_1p20V_25C with six rising crossings at its
       reference node, so ngspice ran it a second time, longer, within the session, and the
       ring cost twice its run.
     - low
     - The first run lasts 8 estimated periods, enough while the estimate is up to an eighth
       short, and the repeat stays for a larger shortfall.
     - ``closed-run-1.1`` and the ring runs of the stage bench, none of which repeated at the
       three shipped corners. Built.
   * - The line that the subcircuit scanner reads
     - The scanner of write_path_spice in sta 3.1.0 does not take the last word of each X line, as
       the irpec architecture, section 9, has it, but the last word of the line that follows each
       X statement. On the kit's netlist it asks for ``m=1`` and ``.ends``, and with each device's
       parameters moved to a continuation line it asks for the line after that, so no change to
       the device lines alone satisfies it.
     - medium
     - ``build/path_spice/cells.sp`` keeps the kit's cells line for line and writes after every
       device statement a comment whose last word is the cell's own name, which the file
       defines. One point per cell against the kit's netlist gave the same delays and slews.
     - ``path_spice-subckt-1.1``, which reads the file as that scanner does, and the path_spice
       bench's check of the file. Built.
   * - Insertions counted over the base of an axis
     - With 6 ps in front of the kit's 7 slews, o21ai_1 and xnor2_1 would start their refinement
       at 8 slews under a cap of 16 points an axis, so the 6 ps slew would take the place of an
       insertion that they had on the kit's template.
     - low
     - An axis may gain 9 points over its base, which is the 16 of the kit's 7, and 17 on the
       slews that start at 6 ps. ``irpec grid`` gave every cell the same index as before with 6 ps
       in front.
     - ``grid-insert-*`` in ``tests/grid.test`` and the grid run of ``doc/characterisation.rst``,
       section 4. Built.
   * - What the five parts leave of a ring's error
     - The five parts of the irpec architecture, section 10, are each taken against a transistor
       run whose input is a straight ramp. On the bare ring at typ_1p20V_25C they add up to
       -3.28 ps of irpec's -53.99 ps error against the closed ring, and 50.71 ps (5.48% of the
       period) stay with the ring's own input edges, against the 1% that the parts may leave.
     - medium
     - The split keeps the five parts as defined and prints what they leave, named as the ring's
       own input edges against the references' ramps (the transistor cell under a ramp at irpec's
       slew into the full net with real receivers, against the closed ring), so the parts and the
       rest add up exactly. The rest is the finding on table delays against the rings' own input
       edges above.
     - ``split-ring-1.0`` and ``split-text-1.0`` in ``tests/split.test``, and the split of every
       ring at the CI corners in ``doc/rings.rst``, section 7. Built.
   * - The repeat's own step floor
     - The repeat branch wrote its 1 ps floor into every deck, so a 6 ps point that repeated ran at
       1 ps, and the finer run of the step check never repeated. The first run of ``make release``
       with the 6 ps slew stopped buf_8 at seven corners and mux2_1 at fast_1p32V_125C, whose
       point of the smallest slew and load moved 0.36% to 0.85% (0.300% for mux2_1) at a step four
       times finer.
     - high
     - A repeat takes the floor of its point's slew, and the finer runs repeat as their points do,
       at a quarter of the repeat's step. buf_8 then moved 0.060% at fast_1p32V_m40C and 0.021% at
       typ_1p20V_25C, and mux2_1 0.047% at fast_1p32V_125C.
     - ``session-repeat-1.2`` in ``tests/session.test`` and the step check of every session. Built.
   * - Port links of 0 ohm in the path decks
     - The opened rings' SPEF joined the ports in and out to their pins by resistors of 0 ohm,
       which write_path_spice copies into its decks and ngspice takes as 1e-12 ohm. The falling
       path deck of the bare ring at slow_1p08V_25C printed ``Warning: singular
       matrix`` in gmin stepping, which stopped the path_spice bench of ``make release``, and the
       long_wire ring's rising path deck at slow_1p08V_125C gave 5.93 ns with ngspice's own options,
       6.20 ns with gear and 6.46 ns with KLU.
     - high
     - Each port joins its pin by 1 mohm. Every solver and method then gave the long_wire path
       6.31 ns in about 7 s, and the bare ring's deck ran without a warning.
     - The path_spice bench at the CI corners (``doc/rings.rst``, section 6) and the reading check
       of every SPEF. Built.
   * - Net sets kept as generated
     - The nets of ``tests/cases/heldout`` and ``tests/cases/study`` drew their input slews between
       the first and last slew of the index, and their load pins took the capacitance of the Liberty sample, so the 6 ps slew and
       the pin capacitance that its 6 ps ramp gives (3.51299 fF for inv_1 A, 3.51598 fF with the
       18.6 ps ramp) would have redrawn every net, and every bench figure with it.
     - medium
     - The sets draw their slews over the kit's 18.6 ps to 2507.4 ps and keep the stand-in of
       3.51598 fF with which they were generated. They regenerate to the byte. The new slew
       interval is judged at the driver bench's unseen lumped points and by the rings.
     - ``nets-sets-1.0``, ``nets-pin-1.0`` and ``rings-write-1.0``. Built.
   * - SDF read-back at two roundings
     - The read-back check held the SDF's IOPATH within half a printed unit of report_dcalc's delay,
       but both are printed to six decimals on their own. On the fanout ring at slow_1p08V_125C the
       SDF gave 0.257123 ns and report_dcalc 0.257124 ns for the same arc, and CI stopped.
     - medium
     - The check allows one printed unit, the most that two roundings of one value can leave. It
       is looser than before by half a unit, and two units still fail. Printing report_dcalc with
       more digits would keep the half unit, and is not done, because the block matching of
       section 9 of the irpec architecture reads six.
     - ``sta-sdf-1.1`` (two units fail) and ``sta-sdf-1.4`` (one unit passes) in ``tests/sta.test``.
       Built.
   * - The inv_1 chain's edge over-corrects the tables
     - Every deck was driven by the mean edge of the converged inv_1 chain of the irpec
       architecture, section 3.2, at the nine corners (commit f712e61). The tables came out slower
       than the closed rings. The bare ring's OpenSTA period was 10.0% to 18.9% long at six of the
       nine corners and irpec's own 11.1% (bare) and 10.3% (fanout) long at slow_1p08V_m40C, against
       the bound of 10%, and 27
       of the 42 stage edges missed 5% at one corner or more, 32.4% long at worst (long_wire s1
       rise, slow_1p08V_m40C), where the ramp had missed 31 edges, 19.0% short at worst. The
       separate deck of ``closed-hand-1.0`` under the edge took inv_1 s2 5.5% and 2.9% longer than
       the ring. At typ_1p20V_25C the chain's edge reaches 50% 0.396 spans after its 20% crossing
       and 90% 1.17 spans after 50%, where the ring's own input at s2 takes 0.445 and 0.89 spans.
       The chain's last inverter drives nothing, and with one more inv_1 as its load the edge took
       0.442 and 1.03 spans and s2 came to 3.2% and 1.2% long, but the bare ring's OpenSTA period
       at typ_1p20V_25C was still 11.3% long.
     - high
     - The decks keep the straight ramp, and none of the libraries, sign-off configurations or
       indexes takes the edge, because an accuracy bound may not move and a ring period may not
       stand in ``signoff/pending``. ``irpec waveform`` stays as the measurement, and the rows
       ``irpec-plan:edge/*`` hold the parts of the design that wait for another edge.
     - ``irpec bench ring`` and ``irpec bench stage`` at the nine corners on the libraries of that
       commit, ``doc/characterisation.rst``, section 10.
   * - PWL times that fall back at 1 s
     - Every source of a session deck holds a second edge at 1 s, after every stop, whose end was
       printed to 10 digits, so every ramp under 0.5 ns after 1 s printed as 1 s again. ngspice 45
       warned "non-increasing PWL time points" in every session, whose smallest slew is 6 ps, and the
       log reader had no pattern for it. The warning changed no figure, because no transient reaches 1 s.
     - low
     - The log reader fails on the warning (the sixth review's finding 31), and the corners at 1 s
       are printed to 15 digits.
     - ``measure-log-2.6`` in ``tests/measure.test``, ``stop-alter-1.0`` in ``tests/stop.test``
       (1.00000000016667 s after a 100 ps ramp), and every session of CI. Built.
