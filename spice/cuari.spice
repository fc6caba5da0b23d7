* Cuari top level
.subckt cuari ckip ckin ckqp ckqn code6 code5 code4 code3 code2 code1 code0 rst_n done out vref vdd vss
* in: CKI+- CKQ+- bench CML clocks, CODE[6:0] phase code, RST_N reset (low active), VREF 1.00 V rail; out: DONE calibration done, OUT clock; supplies VDD, VSS

* quadrature clocks, inputs swapped for the inverted phases
xc0   ckip ckin ck0   vdd vss cml2cmos
xc180 ckin ckip ck180 vdd vss cml2cmos
xc90  ckqp ckqn ck90  vdd vss cml2cmos
xc270 ckqn ckqp ck270 vdd vss cml2cmos

* turn, code pipeline, phase select and the DAC's two trees
xmux ck0 ck90 ck180 ck270 code6 code5 code4 code3 code2 code1 code0 cmp_a cmp_b rst_n start_a start_b
+ tapa4 tapa3 tapa2 tapa1 tapa0 tapb4 tapb3 tapb2 tapb1 tapb0 cmpgated vdd vss qmux
xdac vref tapa4 tapa3 tapa2 tapa1 tapa0 tapb4 tapb3 tapb2 tapb1 tapb0 vdac_a vdac_b vfb vdd vss dac

* tracking loop, two ramp channels and their comparators
xcore ck0 ck90 ck180 ck270 start_a start_b vdac_a vdac_b vfb vref cmp_a cmp_b idelay lclk vdd vss core

* on-time generator and its calibration
xon cmpgated ck0 ck90 ck180 ck270 trim4 trim3 trim2 trim1 trim0 half cal idelay out pd vdd vss ontime
xcal lclk rst_n pd trim4 trim3 trim2 trim1 trim0 half cal done vdd vss sar_cal

* estimated wiring between blocks
cw_start_a start_a vss 8f
cw_start_b start_b vss 8f
cw_vdac_a vdac_a vss 6f
cw_vdac_b vdac_b vss 6f
cw_cmp_a cmp_a vss 5f
cw_cmp_b cmp_b vss 5f
cw_cmpgated cmpgated vss 5f
cw_idelay idelay vss 10f
.ends cuari
