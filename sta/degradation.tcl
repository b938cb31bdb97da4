# ------------------------------------------------------------------------------
# degradation.tcl    far-end slew of one wire under each delay calculator
# ------------------------------------------------------------------------------
# Settings from the environment, in the library's units
foreach name {IRPEC_LIBERTY IRPEC_NETLIST IRPEC_PI IRPEC_ELMORE IRPEC_SLEW} {
    if {![info exists ::env($name)]} {
        puts "degradation: $name is not set"
        exit 1
    }
}

read_liberty $::env(IRPEC_LIBERTY)
read_verilog $::env(IRPEC_NETLIST)
link_design top
set_input_transition $::env(IRPEC_SLEW) [get_ports in]

# set_pi_model and set_elmore set both edges.
sta::set_pi_model u1/Y {*}$::env(IRPEC_PI)
sta::set_elmore u1/Y u2/A $::env(IRPEC_ELMORE)

# Slews at the driver and the load, rising and then falling
foreach calculator [sta::delay_calc_names] {
    set_delay_calculator $calculator
    set slews {}
    foreach edge {rise fall} {
        foreach pin {u1/Y u2/A} {
            lappend slews [get_property [get_pins $pin] slew_max_$edge]
        }
    }
    puts "slew $calculator $slews"
}
exit 0
