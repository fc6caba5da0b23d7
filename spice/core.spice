* Core: ramp-rate tracking, two ramp channels and their comparators

.subckt core ck0 ck90 ck180 ck270 start_a start_b vdac_a vdac_b vfb vref cmp_a cmp_b idelay lclk vdd vss
* in ck0 ck90 ck180 ck270: phases; in start_a start_b: ramp starts; in vdac_a vdac_b vfb vref: references; out cmp_a cmp_b: comparators, high while their ramp is below their threshold; out idelay: delay line current; out lclk: logic clock; supply vdd vss
Xtrack ck0 ck90 ck180 ck270 vfb vref nbias ncasc ncomp idelay lclk vdd vss track
Xramp start_a start_b nbias ncasc vref ramp_a ramp_b vdd vss ramp
Xcomp_a ramp_a vdac_a ncomp cmp_a vdd vss comp
Xcomp_b ramp_b vdac_b ncomp cmp_b vdd vss comp

* Wiring between the blocks
Cwn nbias vss 10f
Cwc ncasc vss 5f
Cwp ncomp vss 5f
Cwra ramp_a vss 3f
Cwrb ramp_b vss 3f
Cws start_a vss 5f
Cwt start_b vss 5f
.ends core
