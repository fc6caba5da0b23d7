* Cuari on-time generator: divide-by-2, trimmed starved delay line, XOR and phase detector

.subckt ontime cmpgated ck0 ck90 ck180 ck270 trim4 trim3 trim2 trim1 trim0 half cal idelay out pd vdd vss
* in: cmpgated first comparator edge, ck0 to ck270 phases, trim4 to trim0 and half trim, cal line on ck0, idelay tracked current sourced in; out: out output clock, pd phase detector decision; supply: vdd vss

* Control buffers
Xicaln calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives four mux gates
Xicalp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; drives four mux gates
Xicalpn calp calb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives four mux gates
Xicalpp calp calb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives four mux gates

* Starve bias
* The line's current is a fixed multiple of idelay, a copy of the tracking current, and no part
* of it follows the supply. The trim spans 42 to 11 units so that T/2 stays inside it while the
* line's fixed part moves with gate speed between ss_cold and ff_hot.
XMI idelay idelay vss vss sg13_lv_nmos w=6u l=2u ng=6 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ idelay diode, six units, long for matching
XMK2 pref idelay vss vss sg13_lv_nmos w=5u l=2u ng=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ copies five sixths of idelay, about 12.6 uA at tt, so the search ends clear of both ends at ss_cold and ff_hot
XMBD pref pref vdd vdd sg13_lv_pmos w=8u l=1u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ reference diode, 8 units of 1.5 uA at tt
XMB0 vn pref vdd vdd sg13_lv_pmos w=11u l=1u ng=11 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ base current, 11 units, sets the longest delay and the largest step
XMB4m br4 pref vdd vdd sg13_lv_pmos w=16u l=1u ng=16 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 16 units
XMB4s vn trim4 br4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ branch switch, off when the bit is set, small drop
XMB3m br3 pref vdd vdd sg13_lv_pmos w=8u l=1u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 8 units
XMB3s vn trim3 br3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ branch switch, off when the bit is set, small drop
XMB2m br2 pref vdd vdd sg13_lv_pmos w=4u l=1u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 units
XMB2s vn trim2 br2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ branch switch, off when the bit is set, small drop
XMB1m br1 pref vdd vdd sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 units
XMB1s vn trim1 br1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ branch switch, off when the bit is set, small drop
XMB0m br0 pref vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 unit
XMB0s vn trim0 br0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ branch switch, off when the bit is set, small drop
XMBHm brh_x pref vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half unit, upper of a stacked pair
XMBHt brh pref brh_x vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half unit, lower of a stacked pair
XMBHs vn half brh vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ branch switch, off when half is set
XMND vn vn vss vss sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ summing diode, two thirds of a starve device so the line draws 1.5 times the sum
XMNP vp vn vss vss sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ copies the sum to the PMOS side
XMPD vp vp vdd vdd sg13_lv_pmos w=1.5u l=0.25u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ PMOS diode, two thirds of a starve device
XCN vn vss cap_cmim w=8u l=8u $ holds vn still while the line switches
XCP vdd vp cap_cmim w=8u l=8u $ holds vp still while the line switches

* Divide by two
* The master follows qb while cmpgated is low. On its rising edge one of two identical NANDs
* sets or resets a NAND latch, so q rising and qb rising come through the same gates from the
* same clock edge, and OUT's rising edges, which follow them, do not alternate with the divider's
* state.
Xidckn divckb cmpgated vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; local clock complement, minimum size
Xidckp divckb cmpgated vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; local clock complement, minimum size
Xdivtmn qb divckb div_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; master input gate
Xdivtmp qb cmpgated div_m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; master input gate
Xdivimn div_mb div_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; master latch
Xdivimp div_mb div_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; master latch
Xdivkmn div_mk div_mb vss vss sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, loses to the input gate
Xdivkmp div_mk div_mb vdd vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, loses to the input gate
Xdivtkn div_mk cmpgated div_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; master keeper gate
Xdivtkp div_mk divckb div_m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; master keeper gate
Xdumtgn q divckb div_q vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; dummy input gate, gives q the load the master puts on qb
Xdumtgp q cmpgated div_q vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; dummy input gate, gives q the load the master puts on qb
Xdumqn div_qb div_q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; dummy master inverter, matches the load on div_m
Xdumqp div_qb div_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; dummy master inverter, matches the load on div_m
Xsetna setn cmpgated sx vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clock at the top of the stack, the timed input
Xdivm2n div_m2 div_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives the set NAND as div_mb drives the reset NAND
Xdivm2p div_m2 div_mb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives the set NAND as div_mb drives the reset NAND
Xsetnb sx div_m2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; master state, settled before the edge
Xsetpa setn cmpgated vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; releases the set as the clock falls
Xsetpb setn div_m2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as Xsetpa
Xrstna rstn cmpgated rx vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; identical to Xsetna
Xrstnb rx div_mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; identical to Xsetnb
Xrstpa rstn cmpgated vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; identical to Xsetpa
Xrstpb rstn div_mb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; identical to Xsetpb
Xqna q qb qx vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; latch NAND, the other output at the top for a fast second transition
Xqnb qx setn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; latch NAND, the set input high long before
Xqpa q setn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=2.88u pd=2.88u ; rising output edge, drives three gate loads
Xqpb q qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=2.88u pd=2.88u ; latch NAND
Xqbna qb q qbx vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; identical to Xqna
Xqbnb qbx rstn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; identical to Xqnb
Xqbpa qb rstn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=2.88u pd=2.88u ; identical to Xqpa
Xqbpb qb q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=2.88u pd=2.88u ; identical to Xqpb

* Calibration muxes
Xml0na ml_0 q ml0_x vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; divider leg, small input load
Xml0nb ml0_x calb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; divider leg, small input load
Xml0pa ml_0 q vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; divider leg, small input load
Xml0pb ml_0 calb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; divider leg, small input load
Xml1na ml_1 ck0 ml1_x vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; phase leg, the same load on every phase
Xml1nb ml1_x calp vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; phase leg, the same load on every phase
Xml1pa ml_1 ck0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; phase leg, the same load on every phase
Xml1pb ml_1 calp vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; phase leg, the same load on every phase
Xmlona lineraw ml_0 mlo_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives the line or the XOR and detector
Xmlonb mlo_x ml_1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives the line or the XOR and detector
Xmlopa lineraw ml_0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives the line or the XOR and detector
Xmlopb lineraw ml_1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives the line or the XOR and detector
Xmr0na mr_0 q mr0_x vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; divider leg, small input load
Xmr0nb mr0_x calb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; divider leg, small input load
Xmr0pa mr_0 q vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; divider leg, small input load
Xmr0pb mr_0 calb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; divider leg, small input load
Xmr1na mr_1 ck180 mr1_x vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; phase leg, the same load on every phase
Xmr1nb mr1_x calp vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; phase leg, the same load on every phase
Xmr1pa mr_1 ck180 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; phase leg, the same load on every phase
Xmr1pb mr_1 calp vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; phase leg, the same load on every phase
Xmrona refraw mr_0 mro_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives the line or the XOR and detector
Xmronb mro_x mr_1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives the line or the XOR and detector
Xmropa refraw mr_0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives the line or the XOR and detector
Xmropb refraw mr_1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives the line or the XOR and detector
Xmb0na mb_0 qb mb0_x vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; complement leg, identical to the reference leg
Xmb0nb mb0_x calb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; complement leg, identical to the reference leg
Xmb0pa mb_0 qb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; complement leg, identical to the reference leg
Xmb0pb mb_0 calb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; complement leg, identical to the reference leg
Xmbona refbraw mb_0 mbo_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; its phase input is the ck90 dummy leg, high outside calibration like the ck180 leg
Xmbonb mbo_x dummy90 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as Xmbona
Xmbopa refbraw mb_0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as Xmbona
Xmbopb refbraw dummy90 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as Xmbona
Xmdqna mdq_0 qb mdq_x vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; dummy leg, gives qb the load of the line leg on q
Xmdqnb mdq_x calb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; dummy leg
Xmdqpa mdq_0 qb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; dummy leg
Xmdqpb mdq_0 calb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; dummy leg
Xirefb1n refb_b refbraw vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; buffer, identical to the reference side
Xirefb1p refb_b refbraw vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; buffer, identical to the reference side
Xirefb2n refb refb_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; buffer, identical to the reference side
Xirefb2p refb refb_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; buffer, identical to the reference side
Xilin1n linein_b lineraw vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; buffer, the same on both mux outputs
Xilin1p linein_b lineraw vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; buffer, the same on both mux outputs
Xilin2n linein linein_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; buffer, the same on both mux outputs
Xilin2p linein linein_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; buffer, the same on both mux outputs
Xiref1n ref_b refraw vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; buffer, the same on both mux outputs
Xiref1p ref_b refraw vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; buffer, the same on both mux outputs
Xiref2n ref ref_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the XOR and detector like the line output
Xiref2p ref ref_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the XOR and detector like the line output
Xmd90na dummy90 ck90 md90_x vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; dummy leg, matches the phase load
Xmd90nb md90_x calp vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; dummy leg, matches the phase load
Xmd90pa dummy90 ck90 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; dummy leg, matches the phase load
Xmd90pb dummy90 calp vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; dummy leg, matches the phase load
Xmd270na dummy270 ck270 md270_x vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; dummy leg, matches the phase load
Xmd270nb md270_x calp vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; dummy leg, matches the phase load
Xmd270pa dummy270 ck270 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; dummy leg, matches the phase load
Xmd270pb dummy270 calp vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; dummy leg, matches the phase load

* Starved delay line
* Two starved stages follow each other directly, so every edge passes one NMOS-limited and one
* PMOS-limited ramp, which keeps the rise and fall delays close without a separate trim.
XLP1w lsp1 linein vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; rail switch, wider than the starve device so the starve device alone sets the current
XLP1s line1 vp lsp1 vdd sg13_lv_pmos w=2.25u l=0.25u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u ; starve, three quarters of the PMOS diode
XLN1s line1 vn lsn1 vss sg13_lv_nmos w=0.75u l=0.25u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; starve, three quarters of the summing diode
XLN1w lsn1 linein vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; rail switch, wider than the starve device so the starve device alone sets the current
XLP2w lsp2 line1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; rail switch, wider than the starve device so the starve device alone sets the current
XLP2s line2 vp lsp2 vdd sg13_lv_pmos w=2.25u l=0.25u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u ; starve, three quarters of the PMOS diode
XLN2s line2 vn lsn2 vss sg13_lv_nmos w=0.75u l=0.25u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; starve, three quarters of the summing diode
XLN2w lsn2 line1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; rail switch, wider than the starve device so the starve device alone sets the current
Xilb1n linebuf line2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; squares the slow edge
Xilb1p linebuf line2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; squares the slow edge
Xilb2n divd linebuf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the XOR and detector inputs, the same as the reference side
Xilb2p divd linebuf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the XOR and detector inputs, the same as the reference side

* Output XOR
* ref and refb each rise through identical paths and sit at the top of identical stacks, so OUT
* rises the same way after either state of the divider.
Xixbn divdb divd vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; complement for the XNOR
Xixbp divdb divd vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; complement for the XNOR
XXNa1 xnor ref xn1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; series pair, twice the inverter width
XXNa2 xn1 divdb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; series pair, twice the inverter width
XXNb1 xnor refb xn2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; series pair, identical to XXNa1
XXNb2 xn2 divd vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; series pair, identical to XXNa2
XXPa1 xnor refb xp1 vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; series pair, width set so the mean duty centres at tt
XXPa2 xp1 divdb vdd vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; series pair, width set so the mean duty centres at tt
XXPb1 xnor ref xp2 vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; series pair, identical to XXPa1
XXPb2 xp2 divd vdd vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; series pair, identical to XXPa2
Xirefdn refbload refb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; dummy, matches the detector buffer on ref
Xirefdp refbload refb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; dummy, matches the detector buffer on ref
Xioutn out xnor vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives the 20 fF next stage
Xioutp out xnor vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; drives the 20 fF next stage

* Phase detector
* The line side is taken from divdb, the XNOR's complement input, so the calibration counts the
* inverter that OUT's fall passes through after every other edge of the line. Its one buffer is
* minimum size, so that the detector's line side lags OUT's fall by as much as its reference
* side lags OUT's rise.
Xipa2n pa divdb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; slow buffer, see above
Xipa2p pa divdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slow buffer, see above
Xipb1n pb1 ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matched buffer, same on both inputs
Xipb1p pb1 ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matched buffer, same on both inputs
Xipb2n pb pb1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; matched buffer, same on both inputs
Xipb2p pb pb1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; matched buffer, same on both inputs
Xarbana arba pa arba_x vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; arbiter, symmetric NAND pair
Xarbanb arba_x arbb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; arbiter, symmetric NAND pair
Xarbapa arba pa vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; arbiter, symmetric NAND pair
Xarbapb arba arbb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; arbiter, symmetric NAND pair
Xarbbna arbb pb arbb_x vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; arbiter, symmetric NAND pair
Xarbbnb arbb_x arba vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; arbiter, symmetric NAND pair
Xarbbpa arbb pb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; arbiter, symmetric NAND pair
Xarbbpb arbb arba vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; arbiter, symmetric NAND pair
Xbothna both pa both_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; both inputs high, minimum size
Xbothnb both_x pb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; both inputs high, minimum size
Xbothpa both pa vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; both inputs high, minimum size
Xbothpb both pb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; both inputs high, minimum size
Xic1n capc1 both vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; delay lets the arbiter settle
Xic1p capc1 both vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; delay lets the arbiter settle
Xic2n capckb capc1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; delay lets the arbiter settle
Xic2p capckb capc1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; delay lets the arbiter settle
Xic3n capck capckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; capture clock
Xic3p capck capckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; capture clock
Xcaptmn arbb capckb cap_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; master input gate
Xcaptmp arbb capck cap_m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; master input gate
Xcapimn cap_mb cap_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; master latch
Xcapimp cap_mb cap_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; master latch
Xcapkmn cap_mk cap_mb vss vss sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, loses to the input gate
Xcapkmp cap_mk cap_mb vdd vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, loses to the input gate
Xcaptkn cap_mk capck cap_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; master keeper gate
Xcaptkp cap_mk capckb cap_m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; master keeper gate
Xcaptsn cap_mb capck capqb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slave input gate
Xcaptsp cap_mb capckb capqb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; slave input gate
Xcapisn pd capqb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; slave latch, drives two gate loads
Xcapisp pd capqb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; slave latch, drives two gate loads
Xcapksn cap_sk pd vss vss sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, loses to the input gate
Xcapksp cap_sk pd vdd vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, loses to the input gate
Xcaptln cap_sk capckb capqb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slave keeper gate
Xcaptlp cap_sk capck capqb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; slave keeper gate
* The arbiter must see equal loads, so its other output drives an identical unused flip-flop.
Xdumtmn arba capckb dum_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; master input gate
Xdumtmp arba capck dum_m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; master input gate
Xdumimn dum_mb dum_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; master latch
Xdumimp dum_mb dum_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; master latch
Xdumkmn dum_mk dum_mb vss vss sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, loses to the input gate
Xdumkmp dum_mk dum_mb vdd vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, loses to the input gate
Xdumtkn dum_mk capck dum_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; master keeper gate
Xdumtkp dum_mk capckb dum_m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; master keeper gate
Xdumtsn dum_mb capck dumqb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slave input gate
Xdumtsp dum_mb capckb dumqb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; slave input gate
Xdumisn pddummy dumqb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; slave latch, drives two gate loads
Xdumisp pddummy dumqb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; slave latch, drives two gate loads
Xdumksn dum_sk pddummy vss vss sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, loses to the input gate
Xdumksp dum_sk pddummy vdd vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, loses to the input gate
Xdumtln dum_sk capckb dumqb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slave keeper gate
Xdumtlp dum_sk capck dumqb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; slave keeper gate

* Wire loads
Cwidelay idelay vss 3f
Cwlinein linein vss 3f
Cwref ref vss 3f
Cwdivd divd vss 3f
Cwq q vss 2f
Cwqb qb vss 2f
Cwrefb refb vss 3f
Cwcalp calp vss 4f
Cwcalb calb vss 4f
Cwvp vp vss 3f
Cwvn vn vss 3f
Cwout out vss 2f
Cwpd pd vss 2f
.ends ontime
