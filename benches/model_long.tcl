# Model bench's long runs: a drift ramp through two hops, a new N while locked, a stop in the band search
lappend auto_path [file join [pwd] tcl]
package require schooner::bench
package require schooner::measure
package require schooner::loopmodel
package require schooner::modelbench

set n 16
set new_n 12
set lock_cycles 32

# Drift ramp: it starts once the cold start has locked, moves the lock point at half the
# tracking gear's integral slew (0.98 LSB/us at shift 2), up until the fine code at the locked band would
# read ramp_high, then down until at the band above it would read ramp_low, so that the second hop
# crosses back over the boundary the first learned; then it holds.
set ramp_start_us 25.0
set ramp_lsb_per_us 0.5
set ramp_high 68.0
set ramp_low -6.0
set ramp_hold_us 8.0

# windows around each hop, in reference cycles from the hop: TIE and phase error, and the
# spectrum (128 cycles, so lines at multiples of fref/32 resolve)
set hop_window {-32 224}
set spur_window {-16 112}
set spur_division 32

set new_n_run_us 45.0
set stop_run_us 35.0

# the fit at the corner, as the model bench takes it
set fit [modelbench::fit]
set model [dict get $fit model]
set best [dict get $fit best]
set trim [dict get $fit trim]
set offset [dict get $fit offset_ps]
set fit_cpu [dict get $fit cpu]
set fref $modelbench::fref
set period [expr {1.0 / $fref}]
set target [expr {$n * $fref}]
set codes [modelbench::target_codes $model $best $target]
set gear [dict merge $codes [loopmodel::gear [dict get $codes kfine] [dict get $codes kprop]]]
puts stderr "N $n: model codes and gains $gear"

# vring at the target frequency, and the ring's current there
proc vring_at {model frequency} {
    set low 0.0
    set high 1.2
    for {set pass 0} {$pass < 60} {incr pass} {
        set middle [expr {($low + $high) / 2.0}]
        if {[modelbench::ring_value $model frequency $middle] > $frequency} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}
set vring [vring_at $model $target]
set needed [modelbench::ring_value $model current $vring]

# The DAC scale at which the loop holds the target at BAND with the fine code FINE (the kick
# steered half the time), the fine code read past the DAC's ends by its fitted cubic
proc scale_for {band fine} {
    global model best vring needed
    return [expr {$needed / [modelbench::dac_value $model $best $band $fine 0.5 $vring]}]
}

# the ramp from the fit
set band [dict get $codes band]
set fine [dict get $codes fine]
set slope [expr {[scale_for $band $fine] - [scale_for $band [expr {$fine + 1}]]}]
set rate [expr {$ramp_lsb_per_us * 1e6 * $slope}]
set peak [expr {[scale_for $band $ramp_high]}]
set end [expr {[scale_for [expr {$band + 1}] $ramp_low]}]
set start [expr {$modelbench::por_release + $ramp_start_us * 1e-6}]
set turn [expr {$start + (1.0 - $peak) / $rate}]
set stop [expr {$turn + ($end - $peak) / $rate}]
set step_lsb [expr {($ramp_high - $ramp_low) - ($end - $peak) / $slope}]
puts stderr [format "drift: band %d fine %d at scale 1; scale %.5f at fine %.0f, %.5f at band %d fine %.0f; %.3g a second (%.2f LSB/us); ramp from %.2f us, turning at %.2f us, held from %.2f us" \
    $band $fine $peak $ramp_high $end [expr {$band + 1}] $ramp_low $rate $ramp_lsb_per_us [expr {$start * 1e6}] \
    [expr {$turn * 1e6}] [expr {$stop * 1e6}]]
if {$peak >= 1.0 || $end <= $peak} {
    error "model_long: the ramp's scales do not order (peak $peak below 1 and end $end above it) at [bench::corner]"
}

# the three runs' straps; sequence is the driver's straps 23:21
set straps [dict create n $n n_code [expr {$n / 2 - 5}] scenario 0 forced_range 0 k [dict get $gear k] \
    shift_acq [dict get $gear shift_acq] shift_trk [dict get $gear shift_trk] trim $trim start 0.375]
set runs [list \
    [dict merge $straps [dict create name drift sequence 0 run_us [expr {($stop - $modelbench::por_release) * 1e6 + $ramp_hold_us}] \
        drift [list drift_rate=[expr {-$rate}] drift_start=$start drift_turn=$turn drift_stop=$stop]]] \
    [dict merge $straps [dict create name new_n sequence 1 run_us $new_n_run_us drift {}]] \
    [dict merge $straps [dict create name stop_in_band sequence 2 run_us $stop_run_us drift {}]]]

# One run's deck: the model bench's cold start with its drift and the driver's sequence
proc prepare {run} {
    global model offset
    set modelbench::run_time [expr {[dict get $run run_us] * 1e-6}]
    set prepared [modelbench::start_prepare $run $model $offset]
    set body [dict get $prepared body]
    set spare [join [loopmodel::bits [dict get $run sequence] 3]]
    if {[regsub {Abringup \[dlow dlow dlow } $body "Abringup \[$spare " body] != 1} {
        error "model_long: no spare straps in the bring-up instance"
    }
    if {[llength [dict get $run drift]]
        && [regsub -line {^(\.model osc_fit osc .*)$} $body "\\1 [join [dict get $run drift]]" body] != 1} {
        error "model_long: no oscillator model line"
    }
    dict set prepared body $body
    return $prepared
}

# time of cycle INDEX from por's release, us
proc cycle_us {prepared index} {
    return [expr {([dict get $prepared from] + $index * [dict get $prepared period] - $modelbench::por_release) * 1e6}]
}

# the driver's cycle count of a reported step, as a cycle index of the run's samples
proc driver_step {log step} {
    if {![regexp "bringup: N \\d+ scenario \\d+: $step at cycle (\\d+)" $log -> cycle]} {
        error "no driver line '$step'"
    }
    return [expr {$cycle - 1}]
}

proc first_from {list value from} {
    return [lsearch -exact -start $from $list $value]
}

# TIE (peak to peak of the feedback edges against the reference period, mean removed) and the
# largest phase error over cycles FROM to TO
proc tie_window {prepared levels from to} {
    set from [expr {max($from, 0)}]
    set to [expr {min($to, [llength [dict get $levels lag]])}]
    set edges {}
    for {set index $from} {$index < $to} {incr index} {
        lappend edges [expr {[dict get $prepared from] + $index * [dict get $prepared period] + [lindex [dict get $levels lag] $index] * 1e-12}]
    }
    set tie [measure::peak_to_peak [measure::tie $edges [dict get $prepared period]]]
    set worst [measure::worst_abs [lrange [dict get $levels error] $from [expr {$to - 1}]]]
    return [list [expr {$tie * 1e12}] $worst]
}

# A carrier at N fref whose edges move with the model's feedback delay (lag, linear between its
# samples at each reference edge and mid-cycle), 16 points a carrier cycle over cycles FROM to TO;
# measure::spur_dbc's largest line at multiples of fref/DIVISION and measure::largest_tone_dbc on it
proc spur_window {prepared levels n from to division} {
    global fref
    set carrier [expr {$n * $fref}]
    set begin [expr {[dict get $prepared from] + $from * [dict get $prepared period]}]
    set finish [expr {[dict get $prepared from] + $to * [dict get $prepared period]}]
    set count [expr {int(round(($finish - $begin) * $carrier * 16))}]
    set step [expr {($finish - $begin) / $count}]
    set ats {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend ats [expr {$begin + $index * $step}]
    }
    set delays [measure::values_at [dict get $levels times] [dict get $levels lags] $ats]
    set values [lmap at $ats delay $delays {expr {sin(2 * 3.14159265358979 * $carrier * ($at - $delay * 1e-12))}}]
    set spur [measure::spur_dbc $ats $values $carrier $fref $division]
    lassign [measure::largest_tone_dbc $ats $values $carrier $fref] tone tone_offset
    return [list $spur $tone $tone_offset]
}

# the runs, at most two ngspice processes at once: drift beside new_n, then stop_in_band
proc launch {prepared} {
    set deck [bench::write_deck [dict get $prepared name] [dict get $prepared body]]
    return [open |[list ngspice -b $deck >& [file join [bench::dir] [dict get $prepared name].log]] w]
}
proc finish {prepared channel} {
    set status [catch {close $channel} message]
    if {[catch {bench::finish [dict get $prepared name] $status $message {}} log]} {
        return [list 1 $log]
    }
    return [list 0 $log]
}
set prepared [dict create]
foreach run $runs {
    dict set prepared [dict get $run name] [prepare $run]
}
set channels [dict create]
dict set channels drift [launch [dict get $prepared drift]]
dict set channels new_n [launch [dict get $prepared new_n]]
set outcomes [dict create]
dict set outcomes new_n [finish [dict get $prepared new_n] [dict get $channels new_n]]
dict set channels stop_in_band [launch [dict get $prepared stop_in_band]]
dict set outcomes stop_in_band [finish [dict get $prepared stop_in_band] [dict get $channels stop_in_band]]
dict set outcomes drift [finish [dict get $prepared drift] [dict get $channels drift]]

# Judge each run; a failure is printed with its run and the others go on
set failed 0
proc fails {run message} {
    global failed
    puts stderr "model_long: $run fails: $message"
    set failed 1
}
set cpu 0.0

# 1: the drift ramp
proc judge_drift {prepared log} {
    global n hop_window spur_window spur_division lock_cycles
    set levels [modelbench::read_levels $prepared]
    set lock [dict get $levels lock]
    set lock_cycle [first_from $lock 1 0]
    if {$lock_cycle < 0} {
        fails drift "no lock flag"
        return
    }
    bench::figure drift_lock_us [cycle_us $prepared $lock_cycle]
    set bands [dict get $levels band]
    set hops {}
    for {set index [expr {$lock_cycle + 1}]} {$index < [llength $bands]} {incr index} {
        if {[lindex $bands $index] != [lindex $bands [expr {$index - 1}]]} {
            lappend hops $index
        }
    }
    bench::figure drift_hops [llength $hops]
    puts stderr "drift: band [lindex $bands $lock_cycle] at the lock flag; band changes at [join [lmap hop $hops {format "%.3f us to band %d" [cycle_us $prepared $hop] [lindex $bands $hop]}] {, }]"

    # tracking on the ramp, 512 cycles before the first hop
    set before [expr {[llength $hops] ? [lindex $hops 0] - 512 : -1}]
    if {$before > $lock_cycle + $lock_cycles} {
        lassign [tie_window $prepared $levels $before [expr {$before + 256}]] tie worst
        bench::figure drift_before_tie_pp_ps $tie
        bench::figure drift_before_phase_error_ps [expr {abs($worst)}]
        lassign [spur_window $prepared $levels $n $before [expr {$before + 128}] $spur_division] spur tone tone_offset
        bench::figure drift_before_spur_dbc $spur
        bench::figure drift_before_tone_dbc $tone
        bench::figure drift_before_tone_offset_mhz [expr {$tone_offset * 1e-6}]
    }

    set number 0
    foreach hop $hops {
        incr number
        set name drift_hop$number
        lassign $hop_window low high
        lassign [tie_window $prepared $levels [expr {$hop + $low}] [expr {$hop + $high}]] tie worst
        bench::figure ${name}_us [cycle_us $prepared $hop]
        bench::figure ${name}_band_from [lindex $bands [expr {$hop - 1}]]
        bench::figure ${name}_band_to [lindex $bands $hop]
        bench::figure ${name}_tie_pp_ps $tie
        bench::figure ${name}_phase_error_ps [expr {abs($worst)}]

        # flags from the hop to the next or the run's end
        set next [expr {$number < [llength $hops] ? [lindex $hops $number] : [llength $lock]}]
        set segment [lrange $lock [expr {$hop - 1}] [expr {$next - 1}]]
        set fall [lsearch -exact $segment 0]
        set rise [expr {$fall < 0 ? -1 : [lsearch -exact -start $fall $segment 1]}]
        bench::figure ${name}_lock_low_cycles [expr {$fall < 0 ? 0 : ($rise < 0 ? [llength $segment] - $fall : $rise - $fall)}]
        if {$fall >= 0 && $rise < 0} {
            fails drift "lock fell at hop $number ([format %.3f [cycle_us $prepared [expr {$hop - 1 + $fall}]]] us) and did not rise again"
        }
        set loss [lrange [dict get $levels loss] [expr {$hop + $low}] [expr {$next - 1}]]
        bench::figure ${name}_loss_of_lock [expr {[lsearch -exact $loss 1] >= 0}]
        set tracking [lrange [dict get $levels tracking] [expr {$hop - 1}] [expr {$next - 1}]]
        set untracked [lsearch -exact $tracking 0]
        puts stderr [format "drift: hop %d at %.3f us, band %d to %d, fine %d before and %d after; lock low for %d cycles%s; tracking %s" \
            $number [cycle_us $prepared $hop] [lindex $bands [expr {$hop - 1}]] [lindex $bands $hop] \
            [lindex [dict get $levels fine] [expr {$hop - 1}]] [lindex [dict get $levels fine] [expr {$hop + 1}]] \
            [expr {$fall < 0 ? 0 : ($rise < 0 ? [llength $segment] - $fall : $rise - $fall)}] \
            [expr {$fall < 0 ? "" : [format " from %.3f us" [cycle_us $prepared [expr {$hop - 1 + $fall}]]]}] \
            [expr {$untracked < 0 ? "held" : "dropped"}]]
        if {[catch {spur_window $prepared $levels $n [expr {$hop + [lindex $spur_window 0]}] \
                [expr {$hop + [lindex $spur_window 1]}] $spur_division} spectrum]} {
            puts stderr "drift: hop $number: no spur over its window: $spectrum"
        } else {
            lassign $spectrum spur tone tone_offset
            bench::figure ${name}_spur_dbc $spur
            bench::figure ${name}_tone_dbc $tone
            bench::figure ${name}_tone_offset_mhz [expr {$tone_offset * 1e-6}]
        }
    }
    set after [lrange [dict get $levels loss] $lock_cycle end]
    bench::figure drift_loss_of_lock [expr {[lsearch -exact $after 1] >= 0}]
    bench::figure drift_cal_fail [expr {[lsearch -exact [dict get $levels cal_fail] 1] >= 0}]
    bench::figure drift_lock_at_end [lindex $lock end]
    if {[llength $hops] != 2} {
        fails drift "[llength $hops] band changes after the lock flag, not 2"
    } elseif {[lindex $bands [lindex $hops 1]] != [lindex $bands [expr {[lindex $hops 0] - 1}]]} {
        fails drift "the second hop does not cross back over the first's boundary"
    }
    if {[lsearch -exact $after 1] >= 0} {
        fails drift "loss-of-lock rose at [format %.3f [cycle_us $prepared [expr {$lock_cycle + [lsearch -exact $after 1]}]]] us"
    }
    if {[lindex $lock end] != 1} {
        fails drift "no lock flag at the run's end"
    }
}

# 2: a new N while locked
proc judge_new_n {prepared log} {
    global new_n lock_cycles
    set levels [modelbench::read_levels $prepared]
    set lock [dict get $levels lock]
    set lock_cycle [first_from $lock 1 0]
    if {$lock_cycle < 0} {
        fails new_n "no lock flag at N 16"
        return
    }
    set written [driver_step $log "writing DIVIDE"]
    set fall [first_from $lock 0 $lock_cycle]
    set relock [expr {$fall < 0 ? -1 : [first_from $lock 1 $fall]}]
    bench::figure new_n_lock_us [cycle_us $prepared $lock_cycle]
    bench::figure new_n_written_us [cycle_us $prepared $written]
    if {$fall < 0 || $relock < 0} {
        fails new_n "lock did not fall and rise again after the DIVIDE write (fall at cycle $fall)"
        return
    }
    bench::figure new_n_lock_fell_us [cycle_us $prepared $fall]
    bench::figure new_n_relock_us [expr {[cycle_us $prepared $relock] - [cycle_us $prepared $written]}]
    set loss [lrange [dict get $levels loss] $lock_cycle end]
    bench::figure new_n_loss_of_lock [expr {[lsearch -exact $loss 1] >= 0}]
    bench::figure new_n_mod_after [lindex [dict get $levels mod] $relock]
    bench::figure new_n_band [lindex [dict get $levels band] $relock]
    bench::figure new_n_fine [lindex [dict get $levels fine] $relock]
    set after [lrange [dict get $levels error] [expr {$relock + 1}] [expr {$relock + $lock_cycles}]]
    if {[llength $after]} {
        bench::figure new_n_phase_error_ps [expr {abs([measure::worst_abs $after])}]
    }
    if {$fall - $written > 8 || $fall < $written} {
        fails new_n "lock fell at cycle $fall, not within 8 cycles of the write at $written"
    }
    if {[lsearch -exact $loss 1] >= 0} {
        fails new_n "loss-of-lock rose at [format %.3f [cycle_us $prepared [expr {$lock_cycle + [lsearch -exact $loss 1]}]]] us"
    }
    if {[lindex [dict get $levels mod] $relock] != $new_n / 2 - 5} {
        fails new_n "modulus code [lindex [dict get $levels mod] $relock] at the relock, not [expr {$new_n / 2 - 5}]"
    }
    if {[first_from $lock 0 $relock] >= 0} {
        fails new_n "lock fell again after the relock"
    }
    if {[llength $after] < $lock_cycles} {
        fails new_n "[llength $after] cycles after the relock, not $lock_cycles"
    }
}

# 3: a stop within the band search, then a start
proc judge_stop {prepared log} {
    set levels [modelbench::read_levels $prepared]
    set lock [dict get $levels lock]
    set stopped [driver_step $log "stopped in the band search"]
    set started [driver_step $log "started again"]
    set enable [dict get $levels enable]
    set enabled [first_from $enable 1 0]
    set disabled [expr {$enabled < 0 ? -1 : [first_from $enable 0 $enabled]}]
    set lock_cycle [first_from $lock 1 0]
    bench::figure stop_stopped_us [cycle_us $prepared $stopped]
    bench::figure stop_started_us [cycle_us $prepared $started]
    if {$disabled < 0 || $disabled > $stopped + 1} {
        fails stop_in_band "the ring's enable did not fall at the stop (cycle $disabled, stop at $stopped)"
    }
    if {$lock_cycle < 0} {
        fails stop_in_band "no lock flag after the restart"
        return
    }
    if {$lock_cycle < $started} {
        fails stop_in_band "lock rose before the restart"
    }
    bench::figure stop_lock_us [cycle_us $prepared $lock_cycle]
    bench::figure stop_relock_us [expr {[cycle_us $prepared $lock_cycle] - [cycle_us $prepared $started]}]
    bench::figure stop_band [lindex [dict get $levels band] $lock_cycle]
    bench::figure stop_fine [lindex [dict get $levels fine] $lock_cycle]
    set loss [lsearch -exact [dict get $levels loss] 1]
    bench::figure stop_loss_of_lock [expr {$loss >= 0}]
    if {$loss >= 0 || [lsearch -exact [dict get $levels cal_fail] 1] >= 0} {
        fails stop_in_band "a loss-of-lock or calibration-fail flag rose"
    }
}

foreach name {drift new_n stop_in_band} judge {judge_drift judge_new_n judge_stop} {
    lassign [dict get $outcomes $name] run_failed log
    if {$run_failed} {
        fails $name "ngspice: $log"
        continue
    }
    set cpu [expr {$cpu + [blocks::cpu_seconds $log]}]
    foreach line [regexp -all -inline -line {bringup: .*$} $log] {
        puts stderr "$name: $line"
    }
    set driver [dict get $prepared $name]
    if {![regexp {bringup: N \d+ scenario \d+: ok at} $log]} {
        fails $name "the driver did not report lock"
    }
    if {[catch {$judge $driver $log} message]} {
        fails $name $message
    }
}

bench::figure fit_cpu_s $fit_cpu
bench::figure runs_cpu_s $cpu
bench::figure kfine_mhz [expr {[dict get $gear kfine] * 1e-6}]
bench::figure ramp_lsb_per_us $ramp_lsb_per_us
bench::figure ramp_rate_per_s $rate
bench::figure band_step_lsb $step_lsb
bench::figure model_long_failed $failed
