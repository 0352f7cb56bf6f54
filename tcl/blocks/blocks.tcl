# Block measurements shared by the loop and its benches
package provide schooner::blocks 1.0
package require schooner::bench
package require schooner::measure
package require schooner::loopmodel

namespace eval ::blocks {
    # ngspice's CPU seconds over the ring runs since the last tune began
    variable ring_cpu 0.0
}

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

# Bias, both DACs and the ring with an lvlup on every phase pair, as in the loop. The ring is
# held until RELEASE, as the sequencer holds it until the bias has settled.
proc ::blocks::core_lines {{release 0.2e-9}} {
    set lines [list "vsupply vdd 0 {vdd}"]
    lappend lines "xbias range1 range0 pbias nbias vdd 0 bias"
    lappend lines "xband band4 band3 band2 band1 band0 pbias vring vdd 0 band_dac"
    lappend lines "xfine fine5 fine4 fine3 fine2 fine1 fine0 pbias vring vdd 0 fine_dac"
    lappend lines "xring vring enable ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring"
    lappend lines "venable enable 0 pwl(0 0 [format %.6g $release] 0 [format %.6g [expr {$release + 20e-12}]] {vdd})"
    foreach {name plus minus} {0 ph0 ph4 90 ph2 ph6 div ph1 ph5 dummy ph3 ph7} {
        lappend lines "xlevel$name $plus $minus level${name}_p level${name}_n vdd 0 lvlup"
    }
    foreach net {pbias nbias vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} {
        lappend lines "cwire_$net $net 0 {cwire}"
    }

    return [join $lines \n]
}

# Ring frequency at each setting {range band fine}, all in one run from the ring's release at
# 0.2 ns. TIMING holds one {settle window} pair for each setting, or one pair for all: each
# setting is held for its settle and then its window, over which its frequency comes from the
# ring's differential phase. With HELD the operating point is found at that setting, and the
# first setting takes over while the ring is still held.
proc ::blocks::ring_frequencies {name settings timing {held {}} {step 2e-12}} {
    set release 0.2e-9
    if {[llength $timing] == 2 && [llength [lindex $timing 0]] == 1} {
        set timing [lrepeat [llength $settings] $timing]
    }
    if {[llength $timing] != [llength $settings]} {
        error "$name: [llength $timing] timing pairs for [llength $settings] settings"
    }
    set starts {}
    set windows {}
    set time $release
    foreach setting $settings pair $timing {
        lassign $pair settle window
        lappend starts $time
        lappend windows [expr {$time + $settle}] [expr {$time + $settle + $window}]
        set time [expr {$time + $settle + $window}]
    }
    set stop $time
    set waves $settings
    set wave_starts [lreplace $starts 0 0 0]
    if {$held ne ""} {
        set waves [linsert $waves 0 $held]
        set wave_starts [linsert [lreplace $starts 0 0 0.05e-9] 0 0]
    }
    set data [file join [bench::dir] $name.data]

    # Solver settings, tried in turn when the held operating point fails. With the DACs' kit
    # cells and four lvlups, gmin stepping misses the held point at some codes and corners,
    # where a small change of settings finds it; every other error stops the run.
    set solvers {
        "method=trap klu noopiter gmin=1e-10"
        "method=trap noopiter gmin=1e-10"
        "method=trap gmin=1e-10 itl1=500"
    }
    foreach solver $solvers {
        set lines [list ".option $solver" [core_lines $release] [code_waves $waves $wave_starts]]
        lappend lines ".tran 1p [format %.6g $stop] 0 $step"
        lappend lines ".control" "run" "rusage everything" "set wr_singlescale" "let differential = v(ph0) - v(ph4)" \
            "wrdata $data differential" ".endc"
        if {![catch {bench::run $name [join $lines \n]} log]} {
            break
        }
        set message $log
        set handle [open [file join [bench::dir] $name.log]]
        set log [read $handle]
        close $handle
        if {![string match "*operating point could not be simulated*" $log] || $solver eq [lindex $solvers end]} {
            error $message
        }
        puts stderr "$name: no operating point with $solver, run again with the next setting"
    }
    variable ring_cpu
    set ring_cpu [expr {$ring_cpu + [cpu_seconds $log]}]
    set waves [measure::read_wrdata $data {differential}]
    lassign [dict get $waves differential] times values
    set rises [measure::crossings $times $values 0.0 rise]
    set results {}
    foreach setting $settings {from to} $windows {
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
    variable ring_cpu
    set ring_cpu 0.0

    # A range step moves the bias for nanoseconds, so each range code runs from its own
    # operating point. A code's margin is the smaller of 2.5 GHz over its lowest frequency and
    # its highest over 4.0 GHz, so either end alone bounds it: codes 0 and 3 are first measured
    # at one end each, and their other end only where that bound does not fall below the best
    # margin of codes 1 and 2. The choice is the one that all eight ends would give.
    set low_timing {0.5e-9 1.5e-9}
    set high_timing {1.0e-9 0.7e-9}
    set lows [dict create]
    set highs [dict create]
    foreach {code ends} {1 {low high} 2 {low high} 0 high 3 low} {
        set settings {}
        set timing {}
        foreach end $ends {
            lappend settings [expr {$end eq "low" ? [list $code 0 0] : [list $code 31 63]}]
            lappend timing [set ${end}_timing]
        }
        # the top setting is reached from band 0, as the held point can miss there
        set held [expr {$ends eq "high" ? [list $code 0 0] : {}}]
        foreach end $ends frequency [ring_frequencies tune_range$code $settings $timing $held] {
            dict set ${end}s $code $frequency
        }
    }
    while 1 {
        set range -1
        set best 0
        set missing {}
        foreach code {0 1 2 3} {
            set bounds {}
            if {[dict exists $lows $code]} {
                lappend bounds [expr {2.5e9 / [dict get $lows $code]}]
            }
            if {[dict exists $highs $code]} {
                lappend bounds [expr {[dict get $highs $code] / 4.0e9}]
            }
            if {[llength $bounds] == 2} {
                set margin [tcl::mathfunc::min {*}$bounds]
                if {$margin > $best} {
                    set best $margin
                    set range $code
                }
            }
        }
        foreach code {0 3} {
            if {[dict exists $lows $code] && [dict exists $highs $code]} {
                continue
            }
            set bound [expr {[dict exists $lows $code] ? 2.5e9 / [dict get $lows $code] : [dict get $highs $code] / 4.0e9}]
            if {$bound >= $best} {
                lappend missing $code
            }
        }
        if {$missing eq ""} {
            break
        }
        foreach code $missing {
            if {[dict exists $lows $code]} {
                dict set highs $code [lindex [ring_frequencies tune_range${code}_high [list [list $code 31 63]] \
                    [list $high_timing] [list $code 0 0]] 0]
            } else {
                dict set lows $code [lindex [ring_frequencies tune_range${code}_low [list [list $code 0 0]] [list $low_timing]] 0]
            }
        }
    }
    if {$best < 1.0} {
        error "tune: no range code covers 2.5 to 4.0 GHz (best margin [format %.3f $best])"
    }

    # Bands at fine 32: a coarse set first, then the estimate and its neighbours, so that the
    # search costs eight settings rather than all 32. The coarse set only places the estimate.
    set coarse {0 8 16 24 31}
    set found [ring_frequencies tune_coarse [lmap band $coarse {list $range $band 32}] \
        [lmap band $coarse {expr {$band == 0 ? {0.6e-9 1.2e-9} : {0.6e-9 0.8e-9}}}]]
    set estimate [lindex $coarse end]
    foreach low_band [lrange $coarse 0 end-1] high_band [lrange $coarse 1 end] \
            low [lrange $found 0 end-1] high [lrange $found 1 end] {
        if {$high <= $low} {
            error "tune: band $high_band runs no faster than band $low_band at range $range"
        }
        if {$target <= $high} {
            set estimate [expr {max($low_band, min($high_band, round($low_band + ($target - $low) / ($high - $low) * ($high_band - $low_band))))}]
            break
        }
    }
    set candidates [lsort -integer -unique [lmap band [list [expr {$estimate - 1}] $estimate [expr {$estimate + 1}]] {
        expr {max(0, min(31, $band))}}]]

    # The fine ends and fine 32 of the estimate share the run of its neighbours. A fine step
    # disturbs the fine DAC's slow unit gate, so those three settings settle for 2 ns or more;
    # the neighbours only take part in the choice.
    set others [lsearch -all -inline -exact -not $candidates $estimate]
    set settings [list [list $range $estimate 0] [list $range $estimate 63] [list $range $estimate 32]]
    set timing {{2.6e-9 1.0e-9} {2.0e-9 1.0e-9} {2.0e-9 1.0e-9}}
    foreach band $others {
        lappend settings [list $range $band 32]
        lappend timing {1.0e-9 0.6e-9}
    }
    set measured [ring_frequencies tune_bands $settings $timing]
    set ends [list [lindex $measured 0] [lindex $measured 2] [lindex $measured 1]]
    set nearby [dict create $estimate [lindex $measured 2]]
    foreach band $others frequency [lrange $measured 3 end] {
        dict set nearby $band $frequency
    }
    set bands [dict create]
    foreach band $coarse frequency $found {
        dict set bands $band $frequency
    }
    foreach band $candidates {
        dict set bands $band [dict get $nearby $band]
    }
    set band [lindex $candidates 0]
    foreach candidate $candidates {
        if {abs([dict get $nearby $candidate] - $target) < abs([dict get $bands $band] - $target)} {
            set band $candidate
        }
    }
    if {$band != $estimate} {
        set ends [ring_frequencies tune_fine [list [list $range $band 0] [list $range $band 32] [list $range $band 63]] \
            {{2.6e-9 1.0e-9} {2.0e-9 1.0e-9} {2.0e-9 1.0e-9}}]
    }

    # fine 0, 32 and 63 at the chosen band
    lassign $ends f_low f_middle f_high
    set kfine [expr {($f_high - $f_low) / 63.0}]
    if {$kfine <= 0} {
        error "tune: the fine code does not raise the frequency (band $band)"
    }
    set fine [expr {round(32 + ($target - $f_middle) / $kfine)}]
    if {$fine < 8 || $fine > 55} {
        error "tune: fine code $fine at band $band leaves the integral path no room"
    }
    set f_preset [expr {$f_middle + $kfine * ($fine - 32)}]
    return [dict create codes [dict create range $range band $band fine $fine trim [kick_trim $range] mod 3] \
        kfine $kfine f_at_preset $f_preset band_frequencies $bands fine_frequencies [dict create 0 $f_low 32 $f_middle 63 $f_high] \
        range_frequencies [dict create low $lows high $highs] cpu $ring_cpu]
}

# Trim code of the kick for a range code: the range code itself. The kick's current follows the
# bias unit, which the range code scales with the DAC banks, and each trim step adds a quarter of
# the base leg. The ring's gain near 4 GHz was about 8.6 MHz/uA at ff (range 1) but 6.5 at tt and
# 3.5 at ss, which share range 2, so the higher code takes the higher trim.
proc ::blocks::kick_trim {range} {
    if {$range ni {0 1 2 3}} {
        error "kick_trim: no range code $range"
    }
    return $range
}

# Kick step at CODES {range band fine trim}: the ring's frequency with early held low, high, low
# and, with REPEAT, high again, over windows of one common count of ring cycles. The step is the
# mean of the first two low windows less the high one between them, halved, which cancels a
# linear drift; the gain is that difference over the kick's current. The ring's start leaves a
# drift of about 10 kHz a nanosecond at ss, so the repeat compares the two low windows less the
# drift that the two high windows show over the same span. A SEED above 0 draws the mismatch of
# every cell that takes it, and needs a header with no seed line.
proc ::blocks::kick_deck {codes {seed 0} {name kick_steps} {repeat 1}} {
    set vdd [bench::param vdd]
    set setting [list [dict get $codes range] [dict get $codes band] [dict get $codes fine]]
    set trim [dict get $codes trim]
    # The repeat's windows are longer and start later, where the drift has slowed.
    if {$repeat} {
        lassign {12.0 2.0 0.8} start width settle
    } else {
        lassign {3.5 1.5 0.7} start width settle
    }
    set states {low_first high low_again}
    if {$repeat} {
        lappend states high_again
    }
    set windows {}
    set from $start
    foreach window $states {
        lappend windows $window $from [expr {$from + $width}]
        set from [expr {$from + $width + $settle}]
    }
    set stop [format %.6g [expr {($from - $settle + 0.1) * 1e-9}]]
    set data [file join [bench::dir] $name.data]

    set handle [open [bench::env_path SIGNOFF_NETLIST]]
    set cells [read $handle]
    close $handle
    set lines {}
    if {$seed > 0} {
        set handle [open [bench::env_path SIGNOFF_HEADER]]
        set header [read $handle]
        close $handle
        if {[regexp -line {^\s*\.option\s+seed=} $header]} {
            error "kick_steps: the header sets its own seed, which ngspice would keep over seed $seed"
        }
        lappend lines ".option seed=$seed"
    }

    # KLU missed the kick's operating point at some ff seeds; the default solver finds it.
    lappend lines ".option method=trap noopiter gmin=1e-10"
    foreach line [split [core_lines] \n] {
        if {$seed > 0 && [regexp {^x\S+\s.*\s(\S+)$} $line -> subckt]
            && [regexp -nocase -line "^\\.subckt\\s+$subckt\\s.*\\ymm=" $cells]} {
            append line " mm=1"
        }
        lappend lines $line
    }

    # With the ring held the operating point misses at high bands (ss, range 2, band 27), so it
    # is found at band 0 and the band steps up before the ring's release. The fine code stays
    # put: a step of it disturbs the fine DAC's slow unit gate for tens of nanoseconds.
    lappend lines [code_waves [list [lreplace $setting 1 1 0] $setting] {0 0.05e-9}]
    lappend lines [bench::kit_cells {INVx2_ASAP7_75t_R}]

    # early from a kit inverter, as from the detector's latch; the drive is inverted
    set drive [list 0 $vdd]
    set level $vdd
    foreach {window from to} [lrange $windows 0 end-3] {
        set next [expr {$level == 0 ? $vdd : 0}]
        lappend drive [format %.6gn [expr {$to + 0.1}]] $level [format %.6gn [expr {$to + 0.12}]] $next
        set level $next
    }
    lappend lines "vdrive drive 0 pwl($drive)" "xdrive 0 vdd drive early INVx2_ASAP7_75t_R"
    lappend lines "vtrim1 trim1 0 {vdd*[expr {($trim >> 1) & 1}]}" "vtrim0 trim0 0 {vdd*[expr {$trim & 1}]}"
    lappend lines "xkick early trim1 trim0 pbias nbias kickout vdd 0 kick[expr {$seed > 0 ? " mm=1" : ""}]"
    lappend lines "vmeter_kick kickout vring 0"
    lappend lines "cwire_early early 0 {cwire}" "cwire_kickout kickout 0 {cwire}"
    lappend lines ".tran 1p $stop 0 2p"
    lappend lines ".control" "run" "rusage everything" "set wr_singlescale" "let differential = v(ph0) - v(ph4)" \
        "wrdata $data differential i(vmeter_kick) v(vring)" ".endc"
    return [dict create body [join $lines \n] windows $windows data $data repeat $repeat]
}

# The figures of a kick run from its DECK (kick_deck) and LOG
proc ::blocks::kick_result {deck log} {
    dict with deck {}

    set waves [measure::read_wrdata $data {differential kick vring}]
    lassign [dict get $waves differential] times values
    lassign [dict get $waves kick] current_times currents
    lassign [dict get $waves vring] vring_times vring
    set rises [measure::crossings $times $values 0.0 rise]
    set edges [dict create]
    set count 1000000
    foreach {window from to} $windows {
        set inside [lmap time $rises {expr {$time >= $from * 1e-9 && $time <= $to * 1e-9 ? $time : [continue]}}]
        dict set edges $window $inside
        set count [expr {min($count, [llength $inside])}]
    }
    if {$count < 5} {
        error "kick_steps: only $count ring cycles in a window"
    }
    set result [dict create cpu [cpu_seconds $log] points [time_points $log] cycles $count]
    foreach {window from to} $windows {
        dict set result f_$window [measure::frequency [lrange [dict get $edges $window] 0 [expr {$count - 1}]]]
        dict set result i_$window [measure::average $current_times $currents [expr {$from * 1e-9}] [expr {$to * 1e-9}]]
    }
    set low [expr {([dict get $result f_low_first] + [dict get $result f_low_again]) / 2.0}]
    dict set result track [expr {($low - [dict get $result f_high]) / 2.0}]
    dict set result frequency $low
    if {$repeat} {
        dict set result repeat [expr {[dict get $result f_low_again] - [dict get $result f_low_first]
            - ([dict get $result f_high_again] - [dict get $result f_high])}]
    }

    # The ammeter reads the current into vring.
    set low_current [expr {([dict get $result i_low_first] + [dict get $result i_low_again]) / 2.0}]
    set current [expr {$low_current - [dict get $result i_high]}]
    if {abs($current) < 1e-9} {
        error "kick_steps: the kick's current changed by [format %.4g $current] A between the states of early"
    }
    dict set result current $current
    dict set result gain [expr {2.0 * [dict get $result track] / $current}]
    dict set result vring [measure::average $vring_times $vring [expr {[lindex $windows 1] * 1e-9}] [expr {[lindex $windows 2] * 1e-9}]]
    return $result
}

# Kick step at CODES in one run; see kick_deck
proc ::blocks::kick_steps {codes {seed 0} {name kick_steps} {repeat 1}} {
    set deck [kick_deck $codes $seed $name $repeat]
    return [kick_result $deck [bench::run $name [dict get $deck body]]]
}

# The loop's block measurements at TARGET: the tuning, the kick's step at its codes and the gear
# fields from both, as one dict (tuning codes kfine kick kprop, and the fields of loopmodel::gear).
# Prints the measured fine LSB and kick step as figures.
proc ::blocks::loop_gains {target} {
    set tuning [tune $target]
    set codes [dict get $tuning codes]
    set kfine [dict get $tuning kfine]
    set kick [kick_steps $codes]
    set kprop [dict get $kick track]
    puts stderr "tuning $tuning codes $codes kick $kick"
    bench::figure kfine_mhz [expr {$kfine * 1e-6}]
    bench::figure kick_track_mhz [expr {$kprop * 1e-6}]
    return [dict merge [dict create tuning $tuning codes $codes kfine $kfine kick $kick kprop $kprop] \
        [loopmodel::gear $kfine $kprop]]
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
