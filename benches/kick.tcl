# Proportional kick near 4 GHz
lappend auto_path [file join [pwd] tcl]
package require schooner::bench
package require schooner::measure

set vdd [bench::param vdd]
set corner [bench::corner]
set target 4.0e9
set step 2.5e-12

# Range code at each corner, one whose band bank reaches 4 GHz with room on both sides,
# and the trim code that brings the tracking step nearest 0.2 MHz there
set range_codes {tt 1 ss 2 ff 0}
set trim_codes {tt 1 ss 2 ff 1}
if {![dict exists $range_codes $corner]} {
    error "kick bench: no range code for corner $corner"
}
set range [dict get $range_codes $corner]
set trim [dict get $trim_codes $corner]
set fine 32

proc bits {prefix value width} {
    set lines {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend lines "v$prefix$bit $prefix$bit 0 {vdd*[expr {($value >> $bit) & 1}]}"
    }
    return $lines
}

# Bias, DACs, ring and kick, each DAC and the kick through its own ammeter into vring
proc core_lines {range band early_wave acq_wave fine_wave} {
    global trim fine
    set lines [list ".option method=trap noopiter" [bench::kit_cells {INVx2_ASAP7_75t_R}] "vsupply vdd 0 {vdd}"]
    lappend lines {*}[bits range $range 2] {*}[bits band $band 5]
    foreach bit {5 4 3 2 1} {
        lappend lines "vfine$bit fine$bit 0 {vdd*[expr {($fine >> $bit) & 1}]}"
    }
    lappend lines "vfine0 fine0 0 $fine_wave"
    lappend lines "vacq acq 0 $acq_wave" {*}[bits trim $trim 2]

    # early from a kit inverter, as from the detector's latch
    lappend lines "vdrive drive 0 $early_wave"
    lappend lines "xdrive 0 vdd drive early INVx2_ASAP7_75t_R"

    lappend lines "xbias range1 range0 pbias nbias vdd 0 bias"
    lappend lines "xband band4 band3 band2 band1 band0 pbias vring vdd 0 band_dac"
    lappend lines "xfine fine5 fine4 fine3 fine2 fine1 fine0 pbias fineout vdd 0 fine_dac"
    lappend lines "vmeter_fine fineout vring 0"
    lappend lines "xkick early acq trim1 trim0 pbias nbias kickout vdd 0 kick"
    lappend lines "vmeter_kick kickout vring 0"
    lappend lines "xring vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring"

    # Each phase carries the input of an lvlup (4-fin slvt gate), estimated here since
    # lvlup is not among this bench's cells.
    foreach phase {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} {
        lappend lines "nload_$phase vdd $phase 0 0 nmos_slvt l=20n nfin=4"
    }
    foreach net {pbias nbias vring early drive fineout kickout} {
        lappend lines "cwire_$net $net 0 {cwire}"
    }

    # A 40 ps pull on ph0 starts the ring. Initial conditions on the phases would do it too, but
    # then gmin stepping reports a singular matrix at some corners and the log check fails.
    lappend lines "istart ph0 0 pwl(0 0 5p 100u 45p 100u 50p 0)"
    return $lines
}

# Short run for the band search, early held low
proc ring_frequency {name range band} {
    global step vdd
    set lines [core_lines $range $band $vdd 0 0]
    lappend lines ".tran 1p 4n 0 $step"
    lappend lines ".control" "run"
    lappend lines "let differential = v(ph0)-v(ph4)"
    lappend lines "meas tran first when differential=0 rise=2 td=1.5n"
    lappend lines "meas tran last when differential=0 rise=8 td=1.5n"
    lappend lines "print first last" ".endc"
    set values [bench::values [bench::run $name [join $lines \n]]]
    set span [expr {[bench::value $values last] - [bench::value $values first]}]
    if {$span <= 0} {
        error "kick bench: no oscillation at range $range band $band"
    }
    return [expr {6.0 / $span}]
}

# Band search at fine 32: the lowest band at or above the target, or the top band
set low 0
set high 31
while {$low < $high} {
    set middle [expr {($low + $high) / 2}]
    set found [ring_frequency search_$middle $range $middle]
    puts stderr [format "band %2d: %.4f GHz" $middle [expr {$found * 1e-9}]]
    if {$found >= $target} {
        set high $middle
    } else {
        set low [expr {$middle + 1}]
    }
}
set band $low

# Main run. Windows (ns): frequency over the same count of cycles in each, with 2 ns
# (3 ns after a gear change) to settle before it, and 10 ns for the start-up; mean current
# over four early periods.
set windows {
    track_low    10  20
    track_high   22  32
    track_again  34  44
    fine_up      46  56
    acq_low      59  69
    acq_high     71  81
    acq_toggle   86 102
    track_toggle 106 122
}
set stop 123e-9
proc ns {value} {
    return [format %.6gn $value]
}
proc step_points {level times} {
    global vdd
    set points {}
    foreach time $times {
        set next [expr {$level == 0 ? $vdd : 0}]
        lappend points [ns $time] $level [ns [expr {$time + 0.02}]] $next
        set level $next
    }
    return $points
}

# early: high in the tracking and acquisition high windows, then a 250 MHz square wave from 82 ns
set changes {20 32 69 81}
for {set start 82} {$start < 122} {incr start 2} {
    lappend changes $start
}
set early_points [concat {0 0} [step_points 0 $changes]]

# The drive is inverted by the kit inverter in front of early.
set drive_points {}
foreach {time level} $early_points {
    lappend drive_points $time [expr {$level == 0 ? $vdd : 0}]
}
set acq_wave "pwl([concat {0 0} [step_points 0 {56 102}]])"
set fine_wave "pwl([concat {0 0} [step_points 0 {44 56}]])"

set lines [core_lines $range $band "pwl($drive_points)" $acq_wave $fine_wave]
set data [file join [bench::dir] kick.data]
lappend lines ".tran 1p [format %.6g $stop] 0 $step"
lappend lines ".control" "run" "rusage everything"
lappend lines "let differential = v(ph0)-v(ph4)"
lappend lines "wrdata $data differential i(vmeter_kick) i(vmeter_fine) v(vring)"
lappend lines ".endc"
set log [bench::run kick [join $lines \n]]
if {[regexp {Transient timepoints\s*=\s*(\d+)} $log -> points]} {
    puts stderr "main run: $points time points"
}

set waves [measure::read_wrdata $data {differential kick fine vring}]
lassign [dict get $waves differential] times differential
lassign [dict get $waves kick] current_times kick_current
lassign [dict get $waves fine] fine_times fine_current
lassign [dict get $waves vring] vring_times vring
set rises [measure::crossings $times $differential 0.0 rise]

# Edges of each frequency window, cut to one common count
set counts {}
foreach {name from to} $windows {
    set inside {}
    foreach time $rises {
        if {$time >= $from * 1e-9 && $time <= $to * 1e-9} {
            lappend inside $time
        }
    }
    dict set edges $name $inside
    if {$name ni {acq_toggle track_toggle}} {
        lappend counts [llength $inside]
    }
}
set cycles [::tcl::mathfunc::min {*}$counts]
if {$cycles < 30} {
    error "kick bench: only $cycles ring cycles in a window; the ring is not near 4 GHz"
}
foreach name {track_low track_high track_again fine_up acq_low acq_high} {
    dict set frequency $name [measure::frequency [lrange [dict get $edges $name] 0 [expr {$cycles - 1}]]]
}
foreach {name from to} $windows {
    dict set kick $name [measure::average $current_times $kick_current [expr {$from * 1e-9}] [expr {$to * 1e-9}]]
    dict set dac $name [measure::average $fine_times $fine_current [expr {$from * 1e-9}] [expr {$to * 1e-9}]]
}
set vring_mean [measure::average $vring_times $vring 10e-9 20e-9]
set f0 [dict get $frequency track_low]
if {abs($f0 - $target) > 0.1 * $target} {
    error "kick bench: the ring runs at [format %.3f [expr {$f0 * 1e-9}]] GHz, not near 4 GHz"
}

# Ring gain from one fine LSB, its current read on the ammeter
set lsb_current [expr {[dict get $dac fine_up] - [dict get $dac track_again]}]
set lsb_frequency [expr {[dict get $frequency fine_up] - [dict get $frequency track_again]}]
if {$lsb_current <= 0 || $lsb_frequency <= 0} {
    error "kick bench: the fine LSB moved the ring by [format %.4g $lsb_frequency] Hz with [format %.4g $lsb_current] A"
}
set gain [expr {$lsb_frequency / $lsb_current}]

# Steps: early low against early high, halved, the low state taken before and after
set low_mean [expr {([dict get $frequency track_low] + [dict get $frequency track_again]) / 2.0}]
set step_track [expr {($low_mean - [dict get $frequency track_high]) / 2.0}]
set step_acq [expr {([dict get $frequency acq_low] - [dict get $frequency acq_high]) / 2.0}]
set repeat [expr {[dict get $frequency track_again] - [dict get $frequency track_low]}]

# Mean current while early toggles, acquisition against tracking, through the gain
set gear_shift [expr {$gain * ([dict get $kick acq_toggle] - [dict get $kick track_toggle])}]

set kick_track [expr {([dict get $kick track_low] - [dict get $kick track_high]) / 2.0}]
set kick_acq [expr {([dict get $kick acq_low] - [dict get $kick acq_high]) / 2.0}]
puts stderr [format "corner %s range %d band %d fine %d trim %d, %d cycles a window, vring %.4f V" \
    $corner $range $band $fine $trim $cycles $vring_mean]
puts stderr [format "ring %.5f GHz, fine LSB %.4f MHz for %.4f uA" [expr {$f0 * 1e-9}] \
    [expr {$lsb_frequency * 1e-6}] [expr {$lsb_current * 1e6}]]
puts stderr [format "kick %.3f nA tracking, %.3f nA acquisition; from the gain %.4f and %.4f MHz" \
    [expr {$kick_track * 1e9}] [expr {$kick_acq * 1e9}] [expr {$gain * $kick_track * 1e-6}] [expr {$gain * $kick_acq * 1e-6}]]
puts stderr [format "mean while toggling: %.4f nA acquisition, %.4f nA tracking" \
    [expr {[dict get $kick acq_toggle] * 1e9}] [expr {[dict get $kick track_toggle] * 1e9}]]
puts stderr [format "repeat of the low state: %.4f MHz" [expr {$repeat * 1e-6}]]

# A repeat error near the step means the windows cannot resolve it.
if {abs($repeat) > 0.2 * abs($step_track)} {
    error "kick bench: the same state read [format %.4f [expr {$repeat * 1e-6}]] MHz apart, too coarse for a [format %.4f [expr {$step_track * 1e-6}]] MHz step"
}

bench::figure ring_gain_mhz_per_ua [expr {$gain * 1e-12}]
bench::figure step_track_mhz [expr {$step_track * 1e-6}]
bench::figure step_acq_mhz [expr {$step_acq * 1e-6}]
bench::figure gear_shift_mhz [expr {$gear_shift * 1e-6}]
bench::figure gear_shift_abs_mhz [expr {abs($gear_shift) * 1e-6}]
bench::figure repeat_error_mhz [expr {$repeat * 1e-6}]
