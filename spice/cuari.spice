* Cuari top level
.subckt cuari ckip ckin ckqp ckqn code6 code5 code4 code3 code2 code1 code0 rst_n done out vref vdd vss

* quadrature clocks, inputs swapped for the inverted phases
xc0   ckip ckin ck0   vdd vss cml2cmos
xc180 ckin ckip ck180 vdd vss cml2cmos
xc90  ckqp ckqn ck90  vdd vss cml2cmos
xc270 ckqn ckqp ck270 vdd vss cml2cmos

* code register, phase select and DAC
xmux ck0 ck90 ck180 ck270 code6 code5 code4 code3 code2 code1 code0 cmpout rst_n cksel
+ dac4 dac3 dac2 dac1 dac0 cmpgated vdd vss qmux
xdac vref dac4 dac3 dac2 dac1 dac0 vdac vfb vdd vss dac

* tracking loop, ramp and comparator
xcore ck0 ck90 ck180 ck270 cksel vdac vfb vref cmpout lclk vdd vss core

* on-time generator and its calibration
xon cmpgated ck0 ck90 ck180 ck270 trim4 trim3 trim2 trim1 trim0 half cal out pd vdd vss ontime
xcal lclk rst_n pd trim4 trim3 trim2 trim1 trim0 half cal done vdd vss sar_cal

* estimated wiring between blocks
cw_cksel cksel vss 8f
cw_vdac vdac vss 6f
cw_cmpout cmpout vss 5f
cw_cmpgated cmpgated vss 5f
.ends cuari
