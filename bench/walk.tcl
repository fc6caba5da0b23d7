# Whole circuit at the typical corner: every code upward through the wrap, then down across the four boundaries

source [file join [file dirname [info script]] .. scripts whole_circuit.tcl]

set sequence {}
for {set code 0} {$code < 128} {incr code} {
    lappend sequence $code
}
lappend sequence 0 32 31 64 63 96 95 0 127
set release 200e-9
set result [whole::run $sequence 1 2 $release]

set period $whole::period
set settled [dict get $result settled]
puts "bad_steps = [expr {[timing::bad_steps $settled $period] + [dict get $result missing] + [dict get $result extra]}]"
whole::common_figures $result $release
