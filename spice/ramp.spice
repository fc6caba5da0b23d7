* Two reset-to-VREF ramp capacitors taking turns on one steered, cascoded sink

.subckt ramp start_a start_b sel_a nbias ncasc vref cin vdd vss
* in start_a start_b: ramp A or B while high; in sel_a: turn, high for A; in nbias ncasc: sink bias; in vref: reset level; out cin: comparator input; supply vdd vss

* Start buffering
XMia_p start_an start_a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ about 80 fF of steering, dummy and hand-over gates
XMia_n start_an start_a vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=16.68u pd=8.68u $ about 80 fF of steering, dummy and hand-over gates
XMib_p start_bn start_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ same as side A
XMib_n start_bn start_b vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=16.68u pd=8.68u $ same as side A
XMir_pa reset_an start_a vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ reset path apart from the steering path, about 70 fF of switch and driver gates
XMir_na reset_an start_a vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=16.68u pd=8.68u $ fast rise turns the NMOS switch on as the ramp ends
XMir_pb reset_bn start_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ same as side A
XMir_nb reset_bn start_b vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=16.68u pd=8.68u $ same as side A

* Dummy steering drive, high while the capacitor ramps
XMra_p reset_a start_an vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=16.68u pd=8.68u $ turns the dummy gate group over one stage after the capacitor gate
XMra_n reset_a start_an vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMra_p
XMrb_p reset_b start_bn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=16.68u pd=8.68u $ same as side A
XMrb_n reset_b start_bn vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as side A

* Reset switch drive, high while the capacitor ramps
XMqa_p hold_a reset_an vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u $ opens the 72 um switch at the start
XMqa_n hold_a reset_an vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ closes the 72 um switch soon after the ramp ends
XMqb_p hold_b reset_bn vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u $ same as side A
XMqb_n hold_b reset_bn vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ same as side A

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
* The old capacitor must be back at VREF, and its reset current gone from VREF, before the
* other capacitor starts, about 200 ps after the comparator edge of code 31 at tt. The NMOS
* takes the low part of the return one stage early, and the PMOS settles the rest.
XMreset_a cap_a hold_a vref vdd sg13_lv_pmos w=72u l=0.13u ng=6 as=14.28p ad=12.24p ps=87.16u pd=74.56u $ about 60 ohm near VREF, a time constant near 30 ps on the ramp node
XMresetn_a vref reset_an cap_a vss sg13_lv_nmos w=12u l=0.13u ng=2 as=2.04p ad=4.08p ps=12.68u pd=25.36u $ strong below 0.7 V, nearly off at VREF so its opening kick is small
XMreset_b cap_b hold_b vref vdd sg13_lv_pmos w=72u l=0.13u ng=6 as=14.28p ad=12.24p ps=87.16u pd=74.56u $ same as side A
XMresetn_b vref reset_bn cap_b vss sg13_lv_nmos w=12u l=0.13u ng=2 as=2.04p ad=4.08p ps=12.68u pd=25.36u $ same as side A
* Half-size dummies take back most of the charge that the PMOS switches release onto the
* capacitors as they open. Each is gated one stage after its switch: a dummy that turns on
* while the switch still conducts takes its charge from VREF instead.
XMcancel_a cap_a absorb_a cap_a vdd sg13_lv_pmos w=36u l=0.13u ng=4 as=8.16p ad=6.12p ps=54.72u pd=37.36u $ half of XMreset_a, source and drain both on the capacitor
XMcancel_b cap_b absorb_b cap_b vdd sg13_lv_pmos w=36u l=0.13u ng=4 as=8.16p ad=6.12p ps=54.72u pd=37.36u $ same as side A
XMab_p absorb_a hold_a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ dummy gate drive
XMab_n absorb_a hold_a vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=16.68u pd=8.68u $ dummy gate drive, fast edge at the start
XMbb_p absorb_b hold_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as side A
XMbb_n absorb_b hold_b vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=16.68u pd=8.68u $ same as side A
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

* Hand-over
* A side is cut as soon as its own ramp ends or the turn leaves it, whichever comes first, and
* the next side closes once the turn has reached it, the old side is open and the old start is
* low. CIN is precharged to VREF whenever both starts are low or both sides are open, so it
* reaches the next capacitor at VREF in either order of sel_a and the end of the ramp, and the
* two capacitors are never joined.
XMh1_p turn_n sel_a vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ turn, inverted, side B logic
XMh1_n turn_n sel_a vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ turn, inverted, side B logic

* Ramp flags, high from the start of a side's ramp until the other side closes
* Each flag is a dynamic node that need hold only from the end of the ramp until the other
* side closes, a few hundred picoseconds. A weak pull-down clears it at power-up.
XMua_p1 done_a start_an ua vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sets the flag while ramp A runs
XMua_p2 ua turn_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ only on side A's turn, so the clear never fights it
XMua_n done_a link_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears the flag once side B has closed, after side A is cut
XMua_k done_a vdd vss vss sg13_lv_nmos w=0.15u l=4u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ about 1 uA, holds the flag for over a nanosecond
XMub_p1 done_b start_bn ub vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as side A
XMub_p2 ub sel_a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as side A
XMub_n done_b link_a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as side A
XMub_k done_b vdd vss vss sg13_lv_nmos w=0.15u l=4u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ same as side A

* Gate enables
* enable_an is low for sel_a, side B open and start_b low. Waiting for the other side's gate
* PMOS to open keeps the two capacitors apart when sel_a and the end of the ramp come close
* together.
XMga_p1 enable_an sel_a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cuts side A when the turn leaves it
XMga_p2 enable_an link_bn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds side A open while side B is closed
XMga_p3 enable_an start_bn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds side A open while B ramps
XMga_n1 enable_an sel_a ga1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ series pull-down, tripled, the turn last and nearest the output
XMga_n2 ga1 link_bn ga2 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ series pull-down, tripled
XMga_n3 ga2 start_bn vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ series pull-down, tripled
XMgb_p1 enable_bn turn_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as side A
XMgb_p2 enable_bn link_an vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as side A
XMgb_p3 enable_bn start_an vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as side A
XMgb_n1 enable_bn turn_n gb1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ same as side A
XMgb_n2 gb1 link_an gb2 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ same as side A
XMgb_n3 gb2 start_an vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ same as side A

* Gate drive
* link_a is high while enable_an is low, unless ramp A has ended, which cuts side A one stage
* after start_an without waiting for the turn. link_an then drives the 24 um gate PMOS, whose
* gate takes about 50 fF.
XMla_p1 link_a enable_an la vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ series pull-up, closes side A
XMla_p2 la start_an vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ series pull-up, ramp A running
XMla_p3 la done_a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ series pull-up, ramp A not yet run
XMla_n1 link_a enable_an vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ cuts side A when the enable falls away
XMla_n2 link_a start_an lk_a vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ series pair, cuts side A as ramp A ends
XMla_n3 lk_a done_a vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ series pair, cuts side A as ramp A ends
XMlan_p link_an link_a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ drives the 24 um gate PMOS
XMlan_n link_an link_a vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u $ drives the 24 um gate PMOS
XMlb_p1 link_b enable_bn lb vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ same as side A
XMlb_p2 lb start_bn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ same as side A
XMlb_p3 lb done_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ same as side A
XMlb_n1 link_b enable_bn vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same as side A
XMlb_n2 link_b start_bn lk_b vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ same as side A
XMlb_n3 lk_b done_b vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ same as side A
XMlbn_p link_bn link_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ same as side A
XMlbn_n link_bn link_b vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u $ same as side A

* Precharge drive, high while a side ramps with CIN joined to it
* The pull-up is a series pair for each side, so the precharge ends one stage after the
* start. A ramp with its side open (the turn has left it early) leaves the precharge on.
XMpc_p1 precharge_n start_an pua vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ series pair, ends the precharge as ramp A starts, 35 fF switch gate
XMpc_p2 pua link_an vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ series pair, side A closed
XMpc_p3 precharge_n start_bn pub vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ same as side A
XMpc_p4 pub link_bn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ same as side A
XMpc_n1 precharge_n start_an pn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ precharge once ramp A has ended or side A is open
XMpc_n2 precharge_n link_an pn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ precharge once ramp A has ended or side A is open
XMpc_n3 pn start_bn vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ and once ramp B has ended or side B is open
XMpc_n4 pn link_bn vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ and once ramp B has ended or side B is open

* CIN gates and precharge
* The gate PMOS wells sit at VREF. A well tied to the capacitor side removes the body effect,
* but the precharge then lifts CIN above the old capacitor and forward-biases that well, which
* holds CIN about 0.25 V low and lets the next capacitor take charge from it.
XMta_n cap_a link_a cin vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ conducts below 0.6 V, after the crossing
XMta_p cap_a link_an cin vref sg13_lv_pmos w=24u l=0.13u ng=3 as=5.44p ad=10.88p ps=33.36u pd=50.04u $ wide, so its resistance and the lag of CIN change little across the window
XMtb_n cap_b link_b cin vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as side A
XMtb_p cap_b link_bn cin vref sg13_lv_pmos w=24u l=0.13u ng=3 as=5.44p ad=10.88p ps=33.36u pd=50.04u $ same as side A
XMpre cin precharge_n vref vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=5.1p ad=4.08p ps=34.04u pd=25.36u $ CIN alone from the end of a ramp to VREF within about 100 ps; its kick as it opens at the start is the same every cycle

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
Cwha hold_a vss 4f
Cwhb hold_b vss 4f
Cwaa absorb_a vss 3f
Cwab absorb_b vss 3f
Cwla link_a vss 2f
Cwlan link_an vss 2f
Cwlb link_b vss 2f
Cwlbn link_bn vss 2f
Cwp precharge_n vss 2f
Cwsa start_an vss 3f
Cwsb start_bn vss 3f
Cwna reset_an vss 3f
Cwnb reset_bn vss 3f
Cwda done_a vss 2f
Cwdb done_b vss 2f
Cwea enable_an vss 1f
Cweb enable_bn vss 1f
.ends ramp
