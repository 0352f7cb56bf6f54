# The closed loop on transistors
package provide schooner::loop 1.0
package require schooner::bench
package require schooner::measure
package require schooner::loopmodel
package require schooner::blocks

namespace eval ::loop {
    variable tref 4e-9
    variable step 1.25e-12
    # Transistor runs and their probes: the ring of kit cells needs steps of 2.5 ps at most, and
    # the step guide holds 1.25 ps steps for 150 ps from each reference edge, where the
    # receiver, the detector and the logic switch. The probes and the runs must share the step:
    # at 2.5 ps the ring reads about 1.3 MHz slower than at 1.25 ps, half a fine code. A step
    # that stops with a time step too small is given up for the next, probes included.
    variable locked_steps {2.5e-12 2e-12}
    variable guide_spacing 1.25e-12
    variable guide_after 150e-12
    variable blocks {refrx bias band fine kick ring lvlup div bbpd obuf}

    # Logic outputs that reach the analog blocks through a kit inverter each; tracking is a
    # status output with no analog load.
    variable driven {enable trim1 trim0 mod1 mod0 range1 range0 band4 band3 band2 band1 band0
                     fine5 fine4 fine3 fine2 fine1 fine0}

    # the logic's ring enable rises here, once the codes have reached the DACs
    variable enable_at 0.5e-9
    # Transistor runs: the reference meets the first feedback edge after lock_start. The ring's
    # frequency settles by about a decade a nanosecond after its enable: 0.25 MHz off at 5 ns,
    # 0.02 MHz at 6 ns, so the phase it still gains after 5 ns is below 0.02 ps. The probes step
    # as the runs do, with the step guide's finer steps after a reference edge every period
    # from lock_start, and read the frequency over two whole periods from just after one such
    # stretch to just after the next but one; probe_stop holds them and the slowest clk0 edge after.
    variable lock_start 5e-9
    variable probe_stop 13.7e-9

    # Not started in lock: a first error more than this off the planned start, or a frequency
    # left at the preset beyond what the kick takes up in ten cycles
    variable first_limit 2e-12
    variable residual_limit 0.05e6
    # The kick is read on cycles that start at least this far from zero: in the loop the detector's
    # decision turned at about +0.7 to +1 ps of error at the pins (tt)
    variable clean_limit 1e-12

    # Solvers of the whole deck's operating point, tried in turn. Its gmin and source stepping
    # missed the point erratically, with small changes of any cell; KLU and the sparse solver
    # each found it where the other failed (on the present cells KLU at tt, the sparse solver at
    # ss and ff), and 1000 direct Newton iterations found it where 100 had sent KLU to stepping
    # that failed.
    variable op_solvers {"method=trap klu itl1=1000" "method=trap itl1=1000"}
}

# Each dac_bridge output of the deck: the nets the rail check reads
proc ::loop::logic_nets {} {
    variable driven
    return [concat [lmap net $driven {string cat $net _b}] tracking]
}

proc ::loop::waves_names {} {
    variable blocks
    return [concat {refclk fbclk clk0 clk90 early} [lmap bit {0 1 2 3 4 5} {string cat fine $bit}] $blocks [logic_nets]]
}

# The logic of a loop deck: its controls, the input bridges, the RTL through d_cosim with its
# settings, and its outputs through inverters and bridges that ramp in RAMP seconds to the kit
# inverters at the analog inputs
proc ::loop::logic_lines {settings rst_end track_start ramp} {
    variable driven
    variable enable_at
    set vdd [bench::param vdd]
    set half [expr {$vdd / 2}]
    set lines {}
    lappend lines "vhigh high 0 {vdd}" "vlow low 0 0"
    lappend lines "vrst rst 0 pwl(0 {vdd} $rst_end {vdd} [expr {$rst_end + 20e-12}] 0)"
    lappend lines "vtrack track 0 pwl(0 0 $track_start 0 [expr {$track_start + 20e-12}] {vdd})"
    lappend lines "venable enable_request 0 pwl(0 0 $enable_at 0 [expr {$enable_at + 20e-12}] {vdd})"
    lappend lines "aconvert \[refclk_b early_b high low rst track enable_request\]\
        \[dref_b dearly_b dhigh dlow drst dtrack denable_request\] to_digital"
    lappend lines ".model to_digital adc_bridge in_low=$half in_high=$half rise_delay=1p fall_delay=1p"

    # the RTL, and its outputs through kit inverters
    set core_settings [dict create]
    foreach key {k shift_acq shift_trk trim mod range band} {
        dict set core_settings $key [dict get $settings $key]
    }
    dict set core_settings preset [dict get $settings fine]
    foreach key {preset_fraction gear_on_settled} {
        if {[dict exists $settings $key]} {
            dict set core_settings $key [dict get $settings $key]
        }
    }
    set outputs [concat tracking $driven]
    lappend lines [loopmodel::core $core_settings {denable_request dtrack drst dearly_b dref_b} \
        [lmap net $outputs {string cat d $net}]]
    foreach net $driven {
        lappend lines "ainvert_$net d$net d${net}_b logic_inverter"
    }
    lappend lines ".model logic_inverter d_inverter rise_delay=1p fall_delay=1p"
    lappend lines "aanalog \[[join [lmap net [logic_nets] {string cat d $net}]]\] \[[join [logic_nets]]\] to_analog"
    # Before the logic's first event its outputs are unknown, and the operating point is found
    # there: read as low, with the ring held and the counter in reset.
    lappend lines ".model to_analog dac_bridge out_low=0 out_high=$vdd out_undef=$vdd t_rise=$ramp t_fall=$ramp"
    return $lines
}

# The deck of the whole loop. SETTINGS holds the codes (range band fine trim mod) and the gear
# fields (k shift_acq shift_trk); with probe, the reference is held low and the logic in reset.
# The operating point has the ring held and the counter in reset. With an empty GUESS the deck
# only finds that point and prints it to WAVES; otherwise it runs the transient and writes WAVES,
# from the operating point found again with GUESS as nodesets.
proc ::loop::transistor_deck {settings reference_delay track_start rst_end stop waves guess} {
    variable tref
    variable guide_spacing
    variable guide_after
    variable blocks
    variable driven
    set vdd [bench::param vdd]
    # a local step: the namespace's stays for the other decks
    set step $::loop::step
    if {[dict exists $settings step]} {
        set step [dict get $settings step]
    }
    set lines {}
    # The operating point's solvers are loop::op_solvers. In the transient KLU takes about 15
    # Newton iterations a point and stops with a time step too small; the sparse solver runs at
    # about 4 from the operating point given as nodesets, which Newton's own iterations reach
    # there (at ff gmin stepping from them failed).
    if {$guess eq ""} {
        lappend lines ".option [lindex $::loop::op_solvers 0]"
    } else {
        lappend lines ".option method=trap itl1=1000"
    }
    lappend lines [bench::kit_cells {INVx2_ASAP7_75t_R INVx4_ASAP7_75t_R}]

    # supplies, one ammeter a block
    lappend lines "vsupply vdd 0 {vdd}"
    foreach block $blocks {
        lappend lines "vmeter_$block vdd vdd_$block 0"
    }
    lappend lines "vload vdd_load 0 {vdd}" "vlogic vdd_logic 0 {vdd}"

    # reference behind 50 ohm, 50 ps edges, 20 fF pad
    set width [expr {$tref / 2 - 50e-12}]
    lappend lines "vref ref_source 0 pulse(0 {vdd} $reference_delay 50p 50p $width $tref)"
    lappend lines "rref ref_source ref_pad 50" "cpad ref_pad 0 20f"
    if {[dict exists $settings guide] && $reference_delay < $stop} {
        lappend lines {*}[step_guide $reference_delay $stop $guide_spacing 0 $guide_after $tref]
    } elseif {[dict exists $settings probe]} {
        lappend lines {*}[step_guide $::loop::lock_start $stop $guide_spacing 0 $guide_after $tref]
    }

    # analog blocks
    lappend lines "xrefrx ref_pad refclk vdd_refrx 0 refrx"
    lappend lines "xbias range1 range0 pbias nbias vdd_bias 0 bias"
    lappend lines "xband band4 band3 band2 band1 band0 pbias vring vdd_band 0 band_dac"
    lappend lines "xfine fine5 fine4 fine3 fine2 fine1 fine0 pbias vring vdd_fine 0 fine_dac"
    lappend lines "xkick early trim1 trim0 pbias nbias vring vdd_kick 0 kick"
    lappend lines "xring vring enable ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_ring 0 ring"
    lappend lines "xlevel0 ph0 ph4 clk0_p clk0_n vdd_lvlup 0 lvlup"
    lappend lines "xlevel90 ph2 ph6 clk90_p clk90_n vdd_lvlup 0 lvlup"
    lappend lines "xleveldiv ph1 ph5 div_p div_n vdd_lvlup 0 lvlup"
    lappend lines "xleveldummy ph3 ph7 dummy_p dummy_n vdd_lvlup 0 lvlup"
    lappend lines "xdiv2 div_p d2 vdd_div 0 div2"
    lappend lines "xdiv58 d2 mod1 mod0 enable fbclk vdd_div 0 div58"
    lappend lines "xbbpd refclk fbclk early vdd_bbpd 0 bbpd"
    lappend lines "xobuf0 clk0_p clk0_n clk0 vdd_obuf 0 obuf"
    lappend lines "xobuf90 clk90_p clk90_n clk90 vdd_obuf 0 obuf"

    # PHY load: eight INVx4 inputs and 10 fF on each clock. The eight inverters share input,
    # supply and an open output, so they carry the same currents: one is simulated, and a
    # current-controlled source draws seven more times its input current from the clock.
    foreach clock {clk0 clk90} {
        lappend lines "vload_input_$clock $clock load_input_$clock 0" \
            "xload_$clock 0 vdd_load load_input_$clock load_output_$clock INVx4_ASAP7_75t_R" \
            "fload_copies_$clock $clock 0 vload_input_$clock 7" \
            "cload_$clock $clock 0 10f"
    }

    # wire load on every net between blocks
    foreach net [concat {ref_pad refclk pbias nbias vring early fbclk d2 clk0_p clk0_n clk90_p clk90_n div_p div_n
                 dummy_p dummy_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} $driven] {
        lappend lines "cwire_$net $net 0 {cwire}"
    }

    # logic inputs through kit inverters
    lappend lines "xlogic_clock 0 vdd_logic refclk refclk_b INVx2_ASAP7_75t_R"
    lappend lines "xlogic_early 0 vdd_logic early early_b INVx2_ASAP7_75t_R"
    foreach net $driven {
        lappend lines "xlogic_$net 0 vdd_logic ${net}_b $net INVx2_ASAP7_75t_R"
    }

    # The open-loop probe keeps the logic, held in reset with the reference low: sources in its
    # place made trap take other steps, and the ring ran 1.1 MHz apart at ff
    lappend lines {*}[logic_lines $settings $rst_end $track_start 20e-12]
    set names [waves_names]
    if {[dict exists $settings probe]} {
        set names {refclk fbclk clk0 early}
    }
    set vectors [lmap name $names {expr {$name in $blocks ? "i(vmeter_$name)" : "v($name)"}}]
    if {$guess eq ""} {
        lappend lines ".control" "op" "print all > $waves" "rusage everything" ".endc"
    } else {
        lappend lines [bench::nodesets $guess [join $lines \n]]
        lappend lines ".save [join $vectors]"
        lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=12"
        lappend lines "tran $step $stop 0 $step"
        lappend lines "rusage everything"
        lappend lines "wrdata $waves [join $vectors]"
        lappend lines ".endc"
    }
    set text [join $lines \n]
    loopmodel::check_drivers loop $text
    return $text
}

# The operating point of the deck TEXT (transistor_deck with no guess) as run NAME, by each of
# op_solvers in turn until one finds it. Returns the node voltages that it printed to PATH and the
# CPU seconds of every attempt.
proc ::loop::operating_point {name text path} {
    variable op_solvers
    set cpu 0.0
    foreach solver $op_solvers {
        regsub {^\.option [^\n]*} $text ".option $solver" text
        if {![catch {bench::run $name $text} log]} {
            return [list [bench::op_values $path] [expr {$cpu + [blocks::cpu_seconds $log]}]]
        }
        set cpu [expr {$cpu + [bench::retry_cost $name $log $solver [expr {$solver eq [lindex $op_solvers end]}] \
            {"*operating point could not be simulated*"}]}]
    }
}

# Run the deck NAME: its operating point first, then the transient from it. Returns the
# transient's log and the CPU seconds of both.
proc ::loop::solve {name settings reference_delay track_start rst_end stop waves} {
    set op_path [file join [bench::dir] ${name}_op.txt]
    lassign [operating_point ${name}_op [transistor_deck $settings $reference_delay $track_start $rst_end $stop $op_path {}] \
        $op_path] guess op_cpu
    set log [bench::run $name [transistor_deck $settings $reference_delay $track_start $rst_end $stop $waves $guess]]
    return [list $log [expr {$op_cpu + [blocks::cpu_seconds $log]}]]
}

# A source on no block's net whose corners, every SPACING from BEFORE ahead of each of the
# reference source's edges, PERIOD apart from REFERENCE_DELAY, to AFTER past it, hold the time
# step short there; between them the step grows to the deck's maximum.
proc ::loop::step_guide {reference_delay stop spacing before after period} {
    set corners [list 0 0]
    for {set edge $reference_delay} {$edge < $stop} {set edge [expr {$edge + $period}]} {
        for {set time [expr {$edge - $before}]} {$time <= $edge + $after + 1e-15 && $time < $stop} \
                {set time [expr {$time + $spacing}]} {
            lappend corners [format %.6e $time] 0
        }
    }
    set lines [list "vstep_guide step_guide 0 pwl("]
    for {set index 0} {$index < [llength $corners]} {incr index 16} {
        lappend lines "+ [lrange $corners $index [expr {$index + 15}]]"
    }
    lset lines end "[lindex $lines end])"
    lappend lines "rstep_guide step_guide 0 1meg"
    return $lines
}

# Run the deck and read its waveforms
proc ::loop::run {name settings reference_delay track_start rst_end stop} {
    set path [file join [bench::dir] $name.txt]
    lassign [solve $name $settings $reference_delay $track_start $rst_end $stop $path] log cpu
    return [list $log $cpu [measure::read_wrdata $path [waves_names]]]
}

# Open-loop probe of the whole deck at the codes in SETTINGS, the reference held low: the first
# feedback edge after lock_start, the frequency of clk0 over two reference periods with the
# loop's loads, and the detector's idle decision (1 for early), on which the kick rests.
proc ::loop::probe {name settings} {
    variable lock_start
    variable probe_stop
    variable tref
    variable guide_after
    set half [expr {[bench::param vdd] / 2}]
    set from [expr {$lock_start + $guide_after + 10e-12}]
    set to [expr {$from + 2 * $tref}]
    # every clk0 cycle of the two periods but one, so a missing edge fails
    set least_edges [expr {2 * 16 - 1}]
    set path [file join [bench::dir] $name.txt]
    lassign [solve $name [dict merge $settings [dict create probe 1]] 1 1 1 $probe_stop $path] log cpu
    set waves [measure::read_wrdata $path {refclk fbclk clk0 early}]
    lassign [dict get $waves fbclk] times values
    set first [lindex [lmap edge [measure::crossings $times $values $half rise] {expr {$edge > $lock_start ? $edge : [continue]}}] 0]
    if {$first eq ""} {
        error "loop: no feedback edge after [expr {$lock_start * 1e9}] ns in $name; the ring or dividers did not start"
    }
    # the first clk0 edge after each stretch's end, and the whole cycles between them
    lassign [dict get $waves clk0] times values
    set edges [measure::crossings $times $values $half rise]
    set start [lsearch -sorted -real -bisect $edges $from]
    set end [lsearch -sorted -real -bisect $edges $to]
    if {$start < 0 || $end + 1 >= [llength $edges] || $end - $start < $least_edges} {
        error "loop: $name holds too few clk0 edges between [format %.3g $from] and [format %.3g $to] s"
    }
    set first_edge [lindex $edges [expr {$start + 1}]]
    set last_edge [lindex $edges [expr {$end + 1}]]
    lassign [dict get $waves early] times values
    return [dict create frequency [expr {($end - $start) / ($last_edge - $first_edge)}] first $first \
        early [expr {[lindex $values end] > $half ? 1 : 0}] cpu $cpu points [blocks::time_points $log]]
}

# The first of the reference edges EDGES at whose middle, half of PERIOD later, the logic's
# tracking output in WAVES is high; -1 for none. Edges whose middle lies past the data are not read.
proc ::loop::tracking_cycle {waves edges period} {
    set half [expr {[bench::param vdd] / 2}]
    lassign [dict get $waves tracking] times values
    set middles [lmap edge $edges {expr {$edge + $period / 2 <= [lindex $times end] ? $edge + $period / 2 : [continue]}}]
    set cycle 0
    foreach value [measure::values_at $times $values $middles] {
        if {$value > $half} {
            return $cycle
        }
        incr cycle
    }
    return -1
}

# The probe's frequency with the kick at its mean: the step is half the difference of early low
# and high, so the idle state sits one step of KPROP off
proc ::loop::mean_frequency {probe kprop} {
    return [expr {[dict get $probe frequency] + ([dict get $probe early] ? 1 : -1) * $kprop}]
}

# The whole loop on transistors from the codes of the block runs: an open-loop probe places the
# fine preset and a second the first reference edge, then the loop runs from START_ERROR_PS with
# the fine code one count (3 LSB) below the probe's lock point, the gear request at TRACK_CYCLE
# (below 0: on lock detection's settled flag, as the sequencer's) and the RTL's gear change.
# Returns its figures, tracking_cycle the first cycle in tracking gear (-1 for none).
proc ::loop::full {codes gear kprop kfine start_error_ps track_cycle cycles hold_cycles limit_ps} {
    variable tref
    set vdd [bench::param vdd]
    set half [expr {$vdd / 2}]
    set fout [expr {16.0 / $tref}]
    set settings [dict merge $codes $gear [dict create gear_on_settled [expr {$track_cycle < 0}]]]

    set tune [probe loop_probe_tune $settings]
    set offset [expr {round(16.0 / $tref / 512.0 / $kfine)}]
    set fine [expr {[dict get $codes fine] + round(($fout - [mean_frequency $tune $kprop]) / $kfine) - $offset}]
    if {$fine < [dict get $gear k] || $fine > 62 - [dict get $gear k]} {
        error "loop: the probe ran at [format %.4f [expr {[dict get $tune frequency] * 1e-9}]] GHz, beyond the fine reach"
    }
    dict set settings fine $fine
    set placed [probe loop_probe $settings]

    # The error is set at the detector's pins: the source's 50% point leads refclk by the receiver's delay.
    set rx_delay [blocks::refrx_delay]
    set reference_delay [expr {[dict get $placed first] - $start_error_ps * 1e-12 - $rx_delay - 25e-12}]
    set stop [expr {$reference_delay + ($cycles + 0.5) * $tref}]
    set track_start [expr {$track_cycle < 0 ? 2 * $stop : $reference_delay + ($track_cycle - 0.5) * $tref}]
    set rst_end [expr {$reference_delay + 0.5 * $tref}]
    lassign [run loop_main $settings $reference_delay $track_start $rst_end $stop] log cpu waves

    # reference edges at the detector's pins; the rail check from the first after reset
    lassign [dict get $waves refclk] times values
    set ref_edges [measure::crossings $times $values $half rise]
    set checked [lmap edge $ref_edges {expr {$edge > $rst_end ? $edge : [continue]}}]
    loopmodel::check_rails loop_main $waves [logic_nets] $checked $vdd

    lassign [dict get $waves fbclk] times values
    set errors [measure::phase_errors $ref_edges [measure::crossings $times $values $half rise]]
    if {[llength $errors] < $hold_cycles + 8} {
        error "loop: only [llength $errors] reference cycles were measured"
    }
    set errors_ps [lmap error $errors {expr {$error * 1e12}}]
    puts stderr "loop_main: phase errors, ps: [lmap error $errors_ps {format %.2f $error}]"
    set held [measure::held_cycles $errors_ps $limit_ps]
    set tracking_cycle [tracking_cycle $waves $ref_edges $tref]
    set window_start [lindex $ref_edges end-$hold_cycles]
    set window_end [expr {$window_start + $hold_cycles * $tref}]

    # TIE and spur of clk0 are figures in lock: only from a last window within the lock limit.
    # A 32-cycle window holds the spur lines at multiples of fref/8 only.
    set lock_error_ps [expr {abs([measure::worst_abs [lrange $errors_ps end-[expr {$hold_cycles - 1}] end]])}]
    set in_lock [dict create]
    if {$lock_error_ps <= 20.0} {
        lassign [dict get $waves clk0] times values
        set clk_edges [lmap edge [measure::crossings $times $values $half rise] \
            {expr {$edge >= $window_start && $edge <= $window_end ? $edge : [continue]}}]
        set tie_pp [measure::peak_to_peak [measure::tie $clk_edges [expr {$tref / 16.0}]]]
        lassign [measure::window $times $values $window_start $window_end] span_times span_values
        set spur [measure::spur_dbc $span_times $span_values [measure::frequency $clk_edges] [expr {1.0 / $tref}] 8]
        set in_lock [dict create tie_pp_ps [expr {$tie_pp * 1e12}] spur_dbc $spur]
    } else {
        puts stderr "loop: no TIE or spur, since the last $hold_cycles cycles reach [format %.1f $lock_error_ps] ps, beyond the 20 ps lock limit"
    }

    # supply power of the analog blocks; each ammeter carries its block's current from vdd
    set current 0.0
    foreach block $::loop::blocks {
        lassign [dict get $waves $block] times values
        set current [expr {$current + [measure::average $times $values $window_start $window_end]}]
    }

    set points [blocks::time_points $log]
    return [dict merge [dict create lock_error_ps $lock_error_ps tracking_cycle $tracking_cycle \
        held_cycles $held settle_cycle [expr {[llength $errors_ps] - $held}] \
        power_mw [expr {$current * $vdd * 1e3}] fine_preset $fine \
        cpu_s $cpu cost_ms_per_point [expr {1e3 * $cpu / $points}]] $in_lock]
}

# One of the short transistor runs, from its waveforms WAVES: the rail check, the phase errors,
# the count of ring cycles in each reference cycle, and per cycle, read at its middle, the
# detector's decision, on which the kick acts, and the fine code that ran; TIE, the spur on the
# fref/2 lines that eight cycles or more hold, and the analog blocks' power
proc ::loop::short_run {name waves rst_end cycles} {
    variable tref
    set vdd [bench::param vdd]
    set half [expr {$vdd / 2}]
    lassign [dict get $waves refclk] times values
    set ref_edges [measure::crossings $times $values $half rise]
    set checked [lmap edge $ref_edges {expr {$edge > $rst_end ? $edge : [continue]}}]
    loopmodel::check_rails $name $waves [logic_nets] $checked $vdd
    if {[llength $ref_edges] != $cycles + 1} {
        error "loop: $name holds [llength $ref_edges] reference edges, not [expr {$cycles + 1}]"
    }
    lassign [dict get $waves fbclk] times values
    set errors [measure::phase_errors $ref_edges [measure::crossings $times $values $half rise]]

    lassign [dict get $waves clk0] times values
    set clk_edges [measure::crossings $times $values $half rise]
    set counts {}
    foreach from [lrange $ref_edges 0 end-1] to [lrange $ref_edges 1 end] {
        lappend counts [llength [lmap edge $clk_edges {expr {$edge >= $from && $edge < $to ? $edge : [continue]}}]]
    }
    if {[lsort -unique $counts] ne "16"} {
        error "loop: $name counts $counts ring cycles in its reference cycles, not 16 in each"
    }

    set late {}
    set fines {}
    foreach edge [lrange $ref_edges 0 end-1] {
        set middle [expr {$edge + $tref / 2}]
        lassign [dict get $waves early] times values
        lappend late [expr {[measure::value_at $times $values $middle] > $half ? 0 : 1}]
        set fine 0
        foreach bit {5 4 3 2 1 0} {
            lassign [dict get $waves fine$bit] times values
            set fine [expr {2 * $fine + ([measure::value_at $times $values $middle] > $half ? 1 : 0)}]
        }
        lappend fines $fine
    }

    set first_ref [lindex $ref_edges 0]
    set last_ref [lindex $ref_edges end]
    set run_edges [lmap edge $clk_edges {expr {$edge >= $first_ref && $edge <= $last_ref ? $edge : [continue]}}]
    set tie_pp [measure::peak_to_peak [measure::tie $run_edges [expr {$tref / 16.0}]]]
    lassign [dict get $waves clk0] times values
    lassign [measure::window $times $values $first_ref $last_ref] span_times span_values
    set spur {}
    if {$cycles >= 8} {
        set spur [measure::spur_dbc $span_times $span_values [measure::frequency $run_edges] [expr {1.0 / $tref}] 2]
    }
    set current 0.0
    foreach block $::loop::blocks {
        lassign [dict get $waves $block] times values
        set current [expr {$current + [measure::average $times $values $first_ref $last_ref]}]
    }
    puts stderr [format "%s: errors %s ps, late %s, fine %s" $name \
        [join [lmap error $errors {format %.2f [expr {$error * 1e12}]}] " "] $late $fines]
    return [dict create errors $errors late $late codes $fines tie_pp $tie_pp spur $spur power [expr {$current * $vdd}]]
}

# Cycles of a run that show the kick alone: the fine code as in the cycle before (a code step
# leaves the fine DAC settling into the next cycle; the preset's integer CODE runs before the
# first), and an error at the cycle's start at least LIMIT from zero, where the detector's
# decision agrees with the error's sign. Returns them as {step late code} for measure::kick_fit.
proc ::loop::clean_cycles {run code limit} {
    set cycles {}
    set previous $code
    foreach error [lrange [dict get $run errors] 0 end-1] next [lrange [dict get $run errors] 1 end] \
            lagged [dict get $run late] fine [dict get $run codes] {
        if {$fine == $previous && abs($error) >= $limit && $lagged == ($error > 0)} {
            lappend cycles [list [expr {$next - $error}] $lagged $fine]
        }
        set previous $fine
    }
    return $cycles
}

# A pair of runs of the whole loop for CYCLES reference cycles from one operating point, NAME_late
# and NAME_early, with the reference's first edge OFFSET ahead of and behind PLACED. Returns the
# runs' results by name (short_run, with the planned start), their CPU seconds and time points.
proc ::loop::pair {name settings placed offset cycles} {
    variable tref
    set op_path [file join [bench::dir] ${name}_op.txt]
    lassign [operating_point ${name}_op [transistor_deck $settings $placed $placed $placed $placed $op_path {}] $op_path] \
        guess op_cpu
    set decks {}
    set plans {}
    foreach {run sign} [list ${name}_late 1 ${name}_early -1] {
        set reference_delay [expr {$placed - $sign * $offset}]
        set rst_end [expr {$reference_delay + 0.5 * $tref}]
        set stop [expr {$reference_delay + ($cycles + 0.5) * $tref}]
        set path [file join [bench::dir] $run.txt]
        lappend decks $run [transistor_deck $settings $reference_delay $rst_end $rst_end $stop $path $guess]
        dict set plans $run [list $sign $rst_end $path]
    }
    set logs [bench::run_all $decks]
    set results [dict create]
    set cpu $op_cpu
    set points 0
    dict for {run plan} $plans {
        lassign $plan sign rst_end path
        set result [short_run $run [measure::read_wrdata $path [waves_names]] $rst_end $cycles]
        dict set result planned [expr {$sign * $offset}]
        dict set results $run $result
        set cpu [expr {$cpu + [blocks::cpu_seconds [dict get $logs $run]]}]
        incr points [blocks::time_points [dict get $logs $run]]
    }
    return [list $results $cpu $points]
}

# The kick and the frequency residual at MEAN from the clean cycles of RESULTS (loop::pair). Where
# KPROP is given and every clean cycle has one sign, as when the residual outweighs the kick, the
# residual is read with the kick taken as KPROP.
proc ::loop::pair_fit {results code mean kfine {kprop {}}} {
    variable tref
    variable clean_limit
    set cycles {}
    dict for {run result} $results {
        lappend cycles {*}[clean_cycles $result $code $clean_limit]
    }
    set fout [expr {16.0 / $tref}]
    set late [lsort -unique [lmap cycle $cycles {lindex $cycle 1}]]
    if {$kprop eq "" || [llength $late] != 1 || [llength $cycles] == 0} {
        return [measure::kick_fit $cycles $kfine $mean $fout $tref]
    }
    set sign [expr {$late ? 1.0 : -1.0}]
    set offsets [lmap cycle $cycles {expr {-[lindex $cycle 0] * $fout / $tref - $kfine * ([lindex $cycle 2] - $mean)}}]
    puts stderr "every clean cycle of the pair is [expr {$late ? "late" : "early"}]; the residual is read with the kick bench's step"
    return [list $kprop [expr {[::tcl::mathop::+ {*}$offsets] / [llength $offsets] - $sign * $kprop}]]
}

# The whole transistor loop started near lock from transistor data, OFFSET seconds late and
# OFFSET early. Probes at the integer code and one above place the mean between them on N times
# fref by the preset fraction, and the reference's first edge OFFSET from the first feedback edge
# after lock_start. The loop tracks with the tracking shift and no acquisition step. A short
# pair of PLACING cycles measures the frequency that the loop deck leaves at that preset, and the
# fraction is moved by it; then a pair of CYCLES must start within the residual guard, and move
# each error back towards zero. The kick's step and the residual are fitted on both runs'
# clean cycles, and the kick judged against KPROP, the kick bench's. Probes and runs step at STEP.
proc ::loop::locked {codes shift_trk kprop placing cycles offset step} {
    variable tref
    variable first_limit
    variable residual_limit
    set fout [expr {16.0 / $tref}]
    set settings [dict merge $codes [dict create k 0 shift_acq $shift_trk shift_trk $shift_trk preset_fraction 0 \
        step $step]]

    # probes, one ngspice process at a time; a pair moved by one code shares a probe with the last
    set code [dict get $codes fine]
    set probes [dict create]
    set probe_cpu 0.0
    for {set attempt 0} {$attempt < 3} {incr attempt} {
        foreach fine [list $code [expr {$code + 1}]] {
            if {![dict exists $probes $fine]} {
                set result [probe probe_fine$fine [dict merge $settings [dict create fine $fine]]]
                dict set probes $fine $result
                set probe_cpu [expr {$probe_cpu + [dict get $result cpu]}]
            }
        }
        set low [dict get $probes $code]
        set f_low [mean_frequency $low $kprop]
        set f_high [mean_frequency [dict get $probes [expr {$code + 1}]] $kprop]
        if {$f_high <= $f_low} {
            error "loop: fine code [expr {$code + 1}] runs no faster than $code in the probes"
        }
        set position [expr {($fout - $f_low) / ($f_high - $f_low)}]
        puts stderr [format "probe at fine %d: %.5f and %.5f GHz with the kick at its mean, %.3f of the step" $code \
            [expr {$f_low * 1e-9}] [expr {$f_high * 1e-9}] $position]
        if {$position >= 0.0 && $position < 1.0} {
            break
        }
        set code [expr {$code + int(floor($position))}]
        if {$code < 0 || $code > 62} {
            error "loop: the probes place the lock beyond the fine code's reach"
        }
    }
    if {$position < 0.0 || $position >= 1.0} {
        error "loop: three probe pairs found no fine code below the lock frequency with the next above"
    }
    set kfine [expr {$f_high - $f_low}]
    set fraction [expr {min(1023, int(round($position * 1024)))}]
    dict set settings fine $code

    # The error is set at the detector's pins: the source's 50% point leads refclk by the receiver's delay.
    set placed [expr {[dict get $low first] - [blocks::refrx_delay] - 25e-12}]

    # The placing pair, then the fraction moved by the residual it leaves. The runs step at
    # 1.25 ps for 150 ps after each reference edge, where the receiver, the detector and the
    # logic switch (at 2.5 ps throughout a run stopped there at tt); the probes take the same
    # finer steps every period, and the placing pair takes up what the closed loop moves.
    dict set settings guide 1
    dict set settings preset_fraction $fraction
    lassign [pair placing $settings $placed $offset $placing] results cpu points
    set placing_cpu $cpu
    lassign [pair_fit $results $code [expr {$code + $fraction / 1024.0}] $kfine $kprop] placing_kick placing_residual
    set fraction [expr {int(round($fraction - $placing_residual / $kfine * 1024))}]
    puts stderr [format "placing pair: kick %.4f MHz, residual %.4f MHz; fraction moved to %d" \
        [expr {$placing_kick * 1e-6}] [expr {$placing_residual * 1e-6}] $fraction]
    if {$fraction < 0 || $fraction > 1023} {
        error "loop: the placing pair moves the preset beyond fine code $code"
    }
    dict set settings preset_fraction $fraction
    lassign [pair transistor $settings $placed $offset $cycles] results cpu points
    set mean [expr {$code + $fraction / 1024.0}]
    lassign [pair_fit $results $code $mean $kfine] kick residual
    puts stderr [format "transistor pair: kick %.4f MHz (kick bench %.4f), residual %.4f MHz, fine LSB %.4f MHz" \
        [expr {$kick * 1e-6}] [expr {$kprop * 1e-6}] [expr {$residual * 1e-6}] [expr {$kfine * 1e-6}]]

    set figures [dict create lock 0.0 tie 0.0 spur -1000.0 power 0.0]
    dict for {run result} $results {
        set errors [dict get $result errors]
        set first_error [lindex $errors 0]
        set planned [dict get $result planned]
        if {abs($first_error - $planned) > $first_limit} {
            error [format "loop: not started in lock: %s's first error is %.2f ps against the planned %.2f ps (at most %.1f ps off)" \
                $run [expr {$first_error * 1e12}] [expr {$planned * 1e12}] [expr {$first_limit * 1e12}]]
        }
        # the last error without the modulator's pattern, which moves it by up to a fine LSB a cycle
        set pattern 0.0
        foreach fine [dict get $result codes] {
            set pattern [expr {$pattern - $kfine * ($fine - $mean) * $tref / $fout}]
        }
        set returned [expr {[lindex $errors end] - $pattern}]
        if {abs($returned) >= abs($first_error)} {
            error [format "loop: %s did not correct: its error went from %.2f ps to %.2f ps, %.2f ps without the modulator's pattern" \
                $run [expr {$first_error * 1e12}] [expr {[lindex $errors end] * 1e12}] [expr {$returned * 1e12}]]
        }
        dict set figures lock [expr {max([dict get $figures lock], abs([measure::worst_abs $errors]))}]
        dict set figures tie [expr {max([dict get $figures tie], [dict get $result tie_pp])}]
        dict set figures spur [expr {max([dict get $figures spur], [dict get $result spur])}]
        dict set figures power [expr {max([dict get $figures power], [dict get $result power])}]
        dict set figures [string map {transistor_ ""} $run]_first [expr {$first_error * 1e12}]
        dict set figures [string map {transistor_ ""} $run]_last [expr {[lindex $errors end] * 1e12}]
    }
    if {$kick <= 0} {
        error [format "loop: the transistor runs did not correct with the kick's sign: kick read as %.4f MHz" [expr {$kick * 1e-6}]]
    }
    if {abs($residual) > $residual_limit} {
        error [format "loop: not started in lock: the runs leave %.3f MHz at the preset (at most %.3f)" \
            [expr {$residual * 1e-6}] [expr {$residual_limit * 1e-6}]]
    }

    dict with figures {}
    return [dict create lock_error_ps [expr {$lock * 1e12}] \
        late_first_error_ps $late_first late_last_error_ps $late_last early_first_error_ps $early_first \
        early_last_error_ps $early_last residual_mhz [expr {$residual * 1e-6}] \
        placing_residual_mhz [expr {$placing_residual * 1e-6}] kick_mhz [expr {$kick * 1e-6}] \
        kick_step_error_pct [expr {100.0 * abs($kick - $kprop) / $kprop}] \
        tie_pp_ps [expr {$tie * 1e12}] spur_dbc $spur power_mw [expr {$power * 1e3}] \
        fine $code preset_fraction $fraction kfine_mhz [expr {$kfine * 1e-6}] \
        preset_ghz [expr {[mean_frequency [dict get $probes [dict get $codes fine]] $kprop] * 1e-9}] \
        cpu_s [expr {$probe_cpu + $placing_cpu + $cpu}] probe_cpu_s $probe_cpu placing_cpu_s $placing_cpu \
        run_cpu_s $cpu run_points $points cost_ms_per_point [expr {1e3 * $cpu / $points}]]
}

# The loop's block measurements at TARGET (blocks::loop_gains), or, where SCHOONER_GAINS names a
# file that the loop bench wrote for this corner, the measurements read from it
proc ::loop::gains {target} {
    if {![info exists ::env(SCHOONER_GAINS)] || $::env(SCHOONER_GAINS) eq ""} {
        return [blocks::loop_gains $target]
    }
    set path $::env(SCHOONER_GAINS)
    if {[catch {open $path} handle]} {
        error "loop: the block measurements $path can't be read: $handle"
    }
    set text [read $handle]
    close $handle
    if {[catch {dict size $text}] || [dict get $text corner] ne [bench::corner] || [dict get $text target] != $target} {
        error "loop: $path holds no block measurements of corner [bench::corner] at $target Hz"
    }
    return [dict get $text gains]
}

# Write GAINS, measured at TARGET, for loop::gains in the loop bench's parallel runs
proc ::loop::save_gains {gains target path} {
    set handle [open $path w]
    puts $handle [dict create corner [bench::corner] target $target gains $gains]
    close $handle
}
