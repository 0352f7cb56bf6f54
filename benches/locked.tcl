# Two runs of ten reference cycles of the whole transistor loop at 4.0 GHz, started near lock from
# transistor data
lappend auto_path [file join [pwd] tcl]
package require schooner::bench
package require schooner::measure
package require schooner::blocks
package require schooner::loopmodel
package require schooner::loop

set fout 4.0e9
set cycles 10
set placing 5
# The runs start this far late and early, beyond the modulator's pattern (one fine LSB for one
# cycle, about 2.8 ps at tt), and must come back at the kick's rate.
set offset 4e-12

set gains [loop::gains $fout]
dict with gains {}

foreach step $loop::locked_steps {
    if {![catch {loop::locked $codes $shift_trk $kprop $placing $cycles $offset $step} result options]} {
        break
    }
    if {![string match "*Timestep too small*" $result] || $step == [lindex $loop::locked_steps end]} {
        return -options $options $result
    }
    puts stderr "transistor runs at [format %.3g $step] s stopped with a time step too small, run again at the next step: $result"
    foreach log [glob -nocomplain -directory [bench::dir] *.log] {
        file rename -force $log $log.failed_[format %.1f [expr {$step * 1e12}]]ps
    }
}
dict for {name value} $result {
    bench::figure transistor_$name $value
}
