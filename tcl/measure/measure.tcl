# Waveform measurements for the benches
package require Tcl 8.6
package require math::fourier
package provide schooner::measure 1.0

namespace eval ::measure {
    variable largest 1.7976931348623157e308
    variable pi 3.14159265358979323846
    variable number_pattern {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

# Input checks

proc ::measure::fail {caller message} {
    return -code error -errorcode [list MEASURE [string toupper $caller]] "measure::$caller: $message"
}

proc ::measure::show {text} {
    if {[string length $text] > 40} {
        return "[string range $text 0 39]..."
    }
    return $text
}

proc ::measure::number {caller name value} {
    variable largest
    if {![string is double -strict $value] || [catch {expr {abs($value) <= $largest}} finite] || !$finite} {
        fail $caller "$name is not a finite number ([show $value])"
    }
    return $value
}

proc ::measure::numbers {caller name list minimum} {
    variable largest
    if {[catch {llength $list} count]} {
        fail $caller "$name is not a list"
    }
    if {$count == 0} {
        fail $caller "$name is empty"
    }
    if {$count < $minimum} {
        fail $caller "$name has $count entries; at least $minimum are needed"
    }
    set index 0
    foreach value $list {
        if {![string is double -strict $value]} {
            fail $caller "$name entry $index is not a number ([show $value])"
        }
        incr index
    }

    # string is double accepts NaN and Inf
    if {[catch {tcl::mathfunc::max {*}$list} top] || [catch {tcl::mathfunc::min {*}$list} bottom]
        || $top > $largest || $bottom < -$largest} {
        set index 0
        foreach value $list {
            if {[catch {expr {abs($value) <= $largest}} finite] || !$finite} {
                fail $caller "$name entry $index is not finite ($value)"
            }
            incr index
        }
    }
    return $count
}

proc ::measure::ascending {caller name list strict} {
    set previous [lindex $list 0]
    set index 0
    foreach value [lrange $list 1 end] {
        incr index
        if {$value < $previous || ($strict && $value == $previous)} {
            set order [expr {$strict ? "increasing" : "non-decreasing"}]
            fail $caller "$name is not $order at entry $index ($previous then $value)"
        }
        set previous $value
    }
}

proc ::measure::edges {caller name list minimum} {
    set count [numbers $caller $name $list $minimum]
    ascending $caller $name $list 1
    return $count
}

proc ::measure::waveform {caller times values} {
    set count [numbers $caller TIMES $times 2]
    set value_count [numbers $caller VALUES $values 2]
    if {$count != $value_count} {
        fail $caller "TIMES has $count entries and VALUES $value_count"
    }
    ascending $caller TIMES $times 0
    if {[lindex $times end] <= [lindex $times 0]} {
        fail $caller "TIMES spans no time"
    }
    return $count
}

# ngspice wrdata files

proc ::measure::read_wrdata {path names} {
    variable number_pattern
    if {[catch {llength $names} name_count] || $name_count == 0} {
        fail read_wrdata "NAMES is empty"
    }
    if {[llength [lsort -unique $names]] != $name_count} {
        fail read_wrdata "NAMES holds a name twice ($names)"
    }
    if {![file isfile $path]} {
        fail read_wrdata "$path does not exist"
    }
    if {[catch {open $path r} handle]} {
        fail read_wrdata "cannot open $path: $handle"
    }
    set text [read $handle]
    close $handle

    # rows
    set row_pattern "^\\s*(?:$number_pattern\\s+)*$number_pattern\\s*\$"
    set rows {}
    set columns 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp $row_pattern $line]} {
            # wr_vecnames puts the vector names on the first line
            if {[llength $rows] == 0 && $columns == 0 && [regexp {^\s*time\s} $line]
                && ![regexp "(^|\\s)${number_pattern}(\\s|\$)" $line]} {
                set columns [llength [regexp -all -inline {\S+} $line]]
                continue
            }
            fail read_wrdata "$path line $line_number is not a row of numbers ([show [string trim $line]])"
        }
        set count [llength $line]
        if {$columns == 0} {
            set columns $count
        } elseif {$count != $columns} {
            fail read_wrdata "$path line $line_number has $count columns, not $columns"
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        fail read_wrdata "$path holds no data"
    }
    if {[llength $rows] < 2} {
        fail read_wrdata "$path holds only [llength $rows] row"
    }

    # layout: time value pairs, or one time column with wr_singlescale
    if {$columns == 2 * $name_count} {
        set single 0
    } elseif {$columns == $name_count + 1} {
        set single 1
    } else {
        fail read_wrdata "$path has $columns columns, which fits neither [expr {2 * $name_count}] (time value pairs) nor [expr {$name_count + 1}] (one time column) for $name_count names"
    }

    # The two layouts differ by column count only, so a pairs file read with one name too many
    # would pass as single scale. Repeated time columns give it away.
    if {$single && $name_count > 1 && $columns % 2 == 0} {
        set repeated 1
        foreach row $rows {
            set time [lindex $row 0]
            for {set column 2} {$column < $columns} {incr column 2} {
                if {[lindex $row $column] != $time} {
                    set repeated 0
                    break
                }
            }
            if {!$repeated} {
                break
            }
        }
        if {$repeated} {
            fail read_wrdata "$path holds time value pairs for [expr {$columns / 2}] vectors, not $name_count"
        }
    }

    # columns
    set result [dict create]
    set index 0
    foreach name $names {
        set times {}
        set values {}
        if {$single} {
            set time_column 0
            set value_column [expr {$index + 1}]
        } else {
            set time_column [expr {2 * $index}]
            set value_column [expr {2 * $index + 1}]
        }
        foreach row $rows {
            lappend times [lindex $row $time_column]
            lappend values [lindex $row $value_column]
        }
        if {!$single && $index > 0 && $times ne [lindex [dict get $result [lindex $names 0]] 0]} {
            fail read_wrdata "$path: time columns 1 and [expr {$time_column + 1}] differ"
        }
        ascending read_wrdata "$path time column [expr {$time_column + 1}]" $times 0
        dict set result $name [list $times $values]
        incr index
    }
    return $result
}

# Edges

proc ::measure::crossings {times values level edge} {
    waveform crossings $times $values
    number crossings LEVEL $level
    if {$edge ni {rise fall both}} {
        fail crossings "EDGE must be rise, fall or both, not [show $edge]"
    }
    set want_rise [expr {$edge ne "fall"}]
    set want_fall [expr {$edge ne "rise"}]

    # a sample exactly at LEVEL counts as above
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    set above [expr {$previous_value >= $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set now_above [expr {$value >= $level}]
        if {$now_above != $above} {
            if {($now_above && $want_rise) || (!$now_above && $want_fall)} {
                lappend result [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            }
            set above $now_above
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# Least-squares line through edge time against index: {intercept slope} with the
# intercept at the first edge. Times are taken relative to the first edge to keep precision.
proc ::measure::fit_line {edges} {
    set count [llength $edges]
    set first [lindex $edges 0]
    set middle [expr {($count - 1) / 2.0}]
    set sum 0.0
    foreach time $edges {
        set sum [expr {$sum + ($time - $first)}]
    }
    set mean [expr {$sum / $count}]
    set covariance 0.0
    set index 0
    foreach time $edges {
        set covariance [expr {$covariance + ($index - $middle) * ($time - $first - $mean)}]
        incr index
    }
    set slope [expr {$covariance / ($count * ($count * $count - 1) / 12.0)}]
    return [list [expr {$mean - $slope * $middle}] $slope]
}

proc ::measure::period {edges} {
    edges period EDGES $edges 2
    return [lindex [fit_line $edges] 1]
}

proc ::measure::frequency {edges} {
    edges frequency EDGES $edges 2
    return [expr {1.0 / [lindex [fit_line $edges] 1]}]
}

# Error of each edge against an ideal clock of PERIOD, with only the mean removed, so a
# frequency error or a slow wander shows. An interval off PERIOD by half a period means a
# missing or extra edge, or the wrong PERIOD, and fails.
proc ::measure::tie {edges period} {
    set count [edges tie EDGES $edges 2]
    number tie PERIOD $period
    if {$period <= 0} {
        fail tie "PERIOD must be positive, not $period"
    }
    set previous [lindex $edges 0]
    set index 0
    foreach time [lrange $edges 1 end] {
        set interval [expr {$time - $previous}]
        if {abs($interval - $period) > 0.5 * $period} {
            fail tie "edges $index and [expr {$index + 1}] lie [format %.6g $interval] apart, more than half a PERIOD ($period) off it"
        }
        set previous $time
        incr index
    }

    set first [lindex $edges 0]
    set errors {}
    set sum 0.0
    set index 0
    foreach time $edges {
        set error [expr {($time - $first) - $index * $period}]
        lappend errors $error
        set sum [expr {$sum + $error}]
        incr index
    }
    set mean [expr {$sum / $count}]
    return [lmap error $errors {expr {$error - $mean}}]
}

proc ::measure::peak_to_peak {list} {
    numbers peak_to_peak LIST $list 2
    return [expr {[tcl::mathfunc::max {*}$list] - [tcl::mathfunc::min {*}$list]}]
}

proc ::measure::worst_abs {list} {
    numbers worst_abs LIST $list 1
    set worst [lindex $list 0]
    foreach value $list {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Entries after the last one whose magnitude exceeds LIMIT
proc ::measure::held_cycles {errors limit} {
    numbers held_cycles ERRORS $errors 1
    number held_cycles LIMIT $limit
    if {$limit <= 0} {
        fail held_cycles "LIMIT must be positive, not $limit"
    }
    set held 0
    foreach error $errors {
        if {abs($error) > $limit} {
            set held 0
        } else {
            incr held
        }
    }
    return $held
}

proc ::measure::phase_errors {ref fb} {
    edges phase_errors REF $ref 2
    set fb_count [edges phase_errors FB $fb 1]
    set half [expr {[lindex [fit_line $ref] 1] / 2.0}]

    set result {}
    set index 0
    foreach edge $ref {
        while {$index + 1 < $fb_count && [lindex $fb [expr {$index + 1}]] <= $edge} {
            incr index
        }
        set error [expr {[lindex $fb $index] - $edge}]
        if {$index + 1 < $fb_count} {
            set later [expr {[lindex $fb [expr {$index + 1}]] - $edge}]
            if {abs($later) < abs($error)} {
                set error $later
            }
        }
        if {abs($error) > $half} {
            fail phase_errors "REF edge at [format %.6g $edge] has no FB edge within half a REF period ([format %.6g [expr {2 * $half}]])"
        }
        lappend result $error
    }
    return $result
}

proc ::measure::duty_errors {rises falls} {
    set rise_count [edges duty_errors RISES $rises 2]
    set fall_count [edges duty_errors FALLS $falls 1]

    set result {}
    set index 0
    for {set cycle 0} {$cycle + 1 < $rise_count} {incr cycle} {
        set start [lindex $rises $cycle]
        set end [lindex $rises [expr {$cycle + 1}]]
        while {$index < $fall_count && [lindex $falls $index] <= $start} {
            incr index
        }
        if {$index >= $fall_count || [lindex $falls $index] >= $end} {
            fail duty_errors "no fall between the rises at [format %.6g $start] and [format %.6g $end]"
        }
        set fall [lindex $falls $index]
        if {$index + 1 < $fall_count && [lindex $falls [expr {$index + 1}]] < $end} {
            fail duty_errors "two falls between the rises at [format %.6g $start] and [format %.6g $end]"
        }
        lappend result [expr {100.0 * ($fall - $start) / ($end - $start) - 50.0}]
    }
    return $result
}

proc ::measure::spacing_errors {rises0 rises90 period} {
    edges spacing_errors RISES0 $rises0 1
    set count90 [edges spacing_errors RISES90 $rises90 1]
    number spacing_errors PERIOD $period
    if {$period <= 0} {
        fail spacing_errors "PERIOD must be positive, not $period"
    }

    # RISES0 edges after the last RISES90 edge are left out
    set result {}
    set index 0
    foreach edge $rises0 {
        while {$index < $count90 && [lindex $rises90 $index] < $edge} {
            incr index
        }
        if {$index >= $count90} {
            break
        }
        set spacing [expr {[lindex $rises90 $index] - $edge}]
        if {$spacing >= $period} {
            fail spacing_errors "no RISES90 edge within PERIOD after the RISES0 edge at [format %.6g $edge]"
        }
        lappend result [expr {$spacing - $period / 4.0}]
    }
    if {[llength $result] == 0} {
        fail spacing_errors "no RISES90 edge follows any RISES0 edge"
    }
    return $result
}

# Spectrum

# Mean of the piecewise-linear waveform over each of COUNT bins of width STEP from START,
# which is the first sample. Averaging rather than point sampling keeps the clock's harmonics
# from folding onto the carrier and its spurs.
proc ::measure::resample {times values start step count} {
    set last [expr {[llength $times] - 2}]
    set end [lindex $times end]
    set segment 0
    set time [lindex $times 0]
    set value [lindex $values 0]
    set next_time [lindex $times 1]
    set next_value [lindex $values 1]
    set total 0.0
    set previous 0.0
    set result {}
    for {set bin 1} {$bin <= $count} {incr bin} {
        set edge [expr {min($start + $bin * $step, $end)}]
        while {$segment < $last && $next_time <= $edge} {
            set total [expr {$total + 0.5 * ($next_time - $time) * ($value + $next_value)}]
            incr segment
            set time $next_time
            set value $next_value
            set next_time [lindex $times [expr {$segment + 1}]]
            set next_value [lindex $values [expr {$segment + 1}]]
        }
        set offset [expr {$edge - $time}]
        if {$next_time > $time} {
            set edge_value [expr {$value + ($next_value - $value) * $offset / ($next_time - $time)}]
        } else {
            set edge_value $value
        }
        set integral [expr {$total + 0.5 * $offset * ($value + $edge_value)}]
        lappend result [expr {($integral - $previous) / $step}]
        set previous $integral
    }
    return $result
}

# Power in bins 0 to TOP of the Hann-windowed waveform over LENGTH from START, sampled at
# SAMPLES points or the next power of two
proc ::measure::spectrum {times values start length samples top} {
    variable pi
    set count 1024
    while {$count < $samples} {
        set count [expr {2 * $count}]
    }
    set resampled [resample $times $values $start [expr {double($length) / $count}] $count]

    set mean [expr {[::tcl::mathop::+ {*}$resampled] / $count}]
    set windowed {}
    set index 0
    foreach sample $resampled {
        lappend windowed [expr {($sample - $mean) * 0.5 * (1.0 - cos(2.0 * $pi * $index / $count))}]
        incr index
    }

    set power {}
    foreach bin [lrange [math::fourier::dft $windowed] 0 $top] {
        lassign $bin real imaginary
        lappend power [expr {$real * $real + $imaginary * $imaginary}]
    }
    return $power
}

# Fraction of a bin by which a single Hann-windowed line lies above PEAK, from the ratio of
# the larger neighbour to the peak
proc ::measure::hann_offset {power peak} {
    set middle [expr {sqrt([lindex $power $peak])}]
    set left [expr {sqrt([lindex $power [expr {$peak - 1}]])}]
    set right [expr {sqrt([lindex $power [expr {$peak + 1}]])}]
    if {$middle <= 0} {
        return 0.0
    }
    if {$right >= $left} {
        set ratio [expr {$right / $middle}]
        return [expr {(2.0 * $ratio - 1.0) / ($ratio + 1.0)}]
    }
    set ratio [expr {$left / $middle}]
    return [expr {-(2.0 * $ratio - 1.0) / ($ratio + 1.0)}]
}

# Power spectrum of a clock with its carrier on a bin: the waveform is cut to a whole number of
# carrier periods and Hann-windowed, so the carrier leaks nothing two bins away. F0 need only lie
# within a bin of the carrier; the carrier's own frequency is taken from its lobe, and the cut is
# made again when it lies off the bin. Bins reach 2 FREF above the carrier. Returns power, the
# carrier's bin and the cut's length. CALLER names the measurement in errors.
proc ::measure::carrier_spectrum {caller times values f0 fref reach} {
    set start [lindex $times 0]
    set span [expr {[lindex $times end] - $start}]
    set carrier $f0
    for {set pass 0} {1} {incr pass} {
        set cycles [expr {int($carrier * $span)}]
        set length [expr {$cycles / $carrier}]
        set top [expr {int(($carrier + 2 * $fref) * $length) + 3}]
        set power [spectrum $times $values $start $length [expr {64 * $cycles}] $top]
        set peak $cycles
        for {set bin [expr {$cycles - $reach}]} {$bin <= $cycles + $reach} {incr bin} {
            if {[lindex $power $bin] > [lindex $power $peak]} {
                set peak $bin
            }
        }
        if {abs($peak - $cycles) > 1 || [lindex $power $peak] <= 0} {
            fail $caller "no carrier within a bin of F0 ($f0); the strongest line near it is at [format %.6g [expr {$peak / $length}]]"
        }
        set found [expr {$peak + [hann_offset $power $peak]}]
        if {abs($found - $cycles) <= 0.01} {
            break
        }
        if {$pass > 0} {
            fail $caller "the carrier still lies [format %.3f [expr {$found - $cycles}]] bins off its bin after a second cut; it does not hold one frequency"
        }
        set carrier [expr {$found / $length}]
    }
    return [dict create power $power bin $cycles length $length]
}

proc ::measure::spur_inputs {caller times values f0 fref} {
    waveform $caller $times $values
    number $caller F0 $f0
    number $caller FREF $fref
    if {$f0 <= 0 || $fref <= 0} {
        fail $caller "F0 and FREF must be positive ($f0, $fref)"
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$f0 - 2 * $fref < 4 / $span} {
        fail $caller "F0 ($f0) lies too close to zero for spurs at 2 FREF ($fref)"
    }
    return [expr {$span * $fref}]
}

# Largest line at a multiple of FREF/DIVISION up to 2 FREF either side of the carrier, in dBc.
# Each line is read as the power summed over its main lobe (two bins either side), which holds
# for a line between bins, so the span need not hold whole FREF periods.
proc ::measure::spur_dbc {times values f0 fref {division 32}} {
    set periods [spur_inputs spur_dbc $times $values $f0 $fref]
    if {![string is integer -strict $division] || $division < 1} {
        fail spur_dbc "DIVISION must be a positive integer, not [show $division]"
    }
    # Lobes reach two bins either side, so lines FREF/DIVISION apart need four bins.
    set needed [expr {4 * $division}]
    if {$periods < $needed - 0.01} {
        fail spur_dbc "the span holds [format %.3f $periods] FREF periods; lines FREF/$division apart need $needed"
    }
    set reach [expr {max(1, int($periods / $division / 2))}]
    set spectrum [carrier_spectrum spur_dbc $times $values $f0 $fref $reach]
    dict with spectrum {}
    set carrier_power [lobe $power $bin]
    set carrier [expr {$bin / $length}]

    set worst 0.0
    for {set step 1} {$step <= 2 * $division} {incr step} {
        foreach sign {-1 1} {
            set frequency [expr {$carrier + $sign * $step * $fref / $division}]
            set spur [lobe $power [expr {int(round($frequency * $length))}]]
            if {$spur > $worst} {
                set worst $spur
            }
        }
    }

    # a clean tone reads -300 dBc rather than failing on log of zero
    return [expr {10.0 * log10(max($worst / $carrier_power, 1e-30))}]
}

# Largest line anywhere from three bins to 2 FREF either side of the carrier, in dBc, and its
# offset from the carrier in Hz, placed between bins from its neighbours. Each local peak is read as the power of its bin and both
# neighbours, which holds a line's whole Hann lobe to 0.1 dB wherever it falls between bins
# and reaches no carrier power from three bins out. The span must hold 8 FREF periods.
proc ::measure::largest_tone_dbc {times values f0 fref} {
    set periods [spur_inputs largest_tone_dbc $times $values $f0 $fref]
    if {$periods < 7.99} {
        fail largest_tone_dbc "the span holds [format %.3f $periods] FREF periods, fewer than 8"
    }
    set spectrum [carrier_spectrum largest_tone_dbc $times $values $f0 $fref [expr {max(1, int($periods / 16))}]]
    dict with spectrum {}
    set carrier_power [lobe $power $bin]
    set reach [expr {int(2 * $fref * $length)}]
    set worst 0.0
    set offset 0.0
    foreach sign {-1 1} {
        for {set distance 3} {$distance <= $reach} {incr distance} {
            set index [expr {$bin + $sign * $distance}]
            set middle [lindex $power $index]
            if {$middle < [lindex $power [expr {$index - 1}]] || $middle < [lindex $power [expr {$index + 1}]]} {
                continue
            }
            set line [::tcl::mathop::+ {*}[lrange $power [expr {$index - 1}] [expr {$index + 1}]]]
            if {$line > $worst} {
                set worst $line
                set offset [expr {($index + [hann_offset $power $index] - $bin) / $length}]
            }
        }
    }
    return [list [expr {10.0 * log10(max($worst / $carrier_power, 1e-30))}] $offset]
}

proc ::measure::lobe {power center} {
    return [::tcl::mathop::+ {*}[lrange $power [expr {$center - 2}] [expr {$center + 2}]]]
}

# Boundary of PREDICATE, a command prefix called with one value that gives a boolean, between
# LOW and HIGH where it differs. Returns the last value with LOW's outcome and the first with
# HIGH's, no more than RESOLUTION apart.
proc ::measure::bisect {predicate low high resolution} {
    number bisect LOW $low
    number bisect HIGH $high
    number bisect RESOLUTION $resolution
    if {[catch {llength $predicate} words] || $words == 0} {
        fail bisect "PREDICATE is not a command"
    }
    if {$low >= $high} {
        fail bisect "LOW ($low) must lie below HIGH ($high)"
    }
    if {$resolution <= 0} {
        fail bisect "RESOLUTION must be positive, not $resolution"
    }

    set at_low [truth $predicate $low]
    set at_high [truth $predicate $high]
    if {$at_low == $at_high} {
        fail bisect "PREDICATE is [expr {$at_low ? "true" : "false"}] at both LOW ($low) and HIGH ($high)"
    }
    while {$high - $low > $resolution} {
        set middle [expr {($low + $high) / 2.0}]
        if {$middle <= $low || $middle >= $high} {
            fail bisect "RESOLUTION ($resolution) is finer than the number spacing near $middle"
        }
        if {[truth $predicate $middle] == $at_low} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list $low $high]
}

proc ::measure::truth {predicate value} {
    set result [uplevel #0 [linsert $predicate end $value]]
    if {![string is boolean -strict $result]} {
        fail bisect "PREDICATE gave [show $result] at $value, not a boolean"
    }
    return [expr {$result ? 1 : 0}]
}

# Averages

proc ::measure::average {times values from to} {
    set count [waveform average $times $values]
    number average FROM $from
    number average TO $to
    if {$from >= $to} {
        fail average "FROM ($from) must lie before TO ($to)"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        fail average "window $from to $to lies outside the data ([lindex $times 0] to [lindex $times end])"
    }

    # first segment holding FROM
    set index [lsearch -sorted -real -bisect $times $from]
    if {$index >= $count - 1} {
        set index [expr {$count - 2}]
    }
    set total 0.0
    while {$index < $count - 1} {
        set left [lindex $times $index]
        set right [lindex $times [expr {$index + 1}]]
        if {$left >= $to} {
            break
        }
        if {$right > $left} {
            set left_value [lindex $values $index]
            set slope [expr {([lindex $values [expr {$index + 1}]] - $left_value) / ($right - $left)}]
            set low [expr {max($left, $from)}]
            set high [expr {min($right, $to)}]
            if {$high > $low} {
                set low_value [expr {$left_value + $slope * ($low - $left)}]
                set high_value [expr {$left_value + $slope * ($high - $left)}]
                set total [expr {$total + 0.5 * ($high - $low) * ($low_value + $high_value)}]
            }
        }
        incr index
    }
    return [expr {$total / ($to - $from)}]
}

# Windows and samples

proc ::measure::value_at {times values at} {
    return [lindex [values_at $times $values [list $at]] 0]
}

# Interpolated values at each of the ascending times ATS
proc ::measure::values_at {times values ats} {
    set count [waveform values_at $times $values]
    numbers values_at ATS $ats 1
    ascending values_at ATS $ats 0
    if {[lindex $ats 0] < [lindex $times 0] || [lindex $ats end] > [lindex $times end]} {
        fail values_at "times [lindex $ats 0] to [lindex $ats end] reach outside the data ([lindex $times 0] to [lindex $times end])"
    }
    set result {}
    set index 0
    foreach at $ats {
        while {$index < $count - 2 && [lindex $times [expr {$index + 1}]] < $at} {
            incr index
        }
        set left [lindex $times $index]
        set right [lindex $times [expr {$index + 1}]]
        set left_value [lindex $values $index]
        if {$right <= $left} {
            lappend result $left_value
        } else {
            lappend result [expr {$left_value + ([lindex $values [expr {$index + 1}]] - $left_value) * ($at - $left) / ($right - $left)}]
        }
    }
    return $result
}

# The samples inside [FROM, TO], with end points interpolated at exactly FROM and TO
proc ::measure::window {times values from to} {
    waveform window $times $values
    number window FROM $from
    number window TO $to
    if {$from >= $to} {
        fail window "FROM ($from) must lie before TO ($to)"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        fail window "window $from to $to lies outside the data ([lindex $times 0] to [lindex $times end])"
    }
    lassign [values_at $times $values [list $from $to]] from_value to_value
    set kept_times [list $from]
    set kept_values [list $from_value]
    set index [lsearch -sorted -real -bisect $times $from]
    incr index
    while {$index < [llength $times] && [lindex $times $index] < $to} {
        if {[lindex $times $index] > $from} {
            lappend kept_times [lindex $times $index]
            lappend kept_values [lindex $values $index]
        }
        incr index
    }
    lappend kept_times $to
    lappend kept_values $to_value
    return [list $kept_times $kept_values]
}

# Kick step and frequency residual from cycles of runs that the kick corrects, each {step late
# code}: the change of the phase error (fbclk after the reference, in seconds) over the cycle,
# 1 where the feedback lagged and 0 where it led, and the fine code that ran. Each step gives
# the cycle's frequency offset, from which the fine code's part about the preset MEAN code
# (KFINE a code) is taken out; what stays is fitted as the kick, towards zero error, plus a
# residual of one sign. F0 is the output frequency and PERIOD the reference period. Returns
# {kick residual} in Hz. The cycles must hold decisions of both signs.
proc ::measure::kick_fit {cycles kfine mean f0 period} {
    foreach name {KFINE MEAN F0 PERIOD} value [list $kfine $mean $f0 $period] {
        number kick_fit $name $value
    }
    if {$f0 <= 0 || $period <= 0} {
        fail kick_fit "F0 and PERIOD must be positive ($f0, $period)"
    }
    set signs {}
    set offsets {}
    foreach cycle $cycles {
        if {[llength $cycle] != 3} {
            fail kick_fit "a cycle is not {step late code}: [show $cycle]"
        }
        lassign $cycle step lagged code
        number kick_fit STEP $step
        number kick_fit CODE $code
        if {$lagged ne "0" && $lagged ne "1"} {
            fail kick_fit "LATE holds [show $lagged]; decisions are 0 or 1"
        }
        lappend signs [expr {$lagged ? 1.0 : -1.0}]
        lappend offsets [expr {-$step * $f0 / $period - $kfine * ($code - $mean)}]
    }
    set count [llength $signs]
    if {$count < 2} {
        fail kick_fit "$count cycles; the fit needs two or more"
    }
    set mean_sign [expr {[::tcl::mathop::+ {*}$signs] / $count}]
    set mean_offset [expr {[::tcl::mathop::+ {*}$offsets] / $count}]
    set spread 0.0
    set product 0.0
    foreach sign $signs offset $offsets {
        set spread [expr {$spread + ($sign - $mean_sign) ** 2}]
        set product [expr {$product + ($sign - $mean_sign) * ($offset - $mean_offset)}]
    }
    if {$spread == 0.0} {
        fail kick_fit "every decision has one sign, so the kick and the residual can't be told apart"
    }
    set kick [expr {$product / $spread}]
    return [list $kick [expr {$mean_offset - $kick * $mean_sign}]]
}
