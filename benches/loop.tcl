# Closed loop at 4.0 GHz: block measurements, then the behavioural loop on their gains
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
set hold_cycles 32
set settle_limit_ps 5.0
set start_error_ps 50.0

# The search leaves one count of its longest window (W = 512): 7.8 MHz at N = 16.
set residual [expr {$ratio * $fref / 512.0}]


# Gear request at a fixed cycle, about twice the 15-cycle pull-in of one count. The RTL then
# runs its staged change, and the sequencer will move this request to detected settling.
set track_cycle 32
# request phases against the acquisition limit cycle, about 7 cycles long
set track_offsets {0 1 2 3 4 5 6 7}
set cycles 192

# Block measurements at this corner: tuning, kick and the gear fields from them
set gains [blocks::loop_gains $fout]
dict with gains {}

# Behavioural loop from the preset codes, 50 ps late or early, one count fast or slow, with the
# request at each phase of the acquisition limit cycle. Every figure is the worst run.
set preset [dict get $codes fine]
set start_code [loopmodel::start_code $preset $k]
set worst [dict create lock 0.0 held 1000000 settle 0 peak 0.0]
set model_cpu 0.0
set runs 0
foreach {lag sign} {1 -1 1 1 -1 -1 -1 1} {
    foreach offset $track_offsets {
        set request [expr {$track_cycle + $offset}]
        set name model_[expr {$lag > 0 ? "late" : "early"}]_[expr {$sign > 0 ? "fast" : "slow"}]_$request
        set start_ps [expr {$lag * $start_error_ps}]
        set params [dict create f0 [expr {$fout + $sign * $residual - $kfine * $start_code}] kfine $kfine \
            kprop $kprop n $ratio preset $preset k $k shift_trk $shift_trk shift_acq $shift_acq \
            track_cycle $request cycles $cycles phase_error_ps $start_ps vdd $vdd]
        set result [loopmodel::run $name $params]
        set errors [dict get $result phase_errors_ps]
        if {abs([lindex $errors 0] - $start_ps) > 2.0} {
            error "loop: $name started [format %.2f [lindex $errors 0]] ps off, not $start_ps ps"
        }
        if {[dict get $result tracking_cycle] != $request + $gear_cycles} {
            error "loop: $name reached tracking gear at cycle [dict get $result tracking_cycle], not [expr {$request + $gear_cycles}] as the rule gives"
        }
        set lock [expr {abs([measure::worst_abs [lrange $errors end-[expr {$hold_cycles - 1}] end]])}]
        set held [measure::held_cycles $errors $settle_limit_ps]
        set settle [expr {[llength $errors] - $held}]
        set peak [expr {abs([measure::worst_abs $errors])}]
        puts stderr [format "%s: lock %.2f ps, settled at cycle %d, held %d, peak %.1f ps, %.1f s" \
            $name $lock $settle $held $peak [dict get $result cpu_seconds]]
        dict set worst lock [expr {max([dict get $worst lock], $lock)}]
        dict set worst held [expr {min([dict get $worst held], $held)}]
        dict set worst settle [expr {max([dict get $worst settle], $settle)}]
        dict set worst peak [expr {max([dict get $worst peak], $peak)}]
        set model_cpu [expr {$model_cpu + [dict get $result cpu_seconds]}]
        incr runs
    }
}
bench::figure model_runs $runs
bench::figure model_k $k
bench::figure model_shift_acq $shift_acq
bench::figure model_shift_trk $shift_trk
bench::figure model_gear_cycles $gear_cycles
bench::figure model_lock_error_ps [dict get $worst lock]
bench::figure model_settle_cycle [dict get $worst settle]
bench::figure model_held_cycles [dict get $worst held]
bench::figure model_peak_error_ps [dict get $worst peak]
bench::figure model_cpu_s $model_cpu

# The whole transistor loop takes hours a corner, so it runs only when asked (make loop-full),
# with its figures named as its own. It requests tracking after the 15-cycle pull-in and runs
# 112 cycles: the staged change, settling and the 32-cycle window.
if {[info exists ::env(LOOP_FULL)] && $::env(LOOP_FULL) eq "1"} {
    set full [loop::full $codes [dict create k $k shift_acq $shift_acq shift_trk $shift_trk] \
        $kprop $kfine $start_error_ps 16 112 $hold_cycles $settle_limit_ps]
    dict for {name value} $full {
        bench::figure full_$name $value
    }
}
