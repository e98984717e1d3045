#!/usr/bin/env tclsh
# sieslice benches
#
# Usage: tclsh benches/sieslice.tcl BENCH [--corner NAME] [key=value ...]
#        tclsh benches/sieslice.tcl deck benches/NAME.sp [--corner NAME] [key=value ...]
# Under signoff the corner arrives as SIGNOFF_* variables, with the header and
# the leaf netlists.  Outside it (make lane) the corner is read from the limits
# file and the leaves from build/netlist.

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[file exists $root/.venv/bin/python] ? "$root/.venv/bin/python" : "python3"}]
# `python -m model` from any working folder
if {[info exists env(PYTHONPATH)] && $env(PYTHONPATH) ne ""} {
    set env(PYTHONPATH) $root:$env(PYTHONPATH)
} else {
    set env(PYTHONPATH) $root
}

proc fail {msg} {
    puts stderr "sieslice: $msg"
    exit 1
}

proc progress {msg} {
    puts stderr "\[[clock format [clock seconds] -format %H:%M:%S]\] $msg"
}

# ---------------------------------------------------------------- set-up

set plain_overrides 0
set nice 0

proc setup {argv} {
    global root python env
    set bench [lindex $argv 0]
    set corner tt
    set overrides {}
    set tag {}
    set rest [lrange $argv 1 end]
    for {set k 0} {$k < [llength $rest]} {incr k} {
        set word [lindex $rest $k]
        if {$word eq "--corner"} {
            set corner [lindex $rest [incr k]]
        } elseif {[regexp {^sampler_wire=(.*)$} $word -> value]} {
            # The sampler's own wire loads, in a run folder of their own.  The
            # deck sets it after lane/rx_sampler.sp, whose default would win
            # over the header's.
            if {![string is double -strict $value] || $value <= 0} { fail "sampler_wire=$value is not a multiplier" }
            set ::sampler_wire $value
            append tag _sampler_wire$value
            if {$::plain_overrides} { lappend overrides $word }
        } elseif {$::plain_overrides && [string match *=* $word]} {
            # a hand deck takes every key=value as a .param
            lappend overrides $word
        } elseif {[regexp {^vref=(.*)$} $word -> value]} {
            # a fixed reference in volts instead of 0.75 vdd, in a run folder of its own
            if {![string is double -strict $value] || $value <= 0} { fail "vref=$value is not a voltage" }
            set ::vref $value
            append tag _vref$value
        } elseif {[string match mm_sigma=* $word]} {
            # the lane decks set mismatch after the header: set it here
            set ::mm_sigma [string range $word 9 end]
            append tag _mm$::mm_sigma
        } elseif {[regexp {^(code|dtap|etap)=(\d+)$} $word -> key value]} {
            # a lane control level for the phases bench
            dict set ::lane_options $key $value
            append tag _$key$value
        } elseif {[string match *=* $word]} {
            # a corner override names its own run folder, so crossings run side by side
            lappend overrides $word
            append tag _[string map {= {}} $word]
        } else {
            fail "unknown argument $word"
        }
    }

    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        if {[info exists env(SIESLICE_BEHAV)] && $env(SIESLICE_BEHAV) ne ""} {
            fail "SIESLICE_BEHAV is for bring-up; signoff runs the transistor lane"
        }
        set dir $env(SIGNOFF_DIR)
        set header $env(SIGNOFF_HEADER)
        set netlist $env(SIGNOFF_NETLIST)
    } else {
        set dir [file join $root build bench $bench $corner$tag]
        file delete -force $dir
        file mkdir $dir
        set header [file join $dir header.spice]
        if {[catch {exec $python [file join $root benches corner.py] $corner $header {*}$overrides} out]} {
            fail "corner set-up: $out"
        }
        foreach line [split $out "\n"] {
            if {[regexp {^(SIGNOFF_\w+)=(.*)$} $line -> key value]} { set env($key) $value }
            if {[regexp {^SIESLICE_VDD_TX=(.*)$} $line -> value]} { set vdd_tx $value }
        }
        set netlist [file join $dir cells.spice]
        set f [open $netlist w]
        foreach cell [lsort [glob -nocomplain [file join $root build netlist *.spice]]] {
            set g [open $cell]
            puts $f [read $g]
            close $g
        }
        close $f
    }
    foreach key {VDD TEMP RFAC CFAC CWIRE GBPS CORNER} {
        if {![info exists env(SIGNOFF_$key)] || $env(SIGNOFF_$key) eq ""} {
            fail "SIGNOFF_$key is not set"
        }
    }
    foreach path [list $header $netlist] {
        if {![file readable $path]} { fail "cannot read $path" }
    }
    set ::bench $bench
    set ::overrides $overrides
    set ::dir $dir
    set ::header $header
    set ::netlist $netlist
    set ::vdd $env(SIGNOFF_VDD)
    # the transmit die's supply: the receiver's unless a crossing splits them
    set ::vdd_tx $::vdd
    set ::tx_rail vdd
    if {[info exists vdd_tx]} {
        set ::vdd_tx $vdd_tx
        set ::tx_rail vdd_tx
    }
    set ::gbps $env(SIGNOFF_GBPS)
    set ::ui [expr {1e-9 / $::gbps}]
    set ::behav {}
    if {[info exists env(SIESLICE_BEHAV)]} { set ::behav $env(SIESLICE_BEHAV) }

    # one run folder a worker; workers from SIESLICE_WORKERS, default 4
    set ::workers 4
    if {[info exists env(SIESLICE_WORKERS)]} { set ::workers $env(SIESLICE_WORKERS) }

    # Every bench but the lane runs its ngspice at nice 10.  In a whole
    # signoff run eight benches share the cores, and the whole lane, the
    # longest chain, then gets them first.
    set ::nice [expr {$::bench eq "lane" ? 0 : 10}]
}

# ---------------------------------------------------------------- ngspice runs

# Write a run folder with its .spiceinit and deck; returns the deck path.
proc new_run {name deck} {
    set run [file join $::dir $name]
    file mkdir $run
    set f [open [file join $run .spiceinit] w]
    puts $f "osdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
    puts $f "set num_threads=1"
    close $f
    set f [open [file join $run deck.sp] w]
    puts -nonewline $f $deck
    close $f
    return $run
}

# The pipeline that runs ngspice with these arguments in a run folder, at
# the bench's nice level; the shell's times (children's user and system) go
# to times.txt
proc ngspice_pipeline {run arguments} {
    return "|sh -c {cd '$run' && { nice -n $::nice ngspice $arguments; status=\$?; times > times.txt; exit \$status; }} 2>@1"
}

proc run_done {run chan} {
    if {[gets $chan line] >= 0} return
    if {[eof $chan]} {
        fconfigure $chan -blocking 1
        set ::status($run) [expr {[catch {close $chan}] ? "exit" : "ok"}]
        incr ::running -1
    }
}

# Run the folders' decks, at most $::workers at a time, and check each log.
proc run_all {runs} {
    set queue $runs
    set waiting $runs
    set ::running 0
    foreach run $runs { unset -nocomplain ::status($run) }
    while {[llength $queue] || $::running > 0} {
        while {[llength $queue] && $::running < $::workers} {
            set run [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set chan [open [ngspice_pipeline $run "-b deck.sp -o run.log"] r]
            fconfigure $chan -blocking 0
            fileevent $chan readable [list run_done $run $chan]
            incr ::running
        }
        vwait ::running
        foreach run $waiting {
            if {![info exists ::status($run)]} continue
            set waiting [lsearch -all -inline -exact -not $waiting $run]
            if {[repeat_finer $run]} {
                unset ::status($run)
                lappend queue $run
                lappend waiting $run
            }
        }
    }
    foreach run $runs { check_log $run }
}

# Runs repeated at a finer maximum step, for the bench's output
set repeated {}

# At a 2 ps maximum step ngspice can stop on "Timestep too small" where a
# finer step runs through (every offset and pad deck at ff, at 0.4 to
# 0.6 ns).  Such a run is repeated with every tran line at 1.5 ps, then at
# 1 ps, each earlier log kept as run_<step>.log; a run at 1 ps or below is
# never repeated.
proc repeat_finer {run} {
    set path [file join $run run.log]
    if {![file readable $path]} { return 0 }
    set f [open $path]
    set log [read $f]
    close $f
    set log [last_point_abort $run $log]
    unset -nocomplain ::last_point($run)
    if {![regexp {Timestep too small} $log]} { return 0 }
    set deck [file join $run deck.sp]
    set f [open $deck]
    set text [read $f]
    close $f
    set largest 0.0
    foreach line [split $text "\n"] {
        if {[regexp {^tran\s+\S+\s+\S+\s+\S+\s+(\S+)} $line -> most]} {
            set largest [expr {max($largest, [spice_seconds $most])}]
        }
    }
    if {$largest <= 1.001e-12} { return 0 }
    set finer [expr {$largest > 1.501e-12 ? 1.5e-12 : 1e-12}]
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp {^(tran\s+)(\S+)(\s+\S+\s+\S+\s+)(\S+)(.*)$} $line -> head step mid most tail]} {
            set step [expr {min([spice_seconds $step], $finer)}]
            set line "$head$step$mid$finer$tail"
        }
        lappend lines $line
    }
    file rename -force $path [file join $run run_[format %g [expr {$largest * 1e12}]]ps.log]
    set f [open $deck w]
    puts -nonewline $f [join $lines "\n"]
    close $f
    lappend ::repeated $run
    progress "[file tail $run]: stopped on a small time step at [format %g [expr {$largest * 1e12}]] ps;\
        repeated at [format %g [expr {$finer * 1e12}]] ps"
    return 1
}

# A SPICE time with an optional scale letter, in seconds
proc spice_seconds {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)([fpnum]?)s?$} $text -> value scale]} { fail "not a time: $text" }
    set factor [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} [string tolower $scale]]
    return [expr {$value * $factor}]
}

# ngspice 45 can land one rounding step (about 1e-24 s) short of tstop and
# then abort on a step below its minimum, with every point up to tstop already
# computed ("Timestep too small; time = tstop").  Such a log loses that abort
# and the batch-mode complaint that follows it (ngspice then exits 1), and says
# so on stderr; an abort anywhere else stays in the log.
proc last_point_abort {run log} {
    set pattern {doAnalyses: TRAN:\s+Timestep too small; time = ([-0-9.eE+]+), timestep = ([-0-9.eE+]+)[^\n]*\n}
    if {![regexp $pattern $log hit at step]} { return $log }
    set deck [file join $run deck.sp]
    if {![file readable $deck]} { return $log }
    set f [open $deck]
    set text [read $f]
    close $f
    if {![regexp -line {^tran\s+\S+\s+(\S+)} $text -> tstop]} { return $log }
    if {![string is double -strict $tstop] || $tstop <= 0} { return $log }
    if {abs($at - $tstop) > 1e-6 * $tstop || $step > 1e-21} { return $log }
    set tail {tran simulation\(s\) aborted\n}
    set empty {Error: incomplete or empty netlist\n\s*or no "\.plot", "\.print", or "\.fourier" lines in batch mode;\nno simulations run!\n?}
    if {![regsub -- "$pattern\\s*$tail" $log "" log]} { return $log }
    regsub -- $empty $log "" log
    # ngspice exits 1 after it ("no simulations run")
    set ::last_point($run) 1
    puts stderr "sieslice: [file tail $run]: ngspice stopped one rounding step ($step s) short of tstop $tstop s; every point before it was computed"
    return $log
}

# A run counts only when ngspice reached the deck's last line.
proc check_log {run} {
    set path [file join $run run.log]
    if {![file exists $path]} { fail "$run: no ngspice log" }
    set f [open $path]
    set log [read $f]
    close $f
    unset -nocomplain ::last_point($run)
    set log [last_point_abort $run $log]
    foreach pattern {{[Ee]rror} {aborted} {[Tt]imestep too small} {singular matrix}} {
        if {[regexp -line "^.*$pattern.*$" $log hit]} {
            fail "$run: ngspice: [string trim $hit]"
        }
    }
    if {![regexp {sieslice run complete} $log]} {
        fail "$run: the run did not reach its end (see run.log)"
    }
    if {$::status($run) ne "ok" && ![info exists ::last_point($run)]} {
        fail "$run: ngspice exited with an error"
    }
}

# CPU seconds (user and system) of a finished run's ngspice
proc run_cpu {run} {
    set path [file join $run times.txt]
    if {![file readable $path]} { fail "$run: no times.txt" }
    set f [open $path]
    set lines [split [string trim [read $f]] "\n"]
    close $f
    set total 0.0
    foreach word [lindex $lines end] {
        if {![regexp {^(\d+)m([0-9.]+)s$} $word -> minutes seconds]} { fail "$run: times.txt: $word" }
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return $total
}

# CPU seconds of this process and of every child it has waited for (user
# and system), from a /proc/PID/stat line and the clock's ticks a second.
# The name field may hold spaces and parentheses: the fields count from the
# last ")".
proc stat_cpu {line ticks} {
    set close [string last ")" $line]
    if {$close < 0} { fail "process stat: no name field in '$line'" }
    set fields [string trim [string range $line [expr {$close + 1}] end]]
    if {[llength $fields] < 15} { fail "process stat: [llength $fields] fields after the name, fewer than 15" }
    if {![string is integer -strict $ticks] || $ticks <= 0} { fail "process stat: $ticks clock ticks a second" }
    set total 0
    # utime, stime, cutime, cstime: fields 14 to 17 of the line
    foreach value [lrange $fields 11 14] {
        if {![string is wideinteger -strict $value] || $value < 0} { fail "process stat: CPU field '$value'" }
        incr total $value
    }
    return [expr {double($total) / $ticks}]
}

proc bench_cpu {} {
    set f [open /proc/[pid]/stat]
    set line [read $f]
    close $f
    return [stat_cpu $line [string trim [exec getconf CLK_TCK]]]
}

# 'name = value' lines of a text, as a dict
proc figures {text} {
    set result {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)} $line -> key value]} {
            dict set result $key $value
        }
    }
    return $result
}

# 'name = value' lines of a run's log
proc measures {run} {
    set f [open [file join $run run.log]]
    set text [read $f]
    close $f
    return [figures $text]
}

# Energy per bit from each part's supply charge over span seconds, as
# 'name = value' lines in pJ.  ngspice's source current flows into the
# positive terminal, so a supply that delivers integrates to a negative charge.
# rails gives a part's own supply where it is not vdd (a split-rail crossing).
proc energy_figures {charges vdd span gbps {rails {}}} {
    set lines {}
    set total 0.0
    dict for {part charge} $charges {
        set volts [expr {[dict exists $rails $part] ? [dict get $rails $part] : $vdd}]
        set energy [expr {-$charge * $volts / $span / ($gbps * 1e9) * 1e12}]
        set total [expr {$total + $energy}]
        lappend lines "energy_${part}_pj_bit = [format %.4f $energy]"
    }
    lappend lines "energy_pj_bit = [format %.4f $total]"
    return [join $lines "\n"]
}

proc python {args} {
    if {[catch {exec $::python {*}$args 2>@stderr} out]} {
        fail "[lindex $args 0]: $out"
    }
    return $out
}

# ---------------------------------------------------------------- deck pieces

proc includes {} {
    set text ".include $::header\n.include $::netlist\n"
    # a 1 T shunt on every node: the fast corner's operating point is singular without it
    append text ".option rshunt=1e12\n"
    foreach level {pkg rx_sampler rx_retime clock_path tx_path rx_slice} {
        if {$level in $::behav} {
            append text ".include $::root/lane/behav/$level.sp\n"
        } else {
            append text ".include $::root/lane/$level.sp\n"
        }
    }
    return $text
}

source [file join $root benches lane.tcl]
source [file join $root benches pad.tcl]
source [file join $root benches blocks.tcl]
source [file join $root benches deck.tcl]
source [file join $root benches seeds.tcl]
source [file join $root benches pi.tcl]
source [file join $root benches offset.tcl]

# One block bench deck at a corner
proc main_deck {argv} {
    global env vdd gbps dir
    if {[llength $argv] < 2} { fail "usage: sieslice.tcl deck benches/NAME.sp \[--corner C\] \[key=value ...\]" }
    set deck [file normalize [lindex $argv 1]]
    if {![file readable $deck]} { fail "cannot read deck $deck" }
    set ::plain_overrides 1
    setup [list [file rootname [file tail $deck]] {*}[lrange $argv 2 end]]
    progress "deck [file tail $deck] at $env(SIGNOFF_CORNER), vdd $vdd, gbps $gbps, in $dir"
    bench_deck $deck
}

proc main {argv} {
    global bench env vdd gbps dir
    setup $argv
    if {[info exists ::sampler_wire] && $bench ne "offset"} {
        fail "sampler_wire reaches the offset bench and the hand decks only"
    }
    # the offset bench builds its line about 0.75 vdd (the summer's decks
    # keep theirs too, input and reference alike)
    if {[info exists ::vref] && $bench ni {lane blocks pi phases}} {
        fail "vref reaches the lane, blocks, pi and phases benches only"
    }
    progress "bench $bench at $env(SIGNOFF_CORNER), vdd $vdd, gbps $gbps, in $dir"
    switch -- $bench {
        lane { bench_lane }
        pad { bench_pad }
        phases { bench_phases }
        blocks { bench_blocks }
        pi { bench_pi }
        seeds { bench_seeds }
        offset { bench_offset }
        characterise { puts [characterise all] }
        default { fail "no bench $bench" }
    }
    puts "runs_repeated_finer = [llength $::repeated]"
    # every run, Python step and build this bench waited for
    puts "cpu_s = [format %.1f [bench_cpu]]"
}

# the tests source this file for its procs alone
if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "deck"} {
        main_deck $argv
    } else {
        main $argv
    }
}
