# Closed loop at 4.0 GHz: block measurements, behavioural loop, then the transistor deck
lappend auto_path [file join [pwd] tcl]
package require schooner::bench
package require schooner::measure
package require schooner::blocks
package require schooner::loopmodel
package require schooner::loop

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

# Open-loop run with the reference held low finds the feedback edges, so that the
# reference can be placed a set error ahead of one. Both runs are identical until then.
set shifts [dict create trk $shift_trk acq $shift_acq]
set settle 6e-9
set rst_end [expr {$settle - 1e-9}]
set probe_stop [expr {$settle + 2 * $tref}]
set text [bench::run loop_probe [string map {WAVES loop_probe} \
    [loop::transistor_deck $codes $shifts 1 1 $rst_end $probe_stop]]]
set probe [loop::read_waves loop_probe]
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
    [loop::transistor_deck $codes $shifts $reference_delay $acq_end $rst_end $stop]]]
set waves [loop::read_waves loop_main]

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

# clk0: time interval error and spur over the held window
set window_end [expr {$window_start + $hold_cycles * $tref}]
lassign [dict get $waves clk0] times values
set clk_edges {}
foreach edge [measure::crossings $times $values $half rise] {
    if {$edge >= $window_start && $edge <= $window_end} {
        lappend clk_edges $edge
    }
}
set tie_pp [measure::peak_to_peak [measure::tie $clk_edges]]
lassign [measure::window $times $values $window_start $window_end] span_times span_values
set spur [measure::spur_dbc $span_times $span_values [measure::frequency $clk_edges] $fref]

# supply power of the analog blocks
set current 0.0
foreach block {refrx bias band fine kick lvlup div bbpd obuf} {
    lassign [dict get $waves $block] times values
    set current [expr {$current - [measure::average $times $values $window_start $window_end]}]
}
set power [expr {$current * $vdd}]

# Kick step seen by the loop against the model's. Early and the fine code are read in the
# middle of each reference cycle, where both hold for the whole interval.
set middles [lmap edge [lrange $ref_edges 0 end-1] {expr {$edge + $tref / 2}}]
set fine_codes [lrepeat [llength $middles] 0]
foreach bit {0 1 2 3 4 5} {
    lassign [dict get $waves fine$bit] times values
    set levels [measure::values_at $times $values $middles]
    set fine_codes [lmap code $fine_codes level $levels {expr {$code + ($level > $half ? (1 << $bit) : 0)}}]
}
lassign [dict get $waves early] times values
set early_levels [lmap level [measure::values_at $times $values $middles] {expr {$level > $half ? 1 : 0}}]
set deltas {}
for {set index 0} {$index + 1 < [llength $errors]} {incr index} {
    lappend deltas [expr {[lindex $errors [expr {$index + 1}]] - [lindex $errors $index]}]
}
set from [expr {$acq_cycles + 1}]
set fit [measure::step_fit [lrange $deltas $from end] [lrange $early_levels $from end-[expr {[llength $early_levels] - [llength $deltas]}]] \
    [lrange $fine_codes $from end-[expr {[llength $fine_codes] - [llength $deltas]}]]]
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
