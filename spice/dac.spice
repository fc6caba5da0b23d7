* Five-bit resistor-string DAC with a folded two-level PMOS tree

* Every string segment is built from one 390 ohm rppd unit (w 0.5u) so the
* tap ratios hold when the sheet resistance moves, and the small unit keeps
* the string's own capacitance low. V_FB sits exactly 51.2 LSB above ground,
* the ratio that sets the ramp span against the DAC span.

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

.subckt dac vref dac4 dac3 dac2 dac1 dac0 vdac vfb vdd vss

* string from VREF
XRT1 vref top vss rppd w=0.5u l=0.4865u m=3 $ three units, 130 ohm
XRT2 top tap0 vss rppd w=0.5u l=0.4865u m=3 $ three units, tap 0 at 0.950 VREF
XRL1 tap0 tap1 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL2 tap1 tap2 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL3 tap2 tap3 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL4 tap3 tap4 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL5 tap4 tap5 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL6 tap5 tap6 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL7 tap6 tap7 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL8 tap7 tap8 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL9 tap8 tap9 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL10 tap9 tap10 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL11 tap10 tap11 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL12 tap11 tap12 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL13 tap12 tap13 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL14 tap13 tap14 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL15 tap14 tap15 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL16 tap15 tap16 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL17 tap16 tap17 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL18 tap17 tap18 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL19 tap18 tap19 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL20 tap19 tap20 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL21 tap20 tap21 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL22 tap21 tap22 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL23 tap22 tap23 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL24 tap23 tap24 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL25 tap24 tap25 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL26 tap25 tap26 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL27 tap26 tap27 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL28 tap27 tap28 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL29 tap28 tap29 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL30 tap29 tap30 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRL31 tap30 tap31 vss rppd w=0.5u l=0.4865u m=12 $ one LSB, twelve units
XRB1 tap31 lower1 vss rppd w=0.5u l=0.4865u $ unit, 390 ohm
XRB2 lower1 lower2 vss rppd w=0.5u l=0.4865u $ unit
XRB3 lower2 lower3 vss rppd w=0.5u l=0.4865u $ unit
XRB4 lower3 lower4 vss rppd w=0.5u l=0.4865u $ unit
XRB5 lower4 lower5 vss rppd w=0.5u l=0.4865u $ unit
XRB6 lower5 vfb vss rppd w=0.5u l=0.4865u $ unit, parallel to XRB7 to XRB11 for 325 ohm
XRB7 lower5 lower6 vss rppd w=0.5u l=0.4865u $ unit
XRB8 lower6 lower7 vss rppd w=0.5u l=0.4865u $ unit
XRB9 lower7 lower8 vss rppd w=0.5u l=0.4865u $ unit
XRB10 lower8 lower9 vss rppd w=0.5u l=0.4865u $ unit
XRB11 lower9 vfb vss rppd w=0.5u l=0.4865u $ unit
XRF1 vfb bottom1 vss rppd w=0.5u l=0.4865u $ unit, 390 ohm
XRF2 bottom1 bottom2 vss rppd w=0.5u l=0.4865u $ unit
XRF3 bottom2 bottom3 vss rppd w=0.5u l=0.4865u $ unit
XRF4 bottom3 bottom4 vss rppd w=0.5u l=0.4865u $ unit
XRF5 bottom4 vss vss rppd w=2u l=0.532u $ 104 ohm at the unit's contact share

* decoupling
XCREF vref vss cap_cmim w=36u l=36u $ 1.9 pF holds VREF against the ramp's reset charge
XCFB vfb vss cap_cmim w=26u l=26u $ 1 pF keeps V_FB quiet for the tracking opamp

* The low bits are inverted in odd groups, so a carry into the next group
* leaves every level-one switch as it was and only level two moves.
XINV0 dac0 dacn0 vdd vss dac_inv
XINV1 dac1 dacn1 vdd vss dac_inv
XINV2 dac2 dacn2 vdd vss dac_inv
XINV3 dac3 dacn3 vdd vss dac_inv
XINV4 dac4 dacn4 vdd vss dac_inv
XFOLD0 dac0 dacn0 dac3 dacn3 fold0 vdd vss dac_fold
XFINV0 fold0 foldn0 vdd vss dac_inv
XFBUF0 foldn0 foldp0 vdd vss dac_inv
XFOLD1 dac1 dacn1 dac3 dacn3 fold1 vdd vss dac_fold
XFINV1 fold1 foldn1 vdd vss dac_inv
XFBUF1 foldn1 foldp1 vdd vss dac_inv
XFOLD2 dac2 dacn2 dac3 dacn3 fold2 vdd vss dac_fold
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
XHIGH0 dacn4 dacn3 high0 vdd vss dac_nand2
XHIGH1 dacn4 dac3 high1 vdd vss dac_nand2
XHIGH2 dac4 dacn3 high2 vdd vss dac_nand2
XHIGH3 dac4 dac3 high3 vdd vss dac_nand2

* level one, eight to one in each group
XSL0 group0 low0 tap0 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ small, to keep the group node light
XSL1 group0 low1 tap1 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL2 group0 low2 tap2 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL3 group0 low3 tap3 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL4 group0 low4 tap4 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL5 group0 low5 tap5 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL6 group0 low6 tap6 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL7 group0 low7 tap7 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL15 group1 low0 tap15 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL14 group1 low1 tap14 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL13 group1 low2 tap13 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL12 group1 low3 tap12 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL11 group1 low4 tap11 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL10 group1 low5 tap10 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL9 group1 low6 tap9 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL8 group1 low7 tap8 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL16 group2 low0 tap16 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL17 group2 low1 tap17 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL18 group2 low2 tap18 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL19 group2 low3 tap19 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL20 group2 low4 tap20 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL21 group2 low5 tap21 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL22 group2 low6 tap22 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL23 group2 low7 tap23 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL31 group3 low0 tap31 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL30 group3 low1 tap30 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL29 group3 low2 tap29 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL28 group3 low3 tap28 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL27 group3 low4 tap27 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL26 group3 low5 tap26 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL25 group3 low6 tap25 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0
XSL24 group3 low7 tap24 vref sg13_lv_pmos w=1u l=0.13u ng=2 as={1u*0.34u} ad={1u*0.17u} ps={2*(1u+0.68u)} pd={1u+0.68u} $ as XSL0

* level two, four to one
XSH0 vdac high0 group0 vref sg13_lv_pmos w=2u l=0.13u ng=2 as={2u*0.34u} ad={2u*0.17u} ps={2*(2u+0.68u)} pd={2u+0.68u} $ carries the output load
XSH1 vdac high1 group1 vref sg13_lv_pmos w=2u l=0.13u ng=2 as={2u*0.34u} ad={2u*0.17u} ps={2*(2u+0.68u)} pd={2u+0.68u} $ as XSH0
XSH2 vdac high2 group2 vref sg13_lv_pmos w=2u l=0.13u ng=2 as={2u*0.34u} ad={2u*0.17u} ps={2*(2u+0.68u)} pd={2u+0.68u} $ as XSH0
XSH3 vdac high3 group3 vref sg13_lv_pmos w=2u l=0.13u ng=2 as={2u*0.34u} ad={2u*0.17u} ps={2*(2u+0.68u)} pd={2u+0.68u} $ as XSH0

* direct switches for the end taps
XENDN0 high0 low0 endn0 vdd vss dac_nor2
XEND0 endn0 end0 vdd vss dac_inv
XENDN31 high3 low0 endn31 vdd vss dac_nor2
XEND31 endn31 end31 vdd vss dac_inv
XSE0 vdac end0 tap0 vref sg13_lv_pmos w=12u l=0.13u ng=2 as={12u*0.34u} ad={12u*0.17u} ps={2*(12u+0.68u)} pd={12u+0.68u} $ the full-scale step bypasses the tree
XSE31 vdac end31 tap31 vref sg13_lv_pmos w=12u l=0.13u ng=2 as={12u*0.34u} ad={12u*0.17u} ps={2*(12u+0.68u)} pd={12u+0.68u} $ as XSE0

* wiring
CWG0 group0 vss 2f
CWG1 group1 vss 2f
CWG2 group2 vss 2f
CWG3 group3 vss 2f
CWOUT vdac vss 5f $ route to the comparator

.ends dac
