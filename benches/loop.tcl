# Closed loop at 4.0 GHz: block measurements, behavioural loop, then the transistor deck
lappend auto_path [file join [pwd] tcl]
package require schooner::bench
package require schooner::measure
package require schooner::blocks
package require schooner::loopmodel

set vdd [bench::param vdd]
set fref 250e6
set tref [expr {1.0 / $fref}]
set ratio 16
set fout [expr {$ratio * $fref}]
set step 1.25e-12
set hold_cycles 32

# Block measurements at this corner
set tuning [blocks::tune $fout]
set codes [dict get $tuning codes]
set kfine [dict get $tuning kfine]
set kick [blocks::kick_steps $codes]
set kprop [dict get $kick track]
set acq_ratio [expr {[dict get $kick acq] / $kprop}]
puts stderr "tuning $tuning kick $kick"

# Integral gains from the measured ratio: tracking a twentieth of the kick, acquisition a fifth
proc shift_for {lsb_per_cycle} {
    set shift [expr {round(log($lsb_per_cycle * 1024.0) / log(2.0))}]
    return [expr {max(0, min(15, $shift))}]
}
set shift_trk [shift_for [expr {$kprop / 20.0 / $kfine}]]
set shift_acq [shift_for [expr {$kprop * $acq_ratio / 5.0 / $kfine}]]

set acq_cycles 16
set cycles [expr {$acq_cycles + 24 + $hold_cycles}]
set start_error 20e-12

# Behavioural loop on the measured gains
set model [loopmodel::run model [dict create \
    f0 [expr {[dict get $tuning f_at_preset] - $kfine * [dict get $codes fine]}] \
    kfine $kfine kprop $kprop acq_ratio $acq_ratio n $ratio preset [dict get $codes fine] \
    shift_trk $shift_trk shift_acq $shift_acq acq_cycles $acq_cycles cycles $cycles \
    phase_error_ps [expr {$start_error * 1e12}] vdd $vdd]]
bench::figure model_lock_error_ps [dict get $model lock_error_ps]

# Transistor deck
proc transistor_deck {codes shifts reference_delay acq_end rst_end stop} {
    global vdd tref step
    set cwire [bench::param cwire]
    set lines {}
    lappend lines ".option method=trap"
    lappend lines [bench::kit_cells {INVx2_ASAP7_75t_R INVx4_ASAP7_75t_R}]

    # supplies, one ammeter a block
    lappend lines "vsupply vdd 0 {vdd}"
    foreach block {refrx bias band fine kick lvlup div bbpd obuf} {
        lappend lines "vmeter_$block vdd vdd_$block 0"
    }
    lappend lines "vload vdd_load 0 {vdd}" "vlogic vdd_logic 0 {vdd}"

    # reference behind 50 ohm, 50 ps edges, 20 fF pad
    set width [expr {$tref / 2 - 50e-12}]
    lappend lines "vref ref_source 0 pulse(0 {vdd} $reference_delay 50p 50p $width $tref)"
    lappend lines "rref ref_source ref_pad 50" "cpad ref_pad 0 20f"

    # analog blocks
    lappend lines "xrefrx ref_pad refclk vdd_refrx 0 refrx"
    lappend lines "xbias range1 range0 pbias nbias vdd_bias 0 bias"
    lappend lines "xband band4 band3 band2 band1 band0 pbias vring vdd_band 0 band_dac"
    lappend lines "xfine fine5 fine4 fine3 fine2 fine1 fine0 pbias vring vdd_fine 0 fine_dac"
    lappend lines "xkick early acq trim1 trim0 pbias nbias vring vdd_kick 0 kick"
    lappend lines "xring vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring"
    lappend lines "xlevel0 ph0 ph4 clk0_p clk0_n vdd_lvlup 0 lvlup"
    lappend lines "xlevel90 ph2 ph6 clk90_p clk90_n vdd_lvlup 0 lvlup"
    lappend lines "xleveldiv ph1 ph5 div_p div_n vdd_lvlup 0 lvlup"
    lappend lines "xleveldummy ph3 ph7 dummy_p dummy_n vdd_lvlup 0 lvlup"
    lappend lines "xdiv2 div_p d2 vdd_div 0 div2"
    lappend lines "xdiv58 d2 mod1 mod0 fbclk vdd_div 0 div58"
    lappend lines "xbbpd refclk fbclk early vdd_bbpd 0 bbpd"
    lappend lines "xobuf0 clk0_p clk0_n clk0 vdd_obuf 0 obuf"
    lappend lines "xobuf90 clk90_p clk90_n clk90 vdd_obuf 0 obuf"

    # PHY load: eight INVx4 inputs and 10 fF on each clock
    foreach clock {clk0 clk90} {
        for {set index 0} {$index < 8} {incr index} {
            lappend lines "xload_${clock}_$index 0 vdd_load $clock load_${clock}_$index INVx4_ASAP7_75t_R"
        }
        lappend lines "cload_$clock $clock 0 10f"
    }

    # wire load on every net between blocks
    foreach net {ref_pad refclk pbias nbias vring early fbclk d2 clk0_p clk0_n clk90_p clk90_n div_p div_n dummy_p dummy_n
                 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} {
        lappend lines "cwire_$net $net 0 {cwire}"
    }

    # logic
    lappend lines "xlogic_clock 0 vdd_logic refclk refclk_b INVx2_ASAP7_75t_R"
    lappend lines "xlogic_early 0 vdd_logic early early_b INVx2_ASAP7_75t_R"
    set half [expr {$vdd / 2}]
    lappend lines "vhigh high 0 {vdd}" "vlow low 0 0"
    lappend lines "vrst rst 0 pwl(0 {vdd} $rst_end {vdd} [expr {$rst_end + 20e-12}] 0)"
    lappend lines "vacq acq_request 0 pwl(0 {vdd} $acq_end {vdd} [expr {$acq_end + 20e-12}] 0)"
    lappend lines "aconvert \[refclk_b early_b high low rst acq_request\] \[dref_b dearly_b dhigh dlow drst dacq\] to_digital"
    lappend lines ".model to_digital adc_bridge in_low=$half in_high=$half rise_delay=1p fall_delay=1p"
    set settings [dict create shift_acq [dict get $shifts acq] shift_trk [dict get $shifts trk] trim [dict get $codes trim] \
        mod [dict get $codes mod] range [dict get $codes range] band [dict get $codes band] preset [dict get $codes fine]]
    set outputs {acq trim1 trim0 mod1 mod0 range1 range0 band4 band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0}
    lappend lines [loopmodel::core $settings {dacq drst dearly_b dref_b} [lmap net $outputs {string cat d $net}]]
    lappend lines "aanalog \[[join [lmap net $outputs {string cat d $net}]]\] \[[join $outputs]\] to_analog"
    lappend lines ".model to_analog dac_bridge out_low=0 out_high=$vdd t_rise=20p t_fall=20p"

    # initial state: ring started, vring near its running level
    lappend lines ".ic v(ph0)=0 v(ph4)=0.4 v(ph2)=0.2 v(ph6)=0.2"
    lappend lines ".save v(refclk) v(fbclk) v(clk0) v(clk90) v(early) v(vring) v(acq)"
    foreach bit {0 1 2 3 4 5} {
        lappend lines ".save v(fine$bit)"
    }
    foreach block {refrx bias band fine kick lvlup div bbpd obuf} {
        lappend lines ".save i(vmeter_$block)"
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=12"
    lappend lines "tran $step $stop 0 $step"
    lappend lines "rusage everything"
    lappend lines "wrdata [file join [bench::dir] WAVES.txt] v(refclk) v(fbclk) v(clk0) v(clk90) v(early) v(acq) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) i(vmeter_refrx) i(vmeter_bias) i(vmeter_band) i(vmeter_fine) i(vmeter_kick) i(vmeter_lvlup) i(vmeter_div) i(vmeter_bbpd) i(vmeter_obuf)"
    lappend lines ".endc"
    return [join $lines \n]
}

set waves_names {refclk fbclk clk0 clk90 early acq fine0 fine1 fine2 fine3 fine4 fine5
                 refrx bias band fine kick lvlup div bbpd obuf}

proc read_waves {name} {
    global waves_names
    set path [file join [bench::dir] $name.txt]
    return [measure::read_wrdata $path $waves_names]
}

# Open-loop run with the reference held low finds the feedback edges, so that the
# reference can be placed a set error ahead of one. Both runs are identical until then.
set shifts [dict create trk $shift_trk acq $shift_acq]
set settle 6e-9
set rst_end [expr {$settle - 1e-9}]
set probe_stop [expr {$settle + 2 * $tref}]
set text [bench::run loop_probe [string map {WAVES loop_probe} \
    [transistor_deck $codes $shifts 1 1 $rst_end $probe_stop]]]
set probe [read_waves loop_probe]
lassign [dict get $probe fbclk] times values
set fb_edges [measure::crossings $times $values [expr {$vdd / 2}] rise]
set first {}
foreach edge $fb_edges {
    if {$edge > $settle} {
        set first $edge
        break
    }
}
if {$first eq ""} {
    error "loop: no feedback edge after [expr {$settle * 1e9}] ns in the probe run; the ring or dividers did not start"
}

# The pad-to-refclk delay is measured in the probe's own deck below, so the error is set at the detector's pins.
set rx_delay [blocks::refrx_delay]
set reference_delay [expr {$first - $start_error - $rx_delay - 25e-12}]
set acq_end [expr {$reference_delay + ($acq_cycles + 0.25) * $tref}]
set stop [expr {$reference_delay + ($cycles + 0.5) * $tref}]
set text [bench::run loop_main [string map {WAVES loop_main} \
    [transistor_deck $codes $shifts $reference_delay $acq_end $rst_end $stop]]]
set waves [read_waves loop_main]

# Phase error per reference cycle at the detector's pins
set half [expr {$vdd / 2}]
lassign [dict get $waves refclk] times values
set ref_edges [measure::crossings $times $values $half rise]
lassign [dict get $waves fbclk] times values
set fb_edges [measure::crossings $times $values $half rise]
set errors [measure::phase_errors $ref_edges $fb_edges]
if {[llength $errors] < $hold_cycles + 8} {
    error "loop: only [llength $errors] reference cycles were measured"
}
set last [lrange $errors end-[expr {$hold_cycles - 1}] end]
set lock_error [expr {abs([measure::worst_abs $last])}]
set window_start [lindex $ref_edges end-$hold_cycles]
set window_end [lindex $ref_edges end]

set settle_cycle -1
for {set index [expr {[llength $errors] - 1}]} {$index >= 0} {incr index -1} {
    if {abs([lindex $errors $index]) > 20e-12} {
        set settle_cycle [expr {$index + 1}]
        break
    }
}
if {$settle_cycle < 0} {
    set settle_cycle 0
}
set held [expr {[llength $errors] - $settle_cycle}]

# clk0: time interval error, spur, over the held window
lassign [dict get $waves clk0] times values
set clk_edges {}
foreach edge [measure::crossings $times $values $half rise] {
    if {$edge >= $window_start && $edge <= $window_end} {
        lappend clk_edges $edge
    }
}
set tie_pp [measure::peak_to_peak [measure::tie $clk_edges]]
set spur [measure::spur_dbc $times $values [measure::frequency $clk_edges] $fref $window_start [expr {$window_start + $hold_cycles * $tref}]]

# supply power of the analog blocks
set current 0.0
foreach block {refrx bias band fine kick lvlup div bbpd obuf} {
    lassign [dict get $waves $block] times values
    set current [expr {$current - [measure::average $times $values $window_start $window_end]}]
}
set power [expr {$current * $vdd}]

# kick step seen by the loop against the model's
set fine_codes {}
set early_levels {}
foreach edge [lrange $ref_edges 0 end-1] {
    set code 0
    foreach bit {0 1 2 3 4 5} {
        lassign [dict get $waves fine$bit] times values
        if {[measure::value_at $times $values [expr {$edge - 0.1e-9}]] > $half} {
            incr code [expr {1 << $bit}]
        }
    }
    lappend fine_codes $code
    lassign [dict get $waves early] times values
    lappend early_levels [expr {[measure::value_at $times $values [expr {$edge + $tref / 2}]] > $half ? 1 : 0}]
}
set fit [measure::step_fit [lrange $errors $settle_cycle end] [lrange $early_levels $settle_cycle end] [lrange $fine_codes $settle_cycle end]]
set kick_step [dict get $fit early]
set model_step [expr {$kprop / $fout * $tref}]

set cpu [blocks::cpu_seconds $text]
set points [blocks::time_points $text]

bench::figure lock_error_ps [expr {$lock_error * 1e12}]
bench::figure tie_pp_ps [expr {$tie_pp * 1e12}]
bench::figure spur_dbc $spur
bench::figure power_mw [expr {$power * 1e3}]
bench::figure settle_cycle $settle_cycle
bench::figure held_cycles $held
bench::figure kick_step_ps [expr {$kick_step * 1e12}]
bench::figure kick_model_step_ps [expr {$model_step * 1e12}]
bench::figure kick_step_error_pct [expr {100.0 * abs($kick_step - $model_step) / $model_step}]
bench::figure loop_cpu_s $cpu
bench::figure cost_ms_per_point [expr {1e3 * $cpu / $points}]
