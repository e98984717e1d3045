# Lane bench: the whole transistor lane, its own calibration, its code search
# and a checked PRBS7 run

# forwarded clock per leg (8 GHz at 16 Gb/s): what an SST clock lane gives
# into a vdd termination after the package, 0.2 V peak to peak about 0.75 vdd
set clk_vcm {0.75*vdd}
set clk_amp 0.10
set mm_sigma 0.01
# warm-up before anything is read, and the regeneration instant after the
# sampling clock's mid-swing crossing
set warm 0.8e-9
set regen 0.0
# tap worth a code at the summer input (sampler bench, tt and ss: 2.43 and 2.47 mV)
set tap_mv 2.45
# The summer samples about 7 ps after its clock's mid-swing crossing: the
# edge samplers' votes locked 3.5 codes before the pad's own eye centre on
# the tt lane.  The short runs round the estimate by two codes either way.
set aperture 7e-12
# The retimer's words lag the samplers by about two 4 GHz cycles: words are
# checked from this long after the warm-up, so none holds a power-up decision
set pipeline 0.6e-9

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

proc ramp {level} { return "pwl(0 0 100p {$level})" }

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
    append deck "vrefs refs 0 [ramp 0.75*vdd]\nrrefs refs ref 50\n"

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
# agg_data (bit lists, bit k launched at k ui), mm_sigma, extra (deck lines)
# and control.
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
    append deck "vtx vdd_tx 0 [ramp vdd]\nvagg vdd_agg 0 [ramp vdd]\nven en 0 {vdd}\n"
    # PRBS7 on both lines unless the options give the bits (data, agg_data)
    set data [prbs7 $bits 0x7f]
    if {[dict exists $options data]} { set data [dict get $options data] }
    set agg_data [prbs7 $bits 0x35]
    if {[dict exists $options agg_data]} { set agg_data [dict get $options agg_data] }
    append deck "vdin dins 0 [pwl_bits $data 0]\nrdin dins din 50\n"
    set agg [pwl_bits $agg_data [expr {$skew * $::ui}]]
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
    append deck "tran 0.5p [format %.4e $tstop] 0 0.5p uic\n"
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
            lappend probes xslice.xs$j.op xslice.xs$j.on xslice.xs$j.xregen.ckd
        }
    }
    return $probes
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

proc calibrate {} {
    set half [expr {$::vdd / 2}]
    set steps [expr {6 + $::cal_dither}]
    set stop [expr {$::warm + $steps * $::cal_step}]
    set control ""
    for {set j 0} {$j < 8} {incr j} { append control "let code$j = 0\n" }
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set until [format %.4e [expr {$::warm + (6 - $bit) * $::cal_step}]]
        if {$bit < 5} {
            for {set j 0} {$j < 8} {incr j} { append control "alter vtr${j}_$bit dc = $::vdd\n" }
        }
        append control "stop when time = $until\n"
        append control [expr {$bit == 5 ? "tran 0.5p [format %.4e $stop] 0 0.5p uic\n" : "resume\n"}]
        append control [read_latches]
        for {set j 0} {$j < 8} {incr j} {
            # a one means the threshold is still low: keep the bit
            append control "if q$j > $half\n let code$j = code$j + [expr {1 << $bit}]\n"
            append control "else\n alter vtr${j}_$bit dc = 0\nend\n"
        }
    }

    # dithering: up a code after a one, down after a zero, within 0..63;
    # a reversal is a step against the one before
    for {set j 0} {$j < 8} {incr j} {
        append control "let way$j = 0\nlet rev$j = 0\n"
    }
    for {set k 0} {$k < $::cal_dither} {incr k} {
        if {$k > 0} { append control [apply_codes] }
        set until [format %.4e [expr {$::warm + (7 + $k) * $::cal_step}]]
        append control "stop when time = $until\nresume\n"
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
    append control "wrdata wave.txt v(pad) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)\n"

    set options [defaults]
    dict set options cal 1
    dict set options trims {32 32 32 32 32 32 32 32}
    dict set options tstop $stop
    dict set options control $control
    dict set options extra [hold_probes]
    set run [lane_run cal $options]
    set f [open [file join $run waves.txt] w]
    puts $f [join {pad p0 p1 p2 p3 p4 p5 p6 p7} "\n"]
    close $f
    run_all [list $run]
    set m [measures $run]
    set trims {}
    set counts {}
    set nulled 0
    for {set j 0} {$j < 8} {incr j} {
        lappend trims [expr {int([dict get $m cal_code$j])}]
        set count [expr {int([dict get $m cal_rev$j])}]
        lappend counts $count
        if {$count >= $::cal_reversals_needed} { incr nulled }
    }
    return [list $trims $counts $nulled $run]
}

# The bring-up retimer has its own bit order: let the checker fit it
proc map_args {} {
    if {"rx_retime" in $::behav} { return {--map any} }
    return {}
}

# Eye and errors of a short run at given codes
proc score {run} {
    return [figures [python $::root/benches/lane_check.py check $run --ui $::ui --from $::warm \
                         --outputs-from [expr {$::warm + $::pipeline}] --min-words 1 \
                         --regen $::regen {*}[map_args]]]
}

proc bench_lane {} {
    progress "calibration through the pass switch, line driven"
    lassign [calibrate] trims counts nulled cal
    puts "cal_trims = [join $trims ,]"
    puts "cal_reversal_counts = [join $counts ,]"
    # samplers that reversed at least cal_reversals_needed times while dithering
    puts "cal_reversals = $nulled"

    # first codes from the calibration run: the pad's crossings against the
    # data sampling clocks give the phase step; a fit of the pad at the
    # shifted instants gives the first post-cursor, hence the tap
    set period [expr {2 * $::ui}]
    set est [figures [python $::root/benches/lane_check.py estimate $cal --ui $::ui --from $::warm \
                          --ps-per-code [expr {$period / 64 * 1e12}] --tap-mv-per-code $::tap_mv \
                          --aperture $::aperture]]
    set code [expr {int([dict get $est phase_shift_codes]) % 64}]
    set tap [expr {int([dict get $est tap_code])}]
    progress "estimate: code $code, tap $tap ([dict get $est h1_mv] mV of first post-cursor)"

    # short runs round it: two codes either side, and the aggressor aligned
    progress "short runs: codes around the estimate, aggressor at half a UI and aligned"
    set options [defaults]
    dict set options trims $trims
    dict set options probes [eye_probes]
    dict set options dtap $tap
    set trials {}
    foreach {d skew} {-2 0.5 0 0.5 2 0.5 0 0.0} {
        set c [expr {($code + $d) % 64}]
        dict set options code $c
        dict set options skew $skew
        lappend trials [list $c $skew [lane_run trial_${c}_$skew $options]]
    }
    run_all [lmap trial $trials { lindex $trial 2 }]
    set best_rank -1e9
    set eyes {}
    foreach trial $trials {
        lassign $trial c skew run
        set result [score $run]
        set eye [dict get $result eye_mv]
        set errors [dict get $result errors]
        progress "code $c, aggressor $skew UI: eye $eye mV, errors $errors"
        dict set eyes $c,$skew $eye
        set rank [expr {$eye - 1000.0 * $errors}]
        if {$skew == 0.5 && $rank > $best_rank} { set best_rank $rank; set best $c }
    }
    set worst [expr {[dict get $eyes $code,0.0] < [dict get $eyes $code,0.5] ? 0.0 : 0.5}]
    set code $best
    puts "pi_code = $code"
    puts "dfe_tap = $tap"
    puts "aggressor_skew_ui = $worst"

    # the checked run: at least 127 data bits after warm-up (17 words of 8)
    progress "PRBS7 run with the codes found"
    dict set options code $code
    dict set options skew $worst
    dict set options tstop [expr {$::warm + 18 * 8 * $::ui + 2e-10}]
    set run [lane_run final $options]
    run_all [list $run]
    set png [expr {[info exists ::env(SIESLICE_PNG)] ? $::env(SIESLICE_PNG) : ""}]
    set extra {}
    if {$png ne ""} { set extra [list --png $png] }
    puts [python $::root/benches/lane_check.py check $run --ui $::ui --from $::warm \
              --outputs-from [expr {$::warm + $::pipeline}] --regen $::regen {*}[map_args] {*}$extra]

    # phase spacings and edge offsets in the lane's own load and mismatch
    puts [phase_figures $run $::warm]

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
    set m [measures $run]
    set total 0.0
    foreach {supply part} {vtx driver vterm termination vsmp samplers vclk clock_path vrt retime} {
        set power [expr {-[dict get $m q_$supply] * $::vdd / $::phase_span}]
        set energy [expr {$power / ($::gbps * 1e9) * 1e12}]
        set total [expr {$total + $energy}]
        puts "energy_${part}_pj_bit = [format %.4f $energy]"
    }
    puts "energy_pj_bit = [format %.4f $total]"
}
