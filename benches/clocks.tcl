# Output clock duty cycle and 0-to-90 degree spacing, nominal and with threshold mismatch
lappend auto_path [file join [pwd] tcl]
package require schooner::bench
package require schooner::measure
package require schooner::blocks

set vdd [bench::param vdd]
set folder [bench::dir]
set targets {2.5e9 4.0e9}
set seeds 20
set cycles 10
set settle 0.9e-9
set steps_per_cycle 100

# Above about 3 ps a step, trap rings on the kit cells' parasitic nets in bias and the DACs and
# the run stops with a time step too small.
set largest_step 3e-12

proc note {text} {
    puts stderr $text
    puts $::diagnostics $text
    flush $::diagnostics
}

set diagnostics [open [file join $folder clocks.txt] w]
set cpu_total 0.0

# The header's seed line comes first and ngspice keeps the first one it reads, so the
# seeded runs include a header without it.
set handle [open [bench::env_path SIGNOFF_HEADER]]
set header_text [read $handle]
close $handle
regsub -all -line {^\.option\s+seed=\S+\s*$} $header_text {} header_text
set seedless [file join $folder header_seedless.spice]
set handle [open $seedless w]
puts -nonewline $handle $header_text
close $handle
set ::env(SIGNOFF_HEADER) $seedless

# Codes for each target: the x1.0 range where it reaches the target, else the next range step
# toward it. Band and fine come from a coarse band sweep at both fine ends, interpolated.
proc add_cpu {log} {
    set ::cpu_total [expr {$::cpu_total + [blocks::cpu_seconds $log]}]
}

set coarse_bands {0 10 20 31}

proc band_grid {range} {
    set settings {}
    foreach band $::coarse_bands {
        lappend settings [list $range $band 0] [list $range $band 63]
    }
    set found [blocks::ring_frequencies clocks_range$range $settings 2.4e-9 0.8e-9 2e-12]
    set low {}
    set high {}
    foreach {f_low f_high} $found {
        lappend low $f_low
        lappend high $f_high
    }
    return [list $low $high]
}

# Band and fine code for TARGET from the grid, fine as near mid-code as the bands allow
proc pick_code {range target grid} {
    lassign $grid low high
    set best {}
    set best_distance 1e9
    for {set band 0} {$band < 32} {incr band} {
        set f_low [interpolate $band $::coarse_bands $low]
        set f_high [interpolate $band $::coarse_bands $high]
        if {$target < $f_low || $target > $f_high} {
            continue
        }
        set fine [expr {round(63.0 * ($target - $f_low) / ($f_high - $f_low))}]
        if {abs($fine - 31.5) < $best_distance} {
            set best_distance [expr {abs($fine - 31.5)}]
            set best [list $range $band $fine $f_low $f_high]
        }
    }
    return $best
}

proc interpolate {x xs ys} {
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

set grids [dict create 1 [band_grid 1]]
set codes {}
foreach target $targets {
    set range 1
    set code [pick_code $range $target [dict get $grids $range]]
    while {$code eq ""} {
        lassign [dict get $grids $range] low high
        if {$target < [lindex $low 0] && $range > 0} {
            incr range -1
        } elseif {$target > [lindex $high end] && $range < 3} {
            incr range
        } else {
            error [format "clocks: no band reaches %.2f GHz at range %d" [expr {$target * 1e-9}] $range]
        }
        if {![dict exists $grids $range]} {
            dict set grids $range [band_grid $range]
        }
        set code [pick_code $range $target [dict get $grids $range]]
    }
    lassign $code range band fine f_low f_high
    lappend codes [list $range $band $fine]
    note [format "%.2f GHz: range %d band %d fine %d (band spans about %.4f to %.4f GHz)" [expr {$target * 1e-9}] \
        $range $band $fine [expr {$f_low * 1e-9}] [expr {$f_high * 1e-9}]]
}

# Ring, four lvlup and two obuf with the PHY load, at fixed codes
proc deck {target setting seed mismatch data} {
    global vdd settle cycles steps_per_cycle largest_step
    set period [expr {1.0 / $target}]
    set step [expr {min($period / $steps_per_cycle, $largest_step)}]
    set stop [expr {$settle + ($cycles + 1.5) * $period}]
    lassign $setting range band fine

    # reltol 2e-3 moves no edge by more than 0.02 ps and saves a tenth of the run time
    set lines [list ".option seed=$seed" ".option method=trap klu noopiter gmin=1e-10 reltol=2e-3"]
    lappend lines "vsupply vdd 0 {vdd}" "vlevel level_vdd 0 {vdd}" "vbuffer buffer_vdd 0 {vdd}"
    foreach {prefix width code} [list range 2 $range band 5 $band fine 6 $fine] {
        for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
            lappend lines "vcode_$prefix$bit $prefix$bit 0 [expr {$vdd * (($code >> $bit) & 1)}]"
        }
    }
    lappend lines \
        "xbias range1 range0 pbias nbias vdd 0 bias" \
        "xband band4 band3 band2 band1 band0 pbias vring vdd 0 band_dac" \
        "xfine fine5 fine4 fine3 fine2 fine1 fine0 pbias vring vdd 0 fine_dac" \
        "xring vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring mm=$mismatch"
    foreach {name plus minus} {0 ph0 ph4 90 ph2 ph6 div ph1 ph5 dummy ph3 ph7} {
        lappend lines "xlevel$name $plus $minus level${name}_p level${name}_n level_vdd 0 lvlup mm=$mismatch"
    }
    foreach net {pbias nbias vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} {
        lappend lines "cwire_$net $net 0 {cwire}"
    }

    # div2's clock input, estimated
    lappend lines "cdivider leveldiv_p 0 {0.5f*cscale}"

    # PHY load: eight INVx4 inputs and 10 fF on each clock
    foreach clock {0 90} {
        lappend lines "xbuffer$clock level${clock}_p level${clock}_n clk$clock buffer_vdd 0 obuf mm=$mismatch"
        for {set index 1} {$index <= 8} {incr index} {
            lappend lines "xphy${clock}_$index 0 vdd clk$clock phy${clock}_$index INVx4_ASAP7_75t_R"
        }
        lappend lines "cphy$clock clk$clock 0 {10f*cscale}"
    }
    lappend lines [bench::kit_cells {INVx4_ASAP7_75t_R}]

    # With mismatch the operating point often sits in the ring's common-mode latch (even phases
    # high, odd phases low), which a charge on one phase does not leave. Pulling ph0 and ph4
    # apart starts the differential mode.
    lappend lines "istart 0 ph0 pulse(0 100u 20p 10p 10p 50p)" "istartb ph4 0 pulse(0 100u 20p 10p 10p 50p)"

    set from [format %.6g [expr {$settle - 0.5 * $period}]]
    lappend lines ".tran [format %.6g $step] [format %.6g $stop] $from [format %.6g $step]"
    lappend lines ".control" "run" "rusage everything" "set wr_singlescale" \
        "wrdata $data v(clk0) v(clk90)" \
        "meas tran level_current avg i(vlevel) from=$settle to=[format %.6g $stop]" \
        "meas tran buffer_current avg i(vbuffer) from=$settle to=[format %.6g $stop]" ".endc"
    return [join $lines \n]
}

# Per-cycle duty error of both clocks and spacing error of rising and falling edges, after settling
proc clock_errors {name target data} {
    global vdd settle cycles
    set waves [measure::read_wrdata $data {clk0 clk90}]
    set edges {}
    foreach clock {clk0 clk90} {
        lassign [dict get $waves $clock] times values
        foreach edge {rise fall} {
            set list [lmap time [measure::crossings $times $values [expr {$vdd / 2}] $edge] {
                expr {$time >= $settle ? $time : [continue]}
            }]
            if {[llength $list] < $cycles + 1} {
                error "$name: $clock has [llength $list] ${edge}s after [expr {$settle * 1e9}] ns, fewer than [expr {$cycles + 1}]; the ring or a buffer did not run"
            }
            dict set edges $clock $edge $list
        }
    }
    set period [measure::period [dict get $edges clk0 rise]]
    if {abs($period * $target - 1.0) > 0.03} {
        error [format "%s: clk0 runs at %.4f GHz, more than 3%% from %.2f GHz" $name [expr {1e-9 / $period}] [expr {$target * 1e-9}]]
    }
    set duty {}
    foreach clock {clk0 clk90} {
        lappend duty {*}[measure::duty_errors [dict get $edges $clock rise] [dict get $edges $clock fall]]
    }
    set spacing [concat \
        [measure::spacing_errors [dict get $edges clk0 rise] [dict get $edges clk90 rise] $period] \
        [measure::spacing_errors [dict get $edges clk0 fall] [dict get $edges clk90 fall] $period]]
    return [list [expr {1e-9 / $period}] [expr {abs([measure::worst_abs $duty])}] [expr {1e12 * abs([measure::worst_abs $spacing])}]]
}

set duty_worst 0.0
set spacing_worst 0.0
foreach target $targets setting $codes {
    set label [format %.1fghz [expr {$target * 1e-9}]]
    for {set seed 0} {$seed <= $seeds} {incr seed} {
        set mismatch [expr {$seed > 0}]
        set name clocks_${label}_seed$seed
        set data [file join $folder $name.data]
        set log [bench::run $name [deck $target $setting [expr {max($seed, 1)}] $mismatch $data]]
        add_cpu $log
        lassign [clock_errors $name $target $data] frequency duty spacing
        set line [format "%s seed %2d%s: %.4f GHz, duty error %.3f %%, spacing error %.3f ps" $label $seed \
            [expr {$mismatch ? "" : " (nominal)"}] $frequency $duty $spacing]
        if {!$mismatch} {
            set values [bench::values $log]
            set level_power [expr {-[bench::value $values level_current] * $vdd * 1e6}]
            set buffer_power [expr {-[bench::value $values buffer_current] * $vdd * 1e6}]
            append line [format ", four lvlup %.1f uW, two obuf %.1f uW" $level_power $buffer_power]
            set duty_nominal($label) $duty
            set spacing_nominal($label) $spacing
        }
        note $line
        set duty_worst [expr {max($duty_worst, $duty)}]
        set spacing_worst [expr {max($spacing_worst, $spacing)}]
    }
}
note [format "ngspice analysis time %.1f s" $cpu_total]
close $diagnostics

bench::figure duty_error_pct $duty_worst
bench::figure quadrature_error_ps $spacing_worst
bench::figure duty_error_nominal_pct [expr {max($duty_nominal(2.5ghz), $duty_nominal(4.0ghz))}]
bench::figure quadrature_error_nominal_ps [expr {max($spacing_nominal(2.5ghz), $spacing_nominal(4.0ghz))}]
