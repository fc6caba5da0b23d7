* NMOS-input comparator: resistor-loaded preamplifier, mirror-loaded second stage, inverters

.subckt comp ramp vdac ncomp out vdd vss
* in ramp: own ramp capacitor; in vdac: own threshold; in ncomp: bias diode gate; out out: high while ramp is below vdac; supply vdd vss

* Preamplifier
* Resistor loads hold the pair's drains about 0.3 V below the supply, so the pair stays saturated
* with the ramp at VREF and a 1.08 V supply, where a PMOS mirror load would put it in triode.
* The stage must settle within the 60 ps between a ramp's start and its tap-0 crossing, or tap 0
* crosses with less lag than tap 31 and the delay changes across the window. A larger pair for
* less offset, or larger loads for more gain, slowed it beyond that. The tails copy the diode at
* half a micron, where the current still rises with drain voltage, so at tt they carry about 1.4
* times the nominal ratio.
XMt tail ncomp vss vss sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ three times the bias diode, 72 uA
XM1 da ramp tail vss sg13_lv_nmos w=12u l=0.4u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 4.8 um^2, as large as the settling allows; longer than minimum for a lower threshold at 0.758 V
XM2 db vdac tail vss sg13_lv_nmos w=12u l=0.4u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ matches XM1
XR1 vdd da vss rppd w=0.5u l=7.5u b=0 $ about 4 kohm, gain near 3; half width for a quarter of the body capacitance
XR2 vdd db vss rppd w=0.5u l=7.5u b=0 $ matches XR1

* Second stage
* Node x rests on the tail, a gate voltage below the lower preamplifier output, at up to 0.55 V
* at 1.32 V, fast and hot. The first inverter therefore switches near 0.7 V, well above that
* floor, so the output returns low once the ramp is reset.
XMt2 tail2 ncomp vss vss sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ four times the bias diode, 96 uA, sets the rise of x
XM5 dc da tail2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ short for speed, its offset is divided by the preamplifier gain
XM6 x db tail2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches XM5
XM7 dc dc vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ mirror diode, keeps XM5 saturated at the full tail current
XM8 x dc vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ mirror output, matches XM7

* Output
XMi1_p o1 x vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong pull-up puts the threshold near 0.7 V
XMi1_n o1 x vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ light load on x
XMo_p out o1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 fF of gate input and wiring
XMo_n out o1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of XMo_p for equal edges

* Bias line decoupling against the tails' drain swings
XCn ncomp vss cap_cmim w=8u l=8u $ about 100 fF

Cwx x vss 1f
Cwo out vss 4f
.ends comp
