* Core: ramp-rate tracking, two-capacitor ramp and comparator

.subckt core ck0 ck90 ck180 ck270 start_a start_b sel_a vdac vfb vref cmpout idelay lclk vdd vss
* in ck0 ck90 ck180 ck270: phases; in start_a start_b sel_a: ramp control; in vdac vfb vref: references; out cmpout: comparator pulse; out idelay: delay line current; out lclk: logic clock; supply vdd vss
Xtrack ck0 ck90 ck180 ck270 vfb vref nbias ncasc ncomp idelay lclk vdd vss track
Xramp start_a start_b sel_a nbias ncasc vref cin vdd vss ramp
Xcomp cin vdac ncomp cmpout vdd vss comp

* Wiring between the blocks
Cwn nbias vss 10f
Cwc ncasc vss 5f
Cwp ncomp vss 5f
Cwi cin vss 3f
Cws start_a vss 5f
Cwt start_b vss 5f
Cwl sel_a vss 5f
.ends core
