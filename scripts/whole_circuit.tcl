# Whole-circuit runs of Cuari: deck, simulation and figures

source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] timing.tcl]
source [file join [file dirname [info script]] ramp.tcl]

namespace eval whole {
    variable period 1e-9
    variable cmlEdge 100e-12
    variable maxStep 50e-12
    # H takes CODE at comparator edge n, and ramp n + 2 runs at it
    variable codeLatency 2
    # Output intervals judged from done plus this many cycles, within this many LSB
    variable judgeAfter 2
    variable intervalTolerance 0.5
    # Loop settled before release: slope on C_A between these fractions of VREF, above tap 0
    # (0.952 VREF) so that no crossing has happened yet, within 0.1%
    variable settleHigh 0.985
    variable settleLow 0.955
    variable settleTolerance 0.001
    # Further nodes that a bench needs from the run
    variable extraSaves {}
    # Loop filter, mirror, opamp, bias line and reservoir nodes start from their settled tt
    # values at every corner, so the run does not repeat the start-up that the ramp bench shows
    # from zero. The cascode line alone, 12 uA into 300 fF, would take about 20 ns.
    variable loopStart {
        xdut.xcore.xtrack.sc 0.35
        xdut.xcore.xtrack.held 0.315
        xdut.xcore.xtrack.sample 0.32
        xdut.xcore.xtrack.xbias.sensef 0.32
        xdut.xcore.xtrack.xbias.pg {vdd-0.713}
        xdut.xcore.xtrack.xbias.pgf {vdd-0.713}
        xdut.xcore.xtrack.xbias.xop.o1 0.43
        xdut.xcore.xtrack.xbias.xop.cz 0.43
        xdut.xcore.xramp.pool_a 0.96
        xdut.xcore.xramp.pool_b 0.96
        xdut.xcore.nbias 0.375
        xdut.xcore.ncasc 0.807
        xdut.xcore.ncomp 0.42
        xdut.vfb 0.32
    }
}

# State file of the CDR stand-in, an XSPICE d_state machine. State s drives code
# s / hold of the list and moves to s + 1 on each OUT rising edge while done is high.
proc whole::write_states {path hold codes} {
    set last [expr {[llength $codes] * $hold - 1}]
    set channel [open $path w]
    puts $channel "* CDR stand-in: [llength $codes] codes held for $hold OUT cycles each"
    for {set state 0} {$state <= $last} {incr state} {
        set code [lindex $codes [expr {$state / $hold}]]
        if {![string is integer -strict $code] || $code < 0 || $code > 127} {
            close $channel
            error "whole: '$code' is not a code from 0 to 127"
        }
        set outputs {}
        foreach bit {6 5 4 3 2 1 0} {
            lappend outputs "[expr {($code >> $bit) & 1}]s"
        }
        set next [expr {min($state + 1, $last)}]
        puts $channel "$state [join $outputs] 0 -> $state"
        puts $channel "[string repeat { } [string length $state]] [string repeat {   } 7]1 -> $next"
    }
    close $channel
}

# Writes the deck and returns its path. CODE comes from a stand-in for a CDR clocked by OUT.
proc whole::deck {folder header netlist includes release stop powerFrom powerTo} {
    variable period
    variable cmlEdge
    variable maxStep
    set half [expr {$period / 2.0}]
    set quarter [expr {$period / 4.0}]
    set width [expr {$half - $cmlEdge}]
    set lines {}
    lappend lines "* Cuari whole circuit"
    lappend lines ".include \"$header\""
    lappend lines ".include \"$netlist\""
    foreach file $includes {
        lappend lines ".include \"$file\""
    }

    lappend lines "" "* supplies, VREF behind its 10 ohm source"
    lappend lines "Vvdd vdd 0 {vdd}"
    lappend lines "Vvref vref_source 0 {vref}"
    lappend lines "Rvref vref_source vref 10"
    # Under uic ngspice turns .ic into device initial conditions, which the kit's OSDI devices
    # do not take, so each typed node is instead held at its value through 10 ohm for the
    # first 3 ns and then let go.
    variable loopStart
    set index 0
    dict for {node value} $loopStart {
        lappend lines "Bstart$index 0 $node I=(time < 3n) ? (($value) - v($node))/10 : 0"
        incr index
    }

    lappend lines "" "* bench CML, 0.3 V p-p a side about VDD - 0.3 V, 50 ohm, 60 ps 20-80% edges"
    foreach {name start low high} [list \
            ckip 0 -0.45 -0.15 ckin 0 -0.15 -0.45 \
            ckqp $quarter -0.45 -0.15 ckqn $quarter -0.15 -0.45] {
        lappend lines "V$name ${name}_source vdd pulse($low $high $start $cmlEdge $cmlEdge $width $period)"
        lappend lines "R$name ${name}_source $name 50"
    }

    lappend lines "" "* reset released once the tracking loop has settled"
    lappend lines "Vrst rst_source 0 pwl(0 0 $release 0 [expr {$release + 50e-12}] {vdd})"
    lappend lines "Rrst rst_source rst_n 200"

    lappend lines "" "* CDR stand-in clocked by OUT"
    lappend lines "Aprobe \[done out\] \[done_digital out_digital\] threshold"
    lappend lines ".model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p"
    lappend lines "Acdr \[done_digital\] out_digital no_reset \[c6 c5 c4 c3 c2 c1 c0\] stepper"
    lappend lines ".model stepper d_state clk_delay=50p reset_delay=50p state_file=\"code_stepper.txt\" reset_state=0"
    lappend lines "Anoreset no_reset low"
    lappend lines ".model low d_pulldown"
    lappend lines "Acode \[c6 c5 c4 c3 c2 c1 c0\] \[code6_source code5_source code4_source code3_source code2_source code1_source code0_source\] driver"
    lappend lines ".model driver dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p"
    foreach bit {6 5 4 3 2 1 0} {
        lappend lines "Rcode$bit code${bit}_source code$bit 200"
    }

    lappend lines "" "* device under test, OUT into a 20 fF next stage"
    lappend lines "Xdut ckip ckin ckqp ckqn code6 code5 code4 code3 code2 code1 code0 rst_n done out vref vdd 0 cuari"
    lappend lines "Cout out 0 20f"

    set saved "v(ckip) v(ckin) v(out) v(done) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)"
    append saved " v(xdut.start_a) v(xdut.start_b) v(xdut.xcore.ramp_a) v(xdut.xcore.ramp_b)"
    variable extraSaves
    foreach node $extraSaves {
        append saved " v($node)"
    }
    lappend lines "" ".save $saved i(vvdd) i(vvref)"
    # The run starts from the typed conditions above and zero on every other node instead of
    # an operating point, which failed at ss_cold and, without a shunt on every node, at tt.
    lappend lines ".tran 10p $stop 0 $maxStep uic"
    lappend lines ".control"
    lappend lines "run"
    lappend lines "meas tran idd avg i(vvdd) from=$powerFrom to=$powerTo"
    lappend lines "meas tran iref avg i(vvref) from=$powerFrom to=$powerTo"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "wrdata [file join $folder wave.txt] $saved"
    lappend lines ".endc"
    lappend lines ".end"

    set path [file join $folder whole.sp]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

# Codes sampled from the CODE pins, one for each output edge. The holding register takes CODE
# at the comparator edge shortly before an OUT edge and the ramp two cycles later runs at it,
# so edge i runs at the code that stood a quarter period before edge i - latency.
proc whole::edge_codes {wave edges threshold} {
    variable period
    variable codeLatency
    set times [waveform::column $wave time]
    foreach bit {6 5 4 3 2 1 0} {
        set bits($bit) [waveform::column $wave v(code$bit)]
    }
    set codes {}
    set count [llength $edges]
    for {set i 0} {$i < $count} {incr i} {
        set earlier [expr {$i - $codeLatency}]
        if {$earlier < 0} {
            lappend codes ""
            continue
        }
        set at [expr {[lindex $edges $earlier] - $period / 4.0}]
        set code 0
        foreach bit {6 5 4 3 2 1 0} {
            set code [expr {$code * 2 + ([waveform::sample $times $bits($bit) $at] > $threshold)}]
        }
        lappend codes $code
    }
    return $codes
}

# Output edges, their delays against the CKI crossing and their codes, from done onwards
proc whole::edges {wave vdd} {
    set times [waveform::column $wave time]
    set out [waveform::column $wave v(out)]
    set difference {}
    foreach p [waveform::column $wave v(ckip)] n [waveform::column $wave v(ckin)] {
        lappend difference [expr {$p - $n}]
    }
    set references [waveform::crossings $times $difference 0.0 rise]
    set rises [waveform::crossings $times $out [expr {$vdd / 2.0}] rise]
    set falls [waveform::crossings $times $out [expr {$vdd / 2.0}] fall]
    set doneAt [waveform::crossings $times [waveform::column $wave v(done)] [expr {$vdd / 2.0}] rise]
    if {[llength $doneAt] == 0} {
        error "whole: calibration never raised done"
    }
    return [dict create references $references rises $rises falls $falls done [lindex $doneAt 0]]
}

# Rising edges after done, each with the code that it runs at. The codes are looked up over
# every edge, because the first edges after done run at codes taken during calibration.
proc whole::coded_rises {wave edges vdd} {
    set all [dict get $edges rises]
    set codes [whole::edge_codes $wave $all [expr {$vdd / 2.0}]]
    set keptRises {}
    set keptCodes {}
    foreach rise $all code $codes {
        if {$rise > [dict get $edges done]} {
            lappend keptRises $rise
            lappend keptCodes $code
        }
    }
    return [list $keptRises $keptCodes]
}

# Segments of settled codes after done, as timing::segments gives them
proc whole::code_segments {rises codes references} {
    set delays [timing::delays $rises $references]
    set keptDelays {}
    set keptCodes {}
    foreach pair $delays {
        set index [lsearch -exact -real $rises [lindex $pair 0]]
        set code [lindex $codes $index]
        if {$code ne ""} {
            lappend keptDelays $pair
            lappend keptCodes $code
        }
    }
    return [timing::segments $keptDelays $keptCodes]
}

# Relative slope error of the tracking loop just before release, against the end of the run,
# on channel A's capacitor
proc whole::loop_error {wave vdd release} {
    variable period
    variable settleHigh
    variable settleLow
    set vref [deck::environment SIGNOFF_VREF]
    set times [waveform::column $wave time]
    set starts [waveform::crossings $times [waveform::column $wave v(xdut.start_a)] [expr {$vdd / 2.0}] rise]
    set cycles [ramp::slopes $times [waveform::column $wave v(xdut.xcore.ramp_a)] $starts \
        [expr {$settleHigh * $vref}] [expr {$settleLow * $vref}] $period]
    return [ramp::error_before $cycles 8 $period $release]
}

# One whole-circuit run at the corner signoff gives. After done, every code of the sequence
# is held for skip + average output cycles, and its settled delay averages the last average
# edges; a code repeated in the sequence is held that much longer. Returns the figures' raw
# material as a dict.
proc whole::run {sequence skip average release} {
    variable period
    set root [pwd]
    set folder [deck::environment SIGNOFF_DIR]
    set calibrationCycles 40
    set measureFrom [expr {$release + 64 * $period}]
    set measureTo [expr {$release + 80 * $period}]
    set stop [expr {$release + ($calibrationCycles + [llength $sequence] * ($skip + $average) + 4) * $period}]
    set stop [expr {max($stop, $measureTo + 4 * $period)}]

    whole::write_states [file join $folder code_stepper.txt] [expr {$skip + $average}] $sequence
    set includes {}
    foreach file {spice/core.spice spice/sar_cal.spice spice/cuari.spice} {
        lappend includes [deck::localize $root $folder $file]
    }
    set deck [whole::deck $folder [deck::environment SIGNOFF_HEADER] [deck::environment SIGNOFF_NETLIST] \
        $includes $release $stop $measureFrom $measureTo]

    # ngspice runs on when d_cosim cannot load its library, with the logic's outputs held low.
    set library [file join $root build cosim sar_cal_cosim.so]
    if {![file exists $library]} {
        error "whole: the calibration logic library $library is missing (make cosim)"
    }
    cd $folder
    lassign [deck::simulate $folder $deck] log seconds
    cd $root

    set result [whole::analyze [waveform::read [file join $folder wave.txt]] $sequence $skip $average $release]
    return [dict merge $result [dict create log $log seconds $seconds stop $stop from $measureFrom to $measureTo]]
}

# The figures' raw material from a whole-circuit record
proc whole::analyze {wave sequence skip average release} {
    variable period
    variable judgeAfter
    variable intervalTolerance
    variable settleTolerance
    set vdd [deck::environment SIGNOFF_VDD]
    set loopError [whole::loop_error $wave $vdd $release]
    if {$loopError > $settleTolerance} {
        error "whole: the ramp slope at release is [format %.3f [expr {$loopError * 100}]]% off its final value, more than [expr {$settleTolerance * 100}]%"
    }
    set edges [whole::edges $wave $vdd]
    lassign [whole::coded_rises $wave $edges $vdd] rises codes
    set segments [whole::code_segments $rises $codes [dict get $edges references]]
    set settled [timing::settled $segments $skip $average $period]
    set measured [lmap entry $settled {lindex $entry 0}]
    set expected {}
    foreach code $sequence {
        if {$code ne [lindex $expected end]} {
            lappend expected $code
        }
    }
    if {$measured ne $expected} {
        error "whole: the codes measured ($measured) are not the sequence ($expected)"
    }
    set judgeFrom [expr {[dict get $edges done] + $judgeAfter * $period}]
    set alternation [timing::alternation $rises $codes $judgeFrom]
    set intervals [timing::interval_faults $rises $codes $judgeFrom $period $intervalTolerance $alternation]
    return [dict create wave $wave edges $edges segments $segments settled $settled rises $rises \
        codes $codes judgeFrom $judgeFrom alternation $alternation intervals $intervals loopError $loopError]
}

# Step faults of the settled delays plus missing, extra and wrong output intervals
proc whole::bad_steps {result} {
    variable period
    set intervals [dict get $result intervals]
    return [expr {[timing::bad_steps [dict get $result settled] $period] + [dict get $intervals missing] \
        + [dict get $intervals extra] + [dict get $intervals wrong]}]
}

proc whole::common_figures {result release} {
    variable period
    set edges [dict get $result edges]
    set intervals [dict get $result intervals]
    puts "loop_error_at_release_pct = [format %.4f [expr {[dict get $result loopError] * 100}]]"
    puts "done_cycles = [format %.1f [expr {([dict get $edges done] - $release) / $period}]]"
    puts "missing_edges = [dict get $intervals missing]"
    puts "extra_edges = [dict get $intervals extra]"
    puts "wrong_intervals = [dict get $intervals wrong]"
    puts "interval_error_lsb = [format %.3f [dict get $intervals worst]]"
    puts "alternation_ps = [format %.3f [expr {[dict get $result alternation] * 1e12}]]"
    puts "simulated_ns = [format %.1f [expr {[dict get $result stop] * 1e9}]]"
    puts "cpu_s = [format %.1f [dict get $result seconds]]"
}
