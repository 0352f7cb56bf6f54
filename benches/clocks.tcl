# Output clock duty cycle and 0-to-90 degree spacing, nominal and with threshold mismatch
lappend auto_path [file join [pwd] tcl]
package require schooner::bench
package require schooner::measure
package require schooner::blocks

set vdd [bench::param vdd]
set folder [bench::dir]
set targets {2.5e9 4.0e9}
set seeds 20

# The ring's enable holds it through the operating point and releases it at RELEASE. Each run
# settles for SETTLE_CYCLES periods from the release, then measures CYCLES periods.
set release 20e-12
set settle_cycles 2
set cycles 1

# Edges are read by linear interpolation between time points, which scatters the output
# clocks' edges by 0.4 ps at a 4 ps step and by under 0.1 ps at 2.5 ps. At 4 ps and ff, trap
# rings on the kit cells' parasitic nets in bias and stops with a time step too small.
set step 2.5e-12

# Solver settings, tried in turn when the operating point fails. KLU takes a quarter less time
# a point than the default solver. With gmin steps of 100 it met a singular matrix in the fine
# DAC's kit cells at some codes and seeds (range 1 band 6 fine 63 at tt), and the failed attempt
# cost more than a whole tuning run. Steps of 30 found every tuning and nominal operating point
# at tt, ss and ff in 70 to 650 iterations; with steps of 100 the tuning runs took 230 to 720.
set solver_options {
    ".option method=trap klu noopiter gmin=1e-10 gminfactor=30 reltol=2e-3"
    ".option method=trap klu noopiter gmin=1e-10 gminfactor=100 reltol=2e-3"
    ".option method=trap noopiter gmin=1e-10 gminfactor=100 reltol=2e-3"
    ".option method=trap gmin=1e-10 reltol=2e-3"
}

proc note {text} {
    puts stderr $text
    puts $::diagnostics $text
    flush $::diagnostics
}

proc add_cpu {log} {
    set ::cpu_total [expr {$::cpu_total + [blocks::cpu_seconds $log]}]
}

# Every clock run at a frequency, the nominal one too, starts its operating point from the
# nominal circuit's at the same codes, found alone by an operating-point run and written by
# wrnodev as nodesets: Newton then converges in 4 to 6 iterations, where the gmin steps of the
# settings above take hundreds. A transient after the op command in the same session found its
# operating point again from the start. The solution is the same within the solver's tolerance;
# a run whose operating point still fails goes on to the settings above. Nodesets from other
# codes, as between tuning runs, made the operating point slower.
set nodeset_options ".option method=trap klu gmin=1e-10 reltol=2e-3"

# Run the deck that BUILDER makes from a solver setting, with the next setting when the
# operating point fails; every other error stops the bench. With NODESETS, a file of .nodeset
# lines, the first attempt starts from them.
proc simulate {name builder {nodesets ""}} {
    set attempts $::solver_options
    if {$nodesets ne ""} {
        set attempts [linsert $attempts 0 "$::nodeset_options\n.include \"$nodesets\""]
    }
    foreach options $attempts {
        if {![catch {bench::run $name [{*}$builder $options]} log]} {
            add_cpu $log
            return $log
        }
        if {![regexp {op failed|stepping failed} $log]} {
            error $log
        }
        note "$name: no operating point with '[lindex [split $options \n] 0]'"
        set handle [open [file join $::folder $name.log]]
        catch {add_cpu [read $handle]}
        close $handle
    }
    error "$name: no operating point with any solver setting"
}

# The .ic lines that wrnodev wrote, as .nodeset lines
proc nodeset_file {name nodes} {
    if {![file readable $nodes]} {
        error "$name: ngspice wrote no operating point to $nodes"
    }
    set handle [open $nodes]
    set text [read $handle]
    close $handle
    set lines [lmap line [split $text \n] {
        expr {[regexp {^\.ic (v\(\S+\) = \S+)$} $line -> node] ? ".nodeset $node" : [continue]}
    }]
    if {[llength $lines] < 100} {
        error "$name: $nodes holds [llength $lines] node voltages"
    }
    set path "[file rootname $nodes].nodeset"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

set diagnostics [open [file join $folder clocks.txt] w]
set cpu_total 0.0

# seeded runs need a header without its seed
bench::seedless_header

# Ring frequency at one setting {range band fine}, released from hold as in the clock runs,
# with its four lvlup loads
set tuned [dict create]
proc ring_frequency {setting} {
    global folder
    if {[dict exists $::tuned $setting]} {
        return [dict get $::tuned $setting]
    }
    set name [format clocks_tune_r%d_b%d_f%d {*}$setting]
    set data [file join $folder $name.data]
    set from [expr {$::release + 0.5e-9}]
    simulate $name [list tuning_deck $setting $data [expr {$::release + 1.9e-9}]]
    lassign [dict get [measure::read_wrdata $data {differential}] differential] times values
    set rises [lmap time [measure::crossings $times $values 0.0 rise] {
        expr {$time >= $from ? $time : [continue]}
    }]
    if {[llength $rises] < 2} {
        error "$name: [llength $rises] ring edges after [expr {$from * 1e9}] ns; the ring did not run"
    }
    set frequency [measure::frequency $rises]
    dict set ::tuned $setting $frequency
    return $frequency
}

proc code_lines {setting} {
    return [blocks::code_waves [list $setting] {0}]
}

# The lvlups are latches, and the held operating point missed every solver setting at some
# codes (range 1 band 31 at tt) without a hint of their state; every held point found has their
# n outputs high.
proc level_nodesets {} {
    set nodesets {}
    foreach level {0 90 div dummy} {
        lappend nodesets "v(level${level}_n)={vdd}" v(level${level}_p)=0
    }
    return ".nodeset [join $nodesets]"
}

proc tuning_deck {setting data stop options} {
    global release step
    set lines [list $options [blocks::core_lines $release] [level_nodesets] [code_lines $setting]]
    lappend lines ".tran [format %.6g $step] [format %.6g $stop] [format %.6g [expr {$release + 0.4e-9}]] [format %.6g $step]" \
        ".control" "run" "rusage everything" "set wr_singlescale" "let differential = v(ph0) - v(ph4)" \
        "wrdata $data differential" ".endc"
    return [join $lines \n]
}

# Codes for TARGET: the range whose bands at fine 32 reach it, starting at x1.0, then a band
# from the ends of that range and the band's own fine ends
proc codes_for {target} {
    set range 1
    while 1 {
        set low [ring_frequency [list $range 0 32]]
        set high [ring_frequency [list $range 31 32]]
        if {$target < $low && $range > 0} {
            incr range -1
        } elseif {$target > $high && $range < 3} {
            incr range
        } else {
            break
        }
    }
    if {$target < $low || $target > $high} {
        error [format "clocks: no band reaches %.2f GHz (range %d spans %.3f to %.3f GHz at fine 32)" \
            [expr {$target * 1e-9}] $range [expr {$low * 1e-9}] [expr {$high * 1e-9}]]
    }
    set band_step [expr {($high - $low) / 31.0}]
    set band [expr {min(31, max(0, round(($target - $low) / $band_step)))}]
    for {set tries 0} {$tries < 4} {incr tries} {
        set bottom [ring_frequency [list $range $band 0]]
        set top [ring_frequency [list $range $band 63]]
        if {$top <= $bottom} {
            error "clocks: fine code 63 does not raise the ring above fine 0 at range $range band $band"
        }
        if {$target >= $bottom && $target <= $top} {
            set fine [expr {round(63.0 * ($target - $bottom) / ($top - $bottom))}]
            return [list $range $band $fine $bottom $top]
        }
        set next [expr {$band + ($target > $top ? 1 : -1) * max(1, round(abs($target - ($bottom + $top) / 2.0) / $band_step))}]
        set next [expr {min(31, max(0, $next))}]
        if {$next == $band} {
            break
        }
        set band $next
    }
    error [format "clocks: no band and fine code found for %.2f GHz at range %d" [expr {$target * 1e-9}] $range]
}

set codes {}
foreach target $targets {
    lassign [codes_for $target] range band fine f_low f_high
    lappend codes [list $range $band $fine]
    note [format "%.2f GHz: range %d band %d fine %d (fine 0 to 63 spans %.4f to %.4f GHz)" [expr {$target * 1e-9}] \
        $range $band $fine [expr {$f_low * 1e-9}] [expr {$f_high * 1e-9}]]
}
note [format "ngspice analysis time of the tuning runs %.1f s" $cpu_total]

# Ring, four lvlup and two obuf with the PHY load, at fixed codes. With NODES the deck finds
# only the operating point and writes it there.
proc deck {target setting seed mismatch data nodes options} {
    global vdd release settle_cycles cycles step
    set period [expr {1.0 / $target}]
    set settle [expr {$release + $settle_cycles * $period}]
    set stop [expr {$settle + ($cycles + 1.1) * $period}]

    set lines [list ".option seed=$seed" $options]
    lappend lines "vsupply vdd 0 {vdd}" "vlevel level_vdd 0 {vdd}" "vbuffer buffer_vdd 0 {vdd}"
    lappend lines [code_lines $setting] \
        "xbias range1 range0 pbias nbias vdd 0 bias" \
        "xband band4 band3 band2 band1 band0 pbias vring vdd 0 band_dac" \
        "xfine fine5 fine4 fine3 fine2 fine1 fine0 pbias vring vdd 0 fine_dac" \
        "xring vring enable ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring mm=$mismatch" \
        "venable enable 0 pwl(0 0 [format %.6g $release] 0 [format %.6g [expr {$release + 20e-12}]] {vdd})"
    foreach {name plus minus} {0 ph0 ph4 90 ph2 ph6 div ph1 ph5 dummy ph3 ph7} {
        lappend lines "xlevel$name $plus $minus level${name}_p level${name}_n level_vdd 0 lvlup mm=$mismatch"
    }
    foreach net {pbias nbias vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} {
        lappend lines "cwire_$net $net 0 {cwire}"
    }

    # div2's clock input, estimated
    lappend lines "cdivider leveldiv_p 0 {0.5f*cscale}"

    # PHY load: eight INVx4 inputs and 10 fF on each clock. The eight inverters share input,
    # supply and an open output, so they carry the same currents: one is simulated, and a
    # current-controlled source draws seven more times its input current from the clock. This
    # gives the same load with an eighth of the PHY's devices and about half a run's CPU time.
    # ngspice rejects m= on the kit cell, whose parasitics are nested subcircuits.
    foreach clock {0 90} {
        lappend lines "xbuffer$clock level${clock}_p level${clock}_n clk$clock buffer_vdd 0 obuf mm=$mismatch" \
            "vphy_input$clock clk$clock phy${clock}_input 0" \
            "xphy$clock 0 vdd phy${clock}_input phy${clock}_output INVx4_ASAP7_75t_R" \
            "fphy_copies$clock clk$clock 0 vphy_input$clock 7" \
            "cphy$clock clk$clock 0 {10f*cscale}"
    }
    lappend lines [bench::kit_cells {INVx4_ASAP7_75t_R}]

    set from [format %.6g [expr {$settle - 0.3 * $period}]]
    lappend lines ".tran [format %.6g $step] [format %.6g $stop] $from [format %.6g $step]"
    lappend lines ".control"
    if {$nodes ne ""} {
        lappend lines "op" "wrnodev $nodes" "rusage everything" ".endc"
        return [join $lines \n]
    }
    lappend lines "run" "rusage everything" "set wr_singlescale" \
        "let ring0 = v(ph0) - v(ph4)" "let ring90 = v(ph2) - v(ph6)" \
        "wrdata $data v(clk0) v(clk90) ring0 ring90 v(level0_p) v(level90_p)" \
        "meas tran level_current avg i(vlevel) from=[format %.6g $settle] to=[format %.6g $stop]" \
        "meas tran buffer_current avg i(vbuffer) from=[format %.6g $settle] to=[format %.6g $stop]" ".endc"
    return [join $lines \n]
}

# Per-cycle duty error of a 0-degree and a 90-degree signal and the spacing error of their
# rising and falling edges after SETTLE, crossing LEVEL: {period duty spacing} with the
# worst duty in percent and the worst spacing in seconds
proc clock_errors {name waves pair level settle target} {
    global cycles
    set edges {}
    foreach signal $pair {
        lassign [dict get $waves $signal] times values
        foreach edge {rise fall} {
            set list [lmap time [measure::crossings $times $values $level $edge] {
                expr {$time >= $settle ? $time : [continue]}
            }]
            if {[llength $list] < $cycles + 1} {
                error "$name: $signal has [llength $list] ${edge}s after [format %.4g [expr {$settle * 1e9}]] ns, fewer than [expr {$cycles + 1}]; the ring or a buffer did not run"
            }
            dict set edges $signal $edge $list
        }
    }
    lassign $pair first second
    set period [measure::period [dict get $edges $first rise]]
    if {abs($period * $target - 1.0) > 0.03} {
        error [format "%s: %s runs at %.4f GHz, more than 3%% from %.2f GHz" $name $first [expr {1e-9 / $period}] [expr {$target * 1e-9}]]
    }
    set duty {}
    foreach signal $pair {
        lappend duty {*}[measure::duty_errors [dict get $edges $signal rise] [dict get $edges $signal fall]]
    }
    set spacing {}
    foreach edge {rise fall} {
        lappend spacing {*}[measure::spacing_errors [dict get $edges $first $edge] [dict get $edges $second $edge] $period]
    }
    return [list $period [measure::worst_abs $duty] [measure::worst_abs $spacing]]
}

set duty_worst 0.0
set spacing_worst 0.0
foreach target $targets setting $codes {
    set label [format %.1fghz [expr {$target * 1e-9}]]
    set settle [expr {$release + $settle_cycles / $target}]
    for {set seed 0} {$seed <= $seeds} {incr seed} {
        set mismatch [expr {$seed > 0}]
        set name clocks_${label}_seed$seed
        set data [file join $folder $name.data]
        if {!$mismatch} {
            set nodes [file join $folder ${name}_nodes.txt]
            file delete $nodes
            simulate ${name}_op [list deck $target $setting 1 0 "" $nodes]
            set nodesets [nodeset_file ${name}_op $nodes]
        }
        set log [simulate $name [list deck $target $setting [expr {max(1, $seed)}] $mismatch $data ""] $nodesets]
        set waves [measure::read_wrdata $data {clk0 clk90 ring0 ring90 level0 level90}]

        # The ring's differential crossings and the lvlup outputs' say which stage moved an edge.
        # At ff the difference of the lvlup's outputs crossed zero more than once a half cycle,
        # so its true output is read alone.
        set parts {}
        foreach {stage pair level} [list ring {ring0 ring90} 0.0 lvlup {level0 level90} [expr {$vdd / 2}] clock {clk0 clk90} [expr {$vdd / 2}]] {
            lassign [clock_errors "$name $stage" $waves $pair $level $settle $target] period duty spacing
            lappend parts [format "%s %+.3f %% %+.3f ps" $stage $duty [expr {$spacing * 1e12}]]
        }
        set duty [expr {abs($duty)}]
        set spacing [expr {1e12 * abs($spacing)}]
        set line [format "%s seed %2d%s: %.4f GHz, duty error %.3f %%, spacing error %.3f ps (%s)" $label $seed \
            [expr {$mismatch ? "" : " (nominal)"}] [expr {1e-9 / $period}] $duty $spacing [join $parts ", "]]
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
