# The whole transistor loop at 4.0 GHz from the block measurements, settled and held, outside CI
lappend auto_path [file join [pwd] tcl]
package require schooner::bench
package require schooner::measure
package require schooner::blocks
package require schooner::loopmodel
package require schooner::loop

set fout 4.0e9
set hold_cycles 32
set settle_limit_ps 5.0
set start_error_ps 50.0

set gains [loop::gains $fout]
dict with gains {}

# The request follows the 15-cycle pull-in, and the run covers the staged change, settling and
# the 32-cycle window.
set track_cycle 16
set cycles [expr {$track_cycle + $gear_cycles + 64 + $hold_cycles}]
set full [loop::full $codes [dict create k $k shift_acq $shift_acq shift_trk $shift_trk] \
    $kprop $kfine $start_error_ps $track_cycle $cycles $hold_cycles $settle_limit_ps]
dict for {name value} $full {
    bench::figure full_$name $value
}
