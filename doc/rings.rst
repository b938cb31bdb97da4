==================
irpec ring timing
==================

1. Design
=========

Three ring oscillators of seven stages each carry the six cells, and every stage drives a net of the
kit's Metal2 at its minimum width of 0.20 um. The values per unit length come from the technology
LEF, 0.515 ohm/um and 0.093 fF/um, and every wire is a ladder of pi segments of 50 um at most. The
rings are listed in the table below, each stage with the wire that it drives.

========= =============================================================================================
ring      stages and driven wire
========= =============================================================================================
bare      nand2_2, inv_1, o21ai_1, inv_1, xnor2_1, mux2_1, buf_8, each 10 um
long_wire nand2_2 0.5 mm, buf_8 5 mm, inv_1 3 mm, o21ai_1 0.5 mm, xnor2_1 0.5 mm, mux2_1 1 mm,
          inv_1 0.5 mm
fanout    the cells of bare in the order nand2_2, inv_1, o21ai_1, xnor2_1, mux2_1, inv_1, buf_8, each
          into a 100 um trunk that ends at the next stage, with three 50 um branches from its end to
          extra inv_1 A inputs
========= =============================================================================================

Each stage switches on the arc that the driver table of ``lib/irpec/nets.tcl`` names, and its side
inputs are tied so that it stays sensitised: o21ai_1 switches on A1 with A2 low and B1 high,
xnor2_1 on A with B low, and mux2_1 on A0 with A1 and S low. nand2_2 is the first stage of every
ring, and its B input is the enable. Each ring has five inversions, and a ring with an even count is
refused with its stages named. Every extra inv_1 of the fanout ring drives a fixed capacitor of
5 fF (``irpec::rings::load``), the load that the benches' real receivers drive too.

``irpec rings`` writes the files listed in the table below into ``tests/cases/rings/RING/``, each
saying that it is generated and by what. They are committed, and ``rings-write-1.0`` checks that
the generator gives them again to the byte.

============ ======================================================================================
file         contents
============ ======================================================================================
closed.v     the closed ring as Verilog, with the enable ``en`` as its port
opened.v     the ring opened at the first stage's input, which becomes the port ``in``. The closing
             net keeps a copy of the first stage (``s1_copy``) as its load and leaves as ``out``
nK.net       the net of stage K in the project's net format, its load pins at the stand-in
             capacitance as on the held-out nets
ring.sp      the closed ring as a SPICE netlist without models, supplies or sources, every net as
             its Metal2 ladder and each extra receiver into its capacitor, for a deck per corner
============ ======================================================================================

2. SPEF
=======

``irpec spef -corners LIST`` writes two SPEF files per ring and corner into
``build/rings/CORNER``, in the units of the Liberty header (1 ns, 1 pF, 1 kohm). ``RING.spef``
holds every stage net as a ``*D_NET`` with its full ladder of wire, because OpenSTA adds each load's
Liberty pin capacitance to a ``*D_NET``. ``RING.rnet.spef`` holds it as an ``*R_NET`` with
``*C2_R1_C1`` (Cnear, R and Cfar of the reduction) and one ``*RC`` entry per load with its Elmore
delay, both taken with each load pin at the Liberty capacitance of the corner. OpenSTA 3.1.0 takes
an ``*R_NET`` pi as the whole load and adds no pin to it, and it drops a pi whose total lies under
the pins' Liberty capacitance: with the stand-in pin of the net files, the bare ring's n4 (4.45 fF
against the 5.68 fF of xnor2_1 A) was timed on its pin alone, with no wire. The driver pin is the
root of each net, every load its instance pin and every other node ``NET:N``.

OpenSTA asks for the other nets of the opened ring too. Each output of an extra inv_1 is written as
its 5 fF capacitor, the output of ``s1_copy`` as an empty net, and the ports ``in`` and ``out`` are
joined to the first stage's input and to ``s1_copy/A`` through resistors of 0 ohm, because a port
listed alone is not taken as annotated. irpec's own SPEF reader refuses a resistance that is not
positive, so it cannot read the closing net of ``RING.spef`` back. irpec times the rings from the
net files, so nothing of the project reads that net from SPEF.

A stage net whose twin among the held-out nets (the same driver cell and wire length) stands in a
``bench-ceff`` row of ``signoff/pending`` keeps its full ``*D_NET`` in the reduced file. At present these are the
long_wire ring's n2 (buf_8 on 5 mm, twin of buf_8_5mm) and n3 (inv_1 on 3 mm, twin of inv_1_3mm),
and the stage report names them.

``irpec spef check CORNER`` reads each file with the corner's Liberty and the opened ring's Verilog
in ``sta`` and runs ``report_parasitic_annotation -report_unannotated``. A warning or error in the
log, an unannotated or partly annotated driver, a missing ``sta`` or a log without the report fails
the check with the file and line. ``irpec sdf RING CORNER`` writes the SDF of the ring with its
``*D_NET`` parasitics, reads it back with ``read_sdf`` into a fresh ``sta`` and fails on an error,
a warning or a delay arc that it leaves unannotated, and on an IOPATH of s2 that differs from
report_dcalc's delay by more than its printed digits.

3. Stage timing
===============

``irpec stages RING CORNER`` times the opened ring with irpec's own models of the corner. Each
stage's cell is looked up at its input slew, and its net, with every receiver by its charges, gives
Ceff with its iteration count and converged flag, the cell delay to the driving point, and the far
end at the next stage's input pin, the net's first load. The wire delay is the far-end delay less
the cell delay, and the far-end slew is the next stage's input slew. A rising and a falling launch
run around the ring, and the predicted period is the sum of both. The port slew of each edge is
set to the slew of that edge that comes back at the closing net, and the passes repeat until the
two agree within 0.5%, for at most 10 passes, and a ring that needs an eleventh fails. The table
goes to ``build/rings/RING/CORNER/stages.txt`` and to standard output.

Every lookup of a stage must stay inside its table: the input slew in the slew index of the stage's
cell, both Ceff values in its load index, and the slew at which the receiver charges are looked up
in the slew index of every receiving cell. A stage that leaves a table fails the command unless
``signoff/pending`` names it under ``ring-lookup:RING.STAGE/CORNER`` with the value.

``irpec period`` (2026-12-21, on the libraries of ``make release`` with the 6 ps index slew) gave
the predicted periods with receiver charges listed in the table below, each after two passes. The
largest Ceff iteration count was 6 (long_wire, the buf_8 on 5 mm), and every Ceff converged.

========= ================== ==================== ====================
ring      typ_1p20V_25C (ps) fast_1p32V_m40C (ps) slow_1p08V_125C (ps)
========= ================== ==================== ====================
bare      871.9              580.0                1374.1
long_wire 7893.0             5701.2               11696.2
fanout    2908.2             1907.3               4627.2
========= ================== ==================== ====================

Before the slew index gained 6 ps, the bare ring's first three stages and the receiver of its buf_8
saw slews from 9.0 ps to 16.7 ps at typ_1p20V_25C and fast_1p32V_m40C, under the 18.6 ps at which
the index started (``make rings``, 2026-12-20). With the 6 ps slew every lookup of the three rings
stays inside its table at all nine corners (``make rings`` of ``make release``, 2026-12-21).

4. OpenSTA's timing
===================

``sta/time_ring.tcl`` times the opened ring in ``sta`` with the corner's Liberty and one SPEF form,
from the port ``in`` to the port ``out`` for a rising and a falling launch. The port slew of each
edge is set to OpenSTA's slew of that edge at ``s1_copy/A``, with the loop of section 3 sourced from
``lib/irpec/stages.tcl``. After ``read_spef`` of the reduced file every reduced net is set again with
``sta::set_pi_model`` and ``sta::set_elmore``, which set both edges, because sta 3.1.0 keeps an
``*R_NET`` pi for the rising output alone and gives the falling one only its pins, with no warning.
Each value is read back from OpenSTA after it is set. For every stage and launch,
``report_dcalc -digits 6`` gives the Ceff, the pi and the delay of each timing group of the arc,
with no ``when`` text and the default group first. The block used is the one whose delay matches
the stage delay of the timed path, the difference of two arrivals, within one printed unit and one
single-precision step of the later arrival, because report_dcalc computes the arc again and sta
keeps arrivals in single precision. The default group holds the slowest state at each grid point,
so between points it can match a state's group within that margin, and it gives way to the state's
group then. Two other matching blocks with different figures, no matching block or a report_dcalc
line that the parser does not know fail the run.

``irpec dcalc RING CORNER`` sets OpenSTA on both SPEF forms beside irpec with the Liberty pin
capacitance, which sees the same loads as OpenSTA, and beside irpec with the receiver charges. For
every stage and launch it prints Ceff, the cell delay, the wire delay and the slew at the next
input of each, OpenSTA's differences against irpec, the predicted period of each, and the stages
with the largest Ceff and delay differences, into ``build/rings/RING/CORNER/dcalc.txt``. It fails
on a reduced stage whose output sees no wire and on an OpenSTA slew or Ceff outside the index of
its cell, unless a ``ring-lookup`` row of ``signoff/pending`` names the stage.

``make rings`` at the three shipped corners (2026-12-20, the commit that added ``irpec dcalc``) gave
the predicted periods listed in the table below, in ps, at typ_1p20V_25C.

========= ============== ============== ========================== =======================
ring      OpenSTA, D_NET OpenSTA, R_NET irpec, Liberty capacitance irpec, receiver charges
========= ============== ============== ========================== =======================
bare      920.3          923.6          924.9                      871.4
long_wire 7930.5         7933.7         7905.0                     7892.7
fanout    2948.9         2953.4         2961.0                     2907.0
========= ============== ============== ========================== =======================

With the same loads, OpenSTA and irpec agree on the period within 0.6% on every ring at the three
corners. The largest stage difference lies on the long_wire ring's strongly shielded nets:
OpenSTA's Ceff of the buf_8 on 5 mm is 6.0% over irpec's at typ_1p20V_25C (9.1% at
slow_1p08V_125C), and its delay of the inv_1 on 3 mm on the falling launch 66.1 ps over irpec's
(1164 against 1098 ps), in the cell delay, while irpec puts more of that stage in the wire. On the
bare and fanout rings the largest stage differences are 1.2 ps and 3.9 ps. Receiver charges take
0.1% to 6.0% off the period, most on the bare ring, where the receivers are most of each load, and
least on the long_wire ring.
OpenSTA's own Ceff on the hand-made pi of 20 fF, 2 kohm and 100 fF behind inv_1 lies 8.7% and
12.1% over irpec's, against the 1% that the irpec architecture, section 9, asks. It stands in
``signoff/pending`` with those figures, and ``dcalc-handmade-1.0`` runs once the row is gone.

5. Closed rings
===============

``templates/ring.sp`` includes a ring's corner-free netlist with the corner's models, temperature
and supply, and switches the enable on at 0.2 ns with a 10 ps edge. The run lasts 8 periods of
irpec's predicted period with receiver charges at a 2 ps step, which ngspice also takes as its
largest step. irpec's prediction is 5% to 7% short of the closed rings, so 7 periods fit inside
the first run. Where fewer than 7 rising crossings of the reference node come, the control script
repeats the run in the same ngspice process, longer by the share of periods that did not fit. The
reference node is the first stage's input pin. The run writes the waveforms of every stage's
input pin and driving point once, and irpec reads from them the crossings of the delay and slew
thresholds of the corner's Liberty, linear between time points. The cache keeps the crossings, with
the code that reads them in its key, and never the waveforms, which are deleted.

The period is the mean of the last 4 periods between rising crossings of the reference node. The
last two periods must agree within 0.1%, and a run with fewer than 7 rising crossings fails as not
settled, so a ring that does not oscillate never gives a period. Every stage's rise and fall delay
(by output edge) runs from the crossing at its input pin to the crossing at the next stage's input
pin, averaged over the 4 crossings inside the last 4 periods, and splits at the driving point into
cell and wire. The slews at the input pin, the driving point and the next pin are averaged alike.
``irpec closed RING CORNER`` prints them.

The ring bench sets the periods of OpenSTA on both SPEF forms and of irpec against the closed ring,
in percent of the closed ring's period, bound at 10%. The stage bench sets irpec's stage delay,
from the timing of section 3, against the closed ring per stage and output edge, in percent of the
larger of the ring's delay and 40 ps, bound at 5. Each item is split into three parts that add up
to its error, and the largest is its cause:

* input slew: irpec's delay at its own input slew less irpec's delay at the ring's,
* cell: irpec's delay to the driving point at the ring's input slew, which is the cell's table at
  the stage's own slew and Ceff, less the ring's,
* wire: irpec's far-end lag at the ring's input slew less the ring's lag from the driving point to
  the next pin.

The receiver charges act through Ceff and the far end, so their share lies inside the cell and wire
parts. A stage that misses stands in ``signoff/pending`` under ``bench-stage:RING.STAGE.EDGE/*``
with its measured error at each of the nine corners, and its row excuses it only while the error
keeps its sense and stays within the figure of its corner and one point more.

The periods of ``irpec period`` (2026-12-21, on the libraries of ``make release`` with the 6 ps
index slew, the figures of the ring bench) are listed in the table below, in ps, with the error of
each prediction against the closed ring. That run took the stand-in of the nets from the Liberty
sample with the 6 ps ramp (3.51299 fF), before the stand-in was held at 3.51598 fF, which moves the
predictions by 0.03% at most (the bare ring's irpec period at typ_1p20V_25C is 871.65 ps with the
held stand-in).

========= =============== ======= ================ ================ ================
ring      corner          ngspice OpenSTA, D_NET   OpenSTA, R_NET   irpec
========= =============== ======= ================ ================ ================
bare      typ_1p20V_25C   925.4   921.0 (-0.47%)   924.3 (-0.12%)   871.9 (-5.78%)
bare      fast_1p32V_m40C 613.7   611.5 (-0.35%)   613.5 (-0.04%)   580.0 (-5.49%)
bare      slow_1p08V_125C 1466.8  1455.5 (-0.77%)  1460.3 (-0.44%)  1374.1 (-6.32%)
long_wire typ_1p20V_25C   8441.5  7930.5 (-6.05%)  7933.8 (-6.01%)  7893.0 (-6.50%)
long_wire fast_1p32V_m40C 6023.2  5738.4 (-4.73%)  5740.5 (-4.69%)  5701.2 (-5.35%)
long_wire slow_1p08V_125C 12510.7 11732.0 (-6.22%) 11736.9 (-6.18%) 11696.2 (-6.51%)
fanout    typ_1p20V_25C   3084.3  2949.2 (-4.38%)  2953.5 (-4.24%)  2908.2 (-5.71%)
fanout    fast_1p32V_m40C 2016.6  1926.0 (-4.50%)  1928.6 (-4.37%)  1907.3 (-5.42%)
fanout    slow_1p08V_125C 4930.1  4697.2 (-4.72%)  4703.9 (-4.59%)  4627.2 (-6.14%)
========= =============== ======= ================ ================ ================

Every prediction is short of the closed ring, the worst irpec's on the long_wire ring at
slow_1p08V_125C (-6.51%). Over all nine corners of ``make release`` the worst is irpec's on the
long_wire ring at slow_1p08V_m40C (-8.34%), with OpenSTA's there at -7.67% (D_NET) and -7.63%
(R_NET). irpec's stage delays miss the bound on 26 of the 42 stage edges at one
CI corner or more, each 5.1% to 15.4% short, among them 11 of the 12 inv_1 stage edges. The cell
part is the largest on 22 of the 26, and the input slew part on the other four, each of which
follows an inv_1 whose output edge irpec makes too fast. The bare ring's inv_1 s2 at typ_1p20V_25C takes 33.20 ps to its rising output in the
ring, 29.60 ps in a deck that drives it with a straight ramp at the ring's measured input slew and
33.17 ps when an ideal source replays the ring's own input waveform (``closed-hand-1.1``). The
tables are characterised with straight ramps, and a gate's real edge with the same 20% to 80% slew
drives the next cell later. OpenSTA's periods on the bare ring lie closer because its Liberty pin
capacitance, above the receiver charges, slows it by about as much. ``doc/design_review.rst``,
section 2, holds the finding.

The long_nmos fault doubles the NMOS length of the long_wire ring's inv_1 on 3 mm on a copy. At
slow_1p08V_125C the stage's fall delay in the ring then rises by 6.5%, its error moves from -14.80%
to -19.97%, past the -14.79% that its row states there, and the stage bench fails on
``long_wire.s3.fall/slow_1p08V_125C``.

6. OpenSTA's path decks
=======================

``write_path_spice`` writes a SPICE deck of one timed path with OpenSTA's own view of it: an ideal
ramp at the port slew, the parasitics that OpenSTA read and the side inputs at the levels that
sensitise the path. ``irpec path_spice RING CORNER`` times the opened ring in ``sta`` on its
``*D_NET`` form with the port slew loop of section 4, and writes the decks of the rising and the
falling launch. The scanner of sta 3.1.0 reads each X statement's called subcircuit from the last
word of the line after it, so the kit's netlist is refused (it asks for ``m=1`` and ``.ends``).
``build/path_spice/cells.sp`` holds the rings' six cells as the kit's netlist has them, with a
comment after every device statement whose last word is the cell's own name. One point of each
cell's first arc, a 50 ps ramp into 10 fF, runs with the kit's netlist and with the file at the
bench's corner, and every delay and slew must agree within 0.1%. They are identical.
``build/path_spice/CORNER/models.sp`` holds the corner's ``.lib`` section and ``.temp``, and the
kit's ``.spiceinit`` is copied beside each deck.

sta writes ``.tran`` with a 0.1 ps step and no maximum, which irpec sets to the closed ring's 2 ps.
The ports of the opened ring join their pins by 1 mohm in the SPEF, because ngspice takes a resistor
of 0 ohm as 1e-12 ohm, and its 1e12 S left the long_wire ring's rising path between 5.93 ns and
6.46 ns at slow_1p08V_125C by the solver and integration method.
The ``.print`` line gives way to two measures, the port ``in`` at its launch edge and the port
``out`` at its own, both at the input threshold, and the path delay is their difference. On the
bare ring's rising path at typ_1p20V_25C the deck gave 460.60 ps at 2 ps and 460.57 ps at the
written step of 0.1 ps (``path_spice-step-1.0``). Each transient ends once the port ``out`` has
passed 98% of its swing, as the characterisation's do, because ngspice ended some decks on a step
too small at their stop time, after every crossing (that deck at the written step, and the long_wire
ring's falling path at slow_1p08V_m40C at 2 ps). The path_spice bench sets OpenSTA's path delay against its deck in
ngspice, in percent of the deck's, bound at 10%, with the closed ring's sum of the same stages and
edges beside.

The path_spice bench (``irpec bench path_spice``, 2026-12-21, on the libraries of ``make release``
with the 6 ps index slew and the SPEF with 1 mohm port links) gave the path delays listed in the
table below, in ps, with OpenSTA's error against its deck.

========= ====== =============== =============== ====== ===========
ring      launch corner          OpenSTA         deck   closed ring
========= ====== =============== =============== ====== ===========
bare      rise   typ_1p20V_25C   451.6 (-1.63%)  459.1  452.0
bare      fall   typ_1p20V_25C   469.4 (-1.57%)  476.9  473.4
long_wire rise   typ_1p20V_25C   4042.5 (-5.26%) 4266.9 4291.1
long_wire fall   typ_1p20V_25C   3888.0 (-6.34%) 4151.3 4150.3
fanout    rise   typ_1p20V_25C   1444.0 (-6.61%) 1546.2 1517.5
fanout    fall   typ_1p20V_25C   1505.2 (-6.01%) 1601.5 1566.7
bare      rise   fast_1p32V_m40C 301.2 (-1.40%)  305.5  301.3
bare      fall   fast_1p32V_m40C 310.3 (-1.24%)  314.2  312.3
long_wire rise   fast_1p32V_m40C 2891.1 (-4.48%) 3026.5 3036.6
long_wire fall   fast_1p32V_m40C 2847.3 (-4.88%) 2993.3 2986.7
fanout    rise   fast_1p32V_m40C 944.5 (-6.65%)  1011.8 993.4
fanout    fall   fast_1p32V_m40C 981.5 (-6.11%)  1045.4 1023.2
bare      rise   slow_1p08V_125C 720.3 (-1.81%)  733.6  722.7
bare      fall   slow_1p08V_125C 735.2 (-1.82%)  748.8  744.1
long_wire rise   slow_1p08V_125C 5988.4 (-5.02%) 6305.1 6346.6
long_wire fall   slow_1p08V_125C 5743.7 (-6.60%) 6149.3 6164.1
fanout    rise   slow_1p08V_125C 2315.0 (-6.81%) 2484.1 2439.9
fanout    fall   slow_1p08V_125C 2382.1 (-6.27%) 2541.6 2490.2
========= ====== =============== =============== ====== ===========

The worst error is -6.81%, the fanout ring's rising path at slow_1p08V_125C. The decks lie within
2.3% of the closed ring's sum of the same stages and edges. The first stage of the long_wire ring's
decks, with the input ramp set to the ring's measured slew, lies within 5% of the closed ring
(``path_spice-stage-1.0``). The same comparison on the bare ring's first stage, which drives 10 um
and follows the shape of its input edge, gave -5.46% and -4.50% with the port links of 0 ohm.

7. Period table and error split
===============================

``irpec period --measured FILE.csv`` sets, for every ring at every corner that holds all the rings'
cells, the periods of OpenSTA on both SPEF forms, of irpec with receiver charges and of the closed
ring beside the measured frequency of the CSV, with each prediction's error against the closed
ring and each period's error against the measured one. The CSV names its columns ``ring``,
``corner`` and ``frequency_mhz`` in a header, may hold others, may quote fields and may end its
lines in CRLF. A missing column, an unknown ring or corner, a repeated ring and corner or a
frequency that is not a positive number stops the command with the line number before anything
is printed, and a ring without a measured frequency prints a blank there, never a zero.
``tests/cases/measured_example.csv`` shows the form, its values marked as examples. The table goes
to ``build/period/period.txt`` and ``period.csv``.

Beneath the table each ring's error against the closed ring is split, stage by stage and edge by
edge, into the parts listed in the table below. Every part compares two figures of the same stage
and edge. The references are ngspice runs of the stage's transistor cell under a straight ramp at
irpec's input slew, into the stage's full net with real receiver cells (real) or with the Liberty
capacitance of the corner (linear), and into a lumped load of irpec's Ceff with Liberty capacitance
(lumped).

==================== ======================================================================== ==============
part                 figure                                                                   prediction
==================== ======================================================================== ==============
delay calculation    OpenSTA less irpec, both with Liberty capacitance                        OpenSTA
receiver capacitance irpec with Liberty capacitance less irpec with receiver charges          OpenSTA
cell tables          irpec's delay to the driving point less lumped                           OpenSTA, irpec
wires                irpec with Liberty capacitance less linear, less the cell tables         OpenSTA, irpec
receiver charges     irpec's move from Liberty capacitance to charges less real's from linear OpenSTA, irpec
==================== ======================================================================== ==============

What the five parts leave of an error is the reference with real receivers less the closed ring,
the ring's own input edges against the references' ramps, and it is printed beside them with its
share of the period. The parts may leave 1% of the period, and the split says by how much they
leave more. ``irpec worst RING CORNER`` names the stage and edge with the least and with the
greatest value of each part.

``irpec period --measured tests/cases/measured_example.csv -corners "typ_1p20V_25C fast_1p32V_m40C
slow_1p08V_125C"`` (2026-12-21, on the libraries of ``make release``) gave the errors and parts
listed in the table below, in ps against the closed ring, OpenSTA's on its ``*D_NET`` form, with
the stand-in of the run of section 5. irpec's
error holds the cell tables, wires and receiver charges parts, and OpenSTA's all five. The last
column is what the parts leave, the same for both predictions, with its share of the period.

========= =============== ======== ======== =========== ============= =========== ======= ================ =================
ring      corner          irpec    OpenSTA  delay calc. receiver cap. cell tables wires   receiver charges left
========= =============== ======== ======== =========== ============= =========== ======= ================ =================
bare      typ_1p20V_25C   -53.520  -4.397   -4.566      +53.688       -2.211      +0.070  -0.933           -50.446 (5.451%)
long_wire typ_1p20V_25C   -548.511 -510.963 +25.448     +12.100       -18.847     +31.882 -5.517           -556.030 (6.587%)
fanout    typ_1p20V_25C   -176.122 -135.105 -12.094     +53.111       -1.764      +3.799  +1.658           -179.815 (5.830%)
bare      fast_1p32V_m40C -33.684  -2.167   -2.801      +34.319       -1.330      +0.073  -1.238           -31.190 (5.082%)
long_wire fast_1p32V_m40C -321.993 -284.870 +30.233     +6.890        -20.305     +37.860 -5.804           -333.745 (5.541%)
fanout    fast_1p32V_m40C -109.306 -90.644  -9.899      +28.562       -1.641      +3.872  +3.081           -114.619 (5.684%)
bare      slow_1p08V_125C -92.683  -11.242  -5.690      +87.131       -4.503      +0.066  -1.220           -87.027 (5.933%)
long_wire slow_1p08V_125C -814.517 -778.689 +16.760     +19.069       -30.844     +35.656 -3.805           -815.523 (6.519%)
fanout    slow_1p08V_125C -302.866 -232.921 -16.642     +86.587       -11.494     +3.707  +4.451           -299.530 (6.076%)
========= =============== ======== ======== =========== ============= =========== ======= ================ =================

The parts leave 5.1% to 6.6% of every period, over the 1% they may, and the split says so. The
ring's own input edges hold most of each error, as the bare ring's s2 of section 5 showed by its
replayed input waveform. OpenSTA comes closer on the bare and fanout rings because its Liberty
capacitance makes up about as much (the receiver capacitance part, +53.7 ps on the bare ring at
typ_1p20V_25C). At typ_1p20V_25C the greatest input-edge part of a stage is the long_wire ring's
inv_1 on 3 mm on its falling output (-190.7 ps), and the greatest delay calculation part is the
same stage (+66.1 ps, where OpenSTA puts more of the stage in the cell than irpec does).

8. Cost
=======

``make rings`` at the three shipped corners (SPEF, reading check, irpec's stage timing, OpenSTA on
both forms beside it and the SDF check, for three rings) took 64 s in ``bash .ci/run`` on a clean
clone of commit 51a309e held to two cores (2026-12-20), within the 2 minutes that the budget table
of the irpec architecture, section 12, gives rings, SPEF, STA and SDF on 2 cores.

The closed rings run once a corner in ``bash .ci/run``. signoff runs the ring, stage and path_spice
benches of a corner side by side, so the first process to ask for a ring claims its deck with a lock
beside the cache entry, and the others wait for the entry. On a clean clone of commit 73e6002 held
to two cores (2026-12-21) they took the core seconds of ngspice listed in the table below, as the
shell's ``times`` gave them.

=============== ===== ========= ====== =====
corner          bare  long_wire fanout total
=============== ===== ========= ====== =====
typ_1p20V_25C   3.9   26.9      44.6   75.4
fast_1p32V_m40C 3.8   19.5      14.5   37.8
slow_1p08V_125C 5.1   39.0      33.1   77.2
=============== ===== ========= ====== =====

The benches' own seconds in the same run are listed in the table below. Each bench runs in one
process, so its seconds bound its core seconds. The ring bench holds the
closed rings and six OpenSTA runs, and the path_spice bench the check of the subcircuit file (12
small decks) and six path decks. The stage bench at slow_1p08V_125C waited 36.4 s, most of it for
the ring bench's runs, and the total there counts it as it waited.

=============== ====== ==== ======= ===== ===== ========== =====
corner          driver ceff far_end ring  stage path_spice total
=============== ====== ==== ======= ===== ===== ========== =====
typ_1p20V_25C   30.4   48.2 3.2     83.8  5.7   25.0       196.3
fast_1p32V_m40C 30.1   47.8 3.6     45.6  6.9   23.2       157.2
slow_1p08V_125C 32.1   46.7 3.1     88.8  36.4  32.0       239.1
=============== ====== ==== ======= ===== ===== ========== =====

The six benches stay under the 240 core seconds a corner of the irpec architecture, section 12, at
every CI corner, by 0.9 s at slow_1p08V_125C when the stage bench's wait is counted. The closed
rings take 77.2 of them there, against the 80 that the architecture counted. In the run before the
lock (commit 4b34803) the ring and stage benches at slow_1p08V_125C ran the long_wire ring twice
(54.5 s more).
The whole ``bash .ci/run`` of that clone took 1707 s (28.5 minutes) on two cores, against 1555 s on
commit 74e10f4 before the closed rings, with the rings step at 41 s.

On commit 09566e0, with the 6 ps index slew and the path_spice bench, ``bash .ci/run`` held to two
cores passed in 2054 s (34.2 minutes) while a second clean clone of the same commit ran on the other
six cores (1116 s), so the two shared the machine's memory. Its benches took the seconds listed in
the table below, with the closed rings at 96.9, 40.3 and 90.4 s of ngspice.

=============== ====== ==== ======= ===== ===== ========== =====
corner          driver ceff far_end ring  stage path_spice total
=============== ====== ==== ======= ===== ===== ========== =====
typ_1p20V_25C   34.3   56.1 4.6     109.8 10.7  31.5       247.0
fast_1p32V_m40C 38.1   57.4 4.6     49.5  10.2  23.2       183.0
slow_1p08V_125C 30.9   62.3 5.4     104.0 27.0  36.0       265.6
=============== ====== ==== ======= ===== ===== ========== =====

In that run the six benches passed the 240 core seconds a corner at typ_1p20V_25C and
slow_1p08V_125C, which ``signoff/pending`` holds.
