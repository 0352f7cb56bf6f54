# Ring start-up from a supply ramp and the ring's enable, lowest and highest setting, nominal
# and 20 fixed mismatch seeds
lappend auto_path [file join [pwd] tcl]
package require schooner::bench
package require schooner::measure

set vdd [bench::param vdd]
set folder [bench::dir]
set settings {{0 0 0} {3 31 63}}
set seeds 20

# The supply and the code bits rise from 0 V over 20 ns with the ring held; the bias then
# settles and the ring is released at 23 ns, after pbias has moved less than 0.5 mV in 1 ns.
set ramp 20e-9
set release 23e-9
set settle_window 1e-9
set settle_limit 0.5e-3

# Each run is two simulations, as the released run's fixed step over the whole ramp would take
# thousands of points: the ramp, whose last state (every node, settled) is the initial
# condition of the released run. The released run begins with 0.02 ns still held.
# The ramp runs set chgtol to 1e-19 C. The default, 1e-14 C, is some 10^5 times the charge on
# a kit cell's parasitic node, so the step control ignores those nodes. The level shifters
# flip as vdd passes about 0.41 V, and after a step that spans a whole flip no smaller step
# converges: the run stops with a time step too small, for some seeds and not others, with
# trap or gear alike. A truncation tolerance (trtol) below the default 7 makes the step
# control resolve the flip: 3 costs 0.7 times as much as 1 and has not stopped at tt or ff,
# but stops in most runs at ss. A run that stops is made again with the next setting below,
# and one that stops with all of them is an error.
set ramp_attempts {
    {gear 200e-12 3}
    {gear 200e-12 1}
    {gear 50e-12 7}
    {trap 50e-12 7}
    {trap 20e-12 7}
    {gear 10e-12 7}
}
set held 0.02e-9

# Released steps by setting, tried in turn. A step too long for the level shifters' flips
# stops the run with a time step too small (at ff, for some seeds: 5 ps in the slow ring's
# first cycle, 3 ps in the fast ring's first cycles); the run is then made again with the next
# step. 2 ps has not stopped at any corner.
# Marks are extra points of the enable's wave after its edge, at vdd like the rest. Each is a
# breakpoint, where ngspice cuts its step to a tenth, so the flips of the first cycle take
# short steps. With them the slow ring runs at 6 ps (one run of 21 stopped at ff), and at
# 8 ps it stops at ss and ff.
set release_steps [dict create {0 0 0} {{6e-12 marked} {4e-12 marked} {2e-12 plain}} \
    {3 31 63} {{3e-12 plain} {2.5e-12 plain} {2e-12 plain}}]
set mark_spacing 20e-12
set marks 12

# A ramp setting or released step that has stopped twice is left out of the later runs, and
# so from the start is one that stops in most runs of the corner
set stops [dict create]
set stops_by_corner [dict create \
    ss [list [list ramp [lindex $ramp_attempts 0]]] \
    ff [list [list {3 31 63} [lindex [dict get $release_steps {3 31 63}] 0]]]]
if {[dict exists $stops_by_corner [bench::corner]]} {
    foreach attempt [dict get $stops_by_corner [bench::corner]] {
        dict set stops $attempt 2
    }
}
proc skipped {attempt attempts} {
    return [expr {[dict exists $::stops $attempt] && [dict get $::stops $attempt] >= 2
        && $attempt ne [lindex $attempts end]}]
}

# A run oscillates when the differential ph0-ph4 swings past 80% of vring both ways in every
# cycle from its 2nd rising edge after the release to its 5th, with those three periods
# within 2% of their mean. The released run lasts 5 cycles of the slowest ring a setting
# may give (1.3 and 4.0 GHz, below the slowest corner and seed), and its reltol of 2e-3
# saves a tenth of the time for under 0.1 ps on an edge.
# The nominal run lasts that window. A seeded run stops at its first rise after the middle of
# the nominal 4th cycle's low half, that is at its own 5th rise, and one that stops with fewer
# rises is made again over the whole window. A run is never resumed after a stop: resume
# perturbs the transient (0.7 uV at 2 ps at tt; a time step too small at 2.5 ps at ff).
set first_edge 2
set last_edge 5
set swing_fraction 0.8
set period_spread 0.02
set window [dict create {0 0 0} [expr {$last_edge / 1.3e9}] {3 31 63} [expr {$last_edge / 4.0e9}]]

proc note {text} {
    puts stderr $text
    puts $::diagnostics $text
    flush $::diagnostics
}

set diagnostics [open [file join $folder startup.txt] w]
set cpu_total 0.0
set counts [dict create iterations 0 accepted 0 rejected 0]
proc add_cpu {log} {
    if {![regexp {Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)} $log -> seconds]} {
        error "the log holds no total analysis time; was rusage run?"
    }
    set ::cpu_total [expr {$::cpu_total + $seconds}]
    foreach {key label} {iterations {Total iterations} accepted {Accepted timepoints} rejected {Rejected timepoints}} {
        if {![regexp "$label\\s*=\\s*(\\d+)" $log -> count]} {
            error "the log holds no count of [string tolower $label]"
        }
        dict incr ::counts $key $count
    }
}

# The cost of a run that stopped at a time step too small, from NAME's log, and one more stop
# of its setting KEY
proc count_stop {name key} {
    set handle [open [file join $::folder $name.log]]
    set stopped [read $handle]
    close $handle
    if {[catch {add_cpu $stopped}]} {
        note "$name: the stopped run's log holds no analysis time"
    }
    dict incr ::stops $key
}

# seeded runs need a header without its seed
bench::seedless_header

# Bias, both DACs, the ring and an lvlup on every phase pair; LEVEL gives each source's wave
# from its final value
proc circuit {setting mismatch level} {
    set lines [list "vsupply vdd 0 [{*}$level "{vdd}"]"]
    foreach {prefix width code} [list range 2 [lindex $setting 0] band 5 [lindex $setting 1] fine 6 [lindex $setting 2]] {
        for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
            lappend lines "vcode_$prefix$bit $prefix$bit 0 [{*}$level "{vdd*[expr {($code >> $bit) & 1}]}"]"
        }
    }
    lappend lines \
        "xbias range1 range0 pbias nbias vdd 0 bias" \
        "xband band4 band3 band2 band1 band0 pbias vring vdd 0 band_dac" \
        "xfine fine5 fine4 fine3 fine2 fine1 fine0 pbias vring vdd 0 fine_dac mm=$mismatch" \
        "xring vring enable ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring mm=$mismatch"
    foreach {name plus minus} {0 ph0 ph4 90 ph2 ph6 div ph1 ph5 dummy ph3 ph7} {
        lappend lines "xlevel$name $plus $minus level${name}_p level${name}_n vdd 0 lvlup mm=$mismatch"
    }
    foreach net {pbias nbias vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} {
        lappend lines "cwire_$net $net 0 {cwire}"
    }
    return $lines
}

proc ramped {value} {
    return "pwl(0 0 [format %.6g $::ramp] $value)"
}

proc steady {value} {
    return $value
}

# Power-up with the ring held: returns the last state as a dict of node voltages, after the
# settle check on pbias and every other node
proc ramp_run {name setting seed mismatch} {
    global folder release ramp_attempts settle_window settle_limit
    set raw [file join $folder $name.raw]
    foreach attempt $ramp_attempts {
        if {[skipped [list ramp $attempt] [lmap each $ramp_attempts {list ramp $each}]]} {
            continue
        }
        lassign $attempt method ramp_step truncation
        set lines [list ".option seed=$seed" ".option method=$method chgtol=1e-19 trtol=$truncation noopiter gmin=1e-10"]
        lappend lines {*}[circuit $setting $mismatch ramped] "venable enable 0 0"
        set from [expr {$release - $settle_window - 2 * $ramp_step}]
        lappend lines ".tran [format %.6g $ramp_step] [format %.6g $release] [format %.6g $from] [format %.6g $ramp_step]"
        lappend lines ".control" "run" "rusage everything" "set filetype=ascii" "write $raw all" ".endc"
        if {![catch {bench::run $name [join $lines \n]} log]} {
            add_cpu $log
            break
        }
        if {![string match "*Timestep too small*" $log] || $attempt eq [lindex $ramp_attempts end]} {
            error $log
        }
        count_stop $name [list ramp $attempt]
        note "$name: stopped at a time step too small with $method at [format %.3g $ramp_step] s and trtol $truncation, run again with the next setting"
    }

    lassign [read_raw $raw] names columns
    set times [lindex $columns 0]
    set start [expr {$release - $settle_window}]
    set state [dict create]
    set worst_node ""
    set worst 0.0
    foreach vector [lrange $names 1 end] values [lrange $columns 1 end] {
        if {![regexp {^v\((.*)\)$} $vector -> node] && ![regexp {^([^()#]+)$} $vector -> node]} {
            continue
        }
        if {[string match *#* $node]} {
            continue
        }
        set then [measure::value_at $times $values $start]
        set now [lindex $values end]
        dict set state $node $now
        if {abs($now - $then) > $worst} {
            set worst [expr {abs($now - $then)}]
            set worst_node $node
        }
    }
    foreach node {pbias vring ph0 ph4} {
        if {![dict exists $state $node]} {
            error "$name: the ramp run wrote no voltage of $node"
        }
    }
    set pbias_change [expr {abs([dict get $state pbias] - [measure::value_at $times \
        [lindex $columns [lsearch -exact $names [raw_name $names pbias]]] $start])}]
    if {$pbias_change > $settle_limit} {
        error [format "%s: pbias moved %.3f mV in the last %.1f ns before the release; the bias has not settled" \
            $name [expr {$pbias_change * 1e3}] [expr {$settle_window * 1e9}]]
    }
    if {$worst > 5e-3} {
        error [format "%s: node %s moved %.2f mV in the last %.1f ns before the release; the held state has not settled" \
            $name $worst_node [expr {$worst * 1e3}] [expr {$settle_window * 1e9}]]
    }
    return [list $state $pbias_change $worst]
}

proc raw_name {names node} {
    foreach candidate [list "v($node)" $node] {
        if {[lsearch -exact $names $candidate] >= 0} {
            return $candidate
        }
    }
    error "the raw file holds no vector for $node"
}

# ngspice ASCII raw file: {names columns}, the first column the time
proc read_raw {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count] || ![regexp {No\. Points:\s*(\d+)} $text -> points]} {
        error "$path is not an ASCII raw file"
    }
    set variables_at [string first "Variables:\n" $text]
    set values_at [string first "Values:\n" $text]
    if {$variables_at < 0 || $values_at < 0} {
        error "$path has no variable list or no values"
    }
    set names {}
    foreach line [lrange [split [string range $text [expr {$variables_at + 11}] [expr {$values_at - 1}]] \n] 0 [expr {$count - 1}]] {
        lappend names [string tolower [lindex $line 1]]
    }
    set numbers [string range $text [expr {$values_at + 8}] end]
    set words [regexp -all -inline {\S+} $numbers]
    if {[llength $words] != $points * ($count + 1)} {
        error "$path holds [llength $words] numbers, not $points points of $count vectors"
    }
    set columns [lrepeat $count {}]
    for {set point 0} {$point < $points} {incr point} {
        set base [expr {$point * ($count + 1)}]
        if {[lindex $words $base] != $point} {
            error "$path: point $point is out of order"
        }
        for {set index 0} {$index < $count} {incr index} {
            lset columns $index end+1 [lindex $words [expr {$base + 1 + $index}]]
        }
    }
    return [list $names $columns]
}

# Released run from STATE at STEP, ended at the first rise after FINISH if FINISH is not
# empty: a dict of the verdict (pass, fail, or short for a run ended before its 5th rise), its
# reason, the rises and, for a pass, the seconds from the release to the first steady edge
# and the frequency
proc release_run {name setting seed mismatch state step marking finish} {
    global folder held first_edge last_edge swing_fraction period_spread window mark_spacing marks
    set data [file join $folder $name.data]
    set stop [expr {$held + [dict get $window $setting]}]
    set lines [list ".option seed=$seed" ".option method=trap noopiter gmin=1e-10 reltol=2e-3"]
    lappend lines {*}[circuit $setting $mismatch steady]
    set edge_end [expr {$held + 20e-12}]
    set wave "0 0 [format %.6g $held] 0 [format %.6g $edge_end] {vdd}"
    if {$marking eq "marked"} {
        for {set mark 1} {$mark <= $marks} {incr mark} {
            append wave " [format %.6g [expr {$edge_end + $mark * $mark_spacing}]] {vdd}"
        }
    }
    lappend lines "venable enable 0 pwl($wave)"
    set conditions {}
    dict for {node value} $state {
        lappend conditions "v($node)=[format %.9g $value]"
    }
    foreach {a b c d e f g h} $conditions {
        lappend lines ".ic [string trim [join [list $a $b $c $d $e $f $g $h]]]"
    }
    lappend lines ".tran [format %.6g $step] [format %.6g $stop] 0 [format %.6g $step]"
    lappend lines ".control"
    if {$finish ne ""} {
        lappend lines "stop when time > [format %.6g $finish] when ph0 > ph4"
    }
    lappend lines "run" "rusage everything" "set wr_singlescale" \
        "wrdata $data v(ph0) v(ph4) v(vring) v(pbias)" ".endc"
    set log [bench::run $name [join $lines \n]]
    add_cpu $log
    set ended [regexp {condition met: stop} $log]
    if {$ended && $finish eq ""} {
        error "$name: the run stopped at a condition it was not given; see its log"
    }

    set waves [measure::read_wrdata $data {ph0 ph4 vring pbias}]
    lassign [dict get $waves ph0] times ph0
    set ph4 [lindex [dict get $waves ph4] 1]
    set vring [lindex [dict get $waves vring] 1]
    set pbias [lindex [dict get $waves pbias] 1]

    # the released run must start where the ramp run ended
    foreach node {ph0 ph4 vring pbias} {
        set start [lindex [set $node] 0]
        if {abs($start - [dict get $state $node]) > 2e-3} {
            error [format "%s: %s starts at %.4f V, not at the ramp run's %.4f V" $name $node $start [dict get $state $node]]
        }
    }

    set differential [lmap a $ph0 b $ph4 {expr {$a - $b}}]
    set rises [lmap time [measure::crossings $times $differential 0.0 rise] {
        expr {$time > $held ? $time : [continue]}
    }]
    if {[llength $rises] < $last_edge} {
        if {$ended} {
            return [dict create verdict short rises $rises reason "[llength $rises] rising edges of ph0-ph4 before the run ended at a rise after [format %.3f [expr {$finish * 1e9}]] ns"]
        }
        return [dict create verdict fail rises $rises reason "[llength $rises] rising edges of ph0-ph4 in [format %.2f [expr {[dict get $window $setting] * 1e9}]] ns after the release"]
    }
    set edges [lrange $rises [expr {$first_edge - 1}] [expr {$last_edge - 1}]]
    set periods {}
    foreach early [lrange $edges 0 end-1] late [lrange $edges 1 end] {
        lappend periods [expr {$late - $early}]
    }
    set mean [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    foreach period $periods {
        if {abs($period / $mean - 1.0) > $period_spread} {
            return [dict create verdict fail rises $rises reason [format "periods %s ps are not steady" [lmap p $periods {format %.1f [expr {$p * 1e12}]}]]]
        }
    }
    foreach early [lrange $edges 0 end-1] late [lrange $edges 1 end] {
        set high -1e9
        set low 1e9
        set supply 0.0
        set count 0
        foreach time $times value $differential level $vring {
            if {$time >= $early && $time < $late} {
                set high [expr {max($high, $value)}]
                set low [expr {min($low, $value)}]
                set supply [expr {$supply + $level}]
                incr count
            }
        }
        set supply [expr {$supply / $count}]
        if {$high < $swing_fraction * $supply || $low > -$swing_fraction * $supply} {
            return [dict create verdict fail rises $rises reason [format "a cycle swings %.3f to %.3f V with vring at %.3f V" $low $high $supply]]
        }
    }
    return [dict create verdict pass rises $rises start [expr {[lindex $edges 0] - $held}] frequency [expr {1.0 / $mean}]]
}

# Released run with the setting's steps in turn, made again to the end of the window if it
# ended before its 5th rise
proc released {name setting seed mismatch state finish} {
    global release_steps
    set steps [dict get $release_steps $setting]
    foreach attempt $steps {
        if {[skipped [list $setting $attempt] [lmap each $steps {list $setting $each}]]} {
            continue
        }
        lassign $attempt step marking
        set until $finish
        while {true} {
            if {![catch {release_run $name $setting $seed $mismatch $state $step $marking $until} result]} {
                if {[dict get $result verdict] ne "short"} {
                    return $result
                }
                note "$name: [dict get $result reason], run again to the end of the window"
                set until ""
                continue
            }
            if {![string match "*Timestep too small*" $result] || $attempt eq [lindex $steps end]} {
                error $result
            }
            count_stop $name [list $setting $attempt]
            note "$name: stopped at a time step too small at a step of [format %.3g $step] s ($marking), run again with the next step"
            break
        }
    }
    error "$name: no release step left"
}

set failures 0
set runs 0
set worst_start 0.0
set worst_settle 0.0
set held_worst [dict create ph0 0.0 ph4 1e9]
foreach setting $settings {
    set label "range [lindex $setting 0] band [lindex $setting 1] fine [lindex $setting 2]"
    set tag [join $setting _]
    set frequencies {}
    set finish ""
    for {set seed 0} {$seed <= $seeds} {incr seed} {
        set mismatch [expr {$seed > 0}]
        set name startup_${tag}_seed$seed
        lassign [ramp_run ${name}_ramp $setting [expr {max($seed, 1)}] $mismatch] state pbias_change settle
        set worst_settle [expr {max($worst_settle, $pbias_change)}]
        dict set held_worst ph0 [expr {max([dict get $held_worst ph0], [dict get $state ph0])}]
        dict set held_worst ph4 [expr {min([dict get $held_worst ph4], [dict get $state ph4] - [dict get $state vring])}]
        set result [released ${name}_release $setting [expr {max($seed, 1)}] $mismatch $state $finish]
        incr runs
        set rises [dict get $result rises]
        if {$seed == 0 && [llength $rises] >= $last_edge} {
            set fourth [lindex $rises [expr {$last_edge - 2}]]
            set finish [expr {$fourth + 0.75 * ([lindex $rises [expr {$last_edge - 1}]] - $fourth)}]
        }
        set held_text [format "held ph0 %.3f V, ph4 %.3f V, vring %.3f V, pbias moved %.3f mV in the last ns" \
            [dict get $state ph0] [dict get $state ph4] [dict get $state vring] [expr {$pbias_change * 1e3}]]
        if {[dict get $result verdict] eq "pass"} {
            set start [dict get $result start]
            set frequency [dict get $result frequency]
            set worst_start [expr {max($worst_start, $start)}]
            lappend frequencies $frequency
            note [format "%s seed %2d%s: %s; steady %.3f ns after the release at %.4f GHz" $label $seed \
                [expr {$mismatch ? "" : " (nominal)"}] $held_text [expr {$start * 1e9}] [expr {$frequency * 1e-9}]]
        } else {
            incr failures
            note [format "%s seed %2d%s: %s; FAILS TO OSCILLATE: %s" $label $seed \
                [expr {$mismatch ? "" : " (nominal)"}] $held_text [dict get $result reason]]
        }
    }
    if {[llength $frequencies] > 0} {
        note [format "%s: %.4f to %.4f GHz over the runs that oscillate" $label \
            [expr {[tcl::mathfunc::min {*}$frequencies] * 1e-9}] [expr {[tcl::mathfunc::max {*}$frequencies] * 1e-9}]]
    }
}
if {$runs != [llength $settings] * ($seeds + 1)} {
    error "startup: $runs runs, not [expr {[llength $settings] * ($seeds + 1)}]"
}
note [format "ngspice analysis time of the start-up runs %.1f s, %d Newton iterations, %d accepted and %d rejected time points" \
    $cpu_total [dict get $counts iterations] [dict get $counts accepted] [dict get $counts rejected]]
close $diagnostics

bench::figure failures $failures %d
bench::figure runs $runs %d
bench::figure release_to_steady_worst_ns [expr {$worst_start * 1e9}]
bench::figure held_ph0_worst_v [dict get $held_worst ph0]
bench::figure held_ph4_over_vring_worst_v [dict get $held_worst ph4]
bench::figure pbias_settle_worst_mv [expr {$worst_settle * 1e3}]
bench::figure cpu_s $cpu_total %.1f
