# Output phase, linearity, duty and edge figures of the phase interpolator

namespace eval timing {}

proc timing::require {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error "timing: $message"
    }
}

# Difference folded into [-period/2, period/2)
proc timing::wrap {value period} {
    set folded [expr {fmod($value + $period / 2.0, $period)}]
    if {$folded < 0} {
        set folded [expr {$folded + $period}]
    }
    return [expr {$folded - $period / 2.0}]
}

# Code difference folded into [-64, 64), so that 127 to 0 is a step of +1
proc timing::code_step {from to} {
    return [expr {(($to - $from + 64) % 128 + 128) % 128 - 64}]
}

# Mean of phases that may straddle the period boundary, in [0, period)
proc timing::circular_mean {delays period} {
    timing::require {[llength $delays] > 0} "no delays to average"
    set first [lindex $delays 0]
    set sum 0.0
    foreach delay $delays {
        set sum [expr {$sum + [timing::wrap [expr {$delay - $first}] $period]}]
    }
    set mean [expr {$first + $sum / [llength $delays]}]
    return [expr {$mean - $period * floor($mean / $period)}]
}

# Delay of each output edge after the latest reference edge at or before it.
# Output edges before the first reference edge are left out.
proc timing::delays {outEdges refEdges} {
    timing::require {[llength $refEdges] > 0} "no reference edges"
    set result {}
    set index 0
    set count [llength $refEdges]
    foreach edge $outEdges {
        if {$edge < [lindex $refEdges 0]} {
            continue
        }
        while {$index + 1 < $count && [lindex $refEdges [expr {$index + 1}]] <= $edge} {
            incr index
        }
        lappend result [list $edge [expr {$edge - [lindex $refEdges $index]}]]
    }
    return $result
}

# Groups consecutive edges by the code in force at each, as a list of {code delays}.
# edgeDelays is the output of timing::delays and codes holds one code an edge.
proc timing::segments {edgeDelays codes} {
    timing::require {[llength $edgeDelays] == [llength $codes]} "one code is needed for every edge"
    set result {}
    set current ""
    set delays {}
    foreach pair $edgeDelays code $codes {
        timing::require {[string is integer -strict $code] && $code >= 0 && $code < 128} "code '$code' is not 0 to 127"
        if {$code ne $current} {
            if {$current ne ""} {
                lappend result [list $current $delays]
            }
            set current $code
            set delays {}
        }
        lappend delays [lindex $pair 1]
    }
    if {$current ne ""} {
        lappend result [list $current $delays]
    }
    return $result
}

# Settled delay of each segment: the circular mean of count edges after the first skip.
# A segment with too few edges is an error, since its figure would rest on a transient.
proc timing::settled {segments skip count period} {
    set result {}
    foreach segment $segments {
        lassign $segment code delays
        timing::require {[llength $delays] >= $skip + $count} "code $code holds [llength $delays] edges, fewer than [expr {$skip + $count}]"
        lappend result [list $code [timing::circular_mean [lrange $delays $skip [expr {$skip + $count - 1}]] $period]]
    }
    return $result
}

# Largest |DNL| over the given code pairs, with DNL = (t(second) - t(first)) / LSB - 1
proc timing::dnl {settled pairs period} {
    set lsb [expr {$period / 128.0}]
    foreach entry $settled {
        lassign $entry code delay
        set delayOf($code) $delay
    }
    set worst 0.0
    foreach pair $pairs {
        lassign $pair first second
        timing::require {[info exists delayOf($first)] && [info exists delayOf($second)]} "pair $first/$second was not measured"
        set value [expr {[timing::wrap [expr {$delayOf($second) - $delayOf($first)}] $period] / $lsb - 1.0}]
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Unit code steps between consecutive segments whose settled delay does not move by 0 to
# 2 LSB in the commanded direction. Larger jumps only place the sequence and are not judged.
proc timing::bad_steps {settled period} {
    set lsb [expr {$period / 128.0}]
    set bad 0
    set previous {}
    foreach entry $settled {
        if {[llength $previous]} {
            set commanded [timing::code_step [lindex $previous 0] [lindex $entry 0]]
            set moved [expr {[timing::wrap [expr {[lindex $entry 1] - [lindex $previous 1]}] $period] / $lsb}]
            if {abs($commanded) == 1 && ($moved * $commanded < 0.0 || $moved * $commanded > 2.0)} {
                incr bad
            }
        }
        set previous $entry
    }
    return $bad
}

# Largest distance in LSB between the first edge after a code step and that code's settled delay
proc timing::first_edge_error {segments settled period} {
    set lsb [expr {$period / 128.0}]
    set worst 0.0
    foreach segment [lrange $segments 1 end] entry [lrange $settled 1 end] {
        set error [expr {abs([timing::wrap [expr {[lindex $segment 1 0] - [lindex $entry 1]}] $period]) / $lsb}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Output intervals that end after time start, as a CDR clocked by OUT sees them. Each rising edge
# carries the code in force at it. The two channels take turns, so an interval of two cycles
# runs from one channel's edge to its own next edge and must be 2T plus its two commanded steps
# within tolerance LSB, while an interval of one cycle runs between the channels and must be T
# plus its step within tolerance plus half the alternation (odd less even, in seconds). A gap over
# 1.5 periods hides lost edges and one under half a period holds an extra edge; any other
# interval off by more than it may be, first edges after a step included, is wrong (an edge from
# the wrong phase, a late DAC). Returns a dict of missing, extra, wrong and the worst error of
# the judged intervals in LSB.
proc timing::interval_faults {rises codes start period tolerance {alternation 0.0}} {
    timing::require {[llength $rises] == [llength $codes]} "one code is needed for every edge"
    set lsb [expr {$period / 128.0}]
    set oneCycleTolerance [expr {$tolerance + abs($alternation) / 2.0 / $lsb}]
    set missing 0
    set extra 0
    set wrong 0
    set worst 0.0
    set judged 0
    set previous ""
    set previousCode ""
    set earlier ""
    set earlierCode ""
    foreach rise $rises code $codes {
        set regular 0
        if {$rise >= $start && $previous ne ""} {
            foreach value [list $previousCode $code] at [list $previous $rise] {
                timing::require {[string is integer -strict $value] && $value >= 0 && $value < 128} "edge at $at has code '$value'"
            }
            set gap [expr {$rise - $previous}]
            if {$gap < 0.5 * $period} {
                # an extra edge is no reference for the next interval
                incr extra
                continue
            } elseif {$gap > 1.5 * $period} {
                incr missing [expr {int(round($gap / $period)) - 1}]
            } else {
                set regular 1
                set step [timing::code_step $previousCode $code]
                set errors [list [expr {($gap - $period - $step * $lsb) / $lsb}]]
                set limits [list $oneCycleTolerance]
                if {$earlier ne ""} {
                    set steps [expr {[timing::code_step $earlierCode $previousCode] + $step}]
                    lappend errors [expr {($rise - $earlier - 2.0 * $period - $steps * $lsb) / $lsb}]
                    lappend limits $tolerance
                }
                # an error exactly at its limit passes, whatever the rounding of the edge times
                foreach error $errors limit $limits {
                    if {abs($error) > $limit + 1e-6} {
                        incr wrong
                    }
                    if {abs($error) > abs($worst)} {
                        set worst $error
                    }
                    incr judged
                }
            }
        }
        # a two-cycle interval is judged only when both of its one-cycle parts are
        if {$regular} {
            set earlier $previous
            set earlierCode $previousCode
        } else {
            set earlier ""
            set earlierCode ""
        }
        set previous $rise
        set previousCode $code
    }
    timing::require {$judged > 0} "no output interval after $start to judge"
    return [dict create missing $missing extra $extra wrong $wrong worst $worst]
}

# Mean of the odd output intervals less the mean of the even ones, over intervals after time
# start whose two edges run at one code. The two channels take turns, so this is twice the
# difference between their delays.
proc timing::alternation {rises codes start} {
    timing::require {[llength $rises] == [llength $codes]} "one code is needed for every edge"
    set sum(0) 0.0
    set sum(1) 0.0
    set count(0) 0
    set count(1) 0
    set index 0
    set previous ""
    set previousCode ""
    foreach rise $rises code $codes {
        if {$rise < $start} {
            continue
        }
        if {$previous ne "" && $code eq $previousCode} {
            set parity [expr {$index % 2}]
            set sum($parity) [expr {$sum($parity) + $rise - $previous}]
            incr count($parity)
        }
        set previous $rise
        set previousCode $code
        incr index
    }
    timing::require {$count(0) > 0 && $count(1) > 0} "too few intervals at one code to compare odd and even"
    return [expr {$sum(1) / $count(1) - $sum(0) / $count(0)}]
}

# Duty cycle in percent over the whole cycles that start at rising edges inside [from, to)
proc timing::duty {rises falls from to} {
    set high 0.0
    set total 0.0
    set cycles 0
    set count [llength $rises]
    for {set i 0} {$i + 1 < $count} {incr i} {
        set rise [lindex $rises $i]
        if {$rise < $from || $rise >= $to} {
            continue
        }
        set next [lindex $rises [expr {$i + 1}]]
        set fall ""
        foreach candidate $falls {
            if {$candidate > $rise} {
                set fall $candidate
                break
            }
        }
        timing::require {$fall ne "" && $fall < $next} "the output does not fall between rising edges at $rise and $next"
        set high [expr {$high + $fall - $rise}]
        set total [expr {$total + $next - $rise}]
        incr cycles
    }
    timing::require {$cycles > 0} "no whole output cycle between $from and $to"
    return [expr {100.0 * $high / $total}]
}
