#!/usr/bin/env tclsh
# Crossed corners
#
# Usage: tclsh benches/crossed.tcl [CASE ...]
#        tclsh benches/crossed.tcl --list
# Named cases run in the order given.
# Runs each case's bench once through benches/sieslice.tcl, outside signoff,
# and keeps what it printed in build/crossed/CASE.  A case that fails is kept
# too.  benches/crossed.py writes doc/crossed.md from these folders.

set root [file dirname [file dirname [file normalize [info script]]]]

# name, bench, base corner, overrides, what the crossing is
set cases {
    blocks_ss_cold   blocks ss {temp=0}                  "slow transistors at 0 C"
    pad_ss_cold      pad    ss {temp=0}                  "slow transistors at 0 C"
    blocks_ff_hot    blocks ff {temp=100 vdd=0.665}      "fast transistors at 100 C and 0.665 V"
    pad_ff_hot       pad    ff {temp=100 vdd=0.665}      "fast transistors at 100 C and 0.665 V"
    blocks_ff_rc_high blocks ff {rfac=1.15 cfac=1.15}    "fast transistors, resistors and capacitors +15 %"
    pad_ff_rc_high   pad    ff {rfac=1.15 cfac=1.15}     "fast transistors, resistors and capacitors +15 %"
    blocks_ss_rc_low blocks ss {rfac=0.85 cfac=0.85}     "slow transistors, resistors and capacitors -15 %"
    pad_ss_rc_low    pad    ss {rfac=0.85 cfac=0.85}     "slow transistors, resistors and capacitors -15 %"
    lane_ss_tx_high  lane   ss {vdd_tx=0.735}            "slow corner, driver and aggressor at 0.735 V, receiver at 0.665 V"
    lane_ss_tx_low   lane   ss {vdd=0.735 vdd_tx=0.665}  "slow corner, driver and aggressor at 0.665 V, receiver at 0.735 V"
    pi_ss_cold       pi     ss {temp=0}                  "slow transistors at 0 C"
    pi_ff_hot        pi     ff {temp=100 vdd=0.665}      "fast transistors at 100 C and 0.665 V"
    pi_ff_rc_high    pi     ff {rfac=1.15 cfac=1.15}     "fast transistors, resistors and capacitors +15 %"
    pi_ss_rc_low     pi     ss {rfac=0.85 cfac=0.85}     "slow transistors, resistors and capacitors -15 %"
    offset_ss_cold   offset ss {temp=0}                  "slow transistors at 0 C"
    offset_ff_hot    offset ff {temp=100 vdd=0.665}      "fast transistors at 100 C and 0.665 V"
    offset_ff_rc_high offset ff {rfac=1.15 cfac=1.15}    "fast transistors, resistors and capacitors +15 %"
    offset_ss_rc_low offset ss {rfac=0.85 cfac=0.85}     "slow transistors, resistors and capacitors -15 %"
    blocks_tt        blocks tt {}                        "typical corner itself, the centre of the lock code's drift"
    blocks_tt_cold   blocks tt {temp=0}                  "typical transistors at 0 C, for the lock code's drift"
    blocks_tt_hot    blocks tt {temp=100}                "typical transistors at 100 C, for the lock code's drift"
    blocks_tt_vdd_low blocks tt {vdd=0.665}              "typical transistors at 0.665 V, for the lock code's drift"
    blocks_tt_vdd_high blocks tt {vdd=0.735}             "typical transistors at 0.735 V, for the lock code's drift"
    lane_ss_vref     lane   ss {vref=0.525}              "slow corner with the reference held at 0.525 V instead of 0.75 vdd"
    lane_ff_vref     lane   ff {vref=0.525}              "fast corner with the reference held at 0.525 V instead of 0.75 vdd"
}

proc progress {msg} {
    puts stderr "\[[clock format [clock seconds] -format %H:%M:%S]\] crossed: $msg"
}

proc commit {} {
    global root
    if {[catch {exec git -C $root rev-parse --short=12 HEAD} head]} { return unknown }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} dirty]} { set dirty ? }
    return [expr {$dirty eq "" ? $head : "$head+changes"}]
}

proc now {} { clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S UTC} -gmt 1 }

# One case: the bench's figures, its progress lines, and what ran
proc run_case {name bench corner overrides about} {
    global root
    set dir [file join $root build crossed $name]
    # a failed attempt is kept beside the new one, for the page
    if {[file exists [file join $dir case.txt]]} {
        set f [open [file join $dir case.txt]]
        set old [read $f]
        close $f
        if {[regexp -line {^status = failed$} $old]} {
            set n 1
            while {[file exists $dir.failed$n]} { incr n }
            file rename $dir $dir.failed$n
        }
    }
    file delete -force $dir
    file mkdir $dir
    set command [list tclsh [file join $root benches sieslice.tcl] $bench --corner $corner {*}$overrides]
    set meta [dict create case $name bench $bench corner $corner overrides $overrides about $about \
                  commit [commit] started [now] workers $::env(SIESLICE_WORKERS)]
    progress "$name: $bench at $corner $overrides"
    set start [clock seconds]
    set status [catch {exec {*}$command > [file join $dir figures.txt] 2> [file join $dir progress.txt]}]
    dict set meta finished [now]
    dict set meta wall_s [expr {[clock seconds] - $start}]
    dict set meta status [expr {$status ? "failed" : "ok"}]
    # the bench's own run folder, from its first progress line
    set f [open [file join $dir progress.txt]]
    set text [read $f]
    close $f
    if {[regexp {, in (\S+)} $text -> folder]} {
        dict set meta folder [string map [list $root/ {}] $folder]
        # the model's characterisation, for the page's code-to-time step
        set char [file join $folder char.json]
        if {[file exists $char]} { file copy -force $char [file join $dir char.json] }
    }
    set f [open [file join $dir case.txt] w]
    dict for {key value} $meta { puts $f "$key = $value" }
    close $f
    progress "$name: [dict get $meta status] after [dict get $meta wall_s] s"
    return $status
}

# the case table for benches/crossed.py, tab-separated
if {[lindex $argv 0] eq "--list"} {
    foreach {name bench corner overrides about} $cases {
        puts [join [list $name $bench $corner $overrides $about] \t]
    }
    exit 0
}

if {![info exists env(SIESLICE_WORKERS)]} { set env(SIESLICE_WORKERS) 2 }
set wanted $argv
set known {}
foreach {name bench corner overrides about} $cases { lappend known $name }
foreach name $wanted {
    if {$name ni $known} { puts stderr "crossed: no case $name"; exit 1 }
}
# the named cases in the order given, else every case in the table's order
set table {}
foreach {name bench corner overrides about} $cases { dict set table $name [list $bench $corner $overrides $about] }
if {![llength $wanted]} { set wanted [dict keys $table] }
set failed 0
foreach name $wanted {
    lassign [dict get $table $name] bench corner overrides about
    if {[run_case $name $bench $corner $overrides $about]} { incr failed }
}
# a case that fails is a result, recorded; the target still reports it
if {$failed} {
    progress "$failed case(s) failed"
    exit 1
}
