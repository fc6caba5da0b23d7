# Test cases

| File | What it holds | Made by |
|---|---|---|
| whole_a.txt | whole-circuit waveforms for codes 31, 32, 127, 0: DNL +0.5 LSB at 31/32 and -0.3 LSB at 127/0, duty 50% | make_cases.tcl (generated) |
| whole_b.txt | the same codes with DNL +0.3 LSB at 31/32 and -0.7 LSB at 127/0, duty 35% | make_cases.tcl (generated) |
| whole_wrong_phase.txt | as whole_a, but the first edge at code 32 comes from quadrant 0, 32 LSB early, while every settled delay is right | make_cases.tcl (generated) |
| whole_lost_edge.txt | as whole_a, but the third edge after done is lost | make_cases.tcl (generated) |
| whole_alternating.txt | codes 31, 32, 127, 0 with every other edge 4 ps late, as from a second channel; settled delays exact | make_cases.tcl (generated) |
| whole_alternating_wrong_phase.txt | as whole_alternating, but the first edge at code 32 comes from quadrant 0, 32 LSB early | make_cases.tcl (generated) |
| whole_alternating_lost_edge.txt | as whole_alternating, but the third edge after done is lost | make_cases.tcl (generated) |
| ramp_settling.txt | comparator-input ramps whose slope settles to 0.8 mV/ps, within 1% from the end of ramp 10 (13 ns), with a ripple of ±0.4% | make_cases.tcl (generated) |
| ramp_late.txt | as ramp_settling, but one ramp inside the final eight is 2% slow | make_cases.tcl (generated) |
| ramp_short.txt | as ramp_settling, but every ramp stops at 0.80 V, above the lower measuring level | make_cases.tcl (generated) |
| garbled.txt | a waveform with a value that is not a number | by hand |
| short_row.txt | a waveform with a row that lacks a column | by hand |

The generated files are made anew by `tclsh tests/cases/make_cases.tcl`. The whole-circuit cases hold four edges a code after done, each edge running at the code that stood a quarter period before the edge two earlier, as in the circuit.
