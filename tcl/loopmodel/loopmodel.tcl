# Behavioural loop: Verilog-A oscillator, sampled detector and the RTL through d_cosim
package require schooner::bench
package require schooner::measure
package provide schooner::loopmodel 1.0

namespace eval ::loopmodel {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # reference
    variable fref 250e6
    variable edge_ps 50.0

    # bridges and detector, in seconds
    variable bridge_delay 1e-12
    variable bridge_edge 10e-12
    variable detector_delay 40e-12

    # output grid of the interpolated data
    variable sample 25e-12

    variable defaults {
        acq_ratio 10
        max_step_ps 2.0
        crossings 0
    }
    variable required {
        f0 kfine kprop n preset shift_trk shift_acq acq_cycles cycles phase_error_ps
    }
}

proc ::loopmodel::library {} {
    variable root
    set path [file join $root build cosim loop_core.so]
    if {![file readable $path]} {
        error "loopmodel: $path is missing; run make cosim"
    }
    return $path
}

# Constant digital inputs of the d_cosim vector, most significant bit first
proc ::loopmodel::bits {value width} {
    set nets {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend nets [expr {($value >> $bit) & 1 ? "dhigh" : "dlow"}]
    }
    return $nets
}

# The RTL's d_cosim instance. Settings are constants; inputs are the digital nets acq, rst,
# early_b and refclk_b; outputs are the 18 digital nets acq, trim, mod, range, band, fine, most significant first.
proc ::loopmodel::core {settings inputs outputs} {
    variable bridge_delay
    if {[llength $inputs] != 4 || [llength $outputs] != 18} {
        error "loopmodel: the core takes 4 inputs and 18 outputs"
    }
    set vector {}
    foreach {key width} {shift_acq 4 shift_trk 4 trim 2 mod 2 range 2 band 5 preset 6} {
        set value [dict get $settings $key]
        if {![string is integer -strict $value] || $value < 0 || $value >= (1 << $width)} {
            error "loopmodel: $key $value does not fit $width bits"
        }
        lappend vector {*}[bits $value $width]
    }
    lappend vector {*}$inputs
    return "Acore \[[join $vector]\] \[[join $outputs]\] core
.model core d_cosim simulation=\"[library]\" delay=$bridge_delay"
}

proc ::loopmodel::check_params {params} {
    variable defaults
    variable required
    set merged [dict merge $defaults $params]
    if {![dict exists $merged vdd]} {
        dict set merged vdd [bench::param vdd]
    }
    foreach key $required {
        if {![dict exists $merged $key]} {
            error "loopmodel: parameter $key is missing"
        }
    }
    dict for {key value} $merged {
        if {![string is double -strict $value]} {
            error "loopmodel: parameter $key is not a number ($value)"
        }
    }
    set n [dict get $merged n]
    if {$n ni {10 12 14 16}} {
        error "loopmodel: n must be 10, 12, 14 or 16 (got $n)"
    }
    foreach {key low high} {preset 0 63 shift_trk 0 15 shift_acq 0 15} {
        set value [dict get $merged $key]
        if {![string is integer -strict $value] || $value < $low || $value > $high} {
            error "loopmodel: $key must be an integer from $low to $high (got $value)"
        }
    }
    foreach key {cycles acq_cycles} {
        if {![string is integer -strict [dict get $merged $key]] || [dict get $merged $key] < 0} {
            error "loopmodel: $key must be a count (got [dict get $merged $key])"
        }
    }
    if {[dict get $merged cycles] < 40} {
        error "loopmodel: cycles must be 40 or more, to cover the 32-cycle lock window"
    }
    return $merged
}

proc ::loopmodel::deck {params} {
    variable fref
    variable edge_ps
    variable bridge_delay
    variable bridge_edge
    variable detector_delay
    variable sample

    dict with params {}
    set period [expr {1.0 / $fref}]
    set edge [expr {$edge_ps * 1e-12}]
    set tref [expr {$edge / 2}]
    set tstop [expr {$tref + ($cycles - 0.25) * $period}]
    set half [expr {$vdd / 2}]
    set start_error [expr {$phase_error_ps * 1e-12}]

    # Start the oscillator so that fbclk's rising edge lags the first reference edge by
    # phase_error_ps. It runs at fine 0 in tracking gear until the logic acts on that edge.
    set reset_frequency [expr {$f0 + $kprop}]
    set frequency [expr {$f0 + $kfine * $preset + $kprop * ($acq_cycles > 0 ? $acq_ratio : 1)}]
    set phase0 [expr {-$frequency * $start_error - $reset_frequency * $tref}]

    # reset covers the first edge, acquisition the first acq_cycles edges
    set reset_end [expr {$tref + $period / 4}]
    set acq_end [expr {$tref + ($acq_cycles - 0.5) * $period}]
    if {$acq_cycles == 0} {
        set acq_source "Vacq acq 0 0"
    } else {
        set acq_source "Vacq acq 0 PWL(0 $vdd $acq_end $vdd [expr {$acq_end + $edge}] 0)"
    }

    # The d_cosim vectors run from the most significant bit down. Trim, range and band only pass
    # through the logic here, so they get fixed codes.
    set settings [dict create shift_acq $shift_acq shift_trk $shift_trk trim 0 mod [expr {$n / 2 - 5}] range 1 band 16 preset $preset]
    set core [core $settings {dacq drst dearly_b dref_b} \
        {dacq_out dtrim1 dtrim0 dmod1 dmod0 drange1 drange0 dband4 dband3 dband2 dband1 dband0 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0}]

    set max_step [expr {$max_step_ps * 1e-12}]

    set text "
.options method=trap [expr {$crossings ? {} : {interp}}]

* reference
Vref ref 0 PULSE(0 $vdd 0 $edge $edge [expr {$period / 2 - $edge}] $period)

* controls
Vhigh high 0 $vdd
Vlow low 0 0
Vrst rst 0 PWL(0 $vdd $reset_end $vdd [expr {$reset_end + $edge}] 0)
$acq_source

* oscillator and divider
Nvco fine5 fine4 fine3 fine2 fine1 fine0 early acq_out fbclk clk0 lead lag vco_model
.model vco_model vco f0=$f0 kfine=$kfine kprop=$kprop acq_ratio=$acq_ratio n=$n phase0=$phase0
+ fref=$fref tref=$tref vdd=$vdd

* Sampled detector. lead changes slowly, so the bridge's step quantisation does not move the decision.
.model to_digital adc_bridge in_low=$half in_high=$half rise_delay=$bridge_delay fall_delay=$bridge_delay
Aconvert \[ref high low rst acq lead\] \[dref dhigh dlow drst dacq dlead\] to_digital
Adetector dlead dref NULL NULL dearly dlate detector
.model detector d_dff clk_delay=$detector_delay set_delay=$bridge_delay reset_delay=$bridge_delay
+ rise_delay=$bridge_delay fall_delay=$bridge_delay

* kit inverters of the logic inputs
Ainvert_ref dref dref_b inverter
Ainvert_early dearly dearly_b inverter
.model inverter d_inverter rise_delay=$bridge_delay fall_delay=$bridge_delay

* integral path
$core
.model to_analog dac_bridge out_low=0 out_high=$vdd t_rise=$bridge_edge t_fall=$bridge_edge
Aanalog \[dfine5 dfine4 dfine3 dfine2 dfine1 dfine0 dacq_out dearly\]
+ \[fine5 fine4 fine3 fine2 fine1 fine0 acq_out early\] to_analog
Bcode code 0 V = (32*v(fine5) + 16*v(fine4) + 8*v(fine3) + 4*v(fine2) + 2*v(fine1) + v(fine0)) / $vdd
"
    return [list $text $tref $period $tstop $sample $max_step]
}

# Linear interpolation of a sorted waveform at sorted times
proc ::loopmodel::sample_at {times values at} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach time $at {
        while {$index < $last - 1 && [lindex $times $index+1] < $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        if {$time < $t0 || $time > $t1} {
            error "loopmodel: no data at [format %.4g $time] s"
        }
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        lappend result [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# Phase error wrapped to the nearest reference edge
proc ::loopmodel::wrap {error_ps period_ps} {
    return [expr {$error_ps - $period_ps * round($error_ps / $period_ps)}]
}

# Run the behavioural loop and return phase_errors_ps, fine_codes, lock_error_ps, settle_cycle
# (-1 when the error never stays under 20 ps), cpu_seconds, points (time points simulated) and
# the parameters used.
proc ::loopmodel::run {name params} {
    set params [check_params $params]
    lassign [deck $params] text tref period tstop sample max_step
    set data [file join [bench::dir] $name.data]
    file delete -force $data
    if {[dict get $params crossings]} {
        set vectors {v(lag) v(code) v(ref) v(fbclk)}
    } else {
        set vectors {v(lag) v(code)}
    }
    append text "
.control
tran $sample $tstop 0 $max_step
wrdata $data $vectors
rusage time
rusage tranpoints
.endc
"
    set log [bench::run $name $text]
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> cpu]
        || ![regexp {Transient timepoints = (\d+)} $log -> points]} {
        error "loopmodel: $name: ngspice printed no analysis time or time point count"
    }

    set names [lmap vector $vectors {string range $vector 2 end-1}]
    set waves [measure::read_wrdata $data $names]
    lassign [dict get $waves lag] times lags
    lassign [dict get $waves code] code_times codes

    set cycles [dict get $params cycles]
    set period_ps [expr {$period * 1e12}]
    set edges {}
    set middles {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        lappend edges [expr {$tref + $cycle * $period}]
        lappend middles [expr {$tref + ($cycle + 0.5) * $period}]
    }

    # per-cycle phase error and code
    if {[dict get $params crossings]} {
        set half [expr {[dict get $params vdd] / 2}]
        lassign [dict get $waves ref] ref_times ref_values
        lassign [dict get $waves fbclk] fb_times fb_values
        set ref_edges [measure::crossings $ref_times $ref_values $half rise]
        set fb_edges [measure::crossings $fb_times $fb_values $half rise]
        if {[llength $ref_edges] != $cycles} {
            error "loopmodel: $name: [llength $ref_edges] reference edges for $cycles cycles"
        }
        set phase_errors [lmap value [measure::phase_errors $ref_edges $fb_edges] {expr {$value * 1e12}}]
    } else {
        set phase_errors [lmap value [sample_at $times $lags $edges] {wrap $value $period_ps}]
    }
    set fine_codes [lmap code [sample_at $code_times $codes $middles] {expr {round($code)}}]

    # lock and settling
    set lock_error 0.0
    foreach value [lrange $phase_errors end-31 end] {
        set lock_error [expr {max($lock_error, abs($value))}]
    }
    set settle -1
    for {set cycle [expr {$cycles - 1}]} {$cycle >= 0} {incr cycle -1} {
        if {abs([lindex $phase_errors $cycle]) >= 20.0} {
            break
        }
        set settle $cycle
    }

    return [dict create phase_errors_ps $phase_errors fine_codes $fine_codes lock_error_ps $lock_error \
        settle_cycle $settle cpu_seconds $cpu points $points params $params]
}
