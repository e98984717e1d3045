# Lane bench: the whole transistor lane, its own calibration and a checked
# PRBS7 run at the model's codes, in one continuous ngspice run

# forwarded clock per leg (8 GHz at 16 Gb/s): what an SST clock lane gives
# into a vdd termination after the package, 0.2 V peak to peak about 0.75 vdd
set clk_vcm {0.75*vdd}
set clk_amp 0.10
set mm_sigma 0.01
# warm-up before the first calibration step
set warm 0.8e-9
# Maximum time step.  From 0.5 to 1 ps op - on moves by at most 3 mV on
# edges and 0.3 mV settled, for a third less run time.
set step 1e-12
# The regeneration instant: where the regeneration pair's own clock (this
# net inside each sampler) rises through mid-swing, plus this offset
set regen_clock xregen.ckd
set regen 0.0
# UI from the switch to the trained codes to the first checked decision:
# the pass switch closes and the tap loop sees its first true decisions
set settle_ui 4
# Data bits checked, and the UI after the last of them that its word needs
# to leave the retimer and be read: the oldest bit of a word is 10.5 UI
# before the ck2 edge, plus the divider's delay, read 2 UI after the edge
set checked_bits 128
set drain_ui 14

# ---------------------------------------------------------------- stimulus

# PRBS7, x^7 + x^6 + 1, from a non-zero seed
proc prbs7 {count seed} {
    set state $seed
    set bits {}
    for {set k 0} {$k < $count} {incr k} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# Piecewise-linear source text for a bit list, edges of a fifth of a UI,
# at the transmit die's levels
proc pwl_bits {bits t0} {
    set edge [expr {0.2 * $::ui}]
    set level [expr {[lindex $bits 0] ? $::vdd_tx : 0}]
    set points [list 0 $level]
    set k 0
    foreach bit $bits {
        set next [expr {$bit ? $::vdd_tx : 0}]
        if {$next != $level} {
            set t [expr {$t0 + $k * $::ui}]
            lappend points [format %.4e $t] $level [format %.4e [expr {$t + $edge}]] $next
            set level $next
        }
        incr k
    }
    return [pwl_text $points]
}

# Piecewise-linear source text for time and level pairs
proc pwl_text {points} {
    set text "pwl("
    set count 0
    foreach {t v} $points {
        append text " [format %.5e $t] $v"
        if {[incr count] % 6 == 0} { append text "\n+" }
    }
    return "$text )"
}

# Interpolator code to thermometer and quadrant levels (the clock path's map)
proc code_levels {code} {
    set n [expr {$code % 16}]
    set quadrant [expr {($code / 16) % 4}]
    switch -- $quadrant {
        0 { set units [expr {16 - $n}]; set s0 0; set s1 0 }
        1 { set units $n; set s0 1; set s1 0 }
        2 { set units [expr {16 - $n}]; set s0 1; set s1 1 }
        3 { set units $n; set s0 0; set s1 1 }
    }
    set levels {}
    for {set k 0} {$k < 16} {incr k} {
        dict set levels w$k [expr {$k < $units}]
    }
    dict set levels s0 $s0
    dict set levels s1 $s1
    return $levels
}

proc bit_of {value bit} { expr {($value >> $bit) & 1} }

proc ramp {level} { return "pwl(0 0 100p {$level})" }

# The bench's reference level: 0.75 vdd of the receive die, or the fixed
# voltage of a vref= override
proc reference {} {
    if {[info exists ::vref]} { return $::vref }
    return 0.75*vdd
}

# Driver and aggressor supplies and enable, on the transmit die's rail
proc transmit_supplies {} {
    set rail $::tx_rail
    return "vtx vdd_tx 0 [ramp $rail]\nvagg vdd_agg 0 [ramp $rail]\nven en 0 {$rail}\n"
}

# The aggressor's termination sits on the receiver die: with the rails split
# it moves off the aggressor's own supply onto one at the receiver's vdd
proc aggressor_termination {} {
    if {$::tx_rail eq "vdd"} { return "xaterm arxpad vdd_agg 0 rx_term\n" }
    return "vaterm vdd_aterm 0 [ramp vdd]\nxaterm arxpad vdd_aterm 0 rx_term\n"
}

# ---------------------------------------------------------------- the deck

# The receiver die as both benches see it: termination, slice, clock path,
# the bench's reference and forwarded clock, and the control levels.
proc receiver {options} {
    set cal [dict get $options cal]
    set trims [dict get $options trims]
    set code [dict get $options code]
    set dtap [dict get $options dtap]
    set etap [dict get $options etap]

    # supplies and reference ramp up in 100 ps: the lane's operating point
    # does not converge, so every run starts from power-up (uic)
    foreach {source net} {vterm vdd_term vsmp vdd_smp vclk vdd_clk vrt vdd_rt} {
        append deck "$source $net 0 [ramp vdd]\n"
    }
    append deck "xterm pad vdd_term 0 rx_term\n"

    # reference from the bench through 50 ohm
    append deck "vrefs refs 0 [ramp [reference]]\nrrefs refs ref 50\n"

    # forwarded clock: quadrature sines through 50 ohm onto 150 fF pads
    set f [expr {$::gbps * 0.5e9}]
    foreach {name phase} {ci 0 cq -90 cib 180 cqb 90} {
        append deck "v$name ${name}s 0 sin({$::clk_vcm} $::clk_amp $f 0 0 $phase)\n"
        append deck "r$name ${name}s $name 50\nx${name}pad $name 0 die_pad\n"
    }
    set levels [code_levels $code]
    set wports {}
    dict for {key value} $levels {
        append deck "v$key $key 0 [expr {$value ? "{vdd}" : 0}]\n"
        lappend wports $key
    }
    append deck "xclk ci cib cq cqb [join $wports] p0 p1 p2 p3 p4 p5 p6 p7 vdd_clk 0 clock_path\n"

    # slice and its control levels
    set control {}
    append deck "vcal cal 0 [expr {$cal ? "{vdd}" : 0}]\n"
    foreach {prefix value} [list dtap $dtap etap $etap] {
        for {set b 0} {$b < 4} {incr b} {
            append deck "v$prefix$b $prefix$b 0 [expr {[bit_of $value $b] ? "{vdd}" : 0}]\n"
            lappend control $prefix$b
        }
    }
    for {set j 0} {$j < 8} {incr j} {
        for {set b 0} {$b < 6} {incr b} {
            append deck "vtr${j}_$b tr${j}_$b 0 [expr {[bit_of [lindex $trims $j] $b] ? "{vdd}" : 0}]\n"
            lappend control tr${j}_$b
        }
    }
    append deck "vrst rstb 0 pwl(0 0 200p 0 220p {vdd})\n"
    set outs {}
    for {set m 0} {$m < 16} {incr m} { lappend outs o$m }
    append deck "xslice pad ref cal p0 p1 p2 p3 p4 p5 p6 p7 [join $control] rstb [join $outs] ck2 vdd_smp vdd_rt 0 rx_slice\n"

    # wire loads on the nets of this level
    foreach net [concat {pad ref ci cib cq cqb ck2 rstb} {p0 p1 p2 p3 p4 p5 p6 p7} $outs] {
        append deck "cw_$net $net 0 {cwire}\n"
    }
    return $deck
}

# Options: those of receiver, and tstop, skew (aggressor, in UI), probes
# (extra nets to write), from (start of the energy window); optional data and
# agg_data (bit lists, bit k launched at k ui), mm_sigma, extra (deck lines),
# control, and agg_skews with agg_select (the aggressor at each of these
# phases, the one at index agg_select in the circuit; skew is then unused).
proc lane_deck {options} {
    set tstop [dict get $options tstop]
    set skew [dict get $options skew]
    set from [dict get $options from]
    set probes [dict get $options probes]
    set bits [expr {int(ceil($tstop / $::ui)) + 2}]

    set deck "* sieslice lane\n"
    append deck [includes]
    set sigma $::mm_sigma
    if {[dict exists $options mm_sigma]} { set sigma [dict get $options mm_sigma] }
    append deck ".param mm_sigma=$sigma\n"
    append deck [receiver $options]

    # driver and aggressor, the aggressor on its own supply and termination
    append deck [transmit_supplies]
    # PRBS7 on both lines unless the options give the bits (data, agg_data)
    set data [prbs7 $bits 0x7f]
    if {[dict exists $options data]} { set data [dict get $options data] }
    set agg_data [prbs7 $bits 0x35]
    if {[dict exists $options agg_data]} { set agg_data [dict get $options agg_data] }
    append deck "vdin dins 0 [pwl_bits $data 0]\nrdin dins din 50\n"
    if {[dict exists $options agg_skews]} {
        append deck [aggressor_mux $agg_data [dict get $options agg_skews] [dict get $options agg_select]]
    } else {
        set agg [pwl_bits $agg_data [expr {$skew * $::ui}]]
        append deck "vain ains 0 $agg\n"
    }
    append deck "rain ains ain 50\n"
    append deck "xtx din en txpad vdd_tx 0 tx_path\n"
    append deck "xagg ain en atxpad vdd_agg 0 tx_path\n"
    append deck "xchan txpad pad atxpad arxpad 0 pkg_channel\n"
    append deck [aggressor_termination]
    foreach net {txpad din ain atxpad arxpad} {
        append deck "cw_$net $net 0 {cwire}\n"
    }
    set outs {}
    for {set m 0} {$m < 16} {incr m} { lappend outs o$m }

    if {[dict exists $options extra]} { append deck [dict get $options extra] }
    if {[dict exists $options control]} {
        append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
        append deck [dict get $options control]
        append deck "echo sieslice run complete\n.endc\n.end\n"
        return [list $deck {}]
    }

    # run, energy, waveforms
    set waves [concat $outs {ck2 pad p0 p1 p2 p3 p4 p5 p6 p7} $probes]
    set vectors {}
    foreach net $waves { lappend vectors "v($net)" }
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append deck "tran $::step [format %.4e $tstop] 0 $::step uic\n"
    foreach supply {vtx vterm vsmp vclk vrt} {
        append deck "meas tran q_$supply integ i($supply) from=[format %.4e $from] to=[format %.4e $tstop]\n"
    }
    append deck "wrdata wave.txt [join $vectors]\n"
    append deck "echo sieslice run complete\n.endc\n.end\n"

    return [list $deck $waves]
}

# ---------------------------------------------------------------- sampler probes

# Nets of the data samplers that the eye is read on: the summer output
# (op, on), the regeneration pair's input (sp, sn) and its clock
proc eye_probes {} {
    set probes {}
    foreach j {0 2 4 6} {
        if {"rx_sampler" in $::behav} {
            lappend probes xslice.xs$j.x
        } else {
            foreach net [list op on sp sn $::regen_clock] { lappend probes xslice.xs$j.$net }
        }
    }
    return $probes
}

# The latch rail check's nets: every sampler's q and qb (slice nets) and,
# where rx_srlatch has them, the data samplers' latch nodes lq and lqb
proc latch_probes {} {
    set probes {}
    for {set j 0} {$j < 8} {incr j} { lappend probes xslice.q$j xslice.qb$j }
    if {"rx_sampler" ni $::behav && [latch_has_nodes]} {
        foreach j {0 2 4 6} { lappend probes xslice.xs$j.xlatch.lq xslice.xs$j.xlatch.lqb }
    }
    return $probes
}

# Whether the leaf netlist's rx_srlatch has the nets lq and lqb
proc latch_has_nodes {} {
    set f [open $::netlist]
    set text [read $f]
    close $f
    if {![regexp {\.subckt rx_srlatch\M.*?\.ends} $text cell]} { fail "no rx_srlatch in $::netlist" }
    return [expr {[regexp {\mlq\M} $cell] && [regexp {\mlqb\M} $cell]}]
}

proc lane_run {name options} {
    lassign [lane_deck $options] deck waves
    set run [new_run $name $deck]
    set f [open [file join $run waves.txt] w]
    puts $f [join $waves "\n"]
    close $f
    return $run
}

proc defaults {} {
    return [dict create cal 0 trims {32 32 32 32 32 32 32 32} code 0 dtap 0 etap 0 \
                tstop [expr {$::warm + 1.8e-9}] skew 0.0 from $::warm probes {}]
}

# Calibration: successive approximation over the six trim bits, all eight
# samplers at once, through the real pass switch with the line driven, then
# dithering by one code as the logic's calibration does: a sampler whose
# decision reverses at least cal_reversals_needed times while it dithers has
# nulled its offset; one at an end of the trim range never reverses.  One
# ngspice run: it pauses after each step (two 4 GHz cycles), reads each
# sampler's decision and sets the next codes; mismatch and state are kept.
# A pause is "stop when time > t", deleted once met: at a 1 ps maximum step
# "time = t" was met only the first time and the run went on to its end.
set cal_step 0.5e-9
set cal_dither 4
set cal_reversals_needed 2

# Bench probes for the calibration run: each sampler's latch output is copied
# (E source, no load) onto a hold capacitor while that sampler is in reset,
# when its latch is settled; at a pause the hold node is the sampler's last
# complete decision, wherever its phase stands.  The eight latches settle at
# eight times a cycle, so no single instant reads them all settled.
proc hold_probes {} {
    set text ".model sieslice_hold sw vt={vdd/2} vh=0 ron=100 roff=1e12\n"
    for {set j 0} {$j < 8} {incr j} {
        set reset p[expr {($j + 4) % 8}]
        append text "eqcopy$j qcopy$j 0 xslice.q$j 0 1\n"
        append text "sqhold$j qcopy$j qhold$j $reset 0 sieslice_hold\n"
        append text "cqhold$j qhold$j 0 10f\n"
    }
    return $text
}

# Control lines that read every sampler's held decision into q0..q7
proc read_latches {} {
    set text "let n = length(time) - 1\n"
    for {set j 0} {$j < 8} {incr j} { append text "let q$j = v(qhold$j)\[n\]\n" }
    return $text
}

# Control lines that set the trim sources of every sampler to code$j
proc apply_codes {} {
    set text ""
    for {set j 0} {$j < 8} {incr j} {
        for {set b 0} {$b < 6} {incr b} {
            append text "let bit = floor(code$j/[expr {1 << $b}]) - 2*floor(code$j/[expr {2 << $b}])\n"
            append text "if bit > 0.5\n alter vtr${j}_$b dc = $::vdd\nelse\n alter vtr${j}_$b dc = 0\nend\n"
        }
    }
    return $text
}

proc cal_end {} { expr {$::warm + (6 + $::cal_dither) * $::cal_step} }

# Control lines of the successive approximation, the deck's own: its
# transient runs on to tstop, and it leaves each sampler's code in code$j
proc calibration_search {tstop} {
    set half [expr {$::vdd / 2}]
    set control ""
    for {set j 0} {$j < 8} {incr j} { append control "let code$j = 0\n" }
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set until [format %.4e [expr {$::warm + (6 - $bit) * $::cal_step}]]
        if {$bit < 5} {
            for {set j 0} {$j < 8} {incr j} { append control "alter vtr${j}_$bit dc = $::vdd\n" }
        }
        append control "stop when time > $until\n"
        append control [expr {$bit == 5 ? "tran $::step [format %.4e $tstop] 0 $::step uic\n" : "resume\n"}]
        append control "delete all\n"
        append control [read_latches]
        for {set j 0} {$j < 8} {incr j} {
            # a one means the threshold is still low: keep the bit
            append control "if q$j > $half\n let code$j = code$j + [expr {1 << $bit}]\n"
            append control "else\n alter vtr${j}_$bit dc = 0\nend\n"
        }
    }
    for {set j 0} {$j < 8} {incr j} { append control "echo search_code$j = \$&code$j\n" }
    return $control
}

# Control lines of the dithering after it: up a code after a one, down
# after a zero, within 0..63; a reversal is a step against the one before
proc calibration_dither {} {
    set half [expr {$::vdd / 2}]
    set control ""
    for {set j 0} {$j < 8} {incr j} {
        append control "let way$j = 0\nlet rev$j = 0\n"
    }
    for {set k 0} {$k < $::cal_dither} {incr k} {
        if {$k > 0} { append control [apply_codes] }
        set until [format %.4e [expr {$::warm + (7 + $k) * $::cal_step}]]
        append control "stop when time > $until\nresume\ndelete all\n"
        append control [read_latches]
        for {set j 0} {$j < 8} {incr j} {
            append control "if q$j > $half\n let dstep = 1\nelse\n let dstep = -1\nend\n"
            append control "if way$j * dstep < 0\n let rev$j = rev$j + 1\nend\n"
            append control "let way$j = dstep\n"
            append control "let ncode = code$j + dstep\nif ncode >= 0\n if ncode <= 63\n  let code$j = ncode\n end\nend\n"
        }
    }
    for {set j 0} {$j < 8} {incr j} {
        append control "echo cal_code$j = \$&code$j\necho cal_rev$j = \$&rev$j\n"
    }
    return $control
}

# Trims, reversal counts and the number of samplers nulled, from the figures
# of a run that held the calibration
proc calibration_result {m} {
    set trims {}
    set counts {}
    set nulled 0
    for {set j 0} {$j < 8} {incr j} {
        foreach key [list cal_code$j cal_rev$j] {
            if {![dict exists $m $key]} { fail "calibration: no $key in the run's log" }
        }
        lappend trims [expr {int([dict get $m cal_code$j])}]
        set count [expr {int([dict get $m cal_rev$j])}]
        lappend counts $count
        if {$count >= $::cal_reversals_needed} { incr nulled }
    }
    return [list $trims $counts $nulled]
}

# ---------------------------------------------------------------- control at the pauses

# Control lines that set every sampler's trim sources to a list of codes
proc trim_alters {trims} {
    set text ""
    for {set j 0} {$j < 8} {incr j} {
        for {set b 0} {$b < 6} {incr b} {
            append text "alter vtr${j}_$b dc = [expr {[bit_of [lindex $trims $j] $b] ? $::vdd : 0}]\n"
        }
    }
    return $text
}

# Control lines that set the interpolator code's levels
proc code_alters {code} {
    set text ""
    dict for {key value} [code_levels $code] {
        append text "alter v$key dc = [expr {$value ? $::vdd : 0}]\n"
    }
    return $text
}

# Control lines at the pause after calibration: the trained trims, tap
# codes and interpolator code, the pass switch closed
proc switch_to_data {trims code dtap etap} {
    set text [trim_alters $trims]
    append text [code_alters $code]
    foreach {prefix value} [list dtap $dtap etap $etap] {
        for {set b 0} {$b < 4} {incr b} {
            append text "alter v$prefix$b dc = [expr {[bit_of $value $b] ? $::vdd : 0}]\n"
        }
    }
    append text "alter vcal dc = 0\n"
    return $text
}

# The aggressor's data on node ains at each phase (UI) of a list, the one at
# index select in the circuit: a level a phase, which the bench sets at a
# pause (aggressor_alters).  ngspice garbles a long PWL given to alter.
proc aggressor_mux {bits phases select} {
    set text ""
    set terms {}
    set k 0
    foreach phase $phases {
        append text "vagg$k agg$k 0 [pwl_bits $bits [expr {$phase * $::ui}]]\n"
        append text "vasel$k asel$k 0 [expr {$k == $select}]\n"
        lappend terms "v(asel$k)*v(agg$k)"
        incr k
    }
    append text "bain ains 0 v = [join $terms { + }]\n"
    return $text
}

# Control lines that put the aggressor at phase index k of the deck's mux
proc aggressor_alters {count k} {
    set text ""
    for {set n 0} {$n < $count} {incr n} { append text "alter vasel$n dc = [expr {$n == $k}]\n" }
    return $text
}

# The run's times: the switch to the trained codes, the first checked
# decision, the end
proc lane_window {} {
    set switch [cal_end]
    set from [expr {$switch + $::settle_ui * $::ui}]
    set stop [expr {$from + ($::checked_bits + $::drain_ui) * $::ui}]
    return [list $switch $from $stop]
}

# A figure the model must print
proc model_figure {figures key} {
    if {![dict exists $figures $key]} { fail "model: no $key in its report" }
    return [dict get $figures $key]
}

# Each IP supply's charge over the measured window, by the part it feeds
proc run_charges {m} {
    set charges {}
    foreach {supply part} {vtx driver vterm termination vsmp samplers vclk clock_path vrt retime} {
        if {![dict exists $m q_$supply]} { fail "lane: no charge of $supply in the run's log" }
        dict set charges $part [dict get $m q_$supply]
    }
    return $charges
}

# ---------------------------------------------------------------- the whole lane in pipe mode

# The whole lane runs in ngspice's pipe mode: the deck's own control section
# runs the successive approximation and pauses; the bench sends the rest as
# it learns it.  ngspice echoes each command it reads (after a prompt, or
# after "> " inside a block): those lines go to commands.log, the rest to
# run.log.  An output line "sieslice paused NAME" marks a pause.
proc pipe_start {run} {
    global pipe
    set chan [open [ngspice_pipeline $run "-p deck.sp"] r+]
    fconfigure $chan -blocking 0 -buffering line
    set pipe(chan) $chan
    set pipe(run) $run
    set pipe(log) [open [file join $run run.log] w]
    set pipe(commands) [open [file join $run commands.log] w]
    set pipe(sent) {}
    set pipe(figures) {}
    set pipe(state) running
    fileevent $chan readable pipe_read
}

proc pipe_read {} {
    global pipe
    while {[gets $pipe(chan) line] >= 0} {
        set bare [string trim [regsub {^(ngspice \d+ -> |> )} $line ""]]
        if {$bare ne "" && [dict exists $pipe(sent) $bare]} {
            puts $pipe(commands) $bare
            continue
        }
        puts $pipe(log) $line
        if {[regexp {^sieslice paused (\w+)$} $line -> name]} {
            set pipe(state) $name
        } else {
            set pipe(figures) [dict merge $pipe(figures) [figures $line]]
        }
    }
    if {[eof $pipe(chan)]} {
        fconfigure $pipe(chan) -blocking 1
        set ::status($pipe(run)) [expr {[catch {close $pipe(chan)}] ? "exit" : "ok"}]
        close $pipe(log)
        close $pipe(commands)
        set pipe(state) done
    }
}

proc pipe_send {text} {
    global pipe
    foreach line [split $text "\n"] {
        if {[string trim $line] ne ""} { dict set pipe(sent) [string trim $line] 1 }
    }
    puts -nonewline $pipe(chan) $text
    flush $pipe(chan)
}

# Wait, serving every other run's events, until the lane reaches a state
proc pipe_wait {state} {
    global pipe
    while {$pipe(state) ne $state} {
        if {$pipe(state) eq "done"} {
            fail "lane: ngspice ended before \"$state\" (see [file join $pipe(run) run.log])"
        }
        vwait pipe(state)
    }
}

# A command in the background, its output in a log; job(NAME) becomes ok or
# failed when it ends
proc job_start {name log args} {
    set chan [open |[list sh -c {"$@" > "$0" 2>&1} $log {*}$args] r]
    fconfigure $chan -blocking 0
    set ::job($name) running
    fileevent $chan readable [list job_read $name $chan]
}

proc job_read {name chan} {
    read $chan
    if {[eof $chan]} {
        fconfigure $chan -blocking 1
        set ::job($name) [expr {[catch {close $chan}] ? "failed" : "ok"}]
    }
}

proc job_wait {name log} {
    while {$::job($name) eq "running"} { vwait ::job($name) }
    if {$::job($name) ne "ok"} { fail "$name failed (see $log)" }
}

# ---------------------------------------------------------------- the RTL's codes

# The RTL (Verilator), trained by the C code against the model of this
# lane's own small decks, its samplers seeded with a calibration of this
# lane (benches/rtl_codes.py); the codes and trims it ends with
proc rtl_train {tag trims char skew} {
    set result [file join $::dir rtl $tag.json]
    set out [python $::root/benches/rtl_codes.py train --out [file join $::dir rtl] --char $char \
                 --skew=$skew --trims [join $trims ,] --result $result]
    set codes {}
    foreach key {pi_code dtap etap lock_us trim_mv_per_code} {
        if {![regexp -line "^$key = (\[0-9.\]+)\$" $out -> value]} { fail "rtl_codes: no $key ($result)" }
        dict set codes $key $value
    }
    foreach key {rtl_trims rtl_cal_trims} {
        if {![regexp -line "^$key = (\[0-9,\]+)\$" $out -> value] || [llength [split $value ,]] != 8} {
            fail "rtl_codes: no eight $key ($result)"
        }
        dict set codes $key [split $value ,]
    }
    return $codes
}

# ---------------------------------------------------------------- R2: votes either side of lock

# The deserialiser and phase detector of the RTL must see each edge sample
# beside the data bits it falls between.  A second run of the whole lane,
# on the trained trims and taps from power-up, samples r2_codes codes before
# the trained code, then as many after it, where the votes are one-sided;
# its words and the checked run's go through the RTL (benches/lane_check.py
# replay).  It runs beside the checked bits at the nominal wire load and
# rate, at the slow corner alone: the vote order is the logic's wiring of
# the retimer's outputs, the same at every corner unless a retimer delay
# slips a decision by a 2 GHz edge, and the retimer's and divider's delays
# are longest at ss.
set r2_codes 8
set r2_corner ss
# UI of each segment's ck2 edges: at least four, one whole word
set r2_ui 36
# A ck2 edge carries decisions from 10.5 to 3 UI (plus the divider's
# delay) before it: the first edge read after a code step waits this long
set r2_lead_ui 14
set r2_settle_ui 4

proc r2_nominal {} {
    expr {abs($::gbps - 16) < 1e-9 && abs($::env(SIGNOFF_CWIRE) - 1.5e-16) < 1e-20 && $::tx_rail eq "vdd"
          && $::env(SIGNOFF_CORNER) eq $::r2_corner}
}

# Segment times: the code step, each segment's ck2 window, the end
proc r2_window {} {
    set ui $::ui
    set first [expr {$::warm + $::r2_lead_ui * $ui}]
    set jump [expr {$first + $::r2_ui * $ui}]
    set second [expr {$jump + ($::r2_settle_ui + $::r2_lead_ui) * $ui}]
    set last [expr {$second + $::r2_ui * $ui}]
    set stop [expr {$last + 2 * $ui}]
    return [list $first $jump $second $last $stop]
}

proc r2_run {trims code dtap etap skew} {
    lassign [r2_window] first jump second last stop
    set below [expr {($code - $::r2_codes + 64) % 64}]
    set above [expr {($code + $::r2_codes) % 64}]
    set waves {}
    for {set k 0} {$k < 16} {incr k} { lappend waves o$k }
    lappend waves ck2 pad p0 p1 p2 p3 p4 p5 p6 p7
    set vectors [lmap net $waves { format v(%s) $net }]
    set control "save [join $vectors]\n"
    append control "stop when time > [format %.4e $jump]\n"
    append control "tran $::step [format %.4e $stop] 0 $::step uic\n"
    append control "delete all\n[code_alters $above]resume\n"
    append control "wrdata wave.txt [join $vectors]\n"
    set options [defaults]
    dict set options trims $trims
    dict set options code $below
    dict set options dtap $dtap
    dict set options etap $etap
    dict set options skew $skew
    dict set options tstop $stop
    dict set options control $control
    set run [lane_run r2 $options]
    set f [open [file join $run waves.txt] w]
    puts $f [join $waves "\n"]
    close $f
    return [list $run $below $above]
}

# ---------------------------------------------------------------- the bench

proc bench_lane {} {
    set py $::root/benches/lane_check.py
    set rtl [file join $::dir rtl]
    file mkdir $rtl

    # the whole lane: calibration from power-up at the RTL's reset codes
    # (interpolator code 0, taps 0), as the logic calibrates before its loop
    # runs; the aggressor at the first phase until the model names its worst
    lassign [lane_window] switch from stop
    set skews [lmap k {0 1 2 3 4 5 6 7} { expr {$k / 8.0} }]
    set waves {}
    for {set k 0} {$k < 16} {incr k} { lappend waves o$k }
    set latch [latch_probes]
    lappend waves ck2 pad p0 p1 p2 p3 p4 p5 p6 p7 {*}[eye_probes] {*}$latch
    set supplies {vtx vterm vsmp vclk vrt}
    set vectors [lmap net $waves { format v(%s) $net }]
    set saves [concat $vectors [lmap j {0 1 2 3 4 5 6 7} { format v(qhold%d) $j }] \
                   [lmap supply $supplies { format %s#branch $supply }]]
    set control "save [join $saves]\n[calibration_search $stop]echo sieslice paused search\n"
    set options [defaults]
    dict set options cal 1
    dict set options tstop $stop
    dict set options agg_skews $skews
    dict set options agg_select 0
    dict set options control $control
    dict set options extra [hold_probes]
    lassign [lane_deck $options] deck
    # pipe mode: the deck's control section ends at the first pause
    regsub {echo sieslice run complete\n\.endc} $deck ".endc" deck
    set run [new_run lane $deck]
    set f [open [file join $run waves.txt] w]
    puts $f [join $waves "\n"]
    close $f
    progress "lane: calibration to [format %.2f [expr {$switch * 1e9}]] ns, then the RTL's codes and\
        checked bits to [format %.2f [expr {$stop * 1e9}]] ns, beside the small decks and the RTL's build"
    set started [clock milliseconds]
    pipe_start $run
    set build_log [file join $rtl build.log]
    job_start rtl_build $build_log $::python $::root/benches/rtl_codes.py build --out $rtl

    # the model: small decks without the clock's mismatch seeds (the lane
    # measures its own phases), with the summer's transfers at trims 16 and
    # 48, which give the model its trim step and the data samplers' eyes
    progress "characterisation: small decks into char.json, codes only"
    set small [dict merge [characterise_runs codes] [trim_runs]]
    run_all [dict values $small]
    characterise_char $small codes
    set char [file join $::dir char.json]
    if {![file readable $char]} { fail "characterise left no $char" }
    set report [python -m model report $char --codes-only]
    set model [figures $report]
    set skew [model_figure $model aggressor_skew_ui]
    set select [lsearch -exact -real $skews $skew]
    if {$select < 0} { fail "model: aggressor phase $skew UI is not one of the deck's $skews" }
    puts "aggressor_skew_ui = $skew"
    puts "model_pi_code = [expr {int([model_figure $model pi_code]) % 64}]"
    puts "model_dfe_tap = [expr {int([model_figure $model dfe_tap])}]"
    puts "model_edge_tap = [expr {int([model_figure $model edge_tap])}]"
    dict for {key value} $model {
        if {[string match skew_* $key]} { puts "model_$key = $value" }
    }
    job_wait rtl_build $build_log

    # pause 1, after the successive approximation: the aggressor to the
    # model's worst phase, then the dithering
    pipe_wait search
    set searched [lmap j {0 1 2 3 4 5 6 7} {
        if {![dict exists $::pipe(figures) search_code$j]} { fail "calibration: no search_code$j" }
        expr {int([dict get $::pipe(figures) search_code$j])}
    }]
    progress "lane paused at [format %.2f [expr {($::warm + 6 * $::cal_step) * 1e9}]] ns after\
        [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s: searched trims $searched"
    pipe_send "[aggressor_alters [llength $skews] $select][calibration_dither]echo sieslice paused cal\n"

    # pause 2, after the dithering: the RTL trained on this lane's
    # calibration gives every code and trim of the checked bits
    pipe_wait cal
    lassign [calibration_result $::pipe(figures)] trims counts nulled
    progress "lane paused at [format %.2f [expr {$switch * 1e9}]] ns: calibrated trims $trims"
    set rtl_codes [rtl_train cal $trims $char $skew]
    set code [expr {int([dict get $rtl_codes pi_code])}]
    set tap [expr {int([dict get $rtl_codes dtap])}]
    set etap [expr {int([dict get $rtl_codes etap])}]
    set run_trims [dict get $rtl_codes rtl_trims]
    progress "RTL on the calibrated trims: code $code, taps $tap / $etap, trims $run_trims"
    set text [switch_to_data $run_trims $code $tap $etap]
    append text "resume\n"
    foreach supply $supplies {
        append text "meas tran q_$supply integ i($supply) from=[format %.4e $from] to=[format %.4e $stop]\n"
    }
    append text "wrdata wave.txt [join $vectors]\necho sieslice run complete\nquit\n"
    pipe_send $text

    # beside the checked bits: the R2 run
    set r2 {}
    if {[r2_nominal]} {
        set r2 [r2_run $run_trims $code $tap $etap $skew]
        run_all [list [lindex $r2 0]]
    }
    pipe_wait done
    check_log $run
    set m [measures $run]

    # where the codes came from
    puts "# codes: the RTL (Verilator), trained by the C code against the model of this run's small decks\
        with its samplers seeded by this lane's calibrated trims, gives the interpolator code, both taps and\
        every trim of the checked bits; model_* are the model's own search; the lane calibrated at the RTL's\
        reset codes (interpolator 0, taps 0)"
    puts "pi_code = $code"
    puts "dfe_tap = $tap"
    puts "edge_tap = $etap"
    puts "rtl_lock_us = [dict get $rtl_codes lock_us]"
    puts "rtl_trim_mv_per_code = [dict get $rtl_codes trim_mv_per_code]"
    puts "cal_trims = [join $trims ,]"
    puts "cal_reversal_counts = [join $counts ,]"
    # samplers that reversed at least cal_reversals_needed times while dithering
    puts "cal_reversals = $nulled"
    set rtl_cal [dict get $rtl_codes rtl_cal_trims]
    puts "rtl_cal_trims = [join $rtl_cal ,]"
    puts "rtl_trims = [join $run_trims ,]"
    set apart 0
    foreach a $rtl_cal b $trims { set apart [expr {max($apart, abs($a - $b))}] }
    puts "rtl_cal_trim_diff_max = $apart"
    puts "centring_shift = [join [lmap j {0 2 4 6} { expr {[lindex $run_trims $j] - [lindex $rtl_cal $j]} }] ,]"

    # errors, eyes and edge votes under one alignment
    set png [expr {[info exists ::env(SIESLICE_PNG)] ? $::env(SIESLICE_PNG) : ""}]
    set extra {}
    if {$png ne ""} { set extra [list --png $png] }
    # the sampler checks read the transistor sampler's summer (bring-up's
    # behavioural sampler has none)
    if {"rx_sampler" ni $::behav} { lappend extra --sampler-checks --latch-nets [join $latch ,] }
    set checked [python $py check $run --ui $::ui --from $from --vdd $::vdd \
                     --min-bits $::checked_bits --regen-clock $::regen_clock --regen=$::regen \
                     --char $char --votes [file join $run votes.txt] {*}$extra]
    # lane_check measures the pad's mid-level against 0.75 vdd: a fixed
    # reference moves it by the difference
    if {[info exists ::vref]} {
        set mid [dict get [figures $checked] pad_mid_mv]
        regsub -line {^pad_mid_vs_vref_mv = .*$} $checked \
            "pad_mid_vs_vref_mv = [format %.2f [expr {$mid - 1000.0 * $::vref}]]" checked
        puts "vref_v = $::vref"
    }
    puts $checked
    set eye [dict get [figures $checked] eye_mv]
    puts "lane_ns = [format %.3f [expr {$stop * 1e9}]]"

    # phase spacings and edge offsets in the lane's own load and mismatch
    set phases [phase_figures $run $from]
    puts $phases
    set phase_figs [figures $phases]
    set spacings [lmap j {0 1 2 3 4 5 6 7} { model_figure $phase_figs phase_spacing_ps_$j }]

    # energy from the IP's own supplies over the checked window
    puts [energy_figures [run_charges $m] $::vdd [expr {$stop - $from}] $::gbps [dict create driver $::vdd_tx]]

    # the model at the lane's own codes, data samplers' trims and pattern,
    # each data threshold as far off its calibrated null as the centring put it
    set data_trims [join [lmap j {0 2 4 6} { lindex $run_trims $j }] ,]
    set data_cal [join [lmap j {0 2 4 6} { lindex $trims $j }] ,]
    set model_eyes [figures [python -m model eye $char --code $code --tap $tap --edge-tap $etap \
                                 --skew=$skew --trims $data_trims --calibrated-trims $data_cal]]
    set model_eye [model_figure $model_eyes model_eye_mv]
    puts "model_eye_mv = $model_eye"
    puts "model_eye_each_mv = [join [lmap k {0 1 2 3} { model_figure $model_eyes model_eye_d${k}_mv }] ,]"
    puts "model_threshold_shift_mv = [join [lmap k {0 1 2 3} { model_figure $model_eyes model_threshold_shift_d${k}_mv }] ,]"
    if {$eye <= 0} {
        # a closed eye: no model figure matches it
        puts "model_error_pct = 1000"
    } else {
        puts "model_error_pct = [format %.2f [expr {100.0 * abs($model_eye - $eye) / $eye}]]"
    }

    # lock point: the run's qualified edge votes against the model's at the
    # same codes, turned into time by the model's slope at the RTL's tap
    set at_codes [figures [python -m model report $char --codes-only --skew=$skew --code $code --tap $tap]]
    set slope [model_figure $at_codes vote_slope_per_ps]
    set lock [figures [python $py lock [file join $run votes.txt] --char $char --code $code --tap $tap \
                           --edge-tap $etap --skew=$skew --slope=$slope]]
    set offset [dict get $lock lock_offset_ps]
    dict for {key value} $lock { puts "$key = $value" }
    # the model's margins at the lane's codes, with the lane's own phase error
    # deducted and its lock offset moving room (later: more on the left)
    set shifted [figures [python -m model report $char --skew=$skew --code $code --tap $tap \
                              --spacing-ps [join $spacings ,] --lock-offset-ps=$offset]]
    foreach key {margin_left_ui margin_right_ui budget_phase_ps} {
        puts "$key = [model_figure $shifted $key]"
    }

    # R2: the words through the RTL's deserialiser and phase detector
    set replay [list --ui $::ui --vdd $::vdd --char $char --tap $tap --edge-tap $etap --skew=$skew --lock-code $code]
    set segments [list --segment $code:[format %.4e [expr {$from + $::r2_lead_ui * $::ui}]]:[format %.4e [expr {$stop - 2 * $::ui}]]]
    puts [python $py replay $run {*}$replay {*}$segments --out [file join $::dir replay_lane]]
    if {[llength $r2]} {
        lassign $r2 r2run below above
        lassign [r2_window] first jump second last
        set segments [list --segment $below:[format %.4e $first]:[format %.4e $jump] \
                          --segment $above:[format %.4e $second]:[format %.4e $last]]
        puts "# R2 run: the whole lane from power-up on the trained trims and taps, code $below\
            to [format %.3f [expr {$jump * 1e9}]] ns, then $above; the ck2 edges of each segment carry\
            decisions of that code alone"
        puts [python $py replay $r2run {*}$replay {*}$segments --out [file join $::dir replay_r2]]
    } else {
        puts "# R2 run skipped: it runs at $::r2_corner alone, at the nominal rate and wire load, with both dies on one rail"
    }
    set cpu [run_cpu $run]
    puts "lane_cpu_min = [format %.2f [expr {$cpu / 60.0}]]"
    if {[llength $r2]} { puts "r2_cpu_min = [format %.2f [expr {[run_cpu [lindex $r2 0]] / 60.0}]]" }
}

# ---------------------------------------------------------------- phases

# Spacings of p0..p7 and each edge sampler's offset from its data midpoint,
# from a run's wave.txt (benches/phases.py)
proc phase_figures {run from} {
    return [python $::root/benches/phases.py [file join $run wave.txt] --from $from --vdd $::vdd]
}

# The phases alone: a short whole-lane run at the defaults (trims at
# mid-scale; code, dtap and etap as given, else 0) with the lane's own
# mismatch seed, energy beside them
set phase_span 1.5e-9
set lane_options {}
proc bench_phases {} {
    set options [dict merge [defaults] $::lane_options]
    dict set options tstop [expr {$::warm + $::phase_span}]
    # the converters' and the divider's outputs too, to place a phase error
    dict set options probes {xclk.ci xclk.cib xclk.cq xclk.cqb xclk.d0 xclk.d1 xclk.d2 xclk.d3
        xclk.d4 xclk.d5 xclk.d6 xclk.d7}
    progress "lane for [expr {$::phase_span * 1e9}] ns after the warm-up, mismatch sigma $::mm_sigma V"
    set run [lane_run phases $options]
    run_all [list $run]
    puts "mm_sigma_v = $::mm_sigma"
    puts "pi_code = [dict get $options code]"
    puts "dfe_tap = [dict get $options dtap]"
    puts [phase_figures $run $::warm]
    puts [energy_figures [run_charges [measures $run]] $::vdd $::phase_span $::gbps [dict create driver $::vdd_tx]]
}
