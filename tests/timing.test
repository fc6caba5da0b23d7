# Phase, linearity, duty and edge figures

source [file join [file dirname [info script]] .. scripts timing.tcl]

set period 1e-9
set lsb [expr {$period / 128.0}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test timing-wrap-both-signs {folding keeps the sign of the short way round} -body {
    list [near [timing::wrap 0.6e-9 $period] -0.4e-9 1e-18] [near [timing::wrap -0.6e-9 $period] 0.4e-9 1e-18] \
        [near [timing::wrap 0.2e-9 $period] 0.2e-9 1e-18]
} -result {1 1 1}

test timing-code-step {the wrap is one code up, and back one code down} -body {
    list [timing::code_step 127 0] [timing::code_step 0 127] [timing::code_step 31 32] [timing::code_step 32 31] [timing::code_step 16 31]
} -result {1 -1 1 -1 15}

test timing-circular-mean {a mean across the period boundary stays at the boundary} -body {
    set mean [timing::circular_mean [list 0.999e-9 0.001e-9] $period]
    near [timing::wrap $mean $period] 0.0 1e-18
} -result 1

test timing-circular-mean-plain {a mean away from the boundary is the plain mean} -body {
    near [timing::circular_mean {0.2e-9 0.3e-9} $period] 0.25e-9 1e-18
} -result 1

test timing-delays-latest-reference {each edge is timed from the latest reference before it} -body {
    set pairs [timing::delays {0.5e-9 1.25e-9 2.9e-9} {0.0 1e-9 2e-9}]
    lmap pair $pairs {near [lindex $pair 1] [expr {[lindex $pair 0] - floor([lindex $pair 0] / 1e-9) * 1e-9}] 1e-18}
} -result {1 1 1}

test timing-delays-before-first-reference {edges before the first reference are left out} -body {
    llength [timing::delays {0.5e-9 1.5e-9} {1e-9 2e-9}]
} -result 1

test timing-segments-bad-code {a code outside 0 to 127 fails} -body {
    timing::segments {{1e-9 0.2e-9}} {128}
} -returnCodes error -match glob -result {*not 0 to 127}

test timing-settled-too-few {a code with too few edges fails} -body {
    timing::settled {{5 {1e-10 1e-10}}} 2 8 $period
} -returnCodes error -match glob -result {*fewer than 10}

# DNL of a pair is (t(second) - t(first)) / LSB - 1
proc settled_with {first second} {
    list [list 31 100e-12] [list 32 [expr {100e-12 + $first * $::lsb}]] \
         [list 127 900e-12] [list 0 [expr {900e-12 + $second * $::lsb - 1e-9}]]
}

test timing-dnl-factor {a step of two LSB is DNL +1, not +0.5 or 0} -body {
    near [timing::dnl [settled_with 2.0 1.0] {{31 32} {127 0}} $period] 1.0 1e-9
} -result 1

test timing-dnl-worst-either-order {the largest magnitude wins, wherever it stands} -body {
    list [near [timing::dnl [settled_with 1.3 0.8] {{31 32} {127 0}} $period] 0.3 1e-9] \
         [near [timing::dnl [settled_with 1.3 0.8] {{127 0} {31 32}} $period] 0.3 1e-9] \
         [near [timing::dnl [settled_with 0.4 1.3] {{31 32} {127 0}} $period] -0.6 1e-9] \
         [near [timing::dnl [settled_with 0.4 1.3] {{127 0} {31 32}} $period] -0.6 1e-9]
} -result {1 1 1 1}

test timing-dnl-sign {a step that goes backwards is a negative DNL} -body {
    near [timing::dnl [settled_with -1.0 1.0] {{31 32} {127 0}} $period] -2.0 1e-9
} -result 1

test timing-dnl-missing-pair {a pair that was not measured fails} -body {
    timing::dnl [settled_with 1.0 1.0] {{63 64}} $period
} -returnCodes error -match glob -result {*63/64 was not measured}

test timing-bad-steps {unit steps must move 0 to 2 LSB in the commanded direction} -body {
    set up [list {10 100e-12} [list 11 [expr {100e-12 + 1.0 * $lsb}]]]
    set backwards [list {10 100e-12} [list 11 [expr {100e-12 - 0.5 * $lsb}]]]
    set far [list {10 100e-12} [list 11 [expr {100e-12 + 2.5 * $lsb}]]]
    set down [list {11 100e-12} [list 10 [expr {100e-12 - 1.0 * $lsb}]]]
    set downWrong [list {11 100e-12} [list 10 [expr {100e-12 + 1.0 * $lsb}]]]
    set jump [list {16 100e-12} [list 31 [expr {100e-12 + 40 * $lsb}]]]
    lmap case [list $up $backwards $far $down $downWrong $jump] {timing::bad_steps $case $period}
} -result {0 1 1 0 1 0}

test timing-first-edge {the first edge is compared with its code's settled delay} -body {
    set segments [list {10 {1e-10 1e-10}} [list 11 [list [expr {1e-10 + 3 * $lsb}] [expr {1e-10 + $lsb}] [expr {1e-10 + $lsb}]]]]
    set settled [list {10 1e-10} [list 11 [expr {1e-10 + $lsb}]]]
    near [timing::first_edge_error $segments $settled $period] 2.0 1e-9
} -result 1

# Edges one period apart at code 10, with the codes in force at each
proc intervals {rises codes {start 0}} {
    set faults [timing::interval_faults $rises $codes $start $::period 0.5]
    list [dict get $faults missing] [dict get $faults extra] [dict get $faults wrong] \
        [format %.2f [expr {round([dict get $faults worst] * 100) / 100.0}]]
}

test timing-intervals-lost-extra {a lost edge and an extra edge are both counted} -body {
    list [intervals {1e-9 2e-9 3e-9 4e-9} {10 10 10 10}] \
         [intervals {1e-9 2e-9 4e-9 5e-9} {10 10 10 10}] \
         [intervals {1e-9 2e-9 2.2e-9 3e-9} {10 10 10 10}] \
         [intervals {1e-9 2e-9 4e-9 5e-9} {10 10 10 10} 3e-9] \
         [intervals {1e-9 2e-9 4e-9 5e-9} {10 10 10 10} 4.5e-9]
} -result {{0 0 0 0.00} {1 0 0 0.00} {0 1 0 0.00} {1 0 0 0.00} {0 0 0 0.00}}

test timing-intervals-step {an interval is one period plus the commanded step} -body {
    set up [expr {2e-9 + $lsb}]
    set down [expr {2e-9 - $lsb}]
    list [intervals [list 1e-9 $up [expr {$up + 1e-9}]] {31 32 32}] \
         [intervals [list 1e-9 $down [expr {$down + 1e-9}]] {32 31 31}] \
         [intervals [list 1e-9 $up] {32 31}] \
         [intervals [list 1e-9 [expr {2e-9 + 2 * $lsb}]] {31 32}] \
         [intervals [list 1e-9 [expr {2e-9 + $lsb}]] {127 0}] \
         [intervals [list 1e-9 [expr {2e-9 + 32 * $lsb}]] {96 0}]
} -result {{0 0 0 0.00} {0 0 0 0.00} {0 0 1 2.00} {0 0 1 1.00} {0 0 0 0.00} {0 0 0 0.00}}

test timing-intervals-worst-either-order {the largest error wins, wherever it stands} -body {
    set small [expr {1e-9 + 0.3 * $lsb}]
    set large [expr {1e-9 - 0.6 * $lsb}]
    list [intervals [list 0 $small [expr {$small + $large}]] {5 5 5}] \
         [intervals [list 0 $large [expr {$large + $small}]] {5 5 5}]
} -result {{0 0 1 -0.60} {0 0 1 -0.60}}

# One channel 5 ps late: one-cycle intervals alternate by 10 ps, two-cycle intervals are exact
test timing-intervals-two-cycle {a two-cycle interval is 2T plus both steps, within the tolerance alone} -body {
    set late 5e-12
    set good [list 0 [expr {1e-9 + $late}] 2e-9 [expr {3e-9 + $late}] 4e-9]
    set slow [list 0 [expr {1e-9 + $late}] 2e-9 [expr {3e-9 + $late}] [expr {4e-9 + 0.6 * $lsb}]]
    set stepped [list 0 [expr {1e-9 + $late + $lsb}] [expr {2e-9 + 2 * $lsb}] [expr {3e-9 + $late + 2 * $lsb}]]
    list [dict get [timing::interval_faults $good {5 5 5 5 5} 0 $period 0.5 10e-12] wrong] \
         [dict get [timing::interval_faults $good {5 5 5 5 5} 0 $period 0.5 0.0] wrong] \
         [dict get [timing::interval_faults $slow {5 5 5 5 5} 0 $period 0.5 10e-12] wrong] \
         [dict get [timing::interval_faults $stepped {5 6 7 7} 0 $period 0.5 -10e-12] wrong] \
         [dict get [timing::interval_faults $stepped {5 7 8 8} 0 $period 0.5 -10e-12] wrong]
} -result {0 4 1 0 1}

test timing-intervals-missing-code {an edge without a code fails} -body {
    timing::interval_faults {1e-9 2e-9} {10 {}} 0 $period 0.5
} -returnCodes error -match glob -result {*has code ''}

test timing-intervals-none {a record with nothing to judge fails} -body {
    timing::interval_faults {1e-9 2e-9} {10 10} 3e-9 $period 0.5
} -returnCodes error -match glob -result {*no output interval*}

test timing-alternation {odd intervals less even ones, at one code only} -body {
    set rises {0 1.002e-9 2e-9 3.002e-9 4e-9 5.502e-9 6.5e-9 7.502e-9}
    set codes {3 3 3 3 3 9 9 9}
    list [format %.3f [expr {[timing::alternation $rises $codes 0] * 1e12}]] \
         [format %.3f [expr {[timing::alternation $rises $codes 1e-9] * 1e12}]]
} -result {4.000 -4.000}

test timing-alternation-too-few {fewer than one interval of each parity fails} -body {
    timing::alternation {0 1e-9} {3 3} 0
} -returnCodes error -match glob -result {*too few intervals*}

test timing-duty-known {a 30% pulse is 30%, not 70%} -body {
    set rises {0 1e-9 2e-9 3e-9}
    set falls {0.3e-9 1.3e-9 2.3e-9 3.3e-9}
    near [timing::duty $rises $falls 0 2.5e-9] 30.0 1e-9
} -result 1

test timing-duty-empty {no whole cycle in the window fails} -body {
    timing::duty {0 1e-9} {0.5e-9 1.5e-9} 2e-9 3e-9
} -returnCodes error -match glob -result {*no whole output cycle*}
