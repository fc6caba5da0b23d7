* Two reset-to-VREF ramp capacitors taking turns on one steered, cascoded sink

.subckt ramp start_a start_b sel_a nbias ncasc vref cin vdd vss
* in start_a start_b: ramp A or B while high; in sel_a: turn, high for A; in nbias ncasc: sink bias; in vref: reset level; out cin: comparator input; supply vdd vss

* Start buffering
XMia_p start_an start_a vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ about 40 fF of driver and dummy gates, one stage to the steering gate
XMia_n start_an start_a vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ about 40 fF of driver and dummy gates, one stage to the steering gate
XMib_p start_bn start_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ same as side A
XMib_n start_bn start_b vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same as side A

* Reset drive, high while the capacitor ramps
XMra_p reset_a start_an vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=16.68u pd=8.68u $ turns the 16 um switch and the dummy gate group over within one stage
XMra_n reset_a start_an vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ turns the switch back on after the ramp
XMrb_p reset_b start_bn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=16.68u pd=8.68u $ same as side A
XMrb_n reset_b start_bn vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as side A

* Steering gates from VREF
* The steering inverters run from vref, so the common source sits a gate voltage below VREF
* and under the comparison window at every corner. Each gate rises fast and falls slowly, and
* the dummy gate switches one stage after the capacitor gates, so at every change one device
* already conducts before the other lets go. The capacitor gate must be fully up before the
* dummy gate falls, or the common source dips and the sink drain takes a few hundred
* picoseconds to recover, which bends the start of the ramp.
XMsa_p steer_a start_an vref vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ fast rise starts the ramp
XMsa_n steer_a start_an vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ slower fall than rise, the dummy takes over first
XMsb_p steer_b start_bn vref vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ same as side A
XMsb_n steer_b start_bn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as side A
XMsd_pa1 steer_mid1 reset_a vref vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ two in series, fast rise at the end of a ramp
XMsd_pb1 steer_d reset_b steer_mid1 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as XMsd_pa1
XMsd_pb2 steer_mid2 reset_b vref vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ the same stack with the order swapped, so A and B see the same gate
XMsd_pa2 steer_d reset_a steer_mid2 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as XMsd_pb2
XMsd_na steer_d reset_a vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ falls once the capacitor side is fully on
XMsd_nb steer_d reset_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ falls once the capacitor side is fully on

* Reset switches, on while the start is low
* Each capacitor has two periods to return to VREF, so a quarter of a single ramp's switch does.
XMreset_a cap_a reset_a vref vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ 0.5 V back to within 0.5 mV of VREF in about 1 ns
XMreset_b cap_b reset_b vref vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ same as side A
* Half-size dummies, gated one stage ahead of the switches, take back most of the charge that
* the switches release onto the capacitors as they open.
XMcancel_a cap_a start_an cap_a vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ half of XMreset_a, source and drain both on the capacitor
XMcancel_b cap_b start_bn cap_b vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same as side A
XMreset_d rampb vss vref vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ always on, RAMPB needs no exact level

* Steering group
XMpa cap_a steer_a cs vss sg13_lv_nmos w=16u l=0.3u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ longer than minimum for its lower threshold, lifting the common source
XMpb cap_b steer_b cs vss sg13_lv_nmos w=16u l=0.3u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ identical to XMpa, equal slopes
XMpd rampb steer_d cs vss sg13_lv_nmos w=16u l=0.3u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ identical dummy side

* Cascoded sink, five units of I_track
XMc cs ncasc sink vss sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ cascode, 0.1 V saturation at 240 uA
XMk1 sink nbias vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ sink unit, matches the track diode
XMk2 sink nbias vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ sink unit
XMk3 sink nbias vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ sink unit
XMk4 sink nbias vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ sink unit
XMk5 sink nbias vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ sink unit

* Ramp capacitors, one 300 fF unit each
XCa cap_a vss cap_cmim w=14.1u l=14.1u $ C_A
XCb cap_b vss cap_cmim w=14.1u l=14.1u $ C_B, same unit as C_A
XCd rampb vss cap_cmim w=14.1u l=14.1u $ RAMPB dummy unit

* Hand-over from sel_a
* CIN is held at VREF by its precharge switch whenever neither capacitor ramps, so the turn
* can move CIN from the old capacitor to the next one at any time between two ramps. The
* gate of the old side opens two stages after sel_a changes, and the new side closes two or
* three stages later, once CIN alone has been precharged, so the two capacitors are never
* joined and the next one takes no charge from CIN.
XMh1_p turn_n sel_a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ turn, inverted
XMh1_n turn_n sel_a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turn, inverted
XMh5_p sel_late turn_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ delayed turn, true polarity
XMh5_n sel_late turn_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ delayed turn, true polarity
XMh6_p sel_late_n sel_late vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ delayed turn, inverted
XMh6_n sel_late_n sel_late vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ delayed turn, inverted

* Gate enables, NAND of the turn and the delayed turn
XMga_p1 link_an sel_a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cuts side A at once when sel_a falls, drives the 24 um gate PMOS
XMga_p2 link_an sel_late vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ parallel pull-up
XMga_n1 link_an sel_a ga vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pull-down, doubled
XMga_n2 ga sel_late vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pull-down, doubled
XMgb_p1 link_bn turn_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cuts side B at once when sel_a rises, drives the 24 um gate PMOS
XMgb_p2 link_bn sel_late_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ parallel pull-up
XMgb_n1 link_bn turn_n gb vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pull-down, doubled
XMgb_n2 gb sel_late_n vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pull-down, doubled
XMla_p link_a link_an vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the gate NMOS
XMla_n link_a link_an vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the gate NMOS
XMlb_p link_b link_bn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as side A
XMlb_n link_b link_bn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as side A

* Precharge drive, low while neither capacitor ramps
XMpc_p1 precharge_n start_an vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ ends the precharge as ramp A starts
XMpc_p2 precharge_n start_bn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ ends the precharge as ramp B starts
XMpc_n1 precharge_n start_an pn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-down, precharge once both ramps have ended
XMpc_n2 pn start_bn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-down, doubled

* CIN gates and precharge
* The gate PMOS wells sit at VREF. A well tied to the capacitor side removes the body effect,
* but the precharge then lifts CIN above the old capacitor and forward-biases that well, which
* holds CIN about 0.25 V low and lets the next capacitor take charge from it.
XMta_n cap_a link_a cin vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ conducts below 0.6 V, after the crossing
XMta_p cap_a link_an cin vref sg13_lv_pmos w=24u l=0.13u ng=3 as=5.44p ad=10.88p ps=33.36u pd=50.04u $ wide, so its resistance and the lag of CIN change little across the window
XMtb_n cap_b link_b cin vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as side A
XMtb_p cap_b link_bn cin vref sg13_lv_pmos w=24u l=0.13u ng=3 as=5.44p ad=10.88p ps=33.36u pd=50.04u $ same as side A
XMpre cin precharge_n vref vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ CIN alone from 0.45 V to VREF in the 50 ps between the two gates; its kick as it opens at the start is the same every cycle

* Bias line decoupling
* The common source and the sink drain move at every steering change and couple into the
* high-impedance bias lines through the cascode and sink gates. These capacitors hold them.
XCn nbias vss cap_cmim w=14.1u l=14.1u $ 300 fF on the sink gate line
XCk ncasc vss cap_cmim w=14.1u l=14.1u $ 300 fF on the cascode gate line

* Local VREF reservoir for the reset and steering current
XCv vref vss cap_cmim w=25u l=25u $ about 0.95 pF

* Wiring
Cwa cap_a vss 4f
Cwb cap_b vss 4f
Cwd rampb vss 4f
Cwi cin vss 4f
Cws cs vss 3f
Cwga steer_a vss 3f
Cwgb steer_b vss 3f
Cwgd steer_d vss 3f
Cwra reset_a vss 3f
Cwrb reset_b vss 3f
Cwla link_a vss 2f
Cwlan link_an vss 2f
Cwlb link_b vss 2f
Cwlbn link_bn vss 2f
Cwp precharge_n vss 2f
.ends ramp
