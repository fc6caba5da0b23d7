# Ramp slope, swing and settling

source [file join [file dirname [info script]] .. scripts waveform.tcl]
source [file join [file dirname [info script]] .. scripts ramp.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set period 1e-9

proc ramp_cycles {name} {
    global cases period
    set wave [waveform::read [file join $cases $name]]
    set times [waveform::column $wave time]
    set starts [waveform::crossings $times [waveform::column $wave v(start)] 0.6 rise]
    ramp::slopes $times [waveform::column $wave v(cin)] $starts 0.945 0.765 $period
}

test ramp-swing-known {0.8 mV/ps over 250 ps is 200 mV, not 100 or 400} -body {
    format %.2f [expr {[ramp::swing [ramp_cycles ramp_settling.txt] 8 $period 250e-12] * 1e3}]
} -result 200.00

test ramp-settle-known {the slope stays within 1% from the end of ramp 10} -body {
    format %.3f [expr {[ramp::settle [ramp_cycles ramp_settling.txt] 8 $period 0.01 1e-9] * 1e9}]
} -result 13.000

test ramp-settle-late {a ramp off by 2% inside the final window gives no figure} -body {
    ramp::settle [ramp_cycles ramp_late.txt] 8 $period 0.01 1e-9
} -returnCodes error -match glob -result {*still off by more than 1.0%*}

# The old control code kept a slope of 0 for such a ramp and averaged it in.
test ramp-swing-short {ramps that stop above the lower level give no swing} -body {
    ramp::swing [ramp_cycles ramp_short.txt] 8 $period 250e-12
} -returnCodes error -match glob -result {*misses the measuring window}

test ramp-settle-short {nor a settling time} -body {
    ramp::settle [ramp_cycles ramp_short.txt] 8 $period 0.01 1e-9
} -returnCodes error -match glob -result {*misses the measuring window}

test ramp-slope-sign {a slower ramp has a smaller slope, and ramps that miss a level stay empty} -body {
    set cycles [ramp_cycles ramp_settling.txt]
    list [expr {[lindex $cycles 2 1] < [lindex $cycles 9 1]}] [format %.4f [expr {[lindex $cycles 2 1] / 0.8e9}]] \
        [lindex $cycles 0 1] [lindex [ramp_cycles ramp_short.txt] 20 1]
} -result {1 0.5900 {} {}}

test ramp-too-few {fewer ramps than the final window fails} -body {
    ramp::swing [lrange [ramp_cycles ramp_settling.txt] 0 5] 8 $period 250e-12
} -returnCodes error -match glob -result {*fewer than 8}

test ramp-missing-start {a lost start inside the final window fails} -body {
    set cycles [ramp_cycles ramp_settling.txt]
    ramp::swing [lreplace $cycles end-3 end-3] 8 $period 250e-12
} -returnCodes error -match glob -result {*not one spacing*}

test ramp-error-before {the slope before a time against the final slope} -body {
    set cycles [ramp_cycles ramp_settling.txt]
    list [format %.3f [ramp::error_before $cycles 8 $period 20e-9]] [format %.3f [ramp::error_before $cycles 8 $period 30e-9]]
} -result {0.014 0.000}

test ramp-levels-swapped {swapped levels fail} -body {
    ramp::slopes {0 1} {1 0} {0} 0.765 0.945 $period
} -returnCodes error -match glob -result {*not above*}

test ramp-start-levels {each start reads its own capacitor against VREF} -body {
    set times {0 1e-9 2e-9 3e-9}
    set capA {1.0 0.999 0.5 1.0}
    set capB {0.6 1.0 1.002 1.0}
    set vref {1.0 1.0 1.0 1.0}
    lmap entry [ramp::start_levels $times $capA $capB $vref {1e-9} {2e-9}] {format %.4f [lindex $entry 1]}
} -result {-0.0010 0.0020}

test ramp-worst-either-order {the largest magnitude wins with its sign, in either order} -body {
    list [ramp::worst {0.1 -0.3 0.2}] [ramp::worst {-0.3 0.2 0.1}] [ramp::worst {0.2 0.1 -0.3}]
} -result {-0.3 -0.3 -0.3}

test ramp-worst-empty {no values fails} -body {
    ramp::worst {}
} -returnCodes error -match glob -result {*no values*}

test ramp-error-before-uneven {a loop check takes ramps a quarter period early or late as they come} -body {
    set cycles [ramp_cycles ramp_settling.txt]
    set moved [lreplace $cycles end-2 end-2 [list [expr {[lindex $cycles end-2 0] + 250e-12}] [lindex $cycles end-2 1]]]
    format %.3f [ramp::error_before $moved 8 $period 30e-9]
} -result 0.000

test ramp-mean-invalid {a ramp that misses the window gives no mean} -body {
    ramp::mean_slope [ramp_cycles ramp_short.txt] 8
} -returnCodes error -match glob -result {*misses the measuring window}

test ramp-mean-of-last {the mean of the last values only, not of all or of the first} -body {
    list [ramp::mean_of_last {100 1 3} 2] [ramp::mean_of_last {1 3 100} 2]
} -result {2.0 51.5}

test ramp-mean-of-last-too-few {fewer values than asked for fails} -body {
    ramp::mean_of_last {1 2 3} 4
} -returnCodes error -match glob -result {*fewer than 4}
