* Two reset-to-VREF ramp capacitors taking turns on one steered, cascoded sink

.subckt ramp start_a start_b sel_a nbias ncasc vref cin vdd vss
* in start_a start_b: ramp A or B while high; in sel_a: turn, high for A; in nbias ncasc: sink bias; in vref: reset level; out cin: comparator input; supply vdd vss

* Start buffering
XMia_p start_an start_a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ about 80 fF of steering, dummy and hand-over gates
XMia_n start_an start_a vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=16.68u pd=8.68u $ about 80 fF of steering, dummy and hand-over gates
XMib_p start_bn start_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ same as side A
XMib_n start_bn start_b vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=16.68u pd=8.68u $ same as side A
XMir_pa reset_an start_a vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ reset path apart from the steering path, fast rise closes the switches as the ramp ends
XMir_na reset_an start_a vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ small, the opening at the start is slow on purpose
XMir_pb reset_bn start_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ same as side A
XMir_nb reset_bn start_b vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ same as side A

* Dummy steering drive, high while the capacitor ramps
* Like the capacitor gate, the dummy lets go only once the side is closed, so the sink keeps its
* path while a late side closes.
XMra_p1 reset_a start_an ra vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ two in series, turns the dummy gate group over one stage after the capacitor gate
XMra_p2 ra link_an vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ as XMra_p1, side A closed
XMra_n1 reset_a start_an vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMra_p1
XMra_n2 reset_a link_an vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMra_p2
XMrb_p1 reset_b start_bn rb vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ same as side A
XMrb_p2 rb link_bn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ same as side A
XMrb_n1 reset_b start_bn vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as side A
XMrb_n2 reset_b link_bn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as side A

* Reset switch drive, high while the capacitor ramps
* The switch opens only once the side is closed too. Closing the CIN gates pulls about 20 fC
* of channel charge, which the closed switch must supply, not a floating capacitor.
XMqa_p1 hold_a reset_an qa vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u $ two in series, opens the 72 um switch at the start, slower than it closes
XMqa_p2 qa link_an vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u $ as XMqa_p1, and only once side A is closed
XMqa_n2 hold_a link_an vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the switch closed while side A is open
XMqa_n hold_a reset_an vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=5.1p ad=4.08p ps=34.04u pd=25.36u $ closes the 72 um switch fast after the ramp ends
XMqb_p1 hold_b reset_bn qb vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u $ same as side A
XMqb_p2 qb link_bn vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u $ same as side A
XMqb_n2 hold_b link_bn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as side A
XMqb_n hold_b reset_bn vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=5.1p ad=4.08p ps=34.04u pd=25.36u $ same as side A

* Steering gates from VREF
* The steering inverters run from vref, so the common source sits a gate voltage below VREF
* and under the comparison window at every corner. Each gate rises fast and falls slowly, and
* the dummy gate switches one stage after the capacitor gates, so at every change one device
* already conducts before the other lets go. The capacitor gate must be fully up before the
* dummy gate falls, or the common source dips and the sink drain takes a few hundred
* picoseconds to recover, which bends the start of the ramp. A capacitor gate rises only once
* its side is closed, so a ramp never leaves VREF before CIN has joined it, even after a lost
* comparator edge.
XMsa_p1 steer_a start_an sa vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=5.1p ad=4.08p ps=34.04u pd=25.36u $ two in series, fast rise starts the ramp
XMsa_p2 sa link_an vref vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=5.1p ad=4.08p ps=34.04u pd=25.36u $ as XMsa_p1, and only once side A is closed
XMsa_n1 steer_a start_an vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ slower fall than rise, the dummy takes over first
XMsa_n2 steer_a link_an vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMsa_n1
XMsb_p1 steer_b start_bn sb vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=5.1p ad=4.08p ps=34.04u pd=25.36u $ same as side A
XMsb_p2 sb link_bn vref vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=5.1p ad=4.08p ps=34.04u pd=25.36u $ same as side A
XMsb_n1 steer_b start_bn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as side A
XMsb_n2 steer_b link_bn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as side A
XMsd_pa1 steer_mid1 reset_a vref vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ two in series, fast rise at the end of a ramp
XMsd_pb1 steer_d reset_b steer_mid1 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as XMsd_pa1
XMsd_pb2 steer_mid2 reset_b vref vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ the same stack with the order swapped, so A and B see the same gate
XMsd_pa2 steer_d reset_a steer_mid2 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as XMsd_pb2
XMsd_na steer_d reset_a vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ falls once the capacitor side is fully on
XMsd_nb steer_d reset_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ falls once the capacitor side is fully on

* Reset switches, on while the start is low
* The old capacitor must be back at VREF, and its reset current gone from VREF, before the
* other capacitor starts, which after code 31 is only about 300 ps after its start falls at
* tt. The switch drive is therefore fast to close and slow to open, and the NMOS takes the
* low part of the return one stage early, while the PMOS settles the rest.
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
* A side is closed while its own ramp runs, or on its turn once the other side's ramp has
* ended, and it is opened by the other side's ramp unless it is its own fresh start. That is
* the majority of its start, the other start inverted and its turn, and a side closes only
* once the other is opening. After a comparator edge the old side opens two stages after its
* start falls and the next side closes a stage later, while its capacitor is still held at
* VREF by its reset switch. sel_a changes a quarter period after each start, so it has
* settled long before the comparator edge. A start on its turn takes CIN even from a ramp
* whose comparator edge was lost, and that ramp then waits for it (see the drivers above).
XMh1_p turn_n sel_a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ turn for side B
XMh1_n turn_n sel_a vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ turn for side B

* Gate enables, enable_an = not(maj(start_a, start_bn, sel_a) and enable_bn)
* The two enables form a set-reset latch, so a side closes one stage after the other side's
* enable has risen and one stage after that side's gate has opened.
XMea_n1 enable_an start_a ea1 vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ two in series, ramp A running
XMea_n2 ea1 start_bn ga vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ with ramp B not running
XMea_n3 ea1 sel_a ga vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ or on its turn
XMea_n4 enable_an start_bn ea2 vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ two in series, the timed close
XMea_n5 ea2 sel_a ga vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ on its turn once ramp B has ended
XMea_p1 enable_an start_a ea3 vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ two in series, quadrupled, the timed open at the end of ramp A
XMea_p2 ea3 start_bn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ mirror of XMea_n2
XMea_p3 ea3 sel_a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ as XMea_p1
XMea_p4 enable_an start_bn ea4 vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ two in series, opens side A when ramp B starts off its turn
XMea_p5 ea4 sel_a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ as XMea_p4
XMea_n6 ga enable_bn vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=2.04p ad=4.08p ps=12.68u pd=25.36u $ side B open first, break before make
XMea_p6 enable_an enable_bn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds side A open while side B is closed
XMeb_n1 enable_bn start_b eb1 vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same as side A
XMeb_n2 eb1 start_an gb vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same as side A
XMeb_n3 eb1 turn_n gb vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same as side A
XMeb_n4 enable_bn start_an eb2 vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same as side A
XMeb_n5 eb2 turn_n gb vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same as side A
XMeb_p1 enable_bn start_b eb3 vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ same as side A
XMeb_p2 eb3 start_an vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ same as side A
XMeb_p3 eb3 turn_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ same as side A
XMeb_p4 enable_bn start_an eb4 vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ same as side A
XMeb_p5 eb4 turn_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ same as side A
XMeb_n6 gb enable_an vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=2.04p ad=4.08p ps=12.68u pd=25.36u $ same as side A
XMeb_p6 enable_bn enable_an vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as side A

* Gate drive
XMla_p link_a enable_an vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=16.68u pd=8.68u $ about 30 fF of NMOS gate and its own inverter
XMla_n link_a enable_an vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=12.68u pd=6.68u $ fast fall cuts side A
XMlan_p link_an link_a vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=5.1p ad=4.08p ps=34.04u pd=25.36u $ drives about 120 fF of gate PMOS, steering, dummy and switch drivers
XMlan_n link_an link_a vss vss sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ as XMlan_p
XMlb_p link_b enable_bn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=16.68u pd=8.68u $ same as side A
XMlb_n link_b enable_bn vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=12.68u pd=6.68u $ same as side A
XMlbn_p link_bn link_b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=5.1p ad=4.08p ps=34.04u pd=25.36u $ same as side A
XMlbn_n link_bn link_b vss vss sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u $ same as side A

* Precharge drive, low while a closed side ramps
* CIN is precharged whenever no closed side ramps, so it meets the next capacitor at VREF
* however late that side closes. The precharge ends two stages after the start, while the
* reset switch still holds the capacitor.
XMpa_p1 joined_an link_a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ side A closed and ramping
XMpa_p2 joined_an start_a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMpa_p1
XMpa_n1 joined_an link_a pja vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two in series
XMpa_n2 pja start_a vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMpa_n1
XMpb_p1 joined_bn link_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as side A
XMpb_p2 joined_bn start_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as side A
XMpb_n1 joined_bn link_b pjb vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as side A
XMpb_n2 pjb start_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as side A
XMpc_p1 precharge_n joined_an vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ ends the precharge, 35 fF switch gate
XMpc_p2 precharge_n joined_bn vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as XMpc_p1
XMpc_n1 precharge_n joined_an pn vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ two in series, precharge once the ramp has ended
XMpc_n2 pn joined_bn vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as XMpc_n1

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
Cwja joined_an vss 1f
Cwjb joined_bn vss 1f
Cwsa start_an vss 3f
Cwsb start_bn vss 3f
Cwna reset_an vss 3f
Cwnb reset_bn vss 3f
Cwea enable_an vss 1f
Cweb enable_bn vss 1f
.ends ramp
