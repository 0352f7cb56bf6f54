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

# Ring frequency at each setting {range band fine}, all in one run from the ring's release.
# TIMING holds one {settle window} pair for each setting, or one pair for all: each
# setting is held for its settle and then its window, over which its frequency comes from the
# ring's differential phase. With HELD the operating point is found at that setting, and the
# first setting takes over while the ring is still held, which releases it at 0.2 ns. Without
# HELD the run starts at the operating point of its first setting, with the bias settled, so
# the ring is released at once.
proc ::blocks::ring_frequencies {name settings timing {held {}} {step 2e-12}} {
    set release [expr {$held eq "" ? 0.02e-9 : 0.2e-9}]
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

    # The lvlups are latches, and gmin stepping missed the held point at some codes and corners
    # (range 2 band 0 at ff, range 2 band 8 at ss), each failed attempt costing more than the
    # run. Every held point found had the lvlups' n outputs high; given as nodesets, that state
    # lets the first solver find those points. Nodesets on the ring's phases as well made it
    # miss range 1 band 23 at ff.
    set nodesets {}
    foreach level {0 90 div dummy} {
        lappend nodesets "v(level${level}_n)={vdd}" v(level${level}_p)=0
    }

    # Solver settings, tried in turn when the held operating point fails; every other error
    # stops the run.
    set solvers {
        "method=trap klu noopiter gmin=1e-10"
        "method=trap noopiter gmin=1e-10"
        "method=trap gmin=1e-10 itl1=500"
    }
    foreach solver $solvers {
        set lines [list ".option $solver" [core_lines $release] ".nodeset [join $nodesets]" [code_waves $waves $wave_starts]]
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
        # the failed attempt's log stays, as its cost counts too
        file rename -force [file join [bench::dir] $name.log] [file join [bench::dir] $name.failed[lsearch -exact $solvers $solver].log]
    }
    variable ring_cpu
    set ring_cpu [expr {$ring_cpu + [cpu_seconds $log]}]
    set waves [measure::read_wrdata $data {differential}]
    lassign [dict get $waves differential] times values
    # A window of 1.65 periods holds two rising or two falling crossings while neither half
    # period exceeds 0.65 of a period; the rising ones count where there are two.
    set crossings [dict create rise [measure::crossings $times $values 0.0 rise] \
        fall [measure::crossings $times $values 0.0 fall]]
    set results {}
    foreach setting $settings {from to} $windows {
        set counts {}
        foreach edge {rise fall} {
            set edges [lmap time [dict get $crossings $edge] {expr {$time >= $from && $time <= $to ? $time : [continue]}}]
            lappend counts [llength $edges]
            if {[llength $edges] >= 2} {
                break
            }
        }
        if {[llength $edges] < 2} {
            error "$name: setting $setting gave [join $counts { and }] rising and falling ring edges between $from and $to s"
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

    # The range and coarse runs step at 2.5 ps, where they read up to 0.02% low against 2 ps,
    # far inside the margins they decide on; at 3 ps range 1 stopped at ff with a time step too
    # small. The runs that set the fine code keep the 2 ps of the loop's own decks.
    set coarse_step 2.5e-12

    # A range step moves the bias for nanoseconds, so each range code runs from its own
    # operating point. A code's margin is the smaller of 2.5 GHz over its lowest frequency and
    # its highest over 4.0 GHz, so either end alone bounds it. Codes 1 and 2 are measured at both
    # ends. A higher code scales every DAC reference up and runs faster at every setting, so
    # code 0's margin is below code 1's highest over 4.0 GHz and code 3's below 2.5 GHz over
    # code 2's lowest: codes 0 and 3 are measured only where that bound, and then the bound of
    # their own first end, does not fall below the best margin of codes 1 and 2. The choice is
    # the one that all eight ends would give. The highest ends read up to 1% high after their
    # short settle, which the choice tolerates. Here and in the coarse set each window spans 1.7
    # periods or more at the lowest frequency it met at tt, ss and ff.
    set low_timing {0.45e-9 1.0e-9}
    set high_timing {0.6e-9 0.5e-9}
    set lows [dict create]
    set highs [dict create]
    foreach code {1 2} {
        lassign [ring_frequencies tune_range$code [list [list $code 0 0] [list $code 31 63]] \
            [list $low_timing $high_timing] {} $coarse_step] low high
        dict set lows $code $low
        dict set highs $code $high
    }
    while 1 {
        set range -1
        set best 0
        foreach code {0 1 2 3} {
            if {[dict exists $lows $code] && [dict exists $highs $code]} {
                set margin [expr {min(2.5e9 / [dict get $lows $code], [dict get $highs $code] / 4.0e9)}]
                if {$margin > $best} {
                    set best $margin
                    set range $code
                }
            }
        }
        set missing {}
        foreach {code neighbour} {0 1 3 2} {
            if {[dict exists $lows $code] && [dict exists $highs $code]} {
                continue
            }
            # a bound of the code's own ends may equal its margin, its neighbour's lies above it
            if {[dict exists $lows $code]} {
                set needed [expr {2.5e9 / [dict get $lows $code] >= $best}]
            } elseif {[dict exists $highs $code]} {
                set needed [expr {[dict get $highs $code] / 4.0e9 >= $best}]
            } elseif {$code == 0} {
                set needed [expr {[dict get $highs $neighbour] / 4.0e9 > $best}]
            } else {
                set needed [expr {2.5e9 / [dict get $lows $neighbour] > $best}]
            }
            if {$needed} {
                lappend missing $code
            }
        }
        if {$missing eq ""} {
            break
        }
        # code 0 first at its top, code 3 at its bottom; the top setting is reached from band 0,
        # as the held point can miss there
        foreach code $missing {
            if {![dict exists $highs $code] && ($code == 0 || [dict exists $lows $code])} {
                dict set highs $code [lindex [ring_frequencies tune_range${code}_high [list [list $code 31 63]] \
                    [list $high_timing] [list $code 0 0] $coarse_step] 0]
            } else {
                dict set lows $code [lindex [ring_frequencies tune_range${code}_low [list [list $code 0 0]] \
                    [list $low_timing] {} $coarse_step] 0]
            }
        }
    }
    if {$best < 1.0} {
        error "tune: no range code covers 2.5 to 4.0 GHz (best margin [format %.3f $best])"
    }

    # Bands at fine 32: a coarse set first, then the estimate and one neighbour at most, so that
    # the search costs five or six settings rather than all 32. The coarse set only places the
    # estimate, so its windows are short, and band 0 joins it only for a target below band 8.
    set coarse {8 16 24 31}
    set found [ring_frequencies tune_coarse [lmap band $coarse {list $range $band 32}] \
        [lmap band $coarse {expr {$band == 8 ? {0.45e-9 0.65e-9} : {0.45e-9 0.5e-9}}}] {} $coarse_step]
    if {$target <= [lindex $found 0]} {
        set coarse [linsert $coarse 0 0]
        set found [linsert $found 0 [lindex [ring_frequencies tune_coarse_low [list [list $range 0 32]] \
            [list $low_timing] {} $coarse_step] 0]]
    }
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

    # The fine ends and fine 32 of the estimate in one run. A fine step disturbs the fine DAC's
    # slow unit gate, so each setting settles for 2 ns.
    set ends [ring_frequencies tune_bands [list [list $range $estimate 0] [list $range $estimate 63] \
        [list $range $estimate 32]] {{2.0e-9 0.6e-9} {2.0e-9 0.6e-9} {2.0e-9 0.6e-9}}]
    set ends [list [lindex $ends 0] [lindex $ends 2] [lindex $ends 1]]
    set own [lindex $ends 1]
    set bands [dict create]
    foreach band $coarse frequency $found {
        dict set bands $band $frequency
    }
    dict set bands $estimate $own

    # The band with fine 32 nearest the target, among the estimate and its neighbours. The band
    # code is monotonic, so only the neighbour on the target's side can be nearer, and it is
    # measured unless its coarse reading rules it out. Coarse bands from 16 up follow a step up
    # of seven or eight bands and settle from above, by up to 0.7% at tt, ss and ff, so their
    # settled frequency is taken to lie between 0.98 and 1.001 of the reading.
    set band $estimate
    set side [expr {$target > $own ? 1 : -1}]
    set neighbour [expr {$estimate + $side}]
    if {$neighbour >= 0 && $neighbour <= 31} {
        set distance [expr {abs($own - $target)}]
        set ruled_out 0
        if {$neighbour >= 16 && $neighbour in $coarse} {
            set nearest [expr {[dict get $bands $neighbour] * ($side > 0 ? 0.98 : 1.001)}]
            set ruled_out [expr {($nearest - $target) * $side > $distance}]
        }
        if {!$ruled_out} {
            set frequency [lindex [ring_frequencies tune_band$neighbour [list [list $range $neighbour 32]] \
                {{0.45e-9 0.45e-9}} {} $coarse_step] 0]
            if {($frequency - $own) * $side <= 0} {
                error "tune: band [expr {max($estimate, $neighbour)}] runs no faster than band [expr {min($estimate, $neighbour)}] at range $range"
            }
            dict set bands $neighbour $frequency
            if {abs($frequency - $target) < $distance} {
                set band $neighbour
                set ends [ring_frequencies tune_fine [list [list $range $band 0] [list $range $band 32] [list $range $band 63]] \
                    {{2.0e-9 0.6e-9} {2.0e-9 0.6e-9} {2.0e-9 0.6e-9}}]
            }
        }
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
# the base leg. The ring's gain near 4 GHz is about 0.63 MHz/uA at tt, 0.45 at ss and 0.67 at ff,
# all on range 1, where trim 1 gives a step of 0.20 to 0.25 MHz; a corner that needs a higher
# range has the weaker bias, and the higher trim makes up for it.
proc ::blocks::kick_trim {range} {
    if {$range ni {0 1 2 3}} {
        error "kick_trim: no range code $range"
    }
    return $range
}

# Kick step at CODES {range band fine trim}: the ring's frequency with early held low, high, low
# and, with REPEAT, high again, over windows of one common count of ring cycles. The step is the
# mean of the first two low windows less the high one between them, halved, which cancels a
# linear drift; the gain is that difference over the kick's current. The band step and the
# ring's release leave the fine DAC's unit gate settling with a time constant of about 0.45 ns
# (0.6 ns at ss, with a slower tail of a few kHz), so the first window starts at 3.5 ns; the
# drift left in the step is then about 0.005 MHz at tt and 0.015 MHz at ss. The repeat
# compares the two low windows less the drift that the two high windows show over the same
# span. A SEED above 0 draws the mismatch of every cell that takes it, and needs a header with
# no seed line. GUESS, node voltages from an earlier operating point (see kick_guess), starts
# the operating point's Newton iterations there instead of stepping gmin; with PRINT the run
# prints its own operating point first, to NAME.op.
proc ::blocks::kick_deck {codes {seed 0} {name kick_steps} {repeat 1} {guess {}} {print 0}} {
    set vdd [bench::param vdd]
    set setting [list [dict get $codes range] [dict get $codes band] [dict get $codes fine]]
    set trim [dict get $codes trim]
    # Windows of 1.35 ns hold 5 rising edges down to 3.7 GHz. Two ring cycles after early
    # switches, the ring's frequency is within 0.01 MHz of its new value at tt, hence the
    # 0.35 ns settle. The repeat's windows are longer and start later, where the drift has slowed.
    if {$repeat} {
        lassign {6.0 2.0 0.35} start width settle
    } else {
        lassign {3.5 1.35 0.35} start width settle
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
    set stop [format %.6g [expr {($from - $settle + 0.02) * 1e-9}]]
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
    # From a guess, Newton goes first and gmin stepping only if it fails.
    if {[dict size $guess]} {
        lappend lines ".option method=trap gmin=1e-10"
        dict for {node volts} $guess {
            lappend lines ".nodeset v($node)=$volts"
        }
    } else {
        lappend lines ".option method=trap noopiter gmin=1e-10"
    }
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

    # early from a kit inverter, as from the detector's latch; the drive is inverted and
    # switches just after each window's last edge
    set drive [list 0 $vdd]
    set level $vdd
    foreach {window from to} [lrange $windows 0 end-3] {
        set next [expr {$level == 0 ? $vdd : 0}]
        lappend drive [format %.6gn [expr {$to + 0.02}]] $level [format %.6gn [expr {$to + 0.04}]] $next
        set level $next
    }
    lappend lines "vdrive drive 0 pwl($drive)" "xdrive 0 vdd drive early INVx2_ASAP7_75t_R"
    lappend lines "vtrim1 trim1 0 {vdd*[expr {($trim >> 1) & 1}]}" "vtrim0 trim0 0 {vdd*[expr {$trim & 1}]}"
    lappend lines "xkick early trim1 trim0 pbias nbias kickout vdd 0 kick[expr {$seed > 0 ? " mm=1" : ""}]"
    lappend lines "vmeter_kick kickout vring 0"
    lappend lines "cwire_early early 0 {cwire}" "cwire_kickout kickout 0 {cwire}"

    # At ff a step of 3 ps aborts some seeds (timestep too small at the bias's range inverter),
    # as it does the dividers there. At 4 ps the beat of the time grid with the ring's period set
    # the two low windows 0.01 MHz further apart than at 2 or 3 ps. At ff the same beat moved
    # single seeds by up to 0.1 MHz at 2.5 ps and 0.03 MHz at 2 ps; 1.5 ps reads them within
    # 0.001 MHz of 1 ps, so ff takes 1.5 ps.
    set step [expr {[bench::corner] eq "ff" ? "1.5p" : "3p"}]
    lappend lines ".tran 1p $stop 0 $step"
    lappend lines ".control"
    set guess_path [file join [bench::dir] $name.op]
    if {$print} {
        lappend lines "op" "print all > $guess_path"
    }
    # only the read nets kept
    lappend lines "save v(ph0) v(ph4) v(vring) i(vmeter_kick)" "run" "rusage everything" "set wr_singlescale" \
        "let differential = v(ph0) - v(ph4)" "wrdata $data differential i(vmeter_kick) v(vring)" ".endc"
    return [dict create body [join $lines \n] windows $windows data $data repeat $repeat \
        guess_path [expr {$print ? $guess_path : ""}]]
}

# Rising zero crossings of VALUES against TIMES, each from the cubic through the two samples on
# either side. At 3 ps steps a straight line between two samples scatters the frequency of
# single cycles by about 0.06 MHz rms at tt, the cubic by about 0.015 MHz.
proc ::blocks::kick_rises {times values} {
    set count [llength $times]
    set rises {}
    for {set index 1} {$index < $count} {incr index} {
        set before [lindex $values [expr {$index - 1}]]
        set after [lindex $values $index]
        if {!($before < 0.0 && $after >= 0.0)} {
            continue
        }
        set low [lindex $times [expr {$index - 1}]]
        set high [lindex $times $index]
        set linear [expr {$low - $before * ($high - $low) / ($after - $before)}]
        if {$index < 2 || $index + 1 >= $count} {
            lappend rises $linear
            continue
        }
        set nodes [lrange $times [expr {$index - 2}] [expr {$index + 1}]]
        set levels [lrange $values [expr {$index - 2}] [expr {$index + 1}]]
        # bisection on the Lagrange cubic, whose sign matches the samples at both ends
        set left $low
        set right $high
        for {set pass 0} {$pass < 40} {incr pass} {
            set middle [expr {($left + $right) / 2.0}]
            set sum 0.0
            foreach node $nodes level $levels {
                set term $level
                foreach other $nodes {
                    if {$other != $node} {
                        set term [expr {$term * ($middle - $other) / ($node - $other)}]
                    }
                }
                set sum [expr {$sum + $term}]
            }
            if {$sum < 0.0} {
                set left $middle
            } else {
                set right $middle
            }
        }
        lappend rises [expr {($left + $right) / 2.0}]
    }
    return $rises
}

# Node voltages of the operating point that a run with PRINT wrote, as a GUESS for kick_deck.
# Branch currents and the models' internal nodes, which take no nodeset, are left out.
proc ::blocks::kick_guess {deck} {
    set path [dict get $deck guess_path]
    if {$path eq "" || ![file readable $path]} {
        error "kick_guess: the run printed no operating point"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set guess [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> node volts]
            && ![string match *#* $node] && [string is double -strict $volts]} {
            dict set guess $node $volts
        }
    }
    if {![dict exists $guess vring] || ![dict exists $guess ph0]} {
        error "kick_guess: $path holds no node voltages"
    }
    return $guess
}

# The figures of a kick run from its DECK (kick_deck) and LOG
proc ::blocks::kick_result {deck log} {
    dict with deck {}

    set waves [measure::read_wrdata $data {differential kick vring}]
    lassign [dict get $waves differential] times values
    lassign [dict get $waves kick] current_times currents
    lassign [dict get $waves vring] vring_times vring
    set rises [kick_rises $times $values]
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

# Kick step at CODES in one run; see kick_deck. With PRINT the result holds the run's operating
# point as guess.
proc ::blocks::kick_steps {codes {seed 0} {name kick_steps} {repeat 1} {guess {}} {print 0}} {
    set deck [kick_deck $codes $seed $name $repeat $guess $print]
    set result [kick_result $deck [bench::run $name [dict get $deck body]]]
    if {$print} {
        dict set result guess [kick_guess $deck]
    }
    return $result
}

# The loop's block measurements at TARGET: the tuning, the kick's step at its codes and the gear
# fields from both, as one dict (tuning codes kfine kick kprop, and the fields of loopmodel::gear).
# Prints the measured fine LSB and kick step as figures.
proc ::blocks::loop_gains {target} {
    set tuning [tune $target]
    set codes [dict get $tuning codes]
    set kfine [dict get $tuning kfine]
    # The repeat windows start later: the seeds' earlier windows read the step up to 6% high at
    # ss, from the fine DAC's drift after the ring's release, and the loop runs settled.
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
