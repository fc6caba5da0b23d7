* NMOS-input comparator: resistor-loaded preamplifier, mirror-loaded second stage, pulse output

.subckt comp cin vdac ncomp cmpout vdd vss
* in cin: ramp input; in vdac: threshold; in ncomp: bias diode gate; out cmpout: pulse after each crossing; supply vdd vss

* Preamplifier
* Resistor loads hold the pair's drains within 0.25 V of the supply, so the pair stays saturated
* with CIN at VREF and a 1.08 V supply, where a PMOS mirror load would put it in triode.
XMt tail ncomp vss vss sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ four times the bias diode, 96 uA
XM1 da cin tail vss sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ longer than minimum, its lower threshold keeps the tail saturated at 0.758 V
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

* Output pulse
* cmpout is the NOR of the inverted second-stage output and a copy of it delayed by three
* stages, so it falls by itself after the delay and stays low while x stays high, which it
* does until CIN is back above VDAC.
XMi1_p o1 x vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ with XMi1_n a threshold near 0.4 V, above the floor of x
XMi1_n o1 x vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ with XMi1_p a threshold near 0.4 V, just above the floor of x, for an early edge
* The delay stages are skewed: their edges that end a pulse are slow and set its width, and
* their edges that rearm the output are fast, which shortens the recovery.
XMe1_p e1 o1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ slow edge, pulse width
XMe1_n e1 o1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ fast edge, rearm
XMe2_p e2 e1 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fast edge, rearm
XMe2_n e2 e1 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u $ slow edge, pulse width
XMe3_p e3 e2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ slow edge, pulse width
XMe3_n e3 e2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ fast edge, rearm
* After the pulse a 54 uA pull-down on x helps the second stage return it low once CIN is back
* above VDAC. While CIN stays below, the mirror's full 72 uA holds x high and no second pulse
* follows.
XMrs x e3 rs vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ on from the end of the pulse until the output is rearmed
XMrc rs ncomp vss vss sg13_lv_nmos w=9u l=0.5u as=3.06p ad=3.06p ps=18.68u pd=18.68u $ 54 uA, three quarters of the mirror's full current
XMo_pa on e3 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pull-up, doubled
XMo_pb cmpout o1 on vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pull-up, doubled
XMo_na cmpout o1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the multiplexer and wiring
XMo_nb cmpout e3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ returns the output low after the delay
Cwe1 e1 vss 3f
Cwe2 e2 vss 3f

* Bias line decoupling against the tails' drain swings
XCn ncomp vss cap_cmim w=8u l=8u $ about 100 fF

Cwo cmpout vss 4f
.ends comp
