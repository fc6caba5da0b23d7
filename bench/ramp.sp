* Core from power-up: two ramp channels, swing and settling

.include ../spice/opamp.spice
.include ../spice/track.spice
.include ../spice/ramp.spice
.include ../spice/comp.spice
.include ../spice/core.spice

* Supplies from zero
vvdd vdd 0 pwl(0 0 2n {vdd})
vvref vrefs 0 pwl(0 0 2n {vref})
rvref vrefs vref 10

* Feedback tap, 8 of 25 equal rppd units as in the DAC string
xrs1 vref fb24 0 rppd w=1u l=3u b=0
xrs2 fb24 fb23 0 rppd w=1u l=3u b=0
xrs3 fb23 fb22 0 rppd w=1u l=3u b=0
xrs4 fb22 fb21 0 rppd w=1u l=3u b=0
xrs5 fb21 fb20 0 rppd w=1u l=3u b=0
xrs6 fb20 fb19 0 rppd w=1u l=3u b=0
xrs7 fb19 fb18 0 rppd w=1u l=3u b=0
xrs8 fb18 fb17 0 rppd w=1u l=3u b=0
xrs9 fb17 fb16 0 rppd w=1u l=3u b=0
xrs10 fb16 fb15 0 rppd w=1u l=3u b=0
xrs11 fb15 fb14 0 rppd w=1u l=3u b=0
xrs12 fb14 fb13 0 rppd w=1u l=3u b=0
xrs13 fb13 fb12 0 rppd w=1u l=3u b=0
xrs14 fb12 fb11 0 rppd w=1u l=3u b=0
xrs15 fb11 fb10 0 rppd w=1u l=3u b=0
xrs16 fb10 fb9 0 rppd w=1u l=3u b=0
xrs17 fb9 vfb 0 rppd w=1u l=3u b=0
xrs18 vfb fb7 0 rppd w=1u l=3u b=0
xrs19 fb7 fb6 0 rppd w=1u l=3u b=0
xrs20 fb6 fb5 0 rppd w=1u l=3u b=0
xrs21 fb5 fb4 0 rppd w=1u l=3u b=0
xrs22 fb4 fb3 0 rppd w=1u l=3u b=0
xrs23 fb3 fb2 0 rppd w=1u l=3u b=0
xrs24 fb2 fb1 0 rppd w=1u l=3u b=0
xrs25 fb1 0 0 rppd w=1u l=3u b=0

* Thresholds at the code-31 tap behind the string's output resistance, so every ramp crosses
* the whole window
vdacs vdacs 0 pwl(0 0 2n 0.758)
rdaca vdacs vdac_a 1k
rdacb vdacs vdac_b 1k

* Quadrature clocks, 30 ps edges through 100 ohm, starting after the supply
vck0 c0 0 pulse(0 {vdd} 3n 30p 30p 470p 1n)
vck90 c90 0 pulse(0 {vdd} 3.25n 30p 30p 470p 1n)
vck180 c180 0 pulse(0 {vdd} 3.5n 30p 30p 470p 1n)
vck270 c270 0 pulse(0 {vdd} 3.75n 30p 30p 470p 1n)
rck0 c0 ck0 100
rck90 c90 ck90 100
rck180 c180 ck180 100
rck270 c270 ck270 100

* Multiplexer stand-in
* One set-reset flip-flop a channel: the ck0 edge sets it 136 ps later, as the multiplexer's
* start follows its phase edge at tt, on alternate cycles, and its own comparator clears it
* 60 ps after rising and holds it clear while high. Each input has a single threshold at half
* the supply. The turn starts low, so A ramps first.
adigital [ck0 cmp_a cmp_b] [ck0_d cmp_a_d cmp_b_d] threshold
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aone one high
.model high d_pullup(load=0)
aturn one ck0_d NULL NULL turn turn_n turnflop
.model turnflop d_tff(clk_delay=10p rise_delay=1p fall_delay=1p ic=0)
aclra cmp_a_d clear_a clearpath
aclrb cmp_b_d clear_b clearpath
.model clearpath d_buffer(rise_delay=60p fall_delay=1p)
aruna turn_n ck0_d NULL clear_a start_a_d NULL runflop
arunb turn ck0_d NULL clear_b start_b_d NULL runflop
.model runflop d_dff(clk_delay=136p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
adrive [start_a_d start_b_d] [start_a_n start_b_n] drive
.model drive dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
estart_a sa 0 start_a_n 0 {vdd}
estart_b sb 0 start_b_n 0 {vdd}
rstart_a sa start_a 100
rstart_b sb start_b 100

xcore ck0 ck90 ck180 ck270 start_a start_b vdac_a vdac_b vfb vref cmp_a cmp_b idelay lclk vdd 0 core

* Loads: multiplexer gate inputs on the comparators, logic clock input on lclk, on-time diode
* on idelay
ccmpa cmp_a 0 10f
ccmpb cmp_b 0 10f
clclk lclk 0 10f
xdelay idelay idelay 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.save v(xcore.ramp_a) v(xcore.ramp_b) v(start_a) v(start_b) v(vdac_a) v(vdac_b) v(cmp_a) v(cmp_b) v(vdd) v(vref) i(vvdd) i(vvref)
.tran 10p 200n 0 50p

.control
run
set wr_singlescale
set wr_vecnames
wrdata ramp_wave.txt v(xcore.ramp_a) v(xcore.ramp_b) v(start_a) v(start_b) v(vdac_a) v(vdac_b) v(cmp_a) v(cmp_b) v(vdd) v(vref)
meas tran vdd_current avg i(vvdd) from=184n to=200n
meas tran vref_current avg i(vvref) from=184n to=200n
.endc
.end
