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

set start_error 20e-12
set shifts [dict create trk $shift_trk acq $shift_acq]
set settle 6e-9

# Open-loop probe of the whole deck with the reference held low: the feedback edges and the
# ring's frequency with the loop's own loads, which the block runs above leave out.
# The logic stays in reset until the reference's first edge has loaded the preset.
proc probe {name codes} {
    global shifts settle tref vdd
    set start [loop::start_point $codes $shifts 1]
    lassign [loop::run $name $codes $shifts 1 1 1 [expr {$settle + 1.2 * $tref}] $start] text probe
    lassign [dict get $probe fbclk] times values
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
    lassign [dict get $probe clk0] times values
    set edges [lmap edge [measure::crossings $times $values [expr {$vdd / 2}] rise] {expr {$edge > $settle - 2e-9 ? $edge : [continue]}}]

    # The kick holds its acquisition step on the detector's idle state; the loop's mean has none.
    lassign [dict get $probe early] times values
    set sign [expr {[lindex $values end] > $vdd / 2 ? 1 : -1}]
    return [list $start $first [expr {[measure::frequency $edges] + $sign * $::kprop * $::acq_ratio}]]
}

# The probe's frequency moves the fine preset, and the band where the fine code would leave 8 to 55.
lassign [probe loop_probe_tune $codes] start first frequency
set fine [expr {[dict get $codes fine] + round(($fout - $frequency) / $kfine)}]
set band [dict get $codes band]
set band_step [expr {([lindex [dict get $tuning band_frequencies] end] - [lindex [dict get $tuning band_frequencies] 0]) / 31.0}]
while {$fine > 55 && $band < 31} {
    incr band
    set fine [expr {$fine - round($band_step / $kfine)}]
}
while {$fine < 8 && $band > 0} {
    incr band -1
    set fine [expr {$fine + round($band_step / $kfine)}]
}
if {$fine < 0 || $fine > 62} {
    error "loop: the probe ran at [format %.4f [expr {$frequency * 1e-9}]] GHz, beyond the fine reach at band $band"
}
dict set codes fine $fine
dict set codes band $band
lassign [probe loop_probe $codes] start first frequency
set residual [expr {$frequency - $fout}]
puts stderr "codes $codes: [format %.4f [expr {$frequency * 1e-9}]] GHz open loop"

# Behavioural loop on the measured gains and residual. It chooses the gear change: the earliest of
# the candidate acquisition lengths after which the model holds its phase within 8 ps over the last
# 32 cycles. An earlier change leaves the integrator further off than the tracking kick can hold.
set model_params [dict create f0 [expr {$frequency - $kfine * $fine}] kfine $kfine kprop $kprop acq_ratio $acq_ratio \
    n $ratio preset $fine shift_trk $shift_trk shift_acq $shift_acq phase_error_ps [expr {$start_error * 1e12}] vdd $vdd]
# Where none does, the best one is taken, and the lock rows judge the transistor run.
set acq_cycles {}
foreach candidate {12 16 20 24 28 32 40} {
    set trial [loopmodel::run model_acq$candidate [dict merge $model_params \
        [dict create acq_cycles $candidate cycles [expr {$candidate + 4 + $hold_cycles}]]]]
    puts stderr "model: gear change after $candidate cycles, lock error [format %.2f [dict get $trial lock_error_ps]] ps"
    if {$acq_cycles eq "" || [dict get $trial lock_error_ps] < [dict get $model lock_error_ps]} {
        set acq_cycles $candidate
        set model $trial
    }
    if {[dict get $trial lock_error_ps] <= 8.0} {
        break
    }
}
set cycles [expr {$acq_cycles + 4 + $hold_cycles}]
bench::figure model_lock_error_ps [dict get $model lock_error_ps]
bench::figure acq_cycles $acq_cycles
bench::figure residual_mhz [expr {$residual * 1e-6}]

# The error is set at the detector's pins: the source's 50% point leads refclk by the receiver's delay.
set rx_delay [blocks::refrx_delay]
set reference_delay [expr {$first - $start_error - $rx_delay - 25e-12}]
set acq_end [expr {$reference_delay + ($acq_cycles + 0.25) * $tref}]
set stop [expr {$reference_delay + ($cycles + 0.5) * $tref}]
set rst_end [expr {$reference_delay + 0.5 * $tref}]
lassign [loop::run loop_main $codes $shifts $reference_delay $acq_end $rst_end $stop $start] text waves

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

# Supply power of the analog blocks. Each ammeter carries its block's current from vdd into its + node.
set current 0.0
foreach block {refrx bias band fine kick lvlup div bbpd obuf} {
    lassign [dict get $waves $block] times values
    set current [expr {$current + [measure::average $times $values $window_start $window_end]}]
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
# A loop that never toggles early in tracking gives no kick step: the figure is then left out, so
# its row reads as not measured.
set kick_step {}
if {[catch {measure::step_fit [lrange $deltas $from end] [lrange $early_levels $from end-[expr {[llength $early_levels] - [llength $deltas]}]] \
        [lrange $fine_codes $from end-[expr {[llength $fine_codes] - [llength $deltas]}]]} fit]} {
    puts stderr "loop: no kick step from the transistor run: $fit"
} else {
    set kick_step [dict get $fit early]
}
set model_step [expr {$kprop / $fout * $tref}]

set cpu [blocks::cpu_seconds $text]
set points [blocks::time_points $text]

bench::figure lock_error_ps [expr {$lock_error * 1e12}]
bench::figure tie_pp_ps [expr {$tie_pp * 1e12}]
bench::figure spur_dbc $spur
bench::figure power_mw [expr {$power * 1e3}]
bench::figure settle_cycle $settle_cycle
bench::figure held_cycles $held
bench::figure kick_model_step_ps [expr {$model_step * 1e12}]
if {$kick_step ne ""} {
    bench::figure kick_step_ps [expr {$kick_step * 1e12}]
    bench::figure kick_step_error_pct [expr {100.0 * abs($kick_step - $model_step) / $model_step}]
}
bench::figure loop_cpu_s $cpu
bench::figure cost_ms_per_point [expr {1e3 * $cpu / $points}]
