# Whole circuit at one corner: the cycle-timing figures of both channels at codes 0 and 31 and
# across a quadrant boundary in both directions

source [file join [file dirname [info script]] .. scripts whole_circuit.tcl]
source [file join [file dirname [info script]] .. scripts cycle.tcl]

set whole::extraSaves {xdut.ck0 xdut.ck90 xdut.ck180 xdut.ck270 xdut.xmux.sel0 xdut.xmux.sel1
    xdut.xmux.sel2 xdut.xmux.sel3 xdut.cmp_a xdut.cmp_b xdut.vdac_a xdut.vdac_b vref
    xdut.tapa0 xdut.tapa1 xdut.tapa2 xdut.tapa3 xdut.tapa4 xdut.tapb0 xdut.tapb1 xdut.tapb2 xdut.tapb3 xdut.tapb4}
set sequence {0 0 0 0 0 0 31 31 31 31 31 31 32 32 32 32 31 31 31 31}
set release 70e-9
set result [whole::run $sequence 0 1 $release]

set wave [dict get $result wave]
set vdd [deck::environment SIGNOFF_VDD]
set vref [deck::environment SIGNOFF_VREF]
set half [expr {$vdd / 2.0}]
set times [waveform::column $wave time]
set from [dict get $result judgeFrom]
proc after_from {values} {
    global from
    lmap t $values {expr {$t >= $from ? $t : [continue]}}
}
proc edges {node direction} {
    global times half
    after_from [waveform::crossings $times [waveform::column $::wave v($node)] $half $direction]
}
proc ps {value} {
    format %.1f [expr {$value * 1e12}]
}

# Select change against the phase edge of the running ramp
set phases {}
foreach phase {ck0 ck90 ck180 ck270} {
    lappend phases {*}[edges xdut.$phase rise]
}
set starts [concat [edges xdut.start_a rise] [edges xdut.start_b rise]]
set changes {}
foreach select {sel0 sel1 sel2 sel3} {
    lappend changes {*}[edges xdut.xmux.$select both]
}
lassign [cycle::range [lmap entry [cycle::from_origin $changes $starts $phases] {lindex $entry 1}]] early late
puts "select_change_min_ps = [ps $early]"
puts "select_change_max_ps = [ps $late]"

# Each channel: node at its own edge, tap lead, comparator return and start level
set middle [expr {0.855 * $vref}]
set vrefWave [waveform::column $wave v(vref)]
set vrefMean [cycle::mean $times $vrefWave $from [lindex $times end]]
set vrefAt {}
foreach name {a b} {
    set node [waveform::column $wave v(xdut.xcore.ramp_$name)]
    set threshold [waveform::column $wave v(xdut.vdac_$name)]
    set fired [edges xdut.cmp_$name rise]
    set ownStarts [edges xdut.start_$name rise]
    set difference [lmap c $node d $threshold {expr {$c - $d}}]
    set crossings [after_from [waveform::crossings $times $difference 0.0 fall]]

    set levels {}
    set bends {}
    foreach t $fired {
        if {[waveform::sample $times $threshold $t] > $middle} {
            continue
        }
        set level [waveform::sample $times $node $t]
        lappend levels $level
        set before [waveform::sample $times $node [expr {$t - 60e-12}]]
        set early [waveform::sample $times $node [expr {$t - 300e-12}]]
        lappend bends [expr {(($before - $level) / 60e-12) / (($early - $before) / 240e-12)}]
    }
    lassign [cycle::range $levels] lowest
    lassign [cycle::range $bends] flattest
    puts "node_at_edge_tap31_${name}_v = [format %.4f $lowest]"
    puts "slope_at_edge_ratio_${name} = [format %.4f $flattest]"

    set tapChanges {}
    foreach bit {0 1 2 3 4} {
        lappend tapChanges {*}[edges xdut.tap${name}$bit both]
    }
    lassign [cycle::range [cycle::leads $tapChanges $crossings]] shortest
    puts "tap_lead_${name}_ps = [ps $shortest]"

    # Threshold at each crossing against its level just before the tap next changes
    set errors {}
    foreach crossing $crossings lead [cycle::leads $crossings $tapChanges] {
        if {$lead eq ""} {
            continue
        }
        set settled [waveform::sample $times $threshold [expr {$crossing + $lead - 10e-12}]]
        lappend errors [expr {[waveform::sample $times $threshold $crossing] - $settled}]
    }
    puts "threshold_error_${name}_mv = [format %.3f [expr {[cycle::worst_deviation $errors 0.0] * 1e3}]]"

    lassign [cycle::range [cycle::leads [edges xdut.cmp_$name fall] $ownStarts]] shortest
    puts "comparator_return_${name}_ps = [ps $shortest]"

    set after0 {}
    set after31 {}
    foreach start $ownStarts {
        set previous ""
        foreach t $fired {
            if {$t < $start} {
                set previous $t
            }
        }
        if {$previous eq ""} {
            continue
        }
        set tap [waveform::sample $times $threshold $previous]
        set level [expr {[waveform::sample $times $node $start] - [waveform::sample $times $vrefWave $start]}]
        if {abs($tap - 0.952 * $vref) < 0.01} {
            lappend after0 $level
        } elseif {abs($tap - 0.758 * $vref) < 0.01} {
            lappend after31 $level
        }
    }
    puts "start_level_after_code0_${name}_mv = [format %.3f [expr {[cycle::worst_deviation $after0 0.0] * 1e3}]]"
    puts "start_level_after_code31_${name}_mv = [format %.3f [expr {[cycle::worst_deviation $after31 0.0] * 1e3}]]"
    foreach t [concat $ownStarts $crossings] {
        lappend vrefAt [waveform::sample $times $vrefWave $t]
    }
}
puts "vref_deviation_mv = [format %.3f [expr {[cycle::worst_deviation $vrefAt $vrefMean] * 1e3}]]"
puts "bad_steps = [whole::bad_steps $result]"
whole::common_figures $result $release
