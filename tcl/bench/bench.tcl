# ngspice runs for the command benches
package provide schooner::bench 1.0

namespace eval ::bench {
    variable kit_netlist {}
    variable session_marker @@schooner_session_done@@
}

proc ::bench::env_path {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff (signoff sim signoff/schooner.toml BENCH --corner tt)"
    }
    return $::env($name)
}

proc ::bench::dir {} {
    return [env_path SIGNOFF_DIR]
}

proc ::bench::corner {} {
    return [env_path SIGNOFF_CORNER]
}

# Corner parameter from the environment, such as vdd or cwire
proc ::bench::param {name} {
    return [env_path SIGNOFF_[string toupper $name]]
}

proc ::bench::figure {name value {format %.6g}} {
    if {![string is double -strict $value] || $value ne $value || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "figure $name has no numeric value ($value)"
    }
    puts "$name = [format $format $value]"
    flush stdout
}

# A copy of the corner's header without its seed line, made the header of every later run.
# ngspice keeps the first seed it reads, and the header's comes first, so seeded runs need it.
proc ::bench::seedless_header {} {
    set handle [open [env_path SIGNOFF_HEADER]]
    set text [read $handle]
    close $handle
    regsub -all -line {^\.option\s+seed=\S+\s*$} $text {} text
    set path [file join [dir] header_seedless.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set ::env(SIGNOFF_HEADER) $path
    return $path
}

# Kit cells for bench loads, in the form that ngspice runs: devices named N*, no W.
# Cells that the bench's netlist already holds are left out, since ngspice rejects a second definition.
proc ::bench::kit_cells {names} {
    variable kit_netlist
    if {$kit_netlist eq ""} {
        set path [file join [env_path PDK_ROOT] asap7 netlist asap7sc7p5t_28_R.sp]
        if {![file readable $path]} {
            error "kit netlist $path is missing"
        }
        set handle [open $path]
        set kit_netlist [read $handle]
        close $handle
    }
    set handle [open [env_path SIGNOFF_NETLIST]]
    set cells [read $handle]
    close $handle
    set text ""
    foreach name $names {
        if {[regexp -nocase -line "^\\.subckt\\s+$name\\s" $cells]} {
            continue
        }
        set wanted [list $name]
        foreach part [regexp -all -inline -line "^\\.subckt (PM_${name}%\\S+) " $kit_netlist] {
            if {[string match PM_* $part]} {
                lappend wanted $part
            }
        }
        foreach subckt $wanted {
            set start [string first "\n.subckt $subckt " $kit_netlist]
            if {$start < 0} {
                error "kit cell $subckt is not in the kit netlist"
            }
            set end [string first "\n.ends" $kit_netlist $start]
            set body [string range $kit_netlist [expr {$start + 1}] [expr {$end + 5}]]
            append text [convert_kit_body $body] "\n"
        }
    }
    return $text
}

proc ::bench::convert_kit_body {body} {
    set lines {}
    foreach line [split $body \n] {
        if {[regexp {^M(\S+)\s+(.*)$} $line -> name rest]} {
            regsub -all {\s+W=\S+} $rest {} rest
            regsub -all {\s+\$[XY]=\S+} $rest {} rest
            set line "NM$name $rest"
        } else {
            regsub -all {\s+\$[XY]=\S+} $line {} line
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# The deck NAME.sp in the run folder: the corner's header, the bench's cells and BODY
proc ::bench::write_deck {name body} {
    set deck [file join [dir] $name.sp]
    set handle [open $deck w]
    puts $handle "* $name at corner [corner]"
    puts $handle ".include \"[env_path SIGNOFF_HEADER]\""
    puts $handle ".include \"[env_path SIGNOFF_NETLIST]\""
    puts $handle $body
    puts $handle ".end"
    close $handle
    return $deck
}

# Write a deck with the corner's header and the bench's cells, run it, and return the log.
# Any ngspice error, abort or failed measure stops the bench with a message naming the log.
proc ::bench::run {name body {allowed_failures {}}} {
    set deck [write_deck $name $body]
    set log [file join [dir] $name.log]
    set status [catch {exec ngspice -b $deck >& $log} message]
    return [finish $name $status $message $allowed_failures]
}

# The log of run NAME, once ngspice has ended with STATUS and MESSAGE: checked, or an error
proc ::bench::finish {name status message allowed_failures} {
    set log [file join [dir] $name.log]
    set handle [open $log]
    set text [read $handle]
    close $handle
    check_log $name $text $log $allowed_failures
    if {$status != 0 && ![string match "*child process exited abnormally*" $message]} {
        error "$name: ngspice did not run: $message"
    }
    if {$status != 0} {
        error "$name: ngspice exited with an error; see $log"
    }
    return $text
}

# After run NAME stopped with MESSAGE at SETTING (its solver or step limit): its CPU seconds,
# with its log kept as NAME.failedN.log, where its log matches one of PATTERNS and another
# setting is left (LAST false); every other failure stops the bench
proc ::bench::retry_cost {name message setting last patterns} {
    variable failed
    set log [file join [dir] $name.log]
    set handle [open $log]
    set text [read $handle]
    close $handle
    set retried 0
    foreach pattern $patterns {
        if {[string match $pattern $text]} {
            set retried 1
        }
    }
    if {$last || !$retried} {
        error $message
    }
    if {![info exists failed($name)]} {
        set failed($name) 0
    }
    set kept [file join [dir] $name.failed[incr failed($name)].log]
    file rename -force $log $kept
    puts stderr "$name: stopped with $setting, run again with the next setting ($kept)"
    return [expr {[regexp {Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)} $text -> seconds] ? $seconds : 0.0}]
}

# Several runs at once, one ngspice process each, as RUNS {name body ...}; returns the logs by
# name. Each is checked as bench::run checks one, after all have ended.
proc ::bench::run_all {runs} {
    set folder [dir]
    set started {}
    foreach {name body} $runs {
        set deck [write_deck $name $body]
        # a write pipe, as its output goes to the log; closing it waits for the run
        lappend started $name [open |[list ngspice -b $deck >& [file join $folder $name.log]] w]
    }
    set statuses [dict create]
    set messages [dict create]
    foreach {name channel} $started {
        dict set statuses $name [catch {close $channel} message]
        dict set messages $name $message
    }
    set logs [dict create]
    foreach {name channel} $started {
        dict set logs $name [finish $name [dict get $statuses $name] [dict get $messages $name] {}]
    }
    return $logs
}

# Node voltages that 'print all > PATH' wrote after an operating point, without the models'
# internal nodes and branch currents, which take no nodeset
proc ::bench::op_values {path} {
    if {[catch {open $path} handle]} {
        error "no operating point was written to $path"
    }
    set values [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> node value] && ![string match *#* $node]
                && [string is double -strict $value]} {
            dict set values $node $value
        }
    }
    close $handle
    if {[dict size $values] == 0} {
        error "$path holds no node voltages"
    }
    return $values
}

# .nodeset lines for VALUES, leaving out the nodes that a voltage source of BODY drives
proc ::bench::nodesets {values body} {
    set driven {}
    foreach line [split $body \n] {
        if {[regexp -nocase {^v\S*\s+(\S+)\s+(\S+)\s} $line -> plus minus]} {
            lappend driven [string tolower $plus] [string tolower $minus]
        }
    }
    set entries {}
    dict for {node value} $values {
        if {[string tolower $node] ni $driven} {
            lappend entries "v($node)=$value"
        }
    }
    set lines {}
    for {set index 0} {$index < [llength $entries]} {incr index 8} {
        lappend lines "[expr {$index ? "+" : ".nodeset"}] [join [lrange $entries $index [expr {$index + 7}]]]"
    }
    return [join $lines \n]
}

# A run that the bench steers while it goes: ngspice reads commands from a pipe, after the
# deck NAME.sp (BODY without a control section) is loaded. Returns the session for
# bench::session_do and bench::session_end; everything ngspice prints goes to NAME.log.
proc ::bench::session {name body} {
    set deck [write_deck $name $body]
    set path [file join [dir] $name.log]
    set channel [open |[list ngspice -p 2>@1] r+]
    fconfigure $channel -buffering line
    set session [dict create name $name channel $channel path $path log [open $path w]]
    session_do $session [list "source $deck"]
    return $session
}

# Send COMMANDS to a session and wait until ngspice has carried them out; returns what it
# printed. An error or abort in that output ends the session and stops the bench.
proc ::bench::session_do {session commands} {
    variable session_marker
    set channel [dict get $session channel]
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $session_marker"
    flush $channel
    set text ""
    while {[gets $channel line] >= 0} {
        puts [dict get $session log] $line
        if {$line eq $session_marker} {
            flush [dict get $session log]
            if {[catch {check_log [dict get $session name] $text [dict get $session path] {} 0} message]} {
                # the cost so far goes to the log before the session ends
                catch {
                    puts $channel "rusage everything"
                    puts $channel quit
                    flush $channel
                    puts -nonewline [dict get $session log] [read $channel]
                }
                catch {close $channel}
                close [dict get $session log]
                error $message
            }
            return $text
        }
        append text $line \n
    }
    catch {close $channel} message
    close [dict get $session log]
    error "[dict get $session name]: ngspice ended in the middle of a command ($message); see [dict get $session path]"
}

# Quit the session and return its whole log, checked
proc ::bench::session_end {session} {
    set channel [dict get $session channel]
    puts $channel quit
    flush $channel
    set rest [read $channel]
    puts -nonewline [dict get $session log] $rest
    close [dict get $session log]
    if {[catch {close $channel} message]} {
        error "[dict get $session name]: ngspice exited with an error ($message); see [dict get $session path]"
    }
    set handle [open [dict get $session path]]
    set text [read $handle]
    close $handle
    check_log [dict get $session name] $text [dict get $session path] {} 0
    return $text
}

proc ::bench::check_log {name text log allowed_failures {ended 1}} {
    set patterns {
        {(?i)^\s*error\y}
        {(?i)fatal}
        {simulation\(s\) aborted}
        {Timestep too small}
        {no such command}
        {is not a valid .* line}
        {Undefined parameter}
        {Unable to open}
        {(?i)^\s*\S+\s*=\s*failed\s*$}
        {(?i)\.?meas\w*\s+\w+\s+\S+.*failed}
        {Too (few|many) parameters for subcircuit}
        {(?i)could not find a valid modelname}
        {(?i)unknown (model|subckt|subcircuit)}
    }
    foreach line [split $text \n] {
        if {[regexp {(?i)^\s*error:\s*measure\s+(\S+)} $line -> measure]
            || [regexp {(?i)^\s*\.?meas\w*\s+\w+\s+(\S+).*failed} $line -> measure]
            || [regexp {(?i)^\s*(\S+)\s*=\s*failed\s*$} $line -> measure]} {
            if {[lsearch -exact $allowed_failures [string tolower $measure]] >= 0} {
                continue
            }
        }
        foreach pattern $patterns {
            if {[regexp -- $pattern $line]} {
                error "$name: ngspice reported '[string trim $line]'; see $log"
            }
        }
    }
    if {$ended && ![regexp {(?m)^\s*(Note: )?Simulation executed} $text] && ![regexp {(?i)CPU time since last call} $text]} {
        error "$name: ngspice ran no analysis to its end; see $log"
    }
}

# Measured values printed by ngspice as 'name = number'
proc ::bench::values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(\s|$)} $line -> key value]} {
            dict set found [string tolower $key] $value
        }
    }
    return $found
}

proc ::bench::value {values key} {
    set key [string tolower $key]
    if {![dict exists $values $key]} {
        error "ngspice printed no value for $key"
    }
    return [dict get $values $key]
}
