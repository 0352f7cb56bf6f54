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

# The ring model fitted at this corner
set fitted [settle::ring_model $codes $kfine $fout]
set model [dict get $fitted model]
set fit_settings [dict get $fitted settings]
set fit_run [dict get $fitted run]
set range [dict get $codes range]
set band [dict get $codes band]
set preset [dict get $codes fine]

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

# Lock points on the boundaries of the fine DAC's thermometer units, where a search at another
# temperature or supply can leave them: the reference period is moved so that the lock point lies
# halfway between the two codes. Each run starts one count slow and 50 ps late, as the run above,
# and is judged as it is, but its gear request waits for lock detection's settled flag, as the
# sequencer's does, so a limit cycle that never settles holds no cycle.
set boundaries {15 47}
set worst [dict create lock_error_ps 0.0 held_cycles $cap tie_pp_ps 0.0]
foreach code $boundaries {
    set name boundary$code
    set placed [settle::boundary_period ${name}_codes $codes $model $code $kprop]
    puts stderr [format "%s: fine %d and %d at %.5f and %.5f GHz on the DACs, reference period %.5f ns" $name $code \
        [expr {$code + 1}] [expr {[dict get $placed low] * 1e-9}] [expr {[dict get $placed high] * 1e-9}] \
        [expr {[dict get $placed period] * 1e9}]]
    set settle::tref [dict get $placed period]
    set settings [dict merge $codes [dict create k $k shift_acq $shift_acq shift_trk $shift_trk \
        fine [expr {$code - $residual_lsb}]]]
    set result [settle::settling $settings $model $start_error_ps -1 $gear_cycles $cap \
        $lock_cycles $hold_cycles $settle_limit_ps $name]
    set settle::tref $tref
    puts stderr "$name: phase errors, ps: [lmap error [dict get $result errors_ps] {format %.2f $error}]"
    bench::figure ${name}_period_ns [expr {[dict get $placed period] * 1e9}]
    foreach figure {tracking_cycle lock_error_ps held_cycles settle_cycle peak_error_ps tie_pp_ps spur_dbc cpu_s} {
        bench::figure ${name}_$figure [dict get $result $figure]
    }
    dict set worst lock_error_ps [expr {max([dict get $worst lock_error_ps], [dict get $result lock_error_ps])}]
    dict set worst held_cycles [expr {min([dict get $worst held_cycles], [dict get $result held_cycles])}]
    dict set worst tie_pp_ps [expr {max([dict get $worst tie_pp_ps], [dict get $result tie_pp_ps])}]
}
dict for {figure value} $worst {
    bench::figure boundary_$figure $value
}
