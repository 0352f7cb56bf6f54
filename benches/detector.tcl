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

proc cycle_time {index} {
    return [expr {$::first_edge + $index * $::period}]
}

# One reference cycle for each fbclk source delay (relative to fb_lag). The latch starts
# with early at START (1 or 0), and the run ends at STOP.
proc deck {path delays mismatch start stop} {
    global vdd period first_edge ref_ramp fb_ramp fb_lag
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
    foreach delay $delays {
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

    # The set-reset latch has two operating points, so its state is given.
    set early_level [expr {$start ? $vdd : 0}]
    set late_level [expr {$start ? 0 : $vdd}]
    append body ".ic v(early)=$early_level v(xdetector.late)=$late_level\n"

    # Tighten chgtol: at its default of 1e-14 C the step control ignores fF nodes,
    # steps grow to tmax and the kit cells' parasitic nets stop converging.
    append body ".option method=trap chgtol=1e-19 trtol=3\n"
    append body ".tran 0.5p [format %.12g $stop] 0 20p\n"

    append body ".control\nrun\nset wr_singlescale\n"
    append body "wrdata $path v(refclk) v(fbclk) v(early) i(vrefrx) i(vbbpd)\n.endc\n"
    return $body
}

proc simulate {name delays mismatch start stop} {
    set path [file join [bench::dir] $name.data]
    bench::run $name [deck $path $delays $mismatch $start $stop]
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

set probes [dict create]
set runs 0

proc decision {level} {
    if {$level > 0.9 * $::vdd} {
        return 1
    } elseif {$level < 0.1 * $::vdd} {
        return 0
    }
    return -1
}

# Source DELAY after a clear decision BEFORE; returns {pin decision}, pin being fbclk against
# refclk at the detector's pins
proc probe {name mismatch before delay} {
    global probes runs period half clear
    set key [list $name $before $delay]
    if {[dict exists $probes $key]} {
        return [dict get $probes $key]
    }
    set run $name.[incr runs]
    set previous [expr {$before ? -$clear : $clear}]
    set stop [expr {[cycle_time 1] + $period / 2.0 + 0.3e-9}]
    set waves [simulate $run [list $previous $delay] $mismatch [expr {!$before}] $stop]
    set reference [rises $run $waves refclk 2]
    set feedback [rises $run $waves fbclk 2]

    lassign [dict get $waves refclk] times values
    set falls [measure::crossings $times $values $half fall]
    if {[llength $falls] != 2 || [lindex $falls 0] < [lindex $reference 0] || [lindex $falls 1] < [lindex $reference 1]} {
        error "$run: refclk fell [llength $falls] times in two cycles"
    }
    lassign [dict get $waves early] times values
    lassign [measure::values_at $times $values $falls] first second
    if {[decision $first] != $before} {
        error "$run: early read [format %.3f $first] V after a clear [expr {$before ? "early" : "late"}] input"
    }
    set result [list [expr {[lindex $feedback 1] - [lindex $reference 1]}] [decision $second]]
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

proc middle {name before pair} {
    return [expr {([pin $name $before [lindex $pair 0]] + [pin $name $before [lindex $pair 1]]) / 2.0}]
}

# Offset: the mean of the flips seen after either decision. Window: the span of both
# brackets, from the lower of their clean ends to the higher, so slow settling or a latch that
# keeps the previous decision widens it. Two clean flips give the resolution or a little more.
set early_pair [boundary early_settled nominal 0 0.0 $reach $resolution]
set late_pair [boundary late_settled nominal 0 0.0 $reach $resolution]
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
    lappend offsets [middle seed$seed 1 [boundary late_settled seed$seed 1 $flip $seed_reach $seed_resolution]]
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
puts stderr "$runs runs"

bench::figure offset_ps [expr {$offset * 1e12}]
bench::figure offset_abs_ps [expr {abs($offset) * 1e12}]
bench::figure window_ps [expr {$window * 1e12}]
bench::figure clk_to_early_ps [expr {$clock_to_early * 1e12}]
bench::figure refrx_power_mw [expr {$refrx_power * 1e3}]
bench::figure bbpd_power_mw [expr {$bbpd_power * 1e3}]
bench::figure offset_sigma_ps [expr {$sigma * 1e12}]
