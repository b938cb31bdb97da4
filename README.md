# irpec

irpec characterises IHP SG13G2 standard cells in ngspice and writes one Liberty library per corner.
Later stages build driver models, reduce RC nets to pi models, compute effective capacitance, write
SPEF and compare OpenSTA's ring-oscillator timing with ngspice. Every number in a model comes from
the project's own ngspice runs.

## 1. Fresh machine

Two commands are needed on a fresh machine, from the repository's root, with `PDK_ROOT` set.
The other targets characterise the corners of CI and of a release, and sign them off.

| command        | action                                                                                                |
|----------------|-------------------------------------------------------------------------------------------------------|
| `make`         | characterises at the typical corner (typ_1p20V_25C) and writes `build/liberty/CORNER.lib`             |
| `make test`    | runs the unit tests that `.ci/run` runs (`tclsh tests/all.tcl`)                                       |
| `make shipped` | characterises at the three corners for which the kit ships Liberty                                    |
| `make corners` | characterises the CI sample (`SAMPLE_CELLS`, inv_1 and buf_8) at the six other corners                |
| `make sample`  | writes the Liberty sample of inv_1 at typ_1p20V_25C into `SAMPLE_DIR` (default `build/sample`)        |
| `make map`     | maps the adder of `tests/cases` with Yosys onto the Liberty of each corner in `MAPPED`                |
| `make driver`  | writes the driver models of every written Liberty into `build/driver/CORNER.tcl`                      |
| `make rings`   | writes the rings' SPEF and runs OpenSTA's reading check, irpec's stage timing, OpenSTA's beside it and the SDF check at `RING_CORNERS` (default the three shipped) |
| `make signoff` | runs `signoff run` whole on `signoff/irpec.toml` and `signoff/irpec-corners.toml`                     |
| `make histograms` | writes the kit histograms of sign-off run `CONFIG` (default `irpec`) into `OUT` (default `build/doc`) |
| `make release` | characterises `CELLS` at all nine corners and runs `signoff run signoff/irpec-release.toml --release` |

## 2. Tools

The project needs the tools listed in the table below, each used as it is installed.

| tool            | version        | use                                       |
|-----------------|----------------|-------------------------------------------|
| ngspice         | 45             | simulator                                 |
| OpenSTA (`sta`) | 3.1.0          | static timing                             |
| Yosys           | as installed   | mapping to the written Liberty            |
| tclsh           | 8.6, tcltest   | irpec and its unit tests                  |
| tcllib          | as installed   | `json`, for sign-off's report             |
| gnuplot         | as installed   | kit histograms as PNG                     |
| GNU coreutils   | `sha256sum`    | deck cache keys                           |
| GNU findutils   | `xargs`        | running the job list                      |
| GNU parallel    | as installed   | running the job list (`-runner parallel`) |
| GNU patch       | as installed   | test copies with a broken deck            |
| IHP SG13G2 kit  | via `PDK_ROOT` | netlists, MOS models, Liberty header, LEF |
| `signoff`       | as installed   | sign-off of the built libraries           |

Only a last line of `SIGNOFF PASS` from `signoff` is signed off.

## 3. Commands

The `irpec` command has the subcommands listed in the table below.

| command                                                    | action                                                   |
|------------------------------------------------------------|----------------------------------------------------------|
| `bin/irpec characterise -cells LIST -corners LIST -jobs N -runner R` | characterises the cells at the corners with N workers (default `nproc`) under `xargs` or `parallel` and writes one Liberty file per corner |
| `bin/irpec waveform ?-corners LIST?`                       | measures the gate edge of each corner (default the three shipped) on a chain of inv_1 and writes `build/waveform/CORNER.tcl` and, as `[models] waveform`, `build/waveform/CORNER.toml`; the decks do not take it yet (`doc/characterisation.rst`, section 10) |
| `bin/irpec session CELL CORNER`                            | runs the ngspice session of one cell at one corner       |
| `bin/irpec line CORNER`                                    | runs the ngspice session of the Metal2 line at one corner for the transition degradation tables |
| `bin/irpec grid -cells LIST -corners LIST -jobs N -runner R` | refines the index of each cell and of the line at the corners (default the three shipped) and writes `lib/irpec/grids.tcl` |
| `bin/irpec grid interval -cells LIST -corners LIST -index N` | prints the worst midpoint error of slew interval N (default 0, from 6 ps) of each cell's index per corner, from the points that the last `irpec grid` left in `build/grid` |
| `bin/irpec points CELL\|line CORNER PAIRS RESULT`           | simulates one cell, or the line, at the slew and load pairs of a file, a job of `irpec grid` |
| `bin/irpec sample CORNER CELLS PATH`                       | writes a Liberty file of the cells at the corner to PATH |
| `bin/irpec driver ?-corners LIST?`                         | writes the driver model of every timing group and edge of each written Liberty (default every one) to `build/driver/CORNER.tcl`, and fails on any grid point whose solve fails |
| `bin/irpec driver lookup CELL PIN EDGE SLEW LOAD CORNER ?WHEN?` | prints Rd, t0 and dt at a slew and load, marked where the lookup leaves the table |
| `bin/irpec receivers ?-corner CORNER?`                     | prints the receiver charges of every input pin and edge of a corner's driver models (default typ_1p20V_25C) up to the first slew, the delay and the later slew threshold, at the first and last index slew, beside the Liberty capacitance |
| `bin/irpec rings`                                          | writes the three rings of `lib/irpec/rings.tcl` into `tests/cases/rings/RING/`: closed and opened Verilog, one net file per stage and a corner-free SPICE netlist |
| `bin/irpec spef ?-rings LIST? ?-corners LIST?`             | writes `build/rings/CORNER/RING.spef` (every net as a `*D_NET` ladder) and `build/rings/CORNER/RING.rnet.spef` (`*R_NET` with `*C2_R1_C1` and `*RC`, load pins at the corner's Liberty capacitance) for every written corner |
| `bin/irpec spef check CORNER ?-rings LIST?`                | reads both SPEF files of each ring with the corner's Liberty and the opened ring in `sta`, and fails on a warning, an error or an unannotated driver |
| `bin/irpec stages RING CORNER`                             | times the opened ring with irpec's own models (input slew, Ceff, cell and wire delay and far-end slew per stage and edge, predicted period) into `build/rings/RING/CORNER/stages.txt`, and fails on a lookup outside its table that `signoff/pending` does not name |
| `bin/irpec dcalc RING CORNER`                              | times the opened ring in `sta` on both SPEF forms (`sta/time_ring.tcl`) and sets OpenSTA's Ceff, cell and wire delay and slew per stage and edge beside irpec's, with the predicted periods, into `build/rings/RING/CORNER/dcalc.txt` |
| `bin/irpec sdf RING CORNER`                                | writes the ring's SDF, reads it back with `read_sdf` and compares one stage with report_dcalc |
| `bin/irpec path_spice RING CORNER`                         | writes `build/path_spice/cells.sp` (the rings' cells from the kit's netlist in the form that `write_path_spice` reads) and the corner's model file, times the opened ring in `sta` on its `*D_NET` form, writes the decks of both launches with `write_path_spice` into `build/path_spice/CORNER/RING/` and runs each in ngspice at the closed ring's step |
| `bin/irpec period ?--measured FILE.csv? ?-corners LIST?`   | sets the periods of OpenSTA on both SPEF forms, of irpec and of the closed ring, with the measured frequency of the CSV (columns `ring`, `corner`, `frequency_mhz`, as in `tests/cases/measured_example.csv`) and every error, one row per ring and corner that holds every ring cell, and splits each ring's error against the closed ring into delay calculation, receiver capacitance, cell tables, wires and receiver charges, into `build/period/period.txt` and `period.csv`. A bad CSV stops it with the line number before anything is printed |
| `bin/irpec datasheet ?-out PATH?`                          | writes the per-cell datasheet (area, pin capacitance, delay and slew at two reference points) of the nine libraries in `build/liberty` into `doc/cells.rst` |
| `bin/irpec worst RING CORNER`                              | names the stage and edge with the least and with the greatest value of each part of the split |
| `bin/irpec closed RING CORNER`                             | runs the closed ring in ngspice (`templates/ring.sp`) for 8 periods of irpec's predicted period, and prints the period, the last periods and every stage's rise and fall delay, cell and wire delay and slews, averaged over the last 4 periods, into `build/rings/RING/CORNER/closed.txt` |
| `bin/irpec nets -set study\|heldout`                       | writes the RC nets of the driver study or of the benches into `tests/cases/study` or `tests/cases/heldout` |
| `bin/irpec study driver ?-corner CORNER?`                  | compares the Rd rules on the study nets and writes `build/study/driver.txt` |
| `bin/irpec study far_end ?-corner CORNER?`                 | compares the driving-point waveforms of the far end on the study nets and writes `build/study/far_end.txt` |
| `bin/irpec bench driver\|ceff\|far_end\|ring\|stage\|path_spice ?-corner CORNER? ?-bound PERCENT?` | the driver, ceff, far_end, ring, stage or path_spice bench that signoff runs at every corner (the corner from `SIGNOFF_CORNER`), and with `-bound` fails on a figure over it. The ceff and far_end benches judge irpec against the transistor cell with real receiver cells, and print each item against linear Liberty capacitors beside. The ring bench judges the periods of OpenSTA on both SPEF forms and of irpec against the closed rings, the stage bench irpec's stage delays, each split into input slew, cell and wire, and the path_spice bench OpenSTA's path delays against its own decks in ngspice |
| `bin/irpec reduce NET.net\|NET.spef ?NAME?`                 | prints the pi model of a net and the first three transfer moments of its loads |
| `bin/irpec ceff -corner C -cell CELL -pin PIN ?-when W? -slew S ?-net NAME? ?-receivers liberty\|charge\|none? NET.spef\|NET.net` | prints the receiver mode, the pi at the first slew, the delay and the later slew threshold and between the slew thresholds, and the Ceff, driving-point delay and slew, iteration count and converged flag of both output edges, marked `outside the table` where the driver lookup left its table and with each receiver whose charge was taken beyond its cell's slew index named, then one line per load and edge with its far-end delay and slew, marked `d2m` where the two-pole fit gave way to D2M. Each load pin of a `.net` file is taken by its receiver charge (`charge`, the default), its Liberty capacitance (`liberty`) or as written (`none`), and a SPEF net only as written (`-receivers none`) |
| `bin/irpec histogram -config NAME -out FOLDER`             | bins the relative error against the kit's tables per table from sign-off's `models/reference.CORNER.csv` of the three shipped corners, into `kit_histograms.txt` and `kit_histograms.png` |
| `bin/irpec pending ?FILE?`                                 | prints the pending list and fails on a row that leaves an accuracy check open |
| `bin/irpec compare OLD_BUILD NEW_BUILD`                    | compares every value of `liberty/*.lib` and `driver/*.tcl` of two build folders word by word, prints the count that differ and the largest relative difference per file, and fails on a move over 0.01% or any other difference |
| `bin/irpec map ?-corners LIST?`                            | maps `tests/cases/adder4.v` with Yosys onto each written Liberty (default every one) in `build/map/CORNER` and fails on a warning, an error or a cell outside that Liberty |

`irpec characterise` writes one line per cell and corner to `build/jobs/characterise.jobs`, the cells
with more side states first, and runs that list with `xargs -P N` or, with `-runner parallel`, with
GNU parallel. CI runs the six corners without shipped tables through GNU parallel. Across several
machines GNU parallel takes the same list with `--sshloginfile`, which has not been run (it stands in
`signoff/pending`). Each session prints one line when it finishes, with its cell, corner, seconds,
`run` or `cached`, its repeated points, its step check and its ngspice processes.

A session that fails leaves its cell out of that corner's library, and the run fails with the
session's deck and log named, unless `signoff/pending` holds a row
`irpec:liberty:CELL/CORNER/present` with the measured error. Such a row also leaves out a cell whose
tables miss in sign-off, and a row `irpec:liberty:CORNER/present` leaves out the whole corner.

The written libraries are judged by the three sign-off configurations listed in the table below.
signoff judges every cell of a configuration at every corner of it, so the corners without shipped
tables have a configuration of their own. The parts that they share (kind and kit, cells, corners,
and the planted faults with the later benches and specification rows) are written once, in
`signoff/common-*.toml`, and taken in by signoff's `include`.

| configuration                | cells                   | corners           | judged beyond the libraries   | run by             |
|------------------------------|-------------------------|-------------------|-------------------------------|--------------------|
| `signoff/irpec.toml`         | every cell              | the three shipped | driver, ceff, far_end, ring, stage and path_spice benches, planted faults, Liberty sample | CI, `make signoff` |
| `signoff/irpec-corners.toml` | inv_1 and buf_8         | the six others    | driver, ceff and far_end benches | CI, `make signoff` |
| `signoff/irpec-release.toml` | every cell              | all nine          | driver, ceff, far_end, ring, stage and path_spice benches, planted faults, Liberty sample | `make release`     |

The included parts are listed in the table below.

| file                                    | contents                                               | included by                      |
|-----------------------------------------|--------------------------------------------------------|----------------------------------|
| `signoff/common-kit.toml`               | `kind` and `kit`                                       | all three                        |
| `signoff/common-cells.toml`             | `[library]` cells: every characterised cell            | `irpec`, `irpec-release`         |
| `signoff/common-corners-shipped.toml`   | typ_1p20V_25C, fast_1p32V_m40C, slow_1p08V_125C        | `irpec`, `irpec-release`         |
| `signoff/common-corners-unshipped.toml` | the six other corners of the architecture              | `irpec-corners`, `irpec-release` |
| `signoff/common-checks.toml`            | `[[fault]]` and `[[rebuilt]]` entries                  | `irpec`, `irpec-release`         |
| `signoff/common-bench-driver.toml`      | the driver `[[bench]]` and its four `[[spec]]` rows    | all three                        |
| `signoff/common-bench-ceff.toml`        | the ceff `[[bench]]` and its three `[[spec]]` rows     | all three                        |
| `signoff/common-bench-far_end.toml`     | the far_end `[[bench]]` and its two `[[spec]]` rows    | all three                        |
| `signoff/common-bench-rings.toml`       | the ring, stage and path_spice `[[bench]]` entries and a `[[spec]]` row each, on the rings, which need every cell | `irpec`, `irpec-release` |

## 4. Outputs

Every output goes under `build/`, which git ignores. The main files are listed in the table below.

| path                           | contents                                                                     |
|--------------------------------|------------------------------------------------------------------------------|
| `build/liberty/CORNER.lib`     | Liberty library `irpec_sg13g2_CORNER`                                        |
| `build/jobs/characterise.jobs` | job list, one line per cell and corner and one per corner for the line       |
| `build/run/CELL/CORNER/`       | working folder of one session (`session.sp`, `session.log`, `result.tcl`)    |
| `build/run/line/CORNER/`       | working folder of the line session                                           |
| `build/grid/`                  | job lists, point files and `report.txt` of `irpec grid`                      |
| `build/sample/`                | Liberty sample that `[[rebuilt]]` compares with `doc/samples`                |
| `build/doc/`                   | kit histograms of CI's sign-off run                                          |
| `build/driver/CORNER.tcl`      | driver models of a corner                                                    |
| `build/rings/`                 | SPEF of each ring, logs of the reading check, `RING/CORNER/stages.txt` and the closed ring's deck and log with `closed.txt` |
| `build/period/`                | `period.txt` and `period.csv` of `irpec period`, and the reference runs of the split |
| `build/path_spice/`            | `cells.sp`, `CORNER/models.sp` and the decks and logs of `irpec path_spice`  |
| `build/bench/`, `build/study/` | decks and logs of the benches and the studies, and the studies' tables        |
| `build/cache/KEY.meas`         | measurements of a finished session                                           |
| `build/cache/KEY.edge`         | normalised edges of a finished chain run of `irpec waveform`                 |
| `build/waveform/`              | gate edge of each corner, and the chain decks and logs of `irpec waveform`   |
| `build/signoff/CONFIGURATION/` | sign-off report and tool logs of `irpec`, `irpec-corners` or `irpec-release` |

## 5. Pending list

`signoff/pending` lists what is not met or not built yet, one row each, and CI prints it. Rows under
`irpec-plan:` keys are parts of the plan that are not built yet, each with its reason and the rules
that bind it when it is built. A row that leaves one of signoff's accuracy checks (arcs, reference,
spec or goals) open fails `bin/irpec pending`, and with it CI.

## 6. CI

CI characterises every cell at every corner while the measured projection for 2 cores stays under
25 minutes (the irpec architecture, section 3.5). On the refined index the six cells at nine corners
project at 57.5 minutes (`doc/characterisation.rst`, section 8), so CI characterises the sample
listed in the table below, and `make release` the full set.

| step             | CI (`bash .ci/run`)                                                        | release (`make release`)                        |
|------------------|----------------------------------------------------------------------------|-------------------------------------------------|
| characterisation | every cell at the three shipped corners, inv_1 and buf_8 at the six others | every cell at all nine corners                  |
| mapping          | `make map` at the three shipped corners                                    | `make map` at all nine corners                  |
| rings            | `make rings` at the three shipped corners                                  | `make rings` at all nine corners                |
| sign-off         | `signoff/irpec.toml` and `signoff/irpec-corners.toml`, each whole          | `signoff/irpec-release.toml` whole, `--release` |

`bash .ci/run` installs its packages, checks the tools, runs the unit tests, characterises afresh
(`make shipped`, `make sample`, and `make corners` under GNU parallel), maps the adder onto the three
libraries of every cell (the six others hold inv_1 and buf_8, which cannot build it), writes the
driver models of every written corner (`make driver`), writes the rings' SPEF, reads it in `sta` and
times the rings with irpec's models at the three shipped corners (`make rings`), and runs
`signoff run` whole on each CI configuration, teed into `build/signoff-irpec.txt` and
`build/signoff-irpec-corners.txt`. It fails unless each ends with a last line of `SIGNOFF PASS`, or
of `SIGNOFF OPEN` where every failure stands in `signoff/pending`. It then writes the kit histograms
of the `irpec` run into `build/doc` and prints that list. `irpec grid` is not part of CI, and
`lib/irpec/grids.tcl` is committed with the run that wrote it named in `doc/characterisation.rst`,
section 4.
