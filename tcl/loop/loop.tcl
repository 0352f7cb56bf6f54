# The closed loop on transistors
package provide schooner::loop 1.0
package require schooner::bench
package require schooner::measure
package require schooner::loopmodel

namespace eval ::loop {
    variable tref 4e-9
    variable step 1.25e-12
    variable waves_names {refclk fbclk clk0 clk90 early acq fine0 fine1 fine2 fine3 fine4 fine5
                          refrx bias band fine kick lvlup div bbpd obuf}
}

# The deck of the whole loop. With START empty it computes the operating point without the
# counter and prints every node; otherwise START holds that point as .ic lines, and the deck runs
# the transient from it.
proc ::loop::transistor_deck {codes shifts reference_delay acq_end rst_end stop start waves} {
    variable tref
    variable step
    set vdd [bench::param vdd]
    set lines {}
    # Kit cells send every operating point to gmin stepping; noopiter goes there at once.
    lappend lines ".option method=trap klu noopiter gmin=1e-10"
    lappend lines [bench::kit_cells {INVx2_ASAP7_75t_R INVx4_ASAP7_75t_R}]

    # supplies, one ammeter a block
    lappend lines "vsupply vdd 0 {vdd}"
    foreach block {refrx bias band fine kick lvlup div bbpd obuf} {
        lappend lines "vmeter_$block vdd vdd_$block 0"
    }
    lappend lines "vload vdd_load 0 {vdd}" "vlogic vdd_logic 0 {vdd}"

    # reference behind 50 ohm, 50 ps edges, 20 fF pad
    set width [expr {$tref / 2 - 50e-12}]
    lappend lines "vref ref_source 0 pulse(0 {vdd} $reference_delay 50p 50p $width $tref)"
    lappend lines "rref ref_source ref_pad 50" "cpad ref_pad 0 20f"

    # analog blocks
    lappend lines "xrefrx ref_pad refclk vdd_refrx 0 refrx"
    lappend lines "xbias range1 range0 pbias nbias vdd_bias 0 bias"
    lappend lines "xband band4 band3 band2 band1 band0 pbias vring vdd_band 0 band_dac"
    lappend lines "xfine fine5 fine4 fine3 fine2 fine1 fine0 pbias vring vdd_fine 0 fine_dac"
    lappend lines "xkick early acq trim1 trim0 pbias nbias vring vdd_kick 0 kick"
    lappend lines "xring vring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring"
    lappend lines "xlevel0 ph0 ph4 clk0_p clk0_n vdd_lvlup 0 lvlup"
    lappend lines "xlevel90 ph2 ph6 clk90_p clk90_n vdd_lvlup 0 lvlup"
    lappend lines "xleveldiv ph1 ph5 div_p div_n vdd_lvlup 0 lvlup"
    lappend lines "xleveldummy ph3 ph7 dummy_p dummy_n vdd_lvlup 0 lvlup"
    lappend lines "xdiv2 div_p d2 vdd_div 0 div2"
    if {$start ne ""} {
        lappend lines "xdiv58 d2 mod1 mod0 fbclk vdd_div 0 div58"
    }
    lappend lines "xbbpd refclk fbclk early vdd_bbpd 0 bbpd"
    lappend lines "xobuf0 clk0_p clk0_n clk0 vdd_obuf 0 obuf"
    lappend lines "xobuf90 clk90_p clk90_n clk90 vdd_obuf 0 obuf"

    # PHY load: eight INVx4 inputs and 10 fF on each clock
    foreach clock {clk0 clk90} {
        for {set index 0} {$index < 8} {incr index} {
            lappend lines "xload_${clock}_$index 0 vdd_load $clock load_${clock}_$index INVx4_ASAP7_75t_R"
        }
        lappend lines "cload_$clock $clock 0 10f"
    }

    # wire load on every net between blocks
    foreach net {ref_pad refclk pbias nbias vring early fbclk d2 clk0_p clk0_n clk90_p clk90_n div_p div_n dummy_p dummy_n
                 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} {
        lappend lines "cwire_$net $net 0 {cwire}"
    }

    # logic
    lappend lines "xlogic_clock 0 vdd_logic refclk refclk_b INVx2_ASAP7_75t_R"
    lappend lines "xlogic_early 0 vdd_logic early early_b INVx2_ASAP7_75t_R"
    set half [expr {$vdd / 2}]
    lappend lines "vhigh high 0 {vdd}" "vlow low 0 0"
    lappend lines "vrst rst 0 pwl(0 {vdd} $rst_end {vdd} [expr {$rst_end + 20e-12}] 0)"
    lappend lines "vacq acq_request 0 pwl(0 {vdd} $acq_end {vdd} [expr {$acq_end + 20e-12}] 0)"
    lappend lines "aconvert \[refclk_b early_b high low rst acq_request\] \[dref_b dearly_b dhigh dlow drst dacq\] to_digital"
    lappend lines ".model to_digital adc_bridge in_low=$half in_high=$half rise_delay=1p fall_delay=1p"
    set settings [dict create shift_acq [dict get $shifts acq] shift_trk [dict get $shifts trk] trim [dict get $codes trim] \
        mod [dict get $codes mod] range [dict get $codes range] band [dict get $codes band] preset [dict get $codes fine]]
    set outputs {acq trim1 trim0 mod1 mod0 range1 range0 band4 band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0}
    lappend lines [loopmodel::core $settings {dacq drst dearly_b dref_b} [lmap net $outputs {string cat d $net}]]
    lappend lines "aanalog \[[join [lmap net $outputs {string cat d $net}]]\] \[[join $outputs]\] to_analog"
    lappend lines ".model to_analog dac_bridge out_low=0 out_high=$vdd t_rise=20p t_fall=20p"

    # An .ic on the phases stops the operating point from converging, so a short charge starts the ring.
    lappend lines "istart 0 ph0 pulse(0 20u 20p 10p 10p 40p)"
    if {$start eq ""} {
        lappend lines ".control" "op" "print all"
        return [join [concat $lines ".endc"] \n]
    }
    lappend lines $start
    lappend lines ".save v(refclk) v(fbclk) v(clk0) v(clk90) v(early) v(vring) v(acq)"
    foreach bit {0 1 2 3 4 5} {
        lappend lines ".save v(fine$bit)"
    }
    foreach block {refrx bias band fine kick lvlup div bbpd obuf} {
        lappend lines ".save i(vmeter_$block)"
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=12"
    lappend lines "tran $step $stop 0 $step uic"
    lappend lines "rusage everything"
    lappend lines "wrdata $waves v(refclk) v(fbclk) v(clk0) v(clk90) v(early) v(acq) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) i(vmeter_refrx) i(vmeter_bias) i(vmeter_band) i(vmeter_fine) i(vmeter_kick) i(vmeter_lvlup) i(vmeter_div) i(vmeter_bbpd) i(vmeter_obuf)"
    lappend lines ".endc"
    return [join $lines \n]
}




# The operating point of the loop without its counter, whose kit flip-flops stop ngspice's
# operating point from converging, as .ic lines for a transient with uic. The counter's nodes
# start at 0 and settle within its first clock cycles.
proc ::loop::start_point {codes shifts rst_end} {
    # Nets driven by sources and bridges take no .ic: KLU has no matrix entry for them.
    set analog_nets {ref_pad refclk pbias nbias vring early d2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
                     clk0_p clk0_n clk90_p clk90_n div_p div_n dummy_p dummy_n clk0 clk90 refclk_b early_b}
    set log [bench::run loop_start [transistor_deck $codes $shifts 1 1 $rst_end 1 {} {}]]
    set lines {}
    foreach line [split $log \n] {
        if {[regexp {^(\S+)\s+=\s+([-+0-9.eE]+)$} $line -> node value] && ![string match *#* $node]} {
            regsub {^v\((.*)\)$} $node {\1} node
            if {[string match -nocase xdiv58.* $node] || !([string match *.* $node] || $node in $analog_nets)} {
                continue
            }
            lappend lines ".ic v($node)=$value"
        }
    }
    if {[llength $lines] < 100} {
        error "loop: the operating point printed only [llength $lines] nodes; see loop_start.log"
    }
    return [join $lines \n]
}

# Run the deck from START and read its waveforms
proc ::loop::run {name codes shifts reference_delay acq_end rst_end stop start} {
    variable waves_names
    set path [file join [bench::dir] $name.txt]
    set log [bench::run $name [transistor_deck $codes $shifts $reference_delay $acq_end $rst_end $stop $start $path]]
    return [list $log [measure::read_wrdata $path $waves_names]]
}
