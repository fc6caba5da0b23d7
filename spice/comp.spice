* NMOS-input comparator: resistor-loaded preamplifier, mirror-loaded second stage, inverters

.subckt comp ramp vdac ncomp cmpout vdd vss

* Preamplifier
* Resistor loads hold the pair's drains within 0.25 V of the supply, so the pair stays saturated
* with RAMP at VREF and a 1.08 V supply, where a PMOS mirror load would put it in triode.
XMt tail ncomp vss vss sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ four times the bias diode, 96 uA
XM1 da ramp tail vss sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ longer than minimum, its lower threshold keeps the tail saturated at 0.758 V
XM2 db vdac tail vss sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches XM1
XR1 vdd da vss rppd w=1u l=15u b=0 $ about 4 kohm, gain near 2
XR2 vdd db vss rppd w=1u l=15u b=0 $ matches XR1

* Second stage
* Its tail sits a gate voltage below the preamplifier outputs, and x cannot fall below it. The
* inverter threshold must stay above that floor at 1.32 V, fast and hot, which sets the 3 um
* pair width and the 4 kohm loads.
XMt2 tail2 ncomp vss vss sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ three times the bias diode, 72 uA
XM5 dc da tail2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ short for speed, its offset is divided by the preamplifier gain
XM6 x db tail2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches XM5
XM7 dc dc vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ mirror diode
XM8 x dc vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ mirror output

* Output inverters
XMi1_p o1 x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ threshold near 0.6 V, above the floor of x
XMi1_n o1 x vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ threshold near 0.6 V, light load on x
XMi2_p cmpout o1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the multiplexer and wiring
XMi2_n cmpout o1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the multiplexer and wiring

* Bias line decoupling against the tails' drain swings
XCn ncomp vss cap_cmim w=8u l=8u $ about 100 fF

Cwo cmpout vss 4f
.ends comp
