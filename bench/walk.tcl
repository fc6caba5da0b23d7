# Whole circuit at the typical corner: one code a cycle through all 128 codes and the wrap,
# then each boundary reached by a jump of +32 and crossed downward by a step of -1

source [file join [file dirname [info script]] .. scripts whole_circuit.tcl]

# Code 0 is held for eight cycles first, where the two channels' alternation is measured.
set sequence {0 0 0 0 0 0 0}
for {set code 0} {$code < 128} {incr code} {
    lappend sequence $code
}
lappend sequence 0 32 31 32 64 63 64 96 95 96 0 127
set release 70e-9
set result [whole::run $sequence 0 1 $release]

puts "bad_steps = [whole::bad_steps $result]"
whole::common_figures $result $release
