# sta

Tcl scripts that run inside OpenSTA (`sta`). `read_spef.tcl` reads one SPEF file of a ring with the
corner's Liberty and the opened ring's Verilog and reports its parasitic annotation, for the reading
check of `irpec spef check`. `time_ring.tcl` times an opened ring on one SPEF form with the port slew
loop of `lib/irpec/stages.tcl`, logs `report_dcalc` of every stage and writes the table that
`irpec::sta::time` reads, and with `IRPEC_SDF_READ` set it reads an SDF back for `irpec::sta::sdf`.
With `IRPEC_PATH_SPICE` set to a folder it also writes the `write_path_spice` decks of both
launches there, with the subcircuit file `IRPEC_SUBCKTS` and the model file `IRPEC_MODELS`, for
`irpec::path_spice::ring`.
