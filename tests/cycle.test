# Cycle-timing figures

source [file join [file dirname [info script]] .. scripts cycle.tcl]

proc rounded {values} {
    lmap value $values {format %.1f [expr {$value * 1e12}]}
}

test cycle-leads-known {each event to the first later edge, in either order of the edges} -body {
    list [rounded [cycle::leads {100e-12 900e-12} {300e-12 1000e-12}]] \
         [rounded [cycle::leads {100e-12 900e-12} {1000e-12 300e-12}]] \
         [rounded [cycle::leads {1200e-12} {300e-12 1000e-12}]]
} -result {{200.0 100.0} {200.0 100.0} {}}

test cycle-from-origin {a select change is timed from the phase edge of the running start} -body {
    set phases {0 250e-12 500e-12 750e-12 1000e-12}
    set starts {136e-12 1136e-12}
    set timed [cycle::from_origin {400e-12 1500e-12 50e-12} $starts $phases]
    lmap entry $timed {format %.1f [expr {[lindex $entry 1] * 1e12}]}
} -result {400.0 500.0}

test cycle-range {smallest and largest, in either order} -body {
    list [rounded [cycle::range {3e-12 1e-12 2e-12}]] [rounded [cycle::range {1e-12 3e-12}]]
} -result {{1.0 3.0} {1.0 3.0}}

test cycle-range-empty {no values fails} -body {
    cycle::range {}
} -returnCodes error -result {cycle: no values}

test cycle-worst-deviation {the largest deviation keeps its sign, wherever it stands} -body {
    lmap value [list [cycle::worst_deviation {1.0 0.7 1.2} 1.0] [cycle::worst_deviation {0.7 1.2 1.0} 1.0]] {format %.1f $value}
} -result {-0.3 -0.3}

test cycle-mean-known {a step from 0 to 1 halfway has mean one half, and a part of it its own} -body {
    set times {0 1 1 2}
    set values {0 0 1 1}
    list [cycle::mean $times $values 0 2] [cycle::mean $times $values 1.5 2] [cycle::mean $times $values 0 0.5]
} -result {0.5 1.0 0.0}

test cycle-mean-outside {an interval outside the record fails} -body {
    cycle::mean {0 1} {0 1} 0.5 2
} -returnCodes error -match glob -result {*does not cover*}
