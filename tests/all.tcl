# Runs every tests/*.test in its own tclsh; exits 1 on any failure or error
set here [file dirname [file normalize [info script]]]
set shell [info nameofexecutable]
set problems {}
set totals [dict create Total 0 Passed 0 Skipped 0 Failed 0]

foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $path]
    set status [catch {exec $shell $path {*}$argv 2>@1} output]
    if {$status} {
        # exec appends its own note on a non-zero exit; keep the test output only
        regsub {\nchild process exited abnormally$} $output {} output
    }
    puts $output

    # summary line of tcltest
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" $output -> total passed skipped failed]} {
        lappend problems "$name: ended without a tcltest summary"
        continue
    }
    foreach key {Total Passed Skipped Failed} count [list $total $passed $skipped $failed] {
        dict incr totals $key $count
    }
    if {$failed > 0} {
        lappend problems "$name: $failed failed"
    } elseif {$status} {
        lappend problems "$name: exited with an error"
    } elseif {$total == 0} {
        lappend problems "$name: ran no test"
    }
}

if {[dict get $totals Total] == 0 && [llength $problems] == 0} {
    lappend problems "no test file in $here"
}
puts "all.tcl:\tTotal\t[dict get $totals Total]\tPassed\t[dict get $totals Passed]\tSkipped\t[dict get $totals Skipped]\tFailed\t[dict get $totals Failed]"
foreach problem $problems {
    puts stderr $problem
}
exit [expr {[llength $problems] > 0}]
