# Detector bench: refrx and bbpd offset, window, delay and power
lappend auto_path [file join [pwd] tcl]
package require schooner::bench

set vdd [bench::param vdd]
set half [expr {$vdd / 2.0}]
set period 4e-9
set first_edge 1e-9
set ref_ramp 62.5e-12
set fb_ramp 20e-12
set seeds 20

# fbclk source lag that puts the pin edges roughly together at tt
set fb_lag 21e-12

proc cycle_time {index} {
    return [expr {$::first_edge + $index * $::period}]
}

# Deck for one run: cycle 0 is a clear early decision, then one cycle per delay.
# Delays are the fbclk source's, relative to the nominal alignment.
proc deck {delays mismatch seed {timed {}}} {
    global vdd period first_edge ref_ramp fb_ramp fb_lag half
    set count [expr {[llength $delays] + 1}]
    set stop [cycle_time $count]

    set body ""
    if {$seed ne ""} {
        append body ".option seed=$seed\n"
    }
    append body "[bench::kit_cells INVx2_ASAP7_75t_R]\n"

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

    # feedback clock, one edge a cycle at its own delay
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
    append body "Cfbclk_wire fbclk 0 3f\n"

    # detector, kick input and logic inverter on early
    append body "Xdetector refclk fbclk early vdd_bbpd 0 bbpd mm=$mismatch\n"
    append body "Nkick_n kick early 0 0 nmos_lvt l=20n nfin=2\n"
    append body "Nkick_p kick early vdd vdd pmos_lvt l=20n nfin=2\n"
    append body "Xearly_logic 0 vdd early early_logic INVx2_ASAP7_75t_R\n"

    # trap with a tight charge tolerance; the default of 1e-14 C lets steps run over fF nodes
    append body ".option method=trap chgtol=1e-19 trtol=1\n"
    append body ".tran 0.5p $stop 0 20p\n"
    append body ".control\nrun\n"
    for {set index 1} {$index < $count} {incr index} {
        set edge [cycle_time $index]
        set rise [expr {$index + 1}]
        append body "meas tran delay$index trig v(refclk) val=$half rise=$rise targ v(fbclk) val=$half rise=$rise\n"
        append body "meas tran low$index min v(early) from=[expr {$edge + 1e-9}] to=[expr {$edge + $period - 50e-12}]\n"
        append body "meas tran high$index max v(early) from=[expr {$edge + 1e-9}] to=[expr {$edge + $period - 50e-12}]\n"
    }

    # delay to early and supply current over the cycles named in timed
    foreach index $timed {
        set edge [cycle_time $index]
        append body "meas tran clock_to_early$index trig v(refclk) val=$half rise=[expr {$index + 1}] targ v(early) val=$half cross=1 td=$edge\n"
    }
    if {[llength $timed] > 0} {
        set from [cycle_time [lindex $timed 0]]
        set to [cycle_time [expr {[lindex $timed end] + 1}]]
        append body "meas tran current_refrx avg i(vrefrx) from=$from to=$to\n"
        append body "meas tran current_bbpd avg i(vbbpd) from=$from to=$to\n"
    }
    append body ".endc\n"
    return $body
}

# One record per delay {source pin decision}, decision 1 early, 0 late, -1 not clean
proc decisions {values delays} {
    global vdd
    set records {}
    for {set index 1} {$index <= [llength $delays]} {incr index} {
        set low [bench::value $values low$index]
        set high [bench::value $values high$index]
        if {$low > 0.9 * $vdd} {
            set decision 1
        } elseif {$high < 0.1 * $vdd} {
            set decision 0
        } else {
            set decision -1
        }
        lappend records [list [lindex $delays [expr {$index - 1}]] [bench::value $values delay$index] $decision]
    }
    return $records
}

# Last clean early and first clean late of an ascending sweep, or an error
proc bracket {name records} {
    set below {}
    set above {}
    foreach record $records {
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
        error "$name: early does not flip between [lindex $records 0 1] and [lindex $records end 1] s"
    }
    return [list $below $above]
}

# Source delays for pin targets, from the pin-minus-source skew of an earlier run
proc placed {records targets} {
    set skew 0.0
    foreach record $records {
        set skew [expr {$skew + [lindex $record 1] - [lindex $record 0]}]
    }
    set skew [expr {$skew / [llength $records]}]
    return [lmap target $targets {expr {$target - $skew}}]
}

proc spaced {from to count} {
    set step [expr {($to - $from) / ($count - 1)}]
    set list {}
    for {set index 0} {$index < $count} {incr index} {
        lappend list [expr {$from + $index * $step}]
    }
    return $list
}

# Coarse and 0.1 ps sweeps around center; returns the fine bracket
proc locate {name center span step mismatch seed} {
    set count [expr {int(round(2 * $span / $step)) + 1}]
    set delays [spaced [expr {$center - $span}] [expr {$center + $span}] $count]
    set coarse [decisions [bench::values [bench::run $name.coarse [deck $delays $mismatch $seed]]] $delays]
    lassign [bracket $name.coarse $coarse] below above
    set count [expr {int(round(([lindex $above 1] - [lindex $below 1]) / 0.1e-12)) + 1}]
    set delays [placed $coarse [spaced [lindex $below 1] [lindex $above 1] $count]]
    set fine [decisions [bench::values [bench::run $name.fine [deck $delays $mismatch $seed]]] $delays]
    return [list $fine [bracket $name.fine $fine]]
}

# nominal flip
lassign [locate nominal 0 20e-12 2e-12 0 ""] fine fine_bracket
lassign $fine_bracket below above
set flip [expr {([lindex $below 1] + [lindex $above 1]) / 2.0}]
foreach record $fine { puts stderr "fine $record" }

# 5 fs sweep up and back down, then 5 ps either side of the flip for the delay and power
set targets [spaced [lindex $below 1] [lindex $above 1] 21]
set up [placed $fine $targets]
set down [lreverse $up]
set sides [placed $fine [list [expr {$flip - 5e-12}] [expr {$flip + 5e-12}] [expr {$flip - 5e-12}] [expr {$flip + 5e-12}]]]
set delays [concat $up $down $sides]
set first_timed [expr {[llength $up] + [llength $down] + 1}]
set timed [list $first_timed [expr {$first_timed + 1}] [expr {$first_timed + 2}] [expr {$first_timed + 3}]]
set values [bench::values [bench::run nominal.finest [deck $delays 0 "" $timed]]]
set records [decisions $values $delays]
foreach record $records { puts stderr "finest $record" }
foreach index $timed { puts stderr "clock_to_early $index [bench::value $values clock_to_early$index]" }
puts stderr "currents [bench::value $values current_refrx] [bench::value $values current_bbpd]"
