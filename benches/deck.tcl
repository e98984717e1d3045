# Hand-deck bench: one block deck at one corner

# A block deck under benches/ carries its title, its circuit and its .control
# section, and nothing of the corner.  The runner puts the corner header and the
# leaf netlists ahead of it, gives its lane/ levels by absolute path, and adds the
# command line's key=value as .param lines after the circuit, where they win over
# the deck's own defaults (ngspice keeps the last definition of a parameter).

# Parameters the corner header sets: a deck must not set them again.
set corner_keys {vdd rfac cfac cwire gbps}

# The assembled deck text; fails on anything the corner header owns.
proc deck_text {source header netlist root overrides} {
    set f [open $source]
    set lines [split [string trimright [read $f] "\n"] "\n"]
    close $f
    set name [file tail $source]
    set title [lindex $lines 0]
    if {![string match {\**} $title]} { fail "$name: the first line must be its title" }

    # the control section ends on the marker check_log looks for
    set control [lsearch -regexp $lines {^\s*\.control\s*$}]
    set endc [lsearch -regexp $lines {^\s*\.endc\s*$}]
    if {$control < 0 || $endc < $control} { fail "$name: no .control section" }
    set last {}
    for {set k [expr {$endc - 1}]} {$k > $control} {incr k -1} {
        set line [string trim [lindex $lines $k]]
        if {$line ne "" && ![string match {\**} $line]} { set last $line; break }
    }
    if {![regexp {^echo\s+"?sieslice run complete"?$} $last]} {
        fail "$name: the control section must end with 'echo sieslice run complete'"
    }

    set text "$title\n"
    append text "* corner header and leaf cells, from the runner\n"
    set seeded [expr {[lsearch -regexp [lrange $lines $control $endc] {^\s*setseed\M}] >= 0}]
    if {$seeded} {
        # mc_source takes the deck's first .option seed over any setseed, so a
        # deck that sets its own seeds gets the header without the header's seed
        if {![file readable $header]} { fail "$name: cannot read the header $header" }
        set f [open $header]
        foreach line [split [string trimright [read $f] "\n"] "\n"] {
            if {[regexp -nocase {^\s*\.opt\w*\s.*\mseed\s*=} $line]} {
                append text "* header seed left out: the deck sets its seeds\n"
                continue
            }
            append text "$line\n"
        }
        close $f
        append text ".include $netlist\n"
    } else {
        append text ".include $header\n.include $netlist\n"
    }
    set k 0
    foreach line [lrange $lines 1 end] {
        incr k
        set word [string tolower [lindex [regexp -inline {^\s*(\S*)} $line] 1]]
        if {$k == $control} {
            if {[llength $overrides]} {
                append text "* command-line overrides, from the runner\n"
                foreach item $overrides { append text ".param $item\n" }
            }
        }
        if {$k < $control} {
            if {$word in {.inc .include}} {
                if {![regexp {^\s*\S+\s+"?(?:\S*/)?lane/([^\s"]+)"?\s*$} $line -> level]} {
                    fail "$name: '$line': the runner gives header and cells; a deck includes only lane/ levels"
                }
                if {![file readable [file join $root lane $level]]} {
                    fail "$name: no level lane/$level"
                }
                append text ".include [file join $root lane $level]\n"
                continue
            }
            if {$word in {.lib .temp .if .elseif}} {
                fail "$name: '$line': the corner comes from the header"
            }
            if {$seeded && [string match .opt* $word] && [regexp -nocase {\mseed\s*=} $line]} {
                fail "$name: '$line': mc_source would keep this seed over the deck's setseed"
            }
            if {[string match .opt* $word] && [regexp -nocase {\mtemp\s*=} $line]} {
                fail "$name: '$line': the corner comes from the header"
            }
            if {$word eq ".param"} {
                foreach key $::corner_keys {
                    if {[regexp -nocase "\\m$key\\s*=\[^=\]" $line]} {
                        fail "$name: '$line': $key comes from the corner header"
                    }
                }
            }
        } elseif {[regexp -nocase {^\s*(alterparam|foreach)\s+corner\M} $line]} {
            fail "$name: '$line': one run is one corner"
        } elseif {[regexp {^\s*echo\s+"?\S*[Ee]rror\S* = } $line]} {
            # check_log takes any line holding "error" for ngspice's own
            fail "$name: '$line': a figure name must not hold 'error'"
        }
        append text "$line\n"
    }
    return $text
}

# The deck's own figures: echo lines "name = value".  A .meas result
# ("name<padding> =  value") is a step, not a figure.
proc deck_figures {text} {
    set result {}
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)\s*$} $line -> key value]} {
            dict set result $key $value
        }
    }
    return $result
}

# Run one deck at the set-up corner and print its figures.
proc bench_deck {source} {
    set started [clock milliseconds]
    set text [deck_text $source $::header $::netlist $::root $::overrides]
    set run [new_run . $text]
    run_all [list $run]
    set f [open [file join $run run.log]]
    set result [deck_figures [read $f]]
    close $f
    if {![dict size $result]} { fail "[file tail $source]: no 'name = value' figures in its log" }
    dict for {key value} $result { puts "$key = $value" }
    progress "[file tail $source] done in [expr {([clock milliseconds] - $started) / 1000.0}] s, log [file join $::dir run.log]"
}
