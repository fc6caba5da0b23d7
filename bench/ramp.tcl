# Core from power-up: ramp swing, settling, start delay, comparator delay and hand-over level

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
set cin [waveform::column $wave v(xcore.cin)]
set vdac [waveform::column $wave v(vdac)]
set half [expr {$vdd / 2.0}]
set startsA [waveform::crossings $times [waveform::column $wave v(start_a)] $half rise]
set startsB [waveform::crossings $times [waveform::column $wave v(start_b)] $half rise]
set starts [lsort -real [concat $startsA $startsB]]

# Ramps against the code-31 threshold; the run ends with a few at code 0
set middle [expr {$vref * (0.758 + 0.952) / 2.0}]
set low {}
set high {}
foreach start $starts {
    if {[waveform::sample $times $vdac $start] < $middle} {
        lappend low $start
    } else {
        lappend high $start
    }
}
set cycles [ramp::slopes $times $cin $low [expr {0.945 * $vref}] [expr {0.765 * $vref}] $period]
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

# Each capacitor over the final eight ramps
set final [lrange $cycles end-7 end]
foreach name {a b} list [list $startsA $startsB] {
    set own [lmap cycle $final {expr {[lindex $cycle 0] in $list ? $cycle : [continue]}}]
    figure swing_${name}_mv {format %.3f [expr {[ramp::final_slope $own 4 [expr {2 * $period}]] * 250e-12 * 1e3}]}
}

# Start delay and comparator delay over the final eight ramps
set finalStarts [lmap cycle $final {lindex $cycle 0}]
set top [waveform::crossings $times $cin [expr {0.952 * $vref}] fall]
set startDelays [lmap pair [timing::delays $top $finalStarts] {expr {[lindex $pair 0] < [lindex $finalStarts end] + $period ? [lindex $pair 1] : [continue]}}]
set difference [lmap c $cin d $vdac {expr {$c - $d}}]
set crossings [waveform::crossings $times $difference 0.0 fall]
set fired [waveform::crossings $times [waveform::column $wave v(cmpout)] $half rise]
set finalCrossings [lmap t $crossings {expr {$t > [lindex $finalStarts 0] && $t < [lindex $finalStarts end] + $period ? $t : [continue]}}]
set comparatorDelays [lmap pair [timing::delays $fired $finalCrossings] {expr {[lindex $pair 0] < [lindex $finalCrossings end] + $period / 2 ? [lindex $pair 1] : [continue]}}]
foreach name {t1_ps comparator_delay_ps} values [list $startDelays $comparatorDelays] {
    figure $name {
        ramp::require {[llength $values] == 8} "[llength $values] values over the final eight ramps, not 8"
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + $value}]
        }
        format %.2f [expr {$sum / 8 * 1e12}]
    }
}

# Next capacitor's level at its start after code 31 and after code 0
set levels [ramp::start_levels $times [waveform::column $wave v(xcore.xramp.cap_a)] \
    [waveform::column $wave v(xcore.xramp.cap_b)] [waveform::column $wave v(vref)] $startsA $startsB]
set after31 {}
set after0 {}
foreach entry $levels {
    set start [lindex $entry 0]
    set previous [lindex $starts [expr {[lsearch -exact -real $starts $start] - 1}]]
    if {$previous in [lrange $low end-7 end]} {
        lappend after31 [lindex $entry 1]
    } elseif {$previous in $high} {
        lappend after0 [lindex $entry 1]
    }
}
figure start_level_after_code31_mv {format %.4f [expr {[ramp::worst $after31] * 1e3}]}
figure start_level_after_code0_mv {format %.4f [expr {[ramp::worst $after0] * 1e3}]}

puts "vdd_current_ua = [format %.1f [expr {-[deck::measure $log vdd_current] * 1e6}]]"
puts "vref_current_ua = [format %.1f [expr {-[deck::measure $log vref_current] * 1e6}]]"
puts "cpu_s = [format %.1f $seconds]"
