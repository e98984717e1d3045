# Lane bench: the whole transistor lane, its own calibration, its code search
# and a checked PRBS7 run

# bench clock source (8 GHz at 16 Gb/s), per side
set clk_vcm 0.45
set clk_amp 0.20
set mm_sigma 0.01
# warm-up before anything is read, and the regeneration instant after the
# sampling clock's mid-swing crossing
set warm 1e-9
set regen 0.0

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

# Piecewise-linear source text for a bit list, edges of a fifth of a UI
proc pwl_bits {bits t0} {
    set edge [expr {0.2 * $::ui}]
    set level [expr {[lindex $bits 0] ? $::vdd : 0}]
    set points [list 0 $level]
    set k 0
    foreach bit $bits {
        set next [expr {$bit ? $::vdd : 0}]
        if {$next != $level} {
            set t [expr {$t0 + $k * $::ui}]
            lappend points [format %.4e $t] $level [format %.4e [expr {$t + $edge}]] $next
            set level $next
        }
        incr k
    }
    set text "pwl("
    set count 0
    foreach {t v} $points {
        append text " $t $v"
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

# ---------------------------------------------------------------- the deck

# The receiver die as both benches see it: termination, slice, clock path,
# the bench's reference and forwarded clock, and the control levels.
proc receiver {options} {
    set cal [dict get $options cal]
    set trims [dict get $options trims]
    set code [dict get $options code]
    set dtap [dict get $options dtap]
    set etap [dict get $options etap]

    append deck "vterm vdd_term 0 {vdd}\nvsmp vdd_smp 0 {vdd}\n"
    append deck "vclk vdd_clk 0 {vdd}\nvrt vdd_rt 0 {vdd}\n"
    append deck "xterm pad vdd_term 0 rx_term\n"

    # reference from the bench through 50 ohm
    append deck "vrefs refs 0 {0.75*vdd}\nrrefs refs ref 50\n"

    # forwarded clock: quadrature sines through 50 ohm onto 150 fF pads
    set f [expr {$::gbps * 0.5e9}]
    foreach {name phase} {ci 0 cq -90 cib 180 cqb 90} {
        append deck "v$name ${name}s 0 sin($::clk_vcm $::clk_amp $f 0 0 $phase)\n"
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
# (extra nets to write), from (start of the energy window).
proc lane_deck {options} {
    set tstop [dict get $options tstop]
    set skew [dict get $options skew]
    set from [dict get $options from]
    set probes [dict get $options probes]
    set bits [expr {int(ceil($tstop / $::ui)) + 2}]

    set deck "* sieslice lane\n"
    append deck [includes]
    append deck ".param mm_sigma=$::mm_sigma\n"
    append deck [receiver $options]

    # driver and aggressor, the aggressor on its own supply and termination
    append deck "vtx vdd_tx 0 {vdd}\nvagg vdd_agg 0 {vdd}\nven en 0 {vdd}\n"
    append deck "vdin dins 0 [pwl_bits [prbs7 $bits 0x7f] 0]\nrdin dins din 50\n"
    set agg [pwl_bits [prbs7 $bits 0x35] [expr {$skew * $::ui}]]
    append deck "vain ains 0 $agg\nrain ains ain 50\n"
    append deck "xtx din en txpad vdd_tx 0 tx_path\n"
    append deck "xagg ain en atxpad vdd_agg 0 tx_path\n"
    append deck "xchan txpad pad atxpad arxpad 0 pkg_channel\n"
    append deck "xaterm arxpad vdd_agg 0 rx_term\n"
    foreach net {txpad din ain atxpad arxpad} {
        append deck "cw_$net $net 0 {cwire}\n"
    }
    set outs {}
    for {set m 0} {$m < 16} {incr m} { lappend outs o$m }

    # run, energy, waveforms
    set waves [concat $outs {ck2 pad p0 p1 p2 p3 p4 p5 p6 p7} $probes]
    set vectors {}
    foreach net $waves { lappend vectors "v($net)" }
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append deck "tran 0.5p [format %.4e $tstop] 0 0.5p\n"
    foreach supply {vtx vterm vsmp vclk vrt} {
        append deck "meas tran q_$supply integ i($supply) from=[format %.4e $from] to=[format %.4e $tstop]\n"
    }
    append deck "wrdata wave.txt [join $vectors]\n"
    append deck "echo sieslice run complete\n.endc\n.end\n"

    return [list $deck $waves]
}

# ---------------------------------------------------------------- sampler probes

# Summer outputs of the data samplers, the nets the eye is read on
proc eye_probes {} {
    set probes {}
    foreach j {0 2 4 6} {
        if {"rx_sampler" in $::behav} {
            lappend probes xslice.xs$j.x
        } else {
            lappend probes xslice.xs$j.xsum.op xslice.xs$j.xsum.on
        }
    }
    return $probes
}

proc decision_probes {} {
    set probes {}
    for {set j 0} {$j < 8} {incr j} { lappend probes xslice.q$j }
    return $probes
}

# ---------------------------------------------------------------- runs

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
                tstop [expr {$::warm + 2.3e-9}] skew 0.0 from $::warm probes {}]
}

# Calibration: SAR over the six trim bits, all eight samplers at once, through
# the real pass switch with the line driven.  Then the final code and one LSB
# up must give opposite majorities: a reversal.
proc calibrate {} {
    set trims {0 0 0 0 0 0 0 0}
    set options [defaults]
    dict set options cal 1
    dict set options tstop [expr {$::warm + 1e-9}]
    dict set options probes [decision_probes]
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set trial {}
        foreach code $trims { lappend trial [expr {$code | (1 << $bit)}] }
        dict set options trims $trial
        set run [lane_run cal_bit$bit $options]
        run_all [list $run]
        set ones [python $::root/benches/lane_check.py decisions $run $::warm]
        set next {}
        foreach code $trial share $ones {
            # a majority of ones means the threshold is still low: keep the bit
            lappend next [expr {$share > 0.5 ? $code : ($code & ~(1 << $bit))}]
        }
        set trims $next
        progress "calibration bit $bit: trims $trims (share of ones $ones)"
    }
    set up {}
    foreach code $trims { lappend up [expr {min($code + 1, 63)}] }
    set runs {}
    foreach {name codes} [list cal_final $trims cal_up $up] {
        dict set options trims $codes
        lappend runs [lane_run $name $options]
    }
    run_all $runs
    set low [python $::root/benches/lane_check.py decisions [lindex $runs 0] $::warm]
    set high [python $::root/benches/lane_check.py decisions [lindex $runs 1] $::warm]
    set reversals 0
    foreach a $low b $high {
        if {$a > 0.5 && $b <= 0.5} { incr reversals }
    }
    return [list $trims $reversals $low $high]
}

# The bring-up retimer has its own bit order: let the checker fit it
proc map_args {} {
    if {"rx_retime" in $::behav} { return {--map any} }
    return {}
}

# Eye and errors of a short run at given codes
proc score {run} {
    set out [python $::root/benches/lane_check.py check $run --ui $::ui --from $::warm \
                 --regen $::regen {*}[map_args]]
    set result {}
    foreach line [split $out "\n"] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)} $line -> key value]} { dict set result $key $value }
    }
    return $result
}

proc sweep {label key values options} {
    set runs {}
    foreach value $values {
        dict set options $key $value
        lappend runs [lane_run ${label}_$value $options]
    }
    run_all $runs
    set best {}
    set best_eye -1e9
    foreach value $values run $runs {
        set result [score $run]
        set eye [dict get $result eye_mv]
        set errors [dict get $result errors]
        progress "$label $key=$value: eye $eye mV, errors $errors"
        # rank by eye, errors first
        set rank [expr {$eye - 1000.0 * $errors}]
        if {$rank > $best_eye} { set best_eye $rank; set best $value }
    }
    return $best
}

# Votes of a short run: late minus early
proc vote {run} {
    set out [python $::root/benches/lane_check.py votes $run --ui $::ui --from $::warm]
    regexp {late = (\d+)} $out -> late
    regexp {early = (\d+)} $out -> early
    return [expr {$late - $early}]
}

# Run the lane at each code and record late minus early in votes(code)
proc phase_round {options codes} {
    set runs {}
    foreach code $codes {
        dict set options code [expr {$code % 64}]
        lappend runs [lane_run phase_$code $options]
    }
    run_all $runs
    foreach code $codes run $runs {
        set ::votes($code) [vote $run]
        progress "phase code $code: late minus early $::votes($code)"
    }
}

# Interpolator code by the edge samplers, as a bang-bang loop would lock.
# The votes repeat every UI (32 codes), early below a lock point and late
# above it: find the early-to-late step at 8, then 2, then 1 code.
proc phase_search {options} {
    array unset ::votes
    phase_round $options {0 8 16 24}
    set early -1
    foreach code {0 8 16 24} {
        set next [expr {$code + 8}]
        set later [expr {$next == 32 ? $::votes(0) : $::votes($next)}]
        if {$::votes($code) < 0 && $later >= 0} { set early $code; break }
    }
    if {$early < 0} { fail "phase search: the votes never turn from early to late" }
    set ::votes([expr {$early + 8}]) [expr {$early + 8 == 32 ? $::votes(0) : $::votes([expr {$early + 8}])}]

    phase_round $options [list [expr {$early + 2}] [expr {$early + 4}] [expr {$early + 6}]]
    foreach d {2 4 6} {
        if {$::votes([expr {$early + $d}]) < 0} { set last [expr {$early + $d}] }
    }
    if {[info exists last]} { set early $last }

    phase_round $options [list [expr {$early + 1}]]
    if {$::votes([expr {$early + 1}]) < 0} { incr early }
    set late [expr {$early + 1}]
    if {![info exists ::votes($late)]} { set ::votes($late) 0 }

    # the lock lies between the last early code and the first late one
    set code [expr {abs($::votes($early)) <= abs($::votes($late)) ? $early : $late}]
    return [expr {$code % 64}]
}

proc bench_lane {} {
    progress "calibration through the pass switch, line driven"
    lassign [calibrate] trims reversals low high
    puts "cal_trims = [join $trims ,]"
    puts "cal_reversals = $reversals"

    progress "phase search by the edge samplers, then the tap, then the aggressor phase"
    set options [defaults]
    dict set options trims $trims
    dict set options probes [eye_probes]
    set code [phase_search $options]
    dict set options code $code
    set tap [sweep tap dtap {0 4 8 12} $options]
    dict set options dtap $tap

    # aggressor phase: keep the worse (smaller eye)
    set runs {}
    set skews {0.0 0.5}
    foreach skew $skews {
        dict set options skew $skew
        lappend runs [lane_run skew_$skew $options]
    }
    run_all $runs
    set worst 0.0
    set worst_eye 1e9
    foreach skew $skews run $runs {
        set eye [dict get [score $run] eye_mv]
        progress "aggressor skew $skew UI: eye $eye mV"
        if {$eye < $worst_eye} { set worst_eye $eye; set worst $skew }
    }
    puts "pi_code = $code"
    puts "dfe_tap = $tap"
    puts "aggressor_skew_ui = $worst"

    # the checked run: at least 127 data bits after warm-up (17 words of 8)
    progress "PRBS7 run with the codes found"
    dict set options skew $worst
    dict set options tstop [expr {$::warm + 18 * 8 * $::ui + 2e-10}]
    set run [lane_run final $options]
    run_all [list $run]
    set png [expr {[info exists ::env(SIESLICE_PNG)] ? $::env(SIESLICE_PNG) : ""}]
    set extra {}
    if {$png ne ""} { set extra [list --png $png] }
    puts [python $::root/benches/lane_check.py check $run --ui $::ui --from $::warm \
              --regen $::regen {*}[map_args] {*}$extra]

    # energy from the IP's own supplies over the checked window
    set m [measures $run]
    set span [expr {[dict get $options tstop] - $::warm}]
    set total 0.0
    foreach {supply part} {vtx driver vterm termination vsmp samplers vclk clock_path vrt retime} {
        set power [expr {-[dict get $m q_$supply] * $::vdd / $span}]
        set energy [expr {$power / ($::gbps * 1e9) * 1e12}]
        set total [expr {$total + $energy}]
        puts "energy_${part}_pj_bit = [format %.4f $energy]"
    }
    puts "energy_pj_bit = [format %.4f $total]"
}
