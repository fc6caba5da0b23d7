# Whole circuit at one corner: settle, calibration and the 16 DNL codes

source [file join [file dirname [info script]] .. scripts whole_circuit.tcl]

set pairs {{15 16} {31 32} {47 48} {63 64} {79 80} {95 96} {111 112} {127 0}}
set release 70e-9
set result [whole::run [concat {*}$pairs] 2 8 $release]

set period $whole::period
set vdd [deck::environment SIGNOFF_VDD]
set vref [deck::environment SIGNOFF_VREF]
set edges [dict get $result edges]
set settled [dict get $result settled]
set log [dict get $result log]
set power [expr {-1e3 * ([deck::measure $log idd] * $vdd + [deck::measure $log iref] * $vref)}]
set duty [timing::duty [dict get $edges rises] [dict get $edges falls] [dict get $result from] [dict get $result to]]

puts "dnl_lsb = [format %.4f [expr {abs([timing::dnl $settled $pairs $period])}]]"
puts "duty_pct = [format %.3f $duty]"
puts "bad_steps = [whole::bad_steps $result]"
puts "power_mw = [format %.4f $power]"
whole::common_figures $result $release
puts "first_edge_lsb = [format %.3f [timing::first_edge_error [dict get $result segments] $settled $period]]"
foreach entry $settled {
    puts "delay_ps_code[lindex $entry 0] = [format %.3f [expr {[lindex $entry 1] * 1e12}]]"
}
