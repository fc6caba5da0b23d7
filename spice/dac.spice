* Five-bit resistor-string DAC, one string and two folded two-level PMOS trees


.subckt dac_inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ drives up to eight gate inputs
XMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ twice XMN for equal edges
.ends dac_inv

.subckt dac_nor2 a b y vdd vss
XMNA y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ one inverter to drive
XMNB y b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ as XMNA
XMPA y a mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} $ two in series, doubled
XMPB mid b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} $ as XMPA
.ends dac_nor2

.subckt dac_nand2 a b y vdd vss
XMNA y a mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ two in series, doubled
XMNB mid b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ as XMNA
XMPA y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ fast edge on one level-two gate
XMPB y b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ as XMPA
.ends dac_nand2

.subckt dac_nand3 a b c y vdd vss
XMNA y a mid1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)} $ three in series, tripled
XMNB mid1 b mid2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)} $ as XMNA
XMNC mid2 c vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)} $ as XMNA
XMPA y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ four level-one gates to drive
XMPB y b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ as XMPA
XMPC y c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ as XMPA
.ends dac_nand3

* Passes a when flip is low and its complement when flip is high.
.subckt dac_fold a an flip flipn y vdd vss
XMNT y flipn a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ one inverter input to drive
XMPT y flip a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ as XMNT
XMNF y flip an vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ as XMNT
XMPF y flipn an vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ as XMNT
.ends dac_fold


* One tree with its own decode. It carries no DC current, so both trees give
* the same tap voltages from the one string.
.subckt dac_tree t4 t3 t2 t1 t0 out tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vref vdd vss

* The low bits are inverted in odd groups, so a carry into the next group
* leaves every level-one switch as it was and only level two moves.
XINV0 t0 tn0 vdd vss dac_inv
XINV1 t1 tn1 vdd vss dac_inv
XINV2 t2 tn2 vdd vss dac_inv
XINV3 t3 tn3 vdd vss dac_inv
XINV4 t4 tn4 vdd vss dac_inv
XFOLD0 t0 tn0 t3 tn3 fold0 vdd vss dac_fold
XFINV0 fold0 foldn0 vdd vss dac_inv
XFBUF0 foldn0 foldp0 vdd vss dac_inv
XFOLD1 t1 tn1 t3 tn3 fold1 vdd vss dac_fold
XFINV1 fold1 foldn1 vdd vss dac_inv
XFBUF1 foldn1 foldp1 vdd vss dac_inv
XFOLD2 t2 tn2 t3 tn3 fold2 vdd vss dac_fold
XFINV2 fold2 foldn2 vdd vss dac_inv
XFBUF2 foldn2 foldp2 vdd vss dac_inv
XLOW0 foldn2 foldn1 foldn0 low0 vdd vss dac_nand3
XLOW1 foldn2 foldn1 foldp0 low1 vdd vss dac_nand3
XLOW2 foldn2 foldp1 foldn0 low2 vdd vss dac_nand3
XLOW3 foldn2 foldp1 foldp0 low3 vdd vss dac_nand3
XLOW4 foldp2 foldn1 foldn0 low4 vdd vss dac_nand3
XLOW5 foldp2 foldn1 foldp0 low5 vdd vss dac_nand3
XLOW6 foldp2 foldp1 foldn0 low6 vdd vss dac_nand3
XLOW7 foldp2 foldp1 foldp0 low7 vdd vss dac_nand3
XHIGH0 tn4 tn3 high0 vdd vss dac_nand2
XHIGH1 tn4 t3 high1 vdd vss dac_nand2
XHIGH2 t4 tn3 high2 vdd vss dac_nand2
XHIGH3 t4 t3 high3 vdd vss dac_nand2

* level one, eight to one in each group
XSL0 group0 low0 tap0 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ 3 um, the level-one step of 6.25 mV settles through it against 60 fF of comparator
XSL1 group0 low1 tap1 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL2 group0 low2 tap2 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL3 group0 low3 tap3 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL4 group0 low4 tap4 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL5 group0 low5 tap5 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL6 group0 low6 tap6 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL7 group0 low7 tap7 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL15 group1 low0 tap15 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL14 group1 low1 tap14 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL13 group1 low2 tap13 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL12 group1 low3 tap12 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL11 group1 low4 tap11 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL10 group1 low5 tap10 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL9 group1 low6 tap9 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL8 group1 low7 tap8 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL16 group2 low0 tap16 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL17 group2 low1 tap17 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL18 group2 low2 tap18 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL19 group2 low3 tap19 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL20 group2 low4 tap20 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL21 group2 low5 tap21 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL22 group2 low6 tap22 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL23 group2 low7 tap23 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL31 group3 low0 tap31 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL30 group3 low1 tap30 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL29 group3 low2 tap29 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL28 group3 low3 tap28 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL27 group3 low4 tap27 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL26 group3 low5 tap26 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL25 group3 low6 tap25 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0
XSL24 group3 low7 tap24 vref sg13_lv_pmos w=3u l=0.13u ng=2 as={3u*0.34u} ad={3u*0.17u} ps={2*(3u+0.68u)} pd={3u+0.68u} $ as XSL0

* level two, four to one
XSH0 out high0 group0 vref sg13_lv_pmos w=6u l=0.13u ng=2 as={6u*0.34u} ad={6u*0.17u} ps={2*(6u+0.68u)} pd={6u+0.68u} $ carries the 60 fF output load, twice level one
XSH1 out high1 group1 vref sg13_lv_pmos w=6u l=0.13u ng=2 as={6u*0.34u} ad={6u*0.17u} ps={2*(6u+0.68u)} pd={6u+0.68u} $ as XSH0
XSH2 out high2 group2 vref sg13_lv_pmos w=6u l=0.13u ng=2 as={6u*0.34u} ad={6u*0.17u} ps={2*(6u+0.68u)} pd={6u+0.68u} $ as XSH0
XSH3 out high3 group3 vref sg13_lv_pmos w=6u l=0.13u ng=2 as={6u*0.34u} ad={6u*0.17u} ps={2*(6u+0.68u)} pd={6u+0.68u} $ as XSH0

* Direct switches for the end taps
* Each end switch has a half-width dummy with its drain and source on the
* output, driven from the complement of its gate. A wide switch turning off
* otherwise pushes its channel and overlap charge into the output, which only
* the slow tree path then discharges.
XENDN0 high0 low0 endn0 vdd vss dac_nor2
XEND0 endn0 end0 vdd vss dac_inv
XENDN31 high3 low0 endn31 vdd vss dac_nor2
XEND31 endn31 end31 vdd vss dac_inv
XSE0 out end0 tap0 vref sg13_lv_pmos w=12u l=0.13u ng=4 as={12u*0.26u} ad={12u*0.17u} ps={1.5*12u+1.02u} pd={12u+0.68u} $ the full-scale step bypasses the tree
XSE31 out end31 tap31 vref sg13_lv_pmos w=12u l=0.13u ng=4 as={12u*0.26u} ad={12u*0.17u} ps={1.5*12u+1.02u} pd={12u+0.68u} $ as XSE0
XDE0 out endn0 out vref sg13_lv_pmos w=6u l=0.13u ng=2 as={6u*0.34u} ad={6u*0.17u} ps={2*(6u+0.68u)} pd={6u+0.68u} $ half of XSE0, takes back its charge
XDE31 out endn31 out vref sg13_lv_pmos w=6u l=0.13u ng=2 as={6u*0.34u} ad={6u*0.17u} ps={2*(6u+0.68u)} pd={6u+0.68u} $ half of XSE31, takes back its charge

* wiring
CWG0 group0 vss 2f
CWG1 group1 vss 2f
CWG2 group2 vss 2f
CWG3 group3 vss 2f
CWOUT out vss 5f $ route to the comparator
.ends dac_tree

.subckt dac vref tapa4 tapa3 tapa2 tapa1 tapa0 tapb4 tapb3 tapb2 tapb1 tapb0 vdac_a vdac_b vfb vdd vss
* in vref: reference; in tapa4..tapa0, tapb4..tapb0: taps of channels A and B; out vdac_a vdac_b: thresholds; out vfb: 0.32 VREF; supply vdd vss

* String from VREF
* Every segment is made of one unit, 8 um by 0.75 um, about 33 ohm, each its own instance
* with its own mismatch draw. The unit is longer than the kit's 0.5 um minimum and wide, so
* its two heads are about a quarter of its resistance, and every ratio of the string is a
* ratio of whole units, which holds when sheet and head resistance move apart. The string
* is 160 units, so a unit is VREF/160 (6.25 mV at 1.00 V).
XRT1 vref top1 vss rppd w=8u l=0.75u b=0 $ eight units, tap 0 at 0.950 VREF
XRT2 top1 top2 vss rppd w=8u l=0.75u b=0 $ as XRT1
XRT3 top2 top3 vss rppd w=8u l=0.75u b=0 $ as XRT1
XRT4 top3 top4 vss rppd w=8u l=0.75u b=0 $ as XRT1
XRT5 top4 top5 vss rppd w=8u l=0.75u b=0 $ as XRT1
XRT6 top5 top6 vss rppd w=8u l=0.75u b=0 $ as XRT1
XRT7 top6 top7 vss rppd w=8u l=0.75u b=0 $ as XRT1
XRT8 top7 tap0 vss rppd w=8u l=0.75u b=0 $ as XRT1
XRL1 tap0 tap1 vss rppd w=8u l=0.75u b=0 $ one LSB
XRL2 tap1 tap2 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL3 tap2 tap3 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL4 tap3 tap4 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL5 tap4 tap5 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL6 tap5 tap6 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL7 tap6 tap7 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL8 tap7 tap8 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL9 tap8 tap9 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL10 tap9 tap10 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL11 tap10 tap11 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL12 tap11 tap12 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL13 tap12 tap13 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL14 tap13 tap14 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL15 tap14 tap15 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL16 tap15 tap16 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL17 tap16 tap17 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL18 tap17 tap18 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL19 tap18 tap19 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL20 tap19 tap20 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL21 tap20 tap21 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL22 tap21 tap22 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL23 tap22 tap23 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL24 tap23 tap24 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL25 tap24 tap25 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL26 tap25 tap26 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL27 tap26 tap27 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL28 tap27 tap28 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL29 tap28 tap29 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL30 tap29 tap30 vss rppd w=8u l=0.75u b=0 $ as XRL1
XRL31 tap30 tap31 vss rppd w=8u l=0.75u b=0 $ as XRL1
* Tap 31 to V_FB, 69.8 units: 69 in series, then one in parallel with four in series
XRB1 tap31 lower1 vss rppd w=8u l=0.75u b=0 $ 69 units in series
XRB2 lower1 lower2 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB3 lower2 lower3 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB4 lower3 lower4 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB5 lower4 lower5 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB6 lower5 lower6 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB7 lower6 lower7 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB8 lower7 lower8 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB9 lower8 lower9 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB10 lower9 lower10 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB11 lower10 lower11 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB12 lower11 lower12 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB13 lower12 lower13 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB14 lower13 lower14 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB15 lower14 lower15 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB16 lower15 lower16 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB17 lower16 lower17 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB18 lower17 lower18 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB19 lower18 lower19 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB20 lower19 lower20 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB21 lower20 lower21 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB22 lower21 lower22 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB23 lower22 lower23 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB24 lower23 lower24 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB25 lower24 lower25 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB26 lower25 lower26 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB27 lower26 lower27 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB28 lower27 lower28 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB29 lower28 lower29 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB30 lower29 lower30 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB31 lower30 lower31 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB32 lower31 lower32 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB33 lower32 lower33 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB34 lower33 lower34 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB35 lower34 lower35 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB36 lower35 lower36 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB37 lower36 lower37 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB38 lower37 lower38 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB39 lower38 lower39 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB40 lower39 lower40 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB41 lower40 lower41 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB42 lower41 lower42 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB43 lower42 lower43 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB44 lower43 lower44 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB45 lower44 lower45 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB46 lower45 lower46 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB47 lower46 lower47 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB48 lower47 lower48 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB49 lower48 lower49 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB50 lower49 lower50 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB51 lower50 lower51 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB52 lower51 lower52 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB53 lower52 lower53 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB54 lower53 lower54 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB55 lower54 lower55 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB56 lower55 lower56 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB57 lower56 lower57 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB58 lower57 lower58 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB59 lower58 lower59 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB60 lower59 lower60 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB61 lower60 lower61 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB62 lower61 lower62 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB63 lower62 lower63 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB64 lower63 lower64 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB65 lower64 lower65 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB66 lower65 lower66 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB67 lower66 lower67 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB68 lower67 lower68 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRB69 lower68 lower69 vss rppd w=8u l=0.75u b=0 $ as XRB1
XRP1 lower69 fbtap vss rppd w=8u l=0.75u b=0 $ in parallel with XRQ1 to XRQ4, 0.8 unit
XRQ1 lower69 part1 vss rppd w=8u l=0.75u b=0 $ four in series
XRQ2 part1 part2 vss rppd w=8u l=0.75u b=0 $ four in series
XRQ3 part2 part3 vss rppd w=8u l=0.75u b=0 $ four in series
XRQ4 part3 fbtap vss rppd w=8u l=0.75u b=0 $ four in series
* V_FB to ground, 51.2 units, so V_FB = 0.32 VREF: 51 in series and five in parallel
XRF1 fbtap bottom1 vss rppd w=8u l=0.75u b=0 $ 51 units in series
XRF2 bottom1 bottom2 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF3 bottom2 bottom3 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF4 bottom3 bottom4 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF5 bottom4 bottom5 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF6 bottom5 bottom6 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF7 bottom6 bottom7 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF8 bottom7 bottom8 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF9 bottom8 bottom9 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF10 bottom9 bottom10 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF11 bottom10 bottom11 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF12 bottom11 bottom12 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF13 bottom12 bottom13 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF14 bottom13 bottom14 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF15 bottom14 bottom15 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF16 bottom15 bottom16 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF17 bottom16 bottom17 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF18 bottom17 bottom18 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF19 bottom18 bottom19 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF20 bottom19 bottom20 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF21 bottom20 bottom21 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF22 bottom21 bottom22 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF23 bottom22 bottom23 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF24 bottom23 bottom24 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF25 bottom24 bottom25 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF26 bottom25 bottom26 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF27 bottom26 bottom27 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF28 bottom27 bottom28 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF29 bottom28 bottom29 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF30 bottom29 bottom30 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF31 bottom30 bottom31 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF32 bottom31 bottom32 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF33 bottom32 bottom33 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF34 bottom33 bottom34 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF35 bottom34 bottom35 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF36 bottom35 bottom36 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF37 bottom36 bottom37 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF38 bottom37 bottom38 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF39 bottom38 bottom39 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF40 bottom39 bottom40 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF41 bottom40 bottom41 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF42 bottom41 bottom42 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF43 bottom42 bottom43 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF44 bottom43 bottom44 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF45 bottom44 bottom45 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF46 bottom45 bottom46 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF47 bottom46 bottom47 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF48 bottom47 bottom48 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF49 bottom48 bottom49 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF50 bottom49 bottom50 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRF51 bottom50 bottom51 vss rppd w=8u l=0.75u b=0 $ as XRF1
XRG1 bottom51 vss vss rppd w=8u l=0.75u b=0 $ five in parallel, 0.2 unit
XRG2 bottom51 vss vss rppd w=8u l=0.75u b=0 $ as XRG1
XRG3 bottom51 vss vss rppd w=8u l=0.75u b=0 $ as XRG1
XRG4 bottom51 vss vss rppd w=8u l=0.75u b=0 $ as XRG1
XRG5 bottom51 vss vss rppd w=8u l=0.75u b=0 $ as XRG1

* decoupling
* V_FB is taken from the string through a resistor into its capacitor. With the
* capacitor on the string itself, each full-scale step of a tree moved V_FB by
* about 4 mV and left a tail of about 1 ns on every tap, both trees included.
XRFB fbtap vfb vss rppd w=0.5u l=9.5u b=0 $ about 5 kohm, 30 MHz with XCFB, carries no DC current; more would slow the loop's start-up
XCREF vref vss cap_cmim w=36u l=36u $ 1.9 pF holds VREF against the ramp's reset charge
XCFB vfb vss cap_cmim w=26u l=26u $ 1 pF keeps V_FB quiet for the tracking opamp

* trees
XTREEA tapa4 tapa3 tapa2 tapa1 tapa0 vdac_a tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vref vdd vss dac_tree
XTREEB tapb4 tapb3 tapb2 tapb1 tapb0 vdac_b tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vref vdd vss dac_tree

.ends dac
