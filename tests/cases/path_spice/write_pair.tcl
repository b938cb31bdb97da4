# ------------------------------------------------------------------------------
# write_pair.tcl    path decks of two inverters for the driver waveform tests
# ------------------------------------------------------------------------------
# Settings from the environment, the slew in the library's unit
foreach name {IRPEC_LIBERTY IRPEC_NETLIST IRPEC_SLEW IRPEC_SUBCKTS IRPEC_MODELS IRPEC_PATH_SPICE} {
    if {![info exists ::env($name)]} {
        puts "Error: write_pair: $name is not set"
        exit 1
    }
}

read_liberty $::env(IRPEC_LIBERTY)
read_verilog $::env(IRPEC_NETLIST)
link_design top
set_input_transition $::env(IRPEC_SLEW) [get_ports in]

# Decks of both launches
foreach edge {rise fall} {
    write_path_spice -path_args [list -unconstrained -path_delay max -${edge}_from in -to out] \
        -spice_file [file join $::env(IRPEC_PATH_SPICE) path_$edge] -lib_subckt_file $::env(IRPEC_SUBCKTS) \
        -model_file $::env(IRPEC_MODELS) -power VDD -ground VSS -simulator ngspice
}
exit 0
