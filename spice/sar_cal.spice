* Cuari calibration logic: sar_cal in d_cosim between bridges and CMOS buffers

.subckt sar_cal lclk rst_n pd trim4 trim3 trim2 trim1 trim0 half cal done vdd vss

* Analog to digital
* A single threshold at half supply keeps the digital inputs from ever being unknown.
ain [lclk rst_n pd] [dlclk drst_n dpd] sar_cal_in
.model sar_cal_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* Logic
alogic [dlclk drst_n dpd] [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dhalf dcal ddone] sar_cal_logic
.model sar_cal_logic d_cosim simulation="$ROOT/build/cosim/sar_cal_cosim.so" delay=10p

* Digital to analog
* An output that d_cosim has not driven yet is unknown, and out_undef=0 shows it as low,
* which is the reset value of every output but cal (cal rises at the first lclk edge in reset).
aout [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dhalf dcal ddone] [btrim4 btrim3 btrim2 btrim1 btrim0 bhalf bcal bdone] sar_cal_out
.model sar_cal_out dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=50p t_fall=50p

* Output buffers
Xt4n xtrim4 btrim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum drive, bridge side
Xt4p xtrim4 btrim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum drive, bridge side
Xt4on trim4 xtrim4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives a switch gate and wire
Xt4op trim4 xtrim4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives a switch gate and wire
Xt3n xtrim3 btrim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum drive, bridge side
Xt3p xtrim3 btrim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum drive, bridge side
Xt3on trim3 xtrim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives a switch gate and wire
Xt3op trim3 xtrim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives a switch gate and wire
Xt2n xtrim2 btrim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum drive, bridge side
Xt2p xtrim2 btrim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum drive, bridge side
Xt2on trim2 xtrim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives a switch gate and wire
Xt2op trim2 xtrim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives a switch gate and wire
Xt1n xtrim1 btrim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum drive, bridge side
Xt1p xtrim1 btrim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum drive, bridge side
Xt1on trim1 xtrim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives a switch gate and wire
Xt1op trim1 xtrim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives a switch gate and wire
Xt0n xtrim0 btrim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum drive, bridge side
Xt0p xtrim0 btrim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum drive, bridge side
Xt0on trim0 xtrim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives a switch gate and wire
Xt0op trim0 xtrim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives a switch gate and wire
Xhn xhalf bhalf vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum drive, bridge side
Xhp xhalf bhalf vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum drive, bridge side
Xhon half xhalf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives a switch gate and wire
Xhop half xhalf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives a switch gate and wire
Xcn xcal bcal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum drive, bridge side
Xcp xcal bcal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum drive, bridge side
Xcon cal xcal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives two inverters in ontime and wire
Xcop cal xcal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives two inverters in ontime and wire
Xdn xdone bdone vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum drive, bridge side
Xdp xdone bdone vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum drive, bridge side
Xdon done xdone vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the DONE pin
Xdop done xdone vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the DONE pin

* Wire loads
Cwtrim4 trim4 vss 3f
Cwtrim3 trim3 vss 3f
Cwtrim2 trim2 vss 3f
Cwtrim1 trim1 vss 3f
Cwtrim0 trim0 vss 3f
Cwhalf half vss 3f
Cwcal cal vss 3f
Cwdone done vss 2f
.ends sar_cal
