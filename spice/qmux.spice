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

* Start latch of one capacitor. A window (w0n..w3n low for the first quarter
* period after a selected phase edge, on this capacitor's turn) sets it, and
* the gated comparator edge (k) clears it once the turn has passed to the
* other capacitor (idle). A late comparator edge of the other ramp therefore
* never fights the next start. The set devices pull the ramp
* input up directly, one stage after the window opens. The other capacitor's
* window (o) clears it too, which never acts in normal running but ends a
* ramp whose comparator edge was lost, as after power-up.
.subckt qmux_startlatch w0n w1n w2n w3n k idle o y vdd vss
* in w0n..w3n: windows, low active; in k: gated edge; in idle: turn at the other capacitor; in o: other capacitor's window, high active; out y: start to the ramp; supply vdd vss
XMP0 y w0n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as={12u*0.34u} ad={6u*0.34u} ps={2*(12u+0.68u)} pd={2*(6u+0.34u)} $ starts the ramp, about 90 fF of ramp input, gates and wiring
XMP1 y w1n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as={12u*0.34u} ad={6u*0.34u} ps={2*(12u+0.68u)} pd={2*(6u+0.34u)} $ as XMP0
XMP2 y w2n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as={12u*0.34u} ad={6u*0.34u} ps={2*(12u+0.68u)} pd={2*(6u+0.34u)} $ as XMP0
XMP3 y w3n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as={12u*0.34u} ad={6u*0.34u} ps={2*(12u+0.68u)} pd={2*(6u+0.34u)} $ as XMP0
XMNK y k kill vss sg13_lv_nmos w=12u l=0.13u ng=1 as={12u*0.34u} ad={12u*0.34u} ps={2*(12u+0.34u)} pd={2*(12u+0.34u)} $ two in series, tripled, ends the ramp quickly
XMNL kill idle vss vss sg13_lv_nmos w=12u l=0.13u ng=1 as={12u*0.34u} ad={12u*0.34u} ps={2*(12u+0.34u)} pd={2*(12u+0.34u)} $ as XMNK, off on this capacitor's turn
XMNO y o vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} $ recovery, a quarter period long
XMNI yn y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ keeper inverter, its low threshold catches a start that the window has only half set
XMPI yn y vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ as XMNI
XMNW y yn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ keeper, the set overcomes it
XMPW y yn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ keeper, completes a start after its window closes
.ends qmux_startlatch

* y = not(c and (a or b)), the first-edge gate, low active. A comparator
* edge while either start is high sets it, and it lets go once the start it
* has cleared is low, whatever the comparator does by then. The comparator's
* rise reaches y through one stage.
.subckt qmux_firstedge c a b y vdd vss
* in c: comparator; in a b: starts; out y: gated edge, low active; supply vdd vss
XMNC y c mid vss sg13_lv_nmos w=6u l=0.13u ng=1 as={6u*0.34u} ad={6u*0.34u} ps={2*(6u+0.34u)} pd={2*(6u+0.34u)} $ two in series, about 30 fF of buffers
XMNA mid a vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} $ as XMNC
XMNB mid b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} $ as XMNC
XMPC y c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ high between ramps
XMPA m1 a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} $ two in series, end the pulse once the start clears
XMPB y b m1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} $ as XMPA
.ends qmux_firstedge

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

* Kill driver, about 25 fF of start latches and turn clock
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

* A ramp starts on a rising edge of the selected phase. Each phase holds its
* select in a latch while it is high, so a select change then cannot make an
* edge or a runt, and every phase reaches the starts through the same gates.
* The turn steers each ramp to capacitor A or B in turn, and the first
* comparator edge of a ramp ends it.
.subckt qmux ck0 ck90 ck180 ck270 code6 code5 code4 code3 code2 code1 code0 cmpout rst_n start_a start_b sel_a dac4 dac3 dac2 dac1 dac0 cmpgated vdd vss
* in ck0..ck270: phases; in code6..code0: code; in cmpout: comparator; in rst_n: reset, low active; out start_a start_b: ramp starts; out sel_a: turn, high for A; out dac4..dac0: tap; out cmpgated: first comparator edge of each ramp; supply vdd vss

* reset
XRSTN rst_n rst vdd vss qmux_inv_strong
XRSTB rst rstb vdd vss qmux_inv_strong

* Phase windows
* Each phase has a latch that holds its select while the phase is high, and
* for each capacitor a window that opens at its rising edge, if selected,
* and closes a quarter period later at the falling edge of the phase before
* it. Reset leaves them running, so ramps go on at code 0 while the loop
* settles.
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
* The gated edge clears the running start.
XSETTINGA windowa0 windowa1 windowa2 windowa3 settinga vdd vss qmux_nand4_clock
XSETTINGB windowb0 windowb1 windowb2 windowb3 settingb vdd vss qmux_nand4_clock
XSTARTA windowa0 windowa1 windowa2 windowa3 gated nextb settingb start_a vdd vss qmux_startlatch
XSTARTB windowb0 windowb1 windowb2 windowb3 gated nexta settinga start_b vdd vss qmux_startlatch

* First-edge gate
XGATE cmpout start_a start_b gatedn vdd vss qmux_firstedge
XGATED gatedn gated vdd vss qmux_inv_gate
XGATEO gatedn cmpgated vdd vss qmux_inv_strong

* Register clock, the gated edge
XHCLK gatedn hclk vdd vss qmux_inv_strong
XHCLKN hclk hclkn vdd vss qmux_inv_strong

* Turn
* The turn flip-flop changes on the quadrant clock, once the window that
* started the ramp has closed, so the next window finds it settled whatever
* the comparator delay. sel_a carries the turn to the ramp's hand-over.
XTURN turnd qclk qclkn turn vdd vss qmux_turnff
XTURND turn turnd vdd vss qmux_inv_medium
XNEXTA turnd nexta vdd vss qmux_inv_strong
XNEXTB turn nextb vdd vss qmux_inv_strong
XSELO turnd sel_a vdd vss qmux_inv_strong

* Holding register and tap register, clocked together from the gated edge.
* The tap register takes H through two small inverters, which keeps its hold
* time clear of H's own change on the same edge.
XHOLD0 code0 hclk hclkn rst rstb hold0 vdd vss qmux_dff
XHOLD1 code1 hclk hclkn rst rstb hold1 vdd vss qmux_dff
XHOLD2 code2 hclk hclkn rst rstb hold2 vdd vss qmux_dff
XHOLD3 code3 hclk hclkn rst rstb hold3 vdd vss qmux_dff
XHOLD4 code4 hclk hclkn rst rstb hold4 vdd vss qmux_dff
XHOLD5 code5 hclk hclkn rst rstb hold5 vdd vss qmux_dff
XHOLD6 code6 hclk hclkn rst rstb hold6 vdd vss qmux_dff
XTAPD0 hold0 tapdn0 vdd vss qmux_inv
XTAPD1 hold1 tapdn1 vdd vss qmux_inv
XTAPD2 hold2 tapdn2 vdd vss qmux_inv
XTAPD3 hold3 tapdn3 vdd vss qmux_inv
XTAPD4 hold4 tapdn4 vdd vss qmux_inv
XTAPE0 tapdn0 tapd0 vdd vss qmux_inv
XTAPE1 tapdn1 tapd1 vdd vss qmux_inv
XTAPE2 tapdn2 tapd2 vdd vss qmux_inv
XTAPE3 tapdn3 tapd3 vdd vss qmux_inv
XTAPE4 tapdn4 tapd4 vdd vss qmux_inv
XTAP0 tapd0 hclk hclkn rst rstb dac0 vdd vss qmux_dff
XTAP1 tapd1 hclk hclkn rst rstb dac1 vdd vss qmux_dff
XTAP2 tapd2 hclk hclkn rst rstb dac2 vdd vss qmux_dff
XTAP3 tapd3 hclk hclkn rst rstb dac3 vdd vss qmux_dff
XTAP4 tapd4 hclk hclkn rst rstb dac4 vdd vss qmux_dff

* Quadrant register. It is clocked by the next phase's rising edge, 250 ps
* after the selected phase edge, so the select changes at a fixed time after
* the phase edge whatever the comparator delay, and H is sampled before the
* gated edge can change it.
XQTERM0 arm0 ck0 ck90 qtermn0 vdd vss qmux_nand3
XQTERM1 arm1 ck90 ck180 qtermn1 vdd vss qmux_nand3
XQTERM2 arm2 ck180 ck270 qtermn2 vdd vss qmux_nand3
XQTERM3 arm3 ck270 ck0 qtermn3 vdd vss qmux_nand3
XQCLK qtermn0 qtermn1 qtermn2 qtermn3 qclk vdd vss qmux_nand4_clock
XQCLKN qclk qclkn vdd vss qmux_inv_medium

* Target quadrant from H, and the next select. A target opposite the
* current quadrant gives the quadrant after the current one instead, so a
* select changes only on the two neighbouring phases.
XHOLD5N hold5 holdn5 vdd vss qmux_inv
XHOLD6N hold6 holdn6 vdd vss qmux_inv
XTARGET0 hold6 hold5 target0 vdd vss qmux_nor2
XTARGET1 hold6 holdn5 target1 vdd vss qmux_nor2
XTARGET2 holdn6 hold5 target2 vdd vss qmux_nor2
XTARGET3 holdn6 holdn5 target3 vdd vss qmux_nor2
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
XQUAD0 next0 qclk qclkn rst rstb sel0 vdd vss qmux_dff_set
XQUAD1 next1 qclk qclkn rst rstb sel1 vdd vss qmux_dff
XQUAD2 next2 qclk qclkn rst rstb sel2 vdd vss qmux_dff
XQUAD3 next3 qclk qclkn rst rstb sel3 vdd vss qmux_dff

* wiring
CWSTARTA start_a vss 5f $ route to the ramp
CWSTARTB start_b vss 5f $ route to the ramp
CWSELA sel_a vss 5f $ route to the ramp
CWGATE cmpgated vss 3f $ route to the divider
CWGATED gated vss 3f $ to both start latches
CWCMP cmpout vss 3f $ comparator to the gates
CWHCLK hclk vss 4f $ across both registers
CWHCLKN hclkn vss 4f $ across both registers
CWQCLK qclk vss 2f $ across the quadrant register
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
CWDAC0 dac0 vss 5f $ route to the DAC
CWDAC1 dac1 vss 5f $ route to the DAC
CWDAC2 dac2 vss 5f $ route to the DAC
CWDAC3 dac3 vss 5f $ route to the DAC
CWDAC4 dac4 vss 5f $ route to the DAC

.ends qmux
