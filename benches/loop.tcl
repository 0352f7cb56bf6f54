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

# Gear request at a fixed cycle, about twice the 15-cycle pull-in of one count. The RTL then
# runs its staged change, and the sequencer will move this request to detected settling.
set track_cycle 32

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

# Behavioural loop from the preset codes, 50 ps late or early, one count fast or slow, with the
# request at each phase of the acquisition limit cycle. Every figure is the worst run.
if {[catch {loopmodel::sweep $gains $ratio $start_error_ps $track_cycle $hold_cycles $settle_limit_ps} worst options]} {
    stop_parts $parts
    return -options $options $worst
}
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
# the settling-run form with its lock point on the fine DAC's thermometer boundaries, the worse run
bench::figure boundary_lock_error_ps $settle_boundary_lock_error_ps
bench::figure boundary_held_cycles $settle_boundary_held_cycles
bench::figure boundary_tie_pp_ps $settle_boundary_tie_pp_ps
