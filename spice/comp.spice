* NMOS-input comparator: resistor-loaded preamplifier, mirror-loaded second stage, pulse output

.subckt comp cin vdac ncomp cmpout vdd vss
* in cin: ramp input; in vdac: threshold; in ncomp: bias diode gate; out cmpout: pulse after each crossing; supply vdd vss

* Preamplifier
* Resistor loads hold the pair's drains about 0.3 V below the supply, so the pair stays saturated
* with CIN at VREF and a 1.08 V supply, where a PMOS mirror load would put it in triode. A larger
* drop for more gain starves the second stage at 1.08 V, slow and cold. The pair stays
* single-finger, because two fingers of half the width raise the noise at its outputs by about
* 8% in this model.
* The tails copy the diode at half a micron, where the current still rises steeply with drain
* voltage. Their drains sit higher than the diode's, so at tt they carry 1.4 to 1.5 times the
* nominal ratio, less at the bottom tap and at ss_cold.
XMt tail ncomp vss vss sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ four times the bias diode, 96 uA
XM1 da cin tail vss sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ longer than minimum, its lower threshold keeps the tail saturated at 0.758 V
XM2 db vdac tail vss sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches XM1
XR1 vdd da vss rppd w=0.5u l=7.5u b=0 $ about 4 kohm, gain near 3; half width for a quarter of the body capacitance
XR2 vdd db vss rppd w=0.5u l=7.5u b=0 $ matches XR1

* Second stage
* Node x rests on the tail, a gate voltage below the lower preamplifier output, and the
* inverter behind it must switch above that floor at 1.32 V, fast and hot. Most of the delay is
* the climb of x from that floor to the inverter threshold, so the tail runs at one and a half
* times the preamplifier's current and x carries little besides the pair, the mirror and one
* inverter.
XMt2 tail2 ncomp vss vss sg13_lv_nmos w=24u l=0.5u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ six times the bias diode, 144 uA
XM5 dc da tail2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ short for speed, its offset is divided by the preamplifier gain
XM6 x db tail2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches XM5
XM7 dc dc vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ mirror diode, keeps XM5 saturated at the full tail current
XM8 x dc vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ mirror output, matches XM7

* Output pulse
* cmpout is the NOR of the inverted second-stage output o1 and e3, the inverse of e2, which
* rises three stages after o1 falls. The pulse thus ends by itself and cannot repeat while x
* stays high. o1 drives no series pull-up of e3, which keeps the firing edge light. When o1
* rises, its pull-down on e3 works against the pull-up from e2 until e2 follows two stages
* later; cmpout stays low meanwhile because o1 holds it.
XMi1_p o1 x vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ threshold above the floor of x at 1.32 V; strong enough to rearm quickly
XMi1_n o1 x vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ firing edge into the output NOR and the delay chain
XMe1_p e1 o1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ pulse width edge, also drives the reset switch; small load on o1
XMe1_n e1 o1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ rearm edge
XMe2_p e2 e1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ rearm edge
XMe2_n e2 e1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulse width edge
XMe3_p e3 e2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ ends the pulse through 8 fF of NOR inputs
XMe3_na e3 o1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ starts the rearm of e3 as soon as o1 rises
XMe3_nb e3 e2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds e3 low before the pulse
XMo_pa on e3 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ series pull-up, 14 fF of multiplexer input and wiring
XMo_pb cmpout o1 on vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ series pull-up on the output side, takes the firing edge
XMo_na cmpout o1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the output low while armed, small to keep o1 light
XMo_nb cmpout e3 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ returns the output low after the delay

* Reset of x
* From one stage after the firing edge until the output is armed again, a pull-down on x
* lowers its level while CIN stays below VDAC and speeds its fall once CIN is back, which sets
* the recovery at the top tap. It is held to about 0.8 of the mirror's full current, so x stays
* above the inverter threshold however long CIN stays below, and no second pulse follows. A
* larger sink recovers faster but lets x sag to the threshold at ss_cold.
XMrs x e1 rs vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch, on while e1 is high; narrow for little load on x
XMrc rs ncomp vss vss sg13_lv_nmos w=19u l=0.5u as=6.46p ad=6.46p ps=38.68u pd=38.68u $ about 0.8 of the second-stage tail
Cwe1 e1 vss 2f
Cwe2 e2 vss 2f

* Bias line decoupling against the tails' drain swings
XCn ncomp vss cap_cmim w=8u l=8u $ about 100 fF

Cwo cmpout vss 4f
.ends comp
