# Proportional kick near 4 GHz at the loop's own codes, nominal and 20 fixed seeds
lappend auto_path [file join [pwd] tcl]
package require schooner::bench
package require schooner::measure
package require schooner::blocks

set folder [bench::dir]
set target 4.0e9
set seeds 20

proc note {text} {
    puts stderr $text
    puts $::diagnostics $text
    flush $::diagnostics
}

set diagnostics [open [file join $folder kick.txt] w]

# The phases must carry the real lvlup inputs.
set handle [open [bench::env_path SIGNOFF_NETLIST]]
set cells [read $handle]
close $handle
if {![regexp -nocase -line {^\.subckt\s+lvlup\s} $cells]} {
    error "kick bench: lvlup is not among this bench's cells, so the ring's phases would miss their load"
}

# seeded runs need a header without its seed
bench::seedless_header

# codes the loop chooses at this corner
set tuning [blocks::tune $target]
set codes [dict get $tuning codes]
note [format "corner %s: range %d band %d fine %d trim %d, preset %.4f GHz, fine LSB %.3f MHz" [bench::corner] \
    [dict get $codes range] [dict get $codes band] [dict get $codes fine] [dict get $codes trim] \
    [expr {[dict get $tuning f_at_preset] * 1e-9}] [expr {[dict get $tuning kfine] * 1e-6}]]

# The seeds run four at a time, one ngspice process each, once the nominal run has shown a
# step of the right sign.
set batch 4
proc record {seed result} {
    set ::cpu_total [expr {$::cpu_total + [dict get $result cpu]}]
    set frequency [dict get $result frequency]
    if {abs($frequency - $::target) > 0.1 * $::target} {
        error [format "kick bench: seed %d runs the ring at %.3f GHz, not near 4 GHz" $seed [expr {$frequency * 1e-9}]]
    }
    set step [dict get $result track]
    lappend ::steps $step
    note [format "seed %2d%s: %.5f GHz, vring %.4f V, step %.4f MHz, kick %.2f nA, gain %.3f MHz/uA, %d cycles a window, %.1f s" \
        $seed [expr {$seed ? "" : " (nominal)"}] [expr {$frequency * 1e-9}] [dict get $result vring] [expr {$step * 1e-6}] \
        [expr {[dict get $result current] * 1e9}] [expr {[dict get $result gain] * 1e-12}] \
        [dict get $result cycles] [dict get $result cpu]]
}

set cpu_total 0.0
set steps {}

# The nominal run also reads each state twice, for the resolution check, and prints its operating
# point, from which each seed's operating point starts.
set nominal [blocks::kick_steps $codes 0 kick_seed0 1 {} 1]
record 0 $nominal
set step [lindex $steps 0]

# A repeat error near the step means the windows cannot resolve it.
set repeat [dict get $nominal repeat]
note [format "repeat of the low state, less the drift of the high one: %+.4f MHz" [expr {$repeat * 1e-6}]]
if {abs($repeat) > 0.2 * abs($step)} {
    error [format "kick bench: the same state read %.4f MHz apart, too coarse for a %.4f MHz step" \
        [expr {$repeat * 1e-6}] [expr {$step * 1e-6}]]
}

# With early low slowing the ring the row fails whatever the seeds give.
if {$step <= 0} {
    note "early low slows the ring; the seeds are not run"
} else {
    for {set first 1} {$first <= $seeds} {incr first $batch} {
        set runs {}
        set decks [dict create]
        for {set seed $first} {$seed <= min($seeds, $first + $batch - 1)} {incr seed} {
            set deck [blocks::kick_deck $codes $seed kick_seed$seed 0 [dict get $nominal guess]]
            dict set decks $seed $deck
            lappend runs kick_seed$seed [dict get $deck body]
        }
        set logs [bench::run_all $runs]
        dict for {seed deck} $decks {
            record $seed [blocks::kick_result $deck [dict get $logs kick_seed$seed]]
        }
    }
}
note [format "ngspice analysis time of the kick runs %.1f s" $cpu_total]
close $diagnostics

# Every run's step is printed, so the row judges the worst seed.
foreach step $steps {
    bench::figure step_track_mhz [expr {$step * 1e-6}]
}
bench::figure step_track_nominal_mhz [expr {[lindex $steps 0] * 1e-6}]
bench::figure ring_gain_mhz_per_ua [expr {[dict get $nominal gain] * 1e-12}]
bench::figure kick_current_na [expr {[dict get $nominal current] * 1e9}]
bench::figure repeat_error_mhz [expr {[dict get $nominal repeat] * 1e-6}]
