# Test cases

| File | What it holds | Made by |
|---|---|---|
| whole_a.txt | whole-circuit waveforms for codes 31, 32, 127, 0: DNL +0.5 LSB at 31/32 and -0.3 LSB at 127/0, duty 50% | make_cases.tcl (generated) |
| whole_b.txt | the same codes with DNL +0.3 LSB at 31/32 and -0.7 LSB at 127/0, duty 35% | make_cases.tcl (generated) |
| garbled.txt | a waveform with a value that is not a number | by hand |
| short_row.txt | a waveform with a row that lacks a column | by hand |

The generated files are made anew by `tclsh tests/cases/make_cases.tcl`. Each holds four edges a code after done, with each edge running at the code that stood a quarter period before the previous edge, as in the circuit.
