# Block measurements shared by the loop and its benches
package provide schooner::blocks 1.0
package require schooner::bench
package require schooner::measure

namespace eval ::blocks {}

# Code bits as piecewise-linear sources: SETTINGS is a list of {range band fine}, STARTS the
# time at which each one takes over
proc ::blocks::code_waves {settings starts} {
    set vdd [bench::param vdd]
    set lines {}
    foreach {field prefix width} {0 range 2 1 band 5 2 fine 6} {
        for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
            set level [expr {$vdd * (([lindex $settings 0 $field] >> $bit) & 1)}]
            set points [list 0 $level]
            foreach setting [lrange $settings 1 end] start [lrange $starts 1 end] {
                set next [expr {$vdd * (([lindex $setting $field] >> $bit) & 1)}]
                if {$next != $level} {
                    lappend points [format %.6g $start] $level [format %.6g [expr {$start + 20e-12}]] $next
                    set level $next
                }
            }
            lappend lines "vcode_$prefix$bit $prefix$bit 0 pwl($points)"
        }
    }
    return [join $lines \n]
}

# Bias, both DACs and the ring with an lvlup on every phase pair, as in the loop
proc ::blocks::core_lines {} {
    set lines [list "vsupply vdd 0 {vdd}"]
    lappend lines "xbias range1 range0 pbias nbias vdd 0 bias"
    lappend lines "xband band4 band3 band2 band1 band0 pbias vring vdd 0 band_dac"
    lappend lines "xfine fine5 fine4 fine3 fine2 fine1 fine0 pbias vring vdd 0 fine_dac"
    lappend lines "xring vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring"
    foreach {name plus minus} {0 ph0 ph4 90 ph2 ph6 div ph1 ph5 dummy ph3 ph7} {
        lappend lines "xlevel$name $plus $minus level${name}_p level${name}_n vdd 0 lvlup"
    }
    foreach net {pbias nbias vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} {
        lappend lines "cwire_$net $net 0 {cwire}"
    }

    # An .ic on the phases stops the operating point from converging, so a short charge starts the ring.
    lappend lines "istart 0 ph0 pulse(0 20u 20p 10p 10p 40p)"
    return [join $lines \n]
}

# Ring frequency at each setting {range band fine}, all in one run. Each setting is held for
# DWELL seconds; its frequency comes from the ring's differential phase after SETTLE.
proc ::blocks::ring_frequencies {name settings {dwell 4e-9} {settle 1.2e-9} {step 2e-12}} {
    set first_start 2e-9
    set starts {}
    for {set index 0} {$index < [llength $settings]} {incr index} {
        lappend starts [expr {$first_start + $index * $dwell}]
    }
    set stop [expr {$first_start + [llength $settings] * $dwell}]
    set data [file join [bench::dir] $name.data]
    set lines [list ".option method=trap klu noopiter gmin=1e-10" [core_lines] [code_waves $settings $starts]]
    lappend lines ".tran 1p [format %.6g $stop] 0 $step"
    lappend lines ".control" "run" "set wr_singlescale" "let differential = v(ph0) - v(ph4)" \
        "wrdata $data differential v(vring)" ".endc"
    bench::run $name [join $lines \n]
    set waves [measure::read_wrdata $data {differential vring}]
    lassign [dict get $waves differential] times values
    set rises [measure::crossings $times $values 0.0 rise]
    set results {}
    foreach setting $settings start $starts {
        set from [expr {$start + $settle}]
        set to [expr {$start + $dwell}]
        set edges [lmap time $rises {expr {$time >= $from && $time <= $to ? $time : [continue]}}]
        if {[llength $edges] < 2} {
            error "$name: setting $setting gave [llength $edges] ring edges between $from and $to s"
        }
        lappend results [measure::frequency $edges]
    }
    return $results
}

# Range, band and fine preset for a target frequency. The range rule is the bands bench's:
# the code whose span covers 2.5 to 4.0 GHz with the most margin at its worse end.
proc ::blocks::tune {target} {
    set spans {}
    foreach code {0 1 2 3} {
        lappend spans [list $code 0 0] [list $code 31 63]
    }
    set found [ring_frequencies tune_range $spans]
    set range -1
    set best 0
    foreach code {0 1 2 3} {
        set low [lindex $found [expr {2 * $code}]]
        set high [lindex $found [expr {2 * $code + 1}]]
        set margin [expr {min(2.5e9 / $low, $high / 4.0e9)}]
        if {$margin > $best} {
            set best $margin
            set range $code
        }
    }
    if {$best < 1.0} {
        error "tune: no range code covers 2.5 to 4.0 GHz (best margin [format %.3f $best])"
    }

    # every band at fine 32, then the chosen band across fine codes
    set settings {}
    for {set band 0} {$band < 32} {incr band} {
        lappend settings [list $range $band 32]
    }
    set bands [ring_frequencies tune_bands $settings]
    set band 0
    foreach frequency $bands index [lsearch -all [lrepeat 32 x] x] {
        if {abs($frequency - $target) < abs([lindex $bands $band] - $target)} {
            set band $index
        }
    }
    set fines {0 16 32 48 63}
    set measured [ring_frequencies tune_fine [lmap fine $fines {list $range $band $fine}]]
    set kfine [expr {([lindex $measured end] - [lindex $measured 0]) / 63.0}]
    if {$kfine <= 0} {
        error "tune: the fine code does not raise the frequency (band $band)"
    }
    set fine [expr {round(32 + ($target - [lindex $measured 2]) / $kfine)}]
    if {$fine < 8 || $fine > 55} {
        error "tune: fine code $fine at band $band leaves the integral path no room"
    }
    set f_preset [expr {[lindex $measured 2] + $kfine * ($fine - 32)}]
    return [dict create codes [dict create range $range band $band fine $fine trim 2 mod 3] \
        kfine $kfine f_at_preset $f_preset band_frequencies $bands fine_frequencies $measured]
}

# Kick steps at the loop's codes: the ring's frequency with early held low and high, in each
# gear, halved. Windows share one count of ring cycles so that their errors cancel.
proc ::blocks::kick_steps {codes} {
    set vdd [bench::param vdd]
    set setting [list [dict get $codes range] [dict get $codes band] [dict get $codes fine]]
    set windows {track_low 6 16 track_high 19 29 acq_low 32 42 acq_high 45 55}
    set stop 56e-9
    set data [file join [bench::dir] kick_steps.data]

    # early from a kit inverter, as from the detector's latch; the drive is inverted
    set drive "pwl(0 $vdd 16.5n $vdd 16.52n 0 29.5n 0 29.52n $vdd 42.5n $vdd 42.52n 0)"
    set acq "pwl(0 0 29.5n 0 29.52n $vdd)"
    set lines [list ".option method=trap klu noopiter gmin=1e-10" [core_lines] [code_waves [list $setting] {0}]]
    lappend lines [bench::kit_cells {INVx2_ASAP7_75t_R}]
    lappend lines "vdrive drive 0 $drive" "vacq acq 0 $acq"
    lappend lines "vtrim1 trim1 0 {vdd*[expr {([dict get $codes trim] >> 1) & 1}]}"
    lappend lines "vtrim0 trim0 0 {vdd*[expr {[dict get $codes trim] & 1}]}"
    lappend lines "xdrive 0 vdd drive early INVx2_ASAP7_75t_R"
    lappend lines "xkick early acq trim1 trim0 pbias nbias vring vdd 0 kick"
    lappend lines "cwire_early early 0 {cwire}"
    lappend lines ".tran 1p [format %.6g $stop] 0 2p"
    lappend lines ".control" "run" "set wr_singlescale" "let differential = v(ph0) - v(ph4)" \
        "wrdata $data differential" ".endc"
    bench::run kick_steps [join $lines \n]
    set waves [measure::read_wrdata $data {differential}]
    lassign [dict get $waves differential] times values
    set rises [measure::crossings $times $values 0.0 rise]
    set edges [dict create]
    set count 1000000
    foreach {name from to} $windows {
        set inside [lmap time $rises {expr {$time >= $from * 1e-9 && $time <= $to * 1e-9 ? $time : [continue]}}]
        dict set edges $name $inside
        set count [expr {min($count, [llength $inside])}]
    }
    if {$count < 20} {
        error "kick_steps: only $count ring cycles in a window"
    }
    set frequency [dict create]
    dict for {name inside} $edges {
        dict set frequency $name [measure::frequency [lrange $inside 0 [expr {$count - 1}]]]
    }
    set track [expr {([dict get $frequency track_low] - [dict get $frequency track_high]) / 2.0}]
    set acq [expr {([dict get $frequency acq_low] - [dict get $frequency acq_high]) / 2.0}]
    if {$track <= 0 || $acq <= 0} {
        error "kick_steps: early low must speed the ring (tracking [format %.4g $track] Hz, acquisition [format %.4g $acq] Hz)"
    }
    return [dict create track $track acq $acq]
}

# Delay from the reference source's 50% point to refclk's, with the detector and the logic's
# inverter as the load
proc ::blocks::refrx_delay {} {
    set lines [list [bench::kit_cells {INVx2_ASAP7_75t_R}] "vsupply vdd 0 {vdd}"]
    lappend lines "vref ref_source 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)" "rref ref_source ref_pad 50" "cpad ref_pad 0 20f"
    lappend lines "xrefrx ref_pad refclk vdd 0 refrx"
    lappend lines "xbbpd refclk fbclk early vdd 0 bbpd" "vfb fbclk 0 0"
    lappend lines "xlogic 0 vdd refclk refclk_b INVx2_ASAP7_75t_R"
    lappend lines "cwire_pad ref_pad 0 {cwire}" "cwire_refclk refclk 0 {cwire}"
    lappend lines ".tran 1p 7n 0 1p" ".control" "run"
    set half [expr {[bench::param vdd] / 2}]
    lappend lines "meas tran source_edge when v(ref_source)=$half rise=2"
    lappend lines "meas tran clock_edge when v(refclk)=$half rise=2"
    lappend lines "print source_edge clock_edge" ".endc"
    set values [bench::values [bench::run refrx_delay [join $lines \n]]]
    return [expr {[bench::value $values clock_edge] - [bench::value $values source_edge]}]
}

# ngspice's own count of CPU time and time points, from 'rusage everything'
proc ::blocks::cpu_seconds {log} {
    if {![regexp {Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)} $log -> seconds]} {
        error "the log holds no total analysis time; was rusage run?"
    }
    return $seconds
}

proc ::blocks::time_points {log} {
    if {![regexp {Transient timepoints\s*=\s*([0-9]+)} $log -> points]} {
        error "the log holds no count of transient time points; was rusage run?"
    }
    return $points
}
