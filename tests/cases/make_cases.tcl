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
# period before edge i - 1, as in the circuit. extra holds a delay error in LSB by code.
proc write_case {path sequence hold extra high note} {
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
    set previousEdge ""
    set applied $present
    foreach reference [lrange $references 1 end-2] {
        set code $applied
        set delay [expr {200e-12 + ($code % 128) * $lsb}]
        if {[dict exists $extra $code]} {
            set delay [expr {$delay + [dict get $extra $code] * $lsb}]
        }
        set rise [expr {$reference + $delay}]
        lappend outChanges [list $rise $vdd] [list [expr {$rise + $high}] 0.0]
        # next edge uses the code standing a quarter period before this one
        set applied $present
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

set folder [file dirname [info script]]
write_case [file join $folder whole_a.txt] {31 32 127 0} 4 {32 0.5 0 -0.3} 500e-12 \
    "DNL +0.5 at 31/32 and -0.3 at 127/0, worst +0.5; duty 50%"
write_case [file join $folder whole_b.txt] {31 32 127 0} 4 {32 0.3 0 -0.7} 350e-12 \
    "DNL +0.3 at 31/32 and -0.7 at 127/0, worst -0.7; duty 35%"
