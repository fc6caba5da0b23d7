# Waveforms written by ngspice's wrdata with wr_singlescale and wr_vecnames

namespace eval waveform {
    namespace export read column crossings sample
}

# Returns a dict of column name to list of values, with the time axis under "time".
# Any line that does not hold exactly one number a column is an error, so a cut or
# garbled file never yields a shorter waveform.
proc waveform::read {path} {
    if {![file readable $path]} {
        error "waveform: no file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "waveform: $path holds fewer than two samples"
    }
    set names [string tolower [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "waveform: $path does not start with a time column"
    }
    set width [llength $names]
    foreach name $names {
        set columns($name) {}
    }

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set previous -Inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "waveform: $path line $row has [llength $values] values, not $width"
        }
        foreach name $names value $values {
            if {![regexp $number $value]} {
                error "waveform: $path line $row has '$value' where a number belongs"
            }
            lappend columns($name) $value
        }
        set time [lindex $values 0]
        if {$time < $previous} {
            error "waveform: $path line $row goes back in time"
        }
        set previous $time
    }

    set result [dict create]
    foreach name $names {
        dict set result $name $columns($name)
    }
    return $result
}

proc waveform::column {wave name} {
    set name [string tolower $name]
    if {![dict exists $wave $name]} {
        error "waveform: no column $name (has [dict keys $wave])"
    }
    return [dict get $wave $name]
}

# Times at which values cross level, linearly interpolated. Edge is rise, fall or both.
# A sample exactly on the level counts once, on the side it leaves towards.
proc waveform::crossings {times values level {edge rise}} {
    if {$edge ni {rise fall both}} {
        error "waveform: edge must be rise, fall or both, not $edge"
    }
    if {[llength $times] != [llength $values]} {
        error "waveform: times and values differ in length"
    }
    set found {}
    set lastTime [lindex $times 0]
    set lastValue [lindex $values 0]
    set lastSide [expr {$lastValue >= $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set side [expr {$value >= $level}]
        if {$side != $lastSide} {
            set rising [expr {$side == 1}]
            if {$edge eq "both" || ($edge eq "rise" && $rising) || ($edge eq "fall" && !$rising)} {
                if {$value == $lastValue} {
                    lappend found $time
                } else {
                    lappend found [expr {$lastTime + ($level - $lastValue) * ($time - $lastTime) / ($value - $lastValue)}]
                }
            }
        }
        set lastTime $time
        set lastValue $value
        set lastSide $side
    }
    return $found
}

# Value at time t, linearly interpolated; t must lie inside the record.
proc waveform::sample {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "waveform: time $t lies outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}
