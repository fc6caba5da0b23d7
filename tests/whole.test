# Whole-circuit figures on waveforms with known answers

source [file join [file dirname [info script]] .. scripts whole_circuit.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set period 1e-9
set pairs {{31 32} {127 0}}

proc figures {name} {
    global cases period pairs
    set wave [waveform::read [file join $cases $name]]
    set edges [whole::edges $wave 1.2]
    set segments [whole::code_segments $wave $edges 1.2]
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

test whole-code-latency {each edge takes the code that stood before the previous edge} -body {
    set wave [waveform::read [file join $cases whole_a.txt]]
    set edges [whole::edges $wave 1.2]
    set rises [lrange [dict get $edges rises] 0 2]
    whole::edge_codes $wave $rises 0.6
} -result {{} 31 31}

test whole-no-done {a run in which done never rises fails} -body {
    set wave [waveform::read [file join $cases whole_a.txt]]
    dict set wave v(done) [lrepeat [llength [dict get $wave time]] 0.0]
    whole::edges $wave 1.2
} -returnCodes error -result {whole: calibration never raised done}

test whole-measure-failed {a failed meas stops the bench} -body {
    whole::measure "idd = failed\n" idd
} -returnCodes error -result {whole: the measure idd gave no value}

test whole-measure-value {a meas line is read} -body {
    whole::measure "idd                 =  -1.234000e-03 from=  1e-07 to=  2e-07\n" idd
} -result -1.234000e-03

test whole-environment {a bench run outside signoff fails} -body {
    unset -nocomplain ::env(SIGNOFF_NO_SUCH)
    whole::environment SIGNOFF_NO_SUCH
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
