# Ramp slope, swing and settling from a record of the comparator input

namespace eval ramp {}

proc ramp::require {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error "ramp: $message"
    }
}

# One entry a ramp start: {start slope}. The slope is taken between the first falling
# crossing of high after the start and the first falling crossing of low after that, both
# within one period of the start. A ramp that misses either crossing keeps an empty slope,
# so that no average can take it for a number.
proc ramp::slopes {times cin starts high low period} {
    ramp::require {$high > $low} "the upper level $high is not above the lower level $low"
    set highs [waveform::crossings $times $cin $high fall]
    set lows [waveform::crossings $times $cin $low fall]
    set result {}
    foreach start $starts {
        set end [expr {$start + $period}]
        set slope ""
        set top ""
        foreach t $highs {
            if {$t >= $start && $t < $end} {
                set top $t
                break
            }
        }
        if {$top ne ""} {
            foreach t $lows {
                if {$t > $top && $t < $end} {
                    set slope [expr {($high - $low) / ($t - $top)}]
                    break
                }
            }
        }
        lappend result [list $start $slope]
    }
    return $result
}

# Mean slope of the last count ramps, every one of which must be valid
proc ramp::mean_slope {cycles count} {
    ramp::require {[llength $cycles] >= $count} "only [llength $cycles] ramps, fewer than $count"
    set sum 0.0
    foreach cycle [lrange $cycles end-[expr {$count - 1}] end] {
        lassign $cycle start slope
        ramp::require {$slope ne ""} "the ramp starting at $start misses the measuring window"
        set sum [expr {$sum + $slope}]
    }
    return [expr {$sum / $count}]
}

# Mean slope of the last count ramps, which must also follow each other one spacing apart, so
# that a lost start gives no figure
proc ramp::final_slope {cycles count spacing} {
    set slope [ramp::mean_slope $cycles $count]
    set previous ""
    foreach cycle [lrange $cycles end-[expr {$count - 1}] end] {
        set start [lindex $cycle 0]
        if {$previous ne ""} {
            set gap [expr {$start - $previous}]
            ramp::require {abs($gap - $spacing) < 0.1 * $spacing} "ramps at $previous and $start are not one spacing ($spacing s) apart"
        }
        set previous $start
    }
    return $slope
}

# Ramp change over window seconds at the final slope
proc ramp::swing {cycles count period window} {
    return [expr {[ramp::final_slope $cycles $count $period] * $window}]
}

# Time from supplyTime until the slope stays within tolerance of its final value: the end of
# the last ramp that is off, or invalid. A ramp off inside the final window means the
# reference itself is still moving, so there is no figure.
proc ramp::settle {cycles count period tolerance supplyTime} {
    set final [ramp::final_slope $cycles $count $period]
    set firstFinal [expr {[llength $cycles] - $count}]
    set last -1
    set index 0
    foreach cycle $cycles {
        set slope [lindex $cycle 1]
        if {$slope eq "" || abs($slope / $final - 1.0) > $tolerance} {
            set last $index
        }
        incr index
    }
    ramp::require {$last < $firstFinal} "the slope is still off by more than [expr {$tolerance * 100}]% in the final $count ramps"
    if {$last < 0} {
        return [expr {[lindex $cycles 0 0] - $supplyTime}]
    }
    return [expr {[lindex $cycles $last 0] + $period - $supplyTime}]
}

# Relative difference between the mean slope of the count ramps that end by time at (each
# taken to last length seconds) and that of the last count ramps, for showing that a loop had
# settled before a given moment. The ramps need not be evenly spaced, since steps across a
# quadrant boundary move a start by a quarter period.
proc ramp::error_before {cycles count length at} {
    set before {}
    foreach cycle $cycles {
        if {[lindex $cycle 0] + $length <= $at} {
            lappend before $cycle
        }
    }
    set early [ramp::mean_slope $before $count]
    set final [ramp::mean_slope $cycles $count]
    return [expr {abs($early / $final - 1.0)}]
}

# Level of each capacitor against VREF at the moment its own start rises, as
# {time deviation}, for showing that its reset has finished
proc ramp::start_levels {times capA capB vref startsA startsB} {
    set result {}
    foreach start [lsort -real [concat $startsA $startsB]] {
        set cap [expr {$start in $startsA ? $capA : $capB}]
        lappend result [list $start [expr {[waveform::sample $times $cap $start] - [waveform::sample $times $vref $start]}]]
    }
    return $result
}

# Largest magnitude among the values, keeping its sign
proc ramp::worst {values} {
    ramp::require {[llength $values] > 0} "no values to take the worst of"
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Mean of the last count values; fewer values is an error
proc ramp::mean_of_last {values count} {
    ramp::require {[llength $values] >= $count} "[llength $values] values, fewer than $count"
    set sum 0.0
    foreach value [lrange $values end-[expr {$count - 1}] end] {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / $count}]
}
