* Comparator delay across the comparison window

.include ../spice/comp.spice

vvdd vdd 0 {vdd}

* Bias as in the core: 24 uA into a copy of the tracking block's comparator diode, fed from
* its own supply so that current_ua counts the comparator alone
vbiassupply biassupply 0 {vdd}
ibias biassupply ncomp dc 24u
xbias ncomp ncomp 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cbias ncomp 0 10f

* Ramp: held at 1.0 V, then 0.8 mV/ps down to 0.55 V and back, every 2 ns
vramp ramps 0 pwl(0 1.0 1n 1.0 1.5625n 0.55 1.9n 0.55 1.95n 1.0 3n 1.0 3.5625n 0.55 3.9n 0.55 3.95n 1.0 5n 1.0 5.5625n 0.55 5.9n 0.55 5.95n 1.0 7n 1.0)
rramp ramps ramp 50
cramp ramp 0 300f

* Threshold at the top, middle and bottom taps behind the string's output resistance
vdacs vdacs 0 pwl(0 0.952 2.5n 0.952 2.6n 0.855 4.5n 0.855 4.6n 0.758)
rdac vdacs vdac 1.5k
cdac vdac 0 20f

xcomp ramp vdac ncomp cmpout vdd 0 comp

* Multiplexer gate input and wiring
cload cmpout 0 10f

.save v(ramp) v(vdac) v(cmpout) v(vdd) i(vvdd)
.tran 10p 7.5n

.control
run
let half = 0.5*v(vdd)[0]

* Each delay runs from the crossing at the comparator's own inputs to cmpout at half supply
meas tran cross_top when v(ramp)=v(vdac) fall=1 td=1n
meas tran out_top when v(cmpout)=$&half rise=1 td=1n
meas tran cross_mid when v(ramp)=v(vdac) fall=1 td=3n
meas tran out_mid when v(cmpout)=$&half rise=1 td=3n
meas tran cross_bottom when v(ramp)=v(vdac) fall=1 td=5n
meas tran out_bottom when v(cmpout)=$&half rise=1 td=5n
let delay_top = (out_top - cross_top)*1e12
let delay_mid = (out_mid - cross_mid)*1e12
let delay_bottom = (out_bottom - cross_bottom)*1e12
let delay_change = delay_top - delay_bottom

* Recovery: RAMP back above VDAC to cmpout at half supply, which the multiplexer needs before
* the next crossing
meas tran up_top when v(ramp)=v(vdac) rise=1 td=1.7n
meas tran low_top when v(cmpout)=$&half fall=1 td=1.7n
meas tran up_mid when v(ramp)=v(vdac) rise=1 td=3.7n
meas tran low_mid when v(cmpout)=$&half fall=1 td=3.7n
meas tran up_bottom when v(ramp)=v(vdac) rise=1 td=5.7n
meas tran low_bottom when v(cmpout)=$&half fall=1 td=5.7n
let recovery_top = (low_top - up_top)*1e12
let recovery_mid = (low_mid - up_mid)*1e12
let recovery_bottom = (low_bottom - up_bottom)*1e12

meas tran ivdd avg i(vvdd) from=1n to=7n
let current = -ivdd*1e6

echo delay_top_ps = $&delay_top
echo delay_mid_ps = $&delay_mid
echo delay_bottom_ps = $&delay_bottom
echo delay_change_ps = $&delay_change
echo recovery_top_ps = $&recovery_top
echo recovery_mid_ps = $&recovery_mid
echo recovery_bottom_ps = $&recovery_bottom
echo current_ua = $&current
.endc
.end
