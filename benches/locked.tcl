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

set result [loop::locked $codes $shift_trk $kprop $placing $cycles $offset]
dict for {name value} $result {
    bench::figure transistor_$name $value
}
