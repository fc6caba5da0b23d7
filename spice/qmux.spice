* Quadrant multiplexer, code register and first-edge gate

* A ramp starts on a rising edge of the selected phase and ends at the first
* comparator edge. Each phase clocks its own flip-flop with that phase's
* select as data, the gated comparator edge clears all four, and cksel is
* their OR, so a select change while a phase is high cannot make an edge or
* a runt on cksel, and every phase reaches cksel through the same gates.

.subckt qmux_inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ light local loads
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ twice the NMOS for equal edges
.ends qmux_inv

.subckt qmux_inv_medium a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as={0.8u*0.34u} ad={0.8u*0.34u} ps={2*(0.8u+0.34u)} pd={2*(0.8u+0.34u)} $ drives the register clock pins or the divider
XMP y a vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as={1.6u*0.34u} ad={1.6u*0.34u} ps={2*(1.6u+0.34u)} pd={2*(1.6u+0.34u)} $ twice the NMOS for equal edges
.ends qmux_inv_medium

.subckt qmux_inv_clock a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as={0.8u*0.34u} ad={0.8u*0.34u} ps={2*(0.8u+0.34u)} pd={2*(0.8u+0.34u)} $ drives five register clock pins and the clock complement
XMP y a vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as={1.6u*0.34u} ad={1.6u*0.34u} ps={2*(1.6u+0.34u)} pd={2*(1.6u+0.34u)} $ twice the NMOS for equal edges
.ends qmux_inv_clock

.subckt qmux_nor2 a b y vdd vss
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ light local loads
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNA
XMPA y a mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ two in series, doubled
XMPB mid b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ as XMPA
.ends qmux_nor2

* Symmetric gates for the phase tree: each input takes both places in the
* series stack, so either input sees the same load and delay.
.subckt qmux_nor2_sym a b y vdd vss
XMNA y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ drives two small gates
XMNB y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ as XMNA
XMPA1 y a mid1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ half of a doubled stack, not timed
XMPB1 mid1 b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ as XMPA1
XMPB2 y b mid2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ as XMPA1, order swapped
XMPA2 mid2 a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ as XMPA1, order swapped
.ends qmux_nor2_sym

.subckt qmux_nand2_sym a b y vdd vss
XMNA1 y a mid1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ half of a doubled stack, not timed
XMNB1 mid1 b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ as XMNA1
XMNB2 y b mid2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ as XMNA1, order swapped
XMNA2 mid2 a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ as XMNA1, order swapped
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ drives the gate and a keeper
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ as XMPA
.ends qmux_nand2_sym

* y = not((a or b or c or d) and g). Any phase output pulls y low while g is
* high. The inputs sit in parallel on one node, so each sees the same delay,
* and the pull-up is g, or k once every phase output is low.
.subckt qmux_start a b c d g k y vdd vss
XMNA y a mid vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ starts the ramp
XMNB y b mid vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ as XMNA
XMNC y c mid vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ as XMNA
XMND y d mid vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ as XMNA
XMNG mid g vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)} $ in series with the phase inputs, twice their width
XMPG y g vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ holds y high from the gated edge
XMPK y k vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ weak, holds y high between ramps
.ends qmux_start

* y = not(a or b), the output stage. The comparator edge (b) ends the ramp
* in this one stage.
.subckt qmux_out a b y vdd vss
XMNA y a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ holds cksel low after the comparator edge
XMNB y b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ ends the ramp, one stage from the comparator
XMPA y a mid vdd sg13_lv_pmos w=5u l=0.13u ng=1 as={5u*0.34u} ad={5u*0.34u} ps={2*(5u+0.34u)} pd={2*(5u+0.34u)} $ starts the ramp, two in series on the ramp input
XMPB mid b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as={5u*0.34u} ad={5u*0.34u} ps={2*(5u+0.34u)} pd={2*(5u+0.34u)} $ as XMPA
.ends qmux_out

* y = not(a and (b or c)), the gate: a sets it while b is high, and it
* holds through c until a falls.
.subckt qmux_oai21 a b c y vdd vss
XMNA y a mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ comparator edge, in series with XMNB
XMNB mid b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ as XMNA
XMNC mid c vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ hold path, not timed
XMPA y a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)} $ ends the pulse when the comparator falls, before the next phase edge
XMPB y b midp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ not timed
XMPC midp c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ as XMPB
.ends qmux_oai21

* y = not(r or (a and b)), the clear of the phase flip-flops: low from the
* comparator edge (a) until its delayed inverse (b) falls, and throughout
* reset (r)
.subckt qmux_clear a b r y vdd vss
XMNA y a mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ starts the clear one stage after the comparator
XMNB mid b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ as XMNA
XMNR y r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ reset only
XMPR top r vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} $ in series with the release path
XMPA y a top vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ not timed
XMPB y b top vdd sg13_lv_pmos w=4u l=0.13u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} $ ends the clear
.ends qmux_clear

* Register flip-flop, rising edge, asynchronous clear (rst high, rstn low).
* A clear while the clock is high reaches the master through its hold loop.
.subckt qmux_dff d clk clkn rst rstn q vdd vss
XMNI master clkn d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ small clock load
XMPI master clk d vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNI
XMNMA masterq master mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ two in series
XMNMR mid rstn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ as XMNMA
XMPMA masterq master vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ drives the slave gate only
XMPMR masterq rstn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ reset only
XMNF masterfb masterq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMPF masterfb masterq vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMNH master clk masterfb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ hold path, small clock load
XMPH master clkn masterfb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNH
XMNS slave clk masterq vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ slave gate, small clock load
XMPS slave clkn masterq vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ as XMNS
XMPR slave rstn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ sets the slave at once on reset
XMNQS q slave vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ drives a DAC input or a select and its wiring
XMNQR q rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ reset only
XMPQS q slave qmid vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ two in series
XMPQR qmid rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ as XMPQS
XMNG slavefb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMPG slavefb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMNK slave clkn slavefb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ hold path, small clock load
XMPK slave clk slavefb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNK
.ends qmux_dff

* Register flip-flop with asynchronous set, for quadrant 0, which reset
* selects
.subckt qmux_dff_set d clk clkn rst rstn q vdd vss
XMNI master clkn d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ small clock load
XMPI master clk d vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNI
XMNMA masterq master vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ drives the slave gate only
XMNMR masterq rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ reset only
XMPMA masterq master mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ two in series
XMPMR mid rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ as XMPMA
XMNF masterfb masterq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMPF masterfb masterq vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMNH master clk masterfb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ hold path, small clock load
XMPH master clkn masterfb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNH
XMNS slave clk masterq vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ slave gate, small clock load
XMPS slave clkn masterq vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ as XMNS
XMNR slave rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ clears the slave at once on reset
XMNQS q slave qmid vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as={1.2u*0.34u} ad={1.2u*0.34u} ps={2*(1.2u+0.34u)} pd={2*(1.2u+0.34u)} $ two in series
XMNQR qmid rstn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as={1.2u*0.34u} ad={1.2u*0.34u} ps={2*(1.2u+0.34u)} pd={2*(1.2u+0.34u)} $ as XMNQS
XMPQS q slave vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ drives a select and its wiring
XMPQR q rstn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ reset only
XMNG slavefb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMPG slavefb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMNK slave clkn slavefb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ hold path, small clock load
XMPK slave clk slavefb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNK
.ends qmux_dff_set

* Phase flip-flop. The phase drives the slave's NMOS gate directly, so the
* output rises one pass gate and one inverter after the phase edge, and the
* local inverter gives every phase the same load. A clear while the phase is
* high also clears the master through its hold loop, so the output stays low
* when the clear ends. A clear while the phase is low leaves the master alone,
* so it needs no time to recover before the next edge.
.subckt qmux_phase_ff d ck clrn q vdd vss
XMNC ckn ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ local clock complement
XMPC ckn ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ twice XMNC
XMNI master ckn d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ data is settled long before the edge
XMPI master ck d vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNI
XMNMA masterq master mid vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as={1.2u*0.34u} ad={1.2u*0.34u} ps={2*(1.2u+0.34u)} pd={2*(1.2u+0.34u)} $ two in series, pull the slave down through the pass gate
XMNMR mid clrn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as={1.2u*0.34u} ad={1.2u*0.34u} ps={2*(1.2u+0.34u)} pd={2*(1.2u+0.34u)} $ as XMNMA
XMNMK mid ckn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ keeps masterq the master's inverse while the phase is low
XMPMA masterq master vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ not timed
XMPMR masterq clrn masterclr vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ sets masterq on clear while the phase is high
XMPMK masterclr ckn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ as XMPMR
XMNF masterfb masterq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMPF masterfb masterq vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMNH master ck masterfb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ hold path, small clock load
XMPH master ckn masterfb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNH
XMNS slave ck masterq vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as={1.2u*0.34u} ad={1.2u*0.34u} ps={2*(1.2u+0.34u)} pd={2*(1.2u+0.34u)} $ timed path, the phase edge opens it
XMPS slave ckn masterq vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ completes the pass gate
XMPR slave clrn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ sets the slave on clear, over the hold path
XMNQ q slave vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ ends the output on clear
XMPQ q slave vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ timed rise
XMNG slavefb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMPG slavefb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMNK slave ckn slavefb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ hold path, small clock load
XMPK slave ck slavefb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNK
.ends qmux_phase_ff

.subckt qmux ck0 ck90 ck180 ck270 code6 code5 code4 code3 code2 code1 code0 cmpout rst_n cksel dac4 dac3 dac2 dac1 dac0 cmpgated vdd vss

* reset
XRSTN rst_n rst vdd vss qmux_inv
XRSTB rst rstb vdd vss qmux_inv

* First-edge gate. The first comparator edge while a ramp runs starts the
* gated pulse, which ends when the comparator falls.
XGATE cmpout running gated gatedn vdd vss qmux_oai21
XGATED gatedn gated vdd vss qmux_inv
XGATEO gatedn cmpgated vdd vss qmux_inv_medium

* code register
* The register clocks come straight from the gate's node, so that the
* select settles before the old phase's next edge after a step at code 31.
XREGC gatedn regclk vdd vss qmux_inv_clock
XREGD regclk regclkn vdd vss qmux_inv_medium
* The quadrant flip-flops have their own clock driver, which keeps their
* clock edge early and the select path short.
XQUADC gatedn quadclk vdd vss qmux_inv_medium
XQUADD quadclk quadclkn vdd vss qmux_inv
XREG0 code0 regclk regclkn rst rstb dac0 vdd vss qmux_dff
XREG1 code1 regclk regclkn rst rstb dac1 vdd vss qmux_dff
XREG2 code2 regclk regclkn rst rstb dac2 vdd vss qmux_dff
XREG3 code3 regclk regclkn rst rstb dac3 vdd vss qmux_dff
XREG4 code4 regclk regclkn rst rstb dac4 vdd vss qmux_dff
XCODE5N code5 coden5 vdd vss qmux_inv
XCODE6N code6 coden6 vdd vss qmux_inv
XNEXT0 code6 code5 next0 vdd vss qmux_nor2
XNEXT1 code6 coden5 next1 vdd vss qmux_nor2
XNEXT2 coden6 code5 next2 vdd vss qmux_nor2
XNEXT3 coden6 coden5 next3 vdd vss qmux_nor2
XQUAD0 next0 quadclk quadclkn rst rstb sel0 vdd vss qmux_dff_set
XQUAD1 next1 quadclk quadclkn rst rstb sel1 vdd vss qmux_dff
XQUAD2 next2 quadclk quadclkn rst rstb sel2 vdd vss qmux_dff
XQUAD3 next3 quadclk quadclkn rst rstb sel3 vdd vss qmux_dff

* Phase flip-flops. The clear is a pulse of five inverter delays from the
* comparator edge, not the gated pulse, which leaves the most time before
* the next phase edge. The flip-flops need three gate delays to clear.
XDELAY1 cmpout delay1 vdd vss qmux_inv
XDELAY2 delay1 delay2 vdd vss qmux_inv
XDELAY3 delay2 delay3 vdd vss qmux_inv
XDELAY4 delay3 delay4 vdd vss qmux_inv
XDELAY5 delay4 delay5 vdd vss qmux_inv
XCLEARN cmpout delay5 rst clearn vdd vss qmux_clear
XPHASE0 sel0 ck0 clearn on0 vdd vss qmux_phase_ff
XPHASE1 sel1 ck90 clearn on1 vdd vss qmux_phase_ff
XPHASE2 sel2 ck180 clearn on2 vdd vss qmux_phase_ff
XPHASE3 sel3 ck270 clearn on3 vdd vss qmux_phase_ff

* phase tree
XIDLE01 on0 on1 idlen01 vdd vss qmux_nor2_sym
XIDLE23 on2 on3 idlen23 vdd vss qmux_nor2_sym
XANY idlen01 idlen23 running vdd vss qmux_nand2_sym
XSTART on0 on1 on2 on3 gatedn running startn vdd vss qmux_start
XOUT startn cmpout cksel vdd vss qmux_out

* wiring
CWSEL cksel vss 5f $ route to the ramp
CWGATE cmpgated vss 3f $ route to the divider
CWCLOCK regclk vss 3f $ across the register
CWCLOCKN regclkn vss 3f $ across the register
CWCLEARN clearn vss 3f $ to the four phase flip-flops
CWON0 on0 vss 2f $ phase flip-flop to the tree
CWON1 on1 vss 2f $ phase flip-flop to the tree
CWON2 on2 vss 2f $ phase flip-flop to the tree
CWON3 on3 vss 2f $ phase flip-flop to the tree
CWSEL0 sel0 vss 2f $ register to phase flip-flop
CWSEL1 sel1 vss 2f $ register to phase flip-flop
CWSEL2 sel2 vss 2f $ register to phase flip-flop
CWSEL3 sel3 vss 2f $ register to phase flip-flop
CWDAC0 dac0 vss 5f $ route to the DAC
CWDAC1 dac1 vss 5f $ route to the DAC
CWDAC2 dac2 vss 5f $ route to the DAC
CWDAC3 dac3 vss 5f $ route to the DAC
CWDAC4 dac4 vss 5f $ route to the DAC

.ends qmux
