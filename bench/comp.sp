* Comparator delay, recovery, current, gain and input capacitance at the ends of the window

.include ../spice/comp.spice

vvdd vdd 0 {vdd}

* Bias as in the core: 24 uA into a copy of the tracking block's comparator diode, fed from
* its own supply so that current_ua counts the comparator alone
vbiassupply biassupply 0 {vdd}
ibias biassupply ncomp dc 24u
xbias ncomp ncomp 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cbias ncomp 0 10f

* Ramp input, one cycle every two nanoseconds, as each channel runs
* Each ramp falls from 1.00 V at 0.8 mV/ps until 400 ps past its crossing and is reset in
* 100 ps. Three cycles at tap 0 (crossing 60 ps after the start), then three at tap 31
* (crossing 302.5 ps after the start, running on to 0.438 V). The source steps down by the
* slope times 200 ohm and the node's 340 fF at each start, so that the node itself falls at
* the full slope from the start. vshift stays at zero in the transient and moves the ramp in
* the DC sweep for the gain.
vramp ramps shift pwl(0 1.0
+ 1000p 1.0 1001p 0.9456 1460p 0.5784 1560p 1.0
+ 3000p 1.0 3001p 0.9456 3460p 0.5784 3560p 1.0
+ 5000p 1.0 5001p 0.9456 5460p 0.5784 5560p 1.0
+ 7000p 1.0 7001p 0.9456 7702.5p 0.3844 7802.5p 1.0
+ 9000p 1.0 9001p 0.9456 9702.5p 0.3844 9802.5p 1.0
+ 11000p 1.0 11001p 0.9456 11702.5p 0.3844 11802.5p 1.0)
vshift shift 0 dc 0
rramp ramps rampr 200
vsense rampr ramp dc 0
cramp ramp 0 300f

* Threshold behind the tree, tap 0 until the third cycle has ended, then tap 31
vdacs vdacs dshift pwl(0 0.952 6.6n 0.952 6.65n 0.758)
vdshift dshift 0 dc 0
rdac vdacs vdac 1k
cdac vdac 0 20f

xcomp ramp vdac ncomp out vdd 0 comp

* Multiplexer gate input and wiring
cload out 0 10f

.save v(ramp) v(vdac) v(out) v(xcomp.da) v(xcomp.db) i(vsense) i(vvdd) v(vdd)
.tran 1p 13n 0 5p

.control
run
let half = 0.5*v(vdd)[0]

* Delay from the crossing at the comparator's pins to out at half supply, second cycle at
* each tap
meas tran cross_top when v(ramp)=v(vdac) fall=1 td=2.5n
meas tran out_top when v(out)=$&half rise=1 td=2.5n
meas tran cross_bottom when v(ramp)=v(vdac) fall=1 td=8.5n
meas tran out_bottom when v(out)=$&half rise=1 td=8.5n
let delay_top = (out_top - cross_top)*1e12
let delay_bottom = (out_bottom - cross_bottom)*1e12
let delay_change = delay_top - delay_bottom

* Slope of the ramp node over the 20 ps before each crossing, and the threshold's sag at the
* crossing, which the input pair draws through the tree's 1 kohm
let slope_from_top = cross_top - 20e-12
let slope_from_bottom = cross_bottom - 20e-12
meas tran vs_top find v(ramp) at=$&slope_from_top
meas tran vs_bottom find v(ramp) at=$&slope_from_bottom
meas tran vx_top find v(vdac) at=$&cross_top
meas tran vx_bottom find v(vdac) at=$&cross_bottom
let slope_top = (vs_top - vx_top)/20e-3
let slope_bottom = (vs_bottom - vx_bottom)/20e-3
let sag_top = (0.952 - vx_top)*1e3
let sag_bottom = (0.758 - vx_bottom)*1e3

* Return: the reset ramp back above the threshold to out below half supply
meas tran back_top when v(ramp)=v(vdac) rise=1 td=2.5n
meas tran low_top when v(out)=$&half fall=1 td=2.5n
meas tran back_bottom when v(ramp)=v(vdac) rise=1 td=8.5n
meas tran low_bottom when v(out)=$&half fall=1 td=8.5n
let return_top = (low_top - back_top)*1e12
let return_bottom = (low_bottom - back_bottom)*1e12
let return = max(return_top, return_bottom)

* While the ramp runs on below tap 31, and until the reset has brought it back near the
* threshold, out must stay high
let hold_from = out_bottom + 50e-12
meas tran hold_min min v(out) from=$&hold_from to=9.78n

* Input capacitance: the charge drawn through vsense while the ramp moves 20 mV, less the
* 300 fF of the bench, at the crossing and 100 mV above and below tap 31
meas tran ca_top when v(ramp)=0.962 fall=1 td=2.5n
meas tran cb_top when v(ramp)=0.942 fall=1 td=2.5n
meas tran q_top integ i(vsense) from=$&ca_top to=$&cb_top
meas tran ca_bottom when v(ramp)=0.768 fall=1 td=8.5n
meas tran cb_bottom when v(ramp)=0.748 fall=1 td=8.5n
meas tran q_bottom integ i(vsense) from=$&ca_bottom to=$&cb_bottom
meas tran ca_above when v(ramp)=0.868 fall=1 td=8.5n
meas tran cb_above when v(ramp)=0.848 fall=1 td=8.5n
meas tran q_above integ i(vsense) from=$&ca_above to=$&cb_above
meas tran ca_below when v(ramp)=0.668 fall=1 td=8.5n
meas tran cb_below when v(ramp)=0.648 fall=1 td=8.5n
meas tran q_below integ i(vsense) from=$&ca_below to=$&cb_below
let cin_top = (-q_top/0.02 - 300e-15)*1e15
let cin_bottom = (-q_bottom/0.02 - 300e-15)*1e15
let cin_above = (-q_above/0.02 - 300e-15)*1e15
let cin_below = (-q_below/0.02 - 300e-15)*1e15

meas tran ivdd avg i(vvdd) from=1n to=13n
let current = -ivdd*1e6

echo delay_top_ps = $&delay_top
echo delay_bottom_ps = $&delay_bottom
echo delay_change_ps = $&delay_change
echo return_top_ps = $&return_top
echo return_bottom_ps = $&return_bottom
echo return_ps = $&return
echo hold_min_v = $&hold_min
echo cin_top_ff = $&cin_top
echo cin_bottom_ff = $&cin_bottom
echo cin_above_ff = $&cin_above
echo cin_below_ff = $&cin_below
echo slope_top_mv_ps = $&slope_top
echo slope_bottom_mv_ps = $&slope_bottom
echo sag_top_mv = $&sag_top
echo sag_bottom_mv = $&sag_bottom
echo current_ua = $&current

* Preamplifier gain at the crossing, from DC sweeps of the ramp about each tap
dc vshift -0.088 -0.008 0.5m
let pdiff = v(xcomp.da) - v(xcomp.db)
let slope = -deriv(pdiff)
meas dc gain_top find slope when pdiff=0
echo gain_top = $&gain_top
alter vdshift dc = -0.194
dc vshift -0.282 -0.202 0.5m
let pdiff = v(xcomp.da) - v(xcomp.db)
let slope = -deriv(pdiff)
meas dc gain_bottom find slope when pdiff=0
echo gain_bottom = $&gain_bottom
.endc
.end
