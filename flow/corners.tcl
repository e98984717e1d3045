# sieslice_logic: worst slack a corner, routed

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set report $::env(REPORTS_DIR)/6_corners.rpt
file delete -force $report

proc note {text} {
    set out [open $::report a]
    puts $out $text
    close $out
}

# worst slack at each corner over every path group (ps)
proc worst {corner kind} {
    set worst ""
    foreach path [find_timing_paths -path_delay $kind -corner $corner -group_path_count 1 -sort_by_slack] {
        set slack [get_property $path slack]
        if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    return $worst
}

foreach corner {slow fast} {
    note "corner $corner"
    note "worst slack max [format %.2f [worst $corner max]]"
    note "worst slack min [format %.2f [worst $corner min]]"
}
