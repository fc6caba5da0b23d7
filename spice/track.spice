* Ramp-rate tracking: switched-capacitor reference current, dividers and bias mirrors

.subckt track_divide2 ck q vdd vss
* True single-phase flip-flop with its inverted output fed back
XP1 a1 qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first stage
XP2 x ck a1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first stage clocked device
XN1 x qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ first stage
XP3 y ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge
XN2 y x a2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ evaluate
XN3 a2 ck vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ evaluate clocked device
XP4 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output stage
XN4 qb ck a3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output stage clocked device
XN5 a3 y vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output stage
XPo q qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output buffer
XNo q qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ output buffer
.ends track_divide2

.subckt track_inverter a y vdd vss
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic inverter
XN y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic inverter
.ends track_inverter

.subckt track_nor2 a b y vdd vss
XPa n a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-up, double width
XPb y b n vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-up, double width
XNa y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull-down
XNb y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull-down
.ends track_nor2

.subckt track_bias sense sc vfb nbias ncasc ncomp idelay vdd vss
* The opamp senses the switched node through its own port, which lets the loop be broken there.

* Filter on the switched node
XCf1 sc vss cap_cmim w=14.1u l=14.1u $ C_B unit, six units put the filter pole above the loop crossover
XCf2 sc vss cap_cmim w=14.1u l=14.1u $ C_B unit
XCf3 sc vss cap_cmim w=14.1u l=14.1u $ C_B unit
XCf4 sc vss cap_cmim w=14.1u l=14.1u $ C_B unit
XCf5 sc vss cap_cmim w=14.1u l=14.1u $ C_B unit
XCf6 sc vss cap_cmim w=14.1u l=14.1u $ C_B unit

* Regulation
* The opamp senses the held sample of the switched node, which carries no ripple once the
* loop has settled, so the input pair never sees the sawtooth of over 0.1 V on the switched node.
XRi sense sensef vss rppd w=1u l=7.6u b=0 $ about 2 kohm, keeps the hold switch edges off the input pair
Xop sensef vfb pg vdd vss opamp

* Reference source and its copies, 12 uA units
* Each unit has its own source resistor so that the resistors, not the thresholds, set the ratios.
* The cascodes keep the sawtooth on the switched node off pg through the gate-drain capacitance.
XMm1 sd1 pg s1 vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ regulated source, unit 1 of 4, 12 uA at 0.5 V source-gate
XMm2 sd2 pg s2 vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ regulated source
XMm3 sd3 pg s3 vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ regulated source
XMm4 sd4 pg s4 vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ regulated source
XMk1 sc vss sd1 vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ cascode, its gate at ground leaves the source device 0.2 V at 1.08 V
XMk2 sc vss sd2 vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ cascode
XMk3 sc vss sd3 vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ cascode
XMk4 sc vss sd4 vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ cascode
XRm1 vdd s1 vss rppd w=1u l=38u b=0 $ 10 kohm degeneration
XRm2 vdd s2 vss rppd w=1u l=38u b=0 $ 10 kohm degeneration
XRm3 vdd s3 vss rppd w=1u l=38u b=0 $ 10 kohm degeneration
XRm4 vdd s4 vss rppd w=1u l=38u b=0 $ 10 kohm degeneration

* Mirror filter
XRf pg pgf vss rppd w=0.5u l=20u b=0 $ about 10 kohm, with XCg1 and XCg2 a pole near 25 MHz against the held-sample spikes on pg
XCg1 pgf vdd cap_cmim w=14.1u l=14.1u $ mirror filter unit, to the source rail
XCg2 pgf vdd cap_cmim w=14.1u l=14.1u $ mirror filter unit

* Copy for the ramp sink, 48 uA
XMa1 nbias pgf t1 vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ copy unit
XMa2 nbias pgf t2 vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ copy unit
XMa3 nbias pgf t3 vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ copy unit
XMa4 nbias pgf t4 vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ copy unit
XRa1 vdd t1 vss rppd w=1u l=38u b=0 $ 10 kohm degeneration
XRa2 vdd t2 vss rppd w=1u l=38u b=0 $ 10 kohm degeneration
XRa3 vdd t3 vss rppd w=1u l=38u b=0 $ 10 kohm degeneration
XRa4 vdd t4 vss rppd w=1u l=38u b=0 $ 10 kohm degeneration
XMnc nbias ncasc nx vss sg13_lv_nmos w=3.2u l=0.5u as=1.088p ad=1.088p ps=7.08u pd=7.08u $ one fifth of a ramp cascode; the steering switch below it drops about 30 mV more in the ramp
XMnd nx nbias vss vss sg13_lv_nmos w=16u l=1.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ one ramp sink unit, near the sink's drain voltage
Cwn nbias vss 10f

* Copy for the comparator bias, 24 uA
XMb1 ncomp pgf u1 vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ copy unit
XMb2 ncomp pgf u2 vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ copy unit
XRb1 vdd u1 vss rppd w=1u l=38u b=0 $ 10 kohm degeneration
XRb2 vdd u2 vss rppd w=1u l=38u b=0 $ 10 kohm degeneration
XMcd ncomp ncomp vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one tenth of the comparator tail
Cwc ncomp vss 10f

* Copy for the cascode bias, 12 uA
XMc1 ncasc pgf v1 vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ copy unit
XRc1 vdd v1 vss rppd w=1u l=38u b=0 $ 10 kohm degeneration
XMcc ncasc ncasc vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets about 0.75 V, sink drain near 0.25 V
Cwk ncasc vss 5f

* Copy for the on-time delay line, 12 uA sourced into its summing diode
XMd1 idelay pgf w1 vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ copy unit, the line's delay follows the period
XRd1 vdd w1 vss rppd w=1u l=38u b=0 $ 10 kohm degeneration
Cwd idelay vss 10f
.ends track_bias

.subckt track ck0 ck90 ck180 ck270 vfb vref nbias ncasc ncomp idelay lclk vdd vss

* Dividers
* Every phase drives one identical divider input; only the ck0 divider is used.
Xd0 ck0 half vdd vss track_divide2
Xd90 ck90 spare90 vdd vss track_divide2
Xd180 ck180 spare180 vdd vss track_divide2
Xd270 ck270 spare270 vdd vss track_divide2
Xd1 half quarter vdd vss track_divide2
Xd2 quarter eighth vdd vss track_divide2

* Calibration clock
Xl1 quarter lclkb vdd vss track_inverter
XMl_p lclk lclkb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the logic clock tree
XMl_n lclk lclkb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the logic clock tree

* Non-overlapping switch clocks
Xs1 eighth eighthb vdd vss track_inverter
Xn1 eighthb late2 early1 vdd vss track_nor2
Xn2 eighth late1 early2 vdd vss track_nor2
Xe1 early1 phi1b vdd vss track_inverter
Xe2 early2 phi2b vdd vss track_inverter
XMp1_p late1 phi1b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch gate driver
XMp1_n late1 phi1b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch gate driver
XMp2_p late2 phi2b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch gate driver
XMp2_n late2 phi2b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch gate driver

* Sample of the switched node
* The held node takes the switched node while C_BIAS is joined to it and passes it on to the
* opamp while C_BIAS discharges, so the opamp regulates the level that sets the charge.
XH1 sc late1 held vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sample switch, settles the hold capacitor within the phase
XHd1 held phi1b held vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half-size dummy, cancels XH1 injection
XH2 held late2 sample vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ transfer switch
XHd2 sample phi2b sample vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half-size dummy, cancels XH2 injection
* The hold capacitor is a pair of NMOS gates, in inversion at V_FB. MIM units on this node,
* which floats between the two phases, left the operating point unsolvable at ss_cold.
XCh1 vss held vss vss sg13_lv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ hold gate, about 200 fF, four times the opamp input for a small in-loop pole
XCh2 vss held vss vss sg13_lv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ hold gate
Cws sample vss 10f

* Switched capacitor
XS1 sc late1 top vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 300 ohm, settles 1.2 pF within the phase
XS2 top late2 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ discharge switch, same size
XD1a top phi1b top vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half-size dummy, cancels XS1 injection
XD1b sc phi1b sc vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half-size dummy on the filter side
XD2 top phi2b top vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half-size dummy, cancels XS2 injection
XCb1 top vss cap_cmim w=14.1u l=14.1u $ C_BIAS unit, 300 fF
XCb2 top vss cap_cmim w=14.1u l=14.1u $ C_BIAS unit
XCb3 top vss cap_cmim w=14.1u l=14.1u $ C_BIAS unit
XCb4 top vss cap_cmim w=14.1u l=14.1u $ C_BIAS unit

* Replica of the ramp's non-MIM load, four times
* Each group copies what one ramp node carries while it runs. This node stays between 0 and
* 0.32 V, so each copy is held off with its far terminals on quiet nodes: the switches as they
* are during a ramp, the cascode with its gate and source grounded in place of the cascode line
* and its conducting source, and the comparator's input device in depletion where the original
* is inverted. The opamp regulates the level that sets the charge, so the ratio needs no trim at
* tt; a trim capacitor goes here once the extracted netlist gives the ratio.
XRs top vdd vref vdd sg13_lv_pmos w=32u l=0.13u ng=4 m=4 as=6.8p ad=5.44p ps=45.36u pd=34.72u $ reservoir switch drain, off as in a ramp, its source on VREF for the reservoir
XRv top vdd vref vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=4 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ VREF switch drain, off as in a ramp
XRc top vss vss vss sg13_lv_nmos w=16u l=0.5u m=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ cascode drain, gate overlap to ground for the cascode line
XRi vss top vss vss sg13_lv_nmos w=12u l=0.4u m=4 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ comparator input device
Cwt top vss 28f

* Reference current and bias mirrors
Xbias sample sc vfb nbias ncasc ncomp idelay vdd vss track_bias
.ends track
