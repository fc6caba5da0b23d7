* Core: ramp-rate tracking, ramp generator and comparator

.subckt core ck0 ck90 ck180 ck270 cksel vdac vfb vref cmpout lclk vdd vss
Xtrack ck0 ck90 ck180 ck270 vfb vref nbias ncasc ncomp lclk vdd vss track
Xramp cksel nbias ncasc vref ramp vdd vss ramp
Xcomp ramp vdac ncomp cmpout vdd vss comp

* Wiring between the blocks
Cwn nbias vss 10f
Cwc ncasc vss 5f
Cwp ncomp vss 5f
Cwr ramp vss 3f
.ends core
