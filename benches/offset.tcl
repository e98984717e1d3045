# Offset bench: sampler offsets over the mismatch set

# One deck a mismatch seed, eight samplers a deck, each with its own input
# through 25 ohm onto a die pad, its own reference through 50 ohm onto
# 1 pF, and its own clock buffers from ideal bench edges.  All eight share
# one clock phase, so one pause a 4 GHz period reads every decision and sets
# every sampler's next level, trim and tap.  One continuous transient a deck
# holds the calibration and every threshold search: the pauses are
# `stop when time > t` (at a 1 ps step `time = t` is met only once).
#
# Calibration is the RTL's: with the line driven and the pass switch open,
# a successive approximation on the trim from a majority of decisions a
# step, then dithering by one code that must reverse.  Thresholds are binary
# searches on the bench input, one decision a step: a noise-free transient
# is deterministic, so a repeated decision says nothing new.  The previous
# decision (the tap pair's gates dp, dn) comes from bench sources.
#
# One more deck holds samplers forced to trims across the range, mismatch
# off, with no calibration: each threshold at tap code zero and after a one
# and a zero at the tap codes, so the tap pair's shift with the trim alone
# is read (design review J8).

set offset_seeds {1 2 3 4}
set offset_samplers 8
# the forced deck's trims, one sampler each; 32 is the reference
set offset_forced_trims {8 16 32 48 56}
# 4 GHz periods from power-up before the first decision that counts
set offset_warm 2
# decisions a calibration step, the RTL's majority
set offset_majority 3
set offset_dither 4
set offset_reversals_needed 2
# The pause sits this far into a period, 25 ps after the falling edge: the
# SR latch holds the decision while the summer precharges, and the levels
# and trims set here have 100 ps to settle before the next clock edge.
set offset_read 0.6
set offset_first 250e-12
set offset_edge 15e-12

# Time step.  Every sampler of a deck runs on one clock phase, so a period
# holds two busy windows, the evaluation and latching after the rising edge
# and the precharge after the falling edge, and two quiet stretches.  A
# pacer holds the step within each window; outside them it may grow to
# offset_step.  Windows: start, end (periods after the rising ideal edge)
# and step, by corner, each 0.02 to 0.04 of a period past the last node
# that moves faster than 10 mV/ps (0.5 ps runs of seed 1: tt; ss with every
# wire doubled; ff).  ngspice stops on a small time step with 2.5 ps in
# the evaluation window at tt, and with 2 ps there or 6 ps in the
# precharge window at ff, as every ff deck did at a 2 ps maximum step.
# Since the sampler repair the latch's output inverters settle later: at tt
# every seed deck stopped 0.26 to 0.28 of a period in, so each first window
# is 0.08 of a period longer.
set offset_step 20e-12
set offset_windows {
    tt {{0.0 0.32 2e-12} {0.5 0.74 6e-12}}
    ss {{0.0 0.44 2e-12} {0.5 0.82 6e-12}}
    ff {{0.0 0.30 1.5e-12} {0.5 0.72 3e-12}}
}
# pacer sines: amplitude (V) and step as a fraction of their period
set offset_pace_volts 10
set offset_pace_factor 0.133
set offset_pace_ramp 10e-12

# Threshold searches: bracket half-width (mV) and final bracket width (mV).
# The untrimmed search is centred on the trimmed threshold plus the
# calibrated code's distance from mid-scale times a guessed trim step, the
# first tap code's searches on the trimmed threshold plus or minus the code
# times a guessed tap step (both from a first run at tt; the trim's step is
# guessed apart below and above mid-scale, where the summer's transfer is
# steeper): a search whose threshold lies outside its bracket ends at an end
# of it and is reported.
# A sampler pinned at an end of the trim keeps its untrimmed threshold in
# the bracket this way.  At tt, ss and ff these centres came within 6.75 mV
# (untrimmed) and 9.75 mV (tap code 15) of every threshold (offset runs of
# the tree at commit be9a13f), so 16 mV brackets leave room; the tap's are
# 32 mV since the sampler repair, whose transfer bends after a zero.  A second tap
# code's searches are centred on the first code's thresholds scaled to
# their code (within 2.25 mV at ss in the same runs, so 8 mV).  The forced
# deck guesses no step, as its trims reach further than any guess holds
# when the trim and tap capacitors are rescaled: tap code zero is searched
# about zero and the first tap code about it, each within 256 mV, more
# than the line's swing.
set offset_resolution_mv 0.5
set offset_brackets {residual 16 untrimmed 16 tap 32 next_tap 8 forced 256}
set offset_trim_guess_mv {3.5 2.5}
set offset_tap_guess_mv 3.0
# Tap code 15 and the model's tap code at each corner, as the lane bench's
# model chose them on these circuits (standalone lane runs of commits a79027d
# at tt, 78c49ef at ss, 52a43f0 at ff; the CI of 3c42670 had 13 at ss); at tt and
# ff they are one search.  This bench runs no model, so a new code is
# copied here by hand.
set offset_full_tap 15
set offset_model_tap {tt 15 ss 14 ff 15}

# Steps of a binary search that halves 2*bracket down to the resolution
proc search_steps {bracket resolution} {
    set steps 0
    set width [expr {2.0 * $bracket}]
    while {$width > $resolution + 1e-12} {
        set width [expr {$width / 2.0}]
        incr steps
    }
    return $steps
}

# ---------------------------------------------------------------- the deck

# Line data for calibration: PRBS7 between the line's levels (vdd/2 and
# vdd at the pad), then the reference level from stop on
proc offset_line {stop} {
    set edge [expr {0.2 * $::ui}]
    set bits [prbs7 [expr {int($stop / $::ui)}] 0x7f]
    set low {0.5*vdd}
    set high {vdd}
    set level [expr {[lindex $bits 0] ? $high : $low}]
    set points [list 0 0 100e-12 "{$level}"]
    set k 0
    foreach bit $bits {
        set next [expr {$bit ? $high : $low}]
        set t [expr {$k * $::ui}]
        if {$next ne $level && $t > 100e-12} {
            lappend points [format %.5e $t] "{$level}" [format %.5e [expr {$t + $edge}]] "{$next}"
            set level $next
        }
        incr k
    }
    set t [expr {$k * $::ui}]
    lappend points [format %.5e $t] "{$level}" [format %.5e [expr {$t + $edge}]] "{0.75*vdd}"
    return [pwl_text $points]
}

# A deck of offset_samplers samplers at mismatch seed seed, calibrated;
# with forced trims, one sampler a trim, mismatch-free and in data mode
# throughout, the line at the reference level
proc offset_deck {seed control switch stop {forced {}}} {
    set period [expr {4 * $::ui}]
    set ::offset_bank [expr {[llength $forced] ? [llength $forced] : $::offset_samplers}]
    if {[llength $forced]} {
        set deck "* sieslice offset forced trims [join $forced]\n"
    } else {
        set deck "* sieslice offset seed $seed\n"
    }
    # ngspice keeps a deck's first seed: this one comes before the header's
    append deck ".option seed=$seed\n"
    append deck ".include $::header\n.include $::netlist\n.option rshunt=1e12\n"
    append deck ".include $::root/lane/pkg.sp\n.include $::root/lane/rx_sampler.sp\n"
    append deck ".param mm_sigma=[expr {[llength $forced] ? 0 : $::mm_sigma}]\n"
    if {[info exists ::sampler_wire]} { append deck ".param sampler_wire=$::sampler_wire\n" }
    foreach {source net} {vsmp vdd_smp vclk vdd_clk} {
        append deck "$source $net 0 [ramp vdd]\n"
    }
    append deck "vrefs refs 0 [ramp 0.75*vdd]\n"
    if {[llength $forced]} {
        append deck "vline line 0 [ramp 0.75*vdd]\n"
    } else {
        append deck "vline line 0 [offset_line $switch]\n"
    }

    # ideal edges: the summer's clock and its reset, through clkbuf
    set high [expr {$period / 2 - $::offset_edge}]
    foreach {name delay} [list a 0 b [expr {$period / 2}]] {
        set start [expr {$::offset_first + $delay}]
        append deck "vck$name ck${name}s 0 pulse(0 {vdd} [format %.5e $start] $::offset_edge\
            $::offset_edge [format %.5e $high] [format %.5e $period])\n"
    }

    # shared controls: calibration, tap code, previous decision (zero)
    append deck "vcal cal 0 [expr {[llength $forced] ? 0 : "{vdd}"}]\n"
    for {set b 0} {$b < 4} {incr b} { append deck "vtap$b tap$b 0 0\n" }
    append deck "vdp dp 0 0\nvdn dn 0 {vdd}\n"
    set nets {cal dp dn tap0 tap1 tap2 tap3}

    foreach j [offset_range] {
        # bench input: the line plus this sampler's level, 25 ohm, die pad
        append deck "vd$j ins$j line 0\nrin$j ins$j in$j 25\nxpad$j in$j 0 die_pad\n"
        # reference: 50 ohm from the bench onto the slice's 1 pF
        append deck "rref$j refs ref$j 50\ncref$j ref$j 0 {1p*cfac}\n"
        append deck "xcka$j ckas cka$j vdd_clk 0 clkbuf\nxckb$j ckbs ckb$j vdd_clk 0 clkbuf\n"
        # trim at mid-scale (32) until the search sets it, or forced
        set trim [expr {[llength $forced] ? [lindex $forced $j] : 32}]
        set trims {}
        for {set b 0} {$b < 6} {incr b} {
            append deck "vtr${j}_$b tr${j}_$b 0 [expr {[bit_of $trim $b] ? "{vdd}" : 0}]\n"
            lappend trims tr${j}_$b
        }
        append deck "xs$j in$j ref$j cal cka$j ckb$j dp dn tap0 tap1 tap2 tap3 [join $trims]\
            out$j outb$j vdd_smp 0 rx_sampler\n"
        lappend nets in$j ref$j cka$j ckb$j out$j outb$j
    }
    foreach net $nets { append deck "cw_$net $net 0 {cwire}\n" }
    append deck [offset_pacers $stop]

    append deck ".control\nset num_threads=1\noption numdgt=7\n"
    append deck "save [join [lmap j [offset_range] { format v(out%d) $j }]]\n"
    append deck $control
    append deck "echo sieslice run complete\n.endc\n.end\n"
    unset ::offset_bank
    return $deck
}

# Pacers: in each window, three sines 120 degrees apart, each across 1 fF,
# whose truncation error holds the step to about offset_pace_factor of
# their period (three phases keep it steady where one sine's slope turns).
# They touch no other node.  The gate ramps over offset_pace_ramp, from the
# time in the period computed in the source.  A window opens on a
# breakpoint, where the step is cut to land: the quiet stretch's long step
# would otherwise run into the clock edge.
proc offset_pacers {stop} {
    set period [expr {4 * $::ui}]
    set windows [offset_corner_windows]
    set ramp $::offset_pace_ramp
    set times {}
    for {set p -1} {$::offset_first + $p * $period < $stop} {incr p} {
        foreach window $windows {
            set at [expr {$::offset_first + ($p + [lindex $window 0]) * $period}]
            if {$at > 0 && $at < $stop} { lappend times $at }
        }
    }
    set points {}
    foreach at [lsort -real $times] { lappend points [format %.5e $at] 0 }
    set text "vbreak break 0 [pwl_text $points]\nrbreak break 0 1k\n"
    set i 0
    foreach window $windows {
        lassign $window start end step
        set open [format %.5e [expr {$::offset_first + $start * $period}]]
        set width [expr {($end - $start) * $period}]
        set phase [format {((time - %s) - %.5e*floor((time - %s)/%.5e))} $open $period $open $period]
        set inside [format {min(%s/%.5e, (%.5e - %s)/%.5e)} $phase $ramp $width $phase $ramp]
        # the first window also paces the power-up
        set gate "(time < $open ? [expr {$i == 0 ? 1 : 0}] : max(0, min(1, $inside)))"
        set frequency [format %.5e [expr {$::offset_pace_factor / $step}]]
        for {set k 0} {$k < 3} {incr k} {
            append text "bpace${i}_$k pace${i}_$k 0 v = $::offset_pace_volts*sin(6.283185*$frequency*time\
                + [expr {$k * 2.094395}])*$gate\n"
            append text "cpace${i}_$k pace${i}_$k 0 1f\n"
        }
        incr i
    }
    return $text
}

# The windows at this corner, checked: each within one period, in order,
# apart, with a step above zero
proc offset_corner_windows {} {
    set corner $::env(SIGNOFF_CORNER)
    if {![dict exists $::offset_windows $corner]} { fail "offset: no time step windows for corner $corner" }
    set windows [dict get $::offset_windows $corner]
    if {![llength $windows]} { fail "offset: no time step windows for corner $corner" }
    set last -1.0
    foreach window $windows {
        if {[llength $window] != 3} { fail "offset: window \"$window\" is not start end step" }
        lassign $window start end step
        foreach value $window {
            if {![string is double -strict $value]} { fail "offset: window \"$window\" is not start end step" }
        }
        if {$start < 0 || $end <= $start || $step <= 0 || $start < $last} {
            fail "offset: window \"$window\" at $corner is out of order or empty"
        }
        set last $end
    }
    if {$last - [lindex $windows 0 0] >= 1.0} { fail "offset: windows at $corner span a period or more" }
    return $windows
}

# The samplers of the deck being written: offset_bank while a forced deck
# is, offset_samplers otherwise
proc offset_range {} {
    set count [expr {[info exists ::offset_bank] ? $::offset_bank : $::offset_samplers}]
    set list {}
    for {set j 0} {$j < $count} {incr j} { lappend list $j }
    return $list
}

# ---------------------------------------------------------------- control text

# The control text is built pause by pause: offset_pause ends one period
# and reads every decision into d$j (and counts unsettled reads);
# the text after it acts before the next period.
proc offset_pause {} {
    set period [expr {4 * $::ui}]
    set p $::offset_period
    incr ::offset_period
    set until [format %.5e [expr {$::offset_first + ($p + $::offset_read) * $period}]]
    set text "stop when time > $until\n"
    if {$p == $::offset_warm} {
        append text "tran $::offset_step @TSTOP@ 0 $::offset_step uic\n"
    } else {
        append text "resume\n"
    }
    append text "delete all\nlet n = length(time) - 1\n"
    foreach j [offset_range] {
        append text "let d$j = v(out$j)\[n\]\n"
        append text "if d$j > vlow\n if d$j < vhigh\n  let unsettled = unsettled + 1\n end\nend\n"
    }
    return $text
}

# Skip a period: its decisions are not read
proc offset_skip {} { incr ::offset_period }

# Set every sampler's trim sources to the code in variable name$j
proc offset_trims {name} {
    set text ""
    foreach j [offset_range] {
        for {set b 0} {$b < 6} {incr b} {
            append text "let bit = floor($name$j/[expr {1 << $b}]) - 2*floor($name$j/[expr {2 << $b}])\n"
            append text "if bit > 0.5\n alter vtr${j}_$b dc = $::vdd\nelse\n alter vtr${j}_$b dc = 0\nend\n"
        }
    }
    return $text
}

# Tap code and previous decision, shared by the eight samplers
proc offset_taps {code previous} {
    set text ""
    for {set b 0} {$b < 4} {incr b} {
        append text "alter vtap$b dc = [expr {[bit_of $code $b] ? $::vdd : 0}]\n"
    }
    append text "alter vdp dc = [expr {$previous ? $::vdd : 0}]\n"
    append text "alter vdn dc = [expr {$previous ? 0 : $::vdd}]\n"
    return $text
}

# Each sampler's bench input to level$j mV above the reference
proc offset_levels {} {
    set text ""
    foreach j [offset_range] {
        append text "let volts = level$j/1000\nalter vd$j dc = \$&volts\n"
    }
    return $text
}

# One calibration step's decisions: ones$j counts each sampler's ones over
# offset_majority periods
proc offset_votes {} {
    set text ""
    foreach j [offset_range] { append text "let ones$j = 0\n" }
    for {set k 0} {$k < $::offset_majority} {incr k} {
        append text [offset_pause]
        foreach j [offset_range] { append text "if d$j > vhalf\n let ones$j = ones$j + 1\nend\n" }
    }
    return $text
}

# Calibration: successive approximation over the six trim bits from a
# majority of decisions, then dithering by one code; leaves code$j and
# rev$j.  A one means the threshold is still below the input: keep the bit.
proc offset_calibration {} {
    set need [expr {$::offset_majority / 2 + 1}]
    set text ""
    foreach j [offset_range] { append text "let code$j = 0\nlet trial$j = 32\n" }
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        append text [offset_votes]
        foreach j [offset_range] {
            append text "if ones$j >= $need\n let code$j = trial$j\nend\n"
            if {$bit > 0} { append text "let trial$j = code$j + [expr {1 << ($bit - 1)}]\n" }
        }
        append text [offset_trims [expr {$bit > 0 ? "trial" : "code"}]]
    }

    # dithering: up a code after a majority of ones, down after zeros,
    # within 0..63; a reversal is a step against the one before
    # the code the approximation left, and each move as a digit (2 up, 1 down)
    foreach j [offset_range] { append text "let way$j = 0\nlet rev$j = 0\nlet sar$j = code$j\nlet moves$j = 0\n" }
    for {set step 0} {$step < $::offset_dither} {incr step} {
        append text [offset_votes]
        foreach j [offset_range] {
            append text "if ones$j >= $need\n let dstep = 1\nelse\n let dstep = -1\nend\n"
            append text "if way$j * dstep < 0\n let rev$j = rev$j + 1\nend\n"
            append text "let way$j = dstep\nlet moves$j = moves$j*10 + (dstep + 3)/2\n"
            append text "let ncode = code$j + dstep\nif ncode >= 0\n if ncode <= 63\n  let code$j = ncode\n end\nend\n"
        }
        append text [offset_trims code]
    }
    foreach j [offset_range] {
        append text "echo cal_code$j = \$&code$j\necho cal_rev$j = \$&rev$j\n"
        append text "echo cal_sar$j = \$&sar$j\necho cal_moves$j = \$&moves$j\n"
    }
    return $text
}

# A binary search of every sampler's threshold, named name: the levels
# start at centre$j (set by the caller) within +-bracket mV.  The caller has
# set the trims and taps; the first level is applied here.  After the last
# decision lo$j and hi$j bracket the threshold; they are echoed as
# name_lo$j, name_hi$j with name_centre$j and name_bracket.
proc offset_search {name bracket} {
    set steps [search_steps $bracket $::offset_resolution_mv]
    set text ""
    foreach j [offset_range] {
        append text "let lo$j = centre$j - $bracket\nlet hi$j = centre$j + $bracket\n"
        append text "let level$j = centre$j\n"
    }
    append text [offset_levels]
    for {set k 0} {$k < $steps} {incr k} {
        append text [offset_pause]
        foreach j [offset_range] {
            # a one: the input is above the threshold
            append text "if d$j > vhalf\n let hi$j = level$j\nelse\n let lo$j = level$j\nend\n"
            append text "let level$j = (lo$j + hi$j)/2\n"
        }
        if {$k < $steps - 1} { append text [offset_levels] }
    }
    foreach j [offset_range] {
        append text "echo ${name}_lo$j = \$&lo$j\necho ${name}_hi$j = \$&hi$j\n"
        append text "echo ${name}_centre$j = \$&centre$j\n"
    }
    append text "echo ${name}_bracket = $bracket\necho ${name}_steps = $steps\n"
    return $text
}

# Tap codes searched at this corner
proc offset_tap_codes {} {
    set corner $::env(SIGNOFF_CORNER)
    if {![dict exists $::offset_model_tap $corner]} { fail "offset: no model tap code for corner $corner" }
    return [lsort -unique -integer -decreasing [list $::offset_full_tap [dict get $::offset_model_tap $corner]]]
}

# The whole control text of a deck; returns it with the time at which the
# pass switch closes (the line stops toggling there)
proc offset_control {} {
    set period [expr {4 * $::ui}]
    set ::offset_period $::offset_warm
    set text "let vhalf = [expr {$::vdd / 2}]\nlet vlow = [expr {$::vdd / 4}]\n"
    append text "let vhigh = [expr {3 * $::vdd / 4}]\nlet unsettled = 0\n"
    append text [offset_calibration]

    # data mode: the pass switch closes, one period to settle
    set switch [expr {$::offset_first + $::offset_period * $period}]
    append text "alter vcal dc = 0\n"
    offset_skip

    # trimmed, taps at zero
    set brackets $::offset_brackets
    foreach j [offset_range] { append text "let centre$j = 0\n" }
    append text [offset_search residual [dict get $brackets residual]]
    foreach j [offset_range] { append text "let trimmed$j = (lo$j + hi$j)/2\n" }

    # untrimmed: mid-scale, centred where the calibrated code says from the
    # trimmed threshold, moved by whole resolution steps to keep the grid
    set step $::offset_resolution_mv
    foreach j [offset_range] {
        append text "let mid$j = 32\n"
        lassign $::offset_trim_guess_mv below above
        append text "let below$j = code$j lt 32\n"
        append text "let centre$j = (32 - code$j) * (below$j * $below + (1 - below$j) * $above)\
            + $step*floor(trimmed$j/$step)\n"
    }
    append text [offset_trims mid]
    append text [offset_search untrimmed [dict get $brackets untrimmed]]
    append text [offset_trims code]

    # calibrated trim at each tap code
    append text [offset_tap_searches trimmed tap $::offset_tap_guess_mv]
    append text "echo unsettled_reads = \$&unsettled\n"
    set stop [expr {$::offset_first + $::offset_period * $period}]
    set text [string map [list @TSTOP@ [format %.5e $stop]] $text]
    return [list $text $switch $stop]
}

# Thresholds at each tap code, previous decision one then zero, about each
# sampler's tap-0 threshold in variable base$j: the first code's searches
# within the bracket named first, centred guess mV a code away, each kept
# as first_one$j, first_zero$j; a second code's centred on them scaled to
# its code
proc offset_tap_searches {base first_bracket guess} {
    set text ""
    set first {}
    foreach code [offset_tap_codes] {
        foreach previous {1 0} {
            set sign [expr {$previous ? "+" : "-"}]
            set kept [expr {$previous ? "first_one" : "first_zero"}]
            append text [offset_taps $code $previous]
            foreach j [offset_range] {
                if {$first eq "" && $guess == 0} {
                    append text "let centre$j = $base$j\n"
                } elseif {$first eq ""} {
                    append text "let centre$j = $base$j $sign [expr {$code * $guess}]\n"
                } else {
                    append text "let centre$j = $base$j + ($kept$j - $base$j) * $code / $first\n"
                }
            }
            set bracket [dict get $::offset_brackets [expr {$first eq "" ? $first_bracket : "next_tap"}]]
            append text [offset_search tap${code}_prev$previous $bracket]
            if {$first eq ""} {
                foreach j [offset_range] { append text "let $kept$j = (lo$j + hi$j)/2\n" }
            }
        }
        if {$first eq ""} { set first $code }
    }
    return $text
}

# The forced deck's control text: no calibration, the pass switch closed
# from the start; the threshold at tap code zero, then the tap codes about
# it, with no guessed step.  Returns the text and the time at which it ends.
proc offset_forced_control {} {
    set period [expr {4 * $::ui}]
    set forced $::offset_forced_trims
    foreach trim $forced {
        if {![string is integer -strict $trim] || $trim < 0 || $trim > 63} { fail "offset: forced trim $trim is not a code" }
    }
    set ::offset_bank [llength $forced]
    set ::offset_period $::offset_warm
    set text "let vhalf = [expr {$::vdd / 2}]\nlet vlow = [expr {$::vdd / 4}]\n"
    append text "let vhigh = [expr {3 * $::vdd / 4}]\nlet unsettled = 0\n"
    foreach j [offset_range] trim $forced {
        append text "echo forced_trim$j = $trim\nlet centre$j = 0\n"
    }
    append text [offset_search tap0 [dict get $::offset_brackets forced]]
    foreach j [offset_range] { append text "let zero$j = (lo$j + hi$j)/2\n" }
    append text [offset_tap_searches zero forced 0]
    append text "echo unsettled_reads = \$&unsettled\n"
    set stop [expr {$::offset_first + $::offset_period * $period}]
    set text [string map [list @TSTOP@ [format %.5e $stop]] $text]
    unset ::offset_bank
    return [list $text $stop]
}

# ---------------------------------------------------------------- the bench

proc bench_offset {} {
    set codes [offset_tap_codes]
    set model_tap [dict get $::offset_model_tap $::env(SIGNOFF_CORNER)]
    lassign [offset_control] control switch stop
    lassign [offset_forced_control] forced_control forced_stop
    set runs {}
    foreach seed $::offset_seeds {
        lappend runs [new_run seed_$seed [offset_deck $seed $control $switch $stop]]
    }
    set forced [new_run forced_trims [offset_deck [lindex $::offset_seeds 0] $forced_control 0 \
                                         $forced_stop $::offset_forced_trims]]
    progress "offset: [llength $runs] decks of $::offset_samplers samplers,\
        [format %.2f [expr {$stop * 1e9}]] ns each, and one of [llength $::offset_forced_trims]\
        at forced trims, [format %.2f [expr {$forced_stop * 1e9}]] ns, $::workers at a time"
    set start [clock milliseconds]
    run_all [list {*}$runs $forced]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]

    set args [list report --samplers $::offset_samplers --tap-codes [join $codes ,] \
                  --model-tap $model_tap --resolution $::offset_resolution_mv \
                  --reversals-needed $::offset_reversals_needed --json [file join $::dir offset.json] \
                  --forced [file join $forced run.log] --forced-trims [join $::offset_forced_trims ,] \
                  --forced-json [file join $::dir offset_forced.json]]
    set cpu 0.0
    foreach seed $::offset_seeds run $runs {
        lappend args --run $seed=[file join $run run.log]
        set seconds [run_cpu $run]
        set cpu [expr {$cpu + $seconds}]
        puts "cpu_min_seed$seed = [format %.2f [expr {$seconds / 60.0}]]"
    }
    set seconds [run_cpu $forced]
    set cpu [expr {$cpu + $seconds}]
    puts "cpu_min_forced = [format %.2f [expr {$seconds / 60.0}]]"
    puts [python $::root/benches/offset.py {*}$args]
    puts "mm_sigma_v = $::mm_sigma"
    puts "forced_mm_sigma_v = 0"
    if {[info exists ::sampler_wire]} { puts "sampler_wire = $::sampler_wire" }
    puts "offset_ns = [format %.3f [expr {$stop * 1e9}]]"
    puts "offset_forced_ns = [format %.3f [expr {$forced_stop * 1e9}]]"
    puts "offset_wall_s = [format %.0f $wall]"
    puts "offset_cpu_min = [format %.2f [expr {$cpu / 60.0}]]"
}
