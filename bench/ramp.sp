* Core from power-up: two-capacitor ramp, swing and settling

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

* Threshold at the code-31 tap behind the string's output resistance, so every ramp crosses
* the whole window, then at the code-0 tap for the last four cycles
vdacs vdacs 0 pwl(0 0 2n 0.758 395.9n 0.758 396n 0.952)
rdac vdacs vdac 1k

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
* Each ck0 rise starts a ramp 190 ps later on the capacitor whose turn it is, as the
* multiplexer does at tt, the first cmpout rise ends the running ramp 60 ps later, and the turn
* changes 60 ps after each ck90 rise, a quarter period after the start. Each capacitor has its
* own run flip-flop, so the clear of a late crossing never ends the next ramp. The turn starts
* low, so B ramps first.
aclocks [ck0 cmpout ck90] [ck0_d cmpout_d ck90_d] threshold
.model threshold adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
aone one high
.model high d_pullup(load=0)
* The clear is an 80 ps pulse from the rising edge of cmpout.
acmplate cmpout_d cmpout_late_n edgedelay
.model edgedelay d_inverter(rise_delay=80p fall_delay=80p)
aclear [cmpout_d cmpout_late_n] edge_clear clearpath
.model clearpath d_and(rise_delay=60p fall_delay=60p)
* A ramp still running 150 ps after the next ck0 edge, where the multiplexer's next window
* clears it, is ended there by a 20 ps pulse, which is over before the next start. During
* start-up the comparator can pass its threshold before its bias is up and then gives no edge.
ackstale ck0_d ck0_stale lateclock
.model lateclock d_buffer(rise_delay=150p fall_delay=150p)
astalelate ck0_stale ck0_stale_late_n staledelay
.model staledelay d_inverter(rise_delay=20p fall_delay=20p)
astale [ck0_stale ck0_stale_late_n] stale_pulse pulsegate
.model pulsegate d_and(rise_delay=1p fall_delay=1p)
aclearany [edge_clear stale_pulse] clear anyclear
.model anyclear d_or(rise_delay=1p fall_delay=1p)
aturn one ck90_d NULL NULL turn NULL turnflop
.model turnflop d_tff(clk_delay=60p rise_delay=1p fall_delay=1p ic=0)
aturnn turn turn_n invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
aenda [clear start_a_d] clear_a gate
aendb [clear start_b_d] clear_b gate
.model gate d_and(rise_delay=1p fall_delay=1p)
aruna turn ck0_d NULL clear_a start_a_d NULL runflop
arunb turn_n ck0_d NULL clear_b start_b_d NULL runflop
.model runflop d_dff(clk_delay=190p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
adrive [start_a_d start_b_d turn] [start_a_n start_b_n sel_a_n] drive
.model drive dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
estart_a sa 0 start_a_n 0 {vdd}
estart_b sb 0 start_b_n 0 {vdd}
esel_a ss 0 sel_a_n 0 {vdd}
rstart_a sa start_a 100
rstart_b sb start_b 100
rsel_a ss sel_a 100

xcore ck0 ck90 ck180 ck270 start_a start_b sel_a vdac vfb vref cmpout idelay lclk vdd 0 core

* Loads: multiplexer input on cmpout, logic clock input on lclk, on-time diode on idelay
ccmp cmpout 0 10f
clclk lclk 0 10f
xdelay idelay idelay 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.save v(xcore.cin) v(xcore.xramp.cap_a) v(xcore.xramp.cap_b) v(start_a) v(start_b) v(sel_a) v(vdac) v(cmpout) v(vdd) v(vref) i(vvdd) i(vvref)
.tran 10p 400n 0 20p

.control
run
set wr_singlescale
set wr_vecnames
wrdata ramp_wave.txt v(xcore.cin) v(xcore.xramp.cap_a) v(xcore.xramp.cap_b) v(start_a) v(start_b) v(sel_a) v(vdac) v(cmpout) v(vdd) v(vref)
meas tran vdd_current avg i(vvdd) from=384n to=400n
meas tran vref_current avg i(vvref) from=384n to=400n
.endc
.end
