* Reset-to-VREF falling ramp with a steered, cascoded sink

.subckt ramp cksel nbias ncasc vref ramp vdd vss

* cksel buffering
XMb1_p ckselb cksel vdd vdd sg13_lv_pmos w=24u l=0.13u ng=3 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ fans out to reset, steering and the dummy side
XMb1_n ckselb cksel vss vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ first stage
XMb2_p ckselt ckselb vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ cksel polarity for the dummy side
XMb2_n ckselt ckselb vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ cksel polarity for the dummy side

* Reset drive
* The multiplexer ends each ramp a few gate delays after the comparator fires, so the reset
* follows cksel directly. The cancel line falls one stage after the reset gate rises and
* couples a fixed charge out of RAMP through XCc once the switch is off, taking back most of
* the release kick of the switch and the steering gate. A larger XCc pulls RAMP below the top
* tap during the kick, which the comparator would see as a step.
XMr_p resetn ckselb vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u $ drives the 64 um reset gate
XMr_n resetn ckselb vss vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ drives the 64 um reset gate
XMq_p cancel resetn vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ half the pull-down, so the open switch absorbs most of the rise at reset start
XMq_n cancel resetn vss vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ holds XCc's lower plate within a few mV of ground while the ramp runs

* Steering gates from VREF
* The steering inverters run from vref so that the pair's common source stays below the
* comparison window at 1.32 V. Their pull-downs are deliberately weak: each gate falls more
* slowly than the other rises, so both halves conduct at every change and the sink never stops.
XMsa_p steer ckselb vref vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ fast rise of steer starts the ramp
XMsa_n steer ckselb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ slower fall than rise, make before break
XMsb_p steerb ckselt vref vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same inverter for the dummy side
XMsb_n steerb ckselt vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ slower fall than rise, make before break

* Reset switches and kick cancellation
* Wide PMOS switches are split into 8 um fingers because a single wide finger of this device
* model carries far less current per micrometre.
XMr ramp resetn vref vdd sg13_lv_pmos w=64u l=0.13u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u $ 0.5 V back to within 1 mV of VREF in 200 ps on about 400 fF
XCc cancel ramp cap_cmim w=5u l=5u $ about 37 fF, leaves RAMP just above VREF once the kick is over
XMrb rampb cancel vref vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u $ RAMPB needs no exact reset level

* Steering pair
XMpa ramp steer cs vss sg13_lv_nmos w=16u l=0.3u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ longer than minimum for its lower threshold, lifting the common source
XMpb rampb steerb cs vss sg13_lv_nmos w=16u l=0.3u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ identical dummy side

* Cascoded sink, five units of I_track
XMc cs ncasc sink vss sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ cascode, 0.1 V saturation at 240 uA
XMk1 sink nbias vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ sink unit, matches the track diode
XMk2 sink nbias vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ sink unit
XMk3 sink nbias vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ sink unit
XMk4 sink nbias vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ sink unit
XMk5 sink nbias vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ sink unit

* Ramp capacitors, one 300 fF unit each
XCr ramp vss cap_cmim w=14.1u l=14.1u $ C_RAMP
XCrb rampb vss cap_cmim w=14.1u l=14.1u $ dummy of C_RAMP

* Bias line decoupling
* The common source and the sink drain move at every steering change and couple into the
* high-impedance bias lines through the cascode and sink gates. These capacitors hold them.
XCn nbias vss cap_cmim w=14.1u l=14.1u $ 300 fF on the sink gate line
XCk ncasc vss cap_cmim w=14.1u l=14.1u $ 300 fF on the cascode gate line

* Local VREF reservoir for the reset current
XCv vref vss cap_cmim w=25u l=25u $ about 0.95 pF

* Wiring
Cwr ramp vss 4f
Cwb rampb vss 4f
Cws cs vss 3f
Cwg steer vss 3f
Cwgb steerb vss 3f
Cwn resetn vss 3f
Cwc cancel vss 3f
.ends ramp
