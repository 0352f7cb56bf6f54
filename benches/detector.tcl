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

proc cycle_time {index} {
    return [expr {$::first_edge + $index * $::period}]
}

# Cycle 0 is a clear early decision, then one cycle for each fbclk source delay
# (relative to fb_lag).
proc deck {path delays mismatch} {
    global vdd half period first_edge ref_ramp fb_ramp fb_lag
    set count [expr {[llength $delays] + 1}]
    set body "[bench::kit_cells INVx2_ASAP7_75t_R]\n"

    # supplies
    append body "Vrefrx vdd_refrx 0 {vdd}\n"
    append body "Vbbpd vdd_bbpd 0 {vdd}\n"
    append body "Vbench vdd 0 {vdd}\n"

    # reference behind 50 ohm and the pad
    set width [expr {$period / 2.0 - $ref_ramp}]
    append body "Vreference source 0 pulse(0 {vdd} $first_edge $ref_ramp $ref_ramp $width $period)\n"
    append body "Rsource source ref_pad 50\n"
    append body "Cpad ref_pad 0 20f\n"
    append body "Xreceiver ref_pad refclk vdd_refrx 0 refrx\n"
    append body "Xrefclk_logic 0 vdd refclk refclk_logic INVx2_ASAP7_75t_R\n"

    # feedback clock, one edge a cycle
    set points [list 0 0]
    set index 0
    foreach delay [concat -30e-12 $delays] {
        set rise [expr {[cycle_time $index] + $fb_lag + $delay}]
        set fall [expr {$rise + $period / 2.0}]
        lappend points $rise 0 [expr {$rise + $fb_ramp}] $vdd $fall $vdd [expr {$fall + $fb_ramp}] 0
        incr index
    }
    append body "Vfeedback fb_source 0 pwl([join [lmap value $points {format %.12g $value}] { }])\n"
    append body "Xfb_first 0 vdd fb_source fb_mid INVx2_ASAP7_75t_R\n"
    append body "Xfb_second 0 vdd fb_mid fbclk INVx2_ASAP7_75t_R\n"
    append body "Xfbclk_logic 0 vdd fbclk fbclk_logic INVx2_ASAP7_75t_R\n"
    append body "Cfbclk_wire fbclk 0 2f\n"

    # detector, kick input and logic inverter on early
    append body "Xdetector refclk fbclk early vdd_bbpd 0 bbpd mm=$mismatch\n"
    append body "Nkick_n kick early 0 0 nmos_lvt l=20n nfin=2\n"
    append body "Nkick_p kick early vdd vdd pmos_lvt l=20n nfin=2\n"
    append body "Xearly_logic 0 vdd early early_logic INVx2_ASAP7_75t_R\n"

    # Tighten chgtol: at its default of 1e-14 C the step control ignores fF nodes,
    # steps grow to tmax and the kit cells' parasitic nets stop converging.
    append body ".option method=trap chgtol=1e-19 trtol=3\n"
    append body ".tran 0.5p [cycle_time $count] 0 20p\n"

    append body ".control\nrun\nset wr_singlescale\n"
    append body "wrdata $path v(refclk) v(fbclk) v(early) i(vrefrx) i(vbbpd)\n.endc\n"
    return $body
}

proc simulate {name delays mismatch} {
    set path [file join [bench::dir] $name.data]
    bench::run $name [deck $path $delays $mismatch]
    return [measure::read_wrdata $path {refclk fbclk early refrx_current bbpd_current}]
}

# Rising refclk edges at the pin, one a cycle
proc reference_edges {name waves count} {
    lassign [dict get $waves refclk] times values
    set edges [measure::crossings $times $values $::half rise]
    if {[llength $edges] != $count} {
        error "$name: refclk rose [llength $edges] times in $count cycles"
    }
    return $edges
}

# One record {source pin decision} a cycle; decision 1 early, 0 late, -1 not clean,
# judged from 1 ns after the edge to the next cycle
proc decisions {name waves delays} {
    global vdd half
    set count [expr {[llength $delays] + 1}]
    set reference [reference_edges $name $waves $count]
    lassign [dict get $waves fbclk] times values
    set feedback [measure::crossings $times $values $half rise]
    if {[llength $feedback] != $count} {
        error "$name: fbclk rose [llength $feedback] times in $count cycles"
    }
    set pins [measure::phase_errors $reference $feedback]
    lassign [dict get $waves early] times values
    set records {}
    set index 0
    foreach delay $delays {
        incr index
        set from [expr {[lindex $reference $index] + 1e-9}]
        set to [expr {[cycle_time [expr {$index + 1}]] - 50e-12}]
        set levels [lindex [measure::window $times $values $from $to] 1]
        if {[tcl::mathfunc::min {*}$levels] > 0.9 * $vdd} {
            set decision 1
        } elseif {[tcl::mathfunc::max {*}$levels] < 0.1 * $vdd} {
            set decision 0
        } else {
            set decision -1
        }
        lappend records [list $delay [lindex $pins $index] $decision]
    }
    return $records
}

proc sweep {name delays mismatch} {
    return [decisions $name [simulate $name $delays $mismatch] $delays]
}

# Last clean early and first clean late by pin delay; early must not come back.
proc bracket {name records} {
    set below {}
    set above {}
    foreach record [lsort -real -index 1 $records] {
        set decision [lindex $record 2]
        if {$decision == 1} {
            if {$above ne ""} {
                error "$name: early again at [format %.4f [expr {[lindex $record 1] * 1e12}]] ps after a late decision"
            }
            set below $record
        } elseif {$decision == 0 && $above eq ""} {
            set above $record
        }
    }
    if {$below eq "" || $above eq ""} {
        set pins [lmap record $records {lindex $record 1}]
        error "$name: early does not flip between [tcl::mathfunc::min {*}$pins] and [tcl::mathfunc::max {*}$pins] s"
    }
    return [list $below $above]
}

# Source delays that land on pin targets. The pin-minus-source skew drifts a little with
# the delay, so it is taken from the two known records nearest the targets' middle.
proc placed {records targets} {
    set middle [expr {([tcl::mathfunc::min {*}$targets] + [tcl::mathfunc::max {*}$targets]) / 2.0}]
    set nearest [lsort -real -index 0 [lmap record $records {
        list [expr {abs([lindex $record 1] - $middle)}] [expr {[lindex $record 1] - [lindex $record 0]}]
    }]]
    set skew [expr {([lindex $nearest 0 1] + [lindex $nearest [expr {min(1, [llength $nearest] - 1)}] 1]) / 2.0}]
    return [lmap target $targets {expr {$target - $skew}}]
}

# count points from one to the other, both ends included
proc spaced {from to count} {
    set step [expr {($to - $from) / ($count - 1)}]
    set list {}
    for {set index 0} {$index < $count} {incr index} {
        lappend list [expr {$from + $index * $step}]
    }
    return $list
}

# Flip to 0.1 ps: a coarse sweep around a pin delay (eight times wider if it misses),
# then up to nine points inside the bracket a run. Known records give the source delays
# for pin targets; with none the targets are taken as source delays.
proc locate {name center span step mismatch known} {
    set count [expr {int(round(2 * $span / $step)) + 1}]
    set targets [spaced [expr {$center - $span}] [expr {$center + $span}] $count]
    if {[llength $known] > 0} {
        set targets [placed $known $targets]
    }
    set records [sweep $name.coarse $targets $mismatch]
    if {[catch {bracket $name.coarse $records}]} {
        set targets [spaced [expr {$center - 8 * $span}] [expr {$center + 8 * $span}] 17]
        lappend records {*}[sweep $name.wide [placed $records $targets] $mismatch]
    }
    set pass 0
    while 1 {
        lassign [bracket $name $records] below above
        set width [expr {[lindex $above 1] - [lindex $below 1]}]
        if {$width < 0.11e-12} {
            return $records
        }
        if {[incr pass] > 4} {
            error "$name: the bracket is still [expr {$width * 1e12}] ps wide after four passes"
        }
        set count [expr {max(1, min(9, int(ceil($width / 0.1e-12)) - 1))}]
        set inner [lrange [spaced [lindex $below 1] [lindex $above 1] [expr {$count + 2}]] 1 end-1]
        lappend records {*}[sweep $name.fine$pass [placed $records $inner] $mismatch]
    }
}

proc midpoint {pair} {
    return [expr {([lindex $pair 0 1] + [lindex $pair 1 1]) / 2.0}]
}

# nominal flip to 0.1 ps
set records [locate nominal 0 10e-12 2e-12 0 {}]
set pair [bracket nominal $records]
set flip [midpoint $pair]

# 10 fs steps up through the bracket, a step beyond at each end, and back down; then
# 5 ps either side for delay and power
set up [placed $records [spaced [expr {[lindex $pair 0 1] - 0.01e-12}] [expr {[lindex $pair 1 1] + 0.01e-12}] 13]]
set sides [placed $records [list [expr {$flip + 5e-12}] [expr {$flip - 5e-12}] [expr {$flip + 5e-12}] [expr {$flip - 5e-12}]]]
set delays [concat $up [lreverse $up] $sides]
set waves [simulate nominal.finest $delays 0]
set finest [decisions nominal.finest $waves $delays]
set rising [lrange $finest 0 [expr {[llength $up] - 1}]]
set falling [lrange $finest [llength $up] [expr {2 * [llength $up] - 1}]]

# Offset: mean of the flips seen from either side. Window: from the lowest delay that is
# not a clean early to the highest that is not a clean late, widened by a step each way;
# a clean flip between neighbours leaves just one step, an upper bound.
set offset [expr {([midpoint [bracket nominal.rising $rising]] + [midpoint [bracket nominal.falling $falling]]) / 2.0}]
set pins [lsort -real [lmap record [concat $rising $falling] {lindex $record 1}]]
set step [expr {([lindex $pins end] - [lindex $pins 0]) / ([llength $up] - 1)}]
set not_early {}
set not_late {}
foreach record [concat $rising $falling] {
    lassign $record source pin decision
    if {$decision != 1} {
        lappend not_early $pin
    }
    if {$decision != 0} {
        lappend not_late $pin
    }
}
set window [expr {[tcl::mathfunc::max {*}$not_late] - [tcl::mathfunc::min {*}$not_early] + 2 * $step}]

# early toggles on each of the last four cycles
set first [expr {2 * [llength $up] + 1}]
set last [expr {$first + 3}]
set reference [reference_edges nominal.finest $waves [expr {[llength $delays] + 1}]]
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

set offsets {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    set path [file join [bench::dir] header.seed$seed.spice]
    set handle [open $path w]
    puts $handle ".option seed=$seed"
    puts -nonewline $handle $header_text
    close $handle
    set ::env(SIGNOFF_HEADER) $path
    set seeded [locate seed$seed $offset 3e-12 1e-12 1 $records]
    lappend offsets [midpoint [bracket seed$seed $seeded]]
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

bench::figure offset_ps [expr {$offset * 1e12}]
bench::figure offset_abs_ps [expr {abs($offset) * 1e12}]
bench::figure window_ps [expr {$window * 1e12}]
bench::figure clk_to_early_ps [expr {$clock_to_early * 1e12}]
bench::figure refrx_power_mw [expr {$refrx_power * 1e3}]
bench::figure bbpd_power_mw [expr {$bbpd_power * 1e3}]
bench::figure offset_sigma_ps [expr {$sigma * 1e12}]
