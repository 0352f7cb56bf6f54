# Model bench: the oscillator's fit at the corner, then cold starts through the bring-up driver
lappend auto_path [file join [pwd] tcl]
package require schooner::bench
package require schooner::measure
package require schooner::loopmodel
package require schooner::modelbench

set lock_limit_ps 20.0
set lock_cycles 32
# The phase at the start of acquisition is arbitrary, so N = 16 starts from 32 first-edge phases
# of one feedback period; N = 10 from four of them.
set phases [dict create 16 {} 10 {0.125 0.375 0.625 0.875}]
for {set step 1} {$step <= 32} {incr step} {
    dict lappend phases 16 [expr {$step / 32.0}]
}
# A forced range's target must lie this far outside every band it reaches.
set unreachable_margin 0.05

# The fit, judged against the ring runs and in the oscillator itself with the kick at each range's
# own trim; the cold starts take the kick at the trim of the range the tuning's rule picks, which
# the driver writes from its strap
set fit [modelbench::fit]
dict with fit {}
set fit_cpu $cpu
set dac_error $dac_error_lsb
set offset $offset_ps
set errors [modelbench::fit_errors $all_trims $levels]
set check [modelbench::osc_check osc_check $all_trims $levels]
set fit_cpu [expr {$fit_cpu + [dict get $check cpu]}]

# gains for each N from the model's codes at its target
set gains [dict create]
foreach n {16 10} {
    set codes [modelbench::target_codes $model $best [expr {$n * $modelbench::fref}]]
    dict set gains $n [dict merge $codes [loopmodel::gear [dict get $codes kfine] [dict get $codes kprop]]]
    puts stderr "N $n: model codes and gains [dict get $gains $n]"
}

# The no-reachable-band start: the first forced range and N whose target lies outside every
# band at fine 0 to 63 by the margin, above the top first. Above it, the band search ends at
# band 31 and the fine search at the rail; below, the search probes no band under 1, and the
# retry's first probe, band 0 at fine 0, ends it.
set unreachable {}
foreach {range n} {0 16 0 14 1 16 3 10 3 12 2 10} {
    set target [expr {$n * $modelbench::fref}]
    set low [lindex [modelbench::solve $model $range 0 0 1] 1]
    set high [lindex [modelbench::solve $model $range 31 63 1] 1]
    set margin [expr {max($low / $target - 1.0, $target / $high - 1.0)}]
    puts stderr [format "range %d spans %.3f to %.3f GHz; N %d's target lies %+.1f%% outside it (negative: within)" $range \
        [expr {$low * 1e-9}] [expr {$high * 1e-9}] $n [expr {100 * $margin}]]
    if {$margin >= $unreachable_margin} {
        set unreachable [list $range $n $margin]
        break
    }
}

# the runs: N = 16 and 10 from each starting phase, then the no-reachable-band start
set runs {}
foreach n {16 10} {
    set gear [dict get $gains $n]
    foreach phase [dict get $phases $n] {
        lappend runs [dict create name start_n${n}_phase[lsearch [dict get $phases $n] $phase] n $n n_code [expr {$n / 2 - 5}] \
            scenario 0 forced_range 0 k [dict get $gear k] shift_acq [dict get $gear shift_acq] \
            shift_trk [dict get $gear shift_trk] trim $trim start $phase]
    }
}
if {$unreachable ne ""} {
    lassign $unreachable forced_range forced_n forced_margin
    set gear [dict get $gains 16]
    lappend runs [dict create name cal_fail n $forced_n n_code [expr {$forced_n / 2 - 5}] scenario 1 \
        forced_range $forced_range k [dict get $gear k] shift_acq [dict get $gear shift_acq] \
        shift_trk [dict get $gear shift_trk] trim $trim start [lindex [dict get $phases 10] 1]]
}
set results [modelbench::starts $runs $model $offset]

# Judge the runs. A run that fails a check gives its row the run's whole length, above the
# specification's limit, and says why; each row fails on its own.
set run_us [expr {$modelbench::run_time * 1e6}]
set lock_time 0.0
set hangs 0
set cal_fail_us 0.0
set start_cpu 0.0
foreach run $runs result $results {
    set name [dict get $run name]
    set start_cpu [expr {$start_cpu + [dict get $result cpu_seconds]}]
    puts stderr "$name: [dict get $result report]"
    set failures {}
    if {[dict get $run scenario] == 0} {
        if {[dict get $result lock_cycle] < 0} {
            incr hangs
            lappend failures "no lock flag within [format %.1f $run_us] us of por's release"
        } else {
            set after [dict get $result errors_after]
            set worst [expr {[llength $after] ? abs([measure::worst_abs $after]) : 0.0}]
            bench::figure ${name}_phase_error_ps $worst
            foreach field {range band fine} {
                bench::figure ${name}_$field [dict get $result $field]
            }
            if {[llength $after] < $lock_cycles} {
                lappend failures "[llength $after] cycles after the lock flag, not $lock_cycles"
            } elseif {$worst > $lock_limit_ps} {
                lappend failures "phase error [format %.2f $worst] ps within $lock_cycles cycles of the lock flag"
            }
            if {[dict get $result lock_dropped] >= 0} {
                lappend failures "lock fell again at cycle [dict get $result lock_dropped] after por's release"
            }
            if {![dict get $result driver_done] || [dict get $result driver_result] != 1} {
                lappend failures "the driver ended with result [dict get $result driver_result] (done [dict get $result driver_done]), not locked"
            }
        }
        set lock_us [expr {[llength $failures] ? $run_us : [dict get $result lock_us]}]
        bench::figure ${name}_lock_us $lock_us
        set lock_time [expr {max($lock_time, $lock_us)}]
    } else {
        if {[dict get $result cal_fail_cycle] < 0} {
            lappend failures "no cal_fail flag within [format %.1f $run_us] us of por's release"
        } else {
            foreach field {range band fine} {
                bench::figure ${name}_$field [dict get $result $field]
            }
        }
        if {[dict get $result lock_cycle] >= 0} {
            lappend failures "the lock flag rose [format %.3f [dict get $result lock_us]] us after por's release"
        }
        if {![dict get $result driver_done] || [dict get $result driver_result] != 2} {
            lappend failures "the driver ended with result [dict get $result driver_result] (done [dict get $result driver_done]), not calibration failed"
        }
        set cal_fail_us [expr {[llength $failures] ? $run_us : [dict get $result cal_fail_us]}]
    }
    foreach failure $failures {
        puts stderr "model: $name fails: $failure"
    }
}

# the fit's key figures
bench::figure fit_ring_error_lsb [dict get $errors ring_lsb]
bench::figure fit_dac_error_lsb $dac_error
bench::figure fit_dac_settled_error_lsb [dict get $errors dac_lsb]
bench::figure fit_model_error_lsb [dict get $errors model_lsb]
bench::figure oscillator_error_lsb [dict get $check error_lsb]
bench::figure model_range $best
bench::figure kfine_mhz [expr {[dict get $gains 16 kfine] * 1e-6}]
bench::figure kick_step_mhz [expr {[dict get $gains 16 kprop] * 1e-6}]
bench::figure detector_offset_ps $offset
bench::figure fit_cpu_s $fit_cpu
bench::figure starts_cpu_s $start_cpu

bench::figure lock_time_us $lock_time
bench::figure starts_without_lock $hangs %d
if {$unreachable eq ""} {
    error "model: no forced range leaves an N's target [expr {100 * $unreachable_margin}]% outside every band at [bench::corner], so the no-reachable-band start has no case"
}
bench::figure cal_fail_forced_range $forced_range
bench::figure cal_fail_n $forced_n
bench::figure cal_fail_margin_pct [expr {100 * $forced_margin}]
bench::figure cal_fail_us $cal_fail_us
