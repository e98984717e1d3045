# Blocks bench: pulses, summer transfer and clock path at one corner

# Small decks run side by side, every one from power-up (uic) as the lane is.
# characterise writes char.json in the run folder for the peak-distortion
# model; bench_blocks then runs the model.  Every deck is mismatch-free
# except the clock path's mismatch seeds.

# Maximum time step of every small deck (pulses, summer, clock path, seeds,
# light runs; the pi and offset benches too).  Against 1 ps at tt the blocks'
# figures moved by at most 0.011 UI of margin and 0.03 ps of code step, and
# the CPU time fell by 37 % (blocks runs of commit bfcef01 at 1 ps in CI and
# at 2 ps alone).  The whole lane stays at 1 ps: at 2 ps it was no faster.
set blocks_step 2e-12

# Pulses: the step is launched at bit pulse_bit, the full runs last
# pulse_span after it; the light runs (driver and package, no receiver)
# give the step's slow tail up to light_stop.
set pulse_bit 8
set pulse_span 0.8125e-9
set pattern_bits {1 1 0 1}
set pattern_span 0.625e-9
set light_stop 12e-9
set pulse_probes {pad ref xslice.xs0.xsummer.gin xslice.xs0.xsummer.gref
    xslice.xs2.xsummer.gin xslice.xs2.xsummer.gref}

# Summer: one evaluation a 4 GHz cycle for each of the two samplers
set summer_first 250e-12
set summer_warm 2
set summer_edge 15e-12
set in_mv {-150 -100 -50 -20 -10 -5 -2 2 5 10 20 50 100 150}
# tap run: the expected threshold of code c is c tap_guess_mv
set tap_guess_mv 2.45
set tap_setup_mv 200
# the transfers again at these trim codes besides 32: the model reads each
# data sampler's at the trim that the lane's calibration leaves it
set summer_trims {16 48}
# aperture run: steps of +-aperture_mv at these times after the clock
set aperture_mv 10
# (to 34 ps: at ss with every wire doubled the window runs past 26 ps; from
# -16 ps: at ff the resized clkbuf puts the clock edge nearer the bench edge)
set aperture_taus {-16 -14 -12 -10 -8 -6 -4 -2 0 2 4 6 8 10 12 14 16 18 20 22 24 26 28 30 32 34}
# The regeneration instant: the regeneration pair's tail clock.  The one
# place that names the regeneration pair's inside.
set regen_probe xregen.ckd

# Clock path: one interpolator code a 8 GHz period, each dwell longer (up)
# or shorter (down) by one code step so that the switch keeps its distance
# from the crossing.  From power-up the converters' self-bias takes about
# 1 ns to settle (duty 44 % at 0.55 ns, 49.8 % at 1.15 ns, tt; at ss 49.0 %
# at 1.16 ns, still 0.5 % a period): the sweeps and the seed runs are read
# after it, and seed_duty_settling_pct says what is left.  After a code step the converter's
# edge still moves 0.5 to 1 ps over the next periods (its self-bias follows
# the interpolator's amplitude), so a sweep lags: the table is the mean of
# a sweep up and a sweep down, which cancels the lag to first order.
set code_warm 1.5e-9
set code_periods 1
# Mismatch seeds of the clock spreads, and their run length
set clock_seeds {1 2 3 4}
set seed_stop 1.5e-9

# ---------------------------------------------------------------- helpers

# wrdata lines for the nets, and the names file Python reads
proc write_waves {run nets} {
    set f [open [file join $run waves.txt] w]
    puts $f [join $nets "\n"]
    close $f
}

proc wave_vectors {nets} {
    return [join [lmap net $nets { string cat "v(" $net ")" }]]
}

proc control_text {tstop nets} {
    set text "tran [format %.4e $::blocks_step] [format %.5e $tstop] 0 [format %.4e $::blocks_step] uic\n"
    append text "wrdata wave.txt [wave_vectors $nets]\n"
    return $text
}

# key = value lines for the measurement script
proc write_plan {path plan} {
    set f [open $path w]
    dict for {key value} $plan { puts $f "$key = $value" }
    close $f
}

proc phase_nets {} { return {p0 p1 p2 p3 p4 p5 p6 p7} }

# ---------------------------------------------------------------- pulses

# Bit lists for a run of tstop: a step, a pattern, or all zeros
proc bits_for {kind tstop} {
    set count [expr {int(ceil($tstop / $::ui)) + 2}]
    set bits {}
    for {set k 0} {$k < $count} {incr k} {
        set j [expr {$k - $::pulse_bit}]
        switch -- $kind {
            zeros { lappend bits 0 }
            step { lappend bits [expr {$j >= 0}] }
            pattern {
                lappend bits [expr {$j >= 0 && $j < [llength $::pattern_bits] ? [lindex $::pattern_bits $j] : 0}]
            }
        }
    }
    return $bits
}

# A lane deck with given bits on the victim and the aggressor
proc pulse_run {name victim aggressor tstop} {
    set nets [concat $::pulse_probes [phase_nets] xclk.ci xclk.cq]
    set options [dict create cal 0 trims {32 32 32 32 32 32 32 32} code 0 dtap 0 etap 0 \
                     tstop $tstop skew 0.0 from 0 probes {} mm_sigma 0 \
                     data [bits_for $victim $tstop] agg_data [bits_for $aggressor $tstop] \
                     control [control_text $tstop $nets]]
    lassign [lane_deck $options] deck
    set run [new_run $name $deck]
    write_waves $run $nets
    return $run
}

# Driver, package and terminations alone: the step's slow tail
proc light_run {name victim {aggressor zeros}} {
    # End half a step off the step grid.  A quiet run's 1 ps steps reach a
    # round stop time within a rounding error, and ngspice then stalls on a
    # last step below one ULP of time ("timestep too small" at the end).
    set tstop [expr {$::light_stop + $::blocks_step / 2}]
    set deck "* sieslice light channel\n"
    append deck ".include $::header\n.include $::netlist\n.option rshunt=1e12\n"
    append deck ".include $::root/lane/pkg.sp\n.include $::root/lane/tx_path.sp\n"
    append deck ".param mm_sigma=0\n"
    foreach {source net rail} [list vtx vdd_tx $::tx_rail vagg vdd_agg $::tx_rail vterm vdd_term vdd] {
        append deck "$source $net 0 [ramp $rail]\n"
    }
    append deck "vrefs refs 0 [ramp [reference]]\nrrefs refs ref 50\ncref ref 0 {1p*cfac}\n"
    append deck "ven en 0 {$::tx_rail}\n"
    append deck "vdin dins 0 [pwl_bits [bits_for $victim $tstop] 0]\nrdin dins din 50\n"
    append deck "vain ains 0 [pwl_bits [bits_for $aggressor $tstop] 0]\nrain ains ain 50\n"
    append deck "xtx din en txpad vdd_tx 0 tx_path\nxagg ain en atxpad vdd_agg 0 tx_path\n"
    append deck "xchan txpad pad atxpad arxpad 0 pkg_channel\n"
    append deck "xterm pad vdd_term 0 rx_term\n[aggressor_termination]"
    foreach net {txpad din ain atxpad arxpad pad ref} { append deck "cw_$net $net 0 {cwire}\n" }
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
    append deck [control_text $tstop {pad ref}]
    append deck "echo sieslice run complete\n.endc\n.end\n"
    set run [new_run $name $deck]
    write_waves $run {pad ref}
    return $run
}

# ---------------------------------------------------------------- summer

# The summer deck: samplers a (clock pa, reset pb) and b (clock pb, reset
# pa), the complementary pair that shares two phases in the lane, each on
# the other's tap input, each q on a retimer flop.  Input through 25 ohm
# onto a die pad, clocks through clkbuf from bench edges.  taps is a list
# of (time code) pairs; input a list of (time level_mv) pairs.  b runs at
# b_trim when given, else at a's trim.
proc summer_deck {input taps tstop {trim 32} {b_trim ""}} {
    set period [expr {4 * $::ui}]
    set deck "* sieslice summer\n"
    append deck ".include $::header\n.include $::netlist\n.option rshunt=1e12\n"
    append deck ".include $::root/lane/pkg.sp\n.include $::root/lane/rx_sampler.sp\n"
    append deck ".param mm_sigma=0\n"
    foreach {source net} {vsmp vdd_smp vclk vdd_clk vrt vdd_rt} {
        append deck "$source $net 0 [ramp vdd]\n"
    }

    # reference as in the lane: 50 ohm from the bench, decoupled
    append deck "vrefs refs 0 [ramp 0.75*vdd]\nrrefs refs ref 50\ncref ref 0 {1p*cfac}\n"

    # input: line and termination in parallel, 25 ohm, onto the die pad
    set points [list 0 0 100e-12 "{0.75*vdd}"]
    foreach {t level} $input {
        lappend points $t "{0.75*vdd[format %+.6f [expr {$level * 1e-3}]]}"
    }
    append deck "vin ins 0 [pwl_text $points]\nrin ins in 25\nxinpad in 0 die_pad\n"

    # phases: bench edges into clkbuf; the flops' clocks straight from the bench
    set high [expr {$period / 2 - $::summer_edge}]
    foreach {name delay} [list a 0 b [expr {$period / 2}] ra [expr {7 * $period / 8}] rb [expr {3 * $period / 8}]] {
        set start [expr {$::summer_first + $delay}]
        append deck "vck$name ck${name}s 0 pulse(0 {vdd} [format %.5e $start] $::summer_edge $::summer_edge [format %.5e $high] [format %.5e $period])\n"
    }
    append deck "xbufa ckas pa vdd_clk 0 clkbuf\nxbufb ckbs pb vdd_clk 0 clkbuf\n"

    # tap code, changed during a's reset
    set tapnets {}
    for {set b 0} {$b < 4} {incr b} {
        set points {0 0}
        set level 0
        foreach {t code} $taps {
            set next [expr {[bit_of $code $b] ? "{vdd}" : 0}]
            if {$next ne $level} {
                lappend points $t $level [expr {$t + 5e-12}] $next
                set level $next
            }
        }
        append deck "vtap$b tap$b 0 [pwl_text $points]\n"
        lappend tapnets tap$b
    }
    set trims {}
    for {set b 0} {$b < 6} {incr b} {
        append deck "vtr$b tr$b 0 [expr {[bit_of $trim $b] ? "{vdd}" : 0}]\n"
        lappend trims tr$b
    }
    set b_trims $trims
    if {$b_trim ne ""} {
        set b_trims {}
        for {set b 0} {$b < 6} {incr b} {
            append deck "vtrb$b trb$b 0 [expr {[bit_of $b_trim $b] ? "{vdd}" : 0}]\n"
            lappend b_trims trb$b
        }
    }
    append deck "vcal cal 0 0\n"

    # the two samplers, each the other's previous decision
    append deck "xa in ref cal pa pb qb qbb [join $tapnets] [join $trims] qa qba vdd_smp 0 rx_sampler\n"
    append deck "xb in ref cal pb pa qa qba [join $tapnets] [join $b_trims] qb qbb vdd_smp 0 rx_sampler\n"
    append deck "xfa qa cras fa vdd_rt 0 tspc_dff\nxfb qb crbs fb vdd_rt 0 tspc_dff\n"
    foreach net {in ref pa pb qa qba qb qbb fa fb ckas ckbs} {
        append deck "cw_$net $net 0 {cwire}\n"
    }
    return $deck
}

# Evaluation instants: sampler a's cycle k starts at its clock edge
proc summer_cycle {k} {
    return [expr {$::summer_first + $k * 4 * $::ui}]
}

proc summer_run {name kind {trim 32}} {
    set period [expr {4 * $::ui}]
    set input {}
    set taps {}
    set cycles 0
    set plan [dict create kind $kind period_s $period first_s $::summer_first warm_cycles $::summer_warm \
                  regen_probe $::regen_probe trim $trim]
    switch -- $kind {
        gain {
            # one level a cycle for both samplers, changed after b's decision
            set levels [concat 0 0 $::in_mv]
            set prev 0
            set k 0
            foreach level $levels {
                set t [expr {[summer_cycle $k] - 65e-12}]
                lappend input $t $prev [expr {$t + 10e-12}] $level
                set prev $level
                incr k
            }
            set cycles $k
            dict set plan levels_mv [join $levels ,]
        }
        tap_low - tap_high {
            # a samples near its expected threshold while b's decision before
            # it is a one (b at +tap_setup_mv); tap_high ends with code 15 and
            # b a zero.  Codes change in a's reset, after b's decision.
            if {$kind eq "tap_low"} {
                set codes {0 0 0 1 2 3 4 5 6 7 8}
                set signs {1 1 1 1 1 1 1 1 1 1 1}
            } else {
                set codes {0 0 8 9 10 11 12 13 14 15 15}
                set signs {1 1 1 1 1 1 1 1 1 1 -1}
            }
            set prev 0
            for {set k 0} {$k < [llength $codes]} {incr k} {
                set code [lindex $codes $k]
                set sign [lindex $signs $k]
                set next [expr {$k + 1 < [llength $signs] ? [lindex $signs [expr {$k + 1}]] : 1}]
                set ta [expr {[summer_cycle $k] - 65e-12}]
                set tb [expr {$ta + $period / 2}]
                set level [expr {$sign * $code * $::tap_guess_mv}]
                set setup [expr {$next * $::tap_setup_mv}]
                lappend input $ta $prev [expr {$ta + 10e-12}] $level $tb $level [expr {$tb + 10e-12}] $setup
                set prev $setup
                lappend taps $ta $code
            }
            set cycles $k
            dict set plan codes [join $codes ,]
            dict set plan signs [join $signs ,]
            dict set plan tap_guess_mv $::tap_guess_mv
        }
        prev_mid - prev_high {
            # the transfer at one tap code with the decision before known: a
            # samples each level after b decided a one, then after a zero
            set code [expr {$kind eq "prev_high" ? 15 : 8}]
            set levels {0 0}
            set signs {1 -1}
            foreach level $::in_mv {
                lappend levels $level $level
                lappend signs 1 -1
            }
            set prev 0
            for {set k 0} {$k < [llength $levels]} {incr k} {
                set next [expr {$k + 1 < [llength $signs] ? [lindex $signs [expr {$k + 1}]] : 1}]
                set ta [expr {[summer_cycle $k] - 65e-12}]
                set tb [expr {$ta + $period / 2}]
                set level [lindex $levels $k]
                set setup [expr {$next * $::tap_setup_mv}]
                lappend input $ta $prev [expr {$ta + 10e-12}] $level $tb $level [expr {$tb + 10e-12}] $setup
                set prev $setup
            }
            lappend taps [expr {[summer_cycle 0] - 65e-12}] $code
            set cycles $k
            dict set plan code $code
            dict set plan levels_mv [join $levels ,]
            dict set plan signs [join $signs ,]
        }
        aperture_early - aperture_late {
            # each sampler in turn: -a, a step to +a tau after its clock's
            # mid-swing crossing, back to -a; early and late are references
            set half [expr {[llength $::aperture_taus] / 2}]
            if {$kind eq "aperture_early"} {
                set taus [lrange $::aperture_taus 0 [expr {$half - 1}]]
            } else {
                set taus [lrange $::aperture_taus $half end]
            }
            set taus [concat late late early late $taus]
            set a $::aperture_mv
            set k 0
            set input [list [expr {[summer_cycle 0] - 65e-12}] 0 [expr {[summer_cycle 0] - 55e-12}] -$a]
            set steps {a {} b {} back_a {} back_b {}}
            foreach tau $taus {
                foreach offset [list 0 [expr {$period / 2}]] s {a b} {
                    set edge [expr {[summer_cycle $k] + $offset + $::clock_delay_guess}]
                    if {$tau eq "late"} {
                        dict lappend steps $s none
                        dict lappend steps back_$s none
                        continue
                    }
                    if {$tau eq "early"} {
                        set ts [expr {$edge - 40e-12}]
                    } else {
                        set ts [expr {$edge + $tau * 1e-12}]
                    }
                    # back 60 ps after the edge, but 50 ps before the other
                    # sampler's early step (20 Gb/s: 50 ps after the edge)
                    set back [expr {$edge + min(60e-12, $period / 2 - 50e-12)}]
                    lappend input [expr {$ts - 1e-12}] -$a [expr {$ts + 1e-12}] $a \
                        [expr {$back - 1e-12}] $a [expr {$back + 1e-12}] -$a
                    dict lappend steps $s [format %.6e $ts]
                    dict lappend steps back_$s [format %.6e $back]
                }
                incr k
            }
            set cycles $k
            dict set plan taus [join $taus ,]
            dict set plan aperture_mv $a
            # bench step times (mid-edge) for each sampler, none where it has no step
            dict for {key times} $steps { dict set plan steps_$key [join $times ,] }
        }
    }
    # end 0.24 of a 4 GHz period (60 ps at 16 Gb/s) before the next cycle, after the
    # last regeneration of the half-period sampler at every rate
    set tstop [expr {[summer_cycle $cycles] - 0.24 * 4 * $::ui}]
    dict set plan cycles $cycles
    set nets [list in ref pa pb xa.xsummer.gin xa.xsummer.gref xa.op xa.on xa.$::regen_probe \
                  xb.xsummer.gin xb.xsummer.gref xb.op xb.on xb.$::regen_probe \
                  xa.xsummer.tail xb.xsummer.tail xa.xsummer.kick xb.xsummer.kick qa qb]
    # In the transfers after a known decision only a is read; b sets that
    # decision up from mid-scale, since at trim 16 and tap 15 after a zero
    # the summer's output offset passes its largest zero and b decides a
    # one even at -200 mV
    set b_trim [expr {$kind in {prev_mid prev_high} ? 32 : ""}]
    set deck [summer_deck $input $taps $tstop $trim $b_trim]
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
    append deck [control_text $tstop $nets]
    append deck "echo sieslice run complete\n.endc\n.end\n"
    set run [new_run summer_$name $deck]
    write_waves $run $nets
    write_plan [file join $run plan.txt] $plan
    return $run
}

# The summer's clock edge sits about a buffer delay after the bench edge:
# the aperture steps are placed from this guess, the figures from the
# measured crossings
set clock_delay_guess 26e-12

# ---------------------------------------------------------------- clock path

# Forwarded clock as proc receiver gives it
proc forwarded_clock {} {
    set f [expr {$::gbps * 0.5e9}]
    set text ""
    foreach {name phase} {ci 0 cq -90 cib 180 cqb 90} {
        append text "v$name ${name}s 0 sin({$::clk_vcm} $::clk_amp $f 0 0 $phase)\n"
        append text "r$name ${name}s $name 50\nx${name}pad $name 0 die_pad\n"
    }
    return $text
}

# A sweep's 8 GHz period, its dwell a code (a code step longer up, shorter
# down) and its first switch
proc sweep_timing {first last} {
    set period [expr {2 * $::ui}]
    set way [expr {$last >= $first ? 1 : -1}]
    set dwell [expr {$period * ($::code_periods + $way / 64.0)}]
    set switch0 [expr {$::code_warm - $period / 2 + $::code_delay_guess + $first * $period / 64}]
    return [list $period $dwell $switch0]
}

# Code sources for a sweep from first to last (mod 64): the source lines,
# their ports and the codes; a code's own dwell starts at its switch, the
# first code's from power-up
proc code_sources {first last switch0 dwell} {
    set way [expr {$last >= $first ? 1 : -1}]
    set codes {}
    for {set c $first} {$c != $last + $way} {incr c $way} { lappend codes $c }
    set text ""
    set ports {}
    dict for {key value} [code_levels [expr {$first % 64}]] {
        set level [expr {$value ? "{vdd}" : 0}]
        set points [list 0 $level]
        foreach c $codes {
            set next [expr {[dict get [code_levels [expr {$c % 64}]] $key] ? "{vdd}" : 0}]
            if {$next ne $level} {
                set t [expr {$switch0 + ($c - $first) * $way * $dwell}]
                lappend points [format %.5e $t] $level [format %.5e [expr {$t + 5e-12}]] $next
                set level $next
            }
        }
        append text "v$key $key 0 [pwl_text $points]\n"
        lappend ports $key
    }
    return [list $text $ports $codes]
}

# Interpolator code sweep: the clock path alone, code first..last (mod 64,
# up or down), one dwell each; the switch sits half an 8 GHz period before
# the first code's expected converter edge and follows it a code step a dwell
proc code_run {name first last} {
    lassign [sweep_timing $first $last] period dwell switch0
    lassign [code_sources $first $last $switch0 $dwell] sources ports codes
    set deck "* sieslice code sweep\n"
    append deck ".include $::header\n.include $::netlist\n.option rshunt=1e12\n"
    append deck ".include $::root/lane/pkg.sp\n.include $::root/lane/clock_path.sp\n"
    append deck ".param mm_sigma=0\n"
    append deck "vclk vdd_clk 0 [ramp vdd]\n"
    append deck [forwarded_clock]
    append deck $sources
    append deck "xclk ci cib cq cqb [join $ports] [join [phase_nets]] vdd_clk 0 clock_path\n"
    foreach net [concat {ci cib cq cqb} [phase_nets]] { append deck "cw_$net $net 0 {cwire}\n" }
    set tstop [expr {$switch0 + [llength $codes] * $dwell}]
    set nets {ci cq xclk.ci xclk.cq}
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
    append deck [control_text $tstop $nets]
    append deck "echo sieslice run complete\n.endc\n.end\n"
    set run [new_run $name $deck]
    write_waves $run $nets
    write_plan [file join $run plan.txt] [dict create codes [join $codes ,] switch0_s $switch0 \
                                              dwell_s $dwell period_s $period periods $::code_periods]
    return $run
}

# The converter's rising edge sits this long after its input's zero crossing
set code_delay_guess 30e-12

# The receiver alone with its clocks on a mismatch seed: the clock path
# in its real loads, the smallest deck that holds them
proc seed_run {seed} {
    set deck "* sieslice clock seed $seed\n"
    # ngspice keeps a deck's first seed: this one comes before the header's
    append deck ".option seed=$seed\n"
    append deck [includes]
    append deck ".param mm_sigma=$::mm_sigma\n"
    set options [dict create cal 0 trims {32 32 32 32 32 32 32 32} code 0 dtap 0 etap 0]
    append deck [receiver $options]
    set nets [concat [phase_nets] xclk.ci xclk.cq]
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
    append deck [control_text $::seed_stop $nets]
    append deck "echo sieslice run complete\n.endc\n.end\n"
    set run [new_run seed_$seed $deck]
    write_waves $run $nets
    return $run
}

# ---------------------------------------------------------------- characterise

# Runs every deck, writes char.json in $::dir and returns the measurement
# script's figures (name = value text)
# scope full: what the model's margins need (the blocks bench), with the
#   clock's mismatch seeds and the superposition pattern;
# scope codes: what the lane bench's codes need, with the summer's transfers
#   after a one and a zero at trim 32 (the lane runs those at the other trims
#   beside its whole-lane run, see trim_runs);
# scope all: both, and the other trims (the committed test cases)
proc characterise_runs {scope} {
    if {$scope ni {full codes all}} { fail "characterise: no scope $scope" }
    set margins [expr {$scope in {full all}}]
    set transfers [expr {$scope in {codes all}}]
    set full [expr {$::pulse_bit * $::ui + $::pulse_span}]
    set seeds [expr {$margins ? $::clock_seeds : {}}]
    set runs {}
    # longest first, so the workers finish together
    dict set runs base [pulse_run pulse_base zeros zeros $full]
    dict set runs victim [pulse_run pulse_victim step zeros $full]
    dict set runs aggressor [pulse_run pulse_aggressor zeros step $full]
    foreach seed $seeds { dict set runs seed$seed [seed_run $seed] }
    dict set runs code_up [code_run code_up 0 64]
    dict set runs code_down [code_run code_down 64 0]
    if {$margins} {
        dict set runs pattern [pulse_run pulse_pattern pattern zeros \
                                   [expr {$::pulse_bit * $::ui + $::pattern_span}]]
    }
    foreach kind {gain tap_low tap_high aperture_early aperture_late} {
        dict set runs summer_$kind [summer_run $kind $kind]
    }
    if {$transfers} {
        foreach kind {prev_mid prev_high} { dict set runs summer_$kind [summer_run $kind $kind] }
    }
    if {$scope eq "all"} { set runs [dict merge $runs [trim_runs]] }
    dict set runs light_base [light_run light_base zeros]
    dict set runs light_step [light_run light_step step]
    dict set runs light_aggressor [light_run light_aggressor zeros step]
    return $runs
}

# The summer's transfers at the trims besides 32, for the lane's model eye
proc trim_runs {} {
    set runs {}
    foreach trim $::summer_trims {
        foreach kind {gain prev_mid prev_high} {
            dict set runs summer_${kind}_t$trim [summer_run ${kind}_t$trim $kind $trim]
        }
    }
    return $runs
}

# char.json in $::dir from finished runs; returns the measurement script's
# figures (name = value text)
proc characterise_char {runs scope} {
    set margins [expr {$scope in {full all}}]
    set seeds [expr {$margins ? $::clock_seeds : {}}]
    set trims {}
    foreach key [dict keys $runs] {
        if {[regexp {^summer_gain_t(\d+)$} $key -> trim]} { lappend trims $trim }
    }
    set trims [lsort -integer $trims]
    set args [list --out [file join $::dir char.json] --corner $::env(SIGNOFF_CORNER) \
                  --vdd $::vdd --temp $::env(SIGNOFF_TEMP) --gbps $::gbps \
                  --cwire $::env(SIGNOFF_CWIRE) --cfac $::env(SIGNOFF_CFAC) \
                  --pulse-bit $::pulse_bit \
                  --pattern [expr {$margins ? [join $::pattern_bits ""] : ""}] \
                  --seeds [join $seeds ,] --other-trims [join $trims ,] --generator [blocks_generator] \
                  {*}[tail_capacitors]]
    dict for {key run} $runs { lappend args --run $key=$run }
    return [python $::root/benches/blocks.py {*}$args]
}

# The summer's tail and kick capacitors from the leaf netlist, for the
# charge its outputs gave the tail
proc tail_capacitors {} {
    set f [open $::netlist]
    set text [read $f]
    close $f
    if {![regexp {\.subckt rx_summer .*?\.ends rx_summer} $text summer]} { fail "no rx_summer in $::netlist" }
    set args {}
    foreach {name flag} {Ctail --tail-farad Ckick --kick-farad} {
        if {![regexp -line "^$name \\S+ \\S+ \\{(\[0-9.eE+-\]+)\\*cfac\\}" $summer -> value]} {
            fail "no $name of the form {C*cfac} in rx_summer"
        }
        lappend args $flag $value
    }
    return $args
}

# Runs every deck of a scope, and the run folders of extra beside them
# (first: they are the longest), writes char.json in $::dir and returns the
# measurement script's figures
proc characterise {{scope full} {extra {}}} {
    set start [clock milliseconds]
    set runs [characterise_runs $scope]
    progress "characterise: [dict size $runs] runs and [llength $extra] more, $::workers at a time"
    run_all [concat $extra [dict values $runs]]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set cpu 0.0
    foreach run [concat $extra [dict values $runs]] { set cpu [expr {$cpu + [run_cpu $run]}] }
    set out [characterise_char $runs $scope]
    append out "\nblocks_runs = [dict size $runs]"
    append out "\nblocks_wall_s = [format %.0f $wall]"
    append out "\nblocks_cpu_min = [format %.2f [expr {$cpu / 60.0}]]"
    return $out
}

# what made char.json, for the file's generator key
proc blocks_generator {} {
    set text "blocks bench (benches/blocks.tcl) at corner $::env(SIGNOFF_CORNER)"
    if {[info exists ::env(SIESLICE_CASES)] && $::env(SIESLICE_CASES) ne ""} {
        append text "; copied by `make cases`"
    }
    return $text
}

# ---------------------------------------------------------------- sampler deck

# benches/sampler_tb.sp at this corner: the sampler clocked through clkbuf
# in its lane load.  Its figures come from its log and benches/sampler_check.py.
set sampler_deck sampler_tb
set sampler_latch {q qb x1.xlatch.lq x1.xlatch.lqb}
set sampler_deck_figures {ck_to_q90_5_10mV_ps clock_edge_20_80_ps regen_instant_ps wrong_decisions
    failed_measurements}

proc sampler_run {} {
    set source [file join $::root benches $::sampler_deck.sp]
    return [new_run $::sampler_deck [deck_text $source $::header $::netlist $::root {}]]
}

# name = value lines of a finished sampler deck: clock to settled latch,
# edge, instant and decisions from its log, then every figure of sampler_check
proc sampler_figures {run} {
    set log [measures $run]
    set lines {}
    foreach key $::sampler_deck_figures {
        if {![dict exists $log $key]} { fail "$::sampler_deck: no $key in its log" }
        lappend lines "$key = [dict get $log $key]"
    }
    # a failed .meas keeps its old value
    if {[dict get $log failed_measurements] != 0} {
        fail "$::sampler_deck: [dict get $log failed_measurements] failed measurements"
    }
    set out [python $::root/benches/sampler_check.py tb $run --latch [join $::sampler_latch ,]]
    lappend lines $out
    lappend lines "sampler_tb_cpu_min = [format %.2f [expr {[run_cpu $run] / 60.0}]]"
    return [join $lines "\n"]
}

proc bench_blocks {} {
    set sampler [sampler_run]
    set ours [characterise full [list $sampler]]
    # the model's margins and eyes from the blocks' figures
    set char [file join $::dir char.json]
    set here [pwd]
    cd $::root
    set out [python -m model report $char]
    cd $here
    puts $out
    # ours after the model's; a figure the model passes on is printed once
    set theirs [figures $out]
    foreach line [split $ours "\n"] {
        if {[regexp {^\s*(\w+)\s*=} $line -> key] && [dict exists $theirs $key]} continue
        puts $line
    }
    puts "# sampler deck ($::sampler_deck.sp): clock edges, overlap, summer hold and levels, latch rails"
    puts [sampler_figures $sampler]
}
