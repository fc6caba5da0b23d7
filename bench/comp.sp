* Comparator delay, pulse and recovery across the comparison window

.include ../spice/comp.spice

vvdd vdd 0 {vdd}

* Bias as in the core: 24 uA into a copy of the tracking block's comparator diode, fed from
* its own supply so that current_ua counts the comparator alone
vbiassupply biassupply 0 {vdd}
ibias biassupply ncomp dc 24u
xbias ncomp ncomp 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cbias ncomp 0 10f

* CIN as the ramp delivers it, one cycle a nanosecond: from 1.0 V at 0.8 mV/ps until 300 ps
* after the crossing, held for 100 ps while the turn changes, then precharged back to 1.0 V
* in 50 ps. Three cycles at the top tap, then three at the bottom tap, then a ramp that stays
* far below the bottom tap for 700 ps, which must give one pulse only.
vcin cins 0 pwl(0 1.0
+ 1n 1.0 1.36n 0.712 1.46n 0.712 1.51n 1.0
+ 2n 1.0 2.36n 0.712 2.46n 0.712 2.51n 1.0
+ 3n 1.0 3.36n 0.712 3.46n 0.712 3.51n 1.0
+ 4n 1.0 4.6n 0.52 4.7n 0.52 4.75n 1.0
+ 5n 1.0 5.6n 0.52 5.7n 0.52 5.75n 1.0
+ 6n 1.0 6.6n 0.52 6.7n 0.52 6.75n 1.0
+ 8n 1.0 8.8n 0.36 9.5n 0.36 9.55n 1.0 10n 1.0)
rcin cins cin 200
ccin cin 0 20f

* Threshold at the top tap for two cycles, then at the bottom tap, behind the string
vdacs vdacs 0 pwl(0 0.952 3.8n 0.952 3.85n 0.758)
rdac vdacs vdac 1k
cdac vdac 0 20f

xcomp cin vdac ncomp cmpout vdd 0 comp

* Multiplexer gate input and wiring
cload cmpout 0 10f

.save v(cin) v(vdac) v(cmpout) v(xcomp.x) v(xcomp.o1) v(xcomp.e2) v(xcomp.e3) v(vdd) i(vvdd)
.tran 10p 10n 0 10p

.control
run
let half = 0.5*v(vdd)[0]

* Delay from the crossing at the comparator's own inputs to cmpout at half supply, second
* cycle at each tap
meas tran cross_top when v(cin)=v(vdac) fall=1 td=2n
meas tran out_top when v(cmpout)=$&half rise=1 td=2n
meas tran end_top when v(cmpout)=$&half fall=1 td=2n
meas tran cross_bottom when v(cin)=v(vdac) fall=1 td=5n
meas tran out_bottom when v(cmpout)=$&half rise=1 td=5n
meas tran end_bottom when v(cmpout)=$&half fall=1 td=5n
let delay_top = (out_top - cross_top)*1e12
let delay_bottom = (out_bottom - cross_bottom)*1e12
let delay_change = delay_top - delay_bottom
let width_top = (end_top - out_top)*1e12
let width_bottom = (end_bottom - out_bottom)*1e12

* Recovery: CIN back within 10 mV of VREF to the output stage armed again, that is o1 back
* above half supply, e3 below it and the delay chain's e2 above it, after which the next
* crossing makes a full pulse. The margin runs to the next crossing, which comes 550 ps after
* CIN is back at either tap.
meas tran back_top when v(cin)=0.99 rise=1 td=2n
meas tran o1_top when v(xcomp.o1)=$&half rise=1 td=$&back_top
meas tran e3_top when v(xcomp.e3)=$&half fall=1 td=$&back_top
meas tran e2_top when v(xcomp.e2)=$&half rise=1 td=$&back_top
let armed_top = max(max(o1_top, e3_top), e2_top)
meas tran next_top when v(cin)=v(vdac) fall=1 td=3n
meas tran back_bottom when v(cin)=0.99 rise=1 td=5n
meas tran o1_bottom when v(xcomp.o1)=$&half rise=1 td=$&back_bottom
meas tran e3_bottom when v(xcomp.e3)=$&half fall=1 td=$&back_bottom
meas tran e2_bottom when v(xcomp.e2)=$&half rise=1 td=$&back_bottom
let armed_bottom = max(max(o1_bottom, e3_bottom), e2_bottom)
meas tran next_bottom when v(cin)=v(vdac) fall=1 td=6n
let recovery_top = (armed_top - back_top)*1e12
let recovery_bottom = (armed_bottom - back_bottom)*1e12
let margin_top = (next_top - armed_top)*1e12
let margin_bottom = (next_bottom - armed_bottom)*1e12

* Long stay below the threshold: from 100 ps after the first pulse has ended until CIN is
* back, cmpout must stay low, and so must o1, which a sagging x can lift towards a second
* pulse before cmpout shows it
meas tran end_long when v(cmpout)=$&half fall=1 td=8n
let quiet_long = end_long + 100e-12
meas tran hold_peak max v(cmpout) from=$&quiet_long to=9.55n
meas tran hold_o1_peak max v(xcomp.o1) from=$&quiet_long to=9.55n

meas tran ivdd avg i(vvdd) from=1n to=7n
let current = -ivdd*1e6

echo delay_top_ps = $&delay_top
echo delay_bottom_ps = $&delay_bottom
echo delay_change_ps = $&delay_change
echo width_top_ps = $&width_top
echo width_bottom_ps = $&width_bottom
echo recovery_top_ps = $&recovery_top
echo recovery_bottom_ps = $&recovery_bottom
echo margin_top_ps = $&margin_top
echo margin_bottom_ps = $&margin_bottom
echo hold_peak_v = $&hold_peak
echo hold_o1_peak_v = $&hold_o1_peak
echo current_ua = $&current
.endc
.end
