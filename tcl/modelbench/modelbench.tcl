# The model bench: the fitted oscillator, its transistor fit and the cold starts through the driver
package provide schooner::modelbench 1.0
package require schooner::bench
package require schooner::measure
package require schooner::blocks
package require schooner::loopmodel
package require schooner::settle

namespace eval ::modelbench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable fref 250e6

    # cold starts: reference edges, bridges and the detector as the loop model has them; por
    # falls at por_release and each run lasts run_time after it, beyond the specification's
    # 25 us and the lock check's 32 cycles after a lock at that limit. The phase error comes
    # from the integrated phase, so 40 ps steps hold it within 0.05 ps at each reference edge.
    variable edge 50e-12
    variable bridge_delay 1e-12
    variable bridge_edge 10e-12
    variable detector_delay 40e-12
    variable por_release 20.5e-9
    variable run_time 30e-6
    variable max_step 40e-12
    # cold starts run side by side, one ngspice process each
    variable parallel 4

    # DC sweep of the DACs' output against a held vring
    variable vring_low 0.2
    variable vring_high 0.6
    variable vring_step 0.01
    variable band_codes {0 1 2 4 8 16 31 21}
    variable fine_codes {0 1 2 4 8 16 32 48 15 31 47 63 42}

    # Ring runs: the release, the first setting's settle (the ring's start), the later settles
    # and the windows, longer at band 0, the slowest. A band step leaves the DACs settling with a
    # time constant of about 0.4 ns, so each later setting settles for 2.5 ns, within 0.1 LSB of
    # its DC current.
    variable release 0.5e-9
    variable first_settle 1.3e-9
    variable settle 2.5e-9
    variable window_length 1.2e-9
    variable low_window_length 1.8e-9

    # the fine code and the bands of each range code's run
    variable ring_plan {
        0 0 {0 16 31}
        1 32 {0 10 20 31}
        2 16 {0 16 31}
        3 63 {0 16 31}
    }

    # the detector's probes, one reference period each
    variable detector_period 4e-9
}

# The nets high and low that give CODE's bits, most significant first
proc ::modelbench::code_nets {code width} {
    set nets {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend nets [expr {($code >> $bit) & 1 ? "high" : "low"}]
    }
    return $nets
}

# DC currents of band_dac, fine_dac and kick into a held vring at each range code, over a sweep
# of vring. Each range code has a deck of the bias and one instance of each DAC and the kick, whose
# codes a control loop alters between sweeps. At ff neither solver found the operating point of
# these decks by gmin or source stepping, whatever the instances; 1000 direct Newton iterations
# of the sparse solver found it at every range code. Shunts to ground on every node, which also
# found it, moved the bias enough to shift band 31 by 2 LSB. Returns {vrings} and a dict of current
# lists keyed by {range band CODE}, {range fine CODE} and {range kick TRIM}, the kick steered into vring.
proc ::modelbench::dac_currents {name} {
    variable vring_low
    variable vring_high
    variable vring_step
    variable band_codes
    variable fine_codes
    set vdd [bench::param vdd]
    set count [expr {max([llength $band_codes], [llength $fine_codes])}]
    set runs {}
    foreach range {0 1 2 3} {
        set lines [list ".option gmin=1e-10 itl1=1000 itl2=500" "vsupply vdd 0 {vdd}" "vhigh high 0 {vdd}" \
            "vlow low 0 0" "vring vring 0 $vring_low" [bench::kit_cells {INVx2_ASAP7_75t_R}]]
        lappend lines "xbias [code_nets $range 2] pbias nbias vdd 0 bias"
        set bits {band4 band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0 trim1 trim0}
        foreach bit $bits {
            lappend lines "v$bit $bit 0 0"
        }
        lappend lines "xband band4 band3 band2 band1 band0 pbias band_out vdd 0 band_dac" "vmeter_band band_out vring 0"
        lappend lines "xfine fine5 fine4 fine3 fine2 fine1 fine0 pbias fine_out vdd 0 fine_dac" "vmeter_fine fine_out vring 0"
        lappend lines "xkick low trim1 trim0 pbias nbias kick_out vdd 0 kick" "vmeter_kick kick_out vring 0"
        foreach net {pbias nbias} {
            lappend lines "cwire_$net $net 0 {cwire}"
        }
        lappend lines ".control" "set wr_singlescale" "option numdgt=12"
        for {set index 0} {$index < $count} {incr index} {
            set band [lindex $band_codes [expr {$index % [llength $band_codes]}]]
            set fine [lindex $fine_codes [expr {$index % [llength $fine_codes]}]]
            set trim [expr {$index % 4}]
            set code [expr {($band << 8) | ($fine << 2) | $trim}]
            foreach bit $bits position {12 11 10 9 8 7 6 5 4 3 2 1 0} {
                lappend lines "alter v$bit dc = [expr {($code >> $position) & 1 ? $vdd : 0}]"
            }
            lappend lines "dc vring $vring_low $vring_high $vring_step"
            lappend lines "wrdata [file join [bench::dir] ${name}_${range}_$index.data] i(vmeter_band) i(vmeter_fine) i(vmeter_kick)"
        }
        lappend lines "rusage everything" ".endc"
        lappend runs ${name}_$range [join $lines \n]
    }

    set currents [dict create]
    set cpu 0.0
    foreach {first second} {0 1 2 3} {
        set logs [bench::run_all [lrange $runs [expr {2 * $first}] [expr {2 * $second + 1}]]]
        foreach range [list $first $second] {
            set cpu [expr {$cpu + [blocks::cpu_seconds [dict get $logs ${name}_$range]]}]
            for {set index 0} {$index < $count} {incr index} {
                set waves [measure::read_wrdata [file join [bench::dir] ${name}_${range}_$index.data] {band fine kick}]
                set keys [list band [lindex $band_codes [expr {$index % [llength $band_codes]}]] \
                    fine [lindex $fine_codes [expr {$index % [llength $fine_codes]}]] kick [expr {$index % 4}]]
                foreach {kind code} $keys {
                    lassign [dict get $waves $kind] vrings values
                    dict set currents [list $range $kind $code] $values
                }
            }
        }
    }
    return [dict create vrings $vrings currents $currents cpu $cpu]
}

# The ring with its loop loads as settle::ring_lines has them, less the output buffers and the PHY
# load, which are not among this bench's cells: each lvlup's two preamplifier stages keep its
# output load off the ring's phases.
proc ::modelbench::ring_lines {range release} {
    set lines {}
    foreach line [settle::ring_lines [dict create range $range mod 3] $release 0] {
        if {![regexp -nocase {^(xobuf|vload|xload_|fload_|cload_)} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# Transistor runs of the ring with its loop loads (settle::ring_lines), fed by the transistor
# bias, band_dac, fine_dac and kick, one run a range code with the fine code held, each band of
# BANDS in turn. The ring is released at release and each setting measured over its window
# after a settle; the first also covers the ring's start. The kick is steered into vring at the
# loop's trim for the range.
proc ::modelbench::ring_deck {name range fine bands} {
    variable release
    variable first_settle
    variable settle
    variable window_length
    variable low_window_length
    set windows {}
    set start $release
    set first 1
    foreach band $bands {
        set from [expr {$start + ($first ? $first_settle : $settle)}]
        set to [expr {$from + ($band == 0 ? $low_window_length : $window_length)}]
        lappend windows [list $start $from $to]
        set start $to
        set first 0
    }
    set stop [lindex $windows end end]
    set settings [lmap band $bands {list $range $band $fine}]
    # the codes of the first setting take over while the ring is still held, from band 0
    set starts [concat 0 0.05e-9 [lmap window [lrange $windows 1 end] {lindex $window 0}]]
    set trim [blocks::kick_trim $range]
    set lines [ring_lines $range $release]
    lappend lines [blocks::code_waves [linsert $settings 0 [list $range 0 $fine]] $starts]
    lappend lines "xband band4 band3 band2 band1 band0 pbias vring_dac vdd 0 band_dac"
    lappend lines "xfine fine5 fine4 fine3 fine2 fine1 fine0 pbias vring_dac vdd 0 fine_dac"
    lappend lines "vtrim1 trim1 0 {vdd*[expr {($trim >> 1) & 1}]}" "vtrim0 trim0 0 {vdd*[expr {$trim & 1}]}"
    lappend lines "vkick_drive kick_drive 0 {vdd}" "xkick_drive 0 vdd kick_drive kick_early INVx2_ASAP7_75t_R"
    lappend lines "xkick kick_early trim1 trim0 pbias nbias vring_dac vdd 0 kick"
    lappend lines "vmeter_ring vring_dac vring 0"
    foreach net {vring_dac kick_early} {
        lappend lines "cwire_$net $net 0 {cwire}"
    }
    return [dict create name $name lines $lines stop $stop windows $windows settings $settings trim $trim]
}

# Several runs at once, one ngspice process each, as RUNS {name body ...}: a dict by name of
# {0 log} for a run that bench::finish passes and {1 message} for one it stops
proc ::modelbench::run_parallel {runs} {
    set started {}
    foreach {name body} $runs {
        set deck [bench::write_deck $name $body]
        lappend started $name [open |[list ngspice -b $deck >& [file join [bench::dir] $name.log]] w]
    }
    set results [dict create]
    foreach {name channel} $started {
        set status [catch {close $channel} message]
        set failed [catch {bench::finish $name $status $message {}} log]
        dict set results $name [list $failed $log]
    }
    return $results
}

# Run the ring decks DECKS two at a time, each through the fit's solver settings in turn (a run
# that stops with a time step too small or no operating point goes on to the next); returns
# every setting's dict (range band fine trim, and the mean vring, the mean current into the ring
# and its frequency over its window) and the CPU seconds of all runs, failed attempts included
proc ::modelbench::ring_runs {decks} {
    set levels {}
    set cpu 0.0
    set points 0
    for {set first 0} {$first < [llength $decks]} {incr first 2} {
        set pending [lrange $decks $first [expr {$first + 1}]]
        foreach attempt $settle::fit_attempts {
            lassign $attempt solver step
            set last [expr {$attempt eq [lindex $settle::fit_attempts end]}]
            set runs {}
            foreach deck $pending {
                set data [file join [bench::dir] [dict get $deck name].data]
                set lines [concat [list ".option $solver"] [dict get $deck lines]]
                lappend lines ".tran $step [format %.6g [dict get $deck stop]] 0 $step"
                lappend lines ".control" "run" "rusage everything" "set wr_singlescale" "option numdgt=12" \
                    "let differential = v(ph0) - v(ph4)" "wrdata $data differential i(vmeter_ring) v(vring)" ".endc"
                lappend runs [dict get $deck name] [join $lines \n]
            }
            set results [run_parallel $runs]
            set retry {}
            foreach deck $pending {
                set name [dict get $deck name]
                lassign [dict get $results $name] failed log
                if {$failed} {
                    set cpu [expr {$cpu + [settle::retry_cost $name $log "$solver at [format %.3g $step] s" $last]}]
                    lappend retry $deck
                    continue
                }
                set cpu [expr {$cpu + [blocks::cpu_seconds $log]}]
                incr points [blocks::time_points $log]
                lappend levels {*}[ring_levels $deck]
            }
            set pending $retry
            if {[llength $pending] == 0} {
                break
            }
        }
    }
    return [dict create levels $levels cpu $cpu points $points]
}

# The settings of one ring run from its data: vring and the current into the ring averaged over
# whole ring cycles of each window, and the frequency from the ring's differential crossings
proc ::modelbench::ring_levels {deck} {
    set name [dict get $deck name]
    set waves [measure::read_wrdata [file join [bench::dir] $name.data] {differential current vring}]
    lassign [dict get $waves differential] times values
    lassign [dict get $waves current] current_times currents
    lassign [dict get $waves vring] vring_times vrings
    set rises [measure::crossings $times $values 0.0 rise]
    set levels {}
    foreach window [dict get $deck windows] setting [dict get $deck settings] {
        lassign $window start from to
        lassign $setting range band fine
        set edges [lmap time $rises {expr {$time >= $from && $time <= $to ? $time : [continue]}}]
        if {[llength $edges] < 3} {
            error "$name: setting $setting gave [llength $edges] ring edges between $from and $to s"
        }
        set first [lindex $edges 0]
        set last [lindex $edges end]
        lappend levels [dict create range $range band $band fine $fine trim [dict get $deck trim] \
            vring [measure::average $vring_times $vrings $first $last] \
            current [measure::average $current_times $currents $first $last] \
            frequency [measure::frequency $edges] cycles [expr {[llength $edges] - 1}]]
    }
    return $levels
}

# The fit at the corner: the ring runs, the DACs' DC tables and the detector's offset, fitted once
# with the kick at each range's own trim (all_trims, as the ring runs have it) and once at the trim
# of the range that the tuning's rule picks (model, as the driver writes it). Returns those, the
# ring runs' levels, best, trim, offset_ps, dac_error_lsb and cpu.
proc ::modelbench::fit {} {
    variable ring_plan
    set decks {}
    foreach {range fine bands} $ring_plan {
        lappend decks [ring_deck ring_range$range $range $fine $bands]
    }
    set ring [ring_runs $decks]
    set levels [dict get $ring levels]
    set dac [dac_currents dac_dc]
    set detector [detector_offset detector]
    set cpu [expr {[dict get $ring cpu] + [dict get $dac cpu] + [dict get $detector cpu]}]
    puts stderr [format "fit runs: ring %.1f s (%d points), DACs %.1f s, detector %.1f s of ngspice CPU" \
        [dict get $ring cpu] [dict get $ring points] [dict get $dac cpu] [dict get $detector cpu]]

    set ring_fit [ring_fit $levels 4]
    set dac_fit [dac_fit $dac $ring_fit {0 1 2 3}]
    set dac_error [dict get $dac_fit error_lsb]
    dict unset dac_fit error_lsb
    set all_trims [dict merge $ring_fit $dac_fit]

    set best [best_range $all_trims]
    set trim [blocks::kick_trim $best]
    set dac_fit [dac_fit $dac $ring_fit [lrepeat 4 $trim]]
    dict unset dac_fit error_lsb
    return [dict create all_trims $all_trims model [dict merge $ring_fit $dac_fit] levels $levels best $best \
        trim $trim offset_ps [dict get $detector offset_ps] dac_error_lsb $dac_error cpu $cpu]
}

# 1, X, X^2 ... COUNT terms
proc ::modelbench::powers {x count} {
    set result {}
    set value 1.0
    for {set power 0} {$power < $count} {incr power} {
        lappend result $value
        set value [expr {$value * $x}]
    }
    return $result
}

# Value at X of the curve through the points XS, YS (ascending XS): the cubic through the four
# nearest points
proc ::modelbench::interpolate {xs ys x} {
    set count [llength $xs]
    set index [lsearch -sorted -real -bisect $xs $x]
    set low [expr {max(0, min($count - 4, $index - 1))}]
    set nodes [lrange $xs $low [expr {$low + 3}]]
    set levels [lrange $ys $low [expr {$low + 3}]]
    set sum 0.0
    foreach node $nodes level $levels {
        set term $level
        foreach other $nodes {
            if {$other != $node} {
                set term [expr {$term * ($x - $other) / ($node - $other)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# The ring's fit: current and frequency against vring, polynomials of DEGREE in
# x = (vring - vcenter) / vhalf over the span of the settings LEVELS. Returns the oscillator's
# ring parameters.
proc ::modelbench::ring_fit {levels degree} {
    set vrings [lmap level $levels {dict get $level vring}]
    set low [tcl::mathfunc::min {*}$vrings]
    set high [tcl::mathfunc::max {*}$vrings]
    set center [expr {($low + $high) / 2.0}]
    set half [expr {($high - $low) / 2.0}]
    set model [dict create vcenter $center vhalf $half vlow $low vhigh $high]
    set rows [lmap vring $vrings {powers [expr {($vring - $center) / $half}] [expr {$degree + 1}]}]
    foreach quantity {current frequency} {
        set coefficients [settle::least_squares $rows [lmap level $levels {dict get $level $quantity}]]
        for {set power 0} {$power <= 5} {incr power} {
            dict set model $quantity$power [expr {$power <= $degree ? [lindex $coefficients $power] : 0.0}]
        }
    }
    return $model
}

proc ::modelbench::polynomial {coefficients x} {
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * $x + $coefficient}]
    }
    return $value
}

# The ring's current or frequency (QUANTITY) at VRING, as the oscillator has them
proc ::modelbench::ring_value {model quantity vring} {
    set half [dict get $model vhalf]
    set center [dict get $model vcenter]
    set x [expr {($vring - $center) / $half}]
    set span_x [expr {(min(max($vring, [dict get $model vlow]), [dict get $model vhigh]) - $center) / $half}]
    set coefficients {}
    set slopes {}
    for {set power 0} {$power <= 5} {incr power} {
        lappend coefficients [dict get $model $quantity$power]
        if {$power > 0} {
            lappend slopes [expr {$power * [dict get $model $quantity$power]}]
        }
    }
    set value [expr {[polynomial $coefficients $span_x] + ($x - $span_x) * [polynomial $slopes $span_x]}]
    if {$quantity eq "frequency"} {
        set value [expr {0.5 * ($value + sqrt($value * $value + 1e14))}]
    }
    return $value
}

# The DACs' current into vring at RANGE, BAND, FINE and the kick's state (ON while early is
# low), as the oscillator has it
proc ::modelbench::dac_value {model range band fine on vring} {
    set x [expr {($vring - [dict get $model vcenter]) / [dict get $model vhalf]}]
    set prefix range$range
    set base [polynomial [lmap power {0 1 2 3} {dict get $model ${prefix}_base$power}] $x]
    set unit [polynomial [lmap power {0 1 2 3} {dict get $model ${prefix}_unit$power}] $x]
    set fine_current [polynomial [lmap power {0 1 2 3} {dict get $model ${prefix}_fine$power}] [expr {$fine / 63.0}]]
    set droop [expr {1 + $x * ([dict get $model ${prefix}_droop1] + $x * [dict get $model ${prefix}_droop2])}]
    set kick [expr {$on * ([dict get $model ${prefix}_kick0] + $x * [dict get $model ${prefix}_kick1])}]
    return [expr {$base + $band * $unit + $fine_current * $droop + $kick}]
}

# The model's settled vring and frequency at a setting, EXTRA amperes added to the DACs' current
proc ::modelbench::solve {model range band fine on {extra 0.0}} {
    set low 0.0
    set high 1.2
    for {set pass 0} {$pass < 60} {incr pass} {
        set middle [expr {($low + $high) / 2.0}]
        if {[ring_value $model current $middle] > [dac_value $model $range $band $fine $on $middle] + $extra} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set vring [expr {($low + $high) / 2.0}]
    return [list $vring [ring_value $model frequency $vring]]
}

# Frequency step of one fine LSB at a setting: the model's frequency with the DAC current of one
# more LSB at that range
proc ::modelbench::lsb_hertz {model range band fine on} {
    set lsb [expr {([dac_value $model $range 0 63 0 [dict get $model vcenter]] \
        - [dac_value $model $range 0 0 0 [dict get $model vcenter]]) / 63.0}]
    set frequency [lindex [solve $model $range $band $fine $on] 1]
    return [expr {[lindex [solve $model $range $band $fine $on $lsb] 1] - $frequency}]
}

# DC tables of one range (dac_currents): band, fine and kick currents at VRING
proc ::modelbench::table_band {dac range band vring} {
    set vrings [dict get $dac vrings]
    set zero [interpolate $vrings [dict get $dac currents [list $range band 0]] $vring]
    set one [interpolate $vrings [dict get $dac currents [list $range band 1]] $vring]
    return [expr {$zero + $band * ($one - $zero)}]
}

proc ::modelbench::table_value {dac range kind code vring} {
    return [interpolate [dict get $dac vrings] [dict get $dac currents [list $range $kind $code]] $vring]
}

# The vring at which the ring's fitted current meets the DC tables' current
proc ::modelbench::table_solve {dac ring range band fine trim} {
    set low 0.0
    set high 1.2
    for {set pass 0} {$pass < 50} {incr pass} {
        set middle [expr {($low + $high) / 2.0}]
        set supply [expr {[table_band $dac $range $band $middle] + [table_value $dac $range fine $fine $middle] \
            + [table_value $dac $range kick $trim $middle]}]
        if {[ring_value $ring current $middle] > $supply} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# The DACs' fit at each range code from the DC tables DAC, on the ring's fit RING: band_dac's
# base and unit cubic in x by least squares on the band current at the vring of every band at
# fine 0, 32 and 63 (the path the codes take the ring along); fine_dac cubic in code / 63 at
# vcenter and its droop over the same path; the kick at TRIMS (one trim a range) linear in x.
# Returns the oscillator's DAC parameters, and error_lsb: the largest difference from the tables
# along the path at every fine code measured, and of band_dac's binary steps from its bands 21 and
# 31 within 20 mV of each range code's path, in fine LSB.
proc ::modelbench::dac_fit {dac ring trims} {
    variable fine_codes
    set center [dict get $ring vcenter]
    set half [dict get $ring vhalf]
    set vrings [dict get $dac vrings]
    set model [dict create]
    set worst 0.0
    set spans {}
    # the binary check's reach either side of the path
    set vring_margin 0.02
    foreach range {0 1 2 3} {
        set trim [lindex $trims $range]
        set prefix range$range

        # the path
        set path {}
        foreach fine {0 32 63} {
            for {set band 0} {$band <= 31} {incr band} {
                lappend path [list $band $fine [table_solve $dac $ring $range $band $fine $trim]]
            }
        }
        set rows {}
        set values {}
        foreach point $path {
            lassign $point band fine vring
            set x [powers [expr {($vring - $center) / $half}] 4]
            lappend rows [concat $x [lmap value $x {expr {$band * $value}}]]
            lappend values [table_band $dac $range $band $vring]
        }
        set coefficients [settle::least_squares $rows $values]
        foreach power {0 1 2 3} {
            dict set model ${prefix}_base$power [lindex $coefficients $power]
            dict set model ${prefix}_unit$power [lindex $coefficients [expr {$power + 4}]]
        }

        # fine_dac at vcenter, then its droop along the path
        set rows [lmap code $fine_codes {powers [expr {$code / 63.0}] 4}]
        set coefficients [settle::least_squares $rows [lmap code $fine_codes {table_value $dac $range fine $code $center}]]
        foreach power {0 1 2 3} {
            dict set model ${prefix}_fine$power [lindex $coefficients $power]
        }
        set full [table_value $dac $range fine 63 $center]
        set rows {}
        set values {}
        foreach point $path {
            set x [expr {([lindex $point 2] - $center) / $half}]
            lappend rows [list $x [expr {$x * $x}]]
            lappend values [expr {[table_value $dac $range fine 63 [lindex $point 2]] / $full - 1.0}]
        }
        lassign [settle::least_squares $rows $values] droop1 droop2
        dict set model ${prefix}_droop1 $droop1
        dict set model ${prefix}_droop2 $droop2
        set rows [lmap point $path {list 1.0 [expr {([lindex $point 2] - $center) / $half}]}]
        lassign [settle::least_squares $rows [lmap point $path {table_value $dac $range kick $trim [lindex $point 2]}]] kick0 kick1
        dict set model ${prefix}_kick0 $kick0
        dict set model ${prefix}_kick1 $kick1

        # errors along the path, every measured fine code at each band's vring
        set path_vrings [lmap point $path {lindex $point 2}]
        lappend spans [list [expr {[tcl::mathfunc::min {*}$path_vrings] - $vring_margin}] \
            [expr {[tcl::mathfunc::max {*}$path_vrings] + $vring_margin}]]
        set whole [dict merge $ring $model]
        foreach point $path {
            lassign $point band fine vring
            set lsb [expr {([table_value $dac $range fine 63 $vring] - [table_value $dac $range fine 0 $vring]) / 63.0}]
            foreach code $fine_codes {
                set table [expr {[table_band $dac $range $band $vring] + [table_value $dac $range fine $code $vring] \
                    + [table_value $dac $range kick $trim $vring]}]
                set error [expr {abs([dac_value $whole $range $band $code 1 $vring] - $table) / $lsb}]
                set worst [expr {max($worst, $error)}]
            }
        }
    }
    # band_dac's binary steps, read at band 21 and 31 over the span each range code runs in
    foreach range {0 1 2 3} span $spans {
        lassign $span low high
        foreach band {21 31} {
            foreach vring [lmap vring $vrings {expr {$vring >= $low && $vring <= $high ? $vring : [continue]}}] {
                set lsb [expr {([table_value $dac $range fine 63 $vring] - [table_value $dac $range fine 0 $vring]) / 63.0}]
                set error [expr {abs([table_band $dac $range $band $vring] - [table_value $dac $range band $band $vring]) / $lsb}]
                set worst [expr {max($worst, $error)}]
            }
        }
    }
    dict set model error_lsb $worst
    return $model
}

# The fit against its transistor settings LEVELS: at each, the ring's fitted frequency at the
# measured vring, the DAC model's current at the measured vring against the ring's measured
# current, and the whole model's frequency at the setting's codes, each against the transistor
# run in fine LSB of that setting. Prints a line a setting; returns the largest of each.
proc ::modelbench::fit_errors {model levels} {
    set worst [dict create ring_lsb 0.0 dac_lsb 0.0 model_lsb 0.0]
    foreach level $levels {
        dict with level {}
        set hertz [lsb_hertz $model $range $band $fine 1]
        set lsb [expr {([dac_value $model $range 0 63 0 $vring] - [dac_value $model $range 0 0 0 $vring]) / 63.0}]
        set ring_error [expr {([ring_value $model frequency $vring] - $frequency) / $hertz}]
        set dac_error [expr {([dac_value $model $range $band $fine 1 $vring] - $current) / $lsb}]
        lassign [solve $model $range $band $fine 1] model_vring model_frequency
        set model_error [expr {($model_frequency - $frequency) / $hertz}]
        puts stderr [format "fit: range %d band %2d fine %2d: %.4f GHz at %.4f V, %.3f mA; LSB %.3f MHz; ring %+.2f, DACs %+.2f, model %+.2f LSB" \
            $range $band $fine [expr {$frequency * 1e-9}] $vring [expr {$current * 1e3}] [expr {$hertz * 1e-6}] \
            $ring_error $dac_error $model_error]
        dict set worst ring_lsb [expr {max([dict get $worst ring_lsb], abs($ring_error))}]
        dict set worst dac_lsb [expr {max([dict get $worst dac_lsb], abs($dac_error))}]
        dict set worst model_lsb [expr {max([dict get $worst model_lsb], abs($model_error))}]
    }
    return $worst
}

# The oscillator's parameters from the model dict
proc ::modelbench::osc_parameters {model} {
    set text ""
    dict for {key value} $model {
        if {$key ne "error_lsb"} {
            append text " $key=$value"
        }
    }
    return [string trim $text]
}

# The oscillator open loop at each transistor setting LEVELS, one instance each with its codes
# held, the kick steered into vring and n = 16: the frequency of its fbclk over a window of whole
# feedback periods, against the transistor run's, in fine LSB. Returns the largest error and the
# CPU seconds.
proc ::modelbench::osc_check {name model levels} {
    set vdd [bench::param vdd]
    set lines [list ".option method=trap" "vhigh high 0 {vdd}" "vlow low 0 0"]
    set index 0
    set vectors {}
    foreach level $levels {
        dict with level {}
        set pins [concat [code_nets $range 2] [code_nets $band 5] [code_nets $fine 6] high low low low]
        lappend lines "Nosc$index [join $pins] vring$index fbclk$index lead$index lag$index rate$index osc_fit"
        lappend vectors fbclk$index
        incr index
    }
    lappend lines ".model osc_fit osc n=16 start=0.5 [osc_parameters $model]"
    set stop 60e-9
    set data [file join [bench::dir] $name.data]
    lappend lines ".tran 1p $stop 0 2p" ".control" "run" "rusage everything" "set wr_singlescale" "option numdgt=12" \
        "wrdata $data [lmap vector $vectors {string cat v( $vector )}]" ".endc"
    set log [bench::run $name [join $lines \n]]
    set waves [measure::read_wrdata $data $vectors]
    set worst 0.0
    set index 0
    foreach level $levels {
        dict with level {}
        lassign [dict get $waves fbclk$index] times values
        set edges [lmap edge [measure::crossings $times $values [expr {$vdd / 2}] rise] {expr {$edge > 10e-9 ? $edge : [continue]}}]
        if {[llength $edges] < 3} {
            error "$name: the oscillator at range $range band $band fine $fine gave [llength $edges] fbclk edges"
        }
        set osc_frequency [expr {16 * [measure::frequency $edges]}]
        set error [expr {($osc_frequency - $frequency) / [lsb_hertz $model $range $band $fine 1]}]
        puts stderr [format "oscillator: range %d band %2d fine %2d: %.4f GHz against the transistor run's %.4f GHz, %+.2f LSB" \
            $range $band $fine [expr {$osc_frequency * 1e-9}] [expr {$frequency * 1e-9}] $error]
        set worst [expr {max($worst, abs($error))}]
        incr index
    }
    return [dict create error_lsb $worst cpu [blocks::cpu_seconds $log]]
}

# The detector's offset, cheaply: refrx behind 50 ohm and the pad, fbclk from two kit inverters
# with 2 fF of wire as in the detector bench, and bbpd with a kit inverter of the logic and one
# of the kick on early, one reference cycle a probe of the feedback source's delay. The bbpd resets every node while refclk is low, so a probe does
# not depend on the one before. Each run spans a bracket in 16 probes (taken from the ends
# inwards), the next run the two probes where the decision turns: three runs bring the bracket
# from 48 ps to about 0.02 ps. Returns offset_ps (fbclk against refclk at the pins, half way
# between the last early and the first late decision), resolution_ps and the CPU seconds.
proc ::modelbench::detector_offset {name} {
    set low -24e-12
    set high 24e-12
    set cpu 0.0
    for {set pass 0} {$pass < 3} {incr pass} {
        set count 16
        set delays {}
        for {set index 0} {$index < $count} {incr index} {
            lappend delays [expr {$low + ($high - $low) * $index / ($count - 1)}]
        }
        set order {}
        for {set index 0} {$index < $count / 2} {incr index} {
            lappend order $index [expr {$count - 1 - $index}]
        }
        set probes [lmap index $order {lindex $delays $index}]
        lassign [detector_run $name$pass $probes] pins decisions seconds
        set cpu [expr {$cpu + $seconds}]
        set early {}
        set late {}
        foreach delay $probes pin $pins decision $decisions {
            if {$decision == 1} {
                lappend early [list $delay $pin]
            } elseif {$decision == 0} {
                lappend late [list $delay $pin]
            } else {
                error "$name$pass: early was not within 10% of a rail at a delay of [format %.4f [expr {$delay * 1e12}]] ps"
            }
        }
        if {[llength $early] == 0 || [llength $late] == 0} {
            error "$name$pass: the decision does not turn between [expr {$low * 1e12}] and [expr {$high * 1e12}] ps"
        }
        set last_early [lindex [lsort -real -index 0 $early] end]
        set first_late [lindex [lsort -real -index 0 $late] 0]
        if {[lindex $last_early 0] > [lindex $first_late 0]} {
            error "$name$pass: early and late decisions interleave in delay"
        }
        set low [lindex $last_early 0]
        set high [lindex $first_late 0]
    }
    set offset [expr {([lindex $last_early 1] + [lindex $first_late 1]) / 2.0}]
    return [dict create offset_ps [expr {$offset * 1e12}] \
        resolution_ps [expr {abs([lindex $first_late 1] - [lindex $last_early 1]) * 1e12}] cpu $cpu]
}

# One detector run, a reference cycle for each feedback source delay of DELAYS; returns the pin
# skews, the decisions (1 early, 0 late, -1 neither, read at refclk's fall) and CPU seconds
proc ::modelbench::detector_run {name delays} {
    variable detector_period
    set vdd [bench::param vdd]
    set half [expr {$vdd / 2.0}]
    set first 1e-9
    set ramp 62.5e-12
    set fb_ramp 20e-12
    set fb_lag 21e-12
    set points [list 0 0]
    set index 0
    foreach delay $delays {
        set rise [expr {$first + $index * $detector_period + $fb_lag + $delay}]
        set fall [expr {$rise + $detector_period / 2.0}]
        lappend points $rise 0 [expr {$rise + $fb_ramp}] $vdd $fall $vdd [expr {$fall + $fb_ramp}] 0
        incr index
    }
    set stop [expr {$first + [llength $delays] * $detector_period}]
    set lines [list [bench::kit_cells INVx2_ASAP7_75t_R] ".option method=trap chgtol=1e-19 trtol=3" "vsupply vdd 0 {vdd}"]
    lappend lines "vreference source 0 pulse(0 {vdd} $first $ramp $ramp [expr {$detector_period / 2.0 - $ramp}] $detector_period)"
    lappend lines "rsource source ref_pad 50" "cpad ref_pad 0 20f" "xreceiver ref_pad refclk vdd 0 refrx"
    lappend lines "xrefclk_logic 0 vdd refclk refclk_logic INVx2_ASAP7_75t_R"
    lappend lines "vfeedback fb_source 0 pwl([join [lmap value $points {format %.12g $value}]])"
    lappend lines "xfb_first 0 vdd fb_source fb_middle INVx2_ASAP7_75t_R" "xfb_second 0 vdd fb_middle fbclk INVx2_ASAP7_75t_R"
    lappend lines "xfbclk_logic 0 vdd fbclk fbclk_logic INVx2_ASAP7_75t_R"
    lappend lines "xdetector refclk fbclk early vdd 0 bbpd"
    lappend lines "xearly_logic 0 vdd early early_logic INVx2_ASAP7_75t_R" "xearly_kick 0 vdd early early_kick INVx2_ASAP7_75t_R"
    lappend lines "cfbclk_wire fbclk 0 2f"
    lappend lines ".ic v(early)=0 v(xdetector.late)={vdd}"
    set data [file join [bench::dir] $name.data]
    lappend lines ".tran 0.5p [format %.12g $stop] 0 20p" ".control" "run" "rusage everything" "set wr_singlescale" \
        "option numdgt=12" "wrdata $data v(refclk) v(fbclk) v(early)" ".endc"
    set log [bench::run $name [join $lines \n]]
    set waves [measure::read_wrdata $data {refclk fbclk early}]
    lassign [dict get $waves refclk] times values
    set reference [measure::crossings $times $values $half rise]
    set falls [measure::crossings $times $values $half fall]
    lassign [dict get $waves fbclk] fb_times fb_values
    set feedback [measure::crossings $fb_times $fb_values $half rise]
    set count [llength $delays]
    if {[llength $reference] != $count || [llength $feedback] != $count || [llength $falls] != $count} {
        error "$name: [llength $reference] refclk and [llength $feedback] fbclk rises and [llength $falls] refclk falls in $count cycles"
    }
    lassign [dict get $waves early] early_times early_values
    set pins {}
    set decisions {}
    foreach rise $reference fall $falls fb_rise $feedback {
        lappend pins [expr {$fb_rise - $rise}]
        set level [measure::value_at $early_times $early_values $fall]
        lappend decisions [expr {$level > 0.9 * $vdd ? 1 : ($level < 0.1 * $vdd ? 0 : -1)}]
    }
    return [list $pins $decisions [blocks::cpu_seconds $log]]
}

# The range code whose span at fine 0 and 63 covers 2.5 to 4.0 GHz with the most margin at its
# worse end, as the tuning's rule has it, from the model
proc ::modelbench::best_range {model} {
    set best -1
    set margin 0.0
    foreach range {0 1 2 3} {
        set low [lindex [solve $model $range 0 0 1] 1]
        set high [lindex [solve $model $range 31 63 1] 1]
        set own [expr {min(2.5e9 / $low, $high / 4.0e9)}]
        if {$own > $margin} {
            set margin $own
            set best $range
        }
    }
    if {$best < 0 || $margin < 1.0} {
        error "modelbench: no range code covers 2.5 to 4.0 GHz in the model (best margin [format %.3f $margin])"
    }
    return $best
}

# The model's codes for TARGET at RANGE: the band nearest at fine 32, then the nearest fine code;
# with the fine LSB and the kick's step there, both in hertz
proc ::modelbench::target_codes {model range target} {
    set best {}
    for {set band 0} {$band <= 31} {incr band} {
        set distance [expr {abs([lindex [solve $model $range $band 32 1] 1] - $target)}]
        if {$best eq "" || $distance < [lindex $best 1]} {
            set best [list $band $distance]
        }
    }
    set band [lindex $best 0]
    set best {}
    for {set fine 0} {$fine <= 63} {incr fine} {
        set distance [expr {abs([lindex [solve $model $range $band $fine 1] 1] - $target)}]
        if {$best eq "" || $distance < [lindex $best 1]} {
            set best [list $fine $distance]
        }
    }
    set fine [lindex $best 0]
    set kick [expr {([lindex [solve $model $range $band $fine 1] 1] - [lindex [solve $model $range $band $fine 0] 1]) / 2.0}]
    return [dict create range $range band $band fine $fine kfine [lsb_hertz $model $range $band $fine 1] kprop $kick \
        frequency [lindex [solve $model $range $band $fine 1] 1]]
}

# The bring-up library (driver/bringup.sv with the logic and the C driver) and its ports as
# {name width}, in the order of the bridge that vlnggen generated
proc ::modelbench::library {} {
    variable root
    set path [file join $root build bringup bringup.so]
    if {![file readable $path]} {
        error "modelbench: $path is missing; run make bringup"
    }
    return $path
}

proc ::modelbench::ports {kind} {
    return [loopmodel::generated_ports [file join [file dirname [library]] _obj_dir $kind.h] bringup]
}

# The bring-up top's output fields, most significant bit first: the logic's nets of the deck
proc ::modelbench::output_nets {} {
    return {dspare2 dspare1 dspare0 dresult1 dresult0 ddone dtracking dcal_fail dloss dlock dtrim1 dtrim0
            dmod1 dmod0 denable dfine5 dfine4 dfine3 dfine2 dfine1 dfine0 dband4 dband3 dband2 dband1 dband0
            drange1 drange0}
}

# Its input vector, most significant bit first: spare, the straps, por and the three clocks'
# inverted nets
proc ::modelbench::input_nets {straps} {
    set nets [loopmodel::bits 0 3]
    foreach {key width} {trim 2 shift_trk 4 shift_acq 4 k 2 forced_range 2 scenario 1 n_code 2} {
        set value [dict get $straps $key]
        if {![string is integer -strict $value] || $value < 0 || $value >= (1 << $width)} {
            error "modelbench: strap $key $value does not fit $width bits"
        }
        lappend nets {*}[loopmodel::bits $value $width]
    }
    return [concat $nets {dpor dfb_b dearly_b dref_b}]
}

# The bring-up top's d_cosim instance, its ports checked against the library's
proc ::modelbench::bringup_lines {straps} {
    variable bridge_delay
    set inputs [input_nets $straps]
    set outputs [output_nets]
    if {[ports inputs] ne [list [list inputs [llength $inputs]]]} {
        error "modelbench: the bring-up library's inputs are [ports inputs], not one vector of [llength $inputs] bits"
    }
    if {[ports outputs] ne [list [list outputs [llength $outputs]]]} {
        error "modelbench: the bring-up library's outputs are [ports outputs], not one vector of [llength $outputs] bits"
    }
    return [list "Abringup \[[join $inputs]\] \[[join $outputs]\] bringup" \
        ".model bringup d_cosim simulation=\"[library]\" delay=$bridge_delay"]
}

# The cold-start deck: the reference, por, the fitted oscillator, the sampled detector with the
# measured offset and the bring-up top through d_cosim. RUN holds the straps (n_code, scenario,
# forced_range, k, shift_acq, shift_trk, trim) and start, the oscillator's first-edge phase.
proc ::modelbench::start_deck {run model offset} {
    variable fref
    variable edge
    variable bridge_delay
    variable bridge_edge
    variable detector_delay
    variable por_release
    variable run_time
    variable max_step
    set vdd [bench::param vdd]
    set half [expr {$vdd / 2.0}]
    set period [expr {1.0 / $fref}]
    set tref [expr {$edge / 2.0}]
    set stop [expr {$por_release + $run_time}]
    set start [dict get $run start]

    set lines [list ".options method=trap"]
    lappend lines "* reference and power-on reset"
    lappend lines "vref ref 0 pulse(0 $vdd 0 $edge $edge [expr {$period / 2 - $edge}] $period)"
    lappend lines "vpor por 0 pwl(0 $vdd $por_release $vdd [expr {$por_release + $edge}] 0)"
    lappend lines "vhigh high 0 $vdd" "vlow low 0 0"

    lappend lines "* oscillator, its codes from the logic"
    set pins {range1 range0 band4 band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0 enable early mod1 mod0}
    lappend lines "Nosc [join $pins] vring fbclk lead lag rate osc_fit"
    lappend lines ".model osc_fit osc start=$start tref=$tref offset=[expr {$offset * 1e-12}] fref=$fref vdd=$vdd [osc_parameters $model]"

    lappend lines "* bridges and the sampled detector; lead changes slowly, so the bridge's step does not move the decision"
    lappend lines ".model to_digital adc_bridge in_low=$half in_high=$half rise_delay=$bridge_delay fall_delay=$bridge_delay"
    lappend lines "Aconvert \[ref por high low fbclk lead\] \[dref dpor dhigh dlow dfb dlead\] to_digital"
    lappend lines "Adetector dlead dref NULL NULL dearly dlate detector"
    lappend lines ".model detector d_dff clk_delay=$detector_delay set_delay=$bridge_delay reset_delay=$bridge_delay rise_delay=$bridge_delay fall_delay=$bridge_delay"

    lappend lines "* kit inverters of the logic's clocked inputs"
    lappend lines "Ainvert_ref dref dref_b inverter" "Ainvert_early dearly dearly_b inverter" "Ainvert_fb dfb dfb_b inverter"
    lappend lines ".model inverter d_inverter rise_delay=$bridge_delay fall_delay=$bridge_delay"

    lappend lines "* logic and bring-up driver"
    lappend lines {*}[bringup_lines $run]
    lappend lines ".model to_analog dac_bridge out_low=0 out_high=$vdd t_rise=$bridge_edge t_fall=$bridge_edge"
    set outputs [lmap net [output_nets] {string range $net 1 end}]
    lappend lines "Alogic \[[join [output_nets]]\] \[[join $outputs]\] to_analog"
    lappend lines "Aearly \[dearly\] \[early\] to_analog"
    set text [join $lines \n]
    loopmodel::check_drivers [dict get $run name] $text
    return [dict create text $text tref $tref period $period stop $stop]
}

# The whole run of one cold start as {name body}, with what start_result reads back. The
# waveforms are interpolated onto each reference edge and the middle of each cycle from the
# first edge after por's release, in a plot of their own.
proc ::modelbench::start_prepare {run model offset} {
    variable por_release
    variable max_step
    set name [dict get $run name]
    set deck [start_deck $run $model $offset]
    dict with deck {}
    set first [expr {int(ceil(($por_release - $tref) / $period))}]
    set cycles [expr {int(floor(($stop - $tref) / $period)) - $first}]
    set from [expr {$tref + $first * $period}]
    set last [expr {$from + ($cycles - 0.5) * $period}]
    set data [file join [bench::dir] $name.data]
    file delete -force $data
    set nets [lmap net [output_nets] {string range $net 1 end}]
    set vectors [concat lag vring $nets]
    append text "
.control
set polydegree=1
tran 1p $stop 0 $max_step
set transient_plot = \$curplot
setplot new
compose samples start=$from stop=$last lin=[expr {2 * $cycles}]
setscale samples
[join [lmap vector $vectors {string cat "let $vector = interpolate(\{\$transient_plot\}.$vector)"}] \n]
set wr_singlescale
option numdgt=12
wrdata $data [join $vectors]
rusage everything
.endc
"
    return [dict create name $name body $text data $data vectors $vectors nets $nets from $from cycles $cycles \
        period $period tref $tref run $run]
}

# The levels of a cold start's logic nets at the middle of each cycle (0 or 1), the range, band,
# fine and modulus codes they give, and the feedback delay at each reference edge, unwrapped (lag,
# ps) and wrapped to the nearest edge (error), from its prepared dict; with the samples' times
proc ::modelbench::read_levels {prepared} {
    dict with prepared {}
    set vdd [bench::param vdd]
    set half [expr {$vdd / 2.0}]
    set waves [measure::read_wrdata $data $vectors]
    lassign [dict get $waves lag] times lags
    if {[llength $times] != 2 * $cycles} {
        error "$name: [llength $times] samples for $cycles cycles"
    }
    set edges [lmap {edge middle} $times {set edge}]
    set middles [lmap {edge middle} $times {set middle}]
    foreach edge [lrange $edges 0 2] middle [lrange $middles 0 2] index {0 1 2} {
        set want [expr {$from + $index * $period}]
        if {abs($edge - $want) > 1e-15 || abs($middle - $want - $period / 2) > 1e-15} {
            error "$name: sample times $edge and $middle are not the edge $want and the middle after it"
        }
    }
    loopmodel::check_rails $name $waves $nets $middles $vdd

    set levels [dict create]
    foreach net $nets {
        lassign [dict get $waves $net] net_times values
        dict set levels $net [lmap value [measure::values_at $net_times $values $middles] {expr {$value > $half}}]
    }
    foreach {field bits} {range {range1 range0} band {band4 band3 band2 band1 band0}
            fine {fine5 fine4 fine3 fine2 fine1 fine0} mod {mod1 mod0}} {
        set words {}
        for {set index 0} {$index < $cycles} {incr index} {
            set value 0
            foreach bit $bits {
                set value [expr {2 * $value + [lindex [dict get $levels $bit] $index]}]
            }
            lappend words $value
        }
        dict set levels $field $words
    }
    set period_ps [expr {$period * 1e12}]
    set lag_at_edges [measure::values_at $times $lags $edges]
    dict set levels lag $lag_at_edges
    dict set levels error [lmap value $lag_at_edges {loopmodel::wrap $value $period_ps}]
    dict set levels times $times
    dict set levels lags $lags
    return $levels
}

# What a cold start showed, from its prepared dict and ngspice's LOG: the first cycle each flag
# (lock, cal_fail, driver_done) reads high, -1 if never, with its time from por's release in
# microseconds; lock_dropped where lock fell again; the driver's result at the run's end and
# its report line; the codes at the flag; the phase errors at the 32 edges after the lock flag;
# CPU seconds
proc ::modelbench::start_result {prepared log} {
    variable por_release
    dict with prepared {}
    set levels [read_levels $prepared]

    set result [dict create name $name cpu_seconds [blocks::cpu_seconds $log] points [blocks::time_points $log]]
    foreach flag {lock cal_fail done} {
        set cycle [lsearch -exact [dict get $levels $flag] 1]
        dict set result ${flag}_cycle $cycle
        dict set result ${flag}_us [expr {$cycle < 0 ? -1.0 : ($from + $cycle * $period - $por_release) * 1e6}]
    }
    set lock_cycle [dict get $result lock_cycle]
    dict set result lock_dropped [expr {$lock_cycle < 0 ? -1 : [lsearch -start $lock_cycle -exact [dict get $levels lock] 0]}]
    dict set result driver_result [expr {2 * [lindex [dict get $levels result1] end] + [lindex [dict get $levels result0] end]}]
    dict set result driver_done [lindex [dict get $levels done] end]
    dict set result report [expr {[regexp -line {^bringup: .*$} $log line] ? $line : ""}]

    # codes at the flag, lock's or cal_fail's
    set flag_cycle [expr {$lock_cycle >= 0 ? $lock_cycle : [dict get $result cal_fail_cycle]}]
    if {$flag_cycle >= 0} {
        foreach field {range band fine} {
            dict set result $field [lindex [dict get $levels $field] $flag_cycle]
        }
    }

    # phase errors after the lock flag, wrapped to the nearest reference edge
    dict set result errors_after {}
    if {$lock_cycle >= 0} {
        dict set result errors_after [lrange [dict get $levels error] [expr {$lock_cycle + 1}] [expr {$lock_cycle + 32}]]
    }
    return $result
}

# Cold starts RUNS (dicts of straps, start and name), parallel at a time; returns their results
# in order
proc ::modelbench::starts {runs model offset} {
    variable parallel
    set results {}
    for {set first 0} {$first < [llength $runs]} {incr first $parallel} {
        set prepared {}
        set bodies {}
        foreach run [lrange $runs $first [expr {$first + $parallel - 1}]] {
            set one [start_prepare $run $model $offset]
            lappend prepared $one
            lappend bodies [dict get $one name] [dict get $one body]
        }
        set logs [bench::run_all $bodies]
        foreach one $prepared {
            lappend results [start_result $one [dict get $logs [dict get $one name]]]
        }
    }
    return $results
}
