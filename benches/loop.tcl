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

# Gear request at a fixed cycle, about twice the 15-cycle pull-in of one count. The RTL then
# runs its staged change, and the sequencer will move this request to detected settling.
set track_cycle 32

# Block measurements at this corner: tuning, kick and the gear fields from them
set gains [blocks::loop_gains $fout]
dict with gains {}

# Behavioural loop from the preset codes, 50 ps late or early, one count fast or slow, with the
# request at each phase of the acquisition limit cycle. Every figure is the worst run.
set worst [loopmodel::sweep $gains $ratio $start_error_ps $track_cycle $hold_cycles $settle_limit_ps]
puts stderr "model runs of [dict get $worst cycles] cycles; largest phase error from tracking gear in run [dict get $worst gear_peak_run]"
bench::figure model_runs [dict get $worst runs]
bench::figure model_k $k
bench::figure model_shift_acq $shift_acq
bench::figure model_shift_trk $shift_trk
bench::figure model_gear_cycles $gear_cycles
bench::figure model_lock_error_ps [dict get $worst lock_error_ps]
bench::figure model_settle_cycle [dict get $worst settle_cycle]
bench::figure model_held_cycles [dict get $worst held_cycles]
bench::figure model_peak_error_ps [dict get $worst peak_error_ps]
bench::figure model_gear_peak_ps [dict get $worst gear_peak_ps]
bench::figure model_cpu_s [dict get $worst cpu_seconds]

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
