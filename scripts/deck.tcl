# Running a bench deck through signoff's header and netlist

namespace eval deck {}

proc deck::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "deck: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# A project file with $ROOT replaced, placed in the run folder
proc deck::localize {root folder relative} {
    set source [file join $root $relative]
    if {![file readable $source]} {
        error "deck: no file $relative"
    }
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set target [file join $folder [file tail $relative]]
    set channel [open $target w]
    puts -nonewline $channel [string map [list {$ROOT} $root {${ROOT}} $root] $text]
    close $channel
    return $target
}

# Runs ngspice on the deck and returns its log and the CPU seconds that it took (user and
# system, from the shell's times); any error stops the bench
proc deck::simulate {folder deck} {
    set log [file rootname $deck].log
    set script {ngspice -b "$1" > "$2" 2>&1; status=$?; times; exit $status}
    if {[catch {exec bash -c $script cuari $deck $log} usage]} {
        error "deck: ngspice failed ($usage); see $log"
    }
    set times [regexp -all -inline {(\d+)m([0-9.]+)s} [lindex [split [string trim $usage] "\n"] end]]
    if {[llength $times] != 6} {
        error "deck: no CPU time in '$usage'"
    }
    set seconds [expr {[lindex $times 1] * 60 + [lindex $times 2] + [lindex $times 4] * 60 + [lindex $times 5]}]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{(?n)^\s*Error\M.*$} {(?n)^.*[Tt]imestep too small.*$} {(?n)^.*simulation\(s\) aborted.*$}} {
        if {[regexp $pattern $text line]} {
            error "deck: ngspice reported '[string trim $line]'; see $log"
        }
    }
    return [list $text $seconds]
}

# Value of a meas line in the log; a failed or absent measure stops the bench
proc deck::measure {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "deck: the measure $name gave no value"
    }
    return $value
}

# A plain bench deck made ready to run as a command bench: signoff's header and netlist
# follow the title line, the deck's own includes of listed cells are dropped, and the
# blocks above the cells (given as project files) are included from the run folder.
proc deck::prepare {root folder relative parents} {
    set source [file join $root $relative]
    if {![file readable $source]} {
        error "deck: no file $relative"
    }
    set channel [open $source r]
    set lines [split [read $channel] "\n"]
    close $channel
    set kept [list [lindex $lines 0] ".include \"[deck::environment SIGNOFF_HEADER]\"" \
        ".include \"[deck::environment SIGNOFF_NETLIST]\""]
    foreach parent $parents {
        lappend kept ".include \"[deck::localize $root $folder $parent]\""
    }
    foreach line [lrange $lines 1 end] {
        if {![regexp -nocase {^\s*\.include\s+"?\.\./spice/} $line]} {
            lappend kept $line
        }
    }
    set target [file join $folder [file tail $relative]]
    set channel [open $target w]
    puts $channel [join $kept "\n"]
    close $channel
    return $target
}
