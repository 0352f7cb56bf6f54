# Tests of schooner::measure
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require schooner::measure

set cases [file join $here cases]
set pi 3.14159265358979323846

# Helpers

proc within {actual expected tolerance} {
    if {[llength $actual] != [llength $expected]} {
        return "[llength $actual] entries, expected [llength $expected]: $actual"
    }
    foreach value $actual wanted $expected {
        if {![string is double -strict $value] || abs($value - $wanted) > $tolerance} {
            return "got {$actual}, expected {$expected} within $tolerance"
        }
    }
    return ok
}

# Uneven time steps, as an adaptive simulator writes them, ending exactly at END
proc grid {end step} {
    set times {}
    set time 0.0
    set index 0
    while {$time < $end} {
        lappend times $time
        set time [expr {$time + $step * (1.0 + 0.4 * sin(0.37 * $index))}]
        incr index
    }
    lappend times $end
    return $times
}

proc sine {times frequency amplitude phase {offset 0.0}} {
    global pi
    set values {}
    foreach time $times {
        lappend values [expr {$offset + $amplitude * sin(2.0 * $pi * $frequency * $time + $phase)}]
    }
    return $values
}

proc clock_edges {count period {start 0.0}} {
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {$start + $index * $period}]
    }
    return $edges
}

proc shift {edges offsets} {
    set result {}
    foreach edge $edges offset $offsets {
        lappend result [expr {$edge + $offset}]
    }
    return $result
}

proc bessel {order x} {
    set sum 0.0
    for {set k 0} {$k < 12} {incr k} {
        set term [expr {(-1.0) ** $k * ($x / 2.0) ** (2 * $k + $order)}]
        for {set factor 2} {$factor <= $k} {incr factor} {
            set term [expr {$term / $factor}]
        }
        for {set factor 2} {$factor <= $k + $order} {incr factor} {
            set term [expr {$term / $factor}]
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

proc fm_dbc {index} {
    return [expr {20.0 * log10([bessel 1 $index] / [bessel 0 $index])}]
}

proc fm_index {dbc} {
    set index [expr {2.0 * 10 ** ($dbc / 20.0)}]
    for {set pass 0} {$pass < 20} {incr pass} {
        set index [expr {$index * 10 ** (($dbc - [fm_dbc $index]) / 20.0)}]
    }
    return $index
}

# A clock of CARRIER over PERIODS reference periods of 250 MHz, 0 to 0.7 V. MODULATION holds
# {kind frequency size}: fm (peak phase in radians), am (depth) or tone (an added line at
# that absolute frequency, amplitude relative to the carrier).
proc clock_wave {shape modulation {periods 32} {carrier 4e9}} {
    global pi
    set times [grid [expr {$periods / 250e6}] 2.5e-12]
    set values {}
    foreach time $times {
        set phase [expr {2.0 * $pi * $carrier * $time}]
        set gain 1.0
        set added 0.0
        foreach {kind frequency size} $modulation {
            switch -- $kind {
                fm {set phase [expr {$phase + $size * sin(2.0 * $pi * $frequency * $time)}]}
                am {set gain [expr {$gain * (1.0 + $size * cos(2.0 * $pi * $frequency * $time))}]}
                tone {set added [expr {$added + $size * sin(2.0 * $pi * $frequency * $time)}]}
            }
        }
        if {$shape eq "sine"} {
            set swing [expr {sin($phase)}]
        } else {
            set swing [expr {tanh(4.0 * sin($phase))}]
        }
        lappend values [expr {0.35 + 0.35 * ($gain * $swing + $added)}]
    }
    return [list $times $values]
}

# read_wrdata

set expected_a {{0 1e-12 2e-12 3e-12} {0 0.5 1 0.5}}
set expected_b {{0 1e-12 2e-12 3e-12} {0.7 0.35 0 -0.35}}

proc check_pair {data name expected} {
    lassign [dict get $data $name] times values
    lassign $expected wanted_times wanted_values
    set result [within $times $wanted_times 1e-20]
    if {$result ne "ok"} {
        return "times: $result"
    }
    return [within $values $wanted_values 1e-12]
}

test read_wrdata-1.1 {time value pairs, two vectors} -body {
    set data [measure::read_wrdata [file join $cases wrdata_pairs.txt] {a b}]
    list [dict keys $data] [check_pair $data a $expected_a] [check_pair $data b $expected_b]
} -result {{a b} ok ok}

test read_wrdata-1.2 {one time column (wr_singlescale)} -body {
    set data [measure::read_wrdata [file join $cases wrdata_single.txt] {a b}]
    list [check_pair $data a $expected_a] [check_pair $data b $expected_b]
} -result {ok ok}

test read_wrdata-1.3 {one time column with vector names (wr_vecnames)} -body {
    set data [measure::read_wrdata [file join $cases wrdata_names.txt] {a b}]
    list [check_pair $data a $expected_a] [check_pair $data b $expected_b]
} -result {ok ok}

test read_wrdata-1.4 {time value pairs with vector names} -body {
    set data [measure::read_wrdata [file join $cases wrdata_names_pairs.txt] {a b}]
    list [check_pair $data a $expected_a] [check_pair $data b $expected_b]
} -result {ok ok}

test read_wrdata-1.5 {names follow the column order} -body {
    set data [measure::read_wrdata [file join $cases wrdata_pairs.txt] {b a}]
    list [check_pair $data b $expected_a] [check_pair $data a $expected_b]
} -result {ok ok}

test read_wrdata-1.6 {one vector} -body {
    set data [measure::read_wrdata [file join $cases wrdata_one.txt] {a}]
    check_pair $data a $expected_a
} -result ok

test read_wrdata-2.1 {missing file} -body {
    measure::read_wrdata [file join $cases no_such_file.txt] {a}
} -returnCodes error -match glob -result {measure::read_wrdata: *does not exist}

test read_wrdata-2.2 {empty file} -body {
    measure::read_wrdata [file join $cases wrdata_empty.txt] {a b}
} -returnCodes error -match glob -result {*holds no data}

test read_wrdata-2.3 {one row only} -body {
    measure::read_wrdata [file join $cases wrdata_short.txt] {a b}
} -returnCodes error -match glob -result {*holds only 1 row}

test read_wrdata-2.4 {garbled number} -body {
    measure::read_wrdata [file join $cases wrdata_garbled.txt] {a b}
} -returnCodes error -match glob -result {*line 3 is not a row of numbers*}

test read_wrdata-2.5 {line of text among the rows} -body {
    measure::read_wrdata [file join $cases wrdata_text.txt] {a b}
} -returnCodes error -match glob -result {*line 3 is not a row of numbers*}

test read_wrdata-2.6 {nan value} -body {
    measure::read_wrdata [file join $cases wrdata_nan.txt] {a b}
} -returnCodes error -match glob -result {*line 3 is not a row of numbers*}

test read_wrdata-2.7 {last row cut short} -body {
    measure::read_wrdata [file join $cases wrdata_truncated.txt] {a b}
} -returnCodes error -match glob -result {*line 4 has 2 columns, not 3}

test read_wrdata-2.8 {time runs backward} -body {
    measure::read_wrdata [file join $cases wrdata_backward.txt] {a b}
} -returnCodes error -match glob -result {*time column 1 is not non-decreasing*}

test read_wrdata-2.9 {time columns of pairs differ} -body {
    measure::read_wrdata [file join $cases wrdata_pairs_mismatch.txt] {a b}
} -returnCodes error -match glob -result {*time columns 1 and 3 differ}

test read_wrdata-3.1 {pairs file with one name too few} -body {
    measure::read_wrdata [file join $cases wrdata_pairs.txt] {a}
} -returnCodes error -match glob -result {*has 4 columns, which fits neither 2*nor 2*}

test read_wrdata-3.2 {pairs file with one name too many} -body {
    measure::read_wrdata [file join $cases wrdata_pairs.txt] {a b c}
} -returnCodes error -match glob -result {*holds time value pairs for 2 vectors, not 3}

test read_wrdata-3.3 {single-scale file with one name too few} -body {
    measure::read_wrdata [file join $cases wrdata_single.txt] {a}
} -returnCodes error -match glob -result {*has 3 columns*}

test read_wrdata-3.4 {single-scale file with one name too many} -body {
    measure::read_wrdata [file join $cases wrdata_single.txt] {a b c}
} -returnCodes error -match glob -result {*has 3 columns*}

test read_wrdata-3.5 {no names} -body {
    measure::read_wrdata [file join $cases wrdata_single.txt] {}
} -returnCodes error -result {measure::read_wrdata: NAMES is empty}

test read_wrdata-3.6 {a name twice} -body {
    measure::read_wrdata [file join $cases wrdata_single.txt] {a a}
} -returnCodes error -match glob -result {*holds a name twice*}

# crossings

set sine_times [grid 5e-9 5e-12]
set sine_values [sine $sine_times 1e9 0.5 0.3]

test crossings-1.1 {rises of a sine with known phase} -body {
    set expected {}
    for {set cycle 1} {$cycle <= 5} {incr cycle} {
        lappend expected [expr {($cycle - 0.3 / (2 * $pi)) * 1e-9}]
    }
    within [measure::crossings $sine_times $sine_values 0.0 rise] $expected 1e-15
} -result ok

test crossings-1.2 {falls of a sine with known phase} -body {
    set expected {}
    for {set cycle 0} {$cycle < 5} {incr cycle} {
        lappend expected [expr {($cycle + 0.5 - 0.3 / (2 * $pi)) * 1e-9}]
    }
    within [measure::crossings $sine_times $sine_values 0.0 fall] $expected 1e-15
} -result ok

test crossings-1.3 {both edges in time order} -body {
    set expected {}
    for {set cycle 0} {$cycle < 5} {incr cycle} {
        lappend expected [expr {($cycle + 0.5 - 0.3 / (2 * $pi)) * 1e-9}] [expr {($cycle + 1 - 0.3 / (2 * $pi)) * 1e-9}]
    }
    within [measure::crossings $sine_times $sine_values 0.0 both] $expected 1e-15
} -result ok

# Linear interpolation off the zero crossing misses by up to h^2 w tan(theta) / 8, about
# 0.02 ps at the 7 ps widest step here, so these use 0.05 ps.
test crossings-1.4 {level above zero} -body {
    set rise [expr {($pi / 6 - 0.3) / (2 * $pi)}]
    set fall [expr {(5 * $pi / 6 - 0.3) / (2 * $pi)}]
    set rises {}
    set falls {}
    for {set cycle 0} {$cycle < 5} {incr cycle} {
        lappend rises [expr {($cycle + $rise) * 1e-9}]
        lappend falls [expr {($cycle + $fall) * 1e-9}]
    }
    list [within [measure::crossings $sine_times $sine_values 0.25 rise] $rises 5e-14] \
        [within [measure::crossings $sine_times $sine_values 0.25 fall] $falls 5e-14]
} -result {ok ok}

test crossings-1.5 {sample exactly at the level} -body {
    list [measure::crossings {0 1 2 3 4} {0 0.5 1 0.5 0} 0.5 rise] \
        [measure::crossings {0 1 2 3 4} {0 0.5 1 0.5 0} 0.5 fall]
} -result {1.0 3.0}

test crossings-1.6 {vertical edge at a repeated time} -body {
    measure::crossings {0 1 1 2} {0 0 1 1} 0.5 rise
} -result 1.0

test crossings-1.7 {no crossing} -body {
    measure::crossings {0 1 2} {0.1 0.2 0.3} 0.5 both
} -result {}

test crossings-2.1 {unknown edge} -body {
    measure::crossings {0 1} {0 1} 0.5 rising
} -returnCodes error -result {measure::crossings: EDGE must be rise, fall or both, not rising}

test crossings-2.2 {more times than values} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -result {measure::crossings: TIMES has 3 entries and VALUES 2}

test crossings-2.3 {more values than times} -body {
    measure::crossings {0 1} {0 1 0} 0.5 rise
} -returnCodes error -result {measure::crossings: TIMES has 2 entries and VALUES 3}

test crossings-2.4 {value not a number} -body {
    measure::crossings {0 1 2} {0 x 1} 0.5 rise
} -returnCodes error -result {measure::crossings: VALUES entry 1 is not a number (x)}

test crossings-2.5 {empty waveform} -body {
    measure::crossings {} {} 0.5 rise
} -returnCodes error -result {measure::crossings: TIMES is empty}

test crossings-2.6 {one sample} -body {
    measure::crossings {0} {1} 0.5 rise
} -returnCodes error -match glob -result {*TIMES has 1 entries; at least 2 are needed}

test crossings-2.7 {time runs backward} -body {
    measure::crossings {0 2 1} {0 1 0} 0.5 rise
} -returnCodes error -match glob -result {*TIMES is not non-decreasing at entry 2*}

test crossings-2.8 {level not a number} -body {
    measure::crossings {0 1} {0 1} half rise
} -returnCodes error -match glob -result {*LEVEL is not a finite number*}

test crossings-2.9 {NaN value} -body {
    measure::crossings {0 1 2} {0 NaN 1} 0.5 rise
} -returnCodes error -match glob -result {*VALUES entry 1 is not finite*}

# period and frequency

test period-1.1 {least-squares slope, not the end points} -body {
    within [measure::period {0 1e-9 2e-9 3e-9 5e-9}] 1.2e-9 1e-21
} -result ok

test period-1.2 {period of a sine from its rises} -body {
    within [measure::period [measure::crossings $sine_times $sine_values 0.0 rise]] 1e-9 1e-15
} -result ok

test period-1.3 {period from falls equals period from rises} -body {
    within [measure::period [measure::crossings $sine_times $sine_values 0.0 fall]] 1e-9 1e-15
} -result ok

test frequency-1.1 {4 GHz clock} -body {
    within [measure::frequency [clock_edges 9 250e-12 1e-9]] 4e9 1e-3
} -result ok

test frequency-1.2 {2.5 GHz clock} -body {
    within [measure::frequency [clock_edges 9 400e-12]] 2.5e9 1e-3
} -result ok

test period-2.1 {one edge} -body {
    measure::period {1e-9}
} -returnCodes error -result {measure::period: EDGES has 1 entries; at least 2 are needed}

test period-2.2 {edges out of order} -body {
    measure::period {0 2e-9 1e-9}
} -returnCodes error -match glob -result {*EDGES is not increasing at entry 2*}

test period-2.3 {repeated edge} -body {
    measure::period {0 1e-9 1e-9}
} -returnCodes error -match glob -result {*EDGES is not increasing at entry 2*}

test frequency-2.1 {no edges} -body {
    measure::frequency {}
} -returnCodes error -result {measure::frequency: EDGES is empty}

test frequency-2.2 {edge not a number} -body {
    measure::frequency {0 1e-9 later}
} -returnCodes error -match glob -result {*EDGES entry 2 is not a number*}

# tie

set ideal [clock_edges 21 250e-12 1e-9]

test tie-1.1 {3 ps late on the middle edge} -body {
    set edges [lreplace $ideal 10 10 [expr {[lindex $ideal 10] + 3e-12}]]
    set expected [lreplace [lrepeat 21 [expr {-3e-12 / 21}]] 10 10 [expr {3e-12 * 20 / 21}]]
    within [measure::tie $edges 250e-12] $expected 1e-17
} -result ok

test tie-1.2 {3 ps early on the middle edge} -body {
    set edges [lreplace $ideal 10 10 [expr {[lindex $ideal 10] - 3e-12}]]
    set expected [lreplace [lrepeat 21 [expr {3e-12 / 21}]] 10 10 [expr {-3e-12 * 20 / 21}]]
    within [measure::tie $edges 250e-12] $expected 1e-17
} -result ok

test tie-1.3 {peak to peak of a planted 3 ps error} -body {
    set edges [lreplace $ideal 10 10 [expr {[lindex $ideal 10] + 3e-12}]]
    within [measure::peak_to_peak [measure::tie $edges 250e-12]] 3e-12 1e-17
} -result ok

test tie-1.4 {clock 0.4 percent slow drifts 1 ps an edge} -body {
    set expected {}
    for {set index 0} {$index < 21} {incr index} {
        lappend expected [expr {($index - 10) * 1e-12}]
    }
    set errors [measure::tie [clock_edges 21 251e-12 1e-9] 250e-12]
    list [within $errors $expected 1e-17] [within [measure::peak_to_peak $errors] 20e-12 1e-17]
} -result {ok ok}

test tie-1.5 {clock 0.4 percent fast drifts the other way} -body {
    set expected {}
    for {set index 0} {$index < 21} {incr index} {
        lappend expected [expr {(10 - $index) * 1e-12}]
    }
    within [measure::tie [clock_edges 21 249e-12 1e-9] 250e-12] $expected 1e-17
} -result ok

test tie-1.6 {slow ramp of 10 ps over the second half} -body {
    set ramp {}
    for {set index 0} {$index < 21} {incr index} {
        lappend ramp [expr {max(0, $index - 10) * 1e-12}]
    }
    set mean [expr {55e-12 / 21}]
    set errors [measure::tie [shift $ideal $ramp] 250e-12]
    list [within $errors [lmap value $ramp {expr {$value - $mean}}] 1e-17] \
        [within [measure::peak_to_peak $errors] 10e-12 1e-17]
} -result {ok ok}

test tie-1.7 {ideal clock has no error} -body {
    within [measure::tie $ideal 250e-12] [lrepeat 21 0] 1e-18
} -result ok

test tie-1.8 {1 MHz offset over ten reference cycles reads about 10 ps} -body {
    set edges {}
    for {set index 0} {$index <= 160} {incr index} {
        lappend edges [expr {$index / 4.001e9}]
    }
    set errors [measure::tie $edges [expr {4e-9 / 16}]]
    set size [expr {160 * (250e-12 - 1 / 4.001e9)}]
    list [within [list [lindex $errors 0] [lindex $errors end] [measure::peak_to_peak $errors]] \
        [list [expr {$size / 2}] [expr {-$size / 2}] $size] 1e-16] [within $size 10e-12 0.01e-12]
} -result {ok ok}

test tie-1.9 {two edges of a 2.5 GHz clock} -body {
    within [measure::tie {1e-9 1.401e-9} 400e-12] {-0.5e-12 0.5e-12} 1e-18
} -result ok

test tie-2.1 {one edge} -body {
    measure::tie {0} 250e-12
} -returnCodes error -result {measure::tie: EDGES has 1 entries; at least 2 are needed}

test tie-2.2 {edges out of order} -body {
    measure::tie {0 500e-12 250e-12 750e-12} 250e-12
} -returnCodes error -match glob -result {*not increasing*}

test tie-2.3 {missing edge} -body {
    measure::tie [lreplace $ideal 10 10] 250e-12
} -returnCodes error -match glob -result {measure::tie: edges 9 and 10 lie 5e-10 apart, more than half a PERIOD*}

test tie-2.4 {reference period given for the clock} -body {
    measure::tie $ideal 4e-9
} -returnCodes error -match glob -result {measure::tie: edges 0 and 1 lie 2.5e-10 apart*}

test tie-2.5 {period zero} -body {
    measure::tie $ideal 0
} -returnCodes error -result {measure::tie: PERIOD must be positive, not 0}

test tie-2.6 {period not a number} -body {
    measure::tie $ideal 250ps
} -returnCodes error -match glob -result {*PERIOD is not a finite number*}

test tie-2.7 {period missing} -body {
    measure::tie $ideal
} -returnCodes error -match glob -result {wrong # args*}

test tie-2.8 {no edges} -body {
    measure::tie {} 250e-12
} -returnCodes error -result {measure::tie: EDGES is empty}

# peak_to_peak

test peak_to_peak-1.1 {largest first} -body {
    measure::peak_to_peak {3 -1 2}
} -result 4

test peak_to_peak-1.2 {smallest first} -body {
    measure::peak_to_peak {-1 3 2}
} -result 4

test peak_to_peak-1.3 {negative values only} -body {
    within [measure::peak_to_peak {-5e-12 -2e-12 -3e-12}] 3e-12 1e-24
} -result ok

test peak_to_peak-2.1 {one value} -body {
    measure::peak_to_peak {3}
} -returnCodes error -result {measure::peak_to_peak: LIST has 1 entries; at least 2 are needed}

test peak_to_peak-2.2 {value not a number} -body {
    measure::peak_to_peak {3 {} 2}
} -returnCodes error -match glob -result {*LIST entry 1 is not a number*}

# phase_errors

set ref [clock_edges 10 4e-9 1e-9]

test phase_errors-1.1 {feedback 12 ps late} -body {
    within [measure::phase_errors $ref [shift $ref [lrepeat 10 12e-12]]] [lrepeat 10 12e-12] 1e-18
} -result ok

test phase_errors-1.2 {feedback 7 ps early} -body {
    within [measure::phase_errors $ref [shift $ref [lrepeat 10 -7e-12]]] [lrepeat 10 -7e-12] 1e-18
} -result ok

test phase_errors-1.3 {per-edge errors keep their order and sign} -body {
    set offsets {5e-12 -3e-12 1e-12 0 -8e-12 2e-12 4e-12 -1e-12 6e-12 -2e-12}
    within [measure::phase_errors $ref [shift $ref $offsets]] $offsets 1e-18
} -result ok

test phase_errors-1.4 {nearest of a fast feedback clock} -body {
    set fb [clock_edges 170 250e-12 [expr {1e-9 + 30e-12 - 250e-12}]]
    within [measure::phase_errors $ref $fb] [lrepeat 10 30e-12] 1e-17
} -result ok

test phase_errors-1.5 {nearest is the later edge} -body {
    set fb [lsort -real [concat [shift $ref [lrepeat 10 -100e-12]] [shift $ref [lrepeat 10 60e-12]]]]
    within [measure::phase_errors $ref $fb] [lrepeat 10 60e-12] 1e-17
} -result ok

test phase_errors-1.6 {nearest is the earlier edge} -body {
    set fb [lsort -real [concat [shift $ref [lrepeat 10 -60e-12]] [shift $ref [lrepeat 10 100e-12]]]]
    within [measure::phase_errors $ref $fb] [lrepeat 10 -60e-12] 1e-17
} -result ok

test phase_errors-2.1 {feedback edge missing} -body {
    measure::phase_errors $ref [lreplace [shift $ref [lrepeat 10 5e-12]] 6 6]
} -returnCodes error -match glob -result {measure::phase_errors: REF edge at 2.5e-08 has no FB edge within half a REF period*}

test phase_errors-2.2 {feedback stops early} -body {
    measure::phase_errors $ref [lrange $ref 0 4]
} -returnCodes error -match glob -result {*has no FB edge within half a REF period*}

test phase_errors-2.3 {one reference edge} -body {
    measure::phase_errors {1e-9} {1e-9}
} -returnCodes error -result {measure::phase_errors: REF has 1 entries; at least 2 are needed}

test phase_errors-2.4 {no feedback edges} -body {
    measure::phase_errors $ref {}
} -returnCodes error -result {measure::phase_errors: FB is empty}

test phase_errors-2.5 {feedback out of order} -body {
    measure::phase_errors $ref [lreverse $ref]
} -returnCodes error -match glob -result {*FB is not increasing*}

# duty_errors

set rises [clock_edges 10 250e-12]

test duty_errors-1.1 {48 percent} -body {
    within [measure::duty_errors $rises [shift $rises [lrepeat 10 120e-12]]] [lrepeat 9 -2.0] 1e-9
} -result ok

test duty_errors-1.2 {52 percent} -body {
    within [measure::duty_errors $rises [shift $rises [lrepeat 10 130e-12]]] [lrepeat 9 2.0] 1e-9
} -result ok

test duty_errors-1.3 {rises and falls swapped on a 48 percent clock} -body {
    within [measure::duty_errors [shift $rises [lrepeat 10 120e-12]] $rises] [lrepeat 9 2.0] 1e-9
} -result ok

test duty_errors-1.4 {falls before the first rise are left out} -body {
    set falls [clock_edges 11 250e-12 -130e-12]
    within [measure::duty_errors $rises $falls] [lrepeat 9 -2.0] 1e-9
} -result ok

test duty_errors-1.5 {per-cycle values in order} -body {
    set falls [shift [lrange $rises 0 2] {112.5e-12 125e-12 137.5e-12}]
    list [within [measure::duty_errors [lrange $rises 0 3] $falls] {-5 0 5} 1e-9] \
        [within [measure::duty_errors [lrange $rises 0 3] [shift [lrange $rises 0 2] {137.5e-12 125e-12 112.5e-12}]] {5 0 -5} 1e-9]
} -result {ok ok}

test duty_errors-1.6 {sine sliced at half its amplitude} -body {
    set duty [measure::duty_errors [measure::crossings $sine_times $sine_values 0.25 rise] \
        [measure::crossings $sine_times $sine_values 0.25 fall]]
    within $duty [lrepeat 4 [expr {100.0 / 3 - 50}]] 1e-2
} -result ok

test duty_errors-2.1 {no fall in a cycle} -body {
    measure::duty_errors $rises [lreplace [shift $rises [lrepeat 10 120e-12]] 3 3]
} -returnCodes error -match glob -result {measure::duty_errors: no fall between the rises at 7.5e-10 and 1e-09*}

test duty_errors-2.2 {two falls in a cycle} -body {
    measure::duty_errors $rises [lsort -real [concat [shift $rises [lrepeat 10 120e-12]] {800e-12}]]
} -returnCodes error -match glob -result {*two falls between the rises at 7.5e-10 and 1e-09*}

test duty_errors-2.3 {one rise} -body {
    measure::duty_errors {0} {125e-12}
} -returnCodes error -result {measure::duty_errors: RISES has 1 entries; at least 2 are needed}

test duty_errors-2.4 {no falls} -body {
    measure::duty_errors $rises {}
} -returnCodes error -result {measure::duty_errors: FALLS is empty}

test duty_errors-2.5 {rises out of order} -body {
    measure::duty_errors [lreverse $rises] $rises
} -returnCodes error -match glob -result {*RISES is not increasing*}

# spacing_errors

set rises0 [clock_edges 10 250e-12 1e-9]

test spacing_errors-1.1 {90 degree clock 2 ps late} -body {
    within [measure::spacing_errors $rises0 [shift $rises0 [lrepeat 10 64.5e-12]] 250e-12] [lrepeat 10 2e-12] 1e-18
} -result ok

test spacing_errors-1.2 {90 degree clock 3 ps early} -body {
    within [measure::spacing_errors $rises0 [shift $rises0 [lrepeat 10 59.5e-12]] 250e-12] [lrepeat 10 -3e-12] 1e-18
} -result ok

test spacing_errors-1.3 {clocks swapped} -body {
    set rises90 [shift $rises0 [lrepeat 10 62.5e-12]]
    within [measure::spacing_errors $rises90 $rises0 250e-12] [lrepeat 9 125e-12] 1e-18
} -result ok

test spacing_errors-1.4 {quarter of the given period} -body {
    within [measure::spacing_errors $rises0 [shift $rises0 [lrepeat 10 62.5e-12]] 400e-12] [lrepeat 10 -37.5e-12] 1e-18
} -result ok

test spacing_errors-1.5 {90 degree edges before the first 0 degree edge are left out} -body {
    set rises90 [clock_edges 12 250e-12 [expr {1e-9 + 62.5e-12 - 500e-12}]]
    within [measure::spacing_errors $rises0 $rises90 250e-12] [lrepeat 10 0] 1e-18
} -result ok

test spacing_errors-1.6 {last 0 degree edge without a 90 degree edge} -body {
    set rises90 [lrange [shift $rises0 [lrepeat 10 62.5e-12]] 0 8]
    within [measure::spacing_errors $rises0 $rises90 250e-12] [lrepeat 9 0] 1e-18
} -result ok

test spacing_errors-2.1 {90 degree edge missing} -body {
    measure::spacing_errors $rises0 [lreplace [shift $rises0 [lrepeat 10 62.5e-12]] 4 4] 250e-12
} -returnCodes error -match glob -result {measure::spacing_errors: no RISES90 edge within PERIOD after the RISES0 edge at 2e-09}

test spacing_errors-2.2 {no 90 degree edge after any 0 degree edge} -body {
    measure::spacing_errors $rises0 {0.5e-9} 250e-12
} -returnCodes error -result {measure::spacing_errors: no RISES90 edge follows any RISES0 edge}

test spacing_errors-2.3 {period zero} -body {
    measure::spacing_errors $rises0 $rises0 0
} -returnCodes error -result {measure::spacing_errors: PERIOD must be positive, not 0}

test spacing_errors-2.4 {period not a number} -body {
    measure::spacing_errors $rises0 $rises0 4GHz
} -returnCodes error -match glob -result {*PERIOD is not a finite number*}

test spacing_errors-2.5 {no 0 degree edges} -body {
    measure::spacing_errors {} $rises0 250e-12
} -returnCodes error -result {measure::spacing_errors: RISES0 is empty}

# spur_dbc

set fm40 [fm_index -40.0]
set fm46 [fm_index -46.0]

test spur_dbc-1.1 {FM at 250 MHz, -40 dBc} -body {
    lassign [clock_wave sine [list fm 250e6 $fm40]] times values
    within [measure::spur_dbc $times $values 4e9 250e6 8] -40.0 0.2
} -result ok

test spur_dbc-1.2 {FM at 250 MHz on a clock with sharp edges} -body {
    lassign [clock_wave square [list fm 250e6 $fm40]] times values
    within [measure::spur_dbc $times $values 4e9 250e6 8] -40.0 0.2
} -result ok

test spur_dbc-1.3 {FM at 62.5 MHz, -46 dBc} -body {
    lassign [clock_wave sine [list fm 62.5e6 $fm46]] times values
    within [measure::spur_dbc $times $values 4e9 250e6 8] -46.0 0.2
} -result ok

test spur_dbc-1.4 {AM at 125 MHz, -40 dBc} -body {
    lassign [clock_wave sine {am 125e6 0.02}] times values
    within [measure::spur_dbc $times $values 4e9 250e6 8] -40.0 0.2
} -result ok

test spur_dbc-1.5 {larger spur on the FM line} -body {
    lassign [clock_wave sine [list fm 250e6 $fm40 am 125e6 [expr {2 * 10 ** (-46 / 20.0)}]]] times values
    within [measure::spur_dbc $times $values 4e9 250e6 8] -40.0 0.2
} -result ok

test spur_dbc-1.6 {larger spur on the AM line} -body {
    lassign [clock_wave sine [list fm 250e6 $fm46 am 125e6 0.02]] times values
    within [measure::spur_dbc $times $values 4e9 250e6 8] -40.0 0.2
} -result ok

test spur_dbc-1.7 {single lines at the edges of the range, larger above} -body {
    lassign [clock_wave sine [list tone 3.9375e9 0.005 tone 4.5e9 0.0125]] times values
    within [measure::spur_dbc $times $values 4e9 250e6 8] [expr {20 * log10(0.0125)}] 0.2
} -result ok

test spur_dbc-1.8 {single lines at the edges of the range, larger below} -body {
    lassign [clock_wave sine [list tone 3.9375e9 0.0125 tone 4.5e9 0.005]] times values
    within [measure::spur_dbc $times $values 4e9 250e6 8] [expr {20 * log10(0.0125)}] 0.2
} -result ok

test spur_dbc-1.9 {line beyond two reference offsets is left out} -body {
    lassign [clock_wave sine [list tone 4.75e9 0.1 fm 250e6 $fm46]] times values
    within [measure::spur_dbc $times $values 4e9 250e6 8] -46.0 0.2
} -result ok

test spur_dbc-1.10 {clean carrier} -body {
    lassign [clock_wave sine {}] times values
    expr {[measure::spur_dbc $times $values 4e9 250e6 8] < -100}
} -result 1

test spur_dbc-1.11 {2.5 GHz carrier, N = 10} -body {
    lassign [clock_wave square [list fm 250e6 $fm40] 32 2.5e9] times values
    within [measure::spur_dbc $times $values 2.5e9 250e6 8] -40.0 0.2
} -result ok

test spur_dbc-1.12 {line between bins reads its full power} -body {
    lassign [clock_wave sine [list tone [expr {4.25e9 + 0.5 / 128e-9}] 0.01]] times values
    within [measure::spur_dbc $times $values 4e9 250e6 8] -40.0 0.05
} -result ok

test spur_dbc-1.13 {span 0.01 periods off whole} -body {
    lassign [clock_wave sine {} 32.01] times values
    set clean [measure::spur_dbc $times $values 4e9 250e6 8]
    lassign [clock_wave sine [list fm 250e6 $fm40] 32.01] times values
    list [expr {$clean < -100}] [within [measure::spur_dbc $times $values 4e9 250e6 8] -40.0 0.2]
} -result {1 ok}

test spur_dbc-1.14 {span of 32.5 reference periods} -body {
    lassign [clock_wave sine [list fm 250e6 $fm40] 32.5] times values
    within [measure::spur_dbc $times $values 4e9 250e6 8] -40.0 0.2
} -result ok

test spur_dbc-1.15 {FM at three eighths of the reference} -body {
    lassign [clock_wave sine [list fm 93.75e6 $fm46]] times values
    within [measure::spur_dbc $times $values 4e9 250e6 8] -46.0 0.2
} -result ok

test spur_dbc-2.1 {span just short of four bins a line} -body {
    lassign [clock_wave sine {} 31.98] times values
    measure::spur_dbc $times $values 4e9 250e6 8
} -returnCodes error -result {measure::spur_dbc: the span holds 31.980 FREF periods; lines FREF/8 apart need 32}

test spur_dbc-2.2 {too few reference periods} -body {
    lassign [clock_wave sine {} 16] times values
    measure::spur_dbc $times $values 4e9 250e6 8
} -returnCodes error -match glob -result {*holds 16.000 FREF periods; lines FREF/8 apart need 32}

test spur_dbc-2.3 {carrier not at F0} -body {
    lassign [clock_wave sine {}] times values
    measure::spur_dbc $times $values 3.9e9 250e6 8
} -returnCodes error -match glob -result {*no carrier within a bin of F0 (3.9e9)*}

test spur_dbc-2.4 {more times than values} -body {
    measure::spur_dbc {0 1 2} {0 1} 4e9 250e6
} -returnCodes error -result {measure::spur_dbc: TIMES has 3 entries and VALUES 2}

test spur_dbc-2.5 {more values than times} -body {
    measure::spur_dbc {0 1} {0 1 2} 4e9 250e6
} -returnCodes error -result {measure::spur_dbc: TIMES has 2 entries and VALUES 3}

test spur_dbc-2.6 {reference frequency not a number} -body {
    measure::spur_dbc {0 1} {0 1} 4e9 {}
} -returnCodes error -match glob -result {*FREF is not a finite number*}

test spur_dbc-2.7 {division not a number} -body {
    lassign [clock_wave sine {}] times values
    measure::spur_dbc $times $values 4e9 250e6 8x
} -returnCodes error -result {measure::spur_dbc: DIVISION must be a positive integer, not 8x}

test spur_dbc-2.8 {division zero} -body {
    lassign [clock_wave sine {}] times values
    measure::spur_dbc $times $values 4e9 250e6 0
} -returnCodes error -result {measure::spur_dbc: DIVISION must be a positive integer, not 0}

test spur_dbc-2.9 {lines down to FREF/32 by default need 128 periods} -body {
    lassign [clock_wave sine {}] times values
    measure::spur_dbc $times $values 4e9 250e6
} -returnCodes error -result {measure::spur_dbc: the span holds 32.000 FREF periods; lines FREF/32 apart need 128}

test spur_dbc-2.10 {empty waveform} -body {
    measure::spur_dbc {} {} 4e9 250e6
} -returnCodes error -result {measure::spur_dbc: TIMES is empty}

test spur_dbc-2.11 {garbled sample} -body {
    lassign [clock_wave sine {}] times values
    measure::spur_dbc $times [lreplace $values 100 100 0.3.5] 4e9 250e6 8
} -returnCodes error -match glob -result {*VALUES entry 100 is not a number*}

# 128 reference periods, lines down to FREF/32

test spur_dbc-3.1 {phase tone at FREF/8, -40 dBc} -body {
    lassign [clock_wave sine [list fm 31.25e6 $fm40] 128] times values
    within [measure::spur_dbc $times $values 4e9 250e6] -40.0 0.2
} -result ok

test spur_dbc-3.2 {phase tone at FREF/32, -40 dBc} -body {
    lassign [clock_wave sine [list fm 7.8125e6 $fm40] 128] times values
    within [measure::spur_dbc $times $values 4e9 250e6] -40.0 0.2
} -result ok

test spur_dbc-3.3 {larger tone at FREF/32 than at FREF/8} -body {
    lassign [clock_wave square [list fm 7.8125e6 $fm40 fm 31.25e6 $fm46] 128] times values
    within [measure::spur_dbc $times $values 4e9 250e6] -40.0 0.2
} -result ok

test spur_dbc-3.4 {clock 1 MHz off F0 with a -30 dBc tone at FREF/32} -body {
    lassign [clock_wave square [list fm 7.8125e6 [fm_index -30.0]] 128 4.001e9] times values
    within [measure::spur_dbc $times $values 4e9 250e6] -30.0 0.2
} -result ok

test spur_dbc-3.5 {clean clock 1 MHz off F0 leaks nothing onto the lines} -body {
    lassign [clock_wave sine {} 128 4.001e9] times values
    expr {[measure::spur_dbc $times $values 4e9 250e6] < -100}
} -result 1

# average

test average-1.1 {ramp with interpolated ends} -body {
    set times {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
    set values {}
    foreach time $times {
        lappend values [expr {3 + 2 * $time}]
    }
    within [measure::average $times $values 0.35 0.72] 4.07 1e-12
} -result ok

test average-1.5 {window ends inside a triangle} -body {
    within [measure::average {0 1 2} {0 2 0} 0.5 1.5] 1.5 1e-12
} -result ok

test average-1.2 {supply current steps} -body {
    set times {0 1 1 3 3 4}
    set values {0 0 -2e-3 -2e-3 0 0}
    list [within [measure::average $times $values 0 4] -1e-3 1e-15] \
        [within [measure::average $times $values 0.5 2] [expr {-2e-3 / 1.5}] 1e-15] \
        [within [measure::average $times $values 2.5 3.5] -1e-3 1e-15]
} -result {ok ok ok}

test average-1.3 {sine over whole periods} -body {
    within [measure::average $sine_times [sine $sine_times 1e9 0.5 0.3 0.2] 1e-9 4e-9] 0.2 1e-6
} -result ok

test average-1.4 {whole span} -body {
    within [measure::average {0 1 2} {1 3 1} 0 2] 2.0 1e-12
} -result ok

test average-2.1 {window starts before the data} -body {
    measure::average {0 1 2} {1 1 1} -0.5 1
} -returnCodes error -match glob -result {measure::average: window -0.5 to 1 lies outside the data*}

test average-2.2 {window ends after the data} -body {
    measure::average {0 1 2} {1 1 1} 1 2.5
} -returnCodes error -match glob -result {*window 1 to 2.5 lies outside the data*}

test average-2.3 {window reversed} -body {
    measure::average {0 1 2} {1 1 1} 1.5 0.5
} -returnCodes error -result {measure::average: FROM (1.5) must lie before TO (0.5)}

test average-2.4 {more values than times} -body {
    measure::average {0 1} {1 1 1} 0 1
} -returnCodes error -result {measure::average: TIMES has 2 entries and VALUES 3}

test average-2.5 {more times than values} -body {
    measure::average {0 1 2} {1 1} 0 1
} -returnCodes error -result {measure::average: TIMES has 3 entries and VALUES 2}

test average-2.6 {empty waveform} -body {
    measure::average {} {} 0 1
} -returnCodes error -result {measure::average: TIMES is empty}

# worst_abs

test worst_abs-1.1 {negative worst} -body {
    measure::worst_abs {1 -5 3}
} -result -5

test worst_abs-1.2 {positive worst} -body {
    measure::worst_abs {-1 5 -3}
} -result 5

test worst_abs-1.3 {worst first} -body {
    measure::worst_abs {-5e-12 4e-12}
} -result -5e-12

test worst_abs-1.4 {worst last} -body {
    measure::worst_abs {4e-12 -5e-12}
} -result -5e-12

test worst_abs-1.5 {one value} -body {
    measure::worst_abs {-2.5}
} -result -2.5

test worst_abs-2.1 {empty list} -body {
    measure::worst_abs {}
} -returnCodes error -result {measure::worst_abs: LIST is empty}

test worst_abs-2.2 {value not a number} -body {
    measure::worst_abs {1 -}
} -returnCodes error -match glob -result {*LIST entry 1 is not a number*}

# held_cycles

test held_cycles-1.1 {last excursion early in the run} -body {
    measure::held_cycles {8e-12 3e-12 -6e-12 2e-12 -1e-12 4e-12} 5e-12
} -result 3

test held_cycles-1.2 {same values reversed: last entry exceeds} -body {
    measure::held_cycles {4e-12 -1e-12 2e-12 -6e-12 3e-12 8e-12} 5e-12
} -result 0

test held_cycles-1.3 {larger excursion first} -body {
    measure::held_cycles {9e-12 6e-12 1e-12 2e-12} 5e-12
} -result 2

test held_cycles-1.4 {larger excursion last} -body {
    measure::held_cycles {6e-12 9e-12 1e-12 2e-12} 5e-12
} -result 2

test held_cycles-1.5 {negative excursion counts} -body {
    measure::held_cycles {1e-12 -5.5e-12 1e-12 -2e-12 3e-12} 5e-12
} -result 3

test held_cycles-1.6 {never beyond the limit: whole length} -body {
    measure::held_cycles {1e-12 -4e-12 4.9e-12 -2e-12} 5e-12
} -result 4

test held_cycles-1.7 {exactly at the limit is held} -body {
    measure::held_cycles {6e-12 5e-12 -5e-12} 5e-12
} -result 2

test held_cycles-1.8 {limit sets the count} -body {
    list [measure::held_cycles {12e-12 8e-12 3e-12 1e-12} 5e-12] [measure::held_cycles {12e-12 8e-12 3e-12 1e-12} 10e-12]
} -result {2 3}

test held_cycles-2.1 {empty list} -body {
    measure::held_cycles {} 5e-12
} -returnCodes error -result {measure::held_cycles: ERRORS is empty}

test held_cycles-2.2 {garbled entry} -body {
    measure::held_cycles {1e-12 2e-12x 3e-12} 5e-12
} -returnCodes error -match glob -result {*ERRORS entry 1 is not a number*}

test held_cycles-2.3 {NaN entry} -body {
    measure::held_cycles {1e-12 NaN 3e-12} 5e-12
} -returnCodes error -match glob -result {*ERRORS entry 1 is not finite*}

test held_cycles-2.4 {limit not a number} -body {
    measure::held_cycles {1e-12 2e-12} 5ps
} -returnCodes error -match glob -result {*LIMIT is not a finite number*}

test held_cycles-2.5 {limit zero} -body {
    measure::held_cycles {1e-12 2e-12} 0
} -returnCodes error -result {measure::held_cycles: LIMIT must be positive, not 0}

# values_at, value_at

test values_at-1.1 {ramp interpolated between samples} -body {
    lmap value [measure::values_at {0 1e-9 2e-9} {0 1 3} {0.5e-9 1.5e-9}] {format %.6g $value}
} -result {0.5 2}

test values_at-1.2 {end points exactly} -body {
    measure::values_at {0 1e-9 2e-9} {0 1 3} {0 2e-9}
} -result {0.0 3.0}

test value_at-1.1 {falling segment keeps its sign} -body {
    format %.6g [measure::value_at {0 1e-9} {0.7 0.0} 0.25e-9]
} -result 0.525

test values_at-2.1 {time before the data} -body {
    measure::values_at {0 1e-9} {0 1} {-1e-12}
} -returnCodes error -match glob -result {*reach outside the data*}

test values_at-2.2 {times out of order} -body {
    measure::values_at {0 1e-9 2e-9} {0 1 2} {1.5e-9 0.5e-9}
} -returnCodes error -match glob -result {*ATS is not non-decreasing*}

test values_at-2.3 {garbled value} -body {
    measure::values_at {0 1e-9} {0 x} {0.5e-9}
} -returnCodes error -match glob -result {*VALUES entry 1 is not a number*}

# window

test window-1.1 {ends interpolated, inner samples kept} -body {
    measure::window {0 1 2 3 4} {0 10 20 30 40} 0.5 2.5
} -result {{0.5 1 2 2.5} {5.0 10 20 25.0}}

test window-1.2 {span is exactly the request} -body {
    lassign [measure::window {0 1e-9 2e-9 3e-9} {0 1 0 1} 0.25e-9 2.75e-9] times values
    list [lindex $times 0] [lindex $times end]
} -result {0.25e-9 2.75e-9}

test window-2.1 {window past the data} -body {
    measure::window {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside the data*}

test window-2.2 {empty window} -body {
    measure::window {0 1 2} {0 1 2} 1.5 1.5
} -returnCodes error -match glob -result {*must lie before*}

# bisect

set probes 0

proc squared_above {limit value} {
    incr ::probes
    expr {$value * $value >= $limit}
}

proc below {limit value} {
    incr ::probes
    expr {$value < $limit}
}

test bisect-1.1 {square root of two to 1e-9} -body {
    set probes 0
    lassign [measure::bisect {squared_above 2.0} 0 2 1e-9] low high
    list [expr {$low < sqrt(2) && sqrt(2) <= $high}] [expr {$high - $low <= 1e-9}] [expr {$high - $low > 0.5e-9}] $probes
} -result {1 1 1 33}

test bisect-1.2 {predicate true below the boundary} -body {
    lassign [measure::bisect {below 0.3e-12} -10e-12 10e-12 0.01e-12] low high
    list [below 0.3e-12 $low] [below 0.3e-12 $high] [within [list $low $high] {0.3e-12 0.3e-12} 0.01e-12]
} -result {1 0 ok}

test bisect-1.3 {boundary near the low end} -body {
    within [measure::bisect {below -9.99} -10 10 0.001] {-9.99 -9.99} 0.001
} -result ok

test bisect-1.4 {boundary near the high end} -body {
    within [measure::bisect {below 9.99} -10 10 0.001] {9.99 9.99} 0.001
} -result ok

test bisect-1.5 {resolution as wide as the range} -body {
    set probes 0
    list [measure::bisect {below 0.5} 0 1 1] $probes
} -result {{0 1} 2}

test bisect-2.1 {no change between the ends} -body {
    measure::bisect {below 20} -10 10 0.01
} -returnCodes error -result {measure::bisect: PREDICATE is true at both LOW (-10) and HIGH (10)}

test bisect-2.2 {ends reversed} -body {
    measure::bisect {below 0} 10 -10 0.01
} -returnCodes error -result {measure::bisect: LOW (10) must lie below HIGH (-10)}

test bisect-2.3 {resolution zero} -body {
    measure::bisect {below 0} -10 10 0
} -returnCodes error -result {measure::bisect: RESOLUTION must be positive, not 0}

test bisect-2.4 {resolution finer than the number spacing} -body {
    measure::bisect {below 1.0} 0 2 1e-30
} -returnCodes error -match glob -result {measure::bisect: RESOLUTION (1e-30) is finer than the number spacing*}

test bisect-2.5 {end not a number} -body {
    measure::bisect {below 0} low 10 0.01
} -returnCodes error -match glob -result {*LOW is not a finite number*}

test bisect-2.6 {predicate gives no boolean} -body {
    measure::bisect {expr 0.5 +} 0 1 0.1
} -returnCodes error -match glob -result {measure::bisect: PREDICATE gave 0.5 at 0, not a boolean}

test bisect-2.7 {predicate fails} -body {
    measure::bisect {error "simulation aborted"} 0 1 0.1
} -returnCodes error -result {simulation aborted}

test bisect-2.8 {no predicate} -body {
    measure::bisect {} 0 1 0.1
} -returnCodes error -result {measure::bisect: PREDICATE is not a command}

# largest_tone_dbc

test largest_tone_dbc-1.1 {FM at 250 MHz, -40 dBc, the line above or below} -body {
    lassign [clock_wave sine [list fm 250e6 $fm40]] times values
    lassign [measure::largest_tone_dbc $times $values 4e9 250e6] dbc offset
    list [within $dbc -40.0 0.2] [within [expr {abs($offset)}] 250e6 1e3]
} -result {ok ok}

test largest_tone_dbc-1.2 {a tone off every multiple of the reference's subharmonics} -body {
    lassign [clock_wave sine [list tone [expr {4e9 + 101.5625e6}] 0.02 fm 250e6 $fm46]] times values
    lassign [measure::largest_tone_dbc $times $values 4e9 250e6] dbc offset
    list [within $dbc [expr {20 * log10(0.02)}] 0.2] [within $offset 101.5625e6 1e3]
} -result {ok ok}

test largest_tone_dbc-1.3 {larger below than above} -body {
    lassign [clock_wave sine [list tone 3.8e9 0.02 tone 4.2e9 0.01]] times values
    lassign [measure::largest_tone_dbc $times $values 4e9 250e6] dbc offset
    list [within $dbc [expr {20 * log10(0.02)}] 0.2] [within $offset -200e6 1e3]
} -result {ok ok}

test largest_tone_dbc-1.4 {larger above than below} -body {
    lassign [clock_wave sine [list tone 3.8e9 0.01 tone 4.2e9 0.02]] times values
    lassign [measure::largest_tone_dbc $times $values 4e9 250e6] dbc offset
    list [within $dbc [expr {20 * log10(0.02)}] 0.2] [within $offset 200e6 1e3]
} -result {ok ok}

test largest_tone_dbc-1.5 {line between bins reads its full power} -body {
    lassign [clock_wave sine [list tone [expr {4.1e9 + 0.5 / 128e-9}] 0.01]] times values
    within [lindex [measure::largest_tone_dbc $times $values 4e9 250e6] 0] -40.0 0.15
} -result ok

test largest_tone_dbc-1.6 {clean carrier} -body {
    lassign [clock_wave sine {}] times values
    expr {[lindex [measure::largest_tone_dbc $times $values 4e9 250e6] 0] < -100}
} -result 1

test largest_tone_dbc-2.1 {span shorter than eight reference periods} -body {
    lassign [clock_wave sine {} 6] times values
    measure::largest_tone_dbc $times $values 4e9 250e6
} -returnCodes error -match glob -result {*fewer than 8}

test largest_tone_dbc-2.2 {no carrier near F0} -body {
    lassign [clock_wave sine {}] times values
    measure::largest_tone_dbc $times $values 3e9 250e6
} -returnCodes error -match glob -result {*no carrier within a bin of F0*}

test largest_tone_dbc-2.3 {garbled waveform} -body {
    measure::largest_tone_dbc {0 1e-9 x} {0 1 0} 4e9 250e6
} -returnCodes error -match glob -result {measure::largest_tone_dbc: *}

# kick_fit

# Cycles {step late code} of a run in which each cycle's frequency offset is the kick (towards
# zero error), the fine code's part about the mean code 45.25 and a residual
proc planted_cycles {kick residual start {count 10}} {
    set kfine 2.8e6
    set error $start
    set cycles {}
    foreach code [lrange {45 46 45 45 45 46 45 45 45 46 45 45} 0 [expr {$count - 1}]] {
        set lagged [expr {$error > 0 ? 1 : 0}]
        set offset [expr {($lagged ? $kick : -$kick) + $kfine * ($code - 45.25) + $residual}]
        set step [expr {-$offset * 4e-9 / 4e9}]
        lappend cycles [list $step $lagged $code]
        set error [expr {$error + $step}]
    }
    return $cycles
}

test kick_fit-1.1 {planted kick and residual from a late and an early run} -body {
    set cycles [concat [planted_cycles 0.27e6 0.04e6 4e-12] [planted_cycles 0.27e6 0.04e6 -4e-12]]
    within [measure::kick_fit $cycles 2.8e6 45.25 4e9 4e-9] {0.27e6 0.04e6} 1.0
} -result ok

test kick_fit-1.2 {the runs in the other order} -body {
    set cycles [concat [planted_cycles 0.17e6 -0.03e6 -4e-12] [planted_cycles 0.17e6 -0.03e6 4e-12]]
    within [measure::kick_fit $cycles 2.8e6 45.25 4e9 4e-9] {0.17e6 -0.03e6} 1.0
} -result ok

test kick_fit-1.3 {a reversed kick reads negative} -body {
    set cycles [concat [planted_cycles -0.27e6 0.0 4e-12 4] [planted_cycles -0.27e6 0.0 -4e-12 4]]
    within [measure::kick_fit $cycles 2.8e6 45.25 4e9 4e-9] {-0.27e6 0.0} 1.0
} -result ok

test kick_fit-1.4 {one run whose error crosses zero} -body {
    within [measure::kick_fit [planted_cycles 0.3e6 0.05e6 1e-12 12] 2.8e6 45.25 4e9 4e-9] {0.3e6 0.05e6} 1.0
} -result ok

test kick_fit-1.5 {the code's part is taken about the given mean} -body {
    set cycles [concat [planted_cycles 0.27e6 0.0 4e-12] [planted_cycles 0.27e6 0.0 -4e-12]]
    within [measure::kick_fit $cycles 2.8e6 45.0 4e9 4e-9] [list 0.27e6 [expr {-0.25 * 2.8e6}]] 1.0
} -result ok

test kick_fit-2.1 {every decision late} -body {
    measure::kick_fit [planted_cycles 0.2e6 0.0 4e-12] 2.8e6 45.25 4e9 4e-9
} -returnCodes error -match glob -result {*can't be told apart}

test kick_fit-2.2 {a cycle without its code} -body {
    measure::kick_fit {{1e-13 1 45} {-1e-13 0}} 2.8e6 45.25 4e9 4e-9
} -returnCodes error -match glob -result {*is not {step late code}*}

test kick_fit-2.3 {decision not 0 or 1} -body {
    measure::kick_fit {{1e-13 1 45} {-1e-13 2 45}} 2.8e6 45.25 4e9 4e-9
} -returnCodes error -match glob -result {*decisions are 0 or 1*}

test kick_fit-2.4 {garbled step} -body {
    measure::kick_fit {{1e-13 1 45} {0.1ps 0 45}} 2.8e6 45.25 4e9 4e-9
} -returnCodes error -match glob -result {measure::kick_fit: *}

test kick_fit-2.5 {one cycle} -body {
    measure::kick_fit {{1e-13 1 45}} 2.8e6 45.25 4e9 4e-9
} -returnCodes error -result {measure::kick_fit: 1 cycles; the fit needs two or more}

test kick_fit-2.6 {period zero} -body {
    measure::kick_fit [concat [planted_cycles 0.2e6 0.0 4e-12] [planted_cycles 0.2e6 0.0 -4e-12]] 2.8e6 45.25 4e9 0
} -returnCodes error -match glob -result {*must be positive*}

# Exit status for tests/all.tcl
set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
