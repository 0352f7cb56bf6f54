# Divider chain count at the ring's lowest and highest frequency
lappend auto_path [file join [pwd] tcl]
package require schooner::bench
package require schooner::measure

set vdd [bench::param vdd]
set folder [bench::dir]
set low_target 2.5e9
set high_target 4.0e9
set half [expr {$vdd / 2.0}]

# Steps above about 3 ps abort these decks (timestep too small in lvlup).
set step 3e-12
set edge 20e-12
set periods_per_modulus 8

proc note {text} {
    puts stderr $text
}

# PWL levels of one code bit over a list of {time code} changes
proc code_wave {changes bit} {
    global vdd edge
    set level [expr {$vdd * (([lindex $changes 1] >> $bit) & 1)}]
    if {[llength $changes] == 2} {
        return "dc $level"
    }
    set points [list 0 $level]
    foreach {time code} [lrange $changes 2 end] {
        set next [expr {$vdd * (($code >> $bit) & 1)}]
        if {$next != $level} {
            lappend points [format %.6g $time] $level [format %.6g [expr {$time + $edge}]] $next
            set level $next
        }
    }
    return "pwl($points)"
}

# Bias, both DACs, the ring and its four lvlup, div2 on ph1/ph5. Codes are {time code} change lists.
proc chain_lines {range_changes band_changes fine_changes} {
    set lines [list "vsupply vdd 0 {vdd}"]
    foreach bit {1 0} {
        lappend lines "vrange$bit range$bit 0 [code_wave $range_changes $bit]"
    }
    foreach bit {4 3 2 1 0} {
        lappend lines "vband$bit band$bit 0 [code_wave $band_changes $bit]"
    }
    foreach bit {5 4 3 2 1 0} {
        lappend lines "vfine$bit fine$bit 0 [code_wave $fine_changes $bit]"
    }
    lappend lines \
        "xbias range1 range0 pbias nbias vdd 0 bias" \
        "xband band4 band3 band2 band1 band0 pbias vring vdd 0 band_dac" \
        "xfine fine5 fine4 fine3 fine2 fine1 fine0 pbias vring vdd 0 fine_dac" \
        "xring vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring" \
        "xclk0 ph0 ph4 clk0 clk0_n vdd 0 lvlup" \
        "xclk90 ph2 ph6 clk90 clk90_n vdd 0 lvlup" \
        "xdivider ph1 ph5 divclk divclk_n vdd 0 lvlup" \
        "xspare ph3 ph7 spare spare_n vdd 0 lvlup" \
        "xdiv2 divclk d2 vdd 0 div2"

    # obuf inputs, estimated
    foreach net {clk0 clk0_n clk90 clk90_n spare spare_n divclk_n} {
        lappend lines "cload_$net $net 0 {0.5f*cscale}"
    }
    lappend lines "ikick 0 ph0 pulse(0 20u 20p 10p 10p 40p)"
    return $lines
}

# Ring frequency from the ph1/ph5 crossings between FROM and TO
proc ring_frequency {times difference from to} {
    set edges {}
    foreach rise [measure::crossings $times $difference 0 rise] {
        if {$rise >= $from && $rise <= $to} {
            lappend edges $rise
        }
    }
    if {[llength $edges] < 3} {
        error "ring gave [llength $edges] edges between $from and $to s"
    }
    return [measure::frequency $edges]
}

# Range choice, as the counted range search makes it: the code whose band span covers 2.5 to 4.0 GHz
# with the most margin at its worse end, the largest min(2.5 GHz / fmin, fmax / 4.0 GHz), fmin at
# band 0 and fine 0, fmax at band 31 and fine 63. Each setting gets its own operating point, since
# the bias takes tens of nanoseconds to follow a range change, and is checked for settling by
# comparing the two halves of its window.
set settle 1.0e-9
set window 3.0e-9
set settings {}
foreach code {0 1 2 3} {
    lappend settings [list $code 0 0] [list $code 31 63]
}
set lines [chain_lines {0 0} {0 0} {0 0}]
lappend lines [bench::kit_cells {INVx2_ASAP7_75t_R}] \
    "xdivload 0 vdd d2 d2load INVx2_ASAP7_75t_R" \
    ".option method=trap" \
    ".control" "set wr_singlescale"
set index 0
foreach setting $settings {
    lassign $setting range band fine
    foreach {name width code} [list range 2 $range band 5 $band fine 6 $fine] {
        for {set bit 0} {$bit < $width} {incr bit} {
            lappend lines "alter v$name$bit dc = [expr {$vdd * (($code >> $bit) & 1)}]"
        }
    }
    lappend lines "tran 1p [format %.6g [expr {$settle + $window}]] 0 $step" \
        "wrdata [file join $folder range_search$index.data] v(ph1)-v(ph5)"
    incr index
}
lappend lines ".endc"
bench::run range_search [join $lines \n]

set spans {}
set index 0
foreach setting $settings {
    set data [measure::read_wrdata [file join $folder range_search$index.data] {difference}]
    lassign [dict get $data difference] times difference
    set middle [expr {$settle + $window / 2.0}]
    set first [ring_frequency $times $difference $settle $middle]
    set second [ring_frequency $times $difference $middle [expr {$settle + $window}]]
    if {abs($first - $second) > 2e-3 * $second} {
        error [format "range search: setting %s had not settled (%.4f then %.4f GHz)" $setting [expr {$first * 1e-9}] [expr {$second * 1e-9}]]
    }
    lappend spans $second
    incr index
}
set best_code -1
set best_margin 0
foreach code {0 1 2 3} {
    set fmin [lindex $spans [expr {2 * $code}]]
    set fmax [lindex $spans [expr {2 * $code + 1}]]
    set margin [expr {min($low_target / $fmin, $fmax / $high_target)}]
    note [format "range %d: band 0 fine 0 %.4f GHz, band 31 fine 63 %.4f GHz, margin %.4f" $code [expr {$fmin * 1e-9}] [expr {$fmax * 1e-9}] $margin]
    if {$margin > $best_margin} {
        set best_margin $margin
        set best_code $code
    }
}
if {$best_code < 0} {
    error "range search: no range code gave a usable span"
}
note "range code $best_code"

# Count run at one ring setting. The modulus steps through 8, 5, 6, 7. Each segment holds the
# in-flight period of the old modulus and one more new period than is checked, since a change
# near a reload edge leaves that period's modulus open. Segments are whole d2 periods long, so
# every change would fall at the same place in the count; two extra d2 periods before the last
# change put at least one of the three changes two d2 periods clear of both reloads, whatever
# the counter's phase after start-up.
proc count_run {name band fine expected} {
    global best_code folder step periods_per_modulus vdd edge half
    set d2_period [expr {2.0 / $expected}]
    set start 1.5e-9
    set check_from [expr {$start + 8 * $d2_period}]
    set time [expr {$check_from + ($periods_per_modulus + 1) * 8 * $d2_period}]
    set changes [list 0 3]
    set previous 8
    foreach modulus {5 6 7} shift {0 2 0} {
        lappend changes [format %.6g $time] [expr {$modulus - 5}]
        set time [expr {$time + ($previous + ($periods_per_modulus + 1) * $modulus + $shift) * $d2_period}]
        set previous $modulus
    }
    set stop [expr {$time + $d2_period}]

    # mod from logic: a source behind a kit inverter, so the wave is the complement
    set inverted {}
    foreach {change code} $changes {
        lappend inverted $change [expr {3 - $code}]
    }
    set lines [chain_lines [list 0 $best_code] [list 0 $band] [list 0 $fine]]
    lappend lines [bench::kit_cells {INVx2_ASAP7_75t_R}] \
        "vmodsource1 modsource1 0 [code_wave $inverted 1]" \
        "vmodsource0 modsource0 0 [code_wave $inverted 0]" \
        "xmoddrive1 0 vdd modsource1 mod1 INVx2_ASAP7_75t_R" \
        "xmoddrive0 0 vdd modsource0 mod0 INVx2_ASAP7_75t_R" \
        "xdiv58 d2 mod1 mod0 fbclk vdd 0 div58"

    # fbclk loads: the detector's input inverter and the logic's input, both as a kit INVx2
    lappend lines \
        "xdetector 0 vdd fbclk detector_in INVx2_ASAP7_75t_R" \
        "xlogic 0 vdd fbclk logic_in INVx2_ASAP7_75t_R"

    # The kit flip-flops find no operating point while their clock is low unless every node has a
    # path to ground. 1 Gohm leaks under 1 nA.
    lappend lines ".option method=trap rshunt=1e9" \
        ".tran 1p [format %.6g $stop] 0 $step" \
        ".control" "run" "set wr_singlescale" \
        "wrdata [file join $folder $name.data] v(ph1)-v(ph5) v(d2) v(fbclk) v(mod1) v(mod0)" ".endc"
    bench::run $name [join $lines \n]
    set waves [measure::read_wrdata [file join $folder $name.data] {difference d2 fbclk mod1 mod0}]
    lassign [dict get $waves difference] times difference
    set d2 [lindex [dict get $waves d2] 1]
    set fbclk [lindex [dict get $waves fbclk] 1]
    set mod1 [lindex [dict get $waves mod1] 1]
    set mod0 [lindex [dict get $waves mod0] 1]

    set ring_rises [measure::crossings $times $difference 0 rise]
    set d2_rises [measure::crossings $times $d2 $half rise]
    set fb_rises [measure::crossings $times $fbclk $half rise]
    set fb_falls [measure::crossings $times $fbclk $half fall]
    set frequency [ring_frequency $times $difference $start $stop]
    set d2_period [expr {2.0 / $frequency}]

    # modulus at any time, and the times at which the mod pins change
    set mod_changes {}
    foreach crossing [lsort -real [concat [measure::crossings $times $mod1 $half both] [measure::crossings $times $mod0 $half both]]] {
        if {[llength $mod_changes] == 0 || $crossing - [lindex $mod_changes end] > $d2_period / 4} {
            lappend mod_changes $crossing
        }
    }
    set modulus_at [list apply {{times mod1 mod0 half at} {
        set low 0
        set high [expr {[llength $times] - 1}]
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $times $middle] <= $at} {
                set low $middle
            } else {
                set high $middle
            }
        }
        return [expr {5 + 2 * ([lindex $mod1 $low] > $half) + ([lindex $mod0 $low] > $half)}]
    }} $times $mod1 $mod0 $half]

    # Each fbclk period is counted in ring periods against the modulus read at its reload edge,
    # the d2 edge that launched its rising edge. A mod change within half a d2 period of that edge
    # may land on either side, so there both moduli pass. Counting starts once the counter has
    # passed its terminal state after start-up.
    set errors 0
    set checked [dict create 5 0 6 0 7 0 8 0]
    set delays {}
    set duties [dict create]
    set reloads {}
    for {set index 0} {$index < [llength $fb_rises] - 1} {incr index} {
        set from [lindex $fb_rises $index]
        if {$from < $check_from} {
            continue
        }
        set to [lindex $fb_rises [expr {$index + 1}]]
        set reload {}
        foreach rise $d2_rises {
            if {$rise < $from} {
                set reload $rise
            }
        }
        if {$reload eq "" || $from - $reload > $d2_period} {
            error "$name: no d2 edge within a d2 period before the fbclk edge at $from s"
        }
        lappend reloads $reload
        lappend delays [expr {$from - $reload}]
        set allowed [list [{*}$modulus_at [expr {$reload - $d2_period / 2}]] [{*}$modulus_at [expr {$reload + $d2_period / 2}]]]
        set count 0
        foreach rise $ring_rises {
            if {$rise > $from && $rise <= $to} {
                incr count
            }
        }
        set fall [lsearch -inline -bisect -real $fb_falls $to]
        if {$fall ne "" && $fall > $from} {
            dict lappend duties [lindex $allowed 0] [expr {100.0 * ($fall - $from) / ($to - $from)}]
        }
        if {[lsearch -exact [lmap modulus $allowed {expr {2 * $modulus}}] $count] < 0} {
            incr errors
            note [format "%s: fbclk period from %.4f ns holds %d ring periods, modulus %s" $name [expr {$from * 1e9}] $count [lsort -unique $allowed]]
        } elseif {[lindex $allowed 0] == [lindex $allowed 1]} {
            dict incr checked [lindex $allowed 0]
        }
    }

    # a change counts as mid-count when it is a whole d2 period from either reload edge
    set mid_count 0
    foreach change $mod_changes {
        set before [lsearch -inline -bisect -real $reloads $change]
        set index [lsearch -exact $reloads $before]
        set after [lindex $reloads [expr {$index + 1}]]
        if {$before ne "" && $after ne "" && $change - $before >= $d2_period && $after - $change >= $d2_period} {
            incr mid_count
        }
    }
    # missing fbclk periods count as errors too
    foreach modulus {5 6 7 8} {
        set shortfall [expr {$periods_per_modulus - [dict get $checked $modulus]}]
        if {$shortfall > 0} {
            incr errors $shortfall
            note "$name: only [dict get $checked $modulus] clean fbclk periods at modulus $modulus"
        }
    }
    set mean_delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    note [format "%s: ring %.4f GHz, %d count errors, periods checked %s, %d of %d mod changes mid-count, d2 to fbclk %.1f ps" \
        $name [expr {$frequency * 1e-9}] $errors $checked $mid_count [llength $mod_changes] [expr {$mean_delay * 1e12}]]
    foreach modulus {5 6 7 8} {
        if {[dict exists $duties $modulus]} {
            set list [dict get $duties $modulus]
            note [format "%s: modulus %d fbclk duty %.1f%%" $name $modulus [expr {[tcl::mathop::+ {*}$list] / [llength $list]}]]
        }
    }
    return [list $frequency $errors $mid_count]
}

set fmin [lindex $spans [expr {2 * $best_code}]]
set fmax [lindex $spans [expr {2 * $best_code + 1}]]
lassign [count_run count_low 0 0 $fmin] f_low low_errors low_mid
lassign [count_run count_high 31 63 $fmax] f_high high_errors high_mid
if {$low_mid == 0 || $high_mid == 0} {
    error "dividers: a run had no mod change mid-count, so the reload rule went untested there"
}

bench::figure count_errors [expr {$low_errors + $high_errors}] %d
bench::figure f_low_ghz [expr {$f_low * 1e-9}] %.4f
bench::figure f_high_ghz [expr {$f_high * 1e-9}] %.4f
