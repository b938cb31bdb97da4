# ------------------------------------------------------------------------------
# edge.tcl    test edge in place of every corner's gate edge
# ------------------------------------------------------------------------------
proc use_test_edge {} {
    set edge [irpec::waveform::read [file join $::root tests cases gate_edge.tcl]]
    foreach corner [irpec::kit::corner_names] {
        dict set irpec::waveform::loaded [irpec::waveform::path $corner] [dict replace $edge corner $corner]
    }
    return $edge
}

# A session as irpec session runs it, less the check of the grid's waveform
# hash, which the test edge never matches
proc edge_session {cell_name corner_name} {
    set corner [irpec::kit::corner $corner_name]
    irpec::characterise::simulate [irpec::cells::cell $cell_name] $corner \
        [irpec::characterise::grid [dict get $corner attributes] $cell_name] \
        [irpec::characterise::folder $cell_name $corner_name]
}
