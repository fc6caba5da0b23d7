* Quadrant multiplexer, turn flip-flop, first-edge gate and code pipeline



.subckt qmux_inv a y vdd vss
* in a; out y; supply vdd vss
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ light local loads
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ twice the NMOS for equal edges
.ends qmux_inv

.subckt qmux_inv_medium a y vdd vss
* in a; out y; supply vdd vss
XMN y a vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as={0.8u*0.34u} ad={0.8u*0.34u} ps={2*(0.8u+0.34u)} pd={2*(0.8u+0.34u)} $ drives a few gates and their wiring
XMP y a vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as={1.6u*0.34u} ad={1.6u*0.34u} ps={2*(1.6u+0.34u)} pd={2*(1.6u+0.34u)} $ twice the NMOS for equal edges
.ends qmux_inv_medium

.subckt qmux_inv_strong a y vdd vss
* in a; out y; supply vdd vss
XMN y a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ drives a block input or a register clock line
XMP y a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)} $ twice the NMOS for equal edges
.ends qmux_inv_strong

.subckt qmux_nor2 a b y vdd vss
* in a b; out y = not(a or b); supply vdd vss
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ light local loads
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNA
XMPA y a mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ two in series, doubled
XMPB mid b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ as XMPA
.ends qmux_nor2

.subckt qmux_aoi22 a b c d y vdd vss
* in a b c d; out y = not((a and b) or (c and d)); supply vdd vss
XMNA y a mida vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ two in series, doubled
XMNB mida b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ as XMNA
XMNC y c midc vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ as XMNA
XMND midc d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ as XMNA
XMPA y a midp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ two in series, not timed
XMPB y b midp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ as XMPA
XMPC midp c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ as XMPA
XMPD midp d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ as XMPA
.ends qmux_aoi22

* y = not(a and b and c and d), the window of one phase for one capacitor.
* The phase edge (d) arrives last, next to the output, and the other three
* inputs are high long before it, so the nodes below sit at ground.
.subckt qmux_window a b c d y vdd vss
* in a: turn; in b: select latch; in c: phase before; in d: phase; out y: window, low active; supply vdd vss
XMND y d m3 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as={2.5u*0.34u} ad={2.5u*0.34u} ps={2*(2.5u+0.34u)} pd={2*(2.5u+0.34u)} $ four in series, about 12 fF of start latch
XMNC m3 c m2 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as={2.5u*0.34u} ad={2.5u*0.34u} ps={2*(2.5u+0.34u)} pd={2*(2.5u+0.34u)} $ as XMND
XMNB m2 b m1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as={2.5u*0.34u} ad={2.5u*0.34u} ps={2*(2.5u+0.34u)} pd={2*(2.5u+0.34u)} $ as XMND
XMNA m1 a vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as={2.5u*0.34u} ad={2.5u*0.34u} ps={2*(2.5u+0.34u)} pd={2*(2.5u+0.34u)} $ as XMND
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ rise not timed
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ as XMPA
XMPC y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ as XMPA
XMPD y d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ as XMPA
.ends qmux_window

* y = not(a and b and c), for the quadrant clock
.subckt qmux_nand3 a b c y vdd vss
* in a b c; out y; supply vdd vss
XMNC y c m2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ three in series, the phase edge arrives last
XMNB m2 b m1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ as XMNC
XMNA m1 a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ as XMNC
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ one register clock gate
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ as XMPA
XMPC y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ as XMPA
.ends qmux_nand3

* Select latch of one phase, open while its phase is low. It holds during
* the phase's high half, when the quadrant register may change the select.
.subckt qmux_arm dn ck y vdd vss
* in dn: quadrant select, low active; in ck: its phase; out y: select held for the next edge; supply vdd vss
XMNC ckn ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ local clock complement
XMPC ckn ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ twice XMNC
XMNI latch ckn dn vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ open while the phase is low, fast for a step back
XMPI latch ck dn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ as XMNI
XMNY y latch vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ drives two window inputs and a clock gate
XMPY y latch vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)} $ twice XMNY
XMNF latchfb y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMPF latchfb y vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMNH latch ck latchfb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ hold path, small clock load
XMPH latch ckn latchfb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNH
.ends qmux_arm

* y = not(a and b and c and d), the quadrant clock, and any window open
.subckt qmux_nand4_clock a b c d y vdd vss
* in a b c d; out y; supply vdd vss
XMNA y a m1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ four in series, fall not timed
XMNB m1 b m2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ as XMNA
XMNC m2 c m3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ as XMNA
XMND m3 d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ as XMNA
XMPA y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ the timed rise, about 15 fF of register clocks
XMPB y b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ as XMPA
XMPC y c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ as XMPA
XMPD y d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ as XMPA
.ends qmux_nand4_clock

* Start latch of one channel. A window (w0n..w3n low for the first quarter
* period after a selected phase edge, on this channel's turn) sets it, and
* the channel's own gated comparator edge (k) clears it. The set devices pull
* the ramp input up directly, one stage after the window opens.
.subckt qmux_startlatch w0n w1n w2n w3n k y vdd vss
* in w0n..w3n: windows, low active; in k: gated edge of this channel; out y: start to the ramp; supply vdd vss
XMP0 y w0n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as={12u*0.34u} ad={6u*0.34u} ps={2*(12u+0.68u)} pd={2*(6u+0.34u)} $ starts the ramp, about 90 fF of ramp input, gates and wiring
XMP1 y w1n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as={12u*0.34u} ad={6u*0.34u} ps={2*(12u+0.68u)} pd={2*(6u+0.34u)} $ as XMP0
XMP2 y w2n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as={12u*0.34u} ad={6u*0.34u} ps={2*(12u+0.68u)} pd={2*(6u+0.34u)} $ as XMP0
XMP3 y w3n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as={12u*0.34u} ad={6u*0.34u} ps={2*(12u+0.68u)} pd={2*(6u+0.34u)} $ as XMP0
XMNK y k vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as={6u*0.34u} ad={3u*0.34u} ps={2*(6u+0.68u)} pd={2*(3u+0.34u)} $ ends the ramp within about 100 ps, and outruns a window still open
XMNI yn y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ keeper inverter, its low threshold catches a start that the window has only half set
XMPI yn y vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ as XMNI
XMNW y yn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ keeper, the set overcomes it
XMPW y yn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ keeper, completes a start after its window closes
.ends qmux_startlatch

* y = not(c and a), the first-edge gate of one channel, low active. It is a
* level gate: a comparator that is high while its start is high clears the
* start at once, which also ends a ramp whose edge was lost. It lets go once
* the start is low, whatever the comparator does by then.
.subckt qmux_firstedge c a y vdd vss
* in c: comparator; in a: start of the same channel; out y: gated edge, low active; supply vdd vss
XMNC y c mid vss sg13_lv_nmos w=4u l=0.13u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} $ two in series, about 20 fF of drivers, the comparator arrives last
XMNA mid a vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} $ as XMNC
XMPC y c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ high between ramps
XMPA y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} $ ends the pulse once the start clears
.ends qmux_firstedge

* y = not(a and b), with each input at the top of one stack and the bottom of
* the other, so both channels see the same input load and the same rise
.subckt qmux_nand2_even a b y vdd vss
* in a b; out y; supply vdd vss
XMNA1 y a m1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ two in series, fall not timed
XMNB1 m1 b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ as XMNA1
XMNB2 y b m2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ mirror of XMNA1
XMNA2 m2 a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ mirror of XMNB1
XMPA y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} $ the timed rise, about 10 fF of divider input and wiring
XMPB y b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} $ as XMPA
.ends qmux_nand2_even

* Turn flip-flop, rising edge, no reset; larger than the register
* flip-flops, since it must change well before the next window
.subckt qmux_turnff d clk clkn q vdd vss
* in d: data; in clk clkn: clock and its complement; out q; supply vdd vss
XMNI master clkn d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ data settled long before the edge
XMPI master clk d vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ as XMNI
XMNM masterq master vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ drives the slave gate
XMPM masterq master vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ twice XMNM
XMNF masterfb masterq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMPF masterfb masterq vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMNH master clk masterfb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ hold path, small clock load
XMPH master clkn masterfb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNH
XMNS slave clk masterq vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ slave gate, the timed path
XMPS slave clkn masterq vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ as XMNS
XMNQ q slave vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ drives three inverters
XMPQ q slave vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)} $ twice XMNQ
XMNG slavefb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMPG slavefb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMNK slave clkn slavefb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ hold path, small clock load
XMPK slave clk slavefb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNK
.ends qmux_turnff

* Clear driver, one start latch and a register clock chain
.subckt qmux_inv_gate a y vdd vss
* in a; out y; supply vdd vss
XMN y a vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)} $ ends the kill before a step back starts
XMP y a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as={6u*0.34u} ad={6u*0.34u} ps={2*(6u+0.34u)} pd={2*(6u+0.34u)} $ twice the NMOS, the timed rise
.ends qmux_inv_gate

* Register flip-flop, rising edge, asynchronous clear (rst high, rstn low).
* A clear while the clock is high reaches the master through its hold loop.
.subckt qmux_dff d clk clkn rst rstn q vdd vss
* in d: data; in clk clkn: clock and its complement; in rst rstn: reset, both polarities; out q; supply vdd vss
XMNI master clkn d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ small clock load
XMPI master clk d vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNI
XMNMA masterq master mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ two in series
XMNMR mid rstn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ as XMNMA
XMPMA masterq master vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ drives the slave gate only
XMPMR masterq rstn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ reset only
XMNF masterfb masterq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMPF masterfb masterq vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMNH master clk masterfb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ hold path, small clock load
XMPH master clkn masterfb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNH
XMNS slave clk masterq vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ slave gate, small clock load
XMPS slave clkn masterq vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ as XMNS
XMPR slave rstn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ sets the slave at once on reset
XMNQS q slave vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as={1.2u*0.34u} ad={1.2u*0.34u} ps={2*(1.2u+0.34u)} pd={2*(1.2u+0.34u)} $ drives a DAC decode input or a select and its wiring, about 15 fF
XMNQR q rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ reset only
XMPQS q slave qmid vdd sg13_lv_pmos w=3u l=0.13u ng=1 as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)} $ two in series
XMPQR qmid rst vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)} $ as XMPQS
XMNG slavefb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMPG slavefb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMNK slave clkn slavefb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ hold path, small clock load
XMPK slave clk slavefb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNK
.ends qmux_dff

* Register flip-flop with asynchronous set, for quadrant 0, which reset
* selects
.subckt qmux_dff_set d clk clkn rst rstn q vdd vss
* in d: data; in clk clkn: clock and its complement; in rst rstn: reset, both polarities; out q; supply vdd vss
XMNI master clkn d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ small clock load
XMPI master clk d vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNI
XMNMA masterq master vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ drives the slave gate only
XMNMR masterq rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ reset only
XMPMA masterq master mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ two in series
XMPMR mid rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ as XMPMA
XMNF masterfb masterq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMPF masterfb masterq vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMNH master clk masterfb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ hold path, small clock load
XMPH master clkn masterfb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNH
XMNS slave clk masterq vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ slave gate, small clock load
XMPS slave clkn masterq vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ as XMNS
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

* Register clock from a gated edge. The gated pulse ends as soon as its start
* has cleared, about 45 ps at tt, which is too short for a register's slave
* to flip before its keeper restores the old value. The clock rises two stages
* after the pulse, as the plain buffer did, and falls four stages after it ends.
.subckt qmux_stretch a y yn vdd vss
* in a: gated pulse, high active; out y yn: register clock and its complement; supply vdd vss
XD1 a d1 vdd vss qmux_inv
XD2 d1 d2 vdd vss qmux_inv
XD3 d2 d3 vdd vss qmux_inv
XD4 d3 d4 vdd vss qmux_inv
XMNA yn a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ the timed fall, into the clock driver
XMNB yn d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ holds the clock on after the pulse
XMPA m a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ two in series, doubled
XMPB yn d4 m vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ as XMPA
XMNY y yn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ drives a register clock line
XMPY y yn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)} $ twice XMNY
.ends qmux_stretch

* A ramp starts on a rising edge of the selected phase. Each phase holds its
* select in a latch while it is high, so a select change then cannot make an
* edge or a runt, and every phase reaches the starts through the same gates.
* The turn steers each ramp to channel A or B in turn, and the first edge of
* that channel's comparator ends it.
.subckt qmux ck0 ck90 ck180 ck270 code6 code5 code4 code3 code2 code1 code0 cmp_a cmp_b rst_n start_a start_b tapa4 tapa3 tapa2 tapa1 tapa0 tapb4 tapb3 tapb2 tapb1 tapb0 cmpgated vdd vss
* in ck0..ck270: phases; in code6..code0: code; in cmp_a cmp_b: comparators; in rst_n: reset, low active; out start_a start_b: ramp starts; out tapa4..tapa0, tapb4..tapb0: taps of each channel; out cmpgated: first comparator edge of each ramp; supply vdd vss

* reset
XRSTN rst_n rst vdd vss qmux_inv_strong
XRSTB rst rstb vdd vss qmux_inv_strong

* Phase windows
* Each phase has a latch that holds its select while the phase is high, and
* for each channel a window that opens at its rising edge, if selected, and
* closes a quarter period later at the falling edge of the phase before it.
* Reset leaves them running, so ramps go on at code 0 while the loop settles.
XARM0 seln0 ck0 arm0 vdd vss qmux_arm
XARM1 seln1 ck90 arm1 vdd vss qmux_arm
XARM2 seln2 ck180 arm2 vdd vss qmux_arm
XARM3 seln3 ck270 arm3 vdd vss qmux_arm
XWINDOWA0 nexta arm0 ck270 ck0 windowa0 vdd vss qmux_window
XWINDOWA1 nexta arm1 ck0 ck90 windowa1 vdd vss qmux_window
XWINDOWA2 nexta arm2 ck90 ck180 windowa2 vdd vss qmux_window
XWINDOWA3 nexta arm3 ck180 ck270 windowa3 vdd vss qmux_window
XWINDOWB0 nextb arm0 ck270 ck0 windowb0 vdd vss qmux_window
XWINDOWB1 nextb arm1 ck0 ck90 windowb1 vdd vss qmux_window
XWINDOWB2 nextb arm2 ck90 ck180 windowb2 vdd vss qmux_window
XWINDOWB3 nextb arm3 ck180 ck270 windowb3 vdd vss qmux_window

* Starts
XSTARTA windowa0 windowa1 windowa2 windowa3 gated_a start_a vdd vss qmux_startlatch
XSTARTB windowb0 windowb1 windowb2 windowb3 gated_b start_b vdd vss qmux_startlatch

* First-edge gates
XGATEA cmp_a start_a gatedn_a vdd vss qmux_firstedge
XGATEB cmp_b start_b gatedn_b vdd vss qmux_firstedge
XCLEARA gatedn_a gated_a vdd vss qmux_inv_gate
XCLEARB gatedn_b gated_b vdd vss qmux_inv_gate
XGATEO gatedn_a gatedn_b cmpgated vdd vss qmux_nand2_even
XGATEH gatedn_a gatedn_b gated_h vdd vss qmux_nand2_even

* Register clocks
* Each channel's tap register and the holding register take CODE together,
* delta after the gated edge, two stages. A longer delta leaves H too late for
* the quadrant register after a late crossing near tap 0 before a step back.
XDELAYA gated_a tclka tclkan vdd vss qmux_stretch
XDELAYB gated_b tclkb tclkbn vdd vss qmux_stretch
XDELAYH gated_h hclk hclkn vdd vss qmux_stretch

* Turn
* The turn flip-flop changes on the quadrant clock, once the window that
* started the ramp has closed, so the next window finds it settled whatever
* the comparator delay.
XTURN turnd qclkd qclkn turn vdd vss qmux_turnff
XTURND turn turnd vdd vss qmux_inv_medium
XNEXTA turnd nexta vdd vss qmux_inv_strong
XNEXTB turn nextb vdd vss qmux_inv_strong

* Holding register
* H keeps the target quadrant one-hot, decoded from CODE[6:5] before the register, since CODE
* has settled long before the gated edge. After a tap-0 crossing at ss_cold, the edge before a
* step back comes about 150 ps after the next ramp's phase edge, which leaves time for H and
* one gate of next-state logic, not for a decode as well.
XCODE5N code5 coden5 vdd vss qmux_inv
XCODE6N code6 coden6 vdd vss qmux_inv
XTARGETC0 code6 code5 targetc0 vdd vss qmux_nor2
XTARGETC1 code6 coden5 targetc1 vdd vss qmux_nor2
XTARGETC2 coden6 code5 targetc2 vdd vss qmux_nor2
XTARGETC3 coden6 coden5 targetc3 vdd vss qmux_nor2
XHOLD0 targetc0 hclk hclkn rst rstb target0 vdd vss qmux_dff_set
XHOLD1 targetc1 hclk hclkn rst rstb target1 vdd vss qmux_dff
XHOLD2 targetc2 hclk hclkn rst rstb target2 vdd vss qmux_dff
XHOLD3 targetc3 hclk hclkn rst rstb target3 vdd vss qmux_dff

* tap registers
XTAPA0 code0 tclka tclkan rst rstb tapa0 vdd vss qmux_dff
XTAPA1 code1 tclka tclkan rst rstb tapa1 vdd vss qmux_dff
XTAPA2 code2 tclka tclkan rst rstb tapa2 vdd vss qmux_dff
XTAPA3 code3 tclka tclkan rst rstb tapa3 vdd vss qmux_dff
XTAPA4 code4 tclka tclkan rst rstb tapa4 vdd vss qmux_dff
XTAPB0 code0 tclkb tclkbn rst rstb tapb0 vdd vss qmux_dff
XTAPB1 code1 tclkb tclkbn rst rstb tapb1 vdd vss qmux_dff
XTAPB2 code2 tclkb tclkbn rst rstb tapb2 vdd vss qmux_dff
XTAPB3 code3 tclkb tclkbn rst rstb tapb3 vdd vss qmux_dff
XTAPB4 code4 tclkb tclkbn rst rstb tapb4 vdd vss qmux_dff

* Quadrant register. It is clocked by the next phase's rising edge, 250 ps
* after the selected phase edge, so the select changes at a fixed time after
* the phase edge whatever the comparator delay, and H is sampled before the
* gated edge can change it.
XQTERM0 arm0 ck0 ck90 qtermn0 vdd vss qmux_nand3
XQTERM1 arm1 ck90 ck180 qtermn1 vdd vss qmux_nand3
XQTERM2 arm2 ck180 ck270 qtermn2 vdd vss qmux_nand3
XQTERM3 arm3 ck270 ck0 qtermn3 vdd vss qmux_nand3
XQCLK qtermn0 qtermn1 qtermn2 qtermn3 qclk vdd vss qmux_nand4_clock
* Two more stages put the quadrant clock about 100 ps later at ss_cold, after H has taken a
* late tap-0 edge, while the select still changes before 650 ps.
XQCLKD1 qclk qclkdn vdd vss qmux_inv_medium
XQCLKD2 qclkdn qclkd vdd vss qmux_inv_strong
XQCLKN qclkd qclkn vdd vss qmux_inv_medium

* Next select from the target in H. A target opposite the current quadrant
* gives the quadrant after the current one instead, so a select changes only
* on the two neighbouring phases.
XSELN0 sel0 seln0 vdd vss qmux_inv_medium
XSELN1 sel1 seln1 vdd vss qmux_inv_medium
XSELN2 sel2 seln2 vdd vss qmux_inv_medium
XSELN3 sel3 seln3 vdd vss qmux_inv_medium
XNEXTN0 target0 seln2 sel3 target1 nextn0 vdd vss qmux_aoi22
XNEXTN1 target1 seln3 sel0 target2 nextn1 vdd vss qmux_aoi22
XNEXTN2 target2 seln0 sel1 target3 nextn2 vdd vss qmux_aoi22
XNEXTN3 target3 seln1 sel2 target0 nextn3 vdd vss qmux_aoi22
XNEXT0 nextn0 next0 vdd vss qmux_inv
XNEXT1 nextn1 next1 vdd vss qmux_inv
XNEXT2 nextn2 next2 vdd vss qmux_inv
XNEXT3 nextn3 next3 vdd vss qmux_inv
XQUAD0 next0 qclkd qclkn rst rstb sel0 vdd vss qmux_dff_set
XQUAD1 next1 qclkd qclkn rst rstb sel1 vdd vss qmux_dff
XQUAD2 next2 qclkd qclkn rst rstb sel2 vdd vss qmux_dff
XQUAD3 next3 qclkd qclkn rst rstb sel3 vdd vss qmux_dff

* wiring
CWSTARTA start_a vss 5f $ route to the ramp
CWSTARTB start_b vss 5f $ route to the ramp
CWGATE cmpgated vss 3f $ route to the divider
CWGATEDA gated_a vss 2f $ to the start latch and clock chain
CWGATEDB gated_b vss 2f $ to the start latch and clock chain
CWCMPA cmp_a vss 3f $ comparator to its gate
CWCMPB cmp_b vss 3f $ comparator to its gate
CWHCLK hclk vss 2f $ across the holding register
CWHCLKN hclkn vss 2f $ across the holding register
CWTCLKA tclka vss 3f $ across tap register A
CWTCLKAN tclkan vss 3f $ across tap register A
CWTCLKB tclkb vss 3f $ across tap register B
CWTCLKBN tclkbn vss 3f $ across tap register B
CWQCLK qclkd vss 2f $ across the quadrant register
CWWINDOWA0 windowa0 vss 2f $ window to the start latch
CWWINDOWB0 windowb0 vss 2f $ window to the start latch
CWWINDOWA1 windowa1 vss 2f $ window to the start latch
CWWINDOWB1 windowb1 vss 2f $ window to the start latch
CWWINDOWA2 windowa2 vss 2f $ window to the start latch
CWWINDOWB2 windowb2 vss 2f $ window to the start latch
CWWINDOWA3 windowa3 vss 2f $ window to the start latch
CWWINDOWB3 windowb3 vss 2f $ window to the start latch
CWSEL0 sel0 vss 2f $ register to select latch
CWSEL1 sel1 vss 2f $ register to select latch
CWSEL2 sel2 vss 2f $ register to select latch
CWSEL3 sel3 vss 2f $ register to select latch
CWTAPA0 tapa0 vss 5f $ route to the DAC
CWTAPA1 tapa1 vss 5f $ route to the DAC
CWTAPA2 tapa2 vss 5f $ route to the DAC
CWTAPA3 tapa3 vss 5f $ route to the DAC
CWTAPA4 tapa4 vss 5f $ route to the DAC
CWTAPB0 tapb0 vss 5f $ route to the DAC
CWTAPB1 tapb1 vss 5f $ route to the DAC
CWTAPB2 tapb2 vss 5f $ route to the DAC
CWTAPB3 tapb3 vss 5f $ route to the DAC
CWTAPB4 tapb4 vss 5f $ route to the DAC

.ends qmux
