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

    # output grid of the interpolated data, for edge crossings
    variable sample 25e-12

    # The RTL's vectors, most significant bit first. Settings are constants of a run; the
    # input nets and outputs are digital nets of the deck.
    variable settings_fields {k 2 shift_acq 4 shift_trk 4 trim 2 mod 2 range 2 band 5 preset 6}
    variable input_fields {enable track rst early_b refclk_b}
    variable output_fields {tracking enable trim1 trim0 mod1 mod0 range1 range0
                            band4 band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0}

    # The phase error comes from the integrated phase, not from traced edges, so 40 ps steps
    # give the 10 ps phase error within 0.05 ps at each reference edge. A detector decision
    # taken within that of zero can differ between step sizes, and with it the cycle at which
    # a run last leaves 5 ps. Edge crossings need 2 ps.
    variable defaults {
        k 2
        max_step_ps 40.0
        crossings 0
    }
    variable required {
        f0 kfine kprop n preset shift_trk shift_acq track_cycle cycles phase_error_ps
    }

    # Reference cycles a stage of the gear change, as rtl/gear.sv has it: longer than the
    # acquisition limit cycle of about 7 cycles.
    variable stage_cycles 8

    # sweep: runs at once, one ngspice process each; request cycles after the first; room after
    # the last request's change for the slew that the kick leaves (up to about 30 cycles)
    variable parallel 2
    variable request_offsets {0 1 2 3 4 5 6 7}
    variable slew_cycles 32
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

# The RTL's d_cosim instance. SETTINGS holds the constant fields, and preset_fraction (0 when
# absent); INPUTS are the digital nets of input_fields and OUTPUTS those of output_fields, in that
# order. The deck must drive the digital nets dhigh and dlow.
proc ::loopmodel::core {settings inputs outputs} {
    variable bridge_delay
    variable settings_fields
    variable input_fields
    variable output_fields
    if {[llength $inputs] != [llength $input_fields] || [llength $outputs] != [llength $output_fields]} {
        error "loopmodel: the core takes [llength $input_fields] input nets ($input_fields) and [llength $output_fields] outputs"
    }
    set vector {}
    foreach {key width} $settings_fields {
        set value [dict get $settings $key]
        if {![string is integer -strict $value] || $value < 0 || $value >= (1 << $width)} {
            error "loopmodel: $key $value does not fit $width bits"
        }
        lappend vector {*}[bits $value $width]
    }
    lappend vector {*}$inputs
    if {[llength $vector] != 32} {
        error "loopmodel: the input vector has [llength $vector] bits, not 32"
    }
    set fraction [expr {[dict exists $settings preset_fraction] ? [dict get $settings preset_fraction] : 0}]
    if {![string is integer -strict $fraction] || $fraction < 0 || $fraction >= 1024} {
        error "loopmodel: preset_fraction $fraction does not fit 10 bits"
    }
    set on_settled [expr {[dict exists $settings gear_on_settled] ? [dict get $settings gear_on_settled] : 0}]
    if {$on_settled ni {0 1}} {
        error "loopmodel: gear_on_settled $on_settled is not 0 or 1"
    }
    set ports [dict create inputs $vector preset_fraction [bits $fraction 10] gear_on_settled [bits $on_settled 1]]
    set ordered {}
    foreach port [input_ports] {
        lassign $port name width
        if {![dict exists $ports $name] || [llength [dict get $ports $name]] != $width} {
            error "loopmodel: the core's port $name of $width bits is not one the deck drives"
        }
        lappend ordered {*}[dict get $ports $name]
        dict unset ports $name
    }
    if {[dict size $ports] > 0} {
        error "loopmodel: the core has no port [dict keys $ports]; rebuild it (make cosim)"
    }
    return "Acore \[[join $ordered]\] \[[join $outputs]\] core
.model core d_cosim simulation=\"[library]\" delay=$bridge_delay"
}

# The core's input ports as {name width}, in the order of the bridge that vlnggen generated
proc ::loopmodel::input_ports {} {
    return [generated_ports [file join [file dirname [library]] _obj_dir inputs.h] cosim]
}

# The ports that a header of vlnggen's (inputs.h, outputs.h) lists, as {name width} in its order;
# TARGET is the make target that builds it
proc ::loopmodel::generated_ports {path target} {
    if {![file readable $path]} {
        error "$path is missing; run make $target"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set ports {}
    foreach {all name msb lsb} [regexp -all -inline {VL_DATA\(\s*\d*\s*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)} $text] {
        lappend ports [list $name [expr {$msb - $lsb + 1}]]
    }
    if {[llength $ports] == 0} {
        error "$path lists no ports"
    }
    return $ports
}

# Every digital net of a deck must have one driver: two XSPICE outputs on one node resolve to
# unknown without a warning. Reads the A lines of TEXT by their model's type.
proc ::loopmodel::check_drivers {name text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set types [dict create]
    foreach line $lines {
        if {[regexp -nocase {^\s*\.model\s+(\S+)\s+(\w+)} $line -> model type]} {
            dict set types [string tolower $model] [string tolower $type]
        }
    }
    set drivers [dict create]
    set control 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.(control|endc)\y} $line -> word]} {
            set control [string equal -nocase $word control]
            continue
        }
        if {$control || ![regexp -nocase {^\s*(a\S*)\s+(.*)$} $line -> instance rest]} {
            continue
        }
        # bracketed vectors become single tokens
        set tokens {}
        foreach {all group word} [regexp -all -inline {\[([^\]]*)\]|(\S+)} $rest] {
            if {[string index $all 0] eq "\["} {
                lappend tokens [regexp -all -inline {\S+} $group]
            } else {
                lappend tokens $word
            }
        }
        set model [string tolower [lindex $tokens end]]
        if {![dict exists $types $model]} {
            error "$name: instance $instance uses model $model, which the deck does not define"
        }
        switch -- [dict get $types $model] {
            adc_bridge - d_cosim {set outputs [lindex $tokens 1]}
            dac_bridge {set outputs {}}
            d_inverter - d_buffer {set outputs [lindex $tokens 1]}
            d_dff {set outputs [lrange $tokens 4 5]}
            default {
                error "$name: the driver check does not know model type [dict get $types $model] of $instance"
            }
        }
        foreach net $outputs {
            if {[string equal -nocase $net NULL]} {
                continue
            }
            if {[dict exists $drivers $net]} {
                error "$name: digital net $net is driven by both [dict get $drivers $net] and $instance"
            }
            dict set drivers $net $instance
        }
    }
    if {[dict size $drivers] == 0} {
        error "$name: the driver check found no digital outputs"
    }
    return [dict size $drivers]
}

# Each net that the logic drives must sit within 10% of a rail at every reference edge after
# reset. A digital net driven twice reads unknown, and its dac_bridge then gives VDD/2.
proc ::loopmodel::check_rails {name waves nets edges vdd} {
    if {[llength $edges] == 0} {
        error "$name: no reference edges for the rail check"
    }
    foreach net $nets {
        if {![dict exists $waves $net]} {
            error "$name: the rail check has no waveform of $net"
        }
        lassign [dict get $waves $net] times values
        foreach edge $edges value [measure::values_at $times $values $edges] {
            if {$value > 0.1 * $vdd && $value < 0.9 * $vdd} {
                error "$name: logic net $net sits at [format %.3f $value] V at [format %.3f [expr {$edge * 1e9}]] ns,\
                    not within 10% of a rail (a digital net with two drivers reads unknown)"
            }
        }
    }
    return [llength $nets]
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
    foreach {key low high} {preset 0 63 shift_trk 0 15 shift_acq 0 15 k 0 3} {
        set value [dict get $merged $key]
        if {![string is integer -strict $value] || $value < $low || $value > $high} {
            error "loopmodel: $key must be an integer from $low to $high (got $value)"
        }
    }
    foreach key {cycles track_cycle} {
        if {![string is integer -strict [dict get $merged $key]] || [dict get $merged $key] < 1} {
            error "loopmodel: $key must be a count of 1 or more (got [dict get $merged $key])"
        }
    }
    if {[dict get $merged crossings] && [dict get $merged max_step_ps] > 2.0} {
        error "loopmodel: edge crossings need max_step_ps of 2 or less"
    }
    if {[dict get $merged cycles] < [dict get $merged track_cycle] + 40} {
        error "loopmodel: cycles must reach 40 past track_cycle, to cover the 32-cycle lock window"
    }
    return $merged
}

# The gear fields from the measured fine LSB KFINE and kick step KPROP (Hz): k fine LSB for the
# planned ±5 MHz of acquisition step, at most the 2-bit field's 3; integral shifts for a
# tracking step of a twentieth of the kick and an acquisition step of about 0.6 MHz a cycle;
# and gear_cycles, from the request to tracking by the RTL's rule: one move a stage of
# stage_cycles, first the shift a step at a time to the tracking shift, then k an LSB at a time
# to 0, with tracking set at the last move. The register block will hold them.
proc ::loopmodel::gear {kfine kprop} {
    variable stage_cycles
    if {$kfine <= 0 || $kprop <= 0} {
        error "loopmodel: the gear needs a positive fine LSB and kick step, not $kfine and $kprop"
    }
    set k [expr {min(3, max(1, int(ceil(5.0e6 / $kfine - 1e-9))))}]
    set shifts {}
    foreach lsb_per_cycle [list [expr {$kprop / 20.0 / $kfine}] [expr {0.6e6 / $kfine}]] {
        set shift [expr {round(log($lsb_per_cycle * 1024.0) / log(2.0))}]
        lappend shifts [expr {max(0, min(15, $shift))}]
    }
    lassign $shifts shift_trk shift_acq
    if {$shift_acq <= $shift_trk} {
        error "loopmodel: acquisition shift $shift_acq is not above the tracking shift $shift_trk"
    }
    set moves [expr {$shift_acq - $shift_trk + max(1, $k)}]
    return [dict create k $k shift_trk $shift_trk shift_acq $shift_acq \
        gear_cycles [expr {$stage_cycles * $moves - 1}]]
}

# The fine code that the RTL loads at reset: the preset within its clamp
proc ::loopmodel::start_code {preset k} {
    return [expr {max($k, min(62 - $k, $preset))}]
}

proc ::loopmodel::deck {params} {
    variable fref
    variable edge_ps
    variable bridge_delay
    variable bridge_edge
    variable detector_delay
    variable sample
    variable output_fields

    dict with params {}
    set period [expr {1.0 / $fref}]
    set edge [expr {$edge_ps * 1e-12}]
    set tref [expr {$edge / 2}]
    set tstop [expr {$tref + ($cycles - 0.25) * $period}]
    set half [expr {$vdd / 2}]
    set start_error [expr {$phase_error_ps * 1e-12}]

    # Start the oscillator so that fbclk's rising edge lags the first reference edge by
    # phase_error_ps. Before that edge the logic has had no input event and its outputs are low.
    set reset_frequency [expr {$f0 + $kprop}]
    set frequency [expr {$f0 + $kfine * [start_code $preset $k] + $kprop}]
    set phase0 [expr {-$frequency * $start_error - $reset_frequency * $tref}]

    # reset covers edge 0; the tracking request rises before edge track_cycle
    set reset_end [expr {$tref + $period / 4}]
    set track_start [expr {$tref + ($track_cycle - 0.5) * $period}]

    # Trim, range and band only pass through the logic here, so they get fixed codes.
    set settings [dict create k $k shift_acq $shift_acq shift_trk $shift_trk trim 0 mod [expr {$n / 2 - 5}] \
        range 1 band 16 preset $preset]
    set digital [lmap net $output_fields {string cat d $net}]
    set core [core $settings {dhigh dtrack drst dearly_b dref_b} $digital]

    set max_step [expr {$max_step_ps * 1e-12}]

    set text "
.options method=trap

* reference
Vref ref 0 PULSE(0 $vdd 0 $edge $edge [expr {$period / 2 - $edge}] $period)

* controls
Vhigh high 0 $vdd
Vlow low 0 0
Vrst rst 0 PWL(0 $vdd $reset_end $vdd [expr {$reset_end + $edge}] 0)
Vtrack track 0 PWL(0 0 $track_start 0 [expr {$track_start + $edge}] $vdd)

* oscillator and divider
Nvco fine5 fine4 fine3 fine2 fine1 fine0 early fbclk clk0 lead lag vco_model
.model vco_model vco f0=$f0 kfine=$kfine kprop=$kprop n=$n phase0=$phase0
+ fref=$fref tref=$tref vdd=$vdd

* Sampled detector. lead changes slowly, so the bridge's step quantisation does not move the decision.
.model to_digital adc_bridge in_low=$half in_high=$half rise_delay=$bridge_delay fall_delay=$bridge_delay
Aconvert \[ref high low rst track lead\] \[dref dhigh dlow drst dtrack dlead\] to_digital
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
Alogic \[[join $digital]\]
+ \[[join $output_fields]\] to_analog
Aearly \[dearly\] \[early\] to_analog
Bcode code 0 V = (32*v(fine5) + 16*v(fine4) + 8*v(fine3) + 4*v(fine2) + 2*v(fine1) + v(fine0)) / $vdd
"
    check_drivers loopmodel $text
    return [list $text $tref $period $tstop $sample $max_step]
}

# Phase error wrapped to the nearest reference edge
proc ::loopmodel::wrap {error_ps period_ps} {
    return [expr {$error_ps - $period_ps * round($error_ps / $period_ps)}]
}

# The deck of one behavioural loop run as a dict: name, body (for bench::run or bench::run_all),
# and what loopmodel::result reads back.
proc ::loopmodel::prepare {name params} {
    variable output_fields
    set params [check_params $params]
    lassign [deck $params] text tref period tstop sample max_step
    set data [file join [bench::dir] $name.data]
    file delete -force $data
    set logic_nets [concat $output_fields early]
    set vectors [concat {lag code} $logic_nets]
    set cycles [dict get $params cycles]
    if {[dict get $params crossings]} {
        lappend vectors ref fbclk
        append text "
.control
tran $sample $tstop 0 $max_step
wrdata $data [lmap vector $vectors {string cat v( $vector )}]
"
    } else {
        # Without edge crossings only each reference edge and the middle of each cycle are read,
        # so the waveforms are interpolated onto those times alone, in a plot of their own.
        set last [expr {$tref + ($cycles - 0.5) * $period}]
        append text "
.control
set polydegree=1
tran $sample $tstop 0 $max_step
set transient_plot = \$curplot
setplot new
compose samples start=$tref stop=$last lin=[expr {2 * $cycles}]
setscale samples
[join [lmap vector $vectors {string cat "let $vector = interpolate(\{\$transient_plot\}.$vector)"}] \n]
set wr_singlescale
wrdata $data [join $vectors]
"
    }
    append text "rusage time
rusage tranpoints
.endc
"
    return [dict create name $name body $text params $params data $data vectors $vectors \
        logic_nets $logic_nets tref $tref period $period]
}

# The result of a run from its prepared dict and ngspice's LOG. Returns phase_errors_ps (one a
# reference edge from edge 0), fine_codes (held over each cycle), tracking_cycle (the first edge
# after which the RTL shows tracking gear, -1 if never), cpu_seconds, points (time points
# simulated) and the parameters used.
proc ::loopmodel::result {prepared log} {
    dict with prepared {}
    set vdd [dict get $params vdd]
    set cycles [dict get $params cycles]
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> cpu]
        || ![regexp {Transient timepoints = (\d+)} $log -> points]} {
        error "loopmodel: $name: ngspice printed no analysis time or time point count"
    }

    set waves [measure::read_wrdata $data $vectors]
    lassign [dict get $waves lag] times lags
    lassign [dict get $waves code] code_times codes

    set period_ps [expr {$period * 1e12}]
    set edges {}
    set middles {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        lappend edges [expr {$tref + $cycle * $period}]
        lappend middles [expr {$tref + ($cycle + 0.5) * $period}]
    }
    if {![dict get $params crossings]} {
        # the sample times as written, which must be the edges and middles in turn
        if {[llength $times] != 2 * $cycles} {
            error "loopmodel: $name: [llength $times] samples for $cycles cycles"
        }
        foreach edge $edges middle $middles {sample_edge sample_middle} $times {
            if {abs($sample_edge - $edge) > 1e-15 || abs($sample_middle - $middle) > 1e-15} {
                error "loopmodel: $name: sample times $sample_edge and $sample_middle are not the edge $edge and middle $middle"
            }
        }
        set edges [lmap {edge middle} $times {set edge}]
        set middles [lmap {edge middle} $times {set middle}]
    }
    check_rails $name $waves $logic_nets [lrange $edges 1 end] $vdd

    # per-cycle phase error and code
    if {[dict get $params crossings]} {
        lassign [dict get $waves ref] ref_times ref_values
        lassign [dict get $waves fbclk] fb_times fb_values
        set ref_edges [measure::crossings $ref_times $ref_values [expr {$vdd / 2}] rise]
        set fb_edges [measure::crossings $fb_times $fb_values [expr {$vdd / 2}] rise]
        if {[llength $ref_edges] != $cycles} {
            error "loopmodel: $name: [llength $ref_edges] reference edges for $cycles cycles"
        }
        set phase_errors [lmap value [measure::phase_errors $ref_edges $fb_edges] {expr {$value * 1e12}}]
    } else {
        set phase_errors [lmap value [measure::values_at $times $lags $edges] {wrap $value $period_ps}]
    }
    set fine_codes [lmap code [measure::values_at $code_times $codes $middles] {expr {round($code)}}]

    # the RTL's own gear state
    lassign [dict get $waves tracking] tracking_times tracking_values
    set tracking_cycle -1
    set cycle 0
    foreach value [measure::values_at $tracking_times $tracking_values $middles] {
        if {$value > $vdd / 2} {
            set tracking_cycle $cycle
            break
        }
        incr cycle
    }

    return [dict create phase_errors_ps $phase_errors fine_codes $fine_codes tracking_cycle $tracking_cycle \
        cpu_seconds $cpu points $points params $params]
}

# Run the behavioural loop once; returns what loopmodel::result returns
proc ::loopmodel::run {name params} {
    set prepared [prepare $name $params]
    return [result $prepared [bench::run $name [dict get $prepared body]]]
}

# The loop bench's model runs on the block measurements GAINS (codes kfine kprop and the fields
# of loopmodel::gear) at output ratio RATIO: from START_ERROR_PS late or early, one count of the
# search's longest window fast or slow, with the gear request at TRACK_CYCLE and each of the
# seven cycles after it, so that the request meets every phase of the acquisition limit cycle.
# Each run must reach tracking gear where the rule says, and lasts slew_cycles and HOLD_CYCLES
# beyond the last request's change. Returns the worst of the runs: lock_error_ps over the last
# HOLD_CYCLES, settle_cycle and held_cycles against LIMIT_PS, peak_error_ps, and gear_peak_ps
# from the cycle tracking is set (gear_peak_run names its run), with runs, cycles and
# cpu_seconds of them all.
proc ::loopmodel::sweep {gains ratio start_error_ps track_cycle hold_cycles limit_ps} {
    variable fref
    variable parallel
    variable request_offsets
    variable slew_cycles
    foreach key {codes kfine kprop k shift_trk shift_acq gear_cycles} {
        if {![dict exists $gains $key]} {
            error "loopmodel: the sweep's gains have no $key"
        }
        set $key [dict get $gains $key]
    }
    set vdd [bench::param vdd]
    set fout [expr {$ratio * $fref}]
    # one count of the search's 512-cycle window: 7.8 MHz at N = 16
    set residual [expr {$fout / 512.0}]
    set preset [dict get $codes fine]
    set start_code [start_code $preset $k]
    set cycles [expr {$track_cycle + [lindex $request_offsets end] + $gear_cycles + $slew_cycles + $hold_cycles}]

    set runs {}
    foreach {lag sign} {1 -1 1 1 -1 -1 -1 1} {
        foreach offset $request_offsets {
            set request [expr {$track_cycle + $offset}]
            set name model_[expr {$lag > 0 ? "late" : "early"}]_[expr {$sign > 0 ? "fast" : "slow"}]_$request
            lappend runs $name [dict create f0 [expr {$fout + $sign * $residual - $kfine * $start_code}] \
                kfine $kfine kprop $kprop n $ratio preset $preset k $k shift_trk $shift_trk \
                shift_acq $shift_acq track_cycle $request cycles $cycles \
                phase_error_ps [expr {$lag * $start_error_ps}] vdd $vdd]
        }
    }

    set worst [dict create runs 0 cycles $cycles lock_error_ps 0.0 held_cycles $cycles settle_cycle 0 \
        peak_error_ps 0.0 gear_peak_ps -1.0 gear_peak_run {} cpu_seconds 0.0]
    for {set first 0} {$first < [llength $runs]} {incr first [expr {2 * $parallel}]} {
        set batch [lrange $runs $first [expr {$first + 2 * $parallel - 1}]]
        set prepared [dict create]
        set bodies {}
        foreach {name params} $batch {
            dict set prepared $name [prepare $name $params]
            lappend bodies $name [dict get $prepared $name body]
        }
        set logs [bench::run_all $bodies]
        foreach {name params} $batch {
            set result [result [dict get $prepared $name] [dict get $logs $name]]
            set errors [dict get $result phase_errors_ps]
            set start_ps [dict get $params phase_error_ps]
            if {abs([lindex $errors 0] - $start_ps) > 2.0} {
                error "loopmodel: $name started [format %.2f [lindex $errors 0]] ps off, not $start_ps ps"
            }
            set expected [expr {[dict get $params track_cycle] + $gear_cycles}]
            set tracking [dict get $result tracking_cycle]
            if {$tracking != $expected} {
                error "loopmodel: $name reached tracking gear at cycle $tracking, not $expected as the rule gives"
            }
            set lock [expr {abs([measure::worst_abs [lrange $errors end-[expr {$hold_cycles - 1}] end]])}]
            set held [measure::held_cycles $errors $limit_ps]
            set settle [expr {[llength $errors] - $held}]
            set peak [expr {abs([measure::worst_abs $errors])}]
            set gear_peak [expr {abs([measure::worst_abs [lrange $errors $tracking end]])}]
            puts stderr [format "%s: lock %.2f ps, settled at cycle %d, held %d, peak %.1f ps, from tracking at cycle %d %.2f ps, %.1f s" \
                $name $lock $settle $held $peak $tracking $gear_peak [dict get $result cpu_seconds]]
            dict set worst lock_error_ps [expr {max([dict get $worst lock_error_ps], $lock)}]
            dict set worst held_cycles [expr {min([dict get $worst held_cycles], $held)}]
            dict set worst settle_cycle [expr {max([dict get $worst settle_cycle], $settle)}]
            dict set worst peak_error_ps [expr {max([dict get $worst peak_error_ps], $peak)}]
            if {$gear_peak > [dict get $worst gear_peak_ps]} {
                dict set worst gear_peak_ps $gear_peak
                dict set worst gear_peak_run $name
            }
            dict set worst cpu_seconds [expr {[dict get $worst cpu_seconds] + [dict get $result cpu_seconds]}]
            dict incr worst runs
        }
    }
    return $worst
}
