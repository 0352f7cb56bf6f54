# The whole transistor loop at 4.0 GHz with its lock point on a boundary of the fine DAC's
# thermometer units, outside CI: make loop-boundary CORNER=tt BOUNDARY=47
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
set cycles 176

# the lock point halfway between this code and the next
if {![info exists ::env(SCHOONER_BOUNDARY)] || ![string is integer -strict $::env(SCHOONER_BOUNDARY)]
        || $::env(SCHOONER_BOUNDARY) < 8 || $::env(SCHOONER_BOUNDARY) > 55} {
    error "boundary: SCHOONER_BOUNDARY must be a fine code from 8 to 55, inside the search's accepted span (make loop-boundary BOUNDARY=47)"
}
set code $::env(SCHOONER_BOUNDARY)

set gains [loop::gains $fout]
dict with gains {}
set gear [dict create k $k shift_acq $shift_acq shift_trk $shift_trk]

# The whole deck open loop at the code and the next, with the kick at its mean; the reference
# period then puts the lock point halfway between them.
set means {}
foreach fine [list $code [expr {$code + 1}]] {
    set probe [loop::probe boundary_probe_fine$fine [dict merge $codes $gear [dict create fine $fine]]]
    lappend means [loop::mean_frequency $probe $kprop]
    puts stderr [format "fine %d: %.5f GHz with the kick at its mean" $fine [expr {[lindex $means end] * 1e-9}]]
}
lassign $means low high
if {$high <= $low} {
    error "boundary: fine [expr {$code + 1}] runs no faster than $code on the whole deck"
}
set loop::tref [expr {16.0 / (($low + $high) / 2.0)}]
bench::figure boundary_period_ns [expr {$loop::tref * 1e9}]

# From one count slow and 50 ps late, the gear request on lock detection's settled flag
set full [loop::full [dict merge $codes [dict create fine $code]] $gear $kprop $kfine $start_error_ps -1 $cycles \
    $hold_cycles $settle_limit_ps]
dict for {name value} $full {
    bench::figure boundary_$name $value
}
