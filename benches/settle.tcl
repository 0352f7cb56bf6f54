# Settling run of the two-run form at 4.0 GHz: the ring model fitted to the transistor ring with
# its loads, checked against the transistor DACs, then the loop on it from the preset codes
lappend auto_path [file join [pwd] tcl]
package require schooner::bench
package require schooner::measure
package require schooner::blocks
package require schooner::loopmodel
package require schooner::loop
package require schooner::settle

set fref 250e6
set tref [expr {1.0 / $fref}]
set ratio 16
set fout [expr {$ratio * $fref}]
set settle_limit_ps 5.0
set start_error_ps 50.0
set lock_cycles 32
set hold_cycles 64
set cap 320

# the gear request at the loop bench's first cycle
set track_cycle 32

# Block measurements at this corner, and the gear from them, as the loop bench makes them
set gains [loop::gains $fout]
dict with gains {}

# The charge the ring takes up beyond its mean current when vring steps, held by a source: 35.2
# to 36.5 fF over eight 1.5 mV steps from 0.383 to 0.395 V at tt. With the ring's 3.4 mS it is
# an 11 ps time constant against 4 ns reference cycles, so it is not refitted at each corner.
# Measured on the ring before it drew eight times the current; not measured again. The wider
# ring's conductance and charge grow together, so its time constant should stay far below a cycle.
set capacitance 36e-15

# Fit: the transistor ring with its loads on the transistor DACs at the tuned band from fine 0 to
# 63, with a setting in each neighbouring band for margin beyond the fine codes' reach. A ring fed
# by the DACs runs 6.6 MHz (2.3 LSB) slower than one held by a source at the same mean vring
# (tt), since the supply ripple slows it, so the fit takes the DACs' feed.
set range [dict get $codes range]
set band [dict get $codes band]
set preset [dict get $codes fine]
if {$band < 1 || $band > 30} {
    error "settle: band $band leaves no neighbouring band for the fit's margin"
}
set fit_settings [list [list $range [expr {$band - 1}] 16]]
foreach fine {0 16 32 48 63} {
    lappend fit_settings [list $range $band $fine]
}
lappend fit_settings [list $range [expr {$band + 1}] 48] [list $range $band $preset]
set fit_run [settle::fit_run ring_fit $codes $fit_settings]
set fit [settle::fit [dict get $fit_run levels]]
set center [dict get $fit vcenter]
set worst_current 0.0
set worst_frequency 0.0
foreach setting $fit_settings level [dict get $fit_run levels] {
    set offset [expr {[dict get $level vring] - $center}]
    set current_error [expr {[settle::polyval [dict get $fit current] $offset] - [dict get $level current]}]
    set frequency_error [expr {[settle::polyval [dict get $fit frequency] $offset] - [dict get $level frequency]}]
    puts stderr [format "fit at {%s}: vring %.5f V, %.4f mA (fit error %+.3f uA), %.5f GHz (fit error %+.4f MHz, %+.3f LSB), %d cycles" \
        $setting [dict get $level vring] [expr {[dict get $level current] * 1e3}] [expr {$current_error * 1e6}] \
        [expr {[dict get $level frequency] * 1e-9}] [expr {$frequency_error * 1e-6}] [expr {$frequency_error / $kfine}] \
        [dict get $level cycles]]
    set worst_current [expr {max($worst_current, abs($current_error))}]
    set worst_frequency [expr {max($worst_frequency, abs($frequency_error))}]
}
puts stderr "fit $fit"
# the model extends each fit straight beyond its span, so both must rise at both ends
foreach quantity {current frequency} {
    lassign [dict get $fit $quantity] - first second third
    foreach end {vlow vhigh} {
        set offset [expr {[dict get $fit $end] - $center}]
        if {$first + 2 * $second * $offset + 3 * $third * $offset * $offset <= 0} {
            error "settle: the fitted $quantity does not rise with vring at $end"
        }
    }
}
bench::figure fit_settings [llength $fit_settings]
bench::figure fit_current_error_ua [expr {$worst_current * 1e6}]
bench::figure fit_frequency_error_mhz [expr {$worst_frequency * 1e-6}]
bench::figure fit_cpu_s [dict get $fit_run cpu]

# fbclk's edges as div58 drives the detector: tanh edges of time constant tedge rise 10 to 90%
# in 2.2 tedge
set tedge [expr {[dict get $fit_run fbclk_rise] / 2.2}]
bench::figure fbclk_rise_ps [expr {[dict get $fit_run fbclk_rise] * 1e12}]
set model "[settle::model_parameters $fit] capacitance=$capacitance n=$ratio fnominal=$fout vdd=[bench::param vdd] tedge=$tedge"

# The model on the transistor DACs: against the fit run's transistor ring at the same codes and
# schedule, and against the tuning run's ring (lvlup loads only) at its codes and schedule
set check [settle::dac_run model_fit_codes $fit_settings $model [settle::setting_windows [llength $fit_settings]]]
# The first window follows the ring's release, with the DACs still leaving the held operating
# point, which the model's run does not share: it counts in the fit, where vring, current and
# frequency are read together, but not in this comparison.
set worst_check 0.0
foreach setting [lrange $fit_settings 1 end] level [lrange [dict get $fit_run levels] 1 end] \
        result [lrange [dict get $check results] 1 end] {
    set difference [expr {[dict get $result frequency] - [dict get $level frequency]}]
    puts stderr [format "model on the DACs at {%s}: %.5f GHz against the transistor ring's %.5f GHz, %+.3f MHz (%+.3f LSB)" \
        $setting [expr {[dict get $result frequency] * 1e-9}] [expr {[dict get $level frequency] * 1e-9}] \
        [expr {$difference * 1e-6}] [expr {$difference / $kfine}]]
    set worst_check [expr {max($worst_check, abs($difference))}]
}
bench::figure model_dac_error_mhz [expr {$worst_check * 1e-6}]
# The tuning run measures fine 0, 32 and 63 at the tuned band; the model runs them on the
# transistor DACs with the fit's schedule.
set fines {0 32 63}
set check [settle::dac_run model_tuning_codes [lmap fine [concat $fines $preset] {list $range $band $fine}] $model \
    [settle::setting_windows [expr {[llength $fines] + 1}]]]
foreach fine $fines result [lrange [dict get $check results] 0 end-1] {
    set measured [dict get $tuning fine_frequencies $fine]
    set difference [expr {[dict get $result frequency] - $measured}]
    puts stderr [format "model on the DACs, fine %2d: %.5f GHz against the tuning run's %.5f GHz, %+.3f MHz (%+.3f LSB)" \
        $fine [expr {[dict get $result frequency] * 1e-9}] [expr {$measured * 1e-9}] [expr {$difference * 1e-6}] \
        [expr {$difference / $kfine}]]
}
set at_preset [dict get [lindex [dict get $check results] end] frequency]
set preset_difference [expr {$at_preset - [dict get $tuning f_at_preset]}]
puts stderr [format "model on the DACs at the preset %d: %.5f GHz against the tuning's f_at_preset %.5f GHz, %+.3f MHz (%+.3f LSB)" \
    $preset [expr {$at_preset * 1e-9}] [expr {[dict get $tuning f_at_preset] * 1e-9}] [expr {$preset_difference * 1e-6}] \
    [expr {$preset_difference / $kfine}]]
bench::figure model_preset_error_mhz [expr {$preset_difference * 1e-6}]
# the model at the preset with the kick at its mean, against which the transistor deck's probe is held
bench::figure model_preset_ghz [expr {($at_preset + $kprop) * 1e-9}]
set model_kfine [expr {([dict get [lindex [dict get $check results] 2] frequency] - [dict get [lindex [dict get $check results] 0] frequency]) / 63.0}]
bench::figure model_kfine_mhz [expr {$model_kfine * 1e-6}]

# The settling run: from the preset one count (fout / 512) slow, 50 ps late
set residual_lsb [expr {round($fout / 512.0 / $kfine)}]
set settings [dict merge $codes [dict create k $k shift_acq $shift_acq shift_trk $shift_trk \
    fine [expr {$preset - $residual_lsb}]]]
set result [settle::settling $settings $model $start_error_ps $track_cycle $gear_cycles $cap \
    $lock_cycles $hold_cycles $settle_limit_ps]
puts stderr "phase errors, ps: [lmap error [dict get $result errors_ps] {format %.2f $error}]"
foreach name {lock_error_ps held_cycles settle_cycle cycles peak_error_ps gear_peak_ps first_error_ps tracking_cycle
              edge_mismatch_ps probe_drift_mhz cpu_s probe_cpu_s points tie_pp_ps reference_spur_dbc tone_dbc
              tone_offset_mhz spur_dbc hold_start_cycle hold_edges} {
    bench::figure settle_$name [dict get $result $name]
}
