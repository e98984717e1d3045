# Seeds bench

# Run the blocks bench's seed runs alone
proc bench_seeds {} {
    set start [clock milliseconds]
    set runs {}
    foreach seed $::clock_seeds { dict set runs $seed [seed_run $seed] }
    progress "seeds: [dict size $runs] runs, $::workers at a time"
    run_all [dict values $runs]

    # Measure each seed and the worst
    set cpu 0.0
    set args [list --vdd $::vdd --gbps $::gbps]
    dict for {seed run} $runs {
        lappend args --run $seed=$run
        set cpu [expr {$cpu + [run_cpu $run]}]
    }
    puts [python $::root/benches/seeds.py {*}$args]
    puts "seeds_wall_s = [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]]"
    puts "seeds_cpu_min = [format %.2f [expr {$cpu / 60.0}]]"
}
