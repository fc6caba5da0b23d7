* Two identical ramp channels, each a capacitor with its own steered, cascoded sink and a reset from a local reservoir

.subckt ramp start_a start_b nbias ncasc vref ramp_a ramp_b vdd vss
* Channel B is a copy of channel A, device for device and load for load.

* Start inputs
XMia_p run_an start_a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one inverter keeps the start's load near 10 fF
XMia_n run_an start_a vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one inverter keeps the start's load near 10 fF
XMib_p run_bn start_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as channel A
XMib_n run_bn start_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as channel A

* Steering drive
* The capacitor switch follows run and the dummy switch its inverse one stage later, so at a
* start the capacitor side conducts before the dummy lets go. At the end both are briefly off,
* which only dips the sink drain while no ramp runs.
XMja_p run_a run_an vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the steering switch, fast rise starts the ramp
XMja_n run_a run_an vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fast fall takes the sink off the capacitor before sharing
XMjb_p run_b run_bn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as channel A
XMjb_n run_b run_bn vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ same as channel A
XMla_p late_an run_a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the dummy switch and the reset chain
XMla_n late_an run_a vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fast fall, the dummy lets go one stage after the capacitor side is on
XMlb_p late_bn run_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as channel A
XMlb_n late_bn run_b vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ same as channel A

* Reset timing chain
* Six light stages set how long the capacitor shares charge with its reservoir after the
* start falls, before it is joined to VREF. With four, sharing ended at ss_cold with the
* capacitor still below the tap-31 threshold, and the comparator returned too late for the
* channel's next start.
XMta1_p tap1_a late_an vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ delay stage
XMta1_n tap1_a late_an vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ delay stage
XMta2_p tap2_a tap1_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ delay stage
XMta2_n tap2_a tap1_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ delay stage
XMta3_p tap3_a tap2_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ delay stage
XMta3_n tap3_a tap2_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ delay stage
XMta4_p tap4_a tap3_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ delay stage
XMta4_n tap4_a tap3_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ delay stage
XMta5_p tap5_a tap4_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ delay stage
XMta5_n tap5_a tap4_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ delay stage
XMta6_p tap6_a tap5_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ delay stage
XMta6_n tap6_a tap5_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ delay stage
XMtb1_p tap1_b late_bn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as channel A
XMtb1_n tap1_b late_bn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as channel A
XMtb2_p tap2_b tap1_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as channel A
XMtb2_n tap2_b tap1_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as channel A
XMtb3_p tap3_b tap2_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as channel A
XMtb3_n tap3_b tap2_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as channel A
XMtb4_p tap4_b tap3_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as channel A
XMtb4_n tap4_b tap3_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as channel A
XMtb5_p tap5_b tap4_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as channel A
XMtb5_n tap5_b tap4_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as channel A
XMtb6_p tap6_b tap5_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as channel A
XMtb6_n tap6_b tap5_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as channel A

* Reset switch drive, pool_an low while sharing, fill_an low while joined to VREF
* Sharing starts one stage after the start falls and ends as tap5 follows it. VREF is joined
* one stage after sharing ends and let go one stage after the start rises, as the sink is
* steered onto the capacitor.
XMpa_p1 pool_an run_an vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ ends sharing as a ramp starts
XMpa_p2 pool_an tap5_a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ ends sharing once the chain has run
XMpa_n1 pool_an run_an pa vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series, about 25 fF of switch gate
XMpa_n2 pa tap5_a vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMpa_n1
XMpb_p1 pool_bn run_bn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as channel A
XMpb_p2 pool_bn tap5_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as channel A
XMpb_n1 pool_bn run_bn pb vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as channel A
XMpb_n2 pb tap5_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as channel A
XMfa_p1 fill_an run_an vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lets go of VREF as the start rises
XMfa_p2 fill_an tap6_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps VREF off while sharing
XMfa_n1 fill_an run_an fa vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series, modest edge into the VREF switch
XMfa_n2 fa tap6_a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMfa_n1
XMfb_p1 fill_bn run_bn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as channel A
XMfb_p2 fill_bn tap6_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as channel A
XMfb_n1 fill_bn run_bn fb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as channel A
XMfb_n2 fb tap6_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as channel A

* Reset switches
XMsa ramp_a pool_an pool_a vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=6.8p ad=5.44p ps=45.36u pd=34.72u $ about 80 ohm, shares with the reservoir within about 150 ps
XMva ramp_a fill_an vref vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ about 250 ohm, the last tens of millivolts from VREF
XMsb ramp_b pool_bn pool_b vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=6.8p ad=5.44p ps=45.36u pd=34.72u $ same as channel A
XMvb ramp_b fill_bn vref vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ same as channel A

* Reservoirs
XCra pool_a vss cap_cmim w=50u l=50u $ about 3.8 pF, takes the bulk of each reset
XRra vref pool_a vss rppd w=4u l=3.8u b=0 $ about 250 ohm, refills in about 1 ns; twice that left the reservoir 130 mV low at ss_cold
XCrb pool_b vss cap_cmim w=50u l=50u $ same as channel A
XRrb vref pool_b vss rppd w=4u l=3.8u b=0 $ same as channel A

* Steering
* Each side has its own cascode above a switch, so the switches work at the sink drain with
* full gate drive and no switched gate ever touches a bias line.
XMca ramp_a ncasc cas_a vss sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ cascode, 0.1 V saturation at 240 uA keeps the node free down to 0.4 V
XMwa cas_a run_a sink_a vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ switch, about 30 mV at 240 uA
XMcda rampb ncasc dum_a vss sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ dummy cascode, same as XMca
XMwda dum_a late_an sink_a vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ dummy switch, same as XMwa
XMcb ramp_b ncasc cas_b vss sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ same as channel A
XMwb cas_b run_b sink_b vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same as channel A
XMcdb rampb ncasc dum_b vss sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ same as channel A
XMwdb dum_b late_bn sink_b vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same as channel A

* Sinks, five units of I_track each
XMka1 sink_a nbias vss vss sg13_lv_nmos w=16u l=1.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ sink unit, 22 um2, five make the 110 um2 sink
XMka2 sink_a nbias vss vss sg13_lv_nmos w=16u l=1.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ sink unit
XMka3 sink_a nbias vss vss sg13_lv_nmos w=16u l=1.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ sink unit
XMka4 sink_a nbias vss vss sg13_lv_nmos w=16u l=1.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ sink unit
XMka5 sink_a nbias vss vss sg13_lv_nmos w=16u l=1.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ sink unit
XMkb1 sink_b nbias vss vss sg13_lv_nmos w=16u l=1.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ same as channel A
XMkb2 sink_b nbias vss vss sg13_lv_nmos w=16u l=1.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ same as channel A
XMkb3 sink_b nbias vss vss sg13_lv_nmos w=16u l=1.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ same as channel A
XMkb4 sink_b nbias vss vss sg13_lv_nmos w=16u l=1.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ same as channel A
XMkb5 sink_b nbias vss vss sg13_lv_nmos w=16u l=1.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ same as channel A

* Dummy node, held from the supply
XMhold rampb vss vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ always on, takes up to 480 uA with RAMPB near VDD less 0.1 V
XCd rampb vss cap_cmim w=14.1u l=14.1u $ RAMPB dummy unit of the capacitor array

* Ramp capacitors, one 300 fF unit each
XCa ramp_a vss cap_cmim w=14.1u l=14.1u $ C_A
XCb ramp_b vss cap_cmim w=14.1u l=14.1u $ C_B, same unit as C_A

* Bias line decoupling
* The sink drains and cascode sources move at every steering change and couple into the
* bias lines through the gates. These capacitors hold them.
XCn nbias vss cap_cmim w=14.1u l=14.1u $ 300 fF on the sink gate line
XCk ncasc vss cap_cmim w=14.1u l=14.1u $ 300 fF on the cascode gate line

* Local VREF decoupling
XCv vref vss cap_cmim w=25u l=25u $ about 0.95 pF against the fill switches' short bursts

* Wiring
Cwa ramp_a vss 4f
Cwb ramp_b vss 4f
Cwd rampb vss 4f
Cwca cas_a vss 2f
Cwcb cas_b vss 2f
Cwda dum_a vss 2f
Cwdb dum_b vss 2f
Cwka sink_a vss 3f
Cwkb sink_b vss 3f
Cwpa pool_a vss 3f
Cwpb pool_b vss 3f
Cwsa pool_an vss 3f
Cwsb pool_bn vss 3f
Cwfa fill_an vss 3f
Cwfb fill_bn vss 3f
Cwna run_an vss 2f
Cwnb run_bn vss 2f
Cwra run_a vss 3f
Cwrb run_b vss 3f
Cwla late_an vss 3f
Cwlb late_bn vss 3f
Cwt3a tap3_a vss 1f
Cwt3b tap3_b vss 1f
Cwt4a tap4_a vss 1f
Cwt4b tap4_b vss 1f
Cwt5a tap5_a vss 1f
Cwt5b tap5_b vss 1f
Cwt6a tap6_a vss 1f
Cwt6b tap6_b vss 1f
.ends ramp
