# irpec

irpec characterises IHP SG13G2 standard cells in ngspice and writes one Liberty library per corner.
Later stages build driver models, reduce RC nets to pi models, compute effective capacitance, write
SPEF and compare OpenSTA's ring-oscillator timing with ngspice. Every number in a model comes from
the project's own ngspice runs.

## 1. Fresh machine

Two commands are needed on a fresh machine, from the repository's root, with `PDK_ROOT` set.
A third one runs the corners that CI characterises.

| command        | action                                                                                    |
|----------------|-------------------------------------------------------------------------------------------|
| `make`         | characterises at the typical corner (typ_1p20V_25C) and writes `build/liberty/CORNER.lib` |
| `make test`    | runs the unit tests that `.ci/run` runs (`tclsh tests/all.tcl`)                           |
| `make shipped` | characterises at the three corners for which the kit ships Liberty                        |

## 2. Tools

The project needs the tools listed in the table below, each used as it is installed.

| tool            | version        | use                                       |
|-----------------|----------------|-------------------------------------------|
| ngspice         | 45             | simulator                                 |
| OpenSTA (`sta`) | 3.1.0          | static timing                             |
| Yosys           | as installed   | mapping to the written Liberty            |
| tclsh           | 8.6, tcltest   | irpec and its unit tests                  |
| GNU coreutils   | `sha256sum`    | deck cache keys                           |
| GNU findutils   | `xargs`        | running the job list                      |
| IHP SG13G2 kit  | via `PDK_ROOT` | netlists, MOS models, Liberty header, LEF |
| `signoff`       | as installed   | sign-off of the built libraries           |

Only a last line of `SIGNOFF PASS` from `signoff` is signed off.

## 3. Commands

The `irpec` command has the subcommands listed in the table below.

| command                                                    | action                                                   |
|------------------------------------------------------------|----------------------------------------------------------|
| `bin/irpec characterise -cells LIST -corners LIST -jobs N` | characterises the cells at the corners with N workers (default `nproc`) and writes one Liberty file per corner |
| `bin/irpec session CELL CORNER`                            | runs the ngspice session of one cell at one corner       |
| `bin/irpec pending ?FILE?`                                 | prints the pending list and fails on a row that leaves an accuracy check open |

`irpec characterise` writes one line per cell and corner to `build/jobs/characterise.jobs` and runs
that list with `xargs -P N`. The same list can also be run by GNU parallel with `--sshloginfile`
across several machines. GNU parallel is not installed by the project, and that use has not been run
yet (it stands in `signoff/pending`).

## 4. Outputs

Every output goes under `build/`, which git ignores. The main files are listed in the table below.

| path                             | contents                                       |
|----------------------------------|------------------------------------------------|
| `build/liberty/CORNER.lib`       | Liberty library `irpec_sg13g2_CORNER`          |
| `build/jobs/characterise.jobs`   | job list, one line per cell and corner         |
| `build/run/CELL/CORNER/`         | working folder of one session                  |
| `build/cache/KEY.meas`           | measurements of a finished session             |
| `build/signoff/irpec/`           | sign-off report and tool logs                  |

## 5. Pending list

`signoff/pending` lists what is not met or not built yet, one row each, and CI prints it. Rows under
`irpec-plan:` keys are parts of the plan that are not built yet, each with its reason and the rules
that bind it when it is built. A row that leaves one of signoff's accuracy checks (arcs, reference,
spec or goals) open fails `bin/irpec pending`, and with it CI.

## 6. CI

CI runs `bash .ci/run`. It installs its packages, checks the tools, runs the unit tests,
characterises afresh, prints `signoff/pending` and runs `signoff run signoff/irpec.toml` whole.
