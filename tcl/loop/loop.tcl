# The closed loop on transistors
package provide schooner::loop 1.0
package require schooner::bench
package require schooner::measure
package require schooner::loopmodel
package require schooner::blocks

namespace eval ::loop {
    variable tref 4e-9
    variable step 1.25e-12
    # Locked run and its probes: the ring of kit cells needs steps of 2.5 ps at most, and the
    # step guide holds 1.25 ps steps for 150 ps from each reference edge, where the receiver,
    # the detector and the logic switch. The probes and the run must share the step: at 2.5 ps
    # the ring reads about 1.3 MHz slower than at 1.25 ps, half a fine code.
    variable locked_step 2.5e-12
    variable guide_spacing 1.25e-12
    variable guide_after 150e-12
    variable blocks {refrx bias band fine kick ring lvlup div bbpd obuf}

    # Logic outputs that reach the analog blocks through a kit inverter each; tracking is a
    # status output with no analog load.
    variable driven {enable trim1 trim0 mod1 mod0 range1 range0 band4 band3 band2 band1 band0
                     fine5 fine4 fine3 fine2 fine1 fine0}

    # the logic's ring enable rises here, once the codes have reached the DACs
    variable enable_at 0.5e-9
    # first feedback edge counted after this
    variable settle 6e-9
    # Locked run: the reference meets the first feedback edge after lock_start, and the probes
    # read the frequency from settle to probe_stop. The ring's frequency settles by about a
    # decade a nanosecond after its enable: 0.25 MHz off at 5 ns, 0.02 MHz at 6 ns, so the phase
    # it still gains after 5 ns is below 0.02 ps.
    variable lock_start 5e-9
    variable probe_stop 10e-9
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
    if {[dict exists $settings preset_fraction]} {
        dict set core_settings preset_fraction [dict get $settings preset_fraction]
    }
    set outputs [concat tracking $driven]
    lappend lines [loopmodel::core $core_settings {denable_request dtrack drst dearly_b dref_b} \
        [lmap net $outputs {string cat d $net}]]
    foreach net $driven {
        lappend lines "ainvert_$net d$net d${net}_b logic_inverter"
    }
    lappend lines ".model logic_inverter d_inverter rise_delay=1p fall_delay=1p"
    lappend lines "aanalog \[[join [lmap net [logic_nets] {string cat d $net}]]\] \[[join [logic_nets]]\] to_analog"
    lappend lines ".model to_analog dac_bridge out_low=0 out_high=$vdd t_rise=$ramp t_fall=$ramp"
    return $lines
}

# The deck of the whole loop. SETTINGS holds the codes (range band fine trim mod) and the gear
# fields (k shift_acq shift_trk). With START empty it computes the operating point without the
# counter and prints every node; otherwise START holds that point as .ic lines, and the deck runs
# the transient from it.
proc ::loop::transistor_deck {settings reference_delay track_start rst_end stop start waves} {
    variable tref
    variable guide_spacing
    variable guide_after
    variable blocks
    variable driven
    variable enable_at
    set vdd [bench::param vdd]
    # a local step: the namespace's stays for the other decks
    set step $::loop::step
    if {[dict exists $settings step]} {
        set step [dict get $settings step]
    }
    set lines {}
    # Kit cells send every operating point to gmin stepping; noopiter goes there at once.
    # The transient uses the default sparse solver. With KLU the deck holding both the counter
    # and the detector took about 45 Newton iterations a point and steps of 0.03 to 0.3 ps
    # from the start, at the same node voltages as a deck without either, which ran at 3.
    if {$start eq ""} {
        lappend lines ".option method=trap klu noopiter gmin=1e-10"
    } else {
        lappend lines ".option method=trap noopiter gmin=1e-10"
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
    if {$start ne ""} {
        lappend lines "xdiv58 d2 mod1 mod0 fbclk vdd_div 0 div58"
    }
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

    # XSPICE's digital nets have no defined state at the operating point, so there every logic
    # output is low, as before the logic's first event, and the codes arrive in the transient
    # with the ring held. The operating point converges at code 0 as the block runs start, but
    # not at every code. The counter is left out there and its output held low as it starts,
    # since a floating fbclk stops the operating point from converging.
    if {$start eq ""} {
        lappend lines "vstart_fbclk fbclk 0 [dict get $settings fbclk_start]"
        foreach net $driven {
            lappend lines "vstart_$net ${net}_b 0 {vdd}"
        }
        lappend lines ".control" "op" "print all" ".endc"
        return [join $lines \n]
    }

    # Open-loop probe: the logic's outputs from sources at its code levels, timed as the
    # bridges drive them, with the reference held low
    if {[dict exists $settings probe]} {
        lappend lines {*}[probe_sources $settings]
        lappend lines $start
        set names {refclk fbclk clk0 early}
        lappend lines ".save [join [lmap name $names {string cat v( $name )}]]"
        lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=12"
        lappend lines "tran $step $stop 0 $step uic"
        lappend lines "rusage everything"
        lappend lines "wrdata $waves [join [lmap name $names {string cat v( $name )}]]"
        lappend lines ".endc"
        return [join $lines \n]
    }

    lappend lines {*}[logic_lines $settings $rst_end $track_start 20e-12]

    lappend lines $start
    set names [waves_names]
    lappend lines ".save [join [lmap name $names {expr {$name in $blocks ? "i(vmeter_$name)" : "v($name)"}}]]"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=12"
    lappend lines "tran $step $stop 0 $step uic"
    lappend lines "rusage everything"
    lappend lines "wrdata $waves [join [lmap name $names {expr {$name in $blocks ? "i(vmeter_$name)" : "v($name)"}}]]"
    lappend lines ".endc"
    set text [join $lines \n]
    loopmodel::check_drivers loop $text
    return $text
}

# The operating point of the loop without its counter, whose kit flip-flops stop ngspice's
# operating point from converging, as .ic lines for a transient with uic, and the counter's own
# operating point for its nodes. The ring's enable is held low there, as the logic holds it in
# reset, so the ring has one DC state.
proc ::loop::start_point {settings} {
    variable driven
    # The counter alone has an operating point with its clock and modulus low, as the loop's
    # logic holds them there; its output then holds fbclk in the loop's.
    set lines [list "vsupply vdd 0 {vdd}" "vclock d2 0 0" "vmod1 mod1 0 0" "vmod0 mod0 0 0"]
    lappend lines ".option method=trap klu noopiter gmin=1e-10"
    lappend lines "xdiv58 d2 mod1 mod0 fbclk vdd 0 div58" ".control" "op" "print all" ".endc"
    set counter [start_values [bench::run loop_start_counter [join $lines \n]]]
    if {![dict exists $counter fbclk]} {
        error "loop: the counter's operating point printed no fbclk; see loop_start_counter.log"
    }
    dict set settings fbclk_start [dict get $counter fbclk]

    # Nets driven by sources and bridges take no .ic: KLU has no matrix entry for them.
    set analog_nets [concat {ref_pad refclk pbias nbias vring early d2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
                     clk0_p clk0_n clk90_p clk90_n div_p div_n dummy_p dummy_n clk0 clk90 refclk_b early_b fbclk} $driven]
    set values [start_values [bench::run loop_start [transistor_deck $settings 1 1 1 1 {} {}]]]
    set lines {}
    dict for {node value} $values {
        if {[string match -nocase xdiv58.* $node] || !([string match *.* $node] || $node in $analog_nets)} {
            continue
        }
        lappend lines ".ic v($node)=$value"
    }
    if {[llength $lines] < 100} {
        error "loop: the operating point printed only [llength $lines] nodes; see loop_start.log"
    }
    # without the counter's own state its flip-flops start from 0 V
    dict for {node value} $counter {
        if {[string match -nocase xdiv58.* $node]} {
            lappend lines ".ic v($node)=$value"
        }
    }
    return [join $lines \n]
}

# Node voltages that an operating point printed. The models' internal nodes (name#di) are left
# out, since ngspice ignores an .ic on them: they start the transient at 0 V, and its first steps
# draw amperes and move pbias, refclk, early and fbclk by 0.2 V or more. The deck is back at this
# point within about 50 ps, long before the ring's enable, except for its floating nodes.
proc ::loop::start_values {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\S+)\s+=\s+([-+0-9.eE]+)$} $line -> node value] && ![string match *#* $node]} {
            regsub {^v\((.*)\)$} $node {\1} node
            dict set values $node $value
        }
    }
    return $values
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

# Run the deck from START and read its waveforms
proc ::loop::run {name settings reference_delay track_start rst_end stop start} {
    set path [file join [bench::dir] $name.txt]
    set log [bench::run $name [transistor_deck $settings $reference_delay $track_start $rst_end $stop $start $path]]
    return [list $log [measure::read_wrdata $path [waves_names]]]
}

# Open-loop probe with the reference held low: the first feedback edge after the ring has
# settled, and the ring's frequency with the loop's own loads. The kick's step on the
# detector's idle state is taken out with KPROP.
proc ::loop::probe {name settings kprop} {
    variable settle
    variable tref
    set vdd [bench::param vdd]
    set start [start_point $settings]
    lassign [run $name $settings 1 1 1 [expr {$settle + 1.2 * $tref}] $start] log waves
    lassign [dict get $waves fbclk] times values
    set first {}
    foreach edge [measure::crossings $times $values [expr {$vdd / 2}] rise] {
        if {$edge > $settle} {
            set first $edge
            break
        }
    }
    if {$first eq ""} {
        error "loop: no feedback edge after [expr {$settle * 1e9}] ns in $name; the ring or dividers did not start"
    }
    lassign [dict get $waves clk0] times values
    set edges [lmap edge [measure::crossings $times $values [expr {$vdd / 2}] rise] {expr {$edge > $settle - 2e-9 ? $edge : [continue]}}]
    lassign [dict get $waves early] times values
    set sign [expr {[lindex $values end] > $vdd / 2 ? 1 : -1}]
    return [list $start $first [expr {[measure::frequency $edges] + $sign * $kprop}]]
}

# The whole loop on transistors from the codes of the block runs: two open-loop probes place the
# fine preset and the first reference edge, then the loop runs from START_ERROR_PS with the
# fine code one count (3 LSB) below the probe's lock point, the gear request at TRACK_CYCLE and
# the RTL's gear change. Returns its figures.
proc ::loop::full {codes gear kprop kfine start_error_ps track_cycle cycles hold_cycles limit_ps} {
    variable tref
    set vdd [bench::param vdd]
    set half [expr {$vdd / 2}]
    set fout [expr {16.0 / $tref}]
    set settings [dict merge $codes $gear]

    lassign [probe loop_probe_tune $settings $kprop] start first frequency
    set offset [expr {round(16.0 / $tref / 512.0 / $kfine)}]
    set fine [expr {[dict get $codes fine] + round(($fout - $frequency) / $kfine) - $offset}]
    if {$fine < [dict get $gear k] || $fine > 62 - [dict get $gear k]} {
        error "loop: the probe ran at [format %.4f [expr {$frequency * 1e-9}]] GHz, beyond the fine reach"
    }
    dict set settings fine $fine
    lassign [probe loop_probe $settings $kprop] start first frequency

    # The error is set at the detector's pins: the source's 50% point leads refclk by the receiver's delay.
    set rx_delay [blocks::refrx_delay]
    set reference_delay [expr {$first - $start_error_ps * 1e-12 - $rx_delay - 25e-12}]
    set track_start [expr {$reference_delay + ($track_cycle - 0.5) * $tref}]
    set stop [expr {$reference_delay + ($cycles + 0.5) * $tref}]
    set rst_end [expr {$reference_delay + 0.5 * $tref}]
    lassign [run loop_main $settings $reference_delay $track_start $rst_end $stop $start] log waves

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
    set held [measure::held_cycles $errors_ps $limit_ps]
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

    set cpu [blocks::cpu_seconds $log]
    set points [blocks::time_points $log]
    return [dict merge [dict create lock_error_ps $lock_error_ps \
        held_cycles $held settle_cycle [expr {[llength $errors_ps] - $held}] \
        power_mw [expr {$current * $vdd * 1e3}] fine_preset $fine \
        cpu_s $cpu cost_ms_per_point [expr {1e3 * $cpu / $points}]] $in_lock]
}

# Sources in place of the logic for the open-loop probe: each output's inverted net as its
# bridge drives it (unknown, then the code from 2 ps with a 20 ps edge), and enable_b falling as
# the request passes the input bridge, the core, the output inverter and the output bridge.
proc ::loop::probe_sources {settings} {
    variable driven
    variable enable_at
    set vdd [bench::param vdd]
    set codes [dict create]
    foreach {field width} {trim 2 mod 2 range 2 band 5 fine 6} {
        set value [dict get $settings $field]
        for {set bit 0} {$bit < $width} {incr bit} {
            dict set codes $field$bit [expr {($value >> $bit) & 1}]
        }
    }
    set lines {}
    foreach net $driven {
        if {$net eq "enable"} {
            set fall [expr {$enable_at + 13e-12}]
            lappend lines "vprobe_enable enable_b 0 pwl(0 {vdd} [format %.6g $fall] {vdd} [format %.6g [expr {$fall + 20e-12}]] 0)"
            continue
        }
        set level [expr {[dict get $codes $net] ? 0 : $vdd}]
        lappend lines "vprobe_$net ${net}_b 0 pwl(0 [expr {$vdd / 2}] 2p [expr {$vdd / 2}] 22p $level)"
    }
    return $lines
}

# Open-loop probes at the fine codes CODES, in parallel: the frequency of clk0 with the loop's
# loads and the kick held in the detector's idle state, the first feedback edge after the ring
# has settled, and the sign of early there. Returns the results by code.
proc ::loop::lock_probes {settings codes start} {
    variable settle
    variable lock_start
    variable probe_stop
    variable tref
    set vdd [bench::param vdd]
    set half [expr {$vdd / 2}]
    set stop $probe_stop
    # every clk0 cycle of the window but two, so a missing edge fails
    set least_edges [expr {int(($stop - $settle) * 16 / $tref) - 2}]
    set runs {}
    foreach fine $codes {
        set name probe_fine$fine
        set path [file join [bench::dir] $name.txt]
        lappend runs $name [transistor_deck [dict merge $settings [dict create fine $fine probe 1]] 1 1 1 $stop $start $path]
    }
    set logs [bench::run_all $runs]
    set results [dict create]
    foreach {name body} $runs fine $codes {
        set waves [measure::read_wrdata [file join [bench::dir] $name.txt] {refclk fbclk clk0 early}]
        lassign [dict get $waves fbclk] times values
        set first [lindex [lmap edge [measure::crossings $times $values $half rise] {expr {$edge > $lock_start ? $edge : [continue]}}] 0]
        if {$first eq ""} {
            error "loop: no feedback edge after [expr {$lock_start * 1e9}] ns in $name; the ring or dividers did not start"
        }
        lassign [dict get $waves clk0] times values
        set edges [lmap edge [measure::crossings $times $values $half rise] {expr {$edge > $settle ? $edge : [continue]}}]
        if {[llength $edges] < $least_edges} {
            error "loop: only [llength $edges] clk0 edges after the settle in $name"
        }
        lassign [dict get $waves early] times values
        set early [expr {[lindex $values end] > $half ? 1 : 0}]
        dict set results $fine [dict create frequency [measure::frequency $edges] first $first early $early \
            cpu [blocks::cpu_seconds [dict get $logs $name]]]
    }
    return $results
}

# Ten reference cycles of the whole transistor loop, started in lock from transistor data: the
# probes give the frequency at the integer code and one above, the run's preset fraction puts
# the mean between them on N times fref, and the reference's first edge meets the first feedback
# edge after the settle. The loop tracks with the tracking shift and no acquisition step.
proc ::loop::locked {codes shift_trk kprop kfine cycles} {
    variable tref
    variable locked_step
    set vdd [bench::param vdd]
    set half [expr {$vdd / 2}]
    set fout [expr {16.0 / $tref}]
    set settings [dict merge $codes [dict create k 0 shift_acq $shift_trk shift_trk $shift_trk preset_fraction 0 \
        step $locked_step]]
    set start [start_point $settings]

    # The mean frequency in lock is the probe's with early idle, moved by the kick's mean: the
    # step is half the difference of early low and high, so the idle state sits one step off.
    set code [dict get $codes fine]
    # a pair moved by one code shares a probe with the last, so each code runs once
    set probes [dict create]
    set probe_cpu 0.0
    for {set attempt 0} {$attempt < 3} {incr attempt} {
        set missing [lmap fine [list $code [expr {$code + 1}]] {expr {[dict exists $probes $fine] ? [continue] : $fine}}]
        if {[llength $missing] > 0} {
            dict for {fine result} [lock_probes $settings $missing $start] {
                dict set probes $fine $result
                set probe_cpu [expr {$probe_cpu + [dict get $result cpu]}]
            }
        }
        set low [dict get $probes $code]
        set high [dict get $probes [expr {$code + 1}]]
        # each probe's own idle state
        set f_low [expr {[dict get $low frequency] + ([dict get $low early] ? 1 : -1) * $kprop}]
        set f_high [expr {[dict get $high frequency] + ([dict get $high early] ? 1 : -1) * $kprop}]
        if {$f_high <= $f_low} {
            error "loop: fine code [expr {$code + 1}] runs no faster than $code in the probes"
        }
        set position [expr {($fout - $f_low) / ($f_high - $f_low)}]
        puts stderr [format "probe at fine %d: %.5f and %.5f GHz in lock, %.3f of the step" $code \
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
    set fraction [expr {min(1023, int(round($position * 1024)))}]
    set predicted [expr {$f_low + ($f_high - $f_low) * $fraction / 1024.0 - $fout}]
    if {abs($predicted) > 0.2e6} {
        error [format "loop: not started in lock: the preset leaves %.3f MHz" [expr {$predicted * 1e-6}]]
    }
    dict set settings fine $code
    dict set settings preset_fraction $fraction

    # The error is set at the detector's pins: the source's 50% point leads refclk by the receiver's delay.
    set rx_delay [blocks::refrx_delay]
    set reference_delay [expr {[dict get $low first] - $rx_delay - 25e-12}]
    set rst_end [expr {$reference_delay + 0.5 * $tref}]
    set stop [expr {$reference_delay + ($cycles + 0.5) * $tref}]
    lassign [run transistor_run [dict merge $settings [dict create guide 1]] $reference_delay $rst_end $rst_end $stop $start] log waves

    lassign [dict get $waves refclk] times values
    set ref_edges [measure::crossings $times $values $half rise]
    set checked [lmap edge $ref_edges {expr {$edge > $rst_end ? $edge : [continue]}}]
    loopmodel::check_rails transistor_run $waves [logic_nets] $checked $vdd
    if {[llength $ref_edges] != $cycles + 1} {
        error "loop: the transistor run holds [llength $ref_edges] reference edges, not [expr {$cycles + 1}]"
    }
    lassign [dict get $waves fbclk] times values
    set errors [measure::phase_errors $ref_edges [measure::crossings $times $values $half rise]]

    # ring cycles in each reference cycle
    lassign [dict get $waves clk0] times values
    set clk_edges [measure::crossings $times $values $half rise]
    set count_errors 0
    foreach from [lrange $ref_edges 0 end-1] to [lrange $ref_edges 1 end] {
        set count [llength [lmap edge $clk_edges {expr {$edge >= $from && $edge < $to ? $edge : [continue]}}]]
        if {$count != 16} {
            incr count_errors
        }
    }

    # Per cycle: the phase step, the decision the kick acted on and the fine code that ran
    set deltas {}
    set decisions {}
    set fines {}
    foreach edge [lrange $ref_edges 0 end-1] error [lrange $errors 0 end-1] next [lrange $errors 1 end] {
        lappend deltas [expr {$next - $error}]
        set middle [expr {$edge + $tref / 2}]
        lassign [dict get $waves early] times values
        lappend decisions [expr {[measure::value_at $times $values $middle] > $half ? 1 : 0}]
        set fine 0
        foreach bit {5 4 3 2 1 0} {
            lassign [dict get $waves fine$bit] times values
            set fine [expr {2 * $fine + ([measure::value_at $times $values $middle] > $half ? 1 : 0)}]
        }
        lappend fines $fine
    }
    set fit [measure::step_fit $deltas $decisions $fines]
    set kick_loop [expr {[dict get $fit early] * $fout / $tref}]
    set residual [expr {-[dict get $fit offset] * $fout / $tref}]
    set first_error [lindex $errors 0]
    puts stderr [format "transistor run: errors %s ps, early %s, fine %s" \
        [join [lmap error $errors {format %.2f [expr {$error * 1e12}]}] " "] $decisions $fines]
    puts stderr [format "transistor run: kick %.4f MHz (block %.4f), residual %.4f MHz, first error %.2f ps" \
        [expr {$kick_loop * 1e-6}] [expr {$kprop * 1e-6}] [expr {$residual * 1e-6}] [expr {$first_error * 1e12}]]
    if {abs($first_error) > 2e-12 || abs($residual) > 0.2e6} {
        error [format "loop: not started in lock: first error %.2f ps, frequency residual %.3f MHz (at most 2 ps and 0.2 MHz)" \
            [expr {$first_error * 1e12}] [expr {$residual * 1e-6}]]
    }

    # TIE of clk0 over the run; spur on the fref/2 lines that ten cycles hold
    set first_ref [lindex $ref_edges 0]
    set last_ref [lindex $ref_edges end]
    set run_edges [lmap edge $clk_edges {expr {$edge >= $first_ref && $edge <= $last_ref ? $edge : [continue]}}]
    set tie_pp [measure::peak_to_peak [measure::tie $run_edges [expr {$tref / 16.0}]]]
    lassign [dict get $waves clk0] times values
    lassign [measure::window $times $values $first_ref $last_ref] span_times span_values
    set spur [measure::spur_dbc $span_times $span_values [measure::frequency $run_edges] [expr {1.0 / $tref}] 2]

    set current 0.0
    foreach block $::loop::blocks {
        lassign [dict get $waves $block] times values
        set current [expr {$current + [measure::average $times $values $first_ref $last_ref]}]
    }
    set cpu [blocks::cpu_seconds $log]
    return [dict create lock_error_ps [expr {abs([measure::worst_abs $errors]) * 1e12}] \
        first_error_ps [expr {$first_error * 1e12}] residual_mhz [expr {$residual * 1e-6}] \
        kick_mhz [expr {$kick_loop * 1e-6}] kick_step_error_pct [expr {100.0 * abs($kick_loop - $kprop) / $kprop}] \
        count_errors $count_errors tie_pp_ps [expr {$tie_pp * 1e12}] spur_dbc $spur \
        power_mw [expr {$current * $vdd * 1e3}] fine $code preset_fraction $fraction \
        probe_frequency_ghz [expr {[dict get $low frequency] * 1e-9}] \
        cpu_s [expr {$cpu + $probe_cpu}] probe_cpu_s $probe_cpu run_cpu_s $cpu \
        run_points [blocks::time_points $log] cost_ms_per_point [expr {1e3 * $cpu / [blocks::time_points $log]}]]
}
