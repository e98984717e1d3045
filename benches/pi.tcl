# Interpolator bench: phase over the 64 codes

# The edge timed is p0's rising edge at its sampler pin: the clock of data
# sampler D0, the phase the samplers see, after the I interpolator, its
# converter, the divider's latch 0 and p0's buffer.  Its partner p4 comes
# from the same latch at the other converter edges, so a code a period
# alternates between p0 and p4: p4's edges are referred to p0 by the p0 to
# p4 skew measured in the warm-up.  The edges are timed against the
# forwarded clock's I leg at its source, whose upward zero crossings fall
# on whole 8 GHz periods.
#
# The deck is the clock path as in the lane, fed through its real source
# impedance (proc forwarded_clock), with p0 and p4 loaded by their real next
# stage: sampler D0 (clock p0, reset p4), sampler D2 (clock p4, reset p0)
# and the retimer's buffers on p0 and p4.  The other phases sit behind
# their own buffers in the clock path, and a buffer's output load does not
# reach its input (rx_retime.sp), so their samplers are left out.  At code 0,
# tt, without mismatch, p0 and p4 fall within 0.003 ps of the whole
# receiver's, for a third of its CPU time.
#
# The sweep is code_run's: one code an 8 GHz period after a warm-up, the
# mean of a sweep up and a sweep down (the converter's self-bias lags a
# code step), but the settled warm-up phase at codes 0 and 64.  The two
# sweeps run side by side on one mismatch seed, with equal draws.

set pi_seed 1
set pi_sweeps {{up 0 64} {down 64 0}}

# One sweep deck, its run folder and plan
proc pi_run {name first last} {
    lassign [sweep_timing $first $last] period dwell switch0
    lassign [code_sources $first $last $switch0 $dwell] sources ports codes

    set deck "* sieslice interpolator sweep $name\n"
    # ngspice keeps a deck's first seed: this one comes before the header's
    append deck ".option seed=$::pi_seed\n"
    append deck ".include $::header\n.include $::netlist\n.option rshunt=1e12\n"
    foreach level {pkg rx_sampler clock_path} { append deck ".include $::root/lane/$level.sp\n" }
    append deck ".param mm_sigma=$::mm_sigma\n"

    # supplies ramp up in 100 ps, as in the lane
    foreach {source net} {vclk vdd_clk vsmp vdd_smp vrt vdd_rt vterm vdd_term} {
        append deck "$source $net 0 [ramp vdd]\n"
    }

    # clock path
    append deck [forwarded_clock]
    append deck $sources
    append deck "xclk ci cib cq cqb [join $ports] [join [phase_nets]] vdd_clk 0 clock_path\n"

    # input and reference as in the lane: the pad rests at the termination
    append deck "xterm pad vdd_term 0 rx_term\n"
    append deck "vrefs refs 0 [ramp [reference]]\nrrefs refs ref 50\ncref ref 0 {1p*cfac}\n"
    append deck "vcal cal 0 0\n"
    set taps {}
    for {set b 0} {$b < 4} {incr b} {
        append deck "vtap$b tap$b 0 0\n"
        lappend taps tap$b
    }
    # mid-scale trim, 32
    set trims {}
    for {set b 0} {$b < 6} {incr b} {
        append deck "vtr$b tr$b 0 [expr {[bit_of 32 $b] ? "{vdd}" : 0}]\n"
        lappend trims tr$b
    }

    # p0 and p4 loads: samplers D0 and D2 with their tap latches' ones
    append deck "vone one 0 [ramp vdd]\n"
    append deck "xs0 pad ref cal p0 p4 one 0 [join $taps] [join $trims] q0 qb0 vdd_smp 0 rx_sampler\n"
    append deck "xs4 pad ref cal p4 p0 one 0 [join $taps] [join $trims] q4 qb4 vdd_smp 0 rx_sampler\n"
    append deck "xbuf0 p0 c0 vdd_rt 0 clkbuf\nxbuf4 p4 c4 vdd_rt 0 clkbuf\n"
    foreach net [concat {ci cib cq cqb pad ref q0 qb0 q4 qb4 c0 c4} [phase_nets]] {
        append deck "cw_$net $net 0 {cwire}\n"
    }

    set tstop [expr {$switch0 + [llength $codes] * $dwell}]
    set nets {xclk.ci p0 p4}
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
    append deck [control_text $tstop $nets]
    append deck "echo sieslice run complete\n.endc\n.end\n"
    set run [new_run $name $deck]
    write_waves $run $nets
    write_plan [file join $run plan.txt] [dict create codes [join $codes ,] switch0_s $switch0 \
                                              dwell_s $dwell period_s $period periods $::code_periods \
                                              warm_s $::code_warm]
    return $run
}

proc bench_pi {} {
    set start [clock milliseconds]
    set runs {}
    foreach sweep $::pi_sweeps {
        lassign $sweep name first last
        lappend runs [pi_run $name $first $last]
    }
    progress "pi: [llength $runs] sweeps, $::workers at a time"
    run_all $runs
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set cpu 0.0
    foreach run $runs { set cpu [expr {$cpu + [run_cpu $run]}] }
    set args [list --vdd $::vdd]
    foreach run $runs { lappend args --run $run }
    puts [python $::root/benches/pi.py {*}$args]
    puts "pi_seed = $::pi_seed"
    puts "pi_mm_sigma_v = $::mm_sigma"
    puts "pi_runs = [llength $runs]"
    puts "pi_wall_s = [format %.0f $wall]"
    puts "pi_cpu_min = [format %.2f [expr {$cpu / 60.0}]]"
}
