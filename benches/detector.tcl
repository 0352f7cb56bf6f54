# Detector bench: refrx and bbpd
lappend auto_path [file join [pwd] tcl]
package require schooner::bench
package require schooner::measure

set vdd [bench::param vdd]
set half [expr {$vdd / 2.0}]
set period 4e-9
set first_edge 1e-9
set seeds 20

# 50 ps from 10 to 90%, so a 62.5 ps linear ramp
set ref_ramp 62.5e-12
set fb_ramp 20e-12

# fbclk source lag that puts the pin edges roughly together at tt
set fb_lag 21e-12

# probes
set reach 25e-12
set resolution 0.01e-12
set seed_reach 3e-12
set seed_resolution 0.1e-12
set clear 60e-12

# rough spread of the seeds' flips, which orders the seed search's probes
set seed_spread 0.6e-12

proc cycle_time {index} {
    return [expr {$::first_edge + $index * $::period}]
}

# One reference cycle for each fbclk source delay (relative to fb_lag) from cycle FIRST on, as
# PWL points, each time less SHIFT
proc feedback_points {delays {first 0} {shift 0.0}} {
    global vdd period fb_ramp fb_lag
    set points [list 0 0]
    set index $first
    foreach delay $delays {
        set rise [expr {[cycle_time $index] + $fb_lag + $delay - $shift}]
        set fall [expr {$rise + $period / 2.0}]
        lappend points $rise 0 [expr {$rise + $fb_ramp}] $vdd $fall $vdd [expr {$fall + $fb_ramp}] 0
        incr index
    }
    return [lmap value $points {format %.12g $value}]
}

# The latch start state: early at START (1 or 0). The set-reset latch has two operating points.
proc latch_state {start} {
    set early_level [expr {$start ? $::vdd : 0}]
    set late_level [expr {$start ? 0 : $::vdd}]
    return ".ic v(early)=$early_level v(xdetector.late)=$late_level\n"
}

# The circuit with the reference's first rise at REFERENCE_START, the feedback source's
# PWL POINTS and the initial conditions INITIAL
proc circuit {mismatch reference_start points initial} {
    global vdd period ref_ramp
    set body "[bench::kit_cells INVx2_ASAP7_75t_R]\n"

    # supplies
    append body "Vrefrx vdd_refrx 0 {vdd}\n"
    append body "Vbbpd vdd_bbpd 0 {vdd}\n"
    append body "Vbench vdd 0 {vdd}\n"

    # reference behind 50 ohm and the pad
    set width [expr {$period / 2.0 - $ref_ramp}]
    append body "Vreference source 0 pulse(0 {vdd} [format %.15g $reference_start] $ref_ramp $ref_ramp $width $period)\n"
    append body "Rsource source ref_pad 50\n"
    append body "Cpad ref_pad 0 20f\n"
    append body "Xreceiver ref_pad refclk vdd_refrx 0 refrx\n"
    append body "Xrefclk_logic 0 vdd refclk refclk_logic INVx2_ASAP7_75t_R\n"

    # feedback clock, one edge a cycle
    append body "Vfeedback fb_source 0 pwl([join $points { }])\n"
    append body "Xfb_first 0 vdd fb_source fb_mid INVx2_ASAP7_75t_R\n"
    append body "Xfb_second 0 vdd fb_mid fbclk INVx2_ASAP7_75t_R\n"
    append body "Xfbclk_logic 0 vdd fbclk fbclk_logic INVx2_ASAP7_75t_R\n"
    append body "Cfbclk_wire fbclk 0 2f\n"

    # detector, kick input and logic inverter on early
    append body "Xdetector refclk fbclk early vdd_bbpd 0 bbpd mm=$mismatch\n"
    append body "Nkick_n kick early 0 0 nmos_lvt l=20n nfin=2\n"
    append body "Nkick_p kick early vdd vdd pmos_lvt l=20n nfin=2\n"
    append body "Xearly_logic 0 vdd early early_logic INVx2_ASAP7_75t_R\n"
    append body $initial

    # Tighten chgtol: at its default of 1e-14 C the step control ignores fF nodes,
    # steps grow to tmax and the kit cells' parasitic nets stop converging.
    append body ".option method=trap chgtol=1e-19 trtol=3\n"
    return $body
}

# Probes step at most 50 ps. Against 20 ps, their flips moved by 0.002 ps at most, a fifth
# of the resolution, at each corner.
proc transient {stop {longest 20p} {step 0.5p}} {
    return "tran $step [format %.12g $stop] 0 $longest"
}

# The circuit for DELAYS from a latch with early at START, run once to STOP, as its own deck
proc deck {path delays mismatch start stop} {
    set body [circuit $mismatch $::first_edge [feedback_points $delays] [latch_state $start]]
    append body ".[transient $stop]\n"
    append body ".control\nrun\nset wr_singlescale\n"
    append body "wrdata $path v(refclk) v(fbclk) v(early) i(vrefrx) i(vbbpd)\nrusage everything\n.endc\n"
    return $body
}

proc simulate {name delays mismatch start stop} {
    set path [file join [bench::dir] $name.data]
    analysis_time $name [bench::run $name [deck $path $delays $mismatch $start $stop]]
    return [measure::read_wrdata $path {refclk fbclk early refrx_current bbpd_current}]
}

proc rises {name waves node count} {
    lassign [dict get $waves $node] times values
    set edges [measure::crossings $times $values $::half rise]
    if {[llength $edges] != $count} {
        error "$name: $node rose [llength $edges] times in $count cycles"
    }
    return $edges
}

# Each probe is two cycles: a clear decision of one sign, then the delay under test, so the
# detector has run a whole cycle and a latch that keeps its previous decision shows. The
# decision is the level of early at refclk's falling edge, where the logic captures it:
# 1 within 10% of vdd, 0 within 10% of ground, -1 between.
#
# The first cycle is the same for every probe after one decision, so a session runs it once as
# a prefix, and each probe starts from the prefix's node voltages at one of its time points in
# the quiet half cycle, the origin. A transient's first step is a hundredth of its print step
# and the steps double, so from restart_step they reach 50 ps at 50 ps: the probe steps on the
# prefix's grid of 50 ps steps, meets the edge's breakpoint as the two cycles in one run would,
# and repeats that run's steps through the edge. Against such runs at the same delays (291
# probes, three corners), pin skews agreed to 1e-5 ps for most and 0.0012 ps at worst.
set prefix_end [expr {[cycle_time 1] - 0.3e-9}]
set longest_step 50e-12
set restart_step 0.30517578125e-12
# The read comes 4 ns after the prefix's, within 0.1 ps.
set read_margin 1e-12

proc decision {level} {
    if {$level > 0.9 * $::vdd} {
        return 1
    } elseif {$level < 0.1 * $::vdd} {
        return 0
    }
    return -1
}

# The raw file of a run: the vector names and one list of values a time point
proc read_raw {path} {
    set handle [open $path rb]
    set names {}
    set count -1
    set points -1
    while {[gets $handle line] >= 0} {
        if {[regexp {^Flags:\s*(\S+)} $line -> flags] && $flags ne "real"} {
            close $handle
            error "$path: raw data is $flags, not real"
        }
        regexp {^No\. Variables:\s*(\d+)} $line -> count
        regexp {^No\. Points:\s*(\d+)} $line -> points
        if {[regexp {^\s+\d+\s+(\S+)\s+\S+} $line -> name]} {
            lappend names $name
        }
        if {$line eq "Binary:"} {
            break
        }
    }
    set data [read $handle]
    close $handle
    if {$count < 1 || $points < 1 || [llength $names] != $count || [lindex $names 0] ne "time"} {
        error "$path: no raw header of a transient"
    }
    if {[string length $data] != 8 * $count * $points} {
        error "$path: [string length $data] bytes of data, not $points points of $count values"
    }
    set rows {}
    for {set point 0} {$point < $points} {incr point} {
        binary scan $data @[expr {8 * $count * $point}]q$count row
        lappend rows $row
    }
    return [list $names $rows]
}

# A session is the prefix of one mismatch and previous decision, then one ngspice process that
# holds the probe circuit and runs each probe as its own transient, with the feedback source
# altered in between. It reads commands from a pipe; each command ends with an echo of a token
# that marks its output's end.
set sessions [dict create]
set analysis_seconds 0.0

proc analysis_time {name output} {
    if {![regexp {Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)} $output -> seconds]} {
        error "$name: ngspice printed no analysis time"
    }
    set ::analysis_seconds [expr {$::analysis_seconds + $seconds}]
    return $seconds
}

proc session_open {key mismatch before} {
    global sessions half period prefix_end longest_step
    set name [join $key .].session
    set folder [bench::dir]

    # the prefix, from a latch set the other way to a clear decision of sign BEFORE
    set previous [expr {$before ? -$::clear : $::clear}]
    set data [file join $folder $name.prefix.data]
    set raw [file join $folder $name.prefix.raw]
    file delete $data $raw
    set body [circuit $mismatch $::first_edge [feedback_points [list $previous]] [latch_state [expr {!$before}]]]
    append body ".control\n[transient $prefix_end $longest_step]\nset wr_singlescale\n"
    append body "wrdata $data v(refclk) v(fbclk) v(early) v(fb_source)\n"
    append body "set filetype=binary\nwrite $raw\nrusage everything\n.endc\n"
    analysis_time $name.prefix [bench::run $name.prefix $body]

    set waves [measure::read_wrdata $data {refclk fbclk early fb_source}]
    lassign [dict get $waves fb_source] times values
    if {[lindex $times end] < $prefix_end * (1 - 1e-9)} {
        error "$name.prefix: the transient ended at [lindex $times end] s, before $prefix_end s"
    }
    set want [expr {[cycle_time 0] + $::fb_lag + $previous + $::fb_ramp / 2.0}]
    set found [measure::crossings $times $values $half rise]
    if {[llength $found] != 1 || abs([lindex $found 0] - $want) > 1e-15} {
        error "$name.prefix: fb_source rose at $found s, not once at $want s"
    }
    set reference [rises $name.prefix $waves refclk 1]
    set feedback [rises $name.prefix $waves fbclk 1]
    lassign [dict get $waves refclk] times values
    set falls [measure::crossings $times $values $half fall]
    if {[llength $falls] != 1 || [lindex $falls 0] < [lindex $reference 0]} {
        error "$name.prefix: refclk fell [llength $falls] times in one cycle"
    }
    lassign [dict get $waves early] times values
    set level [measure::value_at $times $values [lindex $falls 0]]
    if {[decision $level] != $before} {
        error "$name.prefix: early read [format %.3f $level] V after a clear [expr {$before ? "early" : "late"}] input"
    }

    # origin: the last point two 50 ps steps lead to, clear of the steps that meet the end
    lassign [read_raw $raw] names rows
    file delete $raw
    set times [lmap row $rows {lindex $row 0}]
    set origin ""
    for {set index [expr {[llength $times] - 1}]} {$index >= 2} {incr index -1} {
        set time [lindex $times $index]
        set last [expr {$time - [lindex $times $index-1]}]
        set before_last [expr {[lindex $times $index-1] - [lindex $times $index-2]}]
        if {$time <= $prefix_end - 120e-12 && abs($last - $longest_step) < 1e-18 && abs($before_last - $longest_step) < 1e-18} {
            set origin $time
            break
        }
        if {$time < [cycle_time 0] + $period / 2.0} {
            break
        }
    }
    if {$origin eq ""} {
        error "$name.prefix: no two steps of [expr {$longest_step * 1e12}] ps in the quiet half cycle"
    }
    set initial ""
    foreach vector $names value [lindex $rows $index] {
        # circuit nodes less driven ones; device-internal nodes follow
        if {![regexp {^v\(([^#]+)\)$} $vector -> node] || $node in {vdd vdd_refrx vdd_bbpd source fb_source}} {
            continue
        }
        append initial ".ic v($node)=[format %.17g $value]\n"
    }
    if {![string match "*v(early)=*" $initial] || ![string match "*v(xdetector.late)=*" $initial]} {
        error "$name.prefix: the raw data holds no latch nodes"
    }

    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "* $name at corner [bench::corner], from the prefix at [format %.17g $origin] s"
    puts $handle ".include \"[bench::env_path SIGNOFF_HEADER]\""
    puts $handle ".include \"[bench::env_path SIGNOFF_NETLIST]\""
    puts -nonewline $handle [circuit $mismatch [expr {[cycle_time 1] - $origin}] [feedback_points {0} 1 $origin] $initial]
    puts $handle ".save v(refclk) v(fbclk) v(early) v(fb_source)"
    puts $handle ".end"
    close $handle
    # stdbuf keeps ngspice's output line by line through the pipe
    set pipe [open |[list stdbuf -oL -eL ngspice -p $deck 2>@1] r+]
    fconfigure $pipe -buffering line
    set log [open [file join $folder $name.log] w]
    set stop [expr {[lindex $falls 0] + $period + $::read_margin - $origin}]
    set pin [expr {[lindex $feedback 0] - [lindex $reference 0]}]
    dict set sessions $key [dict create name $name pipe $pipe log $log count 0 origin $origin stop $stop \
        previous $previous pin $pin]
    session_command $key "set wr_singlescale"
    return $key
}

proc session_command {key text} {
    global sessions
    set session [dict get $sessions $key]
    dict with session {}
    set token "end_of_command_[incr count]"
    dict set sessions $key count $count
    puts $pipe $text
    puts $pipe "echo $token"
    set output ""
    while {1} {
        if {[gets $pipe line] < 0} {
            puts -nonewline $log $output
            close $log
            error "$name: ngspice ended before command $count finished; see its log"
        }
        if {$line eq $token} {
            break
        }
        append output $line \n
    }
    puts -nonewline $log $output
    flush $log
    # the log checks of a single run, less its check that a run ended, which the data replaces
    bench::check_log $name "$output\nNote: Simulation executed" [file join [bench::dir] $name.log] {}
    return $output
}

proc session_close {key} {
    global sessions
    set output [session_command $key "rusage everything"]
    set seconds [analysis_time [dict get $sessions $key name] $output]
    set session [dict get $sessions $key]
    puts [dict get $session pipe] quit
    catch {close [dict get $session pipe]}
    close [dict get $session log]
    dict unset sessions $key
    return $seconds
}

# The probe's cycle from the origin as one transient of the session
proc session_simulate {key run delay} {
    global longest_step
    set path [file join [bench::dir] $run.data]
    file delete $path
    set origin [dict get $::sessions $key origin]
    set stop [dict get $::sessions $key stop]
    set points [feedback_points [list $delay] 1 $origin]
    session_command $key [join [list \
        "alter @vfeedback\[pwl\] = \[ [join $points { }] \]" \
        [transient $stop [format %.12g $longest_step] [format %.12g $::restart_step]] \
        "wrdata $path v(refclk) v(fbclk) v(early) v(fb_source)" \
        "destroy all"] \n]
    set waves [measure::read_wrdata $path {refclk fbclk early fb_source}]

    # The data must reach the stop, and the source must carry this probe's edge.
    lassign [dict get $waves fb_source] times values
    if {[lindex $times end] < $stop * (1 - 1e-9)} {
        error "$run: the transient ended at [lindex $times end] s, before $stop s"
    }
    set rise [expr {[cycle_time 1] + $::fb_lag + $delay - $origin}]
    set found [measure::crossings $times $values $::half rise]
    set want [expr {$rise + $::fb_ramp / 2.0}]
    if {[llength $found] != 1 || abs([lindex $found 0] - $want) > 1e-15} {
        error "$run: fb_source rose at $found s, not once at $want s; the source was not altered"
    }

    # first breakpoint met from the prefix's grid
    set edge [expr {min([cycle_time 1] - $origin, $rise)}]
    set grid [expr {$longest_step * ceil($edge / $longest_step - 1e-9) - $longest_step}]
    set index [lsearch -sorted -real -bisect $times [expr {$edge - 1e-18}]]
    if {$index < 1 || abs([lindex $times $index] - $grid) > 1e-18 || abs([lindex $times $index+1] - $edge) > 1e-18} {
        return -code error -errorcode {DETECTOR OFF_GRID} \
            "$run: the probe met the edge at [format %.6g $edge] s from [lindex $times $index] s, not from the prefix's grid point [format %.6g $grid] s"
    }
    return $waves
}

# The probe as both cycles in one run, from the prefix's start, with the prefix's and the
# probe's longest step; its waves from the session's origin on, timed from it
proc whole_simulate {key mismatch before run delay} {
    set session [dict get $::sessions $key]
    set origin [dict get $session origin]
    set path [file join [bench::dir] $run.whole.data]
    set body [circuit $mismatch $::first_edge [feedback_points [list [dict get $session previous] $delay]] \
        [latch_state [expr {!$before}]]]
    append body ".control\n[transient [expr {[dict get $session stop] + $origin}] $::longest_step]\n"
    append body "set wr_singlescale\nwrdata $path v(refclk) v(fbclk) v(early) v(fb_source)\nrusage everything\n.endc\n"
    analysis_time $run.whole [bench::run $run.whole $body]
    set waves [measure::read_wrdata $path {refclk fbclk early fb_source}]
    dict for {node wave} $waves {
        lassign $wave times values
        set index [expr {max(0, [lsearch -sorted -real -bisect $times $origin])}]
        dict set waves $node [list [lmap time [lrange $times $index end] {expr {$time - $origin}}] [lrange $values $index end]]
    }
    return $waves
}

# Source DELAY after a clear decision BEFORE; returns {pin decision}, pin being fbclk against
# refclk at the detector's pins. A probe whose restart left the prefix's grid runs again as
# both cycles in one run.
set probes [dict create]
set runs 0
set whole_runs 0

proc probe {name mismatch before delay} {
    global probes runs half
    set key [list $name $before $delay]
    if {[dict exists $probes $key]} {
        return [dict get $probes $key]
    }
    set run $name.[incr runs]
    set session [list $name $before]
    if {![dict exists $::sessions $session]} {
        session_open $session $mismatch $before
    }
    if {[catch {session_simulate $session $run $delay} waves options]} {
        if {[dict get $options -errorcode] ne {DETECTOR OFF_GRID}} {
            return -options $options $waves
        }
        puts stderr "$waves; run again as both cycles in one run"
        incr ::whole_runs
        set waves [whole_simulate $session $mismatch $before $run $delay]
    }
    set reference [rises $run $waves refclk 1]
    set feedback [rises $run $waves fbclk 1]

    lassign [dict get $waves refclk] times values
    set falls [measure::crossings $times $values $half fall]
    if {[llength $falls] != 1 || [lindex $falls 0] < [lindex $reference 0]} {
        error "$run: refclk fell [llength $falls] times in one cycle"
    }
    lassign [dict get $waves early] times values
    lassign [measure::values_at $times $values [list [lindex $times 0] [lindex $falls 0]]] first second
    if {[decision $first] != $before} {
        error "$run: early started at [format %.3f $first] V after a clear [expr {$before ? "early" : "late"}] decision"
    }
    set result [list [expr {[lindex $feedback 0] - [lindex $reference 0]}] [decision $second]]
    dict set probes $key $result
    return $result
}

proc early_settled {name mismatch delay} {
    return [expr {[lindex [probe $name $mismatch 0 $delay] 1] == 1}]
}

proc late_settled {name mismatch delay} {
    return [expr {[lindex [probe $name $mismatch 1 $delay] 1] == 0}]
}

proc pin {name before delay} {
    return [lindex [dict get $::probes [list $name $before $delay]] 0]
}

# Boundary of PREDICATE by source delay around CENTER: the pair of delays that brackets it.
# A bracket that misses is widened eight times, once.
proc boundary {predicate name mismatch center reach resolution} {
    foreach span [list $reach [expr {8 * $reach}]] {
        set low [expr {$center - $span}]
        set high [expr {$center + $span}]
        if {![catch {measure::bisect [list $predicate $name $mismatch] $low $high $resolution} pair options]} {
            return $pair
        }
        if {[dict get $options -errorcode] ne {MEASURE BISECT} || ![string match {*at both LOW*} $pair]} {
            return -options $options $pair
        }
    }
    error "$name: early does not flip between source delays [expr {$low * 1e12}] and [expr {$high * 1e12}] ps"
}

# The search on the grid of plain bisection. Bisection from CENTER +- REACH to RESOLUTION only
# ever probes the points low + k (high - low) / 2^n, and with one flip it ends on the pair of
# neighbours that brackets it. The search below finds that pair with fewer probes: it takes the
# ends' values as known (PREDICATE is LOW_VALUE at the low end) and probes them only if the pair
# reaches one, it can start beside a GUESS pair, and it can split by a prior spread in place of
# the middle. Whenever the ends do not bracket the flip as expected, plain bisection, widening
# included, takes over and reuses every probe already run.
proc grid_steps {reach resolution} {
    set width [expr {2.0 * $reach}]
    set steps 0
    while {$width > $resolution} {
        set width [expr {$width / 2.0}]
        incr steps
    }
    return $steps
}

# delay of grid point INDEX, by the same halvings as measure::bisect so the numbers agree bit for bit
proc grid_delay {low high steps index} {
    set low_index 0
    set high_index [expr {1 << $steps}]
    while {1} {
        if {$index == $low_index} {
            return $low
        } elseif {$index == $high_index} {
            return $high
        }
        set middle_index [expr {($low_index + $high_index) / 2}]
        set middle [expr {($low + $high) / 2.0}]
        if {$index <= $middle_index} {
            set high_index $middle_index
            set high $middle
        } else {
            set low_index $middle_index
            set low $middle
        }
    }
}

proc grid_index {low high steps delay} {
    set count [expr {1 << $steps}]
    set index [expr {int(round(($delay - $low) / ($high - $low) * $count))}]
    if {$index < 0 || $index > $count || [grid_delay $low $high $steps $index] != $delay} {
        return -1
    }
    return $index
}

proc fast_boundary {predicate name mismatch center reach resolution low_value {guess {}} {spread 0.0}} {
    set low [expr {$center - $reach}]
    set high [expr {$center + $reach}]
    set steps [grid_steps $reach $resolution]
    set count [expr {1 << $steps}]
    set command [list $predicate $name $mismatch]
    set known [dict create]
    set test {{index} {
        upvar known known low low high high steps steps command command
        if {![dict exists $known $index]} {
            dict set known $index [{*}$command [grid_delay $low $high $steps $index]]
        }
        return [dict get $known $index]
    }}

    # a bracket of indices whose low end reads LOW_VALUE and whose high end does not
    set bottom 0
    set top $count

    # From a guess, gallop away from it in steps that double. A guess off this grid, from a
    # widened search, is not used.
    set start -1
    if {[llength $guess] == 2} {
        set start [grid_index $low $high $steps [lindex $guess 0]]
    }
    if {$start >= 0 && [apply $test $start] == $low_value} {
        set bottom $start
        set step 1
        while {$bottom + $step < $count} {
            set next [expr {$bottom + $step}]
            if {[apply $test $next] != $low_value} {
                set top $next
                break
            }
            set bottom $next
            set step [expr {2 * $step}]
        }
    } elseif {$start >= 0} {
        set top $start
        set step 1
        while {$top - $step > 0} {
            set next [expr {$top - $step}]
            if {[apply $test $next] == $low_value} {
                set bottom $next
                break
            }
            set top $next
            set step [expr {2 * $step}]
        }
    }

    while {$top - $bottom > 1} {
        set split [expr {($bottom + $top) / 2}]
        if {$spread > 0} {
            # split the cells' prior weight in half, a normal spread about the centre
            # on a floor that keeps a search in the tails near plain bisection
            set scale [expr {$spread / (($high - $low) / $count)}]
            set total 0.0
            set weights {}
            for {set cell $bottom} {$cell < $top} {incr cell} {
                set z [expr {($cell + 0.5 - $count / 2.0) / $scale}]
                set weight [expr {exp(-0.5 * $z * $z) + 0.05}]
                lappend weights $weight
                set total [expr {$total + $weight}]
            }
            set sum 0.0
            set best_gap $total
            for {set cell $bottom} {$cell < $top - 1} {incr cell} {
                set sum [expr {$sum + [lindex $weights [expr {$cell - $bottom}]]}]
                set gap [expr {abs(2.0 * $sum - $total)}]
                if {$gap < $best_gap} {
                    set best_gap $gap
                    set split [expr {$cell + 1}]
                }
            }
        }
        if {[apply $test $split] == $low_value} {
            set bottom $split
        } else {
            set top $split
        }
    }
    if {[apply $test $bottom] == $low_value && [apply $test $top] != $low_value} {
        return [list [grid_delay $low $high $steps $bottom] [grid_delay $low $high $steps $top]]
    }
    return [boundary $predicate $name $mismatch $center $reach $resolution]
}

proc middle {name before pair} {
    return [expr {([pin $name $before [lindex $pair 0]] + [pin $name $before [lindex $pair 1]]) / 2.0}]
}

# The pins follow the source one for one, so the prefix's clear cycle tells where they meet,
# and the search starts from the grid point nearest to it.
set session [session_open [list nominal 0] 0 0]
set meet [expr {[dict get $sessions $session previous] - [dict get $sessions $session pin]}]
set steps [grid_steps $reach $resolution]
set index [expr {int(round(($meet + $reach) / (2.0 * $reach) * (1 << $steps)))}]
set index [expr {min(max($index, 1), (1 << $steps) - 2)}]
set guess [list [grid_delay -$reach $reach $steps $index] [grid_delay -$reach $reach $steps [expr {$index + 1}]]]
# Offset: the mean of the flips seen after either decision. Window: the span of both
# brackets, from the lower of their clean ends to the higher, so slow settling or a latch that
# keeps the previous decision widens it. Two clean flips give the resolution or a little more.
set early_pair [fast_boundary early_settled nominal 0 0.0 $reach $resolution 1 $guess]
session_close [list nominal 0]
set late_pair [fast_boundary late_settled nominal 0 0.0 $reach $resolution 0 $early_pair]
session_close [list nominal 1]
set offset [expr {([middle nominal 0 $early_pair] + [middle nominal 1 $late_pair]) / 2.0}]
set ends [list [pin nominal 0 [lindex $early_pair 0]] [pin nominal 0 [lindex $early_pair 1]] \
    [pin nominal 1 [lindex $late_pair 0]] [pin nominal 1 [lindex $late_pair 1]]]
set window [expr {[tcl::mathfunc::max {*}$ends] - [tcl::mathfunc::min {*}$ends]}]
puts stderr "early flips between [join [lmap value [lrange $ends 0 1] {format %.4f [expr {$value * 1e12}]}] { and }] ps after a late decision,\
    late between [join [lmap value [lrange $ends 2 3] {format %.4f [expr {$value * 1e12}]}] { and }] ps after an early one, $runs runs"

# 5 ps either side of the flip, after a clear early decision
set flip [expr {([lindex $early_pair 0] + [lindex $early_pair 1] + [lindex $late_pair 0] + [lindex $late_pair 1]) / 4.0}]
set delays [list [expr {-$clear}]]
foreach side {5e-12 -5e-12 5e-12 -5e-12} {
    lappend delays [expr {$flip + $side}]
}
set count [llength $delays]
set waves [simulate nominal.sides $delays 0 1 [cycle_time $count]]

# early toggles on each of the last four cycles
set first 1
set last [expr {$count - 1}]
set reference [rises nominal.sides $waves refclk $count]
lassign [dict get $waves early] times values
set outputs [measure::crossings $times $values $half both]
set clock_to_early 0.0
for {set index $first} {$index <= $last} {incr index} {
    set edge [lindex $reference $index]
    set output [lsearch -inline -sorted -real -bisect $outputs [cycle_time [expr {$index + 1}]]]
    if {$output eq "" || $output < $edge} {
        error "early did not follow a 5 ps input in cycle $index"
    }
    set clock_to_early [expr {max($clock_to_early, $output - $edge)}]
}
if {$clock_to_early > 1e-9} {
    error "early took [expr {$clock_to_early * 1e12}] ps to follow a 5 ps input"
}

# supply power over the same four cycles
set from [cycle_time $first]
set to [cycle_time [expr {$last + 1}]]
lassign [dict get $waves refrx_current] times values
set refrx_power [expr {-$vdd * [measure::average $times $values $from $to]}]
lassign [dict get $waves bbpd_current] times values
set bbpd_power [expr {-$vdd * [measure::average $times $values $from $to]}]

# The corner header already fixes a seed, and ngspice keeps the first seed option it
# reads, so each seed runs with a copy of the header that carries its own.
set corner_header [bench::param header]
set handle [open $corner_header]
set header_text [read $handle]
close $handle
regsub -all -line {^\.option\s+seed=\S+\s*$} $header_text {} header_text

# Each seed's offset is its flip after an early decision, to 0.1 ps.
set offsets {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    set path [file join [bench::dir] header.seed$seed.spice]
    set handle [open $path w]
    puts $handle ".option seed=$seed"
    puts -nonewline $handle $header_text
    close $handle
    set ::env(SIGNOFF_HEADER) $path
    lappend offsets [middle seed$seed 1 [fast_boundary late_settled seed$seed 1 $flip $seed_reach $seed_resolution 0 {} $seed_spread]]
    session_close [list seed$seed 1]
}
set ::env(SIGNOFF_HEADER) $corner_header

set sum 0.0
foreach value $offsets {
    set sum [expr {$sum + $value}]
}
set mean [expr {$sum / $seeds}]
set squares 0.0
foreach value $offsets {
    set squares [expr {$squares + ($value - $mean) ** 2}]
}
set sigma [expr {sqrt($squares / ($seeds - 1))}]
puts stderr "seed offsets (ps): [lmap value $offsets {format %.2f [expr {$value * 1e12}]}]"
puts stderr "$runs probes ($whole_runs run again in one run), [format %.1f $analysis_seconds] s of ngspice analysis in all runs"

bench::figure offset_ps [expr {$offset * 1e12}]
bench::figure offset_abs_ps [expr {abs($offset) * 1e12}]
bench::figure window_ps [expr {$window * 1e12}]
bench::figure clk_to_early_ps [expr {$clock_to_early * 1e12}]
bench::figure refrx_power_mw [expr {$refrx_power * 1e3}]
bench::figure bbpd_power_mw [expr {$bbpd_power * 1e3}]
bench::figure offset_sigma_ps [expr {$sigma * 1e12}]
bench::figure whole_probe_runs $whole_runs
