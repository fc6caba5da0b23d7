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

.subckt qmux_nor2_strong a b y vdd vss
* in a b; out y = not(a or b); supply vdd vss
XMNA y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ turns the ramp over one stage after the kill
XMNB y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ hold path, not timed
XMPA y a mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} $ two in series, drives the ramp and both start gates
XMPB mid b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} $ as XMPA
.ends qmux_nor2_strong

.subckt qmux_nor3 a b c y vdd vss
* in a b c; out y = not(a or b or c); supply vdd vss
XMNA y a vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as={0.8u*0.34u} ad={0.8u*0.34u} ps={2*(0.8u+0.34u)} pd={2*(0.8u+0.34u)} $ turns the ramp over one stage after the kill
XMNB y b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as={0.8u*0.34u} ad={0.8u*0.34u} ps={2*(0.8u+0.34u)} pd={2*(0.8u+0.34u)} $ as XMNA
XMNC y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ reset only
XMPA y a mid1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)} $ three in series, drives both start gates
XMPB mid1 b mid2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)} $ as XMPA
XMPC mid2 c vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)} $ as XMPA
.ends qmux_nor3

.subckt qmux_nand2 a b y vdd vss
* in a b; out y = not(a and b); supply vdd vss
XMNA y a mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ two in series, doubled
XMNB mid b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ as XMNA
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ one small gate to drive
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ as XMPA
.ends qmux_nand2

.subckt qmux_nand4 a b c d y vdd vss
* in a b c d; out y = not(a and b and c and d); supply vdd vss
XMNA y a mid1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as={1.2u*0.34u} ad={1.2u*0.34u} ps={2*(1.2u+0.34u)} pd={2*(1.2u+0.34u)} $ four in series, quadrupled
XMNB mid1 b mid2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as={1.2u*0.34u} ad={1.2u*0.34u} ps={2*(1.2u+0.34u)} pd={2*(1.2u+0.34u)} $ as XMNA
XMNC mid2 c mid3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as={1.2u*0.34u} ad={1.2u*0.34u} ps={2*(1.2u+0.34u)} pd={2*(1.2u+0.34u)} $ as XMNA
XMND mid3 d vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as={1.2u*0.34u} ad={1.2u*0.34u} ps={2*(1.2u+0.34u)} pd={2*(1.2u+0.34u)} $ as XMNA
XMPA y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ fast rise, the timed edge
XMPB y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ as XMPA
XMPC y c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ as XMPA
XMPD y d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ as XMPA
.ends qmux_nand4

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

* y = not(a and (k or c) or r), the end latch of one phase with k its own
* inverted output. The first comparator edge while the phase flip-flop is on
* sets it, and it lets go once the flip-flop output has fallen. Its node is
* kept light so that it latches within a short comparator pulse at ss_cold.
* Reset holds y low.
.subckt qmux_edge a k c r y vdd vss
* in a: phase flip-flop output; in k: latch feedback; in c: comparator; in r: reset; out y: low once the ramp has ended; supply vdd vss
XMNA y a mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ two in series on the comparator path
XMNC mid c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ as XMNA
XMNK mid k vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ hold path, as strong as the set path
XMNR y r vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ reset only
XMPR top r vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ in series with the whole pull-up
XMPA y a top vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ releases the latch when the flip-flop clears
XMPK y k midp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ two in series, not timed
XMPC midp c top vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ as XMPK
.ends qmux_edge

* y = not(s and (a0 and k0 or a1 and k1 or a2 and k2 or a3 and k3)). Each
* phase has its own branch of two devices on one node, so every phase sees
* the same load and delay, and a phase whose ramp has ended (k low) can no
* longer start the other capacitor after the turn changes. The turn (s)
* pulls y up strongly once it falls, a weak device holds y up between
* ramps, and reset pulls it up while no ramp runs.
.subckt qmux_start s a0 k0 a1 k1 a2 k2 a3 k3 q r y vdd vss
* in s: this capacitor's turn; in a0..a3: phase flip-flop outputs; in k0..k3: their end latches, low once ended; in q: this start, for the keeper; in r: reset, low active; out y: start, low active; supply vdd vss
XMNS foot s vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)} $ in series with every branch, twice their width
XMNA0 y a0 mid0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ starts the ramp
XMNK0 mid0 k0 foot vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ as XMNA0
XMNA1 y a1 mid1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ as XMNA0
XMNK1 mid1 k1 foot vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ as XMNA0
XMNA2 y a2 mid2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ as XMNA0
XMNK2 mid2 k2 foot vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ as XMNA0
XMNA3 y a3 mid3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ as XMNA0
XMNK3 mid3 k3 foot vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ as XMNA0
XMPS y s vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ releases y at the turn change, within the kill
XMPQ y q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ weak keeper between ramps
XMPR y r vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ reset only
.ends qmux_start

* y = not(s and (f and r or c and a)), the kill latch of one capacitor. The
* first comparator edge while its start is high sets it, which ends the start
* one stage later. It holds until the turn (s) has changed and then no
* longer touches this capacitor, so it never delays the other one.
.subckt qmux_kill s f r c a y vdd vss
* in s: this capacitor's turn; in f: latch feedback; in r: reset, low active; in c: comparator; in a: this start; out y: kill, low active; supply vdd vss
XMNS y s mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ three in series on the comparator path
XMNC mid c midc vss sg13_lv_nmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ as XMNS
XMNA midc a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ as XMNS
XMNF mid f midf vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ hold path, not timed
XMNR midf r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ as XMNF
XMPS y s vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ releases the latch at the turn change
XMPF y f midp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ not timed
XMPR y r midp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ as XMPF
XMPC midp c vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ as XMPF
XMPA midp a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ as XMPF
.ends qmux_kill

* y = not(a or k), the start output. The kill (k) ends the ramp in this
* one stage.
.subckt qmux_drive a k y vdd vss
* in a: start, low active; in k: kill; out y: start to the ramp; supply vdd vss
XMNA y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ holds the start low between ramps
XMNK y k vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ ends the ramp
XMPA y a mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} $ starts the ramp, two in series
XMPK mid k vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} $ as XMPA, held on before the edge
.ends qmux_drive

* Register flip-flop, rising edge, asynchronous clear (rst high, rstn low).
* A clear while the clock is high reaches the master through its hold loop.
.subckt qmux_dff d clk clkn rst rstn q vdd vss
* in d: data; in clk clkn: clock and its complement; in rst rstn: reset, both polarities; out q; supply vdd vss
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
* in d: data; in clk clkn: clock and its complement; in rst rstn: reset, both polarities; out q; supply vdd vss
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
* in d: quadrant select; in ck: its phase; in clrn: clear, low active; out q: on; supply vdd vss
XMNC ckn ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ local clock complement
XMPC ckn ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ twice XMNC
XMNI master ckn d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ data is settled long before the edge
XMPI master ck d vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNI
XMNMA masterq master mid vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as={1.2u*0.34u} ad={1.2u*0.34u} ps={2*(1.2u+0.34u)} pd={2*(1.2u+0.34u)} $ two in series, pull the slave down through the pass gate
XMNMR mid clrn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as={1.2u*0.34u} ad={1.2u*0.34u} ps={2*(1.2u+0.34u)} pd={2*(1.2u+0.34u)} $ as XMNMA
XMNMK mid ckn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ keeps masterq the master's inverse while the phase is low
XMPMA masterq master vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} $ not timed
XMPMR masterq clrn masterclr vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ sets masterq on clear while the phase is high, with the slave
XMPMK masterclr ckn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as={1.5u*0.34u} ad={1.5u*0.34u} ps={2*(1.5u+0.34u)} pd={2*(1.5u+0.34u)} $ as XMPMR
XMNF masterfb masterq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMPF masterfb masterq vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMNH master ck masterfb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ hold path, small clock load
XMPH master ckn masterfb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNH
XMNS slave ck masterq vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as={1.2u*0.34u} ad={1.2u*0.34u} ps={2*(1.2u+0.34u)} pd={2*(1.2u+0.34u)} $ timed path, the phase edge opens it
XMPS slave ckn masterq vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)} $ completes the pass gate
XMPR slave clrn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as={3u*0.34u} ad={3u*0.34u} ps={2*(3u+0.34u)} pd={2*(3u+0.34u)} $ sets the slave on clear, over the pass gate while the phase is high
XMNQ q slave vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ ends the output on clear
XMPQ q slave vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ timed rise
XMNG slavefb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMPG slavefb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ feedback only
XMNK slave ckn slavefb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ hold path, small clock load
XMPK slave ck slavefb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)} $ as XMNK
.ends qmux_phase_ff

* A ramp starts on a rising edge of the selected phase. Each phase clocks its
* own flip-flop with that phase's select as data, so a select change while a
* phase is high cannot make an edge or a runt, and every phase reaches the
* starts through the same gates. The turn steers the ramp to capacitor A or B
* and changes at the first comparator edge of each ramp.
.subckt qmux ck0 ck90 ck180 ck270 code6 code5 code4 code3 code2 code1 code0 cmpout rst_n start_a start_b sel_a dac4 dac3 dac2 dac1 dac0 cmpgated vdd vss
* in ck0..ck270: phases; in code6..code0: code; in cmpout: comparator; in rst_n: reset, low active; out start_a start_b: ramp starts; out sel_a: turn, high for A; out dac4..dac0: tap; out cmpgated: first comparator edge of each ramp; supply vdd vss

* reset
XRSTN rst_n rst vdd vss qmux_inv_strong
XRSTB rst rstb vdd vss qmux_inv_strong

* Phase flip-flops and their end latches. A latch is set by the first
* comparator edge while its flip-flop is on and clears that flip-flop alone,
* so the clear never reaches the phase that starts the next ramp 750 ps after
* a step back. The clear is released three stages after the flip-flop
* output falls, once its master has been cleared too.
XPHASE0 sel0 ck0 endn0 on0 vdd vss qmux_phase_ff
XPHASE1 sel1 ck90 endn1 on1 vdd vss qmux_phase_ff
XPHASE2 sel2 ck180 endn2 on2 vdd vss qmux_phase_ff
XPHASE3 sel3 ck270 endn3 on3 vdd vss qmux_phase_ff
XEDGE0 on0 ended0 cmpout rst latchn0 vdd vss qmux_edge
XEDGE1 on1 ended1 cmpout rst latchn1 vdd vss qmux_edge
XEDGE2 on2 ended2 cmpout rst latchn2 vdd vss qmux_edge
XEDGE3 on3 ended3 cmpout rst latchn3 vdd vss qmux_edge
XENDED0 latchn0 ended0 vdd vss qmux_inv_medium
XCLEAR0 ended0 endn0 vdd vss qmux_inv_strong
XENDED1 latchn1 ended1 vdd vss qmux_inv_medium
XCLEAR1 ended1 endn1 vdd vss qmux_inv_strong
XENDED2 latchn2 ended2 vdd vss qmux_inv_medium
XCLEAR2 ended2 endn2 vdd vss qmux_inv_strong
XENDED3 latchn3 ended3 vdd vss qmux_inv_medium
XCLEAR3 ended3 endn3 vdd vss qmux_inv_strong

* first-edge gate
XGATE endn0 endn1 endn2 endn3 gated vdd vss qmux_nand4
XGATEN gated gatedn vdd vss qmux_inv_strong
XGATEO gatedn cmpgated vdd vss qmux_inv_strong

* Turn flip-flop, a set-reset latch between the two kill latches. The kill
* of an A ramp turns to B and the kill of a B ramp turns to A, three stages
* after the comparator edge, which leaves the ramp's hand-over the most time
* before a step back. The ended phase has left both start gates by then.
XTURNA killa selb sel_a vdd vss qmux_nor2_strong
XTURNB killb sel_a rst selb vdd vss qmux_nor3

* Each kill latch lets go only once the other side of the turn latch has
* followed, so the latch holds before the kill that set it ends.
XHOLDA selb holda vdd vss qmux_inv
XHOLDB sel_a holdb vdd vss qmux_inv

* starts
XSTARTAN sel_a on0 endn0 on1 endn1 on2 endn2 on3 endn3 start_a rstb startan vdd vss qmux_start
XSTARTBN selb on0 endn0 on1 endn1 on2 endn2 on3 endn3 start_b rstb startbn vdd vss qmux_start
XKILLAN holda killa rstb cmpout start_a killan vdd vss qmux_kill
XKILLBN holdb killb rstb cmpout start_b killbn vdd vss qmux_kill
XKILLA killan killa vdd vss qmux_inv_medium
XKILLB killbn killb vdd vss qmux_inv_medium
XSTARTA startan killa start_a vdd vss qmux_drive
XSTARTB startbn killb start_b vdd vss qmux_drive

* Holding register and tap register, clocked together from the gated edge.
* The tap register takes H through two small inverters, which keeps its hold
* time clear of H's own change on the same edge.
XHCLK gatedn hclk vdd vss qmux_inv_strong
XHCLKN hclk hclkn vdd vss qmux_inv_strong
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
* into the ramp of the phase that is on, so the select changes at a fixed
* time after the phase edge whatever the comparator delay, and H is sampled
* before the gated edge can change it.
XQTERM0 on0 ck90 qtermn0 vdd vss qmux_nand2
XQTERM1 on1 ck180 qtermn1 vdd vss qmux_nand2
XQTERM2 on2 ck270 qtermn2 vdd vss qmux_nand2
XQTERM3 on3 ck0 qtermn3 vdd vss qmux_nand2
XQCLK qtermn0 qtermn1 qtermn2 qtermn3 qclk vdd vss qmux_nand4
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
XSELN0 sel0 seln0 vdd vss qmux_inv
XSELN1 sel1 seln1 vdd vss qmux_inv
XSELN2 sel2 seln2 vdd vss qmux_inv
XSELN3 sel3 seln3 vdd vss qmux_inv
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
CWCMP cmpout vss 3f $ comparator to the gates
CWHCLK hclk vss 4f $ across both registers
CWHCLKN hclkn vss 4f $ across both registers
CWQCLK qclk vss 2f $ across the quadrant register
CWON0 on0 vss 2f $ phase flip-flop to the gates
CWON1 on1 vss 2f $ phase flip-flop to the gates
CWON2 on2 vss 2f $ phase flip-flop to the gates
CWON3 on3 vss 2f $ phase flip-flop to the gates
CWEND0 endn0 vss 2f $ end latch to the gates
CWEND1 endn1 vss 2f $ end latch to the gates
CWEND2 endn2 vss 2f $ end latch to the gates
CWEND3 endn3 vss 2f $ end latch to the gates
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
