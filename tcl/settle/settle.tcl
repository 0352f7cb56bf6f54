# The settling run of the two-run form: the ring, its level restorers, dividers and output
# buffers replaced by a Verilog-A ring fitted to their transistor run at the corner
package provide schooner::settle 1.0
package require schooner::bench
package require schooner::measure
package require schooner::loopmodel
package require schooner::blocks
package require schooner::loop

namespace eval ::settle {
    variable tref 4e-9
    variable ratio 16

    # fit run: the ring's release, then each setting held for dwell, measured after settle
    variable release 0.5e-9
    variable first_setting 1.5e-9
    variable dwell 2.5e-9
    variable setting_settle 0.8e-9
    # Solver and step of the fit run, tried in turn after a failed operating point or a time
    # step too small. At ff KLU's transient stopped 0.3 ns after the release; the sparse solver
    # stopped on fbclk's edges into the detector with refclk low at 2 and 2.5 ps, not at 1.5 or 1.
    variable fit_attempts {
        {"method=trap klu noopiter" 2e-12}
        {"method=trap itl1=1000" 2e-12}
        {"method=trap itl1=1000" 1.5e-12}
        {"method=trap itl1=1000" 1e-12}
    }

    # Settling run: its solver and longest time step, away from the edges that force shorter
    # ones, and the step guide's corners around each reference edge. At ss the open-loop probe
    # stopped with a time step too small on fbclk's edges into the detector with refclk low, at
    # some step limits and not others (200 and 20 ps, not 50 ps), and at ff KLU then missed the
    # operating point, so a run that stops so is run again with the next setting.
    variable attempts {
        {"method=trap klu noopiter" 200e-12}
        {"method=trap klu noopiter" 50e-12}
        {"method=trap klu noopiter" 20e-12}
        {"method=trap itl1=1000" 50e-12}
        {"method=trap itl1=1000" 20e-12}
    }
    # The settling run's settings add the step guide's spacing. At ff it stopped at the
    # detector's decision on an edge where fbclk met refclk within about a picosecond, with
    # 5 ps guide corners, at every step limit and solver.
    variable main_attempts {
        {"method=trap klu noopiter" 200e-12 5e-12}
        {"method=trap klu noopiter" 50e-12 5e-12}
        {"method=trap klu noopiter" 200e-12 2e-12}
        {"method=trap klu noopiter" 50e-12 2e-12}
        {"method=trap itl1=1000" 50e-12 2e-12}
    }
    # the settling run's pause between checks of its stop rule, in reference cycles
    variable chunk 8
    variable guide_before 5e-12
    variable guide_after 150e-12
    # the codes reach the DACs through the logic's bridges; the reference starts after this
    variable settle_time 20e-9
}

proc ::settle::options {} {
    return ".option method=trap klu noopiter"
}

# The ring with its loop loads, as the transistor loop deck has them: four lvlups, div2, div58
# into the detector, two obufs with the PHY load and wire loads on every net between blocks. The
# ring's enable, which also releases the counter from reset, comes from a kit inverter, released
# at RELEASE.
proc ::settle::ring_lines {codes release {drive_range 1}} {
    set lines {}
    lappend lines [bench::kit_cells {INVx2_ASAP7_75t_R INVx4_ASAP7_75t_R}]
    lappend lines "vsupply vdd 0 {vdd}" "vload vdd_load 0 {vdd}"

    # constant codes and the release, driven as from the logic
    set vdd [bench::param vdd]
    set range [dict get $codes range]
    set mod [dict get $codes mod]
    set constants [list mod1 [expr {($mod >> 1) & 1}] mod0 [expr {$mod & 1}]]
    if {$drive_range} {
        lappend constants range1 [expr {($range >> 1) & 1}] range0 [expr {$range & 1}]
    }
    foreach {net value} $constants {
        lappend lines "vcode_$net ${net}_b 0 [expr {$value ? 0 : "{vdd}"}]"
        lappend lines "xlogic_$net 0 vdd ${net}_b $net INVx2_ASAP7_75t_R"
    }
    lappend lines "vrelease enable_b 0 pwl(0 {vdd} [format %.6g $release] {vdd} [format %.6g [expr {$release + 20e-12}]] 0)"
    lappend lines "xlogic_enable 0 vdd enable_b enable INVx2_ASAP7_75t_R"

    lappend lines "xbias range1 range0 pbias nbias vdd 0 bias"
    lappend lines "xring vring enable ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring"
    lappend lines "xlevel0 ph0 ph4 clk0_p clk0_n vdd 0 lvlup"
    lappend lines "xlevel90 ph2 ph6 clk90_p clk90_n vdd 0 lvlup"
    lappend lines "xleveldiv ph1 ph5 div_p div_n vdd 0 lvlup"
    lappend lines "xleveldummy ph3 ph7 dummy_p dummy_n vdd 0 lvlup"
    lappend lines "xdiv2 div_p d2 vdd 0 div2"
    lappend lines "xdiv58 d2 mod1 mod0 enable fbclk vdd 0 div58"
    # the detector as fbclk's load, its reference held low
    lappend lines "vrefclk refclk 0 0"
    lappend lines "xbbpd refclk fbclk early vdd 0 bbpd"
    lappend lines "xobuf0 clk0_p clk0_n clk0 vdd 0 obuf"
    lappend lines "xobuf90 clk90_p clk90_n clk90 vdd 0 obuf"
    # the PHY load as the loop deck has it: one inverter simulated, seven more copied by its current
    foreach clock {clk0 clk90} {
        lappend lines "vload_input_$clock $clock load_input_$clock 0" \
            "xload_$clock 0 vdd_load load_input_$clock load_output_$clock INVx4_ASAP7_75t_R" \
            "fload_copies_$clock $clock 0 vload_input_$clock 7" \
            "cload_$clock $clock 0 10f"
    }
    foreach net {pbias nbias vring early fbclk d2 clk0_p clk0_n clk90_p clk90_n div_p div_n
                 dummy_p dummy_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 enable range1 range0 mod1 mod0} {
        lappend lines "cwire_$net $net 0 {cwire}"
    }
    return $lines
}

# Start of each setting's hold and the window measured in it; the first also covers the ring's start
proc ::settle::setting_windows {count} {
    variable first_setting
    variable dwell
    variable setting_settle
    set windows {}
    for {set index 0} {$index < $count} {incr index} {
        set start [expr {$first_setting + $index * $dwell}]
        lappend windows [list $start [expr {$start + $setting_settle}] [expr {$start + $dwell}]]
    }
    return $windows
}

# Transistor run of the ring with its loads, fed by the transistor bias, band_dac, fine_dac and
# kick as in the loop, at each of SETTINGS {range band fine} in turn. An ammeter between the
# DACs' node and the ring reads the ring's current. Returns one dict per setting: vring, the mean
# current into the ring over whole ring cycles, the ring's frequency and its cycle count; and
# the 10-to-90% rise time of fbclk.
proc ::settle::fit_run {name codes settings} {
    variable release
    variable fit_attempts
    set windows [setting_windows [llength $settings]]
    set stop [lindex $windows end end]
    set starts [concat 0 [lmap window [lrange $windows 1 end] {lindex $window 0}]]
    set trim [dict get $codes trim]
    # The codes start at 0, as the logic's do at the operating point, and take the first setting
    # while the ring is still held.
    set feed [list [blocks::code_waves [linsert $settings 0 {0 0 0}] [concat 0 0.05e-9 [lrange $starts 1 end]]]]
    lappend feed "xband band4 band3 band2 band1 band0 pbias vring_dac vdd 0 band_dac"
    lappend feed "xfine fine5 fine4 fine3 fine2 fine1 fine0 pbias vring_dac vdd 0 fine_dac"
    lappend feed "vtrim1 trim1 0 {vdd*[expr {($trim >> 1) & 1}]}" "vtrim0 trim0 0 {vdd*[expr {$trim & 1}]}"
    # the kick steered into vring, early low from a kit inverter as from the detector's latch
    lappend feed "vkick_drive kick_drive 0 {vdd}" "xkick_drive 0 vdd kick_drive kick_early INVx2_ASAP7_75t_R"
    lappend feed "xkick kick_early trim1 trim0 pbias nbias vring_dac vdd 0 kick"
    lappend feed "vmeter_ring vring_dac vring 0"
    foreach net {vring_dac kick_early} {
        lappend feed "cwire_$net $net 0 {cwire}"
    }
    set data [file join [bench::dir] $name.data]
    set cpu 0.0
    foreach attempt $fit_attempts {
        lassign $attempt solver step
        set lines [list ".option $solver"]
        lappend lines {*}[ring_lines $codes $release 0] {*}$feed
        lappend lines ".tran $step [format %.6g $stop] 0 $step"
        lappend lines ".control" "run" "rusage everything" "set wr_singlescale" "option numdgt=12" \
            "let differential = v(ph0) - v(ph4)" \
            "wrdata $data differential i(vmeter_ring) v(fbclk) v(vring)" ".endc"
        if {![catch {bench::run $name [join $lines \n]} log]} {
            break
        }
        set cpu [expr {$cpu + [retry_cost $name $log "$solver at [format %.3g $step] s" \
            [expr {$attempt eq [lindex $fit_attempts end]}]]}]
    }
    return [dict merge [fit_read $name [llength $settings]] \
        [dict create cpu [expr {$cpu + [blocks::cpu_seconds $log]}] points [blocks::time_points $log]]]
}

# The figures of a fit run from its data file
proc ::settle::fit_read {name count} {
    set vdd [bench::param vdd]
    set windows [setting_windows $count]
    set data [file join [bench::dir] $name.data]
    set waves [measure::read_wrdata $data {differential current fbclk vring}]
    lassign [dict get $waves differential] times values
    lassign [dict get $waves current] current_times currents
    lassign [dict get $waves vring] vring_times vrings
    set rises [measure::crossings $times $values 0.0 rise]

    set results {}
    set index 0
    foreach window $windows {
        lassign $window start from to
        set edges [lmap time $rises {expr {$time >= $from && $time <= $to ? $time : [continue]}}]
        if {[llength $edges] < 5} {
            error "$name: setting $index gave [llength $edges] ring edges between $from and $to s"
        }
        incr index
        set first [lindex $edges 0]
        set last [lindex $edges end]
        lappend results [dict create vring [measure::average $vring_times $vrings $first $last] \
            current [measure::average $current_times $currents $first $last] \
            frequency [measure::frequency $edges] cycles [expr {[llength $edges] - 1}]]
    }

    # fbclk's rise, 10 to 90%, over its rises after the first setting's settling
    lassign [dict get $waves fbclk] fb_times fb_values
    set low [measure::crossings $fb_times $fb_values [expr {0.1 * $vdd}] rise]
    set high [measure::crossings $fb_times $fb_values [expr {0.9 * $vdd}] rise]
    set from [lindex $windows 0 1]
    set rise_times {}
    foreach early $low {
        if {$early < $from} {
            continue
        }
        foreach late $high {
            if {$late > $early} {
                lappend rise_times [expr {$late - $early}]
                break
            }
        }
    }
    if {[llength $rise_times] == 0} {
        error "$name: no fbclk rise after the ring's start"
    }
    set rise [expr {[::tcl::mathop::+ {*}$rise_times] / [llength $rise_times]}]
    return [dict create levels $results fbclk_rise $rise rise_count [llength $rise_times]]
}

# Linear least squares: coefficients for the basis values ROWS against VALUES, by the normal
# equations with Gaussian elimination and partial pivoting
proc ::settle::least_squares {rows values} {
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < $size} {
        error "least_squares: [llength $rows] points for $size coefficients"
    }
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        lappend matrix [lrepeat [expr {$size + 1}] 0.0]
    }
    foreach basis $rows value $values {
        for {set row 0} {$row < $size} {incr row} {
            set left [lindex $basis $row]
            for {set column 0} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + $left * [lindex $basis $column]}]
            }
            lset matrix $row $size [expr {[lindex $matrix $row $size] + $left * $value}]
        }
    }
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-300} {
            error "least_squares: singular normal equations"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $result
}

# Least-squares polynomial of DEGREE through the points {x y}: coefficients from the constant up
proc ::settle::polyfit {points degree} {
    set size [expr {$degree + 1}]
    if {[llength $points] < $size} {
        error "polyfit: [llength $points] points for degree $degree"
    }
    set rows {}
    set values {}
    foreach point $points {
        lassign $point x y
        set row {}
        for {set power 0} {$power < $size} {incr power} {
            lappend row [expr {pow($x, $power)}]
        }
        lappend rows $row
        lappend values $y
    }
    return [least_squares $rows $values]
}

proc ::settle::polyval {coefficients x} {
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * $x + $coefficient}]
    }
    return $value
}

# Cubic fits of the ring's current and frequency against vring about the span's centre. The
# offsets are scaled to the span for the solve and the coefficients scaled back.
proc ::settle::fit {levels} {
    set vrings [lmap level $levels {dict get $level vring}]
    set low [tcl::mathfunc::min {*}$vrings]
    set high [tcl::mathfunc::max {*}$vrings]
    set center [expr {($low + $high) / 2.0}]
    set half [expr {($high - $low) / 2.0}]
    set result [dict create vcenter $center vlow $low vhigh $high]
    foreach quantity {current frequency} {
        set points [lmap level $levels {list [expr {([dict get $level vring] - $center) / $half}] [dict get $level $quantity]}]
        set scaled [polyfit $points 3]
        set coefficients {}
        set power 0
        foreach coefficient $scaled {
            lappend coefficients [expr {$coefficient / pow($half, $power)}]
            incr power
        }
        dict set result $quantity $coefficients
    }
    return $result
}

# The ring model of the settling run at CODES, fitted to the transistor ring with its loop loads
# on the transistor DACs, as ring_model parameters for a loop at FOUT; KFINE (the tuning's fine
# LSB) scales the fit's errors. Prints the fit's figures. Returns model, the fit's settings and
# its run (fit_run).
proc ::settle::ring_model {codes kfine fout} {
    variable ratio
    # The charge the ring takes up beyond its mean current when vring steps, held by a source: 35.2
    # to 36.5 fF over eight 1.5 mV steps from 0.383 to 0.395 V at tt. With the ring's 3.4 mS it is
    # an 11 ps time constant against 4 ns reference cycles, so it is not refitted at each corner.
    # Measured on the ring before it drew eight times the current; not measured again. The wider
    # ring's conductance and charge grow together, so its time constant should stay far below a cycle.
    set capacitance 36e-15

    # Fit: the transistor ring with its loads on the transistor DACs at the tuned band from fine 0 to
    # 63, with a setting in each neighbouring band for margin beyond the fine codes' reach. A ring fed
    # by the DACs runs 6.6 MHz (2.3 LSB) slower than one held by a source at the same mean vring
    # (tt), since the supply ripple slows it, so the fit takes the DACs' feed.
    set range [dict get $codes range]
    set band [dict get $codes band]
    set preset [dict get $codes fine]
    if {$band < 1 || $band > 30} {
        error "settle: band $band leaves no neighbouring band for the fit's margin"
    }
    set fit_settings [list [list $range [expr {$band - 1}] 16]]
    foreach fine {0 16 32 48 63} {
        lappend fit_settings [list $range $band $fine]
    }
    lappend fit_settings [list $range [expr {$band + 1}] 48] [list $range $band $preset]
    set fit_run [fit_run ring_fit $codes $fit_settings]
    set fit [fit [dict get $fit_run levels]]
    set center [dict get $fit vcenter]
    set worst_current 0.0
    set worst_frequency 0.0
    foreach setting $fit_settings level [dict get $fit_run levels] {
        set offset [expr {[dict get $level vring] - $center}]
        set current_error [expr {[polyval [dict get $fit current] $offset] - [dict get $level current]}]
        set frequency_error [expr {[polyval [dict get $fit frequency] $offset] - [dict get $level frequency]}]
        puts stderr [format "fit at {%s}: vring %.5f V, %.4f mA (fit error %+.3f uA), %.5f GHz (fit error %+.4f MHz, %+.3f LSB), %d cycles" \
            $setting [dict get $level vring] [expr {[dict get $level current] * 1e3}] [expr {$current_error * 1e6}] \
            [expr {[dict get $level frequency] * 1e-9}] [expr {$frequency_error * 1e-6}] [expr {$frequency_error / $kfine}] \
            [dict get $level cycles]]
        set worst_current [expr {max($worst_current, abs($current_error))}]
        set worst_frequency [expr {max($worst_frequency, abs($frequency_error))}]
    }
    puts stderr "fit $fit"
    # the model extends each fit straight beyond its span, so both must rise at both ends
    foreach quantity {current frequency} {
        lassign [dict get $fit $quantity] - first second third
        foreach end {vlow vhigh} {
            set offset [expr {[dict get $fit $end] - $center}]
            if {$first + 2 * $second * $offset + 3 * $third * $offset * $offset <= 0} {
                error "settle: the fitted $quantity does not rise with vring at $end"
            }
        }
    }
    bench::figure fit_settings [llength $fit_settings]
    bench::figure fit_current_error_ua [expr {$worst_current * 1e6}]
    bench::figure fit_frequency_error_mhz [expr {$worst_frequency * 1e-6}]
    bench::figure fit_cpu_s [dict get $fit_run cpu]

    # fbclk's edges as div58 drives the detector: tanh edges of time constant tedge rise 10 to 90%
    # in 2.2 tedge
    set tedge [expr {[dict get $fit_run fbclk_rise] / 2.2}]
    bench::figure fbclk_rise_ps [expr {[dict get $fit_run fbclk_rise] * 1e12}]
    set model "[model_parameters $fit] capacitance=$capacitance n=$ratio fnominal=$fout vdd=[bench::param vdd] tedge=$tedge"
    return [dict create model $model settings $fit_settings run $fit_run]
}

# Model parameters of ring_model from a fit
proc ::settle::model_parameters {fit} {
    set text "vcenter=[dict get $fit vcenter] vlow=[dict get $fit vlow] vhigh=[dict get $fit vhigh]"
    foreach quantity {current frequency} {
        set index 0
        foreach coefficient [dict get $fit $quantity] {
            append text " $quantity$index=$coefficient"
            incr index
        }
    }
    return $text
}

# Waveforms of the settling deck: the logic's bridge outputs for the rail check, the detector's
# pins, the model's phase and the fine code
proc ::settle::waves_names {} {
    return [concat {refclk fbclk early vring drift} [lmap bit {5 4 3 2 1 0} {string cat fine $bit}] [loop::logic_nets]]
}

# The settling deck: refrx, bias, band_dac, fine_dac, kick and bbpd as transistors, the RTL
# through d_cosim wired as in the transistor loop deck (kit inverters and bridges), and the fitted
# ring model in place of ring, lvlup, div2, div58 and obuf. SETTINGS holds the codes and the gear
# fields; MODEL the ring_model parameters. The reference starts at REFERENCE_DELAY; with it at 1 s
# and RST_END at 1 s the deck is the open-loop probe with the logic held in reset.
proc ::settle::deck {settings model reference_delay track_start rst_end stop {spacing 5e-12}} {
    variable tref
    set vdd [bench::param vdd]
    set driven $loop::driven
    set lines {}
    lappend lines [options]
    lappend lines [bench::kit_cells {INVx2_ASAP7_75t_R}]
    lappend lines "vsupply vdd 0 {vdd}" "vlogic vdd_logic 0 {vdd}"

    # reference behind 50 ohm, 50 ps edges, 20 fF pad
    set width [expr {$tref / 2 - 50e-12}]
    lappend lines "vref ref_source 0 pulse(0 {vdd} $reference_delay 50p 50p $width $tref)"
    lappend lines "rref ref_source ref_pad 50" "cpad ref_pad 0 20f"
    if {$reference_delay < $stop} {
        lappend lines {*}[step_guide $reference_delay $stop $spacing]
    }

    # transistor blocks
    lappend lines "xrefrx ref_pad refclk vdd 0 refrx"
    lappend lines "xbias range1 range0 pbias nbias vdd 0 bias"
    lappend lines "xband band4 band3 band2 band1 band0 pbias vring vdd 0 band_dac"
    lappend lines "xfine fine5 fine4 fine3 fine2 fine1 fine0 pbias vring vdd 0 fine_dac"
    lappend lines "xkick early trim1 trim0 pbias nbias vring vdd 0 kick"
    lappend lines "xbbpd refclk fbclk early vdd 0 bbpd"

    # fitted ring, level restorers and dividers
    lappend lines "Nring vring fbclk drift ring_fit"
    lappend lines ".model ring_fit ring_model $model"

    # wire load on every net between blocks; enable, mod and trim reach no model pin here
    foreach net [concat {ref_pad refclk pbias nbias vring early fbclk} $driven] {
        lappend lines "cwire_$net $net 0 {cwire}"
    }

    # logic inputs through kit inverters
    lappend lines "xlogic_clock 0 vdd_logic refclk refclk_b INVx2_ASAP7_75t_R"
    lappend lines "xlogic_early 0 vdd_logic early early_b INVx2_ASAP7_75t_R"
    foreach net $driven {
        lappend lines "xlogic_$net 0 vdd_logic ${net}_b $net INVx2_ASAP7_75t_R"
    }

    # The loop deck's bridges ramp in 20 ps. With steps above 5 ps, ngspice stopped on a time step
    # too small during the first ramps (at 18 ps, 10 and 20 ps ramps alike); 5 ps ramps pass
    # with 50 ps steps, and the kit inverters behind the bridges set the edges the blocks see.
    lappend lines {*}[loop::logic_lines $settings $rst_end $track_start 5e-12]

    lappend lines ".save [join [lmap name [waves_names] {string cat v( $name )}]]"
    set text [join $lines \n]
    loopmodel::check_drivers settle $text
    return $text
}

# A source on no block's net whose corners, every SPACING from just before each edge of the
# reference source to guide_after past it, hold the time step short while the receiver, detector,
# logic and DACs switch. With 50 ps steps into those edges, or 10 ps corners, ngspice stopped on a
# time step too small; between edges the step grows to the run's step limit.
proc ::settle::step_guide {reference_delay stop spacing} {
    variable tref
    variable guide_before
    variable guide_after
    return [loop::step_guide $reference_delay $stop $spacing $guide_before $guide_after [expr {$tref / 2}]]
}

proc ::settle::run {name settings model reference_delay track_start rst_end stop} {
    set path [file join [bench::dir] $name.txt]
    set vectors [lmap wave [waves_names] {string cat v( $wave )}]
    set circuit [deck $settings $model $reference_delay $track_start $rst_end $stop]
    variable attempts
    set cpu 0.0
    foreach attempt $attempts {
        lassign $attempt solver max_step
        regsub {^\.option [^\n]*} $circuit ".option $solver" circuit
        set lines [list $circuit ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=12" \
            "tran 1p $stop 0 $max_step" "rusage everything" "wrdata $path [join $vectors]" ".endc"]
        if {![catch {bench::run $name [join $lines \n]} log]} {
            break
        }
        set cpu [expr {$cpu + [retry_cost $name $log "$solver at a step limit of [format %.3g $max_step] s" \
            [expr {$attempt eq [lindex $attempts end]}]]}]
    }
    return [list $log [measure::read_wrdata $path [waves_names]] [expr {$cpu + [blocks::cpu_seconds $log]}]]
}

# After run NAME stopped with MESSAGE at SETTING: its CPU seconds where it stopped with a time
# step too small or found no operating point and another setting is left (bench::retry_cost)
proc ::settle::retry_cost {name message setting last} {
    return [bench::retry_cost $name $message $setting $last {"*Timestep too small*" "*operating point could not be simulated*"}]
}

# Times at which (FNOMINAL t + drift) / DIVIDE - OFFSET rises through a whole number
proc ::settle::phase_crossings {times drifts fnominal divide offset} {
    set result {}
    set previous_time [lindex $times 0]
    set previous [expr {($fnominal * $previous_time + [lindex $drifts 0]) / $divide - $offset}]
    foreach time [lrange $times 1 end] drift [lrange $drifts 1 end] {
        set phase [expr {($fnominal * $time + $drift) / $divide - $offset}]
        set whole [expr {floor($phase)}]
        if {$whole > floor($previous) && $phase > $previous} {
            # one crossing a step at most: steps are far shorter than a ring cycle
            if {$whole - floor($previous) > 1} {
                error "settle: a time step of [format %.3g [expr {$time - $previous_time}]] s spans more than one cycle of phase / $divide"
            }
            lappend result [expr {$previous_time + ($whole - $previous) * ($time - $previous_time) / ($phase - $previous)}]
        }
        set previous_time $time
        set previous $phase
    }
    return $result
}

# The fitted model driven by the transistor bias and DACs at each of SETTINGS {range band fine},
# each taking over at the start of its window {start from to}. Returns the model's mean frequency
# and vring over each window from FROM to TO, the frequency from its phase.
proc ::settle::dac_run {name settings model windows} {
    set starts [concat 0 [lmap window [lrange $windows 1 end] {lindex $window 0}]]
    set stop [lindex $windows end end]
    set data [file join [bench::dir] $name.data]
    set lines [list [options] "vsupply vdd 0 {vdd}"]
    lappend lines "xbias range1 range0 pbias nbias vdd 0 bias"
    lappend lines "xband band4 band3 band2 band1 band0 pbias vring vdd 0 band_dac"
    lappend lines "xfine fine5 fine4 fine3 fine2 fine1 fine0 pbias vring vdd 0 fine_dac"
    lappend lines "Nring vring fbclk drift ring_fit" ".model ring_fit ring_model $model"
    foreach net {pbias nbias vring fbclk} {
        lappend lines "cwire_$net $net 0 {cwire}"
    }
    lappend lines [blocks::code_waves $settings $starts]
    lappend lines ".tran 1p [format %.6g $stop] 0 10p"
    lappend lines ".control" "run" "rusage everything" "set wr_singlescale" "option numdgt=12" \
        "wrdata $data v(drift) v(vring)" ".endc"
    set log [bench::run $name [join $lines \n]]
    set waves [measure::read_wrdata $data {drift vring}]
    lassign [dict get $waves drift] times drifts
    lassign [dict get $waves vring] vring_times vrings
    set fnominal [model_value $model fnominal]
    set results {}
    foreach window $windows {
        lassign $window start from to
        lassign [measure::values_at $times $drifts [list $from $to]] first last
        lappend results [dict create frequency [expr {$fnominal + ($last - $first) / ($to - $from)}] \
            vring [measure::average $vring_times $vrings $from $to]]
    }
    return [dict create results $results cpu [blocks::cpu_seconds $log]]
}

# The reference period that puts the lock point of the fitted ring MODEL, on the transistor DACs,
# halfway between fine CODE and the code above at the range and band of CODES, with the kick at its
# mean, KPROP above the DACs alone. Each code is held 8 ns and read over its last 4 ns.
proc ::settle::boundary_period {name codes model code kprop} {
    variable ratio
    set settings [lmap fine [list $code [expr {$code + 1}]] {list [dict get $codes range] [dict get $codes band] $fine}]
    set run [dac_run $name $settings $model {{0 4e-9 8e-9} {8e-9 12e-9 16e-9}}]
    lassign [lmap result [dict get $run results] {dict get $result frequency}] low high
    if {$high <= $low} {
        error "$name: fine code [expr {$code + 1}] runs no faster than $code on the model"
    }
    return [dict create period [expr {$ratio / (($low + $high) / 2.0 + $kprop)}] low $low high $high cpu [dict get $run cpu]]
}

# One parameter's value from a model parameter string
proc ::settle::model_value {model name} {
    if {![regexp "(?:^|\\s)$name=(\\S+)" $model -> value]} {
        error "settle: the model parameters hold no $name"
    }
    return $value
}


# Open-loop probe with the logic in reset and the reference held low: the first fbclk rise
# after the settling time, from the model's phase, and the model's frequency over the last two
# 4 ns spans before it, whose difference shows what the DACs still drift.
proc ::settle::probe {name settings model} {
    variable settle_time
    variable tref
    variable ratio
    set stop [expr {$settle_time + 1.2 * $tref}]
    lassign [run $name $settings $model 1 1 1 $stop] log waves cpu
    lassign [dict get $waves drift] times drifts
    set fnominal [model_value $model fnominal]
    set first {}
    foreach edge [phase_crossings $times $drifts $fnominal $ratio 0] {
        if {$edge > $settle_time} {
            set first $edge
            break
        }
    }
    if {$first eq ""} {
        error "$name: no feedback edge after [expr {$settle_time * 1e9}] ns"
    }
    set marks [list [expr {$settle_time - 8e-9}] [expr {$settle_time - 4e-9}] $settle_time]
    lassign [measure::values_at $times $drifts $marks] early middle late
    set before [expr {$fnominal + ($middle - $early) / 4e-9}]
    set after [expr {$fnominal + ($late - $middle) / 4e-9}]
    return [dict create first $first frequency $after drift [expr {$after - $before}] cpu $cpu]
}

# Phase errors of the settling run at its reference edges, from the model's phase, and the first
# cycle in tracking gear (-1 before it), from waveforms WAVES of refclk, drift and tracking. Only
# edges whose feedback edge has been simulated count, and cycles from RST_END are checked.
proc ::settle::errors {waves fnominal} {
    variable tref
    variable ratio
    set half [expr {[bench::param vdd] / 2}]
    lassign [dict get $waves refclk] times values
    set end [lindex $times end]
    set ref_edges [lmap edge [measure::crossings $times $values $half rise] {expr {$edge + $tref / 2 <= $end ? $edge : [continue]}}]
    lassign [dict get $waves drift] drift_times drifts
    set fb_edges [phase_crossings $drift_times $drifts $fnominal $ratio 0]
    set errors_ps [lmap error [measure::phase_errors $ref_edges $fb_edges] {expr {$error * 1e12}}]
    return [list $ref_edges $fb_edges $errors_ps [loop::tracking_cycle $waves $ref_edges $tref]]
}

# The first cycle at which the settling run may stop: LOCK_CYCLES after the error last left
# LIMIT_PS, and a hold of HOLD_CYCLES, each within LIMIT_PS and in tracking gear from
# TRACKING_CYCLE; -1 while none in ERRORS_PS is
proc ::settle::stop_cycle {errors_ps tracking_cycle lock_cycles hold_cycles limit_ps} {
    if {$tracking_cycle < 0} {
        return -1
    }
    set held 0
    set cycle 0
    foreach error $errors_ps {
        set held [expr {abs($error) > $limit_ps ? 0 : $held + 1}]
        if {$held >= max($lock_cycles, $hold_cycles + 1) && $cycle - $hold_cycles >= $tracking_cycle} {
            return $cycle
        }
        incr cycle
    }
    return -1
}

# The settling deck CIRCUIT as a steered session at step limit MAX_STEP. It pauses every chunk
# cycles, half a cycle after an edge, and writes the waveforms that the stop rule reads, which
# can be watched while it goes, until the rule (stop_cycle) is met or the run reaches STOP.
# Returns the session, ready for its last commands, and the stop cycle (-1 where none).
proc ::settle::steer {name circuit reference_delay stop max_step fnominal lock_cycles hold_cycles limit_ps} {
    variable tref
    variable chunk
    set session [bench::session $name $circuit]
    set watch [file join [bench::dir] ${name}_watch.txt]
    set watched {refclk drift tracking}
    bench::session_do $session {"set wr_singlescale" "set wr_vecnames" "option numdgt=12"}
    set started 0
    set last -1
    for {set cycle $chunk} {$last < 0} {incr cycle $chunk} {
        set pause [expr {$reference_delay + ($cycle + 0.5) * $tref}]
        set commands [expr {$started ? {"delete all"} : {}}]
        if {$pause < $stop} {
            lappend commands "stop when time > $pause"
        }
        lappend commands [expr {$started ? "resume" : "tran 1p $stop 0 $max_step"}]
        lappend commands "wrdata $watch [join [lmap wave $watched {string cat v( $wave )}]]"
        bench::session_do $session $commands
        set started 1
        lassign [errors [measure::read_wrdata $watch $watched] $fnominal] ref_edges fb_edges errors_ps tracking_cycle
        set last [stop_cycle $errors_ps $tracking_cycle $lock_cycles $hold_cycles $limit_ps]
        puts stderr [format "%s: %d cycles, tracking from %d, held %d, last errors %s ps" $name [llength $errors_ps] \
            $tracking_cycle [measure::held_cycles $errors_ps $limit_ps] \
            [join [lmap error [lrange $errors_ps end-7 end] {format %.1f $error}]]]
        if {$pause >= $stop} {
            break
        }
    }
    return [list $session $last]
}

# The settling run. The fine preset in SETTINGS is the search's result, one count off; the
# reference is placed so that fbclk lags it by START_ERROR_PS at the detector's pins, and the
# gear request rises before reference cycle TRACK_CYCLE. The run goes on CHUNK cycles at a time
# until it holds HOLD_CYCLES within LIMIT_PS in tracking gear (and LOCK_CYCLES since the error last
# left LIMIT_PS), at most to cycle CAP. The last LOCK_CYCLES give the lock error, and the hold
# gives TIE and spurs of clk0 from the model's phase. With TRACK_CYCLE below 0 the gear request
# follows lock detection's settled flag, as the sequencer's does, and a run that never reaches
# tracking gear holds no cycle. NAME prefixes the runs' files.
proc ::settle::settling {settings model start_error_ps track_cycle gear_cycles cap lock_cycles hold_cycles limit_ps {name settle}} {
    variable tref
    variable ratio
    variable main_attempts
    set vdd [bench::param vdd]
    set half [expr {$vdd / 2}]
    set fnominal [model_value $model fnominal]

    set probe [probe ${name}_probe $settings $model]
    set rx_delay [blocks::refrx_delay]
    set reference_delay [expr {[dict get $probe first] - $start_error_ps * 1e-12 - $rx_delay - 25e-12}]
    set rst_end [expr {$reference_delay + 0.5 * $tref}]
    set stop [expr {$reference_delay + ($cap + 0.5) * $tref}]
    set on_settled [expr {$track_cycle < 0}]
    dict set settings gear_on_settled $on_settled
    set track_start [expr {$on_settled ? 2 * $stop : $reference_delay + ($track_cycle - 0.5) * $tref}]

    set retry_cpu 0.0
    foreach attempt $main_attempts {
        lassign $attempt solver max_step spacing
        set circuit [deck $settings $model $reference_delay $track_start $rst_end $stop $spacing]
        regsub {^\.option [^\n]*} $circuit ".option $solver" circuit
        if {![catch {steer ${name}_main $circuit $reference_delay $stop $max_step $fnominal $lock_cycles $hold_cycles $limit_ps} result]} {
            break
        }
        set retry_cpu [expr {$retry_cpu + [retry_cost ${name}_main $result \
            "$solver at a step limit of [format %.3g $max_step] s and guide corners [format %.3g $spacing] s apart" \
            [expr {$attempt eq [lindex $main_attempts end]}]]}]
    }
    lassign $result session last
    set path [file join [bench::dir] ${name}_main.txt]
    bench::session_do $session [list "wrdata $path [join [lmap wave [waves_names] {string cat v( $wave )}]]" "rusage everything"]
    set log [bench::session_end $session]
    set waves [measure::read_wrdata $path [waves_names]]
    lassign [errors $waves $fnominal] ref_edges fb_edges errors_ps tracking_cycle
    if {$last < 0} {
        set last [expr {min($cap, [llength $errors_ps] - 1)}]
        puts stderr "$name: no stop by the rule within $cap cycles"
    }
    if {[llength $errors_ps] <= $last} {
        error "$name: [llength $errors_ps] reference edges measured, short of cycle $last"
    }
    set ref_edges [lrange $ref_edges 0 $last]
    set errors_ps [lrange $errors_ps 0 $last]

    set checked [lmap edge $ref_edges {expr {$edge > $rst_end ? $edge : [continue]}}]
    loopmodel::check_rails ${name}_main $waves [loop::logic_nets] $checked $vdd

    # the analog fbclk that the detector sees must cross within a small part of a picosecond of
    # the model's feedback edges
    set fb_edges [lmap edge $fb_edges {expr {$edge <= [lindex $ref_edges end] + $tref / 2 ? $edge : [continue]}}]
    lassign [dict get $waves fbclk] times values
    set analog_edges [lmap edge [measure::crossings $times $values $half rise] {expr {$edge <= [lindex $ref_edges end] + $tref / 2 ? $edge : [continue]}}]
    set mismatch 0.0
    foreach edge $fb_edges {
        set index [lsearch -sorted -real -bisect $analog_edges $edge]
        set gap 1.0
        foreach neighbour [list [lindex $analog_edges $index] [lindex $analog_edges [expr {$index + 1}]]] {
            if {$neighbour ne ""} {
                set gap [expr {min($gap, abs($neighbour - $edge))}]
            }
        }
        set mismatch [expr {max($mismatch, $gap)}]
    }
    if {abs([llength $analog_edges] - [llength $fb_edges]) > 1} {
        error "$name: fbclk rose [llength $analog_edges] times against [llength $fb_edges] feedback edges of the phase"
    }

    if {abs([lindex $errors_ps 0] - $start_error_ps) > 2.0} {
        error "$name: the run started [format %.2f [lindex $errors_ps 0]] ps off, not $start_error_ps ps"
    }
    if {!$on_settled && $tracking_cycle != $track_cycle + $gear_cycles} {
        error "$name: tracking gear from cycle $tracking_cycle, not [expr {$track_cycle + $gear_cycles}] as the rule gives"
    }

    set held [expr {$tracking_cycle < 0 ? 0 : [measure::held_cycles $errors_ps $limit_ps]}]
    set lock_error [expr {abs([measure::worst_abs [lrange $errors_ps end-[expr {$lock_cycles - 1}] end]])}]
    set gear_peak [expr {abs([measure::worst_abs [lrange $errors_ps $tracking_cycle end]])}]
    set result [dict create lock_error_ps $lock_error held_cycles $held settle_cycle [expr {[llength $errors_ps] - $held}] \
        cycles $last peak_error_ps [expr {abs([measure::worst_abs $errors_ps])}] gear_peak_ps $gear_peak \
        first_error_ps [lindex $errors_ps 0] tracking_cycle $tracking_cycle edge_mismatch_ps [expr {$mismatch * 1e12}] \
        probe_drift_mhz [expr {[dict get $probe drift] * 1e-6}] \
        cpu_s [expr {[blocks::cpu_seconds $log] + $retry_cpu}] points [blocks::time_points $log] \
        probe_cpu_s [dict get $probe cpu] errors_ps $errors_ps]

    # the hold: the last HOLD_CYCLES, all in tracking gear where the run reached it
    set window_index [expr {$last - $hold_cycles}]
    if {$window_index < $tracking_cycle || (!$on_settled && $tracking_cycle < 0)} {
        error "$name: the run holds [expr {$last - $tracking_cycle}] cycles in tracking gear, fewer than $hold_cycles"
    }
    lassign [dict get $waves drift] drift_times drifts
    set window_start [lindex $ref_edges $window_index]
    set window_end [lindex $ref_edges end]
    set result [dict merge $result [hold_figures $drift_times $drifts $fnominal $window_start $window_end]]
    dict set result hold_start_cycle $window_index
    return $result
}

# TIE and spurs of clk0 over a window, clk0's edges taken from the model's phase: rises where the
# phase crosses a whole cycle, falls at the half. TIE is against Tref/16 with the mean removed.
# From a waveform with 15 ps ramps at the edges, the reference spur is the larger line at fref
# and 2 fref either side, and the largest tone is read wherever it lies.
proc ::settle::hold_figures {times drifts fnominal window_start window_end} {
    variable tref
    variable ratio
    set vdd [bench::param vdd]
    set rises [phase_crossings $times $drifts $fnominal 1 0]
    set falls [phase_crossings $times $drifts $fnominal 1 0.5]
    set clock_rises [lmap edge $rises {expr {$edge >= $window_start && $edge <= $window_end ? $edge : [continue]}}]
    set tie [measure::tie $clock_rises [expr {$tref / $ratio}]]
    set edges [lsort -real -index 0 [concat [lmap edge $rises {list $edge 1}] [lmap edge $falls {list $edge 0}]]]
    set wave_times {}
    set wave_values {}
    foreach pair $edges {
        lassign $pair edge rising
        set from [expr {$edge - 7.5e-12}]
        set to [expr {$edge + 7.5e-12}]
        if {$from < $window_start - 300e-12 || $to > $window_end + 300e-12} {
            continue
        }
        lappend wave_times $from $to
        lappend wave_values [expr {$rising ? 0.0 : $vdd}] [expr {$rising ? $vdd : 0.0}]
    }
    lassign [measure::window $wave_times $wave_values $window_start $window_end] span_times span_values
    set carrier [measure::frequency $clock_rises]
    set reference_spur [measure::spur_dbc $span_times $span_values $carrier [expr {1.0 / $tref}] 1]
    lassign [measure::largest_tone_dbc $span_times $span_values $carrier [expr {1.0 / $tref}]] tone tone_offset
    return [dict create tie_pp_ps [expr {[measure::peak_to_peak $tie] * 1e12}] reference_spur_dbc $reference_spur \
        tone_dbc $tone tone_offset_mhz [expr {$tone_offset * 1e-6}] spur_dbc [expr {max($reference_spur, $tone)}] \
        hold_edges [llength $clock_rises]]
}
