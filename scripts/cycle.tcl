# Cycle-timing figures: times between events and reference edges

namespace eval cycle {}

proc cycle::require {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error "cycle: $message"
    }
}

# Time from each event to the first reference edge after it. Events with no later reference
# are left out.
proc cycle::leads {events references} {
    set references [lsort -real $references]
    set result {}
    foreach event $events {
        foreach reference $references {
            if {$reference > $event} {
                lappend result [expr {$reference - $event}]
                break
            }
        }
    }
    return $result
}

# Latest of the sorted times at or before time t, or an empty string
proc cycle::latest {sorted t} {
    set found ""
    foreach candidate $sorted {
        if {$candidate > $t} {
            break
        }
        set found $candidate
    }
    return $found
}

# Each event's reference: the latest edge of the second list at or before the latest edge of
# the first list at or before the event. Used to time a select change from the phase edge that
# started the running ramp. Returns one {event delay} a timed event.
proc cycle::from_origin {events starts phases} {
    set starts [lsort -real $starts]
    set phases [lsort -real $phases]
    set result {}
    foreach event $events {
        set start [cycle::latest $starts $event]
        if {$start eq ""} {
            continue
        }
        set phase [cycle::latest $phases $start]
        if {$phase ne ""} {
            lappend result [list $event [expr {$event - $phase}]]
        }
    }
    return $result
}

# Smallest and largest value
proc cycle::range {values} {
    cycle::require {[llength $values] > 0} "no values"
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# Largest deviation of values from their mean, keeping its sign
proc cycle::worst_deviation {values mean} {
    cycle::require {[llength $values] > 0} "no values"
    set worst 0.0
    foreach value $values {
        set deviation [expr {$value - $mean}]
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
        }
    }
    return $worst
}

# Time-weighted mean of a sampled signal between from and to
proc cycle::mean {times values from to} {
    cycle::require {$to > $from} "an empty interval"
    set sum 0.0
    set lastTime ""
    set lastValue ""
    foreach t $times v $values {
        if {$lastTime ne "" && $t > $lastTime && $t > $from && $lastTime < $to} {
            set t0 [expr {max($lastTime, $from)}]
            set t1 [expr {min($t, $to)}]
            set v0 [expr {$lastValue + ($v - $lastValue) * ($t0 - $lastTime) / ($t - $lastTime)}]
            set v1 [expr {$lastValue + ($v - $lastValue) * ($t1 - $lastTime) / ($t - $lastTime)}]
            set sum [expr {$sum + ($v0 + $v1) / 2.0 * ($t1 - $t0)}]
        }
        set lastTime $t
        set lastValue $v
    }
    cycle::require {$lastTime ne "" && [lindex $times 0] <= $from && $lastTime >= $to} "the record does not cover $from to $to"
    return [expr {$sum / ($to - $from)}]
}
