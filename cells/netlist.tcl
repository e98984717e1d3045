#!/usr/bin/env tclsh
# Leaf netlists from the xschem schematics
#
# Usage: tclsh cells/netlist.tcl OUTDIR CELL ...
# Each CELL is cells/CELL.sch.  xschem writes the subcircuit; this script then
# gives every net inside it (not a port, not ground) its wire load {cwire} to vss,
# which is how the specification's 0.15 fF a local net is carried.  Nets that are
# ports get theirs at the level that owns them.

proc fail {msg} {
    puts stderr "netlist: $msg"
    exit 1
}

proc node_count {name} {
    switch -- [string toupper [string index $name 0]] {
        N { return 4 }
        R - C - L { return 2 }
        default { fail "element $name: leaves hold only N, R, C and L elements" }
    }
}

proc netlist_cell {cells outdir cell} {
    set sch [file join $cells $cell.sch]
    if {![file exists $sch]} { fail "no schematic $sch" }
    set raw [file join $outdir $cell.xschem.spice]
    file delete -force $raw
    set rc [file join $cells xschemrc]

    # run xschem in batch; an empty HOME needs its folder
    file mkdir [file join $::env(HOME) .xschem]
    if {[catch {exec xschem -n -s -q -x --rcfile $rc --tcl {set undo_type memory} \
                    -o $outdir -N $cell.xschem.spice $sch 2>@1} out]} {
        fail "xschem on $sch: $out"
    }
    if {![file exists $raw]} { fail "xschem wrote no netlist for $cell" }

    set f [open $raw]
    set lines [split [read $f] "\n"]
    close $f

    # join continuation lines
    set joined {}
    foreach line $lines {
        if {[string match "+*" $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set ports {}
    set body {}
    set nets {}
    set inside 0
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[lindex $words 1] ne $cell} { fail "$sch names its subcircuit [lindex $words 1]" }
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {$first eq ".ends"} { set inside 0; continue }
        if {!$inside || [string match {[*]*} $first] || $first eq ".end"} continue
        lappend body $line
        set count [node_count [lindex $words 0]]
        if {[llength $words] < $count + 1} { fail "short element line in $cell: $line" }
        foreach net [lrange $words 1 $count] {
            if {$net ni $ports && $net ne "0" && $net ni $nets} { lappend nets $net }
        }
    }
    if {![llength $ports]} { fail "$cell has no ports" }
    if {"vss" ni $ports || "vdd" ni $ports} { fail "$cell lacks a vdd or vss port" }

    set out [open [file join $outdir $cell.spice] w]
    puts $out "* $cell: written by cells/netlist.tcl from cells/$cell.sch"
    puts $out ".subckt $cell [join $ports]"
    foreach line $body { puts $out $line }

    # wire load on each local net
    set index 0
    foreach net [lsort $nets] {
        puts $out "Cwire[incr index] $net vss {cwire}"
    }
    puts $out ".ends $cell"
    close $out
    file delete $raw
    puts "netlist: $cell ([llength $body] elements, [llength $nets] local nets)"
}

if {$argc < 2} { fail "usage: tclsh cells/netlist.tcl OUTDIR CELL ..." }
set here [file dirname [file normalize [info script]]]
set ::env(SIESLICE_CELLS) $here
set outdir [file normalize [lindex $argv 0]]
file mkdir $outdir
foreach cell [lrange $argv 1 end] {
    netlist_cell $here $outdir $cell
}
