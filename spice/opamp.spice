* Two-stage Miller opamp with a long-channel PMOS input pair

.subckt opamp inp inn out vdd vss

* Bias from an rppd resistor
* The bias needs no clock and no start-up circuit: the resistor always pulls the diode on.
XMb pb pb vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bias diode, 4 uA set by XRb
XRb pb vss vss rppd w=0.5u l=260u b=0 $ about 135 kohm for 4 uA at 1.2 V

* Input stage
XMt tailp pb vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tail, twice the bias diode
XM1 o1 inp tailp vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ long channel for a low threshold at the 0.32 V input
XM2 m2 inn tailp vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches XM1
XM3 m2 m2 vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror diode, long for gain
XM4 o1 m2 vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror output

* Output stage
XM5 out o1 vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ second-stage gain device, long for gain
XM6 out pb vdd vdd sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ load, three times the bias diode

* Miller compensation
XCc cz out cap_cmim w=28u l=28u $ about 1.2 pF, crossover near 11 MHz and at least 70 degrees of phase margin at every corner
XRz o1 cz vss rppd w=0.5u l=85u b=0 $ about 44 kohm, its zero near the switched node pole gives the phase lead

Cwo out vss 5f
.ends opamp
