# Block measurements shared by the loop and its benches
package provide schooner::blocks 1.0
package require schooner::bench

namespace eval ::blocks {}

# Code bits as bench sources at logic levels, named by the parameters code_<port>
proc ::blocks::code_sources {ports} {
    set lines {}
    foreach port $ports {
        lappend lines "vcode_$port $port 0 {vdd*code_$port}"
    }
    return [join $lines \n]
}

proc ::blocks::code_params {range band fine} {
    set values [dict create]
    foreach {prefix value width} [list range $range 2 band $band 5 fine $fine 6] {
        if {![string is integer -strict $value] || $value < 0 || $value >= (1 << $width)} {
            error "$prefix code $value is outside 0..[expr {(1 << $width) - 1}]"
        }
        for {set bit 0} {$bit < $width} {incr bit} {
            dict set values code_$prefix$bit [expr {($value >> $bit) & 1}]
        }
    }
    return $values
}

# Bias, DACs and ring as the loop has them, with each phase pair loaded by an lvlup
proc ::blocks::core_lines {} {
    set ports {range1 range0 band4 band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0}
    set lines [list "vsupply vdd 0 {vdd}" [code_sources $ports]]
    lappend lines "xbias range1 range0 pbias nbias vdd 0 bias"
    lappend lines "xband band4 band3 band2 band1 band0 pbias vring vdd 0 band_dac"
    lappend lines "xfine fine5 fine4 fine3 fine2 fine1 fine0 pbias vring vdd 0 fine_dac"
    lappend lines "xring vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring"
    foreach {name plus minus} {0 ph0 ph4 90 ph2 ph6 div ph1 ph5 dummy ph3 ph7} {
        lappend lines "xlevel$name $plus $minus level${name}_p level${name}_n vdd 0 lvlup"
    }
    foreach net {pbias nbias vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} {
        lappend lines "cwire_$net $net 0 {cwire}"
    }
    lappend lines ".ic v(ph0)=0 v(ph4)=0.4 v(ph2)=0.2 v(ph6)=0.2"
    return [join $lines \n]
}

# Ring frequency at each code set {range band fine}, all in one ngspice process
proc ::blocks::ring_frequencies {name code_sets {settle 3e-9} {periods 40}} {
    set first [lindex $code_sets 0]
    set lines [list [core_lines]]
    foreach {key value} [code_params {*}$first] {
        lappend lines ".param $key=$value"
    }
    lappend lines ".option method=trap" ".control"
    set index 0
    foreach codes $code_sets {
        foreach {key value} [code_params {*}$codes] {
            lappend lines "alterparam $key=$value"
        }
        lappend lines "reset"
        set stop [expr {$settle + ($periods + 4) * 0.5e-9}]
        lappend lines "tran 1p $stop 0 1p"
        lappend lines "let phase_pair = v(ph0) - v(ph4)"
        lappend lines "meas tran start_$index when phase_pair=0 rise=1 td=$settle"
        lappend lines "meas tran end_$index when phase_pair=0 rise=[expr {$periods + 1}] td=$settle"
        lappend lines "print start_$index end_$index"
        lappend lines "destroy all"
        incr index
    }
    lappend lines ".endc"
    set values [bench::values [bench::run $name [join $lines \n]]]
    set frequencies {}
    for {set index 0} {$index < [llength $code_sets]} {incr index} {
        set span [expr {[bench::value $values end_$index] - [bench::value $values start_$index]}]
        if {$span <= 0} {
            error "$name: no oscillation at codes [lindex $code_sets $index]"
        }
        lappend frequencies [expr {$periods / $span}]
    }
    return $frequencies
}

# ngspice's own count of CPU time and time points, from 'rusage everything'
proc ::blocks::cpu_seconds {log} {
    if {![regexp {Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)} $log -> seconds]} {
        error "the log holds no total analysis time; was rusage run?"
    }
    return $seconds
}

proc ::blocks::time_points {log} {
    if {![regexp {Transient timepoints\s*=\s*([0-9]+)} $log -> points]} {
        error "the log holds no count of transient time points; was rusage run?"
    }
    return $points
}
