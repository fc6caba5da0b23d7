# Core from power-up: ramp swing, settling, start delay and comparator delay of both channels

source [file join [file dirname [info script]] .. scripts deck.tcl]
source [file join [file dirname [info script]] .. scripts waveform.tcl]
source [file join [file dirname [info script]] .. scripts timing.tcl]
source [file join [file dirname [info script]] .. scripts ramp.tcl]

set period 1e-9
set root [pwd]
set folder [deck::environment SIGNOFF_DIR]
set vdd [deck::environment SIGNOFF_VDD]
set vref [deck::environment SIGNOFF_VREF]

set deckPath [deck::prepare $root $folder bench/ramp.sp {spice/core.spice}]
cd $folder
lassign [deck::simulate $folder $deckPath] log seconds
cd $root
set wave [waveform::read [file join $folder ramp_wave.txt]]

set times [waveform::column $wave time]
set half [expr {$vdd / 2.0}]
set high [expr {0.945 * $vref}]
set low [expr {0.765 * $vref}]

# Each channel's ramps on its own capacitor, then both in turn
set cycles {}
foreach name {a b} {
    set node($name) [waveform::column $wave v(xcore.ramp_$name)]
    set starts($name) [waveform::crossings $times [waveform::column $wave v(start_$name)] $half rise]
    set own($name) [ramp::slopes $times $node($name) $starts($name) $high $low $period]
    lappend cycles {*}$own($name)
}
set cycles [lsort -real -index 0 $cycles]
set supplyUp [lindex [waveform::crossings $times [waveform::column $wave v(vdd)] [expr {0.9 * $vdd}] rise] 0]

# A figure that cannot be taken is left out with a note, so that its row fails as unmeasured
# while the others are still judged.
proc figure {name script} {
    if {[catch {uplevel 1 $script} value]} {
        puts "note: no $name: $value"
    } else {
        puts "$name = $value"
    }
}

figure swing_mv {format %.3f [expr {[ramp::swing $cycles 8 $period 250e-12] * 1e3}]}
figure settle_ns {format %.2f [expr {[ramp::settle $cycles 8 $period 0.01 $supplyUp] * 1e9}]}
foreach name {a b} {
    figure swing_${name}_mv {format %.3f [expr {[ramp::final_slope $own($name) 4 [expr {2 * $period}]] * 250e-12 * 1e3}]}
}

# Start delay to tap 0 and comparator delay, each channel over its final four ramps
foreach name {a b} {
    set finalStarts [lrange $starts($name) end-4 end-1]
    set top [waveform::crossings $times $node($name) [expr {0.952 * $vref}] fall]
    set startDelays [lmap pair [timing::delays $top $finalStarts] {
        expr {[lindex $pair 0] < [lindex $finalStarts end] + $period ? [lindex $pair 1] : [continue]}
    }]
    figure t1_${name}_ps {format %.2f [expr {[ramp::mean_of_last $startDelays 4] * 1e12}]}
    set difference [lmap c $node($name) d [waveform::column $wave v(vdac_$name)] {expr {$c - $d}}]
    set crossings [waveform::crossings $times $difference 0.0 fall]
    set fired [waveform::crossings $times [waveform::column $wave v(cmp_$name)] $half rise]
    set finalCrossings [lmap t $crossings {
        expr {$t > [lindex $finalStarts 0] && $t < [lindex $finalStarts end] + $period ? $t : [continue]}
    }]
    set comparatorDelays [lmap pair [timing::delays $fired $finalCrossings] {
        expr {[lindex $pair 0] < [lindex $finalCrossings end] + $period ? [lindex $pair 1] : [continue]}
    }]
    figure comparator_delay_${name}_ps {format %.2f [expr {[ramp::mean_of_last $comparatorDelays 4] * 1e12}]}
}

# Each capacitor against VREF at its own start, every ramp after a code-31 crossing
set levels [ramp::start_levels $times $node(a) $node(b) [waveform::column $wave v(vref)] $starts(a) $starts(b)]
figure start_level_mv {format %.4f [expr {[ramp::worst [lmap entry [lrange $levels end-7 end] {lindex $entry 1}]] * 1e3}]}

puts "vdd_current_ua = [format %.1f [expr {-[deck::measure $log vdd_current] * 1e6}]]"
puts "vref_current_ua = [format %.1f [expr {-[deck::measure $log vref_current] * 1e6}]]"
puts "cpu_s = [format %.1f $seconds]"
