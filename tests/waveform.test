# Waveform reading and crossings

source [file join [file dirname [info script]] .. scripts waveform.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

test waveform-read-columns {a generated case reads into named columns} -body {
    set wave [waveform::read [file join $cases whole_a.txt]]
    list [lrange [dict keys $wave] 0 3] [expr {[llength [waveform::column $wave v(out)]] == [llength [waveform::column $wave time]]}]
} -result {{time v(ckip) v(ckin) v(out)} 1}

test waveform-read-missing {a missing file fails} -body {
    waveform::read [file join $cases no_such_case.txt]
} -returnCodes error -match glob -result {waveform: no file *}

test waveform-read-garbled {a value that is no number fails} -body {
    waveform::read [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*'0.6x' where a number belongs}

test waveform-read-short-row {a row without every column fails} -body {
    waveform::read [file join $cases short_row.txt]
} -returnCodes error -match glob -result {*line 3 has 2 values, not 3}

test waveform-column-absent {asking for an absent column fails} -body {
    waveform::column [dict create time {0 1}] v(out)
} -returnCodes error -match glob -result {waveform: no column v(out)*}

test waveform-crossing-rise {a rising ramp crosses at the interpolated time} -body {
    waveform::crossings {0 1 2 3} {0 0 1.2 1.2} 0.3 rise
} -result 1.25

test waveform-crossing-fall-not-rise {a falling ramp gives no rising crossing and one falling} -body {
    list [waveform::crossings {0 1 2 3} {1.2 1.2 0 0} 0.3 rise] [waveform::crossings {0 1 2 3} {1.2 1.2 0 0} 0.3 fall]
} -result {{} 1.75}

test waveform-crossing-both {both edges in order} -body {
    waveform::crossings {0 1 2 3 4} {0 1 1 0 0} 0.5 both
} -result {0.5 2.5}

test waveform-crossing-bad-edge {an unknown edge name fails} -body {
    waveform::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*edge must be*}

test waveform-sample-inside {linear interpolation between samples} -body {
    waveform::sample {0 1 2} {0 1 3} 1.5
} -result 2.0

test waveform-sample-outside {a time outside the record fails} -body {
    waveform::sample {0 1 2} {0 1 3} 2.5
} -returnCodes error -match glob -result {*outside the record}
