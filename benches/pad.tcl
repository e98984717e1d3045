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
    # a 1 ps maximum step reads the same return loss as 0.25 ps (13.146 dB at tt
    # both, every instant within 0.01 dB; pad runs of commits 3c42670 and a79027d)
    # at a quarter of the CPU time, and 2 ps 13.144 dB at 57 % of 1 ps's
    # (commit bfcef01)
    append deck "tran 0.25p 2.6e-9 0 2p uic\n"
    append deck "wrdata wave.txt v(pad) v(port)\n"
    append deck "echo sieslice run complete\n.endc\n.end\n"
    return $deck
}

proc bench_pad {} {
    set runs [list [new_run pulse [pad_deck 1]] [new_run quiet [pad_deck 0]]]
    run_all $runs
    set out [python $::root/benches/s11.py {*}$runs --pulse $::pad_pulse --width $::pad_width \
                 --instants [join [pad_instants] ,] --fmax [expr {$::gbps * 0.5e9}]]
    puts $out
    # the receiver's own capacitance: the die's less the pad's 150 fF x cfac
    regexp {cap_die_ff = ([-0-9.eE+]+)} $out -> die
    set pad [expr {150.0 * $::env(SIGNOFF_CFAC)}]
    puts "cap_pad_ff = [format %.1f $pad]"
    puts "cap_receiver_ff = [format %.2f [expr {$die - $pad}]]"
}
