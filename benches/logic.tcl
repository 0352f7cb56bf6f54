# Logic bench: pll_logic around the behavioural loop, and the reset test, on Icarus
lappend auto_path [file join [pwd] tcl]
package require schooner::bench

set folder [bench::dir]

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        error "logic bench: $tool is not on the path"
    }
}

set sources [lsort [glob -directory rtl *.sv]]

# Compile TOP from the RTL and FILES, run it, and return the count on its last line NAME = N.
# Its log goes to stderr, since a figure is any line "name = number" on stdout.
proc simulate {top files name} {
    set image [file join $::folder $top.vvp]
    set compile_log [file join $::folder $top.compile.log]
    set log [file join $::folder $top.log]
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$::sources {*}$files >& $compile_log}]} {
        error "logic bench: $top does not compile; see $compile_log"
    }
    set status [catch {exec vvp -n $image >& $log} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    puts stderr $text
    if {$status != 0} {
        error "logic bench: $top stopped with an error ($message); see $log"
    }
    set lines [regexp -all -inline -line "^$name = .*$" $text]
    if {[llength $lines] == 0} {
        error "logic bench: $top ended without a '$name = N' line; see $log"
    }
    if {![regexp "^$name = (\\d+)$" [lindex $lines end] -> value]} {
        error "logic bench: $top printed '[lindex $lines end]', not a count; see $log"
    }
    return $value
}

set failures [simulate logic_bench {tests/logic/loop_model.sv tests/logic/logic_bench.sv} failures]
set unknown [simulate reset_test {tests/logic/reset_test.sv} unknown_outputs]

bench::figure failures $failures %d
bench::figure unknown_outputs $unknown %d
