# Pad bench: S11 at the receiver pad, die side, 50 ohm, clocks running

# The port is a 50 ohm source at vdd/2, so the pad rests at the line's
# mid-level 0.75 vdd.  A small triangular pulse is sent at four instants a
# quarter of a phase step apart; a second run without it is subtracted, so
# what is left is the die's small-signal response along its clocked
# trajectory.  Gamma = 2 Vpad / Vsource - 1.

set pad_pulse 0.02
set pad_width 10e-12

proc pad_instants {} {
    set instants {}
    for {set k 0} {$k < 4} {incr k} {
        lappend instants [expr {1.5e-9 + $k * 250e-12 + $k * 31.25e-12 / 4}]
    }
    return $instants
}

proc pad_deck {stimulus} {
    set deck "* sieslice pad\n"
    append deck [includes]
    append deck ".param mm_sigma=0\n"
    set options [dict create cal 0 trims {32 32 32 32 32 32 32 32} code 0 dtap 0 etap 0]
    append deck [receiver $options]
    append deck "xpadc pad 0 die_pad\n"

    # port
    set points [list 0 0 100e-12 {vdd/2}]
    if {$stimulus} {
        foreach t [pad_instants] {
            lappend points [format %.4e [expr {$t - $::pad_width}]] {vdd/2} \
                [format %.4e $t] "vdd/2+$::pad_pulse" \
                [format %.4e [expr {$t + $::pad_width}]] {vdd/2}
        }
    }
    set text ""
    foreach {t v} $points { append text " $t {$v}" }
    append deck "vport port 0 pwl($text)\nrport port pad 50\n"

    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
    append deck "tran 0.25p 2.6e-9 0 0.25p uic\n"
    append deck "wrdata wave.txt v(pad) v(port)\n"
    append deck "echo sieslice run complete\n.endc\n.end\n"
    return $deck
}

# Receiver capacitance with the clocks frozen: p0..p3 high, so four samplers
# evaluate and four are in reset, as at every instant of the running clock.
proc cap_deck {} {
    set deck "* sieslice pad capacitance\n"
    append deck [includes]
    append deck ".param mm_sigma=0\n"
    append deck "vterm vdd_term 0 {vdd}\nvsmp vdd_smp 0 {vdd}\nvrt vdd_rt 0 {vdd}\n"
    append deck "xterm pad vdd_term 0 rx_term\nvrefs refs 0 {0.75*vdd}\nrrefs refs ref 50\n"
    for {set j 0} {$j < 8} {incr j} {
        append deck "vp$j p$j 0 [expr {$j < 4 ? "{vdd}" : 0}]\n"
    }
    set control {}
    foreach name {dtap0 dtap1 dtap2 dtap3 etap0 etap1 etap2 etap3} {
        append deck "v$name $name 0 0\n"
        lappend control $name
    }
    for {set j 0} {$j < 8} {incr j} {
        for {set b 0} {$b < 6} {incr b} {
            append deck "vtr${j}_$b tr${j}_$b 0 [expr {$b == 5 ? "{vdd}" : 0}]\n"
            lappend control tr${j}_$b
        }
    }
    set outs {}
    for {set m 0} {$m < 16} {incr m} { lappend outs o$m }
    append deck "vcal cal 0 0\nvrst rstb 0 {vdd}\n"
    append deck "xslice pad ref cal p0 p1 p2 p3 p4 p5 p6 p7 [join $control] rstb [join $outs] ck2 vdd_smp vdd_rt 0 rx_slice\n"
    append deck "cw_pad pad 0 {cwire}\n"
    append deck "vport pad 0 dc {0.75*vdd} ac 1\n"
    append deck ".control\nset num_threads=1\nac lin 8 1e9 8e9\n"
    append deck "let c = imag(-i(vport))/(2*pi*real(frequency))\n"
    append deck "let c8 = real(c\[7\])\n"
    append deck "print c8\n"
    append deck "echo sieslice run complete\n.endc\n.end\n"
    return $deck
}

proc bench_pad {} {
    set runs [list [new_run pulse [pad_deck 1]] [new_run quiet [pad_deck 0]] [new_run cap [cap_deck]]]
    run_all $runs
    set c [dict get [measures [lindex $runs 2]] c8]
    puts "cap_receiver_ff = [format %.2f [expr {$c * 1e15}]]"
    puts "cap_pad_ff = [format %.1f [expr {150.0 * $::env(SIGNOFF_CFAC)}]]"
    puts [python $::root/benches/s11.py {*}[lrange $runs 0 1] --pulse $::pad_pulse --width $::pad_width \
              --instants [join [pad_instants] ,] --fmax [expr {$::gbps * 0.5e9}]]
}
