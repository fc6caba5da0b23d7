* Cuari top level
.subckt cuari ckip ckin ckqp ckqn code6 code5 code4 code3 code2 code1 code0 rst_n done out vref vdd vss
* in: CKI+- CKQ+- bench CML clocks, CODE[6:0] phase code, RST_N reset (low active), VREF 1.00 V rail; out: DONE calibration done, OUT clock; supplies VDD, VSS

* quadrature clocks, inputs swapped for the inverted phases
xc0   ckip ckin ck0   vdd vss cml2cmos
xc180 ckin ckip ck180 vdd vss cml2cmos
xc90  ckqp ckqn ck90  vdd vss cml2cmos
xc270 ckqn ckqp ck270 vdd vss cml2cmos

* turn, code pipeline, phase select and DAC
xmux ck0 ck90 ck180 ck270 code6 code5 code4 code3 code2 code1 code0 cmpout rst_n start_a start_b sel_a
+ dac4 dac3 dac2 dac1 dac0 cmpgated vdd vss qmux
xdac vref dac4 dac3 dac2 dac1 dac0 vdac vfb vdd vss dac

* tracking loop, two-capacitor ramp and comparator
xcore ck0 ck90 ck180 ck270 start_a start_b sel_a vdac vfb vref cmpout idelay lclk vdd vss core

* on-time generator and its calibration
xon cmpgated ck0 ck90 ck180 ck270 trim4 trim3 trim2 trim1 trim0 half cal idelay out pd vdd vss ontime
xcal lclk rst_n pd trim4 trim3 trim2 trim1 trim0 half cal done vdd vss sar_cal

* estimated wiring between blocks
cw_start_a start_a vss 8f
cw_start_b start_b vss 8f
cw_sel_a sel_a vss 6f
cw_vdac vdac vss 6f
cw_cmpout cmpout vss 5f
cw_cmpgated cmpgated vss 5f
cw_idelay idelay vss 10f
.ends cuari
