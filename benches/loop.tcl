# Closed loop at 4.0 GHz: block measurements, the behavioural loop on their gains, and the two
# runs of the transistor loop side by side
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

# The settling run and the transistor run, each in a folder of its own with one ngspice process
# at a time, read these measurements and run beside the model runs below.
set gains_path [file join [bench::dir] gains.txt]
loop::save_gains $gains $fout $gains_path
set parts [dict create]
set folder [bench::dir]
foreach {part script} {settle benches/settle.tcl transistor benches/locked.tcl} {
    set part_folder [file join $folder $part]
    file mkdir $part_folder
    set ::env(SIGNOFF_DIR) $part_folder
    set ::env(SCHOONER_GAINS) $gains_path
    dict set parts $part [open |[list tclsh $script 2> [file join $part_folder stderr.txt]] r]
}
set ::env(SIGNOFF_DIR) $folder
unset ::env(SCHOONER_GAINS)

# A failure here must not leave the two runs going on their own.
proc stop_parts {parts} {
    dict for {part channel} $parts {
        foreach process [pid $channel] {
            catch {exec pkill -TERM -P $process}
            catch {exec kill -TERM $process}
        }
        catch {close $channel}
    }
}

if {[catch {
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
} message options]} {
    stop_parts $parts
    return -options $options $message
}

# The two runs' figures. A run that failed stops the bench once both have ended.
set figures [dict create]
set failed {}
dict for {part channel} $parts {
    set text [read $channel]
    if {[catch {close $channel} message]} {
        lappend failed "$part run: [lindex [split [string trim $message] \n] end]"
    }
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {$part eq "settle" && ![string match settle_* $name]} {
                set name settle_$name
            }
            dict set figures $name $value
            bench::figure $name $value
        }
    }
}
if {[llength $failed] > 0} {
    error "loop: [join $failed {; }] (see settle/stderr.txt and transistor/stderr.txt)"
}

# Loop figures: the worse of the settling run's last 32 cycles and the transistor run's ten;
# TIE and spur the worse of the transistor run and the settling run's hold
dict with figures {}
bench::figure lock_error_ps [expr {max($settle_lock_error_ps, $transistor_lock_error_ps)}]
bench::figure held_cycles $settle_held_cycles
bench::figure tie_pp_ps [expr {max($settle_tie_pp_ps, $transistor_tie_pp_ps)}]
bench::figure spur_dbc [expr {max($settle_spur_dbc, $transistor_spur_dbc)}]
bench::figure power_mw $transistor_power_mw
bench::figure kick_step_error_pct $transistor_kick_step_error_pct
# the whole deck's open-loop frequency at the preset codes against the fitted ring model's, in fine LSB
bench::figure preset_error_lsb [expr {abs($transistor_preset_ghz - $settle_model_preset_ghz) * 1e9 / $kfine}]
