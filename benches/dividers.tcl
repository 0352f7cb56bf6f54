# Divider chain count at the ring's lowest and highest frequency
lappend auto_path [file join [pwd] tcl]
package require schooner::bench
package require schooner::measure

set vdd [bench::param vdd]
set folder [bench::dir]
set low_target 2.5e9
set high_target 4.0e9
set half [expr {$vdd / 2.0}]
set edge 20e-12

# One feedback period of every modulus at each setting, each after a mid-count change. A second
# one would add 26 d2 periods at each setting, about half again the bench's CPU time.
set periods_per_modulus 1

# At ff a step of 3 ps or more aborts the range run (timestep too small) where the TSPC
# divider's internal nodes switch within a few picoseconds. Newton fails there and every cut
# step fails again down to 1e-23 s, so a smaller step must be taken from the start. An aborted
# deck runs again with the next set, which the later decks keep; at ff the list starts at
# 2.5 ps, since the two larger sets there only abort.
# At tt 4 ps ran every deck, a fifth faster than 3 ps, with the same range choice and ring
# frequencies within 0.15% of those at 3 ps.
# KLU and reltol 2e-3 save a quarter of the run time; counts need no finer edge times. abstol
# 1e-9 takes 3% (tt) to 8% (ff) fewer Newton iterations, with ring frequencies within 0.002%.
# With vntol 1e-4 as well the ring at ff ran 0.05% slow.
set attempts {
    {4e-12 "method=trap klu reltol=2e-3 abstol=1e-9"}
    {3e-12 "method=trap klu reltol=2e-3 abstol=1e-9"}
    {2.5e-12 "method=trap klu reltol=2e-3 abstol=1e-9"}
    {2e-12 "method=trap klu reltol=2e-3 abstol=1e-9"}
}
if {[bench::corner] eq "ff"} {
    set attempts [lrange $attempts 2 end]
}

# Every deck starts from its operating point at full supply, with the ring held and the counter
# in reset by the same enable, and releases both together. The ring is within 0.1% of its final
# frequency 3 ns after the release.
set release 1.0e-9
set measure_from 4.0e-9

set cpu_total 0.0

proc note {text} {
    puts stderr $text
}

# bench::run with @step@ and @options@ in BODY filled from each attempt in turn
proc run_deck {name body} {
    foreach attempt $::attempts {
        lassign $attempt step options
        set text [string map [list @step@ $step @options@ ".option $options"] $body]
        set failed [catch {bench::run $name $text} log]
        set handle [open [file join $::folder $name.log]]
        set full [read $handle]
        close $handle
        if {[regexp {Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)} $full -> seconds]} {
            set ::cpu_total [expr {$::cpu_total + $seconds}]
            if {!$failed && [regexp {Transient timepoints\s*=\s*(\d+)} $full -> points]} {
                note [format "%s: %.1f s, %d time points, %.2f ms a point" $name $seconds $points [expr {1e3 * $seconds / $points}]]
            }
        } elseif {!$failed} {
            error "$name: the log holds no analysis time"
        }
        if {!$failed} {
            return $log
        }
        if {![string match "*Timestep too small*" $log] || [llength $::attempts] == 1} {
            error $log
        }
        note "$name: aborted at a $step s step, run again with the next"
        set ::attempts [lrange $::attempts 1 end]
    }
}

# Bias, both DACs, the ring with its enable, four lvlup and div2 on ph1/ph5, at fixed codes. The
# enable comes from the logic through a kit inverter, as in the loop.
proc chain_lines {range band fine} {
    global release edge
    set lines [list "vsupply vdd 0 {vdd}" \
        "venable_b enable_b 0 pwl(0 {vdd} [format %.6g $release] {vdd} [format %.6g [expr {$release + $edge}]] 0)" \
        "xenable 0 vdd enable_b enable INVx2_ASAP7_75t_R" \
        "cenable enable 0 {cwire}"]
    foreach {name width code} [list range 2 $range band 5 $band fine 6 $fine] {
        for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
            lappend lines "v$name$bit $name$bit 0 dc [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]"
        }
    }
    lappend lines \
        "xbias range1 range0 pbias nbias vdd 0 bias" \
        "xband band4 band3 band2 band1 band0 pbias vring vdd 0 band_dac" \
        "xfine fine5 fine4 fine3 fine2 fine1 fine0 pbias vring vdd 0 fine_dac" \
        "xring vring enable ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring" \
        "xclk0 ph0 ph4 clk0 clk0_n vdd 0 lvlup" \
        "xclk90 ph2 ph6 clk90 clk90_n vdd 0 lvlup" \
        "xdivider ph1 ph5 divclk divclk_n vdd 0 lvlup" \
        "xspare ph3 ph7 spare spare_n vdd 0 lvlup" \
        "xdiv2 divclk d2 vdd 0 div2"

    # obuf inputs, estimated
    foreach net {clk0 clk0_n clk90 clk90_n spare spare_n divclk_n} {
        lappend lines "cload_$net $net 0 {0.5f*cscale}"
    }

    # The lvlups are latches: with no hint the held point at range 0 band 31 fine 63 failed at ff.
    # Every held point found has their n outputs high, as the tuning runs give it.
    set nodesets {}
    foreach output {clk0 clk90 divclk spare} {
        lappend nodesets "v(${output}_n)={vdd}" "v($output)=0"
    }
    lappend lines ".nodeset [join $nodesets]"
    return $lines
}

# Rising crossings of the ring's ph1/ph5 difference after FROM
proc ring_rises {times difference from} {
    return [lmap rise [measure::crossings $times $difference 0 rise] {
        expr {$rise >= $from ? $rise : [continue]}
    }]
}

# Ring frequency over the edges between FROM and TO. The bias keeps a slow tail of about 1%
# over a few nanoseconds, which the range choice does not feel, so the first and last two periods
# need only agree within 2%; a ring that has not started or a bias still rising stops the bench.
proc settled_frequency {name times difference from to} {
    set edges [lmap rise [ring_rises $times $difference $from] {expr {$rise <= $to ? $rise : [continue]}}]
    if {[llength $edges] < 4} {
        error [format "%s: %d ring edges between %.3g and %.3g s, at least 4 needed" $name [llength $edges] $from $to]
    }
    set first [measure::frequency [lrange $edges 0 2]]
    set last [measure::frequency [lrange $edges end-2 end]]
    if {abs($first - $last) > 0.02 * $last} {
        error [format "%s: ring not settled between %.3g and %.3g s (%.4f then %.4f GHz)" $name $from $to [expr {$first * 1e-9}] [expr {$last * 1e-9}]]
    }
    return [measure::frequency $edges]
}

# Ring frequencies in one run. Each setting {range band fine} is measured over WINDOW; the first
# from the start of measurement, each later one SETTLE after it is set.
proc ring_run {name settings settle window} {
    global folder measure_from edge
    set starts [list 0]
    set windows [list $measure_from]
    for {set index 1} {$index < [llength $settings]} {incr index} {
        set start [expr {[lindex $windows end] + $window}]
        lappend starts $start
        lappend windows [expr {$start + $settle}]
    }
    set stop [expr {[lindex $windows end] + $window}]

    set lines [chain_lines {*}[lindex $settings 0]]
    foreach {field prefix width} {0 range 2 1 band 5 2 fine 6} {
        for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
            set level [expr {([lindex $settings 0 $field] >> $bit) & 1}]
            set points [list 0 [expr {$level ? "{vdd}" : 0}]]
            foreach setting [lrange $settings 1 end] start [lrange $starts 1 end] {
                set next [expr {([lindex $setting $field] >> $bit) & 1}]
                if {$next != $level} {
                    lappend points [format %.6g $start] [expr {$level ? "{vdd}" : 0}] \
                        [format %.6g [expr {$start + $edge}]] [expr {$next ? "{vdd}" : 0}]
                    set level $next
                }
            }
            set index [lsearch -glob $lines "v$prefix$bit *"]
            lset lines $index "v$prefix$bit $prefix$bit 0 pwl($points)"
        }
    }
    lappend lines [bench::kit_cells {INVx2_ASAP7_75t_R}] \
        "xdivload 0 vdd d2 d2load INVx2_ASAP7_75t_R" \
        @options@ \
        ".tran 1p [format %.6g $stop] 0 @step@" \
        ".control" "run" "rusage everything" "set wr_singlescale" \
        "wrdata [file join $folder $name.data] v(ph1)-v(ph5)" ".endc"
    run_deck $name [join $lines \n]
    set data [measure::read_wrdata [file join $folder $name.data] {difference}]
    lassign [dict get $data difference] times difference
    return [lmap from $windows {
        settled_frequency $name $times $difference $from [expr {$from + $window}]
    }]
}

# Range choice, as the counted range search makes it: the code whose band span covers 2.5 to
# 4.0 GHz with the most margin at its worse end, the largest min(2.5 GHz / fmin, fmax / 4.0 GHz),
# fmin at band 0 and fine 0, fmax at band 31 and fine 63. A code whose fmax / 4.0 GHz is already
# below the best margin cannot win, so its fmin, the slowest run, is left out.
# After a range change the ring comes within 1% of its final frequency in about 1.5 ns.
set fmaxes [ring_run range_fmax {{0 31 63} {1 31 63} {2 31 63} {3 31 63}} 1.5e-9 1.5e-9]
set order [lsort -real -decreasing -indices $fmaxes]
set best_code -1
set best_margin 0
set fmin_of [dict create]
foreach code $order {
    set fmax [lindex $fmaxes $code]
    if {$fmax / $high_target <= $best_margin} {
        note [format "range %d: band 31 fine 63 %.4f GHz, cannot beat margin %.4f" $code [expr {$fmax * 1e-9}] $best_margin]
        continue
    }
    set fmin [lindex [ring_run range_fmin$code [list [list $code 0 0]] 0 4e-9] 0]
    dict set fmin_of $code $fmin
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

# Count run at the chosen range, first at band 31 and fine 63, then at band 0 and fine 0. A
# two-bit counter of the bench steps the modulus through 5, 6, 7, 8 on each falling fbclk edge,
# half a feedback period (2.5 to 4 d2 periods) before the next reload, so every feedback period
# follows a change made mid-count. The counter's XSPICE gates get 1 ps delays, since their 1 ns defaults would bring
# the change near the reload. The mod pins are driven through kit inverters, as from the logic.
# The bench's logic also moves both codes together, through one kit inverter, on the first
# falling fbclk edge after four counted periods at the top setting; that edge comes half a
# feedback period before a reload, so the ring settles before the first period counted at the
# bottom setting. The run stops on the fifth fbclk rise after the change, and the stop time stays
# as the bound. One run in place of one for each setting saves a ring start. Each checked
# period's high time is read against half the period, where the detector's early region is as
# wide as its late one.
proc count_run {name fmax fmin} {
    global best_code folder periods_per_modulus vdd edge half measure_from release
    set counted [expr {4 * $periods_per_modulus}]
    set top_d2 [expr {2.0 / $fmax}]
    set bottom_d2 [expr {2.0 / $fmin}]

    # The counter leaves reset in its terminal state, so the first d2 rise after the release is a
    # reload and raises fbclk. The bench's logic counts from the second d2 rise. Four moduli take
    # 26 d2 periods and the period that holds the code change up to 8, and the bound allows 9 more
    # ahead of them. The ring takes up to about 1.3 ns to start.
    set stop [expr {$release + 1.5e-9 + 1.03 * ((9 + 26 * $periods_per_modulus + 8) * $top_d2
        + (26 * $periods_per_modulus + 1) * $bottom_d2)}]

    set lines {}
    foreach line [chain_lines $best_code 31 63] {
        if {[regexp {^v(band|fine)[0-9] } $line]} {
            continue
        }
        lappend lines [string map {
            "xband band4 band3 band2 band1 band0 " "xband code code code code code "
            "xfine fine5 fine4 fine3 fine2 fine1 fine0 " "xfine code code code code code code "
        } $line]
    }
    lappend lines [bench::kit_cells {INVx2_ASAP7_75t_R}] \
        "asample \[fbclk\] \[fbclk_digital\] sample" \
        "astep fbclk_digital step_clock invert" \
        "abit0 bit0_n step_clock null null bit0 bit0_n flop" \
        "acarry \[bit1 bit0\] next1 exclusive" \
        "abit1 next1 step_clock null null bit1 bit1_n flop" \
        "adrive \[bit1_n bit0_n\] \[modsource1 modsource0\] drive" \
        ".model sample adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1e-12 fall_delay=1e-12)" \
        ".model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)" \
        ".model exclusive d_xor(rise_delay=1e-12 fall_delay=1e-12)" \
        ".model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)" \
        ".model drive dac_bridge(out_low=0 out_high={vdd} t_rise=[format %.6g $edge] t_fall=[format %.6g $edge])" \
        "xmoddrive1 0 vdd modsource1 mod1 INVx2_ASAP7_75t_R" \
        "xmoddrive0 0 vdd modsource0 mod0 INVx2_ASAP7_75t_R" \
        "xdiv58 d2 mod1 mod0 enable fbclk vdd 0 div58"

    # fbclk rises counted from the second d2 rise
    lappend lines \
        "astart \[enable d2\] \[enable_digital d2_digital\] sample" \
        "aready1 enable_digital d2_digital null null ready1 ready1_n flop" \
        "aready2 ready1 d2_digital null null ready2 ready2_n flop"
    set previous ready2
    for {set rise 1} {$rise <= $counted + 1} {incr rise} {
        lappend lines "atop$rise $previous fbclk_digital null null top$rise top${rise}_n flop"
        set previous top$rise
    }
    lappend lines \
        "achange $previous step_clock null null change change_n flop" \
        "acode \[change\] \[codesource\] drive" \
        "xcodedrive 0 vdd codesource code INVx2_ASAP7_75t_R" \
        "ccode code 0 {cwire}"
    set previous change
    for {set rise 1} {$rise <= $counted + 1} {incr rise} {
        lappend lines "abottom$rise $previous fbclk_digital null null bottom$rise bottom${rise}_n flop"
        set previous bottom$rise
    }
    lappend lines "adone \[$previous\] \[done\] drive"

    # fbclk loads: the detector's two 8-fin input inverters with the gates they drive (the dummy
    # inverter and the input pair), the logic's kit INVx2 and wire
    lappend lines \
        "ndetector_np detector_n fbclk vdd vdd pmos_lvt l=20n nfin=8" \
        "ndetector_nn detector_n fbclk 0 0 nmos_lvt l=20n nfin=8" \
        "ndetector_pp detector_p detector_n vdd vdd pmos_lvt l=20n nfin=8" \
        "ndetector_pn detector_p detector_n 0 0 nmos_lvt l=20n nfin=8" \
        "ndetector_dummyp vdd detector_p vdd vdd pmos_lvt l=20n nfin=8" \
        "ndetector_dummyn 0 detector_p 0 0 nmos_lvt l=20n nfin=8" \
        "ndetector_inputn 0 detector_n 0 0 nmos_lvt l=20n nfin=8" \
        "ndetector_inputp 0 detector_p 0 0 nmos_lvt l=20n nfin=8" \
        "cdetector_n detector_n 0 {cwire}" \
        "cdetector_p detector_p 0 {cwire}" \
        "xlogic 0 vdd fbclk logic_in INVx2_ASAP7_75t_R" \
        "cfbclk fbclk 0 {cwire}"

    lappend lines @options@ \
        ".tran 1p [format %.6g $stop] 0 @step@" \
        ".control" "stop when v(done) > [format %.6g $half]" "run" "rusage everything" "set wr_singlescale" \
        "wrdata [file join $folder $name.data] v(ph1)-v(ph5) v(d2) v(fbclk) v(mod1) v(mod0) v(code)" ".endc"
    run_deck $name [join $lines \n]
    set waves [measure::read_wrdata [file join $folder $name.data] {difference d2 fbclk mod1 mod0 code}]
    lassign [dict get $waves difference] times difference
    set d2 [lindex [dict get $waves d2] 1]
    set fbclk [lindex [dict get $waves fbclk] 1]
    set mod1 [lindex [dict get $waves mod1] 1]
    set mod0 [lindex [dict get $waves mod0] 1]
    set code [lindex [dict get $waves code] 1]

    set change_at ""
    foreach fall [measure::crossings $times $code $half fall] {
        if {$fall > $release} {
            set change_at $fall
            break
        }
    }
    if {$change_at eq ""} {
        error "$name: the codes never changed"
    }

    set all_rises [ring_rises $times $difference $release]
    set top_rises [lmap rise $all_rises {expr {$rise >= $measure_from && $rise <= $change_at ? $rise : [continue]}}]
    if {[llength $top_rises] < 3} {
        error "$name: [llength $top_rises] ring edges at the top setting after [format %.3g $measure_from] s"
    }
    set top_frequency [measure::frequency $top_rises]
    set top_d2 [expr {2.0 / $top_frequency}]
    set d2_rises [measure::crossings $times $d2 $half rise]
    set first_edge ""
    foreach rise $d2_rises {
        if {$rise > $release} {
            set first_edge $rise
            break
        }
    }
    if {$first_edge eq ""} {
        error "$name: d2 never rose after the ring's release"
    }
    set fb_rises [lmap rise [measure::crossings $times $fbclk $half rise] {
        expr {$rise > $release ? $rise : [continue]}
    }]
    set fb_falls [lmap fall [measure::crossings $times $fbclk $half fall] {
        expr {$fall > $release ? $fall : [continue]}
    }]

    # The first fbclk rise after the release must come on the first d2 rise.
    if {[llength $fb_rises] == 0} {
        error "$name: fbclk never rose after the release"
    }
    set first_rise_edges [llength [lmap rise $d2_rises {
        expr {$rise > $release && $rise < [lindex $fb_rises 0] ? $rise : [continue]}
    }]]
    note [format "%s: first fbclk rise %.1f ps after the first d2 rise, on d2 rise %d after the release" \
        $name [expr {([lindex $fb_rises 0] - $first_edge) * 1e12}] $first_rise_edges]

    # Periods at the bottom setting count from the first fbclk rise two of its d2 periods or more
    # after the change. At tt the ring ran 1.7% slow in its first period after the change, 0.4%
    # 1 ns after it and 0.03% 1.9 ns after it; the first two ring periods counted must agree with
    # the rest within 0.2%.
    set bottom_from [expr {$change_at + 2 * $bottom_d2}]
    set bottom_rises [lmap rise $all_rises {expr {$rise >= $bottom_from ? $rise : [continue]}}]
    if {[llength $bottom_rises] < 4} {
        error "$name: [llength $bottom_rises] ring edges at the bottom setting"
    }
    set bottom_frequency [measure::frequency $bottom_rises]
    set bottom_d2 [expr {2.0 / $bottom_frequency}]
    set bottom_from [expr {$change_at + 2 * $bottom_d2}]
    set bottom_rises [lmap rise $all_rises {expr {$rise >= $bottom_from ? $rise : [continue]}}]
    set first_periods [measure::frequency [lrange $bottom_rises 0 2]]
    if {abs($first_periods - $bottom_frequency) > 0.002 * $bottom_frequency} {
        error [format "%s: ring not settled %.3g s after the code change (%.4f then %.4f GHz)" $name \
            [expr {$bottom_from - $change_at}] [expr {$first_periods * 1e-9}] [expr {$bottom_frequency * 1e-9}]]
    }

    set modulus_at [list apply {{times mod1 mod0 half at} {
        set index [lsearch -bisect -real $times $at]
        if {$index < 0} {
            error "no sample at $at s"
        }
        return [expr {5 + 2 * ([lindex $mod1 $index] > $half) + ([lindex $mod0 $index] > $half)}]
    }} $times $mod1 $mod0 $half]

    # Each fbclk period is counted in ring periods and checked against the modulus at its reload
    # edge, the d2 edge that launched its rising edge. Both fbclk edges sit the same delay after a
    # ring edge; when that puts them within a sixth of a ring period of one, the count window
    # moves back half a ring period. A mod change within half a d2 period of the reload edge may
    # land on either side, so there both moduli pass but the period is not counted as checked.
    # A period is counted at the top setting if it ends before the change and at the bottom one
    # if it starts after the bottom's settling; the period that holds the change is checked only.
    set errors [dict create top 0 bottom 0 change 0]
    set checked [dict create top [dict create 5 0 6 0 7 0 8 0] bottom [dict create 5 0 6 0 7 0 8 0]]
    set reloads {}
    set duty_error 0.0
    foreach from [lrange $fb_rises 0 end-1] to [lrange $fb_rises 1 end] {
        if {$to <= $change_at} {
            set phase top
            set d2_period $top_d2
        } elseif {$from >= $bottom_from} {
            set phase bottom
            set d2_period $bottom_d2
        } else {
            set phase change
            set d2_period [expr {$from < $change_at ? $top_d2 : $bottom_d2}]
        }
        set reload [lsearch -inline -bisect -real $d2_rises $from]
        if {$reload eq "" || $from - $reload > $d2_period} {
            error [format "%s: no d2 edge within a d2 period before the fbclk edge at %.4f ns" $name [expr {$from * 1e9}]]
        }
        lappend reloads $reload
        set allowed [lsort -unique [list [{*}$modulus_at [expr {$reload - $d2_period / 2}]] [{*}$modulus_at [expr {$reload + $d2_period / 2}]]]]
        set index [lsearch -bisect -real $all_rises $from]
        if {$index < 0 || $index + 1 >= [llength $all_rises]} {
            error [format "%s: no ring edges around the fbclk edge at %.4f ns" $name [expr {$from * 1e9}]]
        }
        set before [lindex $all_rises $index]
        set after [lindex $all_rises [expr {$index + 1}]]
        set ring_period [expr {$after - $before}]
        set shift 0.0
        if {min($from - $before, $after - $from) < $ring_period / 6} {
            set shift [expr {$ring_period / 2}]
        }
        set count 0
        foreach rise $all_rises {
            if {$rise > $from - $shift && $rise <= $to - $shift} {
                incr count
            }
        }
        if {$count ni [lmap modulus $allowed {expr {2 * $modulus}}]} {
            dict incr errors $phase
            note [format "%s: fbclk period from %.4f ns holds %d ring periods, modulus %s" $name [expr {$from * 1e9}] $count $allowed]
        } elseif {[llength $allowed] == 1 && $phase ne "change"} {
            dict set checked $phase $allowed [expr {[dict get $checked $phase $allowed] + 1}]
            set falls [lmap fall $fb_falls {expr {$fall > $from && $fall < $to ? $fall : [continue]}}]
            if {[llength $falls] != 1} {
                error [format "%s: %d fbclk falls in the period from %.4f ns" $name [llength $falls] [expr {$from * 1e9}]]
            }
            set duty [expr {([lindex $falls 0] - $from) / ($to - $from)}]
            note [format "%s: modulus %d period from %.4f ns high %.2f%% of %.1f ps" $name $allowed \
                [expr {$from * 1e9}] [expr {100 * $duty}] [expr {($to - $from) * 1e12}]]
            set duty_error [expr {max($duty_error, abs($duty - 0.5))}]
        }
    }

    # a change counts as mid-count when it is a whole d2 period from both reload edges around it
    set changes {}
    foreach crossing [lsort -real [concat [measure::crossings $times $mod1 $half both] [measure::crossings $times $mod0 $half both]]] {
        if {$crossing > $measure_from && ([llength $changes] == 0 || $crossing - [lindex $changes end] > $top_d2 / 4)} {
            lappend changes $crossing
        }
    }
    set mid_count [dict create top 0 bottom 0]
    set mod_changes [dict create top 0 bottom 0]
    foreach mod_change $changes {
        set index [lsearch -bisect -real $reloads $mod_change]
        if {$index < 0 || $index + 1 >= [llength $reloads]} {
            continue
        }
        set previous_reload [lindex $reloads $index]
        set next_reload [lindex $reloads [expr {$index + 1}]]
        if {$next_reload <= $change_at} {
            set phase top
            set d2_period $top_d2
        } elseif {$previous_reload >= $bottom_from} {
            set phase bottom
            set d2_period $bottom_d2
        } else {
            continue
        }
        dict incr mod_changes $phase
        if {$mod_change - $previous_reload >= $d2_period && $next_reload - $mod_change >= $d2_period} {
            dict incr mid_count $phase
        }
    }

    # Too few checked periods of a modulus count as errors: a stuck or missing fbclk fails.
    foreach phase {top bottom} {
        foreach modulus {5 6 7 8} {
            set shortfall [expr {$periods_per_modulus - [dict get $checked $phase $modulus]}]
            if {$shortfall > 0} {
                dict incr errors $phase $shortfall
                note "$name: [dict get $checked $phase $modulus] checked fbclk periods at modulus $modulus at the $phase setting, $periods_per_modulus needed"
            }
        }
    }
    foreach {phase label frequency} [list top count_high $top_frequency bottom count_low $bottom_frequency] {
        note [format "%s: ring %.4f GHz, %d count errors, periods checked %s, %d of %d mod changes mid-count" \
            $label [expr {$frequency * 1e-9}] [dict get $errors $phase] [dict get $checked $phase] \
            [dict get $mid_count $phase] [dict get $mod_changes $phase]]
    }
    note [format "%s: codes changed at %.4f ns, %d count errors in the period across it" \
        $name [expr {$change_at * 1e9}] [dict get $errors change]]
    if {[dict get $mid_count top] == 0 || [dict get $mid_count bottom] == 0} {
        error "dividers: a setting had no mod change mid-count, so the reload rule went untested there"
    }
    set total 0
    foreach phase {top bottom change} {
        incr total [dict get $errors $phase]
    }
    if {$first_rise_edges != 1} {
        incr total
        note "$name: the first fbclk rise came on d2 rise $first_rise_edges after the release, not the first"
    }
    return [list $bottom_frequency $top_frequency $total $duty_error]
}

set fmin [dict get $fmin_of $best_code]
set fmax [lindex $fmaxes $best_code]
lassign [count_run count $fmax $fmin] f_low f_high count_errors duty_error
note [format "ngspice analysis time %.1f s" $cpu_total]

bench::figure count_errors $count_errors %d
bench::figure f_low_ghz [expr {$f_low * 1e-9}] %.4f
bench::figure f_high_ghz [expr {$f_high * 1e-9}] %.4f
bench::figure fbclk_duty_error_pct [expr {100 * $duty_error}] %.3f
