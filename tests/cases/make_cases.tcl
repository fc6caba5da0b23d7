# Writes the whole-circuit waveform cases with known answers: tclsh tests/cases/make_cases.tcl

set period 1e-9
set lsb [expr {$period / 128.0}]
set vdd 1.2
set edge 20e-12

# Piecewise-linear signal from a start level and a list of {time level} steps with linear edges
proc steps {start changes} {
    global edge
    set points [list [list 0.0 $start]]
    set level $start
    foreach change [lsort -real -index 0 $changes] {
        lassign $change time next
        lappend points [list [expr {$time - $edge / 2}] $level] [list [expr {$time + $edge / 2}] $next]
        set level $next
    }
    return $points
}

proc value_at {points t} {
    set previous [lindex $points 0]
    foreach point $points {
        if {[lindex $point 0] >= $t} {
            lassign $previous t0 v0
            lassign $point t1 v1
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set previous $point
    }
    return [lindex $points end 1]
}

# Codes held for hold edges each after done; edge i runs at the code that stood a quarter
# period before edge i - 2, as in the circuit. extra holds a delay error in LSB by code, and
# faults a delay error in LSB, or "lost", by edge count after done. Every other edge comes
# alternate seconds late, as from a second channel with a larger comparator offset.
proc write_case {path sequence hold extra high note {faults {}} {alternate 0.0}} {
    global period lsb vdd
    set references {}
    set cycles [expr {8 + [llength $sequence] * $hold + 3}]
    for {set n 0} {$n < $cycles} {incr n} {
        lappend references [expr {50e-12 + $n * $period}]
    }
    set done [expr {4.3 * $period}]

    set index 0
    set count 0
    set present [lindex $sequence 0]
    set codeChanges {}
    set outChanges {}
    set pipeline [list $present $present]
    set after 0
    set parity 0
    foreach reference [lrange $references 1 end-2] {
        set code [lindex $pipeline 0]
        set delay [expr {200e-12 + ($code % 128) * $lsb + $parity * $alternate}]
        set parity [expr {1 - $parity}]
        if {[dict exists $extra $code]} {
            set delay [expr {$delay + [dict get $extra $code] * $lsb}]
        }
        set rise [expr {$reference + $delay}]
        set fault ""
        if {$rise > $done} {
            incr after
            if {[dict exists $faults $after]} {
                set fault [dict get $faults $after]
            }
        }
        if {$fault ne "lost"} {
            if {$fault ne ""} {
                set rise [expr {$rise + $fault * $lsb}]
            }
            lappend outChanges [list $rise $vdd] [list [expr {$rise + $high}] 0.0]
        }
        # the edge after next uses the code standing a quarter period before this one
        set pipeline [list [lindex $pipeline 1] $present]
        if {$rise > $done} {
            incr count
            if {$count >= $hold && $index + 1 < [llength $sequence]} {
                incr index
                set count 0
                set present [lindex $sequence $index]
                lappend codeChanges [list [expr {$rise + 50e-12}] $present]
            }
        }
    }

    set signals {}
    set differential {}
    foreach reference $references {
        lappend differential [list $reference 0.3] [list [expr {$reference + $period / 2}] -0.3]
    }
    set ckp [steps -0.15 [lmap change $differential {list [lindex $change 0] [expr {[lindex $change 1] / 2}]}]]
    set ckn [steps 0.15 [lmap change $differential {list [lindex $change 0] [expr {-[lindex $change 1] / 2}]}]]
    dict set signals v(ckip) $ckp
    dict set signals v(ckin) $ckn
    dict set signals v(out) [steps 0.0 $outChanges]
    dict set signals v(done) [steps 0.0 [list [list $done $vdd]]]
    foreach bit {6 5 4 3 2 1 0} {
        set start [expr {(([lindex $sequence 0] >> $bit) & 1) * $vdd}]
        set changes [lmap change $codeChanges {list [lindex $change 0] [expr {(([lindex $change 1] >> $bit) & 1) * $vdd}]}]
        dict set signals v(code$bit) [steps $start $changes]
    }

    set times {}
    dict for {name points} $signals {
        foreach point $points {
            lappend times [lindex $point 0]
        }
    }
    lappend times [expr {$cycles * $period}]
    set times [lsort -real -unique $times]

    set channel [open $path w]
    puts $channel [join [concat time [dict keys $signals]] " "]
    foreach t $times {
        set row [list [format %.10e $t]]
        dict for {name points} $signals {
            lappend row [format %.10e [value_at $points $t]]
        }
        puts $channel [join $row " "]
    }
    close $channel
    puts "$path: $note"
}

# Comparator-input ramps, one a period from start. Each entry of slopes is one ramp's slope in
# V/s; a ramp falls from 1.0 V until it reaches bottom or ends 600 ps after its start, and is
# back at 1.0 V 150 ps later. A ramp of slope 0 never starts.
proc write_ramps {path slopes bottom note} {
    global period
    set points {{0.0 1.0}}
    set starts {}
    set k 0
    foreach slope $slopes {
        set start [expr {3e-9 + $k * $period}]
        lappend starts $start
        set begin [expr {$start + 50e-12}]
        set end [expr {$start + 600e-12}]
        lappend points [list $begin 1.0]
        if {$slope > 0} {
            set reach [expr {$begin + (1.0 - $bottom) / $slope}]
            if {$reach < $end} {
                lappend points [list $reach $bottom] [list $end $bottom]
            } else {
                lappend points [list $end [expr {1.0 - $slope * ($end - $begin)}]]
            }
        }
        lappend points [list [expr {$end + 150e-12}] 1.0]
        incr k
    }
    set startPoints {{0.0 0.0}}
    foreach start $starts {
        lappend startPoints [list [expr {$start - 10e-12}] 0.0] [list [expr {$start + 10e-12}] 1.2] \
            [list [expr {$start + 590e-12}] 1.2] [list [expr {$start + 610e-12}] 0.0]
    }
    set times [lsort -real -unique [concat [lmap p $points {lindex $p 0}] [lmap p $startPoints {lindex $p 0}]]]
    set channel [open $path w]
    puts $channel "time v(cin) v(start)"
    foreach t $times {
        puts $channel [format "%.10e %.10e %.10e" $t [value_at $points $t] [value_at $startPoints $t]]
    }
    close $channel
    puts "$path: $note"
}

# Ten ramps far off, one 1.5% slow, then 0.8 mV/ps with a +-0.4% ripple that averages out
# over every eight ramps
proc settling_slopes {count} {
    set nominal 0.8e9
    set slopes {}
    for {set k 0} {$k < 10} {incr k} {
        lappend slopes [expr {$nominal * (0.5 + 0.045 * $k)}]
    }
    lappend slopes [expr {$nominal * 0.985}]
    for {set k 11} {$k < $count} {incr k} {
        lappend slopes [expr {$nominal * (1.0 + ($k % 2 ? 0.004 : -0.004))}]
    }
    return $slopes
}

set folder [file dirname [info script]]
write_case [file join $folder whole_a.txt] {31 32 127 0} 4 {32 0.5 0 -0.3} 500e-12 \
    "DNL +0.5 at 31/32 and -0.3 at 127/0, worst +0.5; duty 50%"
write_case [file join $folder whole_b.txt] {31 32 127 0} 4 {32 0.3 0 -0.7} 350e-12 \
    "DNL +0.3 at 31/32 and -0.7 at 127/0, worst -0.7; duty 35%"
write_case [file join $folder whole_wrong_phase.txt] {31 32 127 0} 4 {} 500e-12 \
    "the first edge at code 32 comes from quadrant 0 (32 LSB early), the settled delays are right" {7 -32}
write_case [file join $folder whole_lost_edge.txt] {31 32 127 0} 4 {} 500e-12 \
    "the third edge after done is lost" {3 lost}
# Four picoseconds on every other edge make one-cycle intervals alternate by 8 ps, about one
# LSB, while every two-cycle interval stays exact.
write_case [file join $folder whole_alternating.txt] {31 32 127 0} 4 {} 500e-12 \
    "every other edge 4 ps late, settled delays exact" {} 4e-12
write_case [file join $folder whole_alternating_wrong_phase.txt] {31 32 127 0} 4 {} 500e-12 \
    "as whole_alternating, but the first edge at code 32 comes from quadrant 0 (32 LSB early)" {7 -32} 4e-12
write_case [file join $folder whole_alternating_lost_edge.txt] {31 32 127 0} 4 {} 500e-12 \
    "as whole_alternating, but the third edge after done is lost" {3 lost} 4e-12

set slopes [settling_slopes 40]
write_ramps [file join $folder ramp_settling.txt] $slopes 0.55 \
    "settles at the end of ramp 10 (start 13 ns), final slope 0.8 mV/ps"
lset slopes 36 [expr {0.8e9 * 0.98}]
write_ramps [file join $folder ramp_late.txt] $slopes 0.55 \
    "as ramp_settling, but ramp 36, inside the final eight, is 2% slow"
write_ramps [file join $folder ramp_short.txt] [settling_slopes 40] 0.80 \
    "as ramp_settling, but every ramp stops at 0.80 V, above the 0.765 V measuring level"
