* Comparator trip point against a threshold at mid window

.include ../spice/comp.spice

vvdd vdd 0 {vdd}

* Bias as in the core
vbiassupply biassupply 0 {vdd}
ibias biassupply ncomp dc 24u
xbias ncomp ncomp 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

vramp ramp 0 dc 0.855
vdac vdac 0 dc 0.855

xcomp ramp vdac ncomp out vdd 0 comp
cload out 0 10f

.control
* The sweep runs up through the threshold, so out falls once at the trip point. Its range
* covers more than five sigma of the offset budget either side.
dc vramp 0.825 0.885 0.05m
let half = 0.5*v(vdd)[0]
meas dc trip when v(out)=$&half fall=1
let offset = (trip - 0.855)*1e3
echo offset_mv = $&offset
.endc
.end
