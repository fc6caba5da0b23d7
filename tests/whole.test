# Whole-circuit figures on waveforms with known answers

source [file join [file dirname [info script]] .. scripts whole_circuit.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set period 1e-9
set pairs {{31 32} {127 0}}

proc coded {name} {
    global cases
    set wave [waveform::read [file join $cases $name]]
    set edges [whole::edges $wave 1.2]
    return [list $edges {*}[whole::coded_rises $wave $edges 1.2]]
}

proc figures {name} {
    global period pairs
    lassign [coded $name] edges rises codes
    set segments [whole::code_segments $rises $codes [dict get $edges references]]
    set settled [timing::settled $segments 1 2 $period]
    set codes [lmap entry $settled {lindex $entry 0}]
    set dnl [timing::dnl $settled $pairs $period]
    set duty [timing::duty [dict get $edges rises] [dict get $edges falls] 4.4e-9 8e-9]
    return [list $codes [format %.3f $dnl] [format %.2f $duty] [timing::bad_steps $settled $period]]
}

test whole-case-a {codes in order, DNL +0.5 at 31/32, duty 50%} -body {
    figures whole_a.txt
} -result {{31 32 127 0} 0.500 50.00 0}

test whole-case-b {the worst is -0.7 at the wrap, and duty 35% not 65%} -body {
    figures whole_b.txt
} -result {{31 32 127 0} -0.700 35.00 0}

test whole-code-latency {each edge takes the code that stood before the edge two earlier} -body {
    set wave [waveform::read [file join $cases whole_a.txt]]
    set edges [whole::edges $wave 1.2]
    set rises [lrange [dict get $edges rises] 0 3]
    whole::edge_codes $wave $rises 0.6
} -result {{} {} 31 31}

test whole-first-32 {the first edge at code 32 is the ninth after done, two after the change} -body {
    lassign [coded whole_a.txt] edges rises codes
    list [lsearch $codes 32] [format %.3f [expr {[lindex $rises [lsearch $codes 32]] * 1e9}]]
} -result {6 10.504}

# The old count took intervals outside 0.5 to 1.5 periods only, so a whole edge from the
# wrong quadrant (250 ps early) passed, and the settled delays skip the first edges.
# The cases jump from 32 to 127 after the 31/32 pair, which is no CDR step, so only the edges
# up to code 32 are judged here.
proc up_to_32 {name} {
    lassign [coded $name] edges rises codes
    set last [lindex [lsearch -all $codes 32] end]
    list $edges [lrange $rises 0 $last] [lrange $codes 0 $last]
}

test whole-wrong-phase {an edge from the wrong quadrant is two wrong one-cycle and two wrong two-cycle intervals} -body {
    lassign [up_to_32 whole_wrong_phase.txt] edges rises codes
    set faults [timing::interval_faults $rises $codes [expr {[dict get $edges done] + 2e-9}] $period 0.5]
    list [dict get $faults missing] [dict get $faults extra] [dict get $faults wrong] [format %.1f [dict get $faults worst]]
} -result {0 0 4 32.0}

test whole-right-phase {the same sequence with every edge in place has no fault} -body {
    lassign [up_to_32 whole_a.txt] edges rises codes
    set faults [timing::interval_faults $rises $codes [expr {[dict get $edges done] + 2e-9}] $period 0.5]
    list [dict get $faults missing] [dict get $faults extra] [dict get $faults wrong] [format %.2f [dict get $faults worst]]
} -result {0 0 0 0.50}

# The old count started at cycle 64 after release, after the 31/32 step of pi.
test whole-lost-edge {a lost edge two cycles after done is counted} -body {
    lassign [up_to_32 whole_lost_edge.txt] edges rises codes
    set faults [timing::interval_faults $rises $codes [expr {[dict get $edges done] + 1e-9}] $period 0.5]
    list [dict get $faults missing] [dict get $faults extra] [dict get $faults wrong]
} -result {1 0 0}

# Judged on its own alternation, since intervals of one cycle differ by about one LSB
proc alternating_faults {name} {
    global period
    lassign [up_to_32 $name] edges rises codes
    set start [expr {[dict get $edges done] + 2e-9}]
    set alternation [timing::alternation $rises $codes $start]
    set faults [timing::interval_faults $rises $codes $start $period 0.5 $alternation]
    list [format %.3f [expr {abs($alternation) * 1e12}]] [dict get $faults missing] [dict get $faults extra] [dict get $faults wrong]
}

test whole-alternating {one channel 4 ps late alternates by 8 ps and passes} -body {
    alternating_faults whole_alternating.txt
} -result {8.000 0 0 0}

test whole-alternating-needs-allowance {without the alternation every one-cycle interval is wrong} -body {
    lassign [up_to_32 whole_alternating.txt] edges rises codes
    set faults [timing::interval_faults $rises $codes [expr {[dict get $edges done] + 2e-9}] $period 0.5]
    expr {[dict get $faults wrong] > 4}
} -result 1

test whole-alternating-wrong-phase {an edge from the wrong quadrant still fails on an alternating record} -body {
    lindex [alternating_faults whole_alternating_wrong_phase.txt] 3
} -result 4

test whole-alternating-lost-edge {a lost edge still fails on an alternating record} -body {
    lrange [alternating_faults whole_alternating_lost_edge.txt] 1 3
} -result {1 0 0}

test whole-no-done {a run in which done never rises fails} -body {
    set wave [waveform::read [file join $cases whole_a.txt]]
    dict set wave v(done) [lrepeat [llength [dict get $wave time]] 0.0]
    whole::edges $wave 1.2
} -returnCodes error -result {whole: calibration never raised done}

test whole-measure-failed {a failed meas stops the bench} -body {
    deck::measure "idd = failed\n" idd
} -returnCodes error -result {deck: the measure idd gave no value}

test whole-measure-value {a meas line is read} -body {
    deck::measure "idd                 =  -1.234000e-03 from=  1e-07 to=  2e-07\n" idd
} -result -1.234000e-03

test whole-environment {a bench run outside signoff fails} -body {
    unset -nocomplain ::env(SIGNOFF_NO_SUCH)
    deck::environment SIGNOFF_NO_SUCH
} -returnCodes error -match glob -result {*SIGNOFF_NO_SUCH is not set*}

test whole-states {each code is held for hold states, and the last state stays} -body {
    set path [file join [tcltest::temporaryDirectory] states.txt]
    whole::write_states $path 2 {31 32}
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    list [llength $lines] [lindex $lines 1] [lindex $lines 5] [string trim [lindex $lines 8]]
} -result {9 {0 0s 0s 1s 1s 1s 1s 1s 0 -> 0} {2 0s 1s 0s 0s 0s 0s 0s 0 -> 2} {1 -> 3}}

test whole-states-bad-code {a code outside 0 to 127 fails} -body {
    whole::write_states [file join [tcltest::temporaryDirectory] bad.txt] 2 {31 128}
} -returnCodes error -result {whole: '128' is not a code from 0 to 127}
