# Ten reference cycles of the whole transistor loop at 4.0 GHz, started in lock from transistor data
lappend auto_path [file join [pwd] tcl]
package require schooner::bench
package require schooner::measure
package require schooner::blocks
package require schooner::loopmodel
package require schooner::loop

set fout 4.0e9
set cycles 10

# Block measurements at this corner: tuning, kick and the gear fields from them
set gains [blocks::loop_gains $fout]
dict with gains {}

set result [loop::locked $codes $shift_trk $kprop $kfine $cycles]
dict for {name value} $result {
    bench::figure transistor_$name $value
}
