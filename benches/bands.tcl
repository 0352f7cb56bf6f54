# Band coverage, range choice and fine DAC steps
lappend auto_path [file join [pwd] tcl]
package require schooner::bench
package require schooner::measure

set vdd [bench::param vdd]
set folder [bench::dir]
set low_target 2.5e9
set high_target 4.0e9

# Timing of each code setting. After a fine step of 63 codes at band 0 the ring runs 0.6% slow
# 0.8 ns later and 0.2% slow 1.5 ns later (tt), so fine 63 on the lowest bands reads a few
# tenths of a percent low. That errs toward less overlap and a lower fmax.
set settle 0.8e-9
set edge 20e-12

# Maximum time step. The default charge tolerance (1e-14 C) is above every charge in these cells,
# so trap's error control never cuts the step and each point is one maximum step. At ff a 4 ps
# step can span a whole flip of the divider's lvlup; Newton fails there (KLU names the matrix
# singular at divclk_n), and as ngspice starts each retry from the failed iterate, no smaller
# step recovers. At 3 ps the ff range search stopped with a time step too small at 32.6 ns; at
# 2.5 ps it passed with frequencies within 0.09% of the 4 ps run at chgtol 1e-17, in 13,372
# points where that run took 21,268 after a failed first attempt.
set step [expr {[bench::corner] eq "ff" ? 2.5e-12 : 4e-12}]

# Each run powers up from 0 V, holds the ring while the bias settles, then releases it. The
# bias and the fine DAC's gate take about 4 ns to settle from power-up at tt.
set power_up 0.1e-9
set release 1.0e-9
set first_start 4.0e-9

proc note {text} {
    puts stderr $text
}

# Charge tolerance of the transient runs, tried in order. A tiny chgtol turns on trap's error
# control, which cuts the step at fast edges: at ff and 4 ps the default and 1e-16 stop within
# the first 5 ns, while 1e-17 passes with 24 to 31% fewer time points than 1e-19 and frequencies
# within 0.06% of it, though with a quarter of its points rejected. The default and 1e-19 give
# the same frequencies within 0.01% at tt. Once a run needs a later setting, the runs after it
# start there, so a failed attempt is paid once.
set chgtol_settings {{} chgtol=1e-17 chgtol=1e-19}
set chgtol_first 0

# ngspice's own count of analysis time, from 'rusage everything'
set cpu_total 0.0
proc add_cpu {name log} {
    if {![regexp {Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)} $log -> seconds]} {
        error "$name: the log holds no total analysis time"
    }
    set ::cpu_total [expr {$::cpu_total + $seconds}]
}

# Code bit as a PWL with 20 ps edges, switching at the start of each setting
proc bit_wave {name settings field bit starts} {
    global vdd edge power_up
    set level [expr {$vdd * (([lindex $settings 0 $field] >> $bit) & 1)}]
    set points [list 0 0 [format %.6g $power_up] $level]
    foreach setting [lrange $settings 1 end] start [lrange $starts 1 end] {
        set next [expr {$vdd * (([lindex $setting $field] >> $bit) & 1)}]
        if {$next != $level} {
            lappend points [format %.6g $start] $level [format %.6g [expr {$start + $edge}]] $next
            set level $next
        }
    }
    return "v$name$bit $name$bit 0 pwl($points)"
}

# Ring with bias and both DACs, every phase pair on an lvlup, div2 on ph1/ph5.
# Settings are {range band fine}; dwells are the time each one is held, of which settles
# (default the global settle) come before the edges that count.
proc tuning_run {name settings dwells {settles {}}} {
    global first_start step folder power_up release edge
    set starts {}
    set time $first_start
    foreach dwell $dwells {
        lappend starts $time
        set time [expr {$time + $dwell}]
    }
    set stop $time
    # With the ring held and div2 loaded, the operating point fails for most gmin and rshunt
    # settings, so the run starts from 0 V (uic) with the supply and codes ramped, as at power-up.
    set lines [list ".option method=trap @chgtol@" "vsupply vdd 0 pwl(0 0 [format %.6g $power_up] {vdd})"]
    foreach bit {1 0} {
        lappend lines [bit_wave range $settings 0 $bit $starts]
    }
    foreach bit {4 3 2 1 0} {
        lappend lines [bit_wave band $settings 1 $bit $starts]
    }
    foreach bit {5 4 3 2 1 0} {
        lappend lines [bit_wave fine $settings 2 $bit $starts]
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
        "xdiv2 divclk d2 vdd 0 div2" \
        "xnext 0 vdd d2 next INVx2_ASAP7_75t_R"

    # obuf inputs and the counter's first gate, estimated
    foreach net {clk0 clk0_n clk90 clk90_n spare spare_n divclk_n next} {
        lappend lines "cload_$net $net 0 {0.5f*cscale}"
    }
    lappend lines [bench::kit_cells {INVx2_ASAP7_75t_R}]

    # no source on the ring's phases; the enable starts it
    lappend lines "venable enable 0 pwl(0 0 [format %.6g $release] 0 [format %.6g [expr {$release + $edge}]] {vdd})"
    lappend lines ".tran 1p [format %.6g $stop] 0 $step uic"
    lappend lines ".control" "run" "rusage everything" "set wr_singlescale" \
        "wrdata [file join $folder $name.data] v(d2) v(vring) v(ph1) v(ph5)" ".endc"
    set deck [join $lines \n]
    set last [expr {[llength $::chgtol_settings] - 1}]
    for {set index $::chgtol_first} {1} {incr index} {
        set setting [lindex $::chgtol_settings $index]
        if {![catch {bench::run $name [string map [list @chgtol@ $setting] $deck]} log]} {
            break
        }
        if {$index == $last || ![regexp -nocase {timestep too small|simulation\(s\) aborted} $log]} {
            error $log
        }
        note "$name: stopped with a time step too small, run again with [lindex $::chgtol_settings $index+1]"
    }
    set ::chgtol_first $index
    add_cpu $name $log

    set waves [measure::read_wrdata [file join $folder $name.data] {d2 vring ph1 ph5}]
    lassign [dict get $waves d2] times d2
    set vring [lindex [dict get $waves vring] 1]
    set phase [lmap plus [lindex [dict get $waves ph1] 1] minus [lindex [dict get $waves ph5] 1] {expr {$plus - $minus}}]
    set level [expr {$::vdd / 2}]
    set rises [measure::crossings $times $d2 $level rise]
    set falls [measure::crossings $times $d2 $level fall]
    set ring_rises [measure::crossings $times $phase 0 rise]
    if {$settles eq ""} {
        set settles [lrepeat [llength $settings] $::settle]
    }
    set results {}
    foreach setting $settings start $starts dwell $dwells wait $settles {
        set from [expr {$start + $wait}]
        set to [expr {min($start + $dwell, [lindex $times end])}]
        set periods {}
        foreach edges [list $rises $falls] {
            set inside [window $edges $from $to]
            if {[llength $inside] >= 2} {
                lappend periods [measure::period $inside]
            }
        }
        set ring_edges [window $ring_rises $from $to]
        if {[llength $ring_edges] < 2} {
            error "$name: the ring gave [llength $ring_edges] edges on ph1/ph5 for setting $setting between $from and $to s"
        }
        set ring [measure::frequency $ring_edges]
        set frequency {}
        if {[llength $periods] > 0} {
            set divided [expr {2.0 * [llength $periods] / [tcl::mathop::+ {*}$periods]}]
            if {abs($divided / $ring - 1) < 0.005} {
                set frequency $divided
            }
        }
        if {$frequency eq ""} {
            note [format "%s: setting %s: the ring runs at %.4f GHz but div2 does not follow it" $name $setting [expr {$ring * 1e-9}]]
        }
        lappend results [list {*}$setting $frequency [measure::average $times $vring $from $to] $ring]
    }
    return $results
}

proc window {edges from to} {
    set inside {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} {
            lappend inside $edge
        }
    }
    return $inside
}

# Dwell for one setting: settle, then 1.7 div2 periods at the expected frequency, which holds
# two rising or two falling edges whatever the phase. A setting whose div2 output does not
# follow the ring (lvlup short of swing at the bottom of a range) gets an empty frequency.
proc dwell_for {frequency} {
    global settle
    return [expr {$settle + 1.0e-10 + 1.7 * 2.0 / $frequency}]
}

# Range choice. The counted range search keeps the code whose band span covers 2.5 to 4.0 GHz
# with the most margin at its worse end: the largest min(2.5 GHz / fmin, fmax / 4.0 GHz),
# fmin at band 0 and fine 0, fmax at band 31 and fine 63.
# A range step moves the whole bias, and a jump from band 0 to band 31 kicks pbias through the
# band switches, so both wait longer than a one-band step: the ring is within about 0.1% of its
# final frequency 2 ns after the jump.
set range_settle 2.0e-9
set jump_settle 2.0e-9

# Both ends of each code in CODES, in one run; results by code as {band 0 fine 0} {band 31 fine 63}
set span_results [dict create]
proc span_run {name codes} {
    global range_settle jump_settle settle
    set spans {}
    set dwells {}
    set settles {}
    foreach code $codes {
        lappend spans [list $code 0 0] [list $code 31 63]
        lappend dwells [expr {[dwell_for 1.5e9] + $range_settle - $settle}] [expr {[dwell_for 4.0e9] + $jump_settle - $settle}]
        lappend settles $range_settle $jump_settle
    }
    set results [tuning_run $name $spans $dwells $settles]
    foreach code $codes {low high} $results {
        dict set ::span_results $code [list $low $high]
    }
}

# divided fmin and fmax of a code, empty where div2 does not follow
proc span_ends {code} {
    lassign [dict get $::span_results $code] low high
    return [list [lindex $low 3] [lindex $high 3]]
}

# The range code scales the bias current, so fmin and fmax rise with it: 2.5 GHz / fmin falls
# and fmax / 4.0 GHz rises. A code whose fmin term is the smaller beats every higher code, and
# one whose fmax term is the smaller beats every lower code. The search runs codes 1 and 2, then
# each outer code that could still win, and every code once a code gives no divided clock at an
# end or the measured ends do not rise with the code, so it picks what a run of all four picks.
proc span_order_holds {} {
    set codes [lsort -integer [dict keys $::span_results]]
    foreach code $codes {
        lassign [span_ends $code] fmin fmax
        if {$fmin eq "" || $fmax eq ""} {
            return 0
        }
    }
    foreach code [lrange $codes 0 end-1] next [lrange $codes 1 end] {
        lassign [span_ends $code] fmin fmax
        lassign [span_ends $next] next_fmin next_fmax
        if {$next_fmin <= $fmin || $next_fmax <= $fmax} {
            return 0
        }
    }
    return 1
}

span_run range_search {1 2}
set outer {}
if {![span_order_holds]} {
    set outer {0 3}
} else {
    lassign [span_ends 1] fmin fmax
    if {$low_target / $fmin <= $fmax / $high_target} {
        lappend outer 0
    }
    lassign [span_ends 2] fmin fmax
    if {$fmax / $high_target < $low_target / $fmin} {
        lappend outer 3
    }
}
if {[llength $outer] > 0} {
    span_run range_search_outer $outer
    if {![span_order_holds]} {
        set rest [lmap code {0 3} {expr {[dict exists $span_results $code] ? [continue] : $code}}]
        if {[llength $rest] > 0} {
            span_run range_search_rest $rest
        }
    }
}
foreach code {0 3} {
    if {![dict exists $span_results $code]} {
        note "range $code: not run, since a code next to it has the larger margin and the ends rise with the code"
    }
}

# A code whose band 0 or band 31 gives no divided clock would give the search a false count,
# so it is never picked.
set best_code -1
set best_margin 0
foreach code [lsort -integer [dict keys $span_results]] {
    lassign [dict get $span_results $code] low high
    set fmin [lindex $low 3]
    set fmax [lindex $high 3]
    if {$fmin eq "" || $fmax eq ""} {
        note [format "range %d: no divided clock at band 0 or 31 (ring %.4f and %.4f GHz), not a candidate" $code \
            [expr {[lindex $low 5] * 1e-9}] [expr {[lindex $high 5] * 1e-9}]]
        continue
    }
    set margin [expr {min($low_target / $fmin, $fmax / $high_target)}]
    note [format "range %d: band 0 fine 0 %.4f GHz, band 31 fine 63 %.4f GHz, margin %.4f" $code [expr {$fmin * 1e-9}] [expr {$fmax * 1e-9}] $margin]
    if {$margin > $best_margin} {
        set best_margin $margin
        set best_code $code
    }
}
if {$best_code < 0} {
    error "bands: no range code gives a divided clock at both ends of its bands"
}

# every band at fine 0 and 63 at the chosen code; the range search has run every code at its ends
proc band_sweep {code fmin fmax} {
    set settings {}
    set dwells {}
    for {set band 0} {$band < 32} {incr band} {
        set expected [expr {$fmin + ($fmax - $fmin) * $band / 32.0}]
        lappend settings [list $code $band 0] [list $code $band 63]
        lappend dwells [dwell_for $expected] [dwell_for $expected]
    }
    return [tuning_run bands_range$code $settings $dwells]
}

# The ring's own frequency sets the dwells, since the divided one may be missing.
set sweeps [dict create]
foreach code [list $best_code] {
    lassign [dict get $span_results $code] low high
    set fmin [lindex $low 5]
    set fmax [lindex $high 5]
    dict set sweeps $code [band_sweep $code $fmin $fmax]
}

# Bands count from the lowest one whose own and all higher settings give a divided clock.
# Overlap of bands b and b+1 over 2.5 to 4.0 GHz is a share of the step between their fine-0
# frequencies.
proc sweep_summary {code results} {
    global low_target high_target
    set first 32
    for {set band 31} {$band >= 0} {incr band -1} {
        if {[lindex $results [expr {2 * $band}] 3] eq "" || [lindex $results [expr {2 * $band + 1}] 3] eq ""} {
            break
        }
        set first $band
    }
    if {$first > 30} {
        error "bands: range $code gives a divided clock on fewer than two bands"
    }
    set least 1e9
    set report ""
    for {set band 0} {$band < $first} {incr band} {
        append report [format "range %d band %2d: not counted, no divided clock at fine 0 or 63 (ring %.4f GHz at fine 0, vring %.3f V)\n" $code $band \
            [expr {[lindex $results [expr {2 * $band}] 5] * 1e-9}] [lindex $results [expr {2 * $band}] 4]]
    }
    for {set band $first} {$band < 31} {incr band} {
        set low [lindex $results [expr {2 * $band}] 3]
        set high [lindex $results [expr {2 * $band + 1}] 3]
        set next_low [lindex $results [expr {2 * $band + 2}] 3]
        set next_high [lindex $results [expr {2 * $band + 3}] 3]
        set band_step [expr {$next_low - $low}]
        set overlap [expr {100.0 * ($high - $next_low) / $band_step}]
        set covering [expr {$high >= $low_target && $low <= $high_target && $next_high >= $low_target && $next_low <= $high_target}]
        if {$covering} {
            set least [expr {min($least, $overlap)}]
        }
        append report [format "range %d band %2d: fine 0 %.4f GHz, fine 63 %.4f GHz, vring %.3f/%.3f V, step %.1f MHz, Kfine %.2f MHz, overlap %.1f%%%s\n" \
            $code $band [expr {$low * 1e-9}] [expr {$high * 1e-9}] [lindex $results [expr {2 * $band}] 4] \
            [lindex $results [expr {2 * $band + 1}] 4] [expr {$band_step * 1e-6}] [expr {($high - $low) / 63.0 * 1e-6}] \
            $overlap [expr {$covering ? "" : " (outside 2.5 to 4.0 GHz)"}]]
    }
    set top [lindex $results end]
    append report [format "range %d band 31: fine 0 %.4f GHz, fine 63 %.4f GHz, vring %.3f/%.3f V\n" $code \
        [expr {[lindex $results end-1 3] * 1e-9}] [expr {[lindex $top 3] * 1e-9}] [lindex $results end-1 4] [lindex $top 4]]
    return [list $least $report $first]
}

set handle [open [file join $folder bands.txt] w]
dict for {code results} $sweeps {
    lassign [sweep_summary $code $results] least report first
    puts $handle $report
    note $report
    dict set overlaps $code $least
    dict set first_bands $code $first
}
close $handle

# vring at 4.0 GHz on the chosen code, from the fine-0 points that bracket it
set chosen [dict get $sweeps $best_code]
set first_band [dict get $first_bands $best_code]
set vring_target {}
for {set index [expr {2 * $first_band}]} {$index + 2 < [llength $chosen]} {incr index 2} {
    lassign [lrange [lindex $chosen $index] 3 4] f0 v0
    lassign [lrange [lindex $chosen [expr {$index + 2}]] 3 4] f1 v1
    if {$f0 <= $high_target && $f1 >= $high_target} {
        set vring_target [expr {$v0 + ($v1 - $v0) * ($high_target - $f0) / ($f1 - $f0)}]
        break
    }
}
if {$vring_target eq ""} {
    error "bands: range $best_code does not reach 4.0 GHz at fine 0, so vring there is unknown"
}
note [format "vring at 4.0 GHz, range %d: %.4f V" $best_code $vring_target]

# Fine DAC current at every code from DC operating points, vring held at its 4 GHz level.
# Kit cells make every operating point fail its first Newton run, even from the last code's
# solution in a DC sweep, so noopiter goes straight to a homotopy, and gmin 1e-10 S (40 pA at
# 0.4 V) lets it finish. gmin stepping takes about 240 iterations a code and lands within
# 0.0002 LSB of a run at reltol 1e-6. Source stepping takes about 75 at tt and ss but stops
# further off: at the default reltol its ss steps moved by up to 0.055 LSB, at reltol 3e-4 the
# ss nominal's currents stayed within 0.001 LSB and the tt nominal's within 0.012 LSB. At ff it
# saves only a fifth, moved steps by up to 0.021 LSB, and at reltol 3e-4 one code of the nominal
# fell through to a transient operating point, so ff leads with gmin stepping. With rshunt 1e12,
# five of the 20 ff seeds had one code without an operating point under gmin stepping; rshunt
# 1e11 stays under 5 pA at these levels. The gmin-stepping sets stay as fallbacks.
set op_options {
    "noopiter gmin=1e-10 rshunt=1e11"
    "noopiter gmin=1e-10 rshunt=1e12"
    "noopiter gmin=1e-11 rshunt=1e12"
}
if {[bench::corner] ne "ff"} {
    set op_options [linsert $op_options 0 "noopiter gminsteps=0 gmin=1e-10 rshunt=1e11 reltol=3e-4"]
}

proc fine_deck {seed mismatch options codes currents_file} {
    global vdd vring_target best_code
    set lines [list ".option seed=$seed" ".options $options" "vsupply vdd 0 {vdd}"]
    foreach bit {1 0} {
        lappend lines "vrange$bit range$bit 0 [expr {$vdd * (($best_code >> $bit) & 1)}]"
    }
    foreach bit {5 4 3 2 1 0} {
        lappend lines "vfine$bit fine$bit 0 0"
    }
    lappend lines \
        "xbias range1 range0 pbias nbias vdd 0 bias" \
        "xfine fine5 fine4 fine3 fine2 fine1 fine0 pbias vring vdd 0 fine_dac mm=$mismatch" \
        "vring vring 0 [format %.6g $vring_target]"
    lappend lines ".control" "foreach code $codes"
    foreach bit {5 4 3 2 1 0} {
        lappend lines "  alter vfine$bit dc = [expr {$vdd}] * (floor(\$code / [expr {1 << $bit}]) - 2 * floor(\$code / [expr {2 << $bit}]))"
    }
    # The currents go to a file of their own: in the log, ngspice's notes on stderr can land inside
    # a line of the buffered stdout. Each op that ends makes a plot of its own, so a plot name seen
    # before marks a code whose op failed and whose current would be the last code's.
    lappend lines "  op" "  echo \"fine_current \$code \$&i(vring) \$curplot\" >> $currents_file" "end" "rusage everything" ".endc"
    return [join $lines \n]
}

# An operating point that fails leaves its code without a current; any other error stops the bench.
proc fine_codes {name seed mismatch} {
    global folder op_options
    set currents [dict create]
    set missing {}
    for {set code 0} {$code < 64} {incr code} {
        lappend missing $code
    }
    set attempt 0
    foreach options $op_options {
        if {[llength $missing] == 0} {
            break
        }
        set run_name [expr {$attempt == 0 ? $name : "${name}_retry$attempt"}]
        set currents_file [file join $folder $run_name.currents]
        if {[regexp {\s} $currents_file]} {
            error "$name: ngspice's echo cannot write to a path with a space ($currents_file)"
        }
        file delete $currents_file
        if {[catch {bench::run $run_name [fine_deck $seed $mismatch $options $missing $currents_file]} message]} {
            set log [file join $folder $run_name.log]
            set text [read [set handle [open $log]]][close $handle]
            foreach line [split $text \n] {
                if {[regexp {(?i)^\s*error} $line] && ![regexp {Transient op failed|operating point could not be simulated|incomplete or empty netlist} $line]} {
                    error $message
                }
            }
        } else {
            set text $message
        }
        if {[regexp {Total analysis time} $text]} {
            add_cpu $run_name $text
        }
        # When every homotopy fails, ngspice ends a transient from 0 V and takes its last point,
        # which need not be a DC solution, and the log does not say for which code, so no code of
        # that run counts.
        if {[regexp {Transient op started} $text]} {
            note "$run_name: a transient stood in for an operating point, so the run counts for no code"
            set text ""
        }
        # the fine DAC's current flows into vring and out through the source
        set found ""
        if {$text ne "" && [file exists $currents_file]} {
            set found [read [set handle [open $currents_file]]][close $handle]
        }
        set plots {}
        foreach {all code current plot} [regexp -all -inline -line {^fine_current (\d+) (\S+) (\S+)$} $found] {
            if {$plot in $plots} {
                continue
            }
            lappend plots $plot
            dict set currents $code $current
        }
        set missing [lmap code $missing {expr {[dict exists $currents $code] ? [continue] : $code}}]
        if {[llength $missing] > 0} {
            note "$run_name: no operating point at fine codes $missing"
        }
        incr attempt
    }
    if {[llength $missing] > 0} {
        error "$name: fine codes $missing found no operating point with any option set"
    }
    return [lmap code [lsort -integer [dict keys $currents]] {dict get $currents $code}]
}

# seeded runs need a header without its seed
bench::seedless_header

set nominal [fine_codes fine_nominal 1 0]
set lsb [expr {([lindex $nominal 63] - [lindex $nominal 0]) / 63.0}]
note [format "fine DAC at vring %.4f V: code 0 %.4f uA, code 63 %.4f uA, LSB %.2f nA" $vring_target \
    [expr {[lindex $nominal 0] * 1e6}] [expr {[lindex $nominal 63] * 1e6}] [expr {$lsb * 1e9}]]

# Fine DAC steps in time. The nominal cell, at the chosen range code and the 4 GHz vring, walks
# every code boundary up from 0 to 63 and back down, each code held one 4 ns reference period as
# the modulator holds it, its bits driven through the cell's own inverters with the logic's
# edges. A step's charge error is the integral over its hold of the current less the current at
# the hold's end, in LSB ns, signed positive where the current lags or first moves the wrong
# way. One LSB held for a period is 4 LSB ns.
set walk_hold 4e-9
set walk_lead 1e-9

# Trap's error control at chgtol 1e-17, reltol 1e-4 and trtol 1 cuts the step at each code
# change and lets it grow to 20 ps in the holds. Against fixed 1 ps steps at tt every figure
# agreed within 0.07 LSB ns, at a tenth of the analysis time.
set walk_options "method=trap noopiter gmin=1e-10 rshunt=1e11 chgtol=1e-17 reltol=1e-4 trtol=1"
set walk_max_step 20e-12

proc walk_deck {codes starts stop data} {
    global vdd best_code vring_target walk_options walk_max_step
    set lines [list ".options $walk_options" "vsupply vdd 0 {vdd}"]
    foreach bit {1 0} {
        lappend lines "vrange$bit range$bit 0 [expr {$vdd * (($best_code >> $bit) & 1)}]"
    }
    set settings [lmap code $codes {list $code}]
    foreach bit {5 4 3 2 1 0} {
        lappend lines [bit_wave fine $settings 0 $bit $starts]
    }
    lappend lines \
        "xbias range1 range0 pbias nbias vdd 0 bias" \
        "xfine fine5 fine4 fine3 fine2 fine1 fine0 pbias vring vdd 0 fine_dac" \
        "vring vring 0 [format %.6g $vring_target]" \
        ".tran 1p [format %.6g $stop] 0 [format %.6g $walk_max_step]" \
        ".control" "run" "rusage everything" "set wr_singlescale" "wrdata $data i(vring)" ".endc"
    return [join $lines \n]
}

# Charge errors of every step of the walk, as {from to error}
proc fine_walk {name} {
    global folder walk_hold walk_lead lsb
    set codes {}
    for {set code 0} {$code < 64} {incr code} {
        lappend codes $code
    }
    for {set code 62} {$code >= 0} {incr code -1} {
        lappend codes $code
    }
    set starts [list 0.0]
    for {set index 1} {$index < [llength $codes]} {incr index} {
        lappend starts [expr {$walk_lead + ($index - 1) * $walk_hold}]
    }
    set stop [expr {[lindex $starts end] + $walk_hold}]
    set data [file join $folder $name.data]
    set cpu_before $::cpu_total
    set log [bench::run $name [walk_deck $codes $starts $stop $data]]
    add_cpu $name $log
    # a transient from 0 V standing in for the operating point would start the walk unsettled
    if {[regexp {Transient op started} $log]} {
        error "$name: no operating point at code 0, so the walk would start unsettled"
    }
    note [format "%s: ngspice analysis time %.1f s" $name [expr {$::cpu_total - $cpu_before}]]
    lassign [dict get [measure::read_wrdata $data {current}] current] times currents
    set errors {}
    foreach from [lrange $codes 0 end-1] to [lrange $codes 1 end] start [lrange $starts 1 end] {
        set end [expr {$start + $walk_hold}]
        set final [measure::value_at $times $currents $end]
        set charge [expr {([measure::average $times $currents $start $end] - $final) * $walk_hold}]
        set error [expr {($to > $from ? -$charge : $charge) / ($lsb * 1e-9)}]
        lappend errors [list $from $to $error]
    }
    return $errors
}

set walk [fine_walk fine_walk]
set glitch 0.0
for {set code 0} {$code < 63} {incr code} {
    set up [lindex $walk $code 2]
    set down [lindex $walk end-$code 2]
    note [format "fine step %d/%d: up %+.3f, down %+.3f LSB ns" $code [expr {$code + 1}] $up $down]
    set glitch [expr {max($glitch, abs($up), abs($down))}]
}
set step_min 1e9
set step_max -1e9
for {set seed 1} {$seed <= 20} {incr seed} {
    set currents [fine_codes fine_seed$seed $seed 1]
    set seed_min 1e9
    set seed_max -1e9
    for {set code 0} {$code < 63} {incr code} {
        set size [expr {([lindex $currents [expr {$code + 1}]] - [lindex $currents $code]) / $lsb}]
        set seed_min [expr {min($seed_min, $size)}]
        set seed_max [expr {max($seed_max, $size)}]
    }
    note [format "seed %2d: fine steps %.3f to %.3f LSB, full scale %.3f of nominal" $seed $seed_min $seed_max \
        [expr {([lindex $currents 63] - [lindex $currents 0]) / ($lsb * 63)}]]
    set step_min [expr {min($step_min, $seed_min)}]
    set step_max [expr {max($step_max, $seed_max)}]
}

set fmin [lindex $chosen [expr {2 * $first_band}] 3]
set fmax [lindex $chosen end 3]
if {$first_band > 0} {
    note [format "range %d: bands 0 to %d give no divided clock; fmin is band %d at fine 0" $best_code [expr {$first_band - 1}] $first_band]
}
note [format "ngspice analysis time %.1f s" $cpu_total]
bench::figure range_code $best_code
bench::figure fmin_ghz [expr {$fmin * 1e-9}]
bench::figure fmax_ghz [expr {$fmax * 1e-9}]
bench::figure overlap_pct [dict get $overlaps $best_code]
bench::figure fine_step_min_lsb $step_min
bench::figure fine_step_max_lsb $step_max
bench::figure fine_glitch_lsb_ns $glitch
