# Cuari datasheet

Cuari is a 7-bit phase interpolator for a 1.0 GHz clock. From four quadrature phases it makes one clock, OUT, whose delay the CDR sets with CODE[6:0] in steps of T/128 = 7.8125 ps. It is built on IHP SG13G2 with sg13_lv devices for a supply of 1.08 to 1.32 V and a junction temperature of -20 to 100 C.

This is the third cut. Every block exists as a transistor-level schematic, with two ramp channels, each with its own capacitor, sink, reset and comparator, and a pipelined code path, and the whole circuit runs one ramp a cycle at every corner (see Results). The layout, the real-number model and the logic's own benches are not done yet. `signoff/pending` lists every open item.

## Pins

| Pin | Direction | Description |
|---|---|---|
| CKI+, CKI- | in | in-phase clock, CML, 1.0 GHz, 0.3 V p-p a side about VDD - 0.3 V |
| CKQ+, CKQ- | in | quadrature clock, CML, lagging CKI by 250 ps |
| CODE[6:0] | in | phase code, CMOS; CODE[6:5] picks the quadrant, CODE[4:0] the step inside it |
| RST_N | in | reset, CMOS, active low; starts the duty-cycle calibration when released |
| DONE | out | calibration finished; OUT is a clock only while DONE is high |
| OUT | out | interpolated clock, CMOS, for a load of about 20 fF |
| VREF | in | 1.00 V reference for the ramp reset, the DAC string and the ramp-rate tracking; decoupled inside |
| VDD, VSS | supply | 1.08 to 1.32 V |

## How it works

### Ramp and threshold

Each cycle one of the four phases starts a falling ramp from VREF on one of two channels, A and B, which take turns. A channel is a 300 fF MIM capacitor, its own cascoded NMOS sink of 5·I_track steered against the RAMPB dummy, its own reset, and its own comparator, whose input sits on the capacitor. While a channel's start is high its sink pulls the capacitor down at S = 5·I_track/C_total, and otherwise runs into RAMPB, which an always-on PMOS holds near VDD, so no sink ever turns off. When the start falls the capacitor first shares charge with its own 3.8 pF reservoir, which VREF refills through a resistor, and is then joined to VREF until its next start, at least 1750 ps later. The comparator's output is high while its ramp is below its own threshold, one of 32 taps of a resistor string on VREF, reached through that channel's own tree. Code c of a quadrant then crosses (0.05 + 0.00625·c)·VREF/S after the ramp starts, one LSB a code.

The slope is held by switched-capacitor ramp-rate tracking. C_BIAS, four 300 fF MIM units and a four-times replica of one ramp node's other load, is charged to V_FB and emptied at f/8, so it draws C_BIAS·V_FB·f/8 from the node it is switched on. An opamp holds that node at V_FB = 0.32·VREF, a tap of the DAC string, by driving a PMOS source, and the source current is mirrored five times into each ramp sink. One quadrant of ramp is then S·T/4 = 5·(C_BIAS/C_total)·V_FB/32 = 0.2·VREF, which is exactly the span of the 32 taps. The clock frequency, VREF, the sheet resistance and the MIM density cancel.

### Quadrant select and code timing

Each phase holds its quadrant's select bit in a latch while the phase is high, and opens a window from its rising edge, if selected, to the fall of the phase before it a quarter period later. The window sets the start latch of the channel whose turn it is, so a change of quadrant can never give a start a runt or an extra edge. The turn changes on the quadrant clock, after the window that started the ramp has closed. A channel's comparator rising while its own start is high clears that start, and the two channels' gated edges are ORed into cmpgated, one edge a cycle. A comparator still high when its start is low is ignored, and a channel whose edge was lost has its comparator high, so its start clears as soon as it is set again.

The code path is a pipeline with a latency of two output cycles. At a channel's gated edge its own tap register takes CODE[4:0] and the holding register takes the target quadrant, decoded from CODE[6:5]. The quadrant register takes the next select from the holding register two stages after the quadrature edge that follows the next ramp's phase edge, and moves at most one quadrant a cycle, so ramp k + 2 runs on the channel of ramp k with the tap and quadrant of one CODE sample. A code that the CDR launches after OUT edge n therefore first sets the delay of edge n + 3, which the whole-circuit benches take into account.

| CODE change from one OUT cycle to the next | Behaviour |
|---|---|
| +1 or -1 code | not yet exact. After a step across a quadrant boundary or the wrap one or two output intervals are wrong, at ss_cold an output edge is lost, and some steps inside a quadrant go backwards (Known limitations) |
| +32 codes | exact |
| any other change | one or two output intervals may be wrong; OUT keeps running and is right from the third cycle |

### Duty cycle

cmpgated clocks a divide-by-2 whose master latch follows qb while the clock is low and whose slave is a NAND set-reset latch, set or reset by one of two identical NANDs at the clock edge, so q and qb each rise through the same gates. A delay line of two current-starved stages delays q by Td, and OUT = q xor DIVD is high for Td after each comparator edge, so Td = T/2 gives a 50% duty cycle. OUT rises after either state of the divider through identical reference paths (ref from q, refb from qb) at the top of identical XNOR stacks. The starve current is set by five binary-weighted branches and a half-step branch, and comes from the tracking loop (`idelay`).

After reset the calibration logic (`sar_cal`, on lclk = f/4) puts the line on ck0, and an arbiter of cross-coupled NANDs behind matched buffers decides whether the delayed ck0 or ck180 rose first. The detector's line side is taken after the XNOR's complement input, so that the calibration includes the inverter that every other fall of OUT passes through. The logic tries the five trim bits from the top, one lclk cycle each, then turns on the half step, drops `cal` and raises DONE, about 30 input cycles after reset release. OUT carries extra edges during calibration and is a clock only once DONE is high.

## Blocks

| Block | Function | Notes |
|---|---|---|
| `cml2cmos` | one CML-to-CMOS phase, four with inputs swapped | NMOS pair, PMOS mirror, rppd tail, two inverters; no bias from the tracking loop |
| `qmux` | select latches, phase windows, start latches, turn flip-flop, one first-edge gate a channel, holding, tap and quadrant registers | the code registers reset to code 0 with RST_N; ramps go on during reset |
| `dac` | 5.3 kΩ string of 160 equal rppd units from VREF, two predecoded 8:1 then 4:1 PMOS trees | folded tap order in odd groups; direct switches for taps 0 and 31 with half-size dummies; tap 0 at 0.950·VREF, V_FB at 0.32·VREF |
| `opamp` | two-stage Miller opamp of the tracking loop | PMOS input, L = 2 µm, own rppd bias |
| `track` | /8 non-overlapping SC clock, /4 lclk, C_BIAS with replica, filter, bias mirrors | one dummy divider input on each of ck90, ck180, ck270; a current copy (`idelay`) for the delay line |
| `ramp` | two channels, each a capacitor, a cascoded sink steered against RAMPB and a reset from a reservoir and VREF | RAMPB held from VDD |
| `comp` | NMOS-input preamplifier with rppd loads, mirror-loaded second stage, two inverters; one a channel | level output; both tails mirrored from the tracking loop |
| `ontime` | divide-by-2 with a set-reset slave, trimmed starved delay line, XNOR, cal muxes, arbiter | starve current from the tracking loop (`idelay`) |
| `sar_cal` | calibration logic, SystemVerilog | co-simulated through d_cosim and Verilator |

## Results

Every figure is from a schematic simulation at the corner named, with trapezoidal integration and reltol = 1e-3, in the `signoff run` of `.ci/run` on a clean clone of commit fefc383, with 8 fixed-seed mismatch samples a corner for the ramp bench, unless a line says otherwise. No block is drawn yet, so no figure comes from an extracted layout, and none from the real-number model, which is not built yet. The area is not known until the core is drawn.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Ramp swing, nominal and 8 mismatch samples | 170 to 230 mV | 197.2 to 203.3 mV | 182.7 to 189.9 mV | 208.9 to 215.7 mV | ramp | met |
| Start-up, supply to slope within 1% | ≤ 1000 ns | 143.4 to 187.4 ns | 141.4 to 176.4 ns | 160.4 to 171.4 ns | ramp | met |
| Tracking-loop phase margin | ≥ 55° | 75.6° | 86.8° | 70.4° | loop | met |
| Random jitter (stretch), estimate from .noise | ≤ 0.8 ps | 0.63 ps | 0.64 ps | 0.65 ps | noise | within the stretch limit |
| Duty after calibration, on-time bench | 47 to 53% | 52.96% | 55.53% | 50.54% | ontime | open at ss_cold |
| Duty at 1.32 V after calibration at 1.20 V | 47 to 53% | 46.1% | 45.2% | 44.6% | ontime | open |
| Duty at 1.32 V after calibration at 1.08 V | 47 to 53% | 39.4% | 37.0% | 41.2% | ontime | open |
| DNL and function on the whole circuit | see `signoff/cuari.limits.toml` | fails | fails | fails | pi, walk | open |
| Duty on the whole circuit | 47 to 53% | no figure | no figure | no figure | pi | open |
| Power on the whole circuit | ≤ 3.0 mW at tt | fails | | | pi | open |

The whole-circuit benches print no figure, because they stop at their loop check, which compares the slope on C_A between 0.985 and 0.955·VREF before reset release with the last eight ramps: 7.76%, 8.86% and 3.40% at tt, ss_cold and ff_hot against 0.1%. At tt the loop has settled by about 80 ns, but in that window the slope moves by about 1.5% with the code. Nonetheless the circuit fails the DNL and function rows at every corner and the power row at tt, as read from pi's record below and, for DNL and function, as seen in other runs of the whole circuit (Known limitations).

Figures read from pi's own record with its loop check set aside (a scratch analysis of the same run, not a sign-off figure):

| Figure | tt | ff_hot |
|---|---|---|
| DNL at the 16 codes | -1.04 LSB (31/32) | 1.99 LSB |
| duty, cycles 64 to 80 after release | 52.98% | 47.70% |
| bad steps (steps and wrong intervals) | 48 | 51 |
| power | 3.91 mW | 4.87 mW |
| odd against even output interval | 2.6 ps | 2.3 ps |

Within each quadrant at tt the first 15 codes are spaced about 9.3 ps and the last 15 about 6.8 ps, which we attribute to the ramp being slower over its first tens of millivolts, and the step from 31 to 32 is -0.3 ps. The 16 codes of pi hold no code 30, so this record cannot show the backward step from 30 to 31 that such a walk finds at tt.

Block figures:

| Figure | Budget | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| comparator delay, tap 0 / tap 31 | ≤ 400 ps at ss_cold | 281 / 284 ps | 340 / 341 ps | 223 / 225 ps | design bench `comp` |
| comparator delay change across the window | ≤ 1.2 ps | -2.3 ps | -1.1 ps | -2.2 ps | design bench `comp` |
| comparator offset σ, 20 samples | ≤ 1.5 mV | 5.9 mV | | | `comp_offset` |
| comparator current | ≤ 150 µA | 258 µA | 227 µA | 311 µA | design bench `comp` |
| comparator delay in the core, channel A / B | | 271.1 / 271.2 ps | 326.2 / 326.2 ps | 221.5 / 221.5 ps | ramp bench, nominal, CI run |
| start to tap 0, channel A / B | | 235.0 / 235.1 ps | 288.8 / 288.7 ps | 218.0 / 218.1 ps | ramp bench, nominal, CI run |
| capacitor at its start against VREF, after tap 31 | within 0.5 mV | -0.54 mV | -7.30 mV | +0.86 mV | ramp bench, nominal, CI run |
| trim code at the end of the search | 3 to 28 | 21 | 0 | 25 | ontime |
| trim step at T/2 | ≤ 20 ps | 14.2 ps | 2.5 ps | 20.6 ps | ontime |
| odd against even at OUT, on-time bench | ≤ 1 ps | -3.0 ps | -4.2 ps | -2.2 ps | ontime (square-wave cmpgated) |

Cycle timing from one run of the timing bench at tt during design (`signoff sim bench/blocks.toml timing`, on a state between commits 8382c1f and 5c3bc33 with the stretched register clocks but before the later reset and loop changes, and with the loop still settling because the typed start conditions did not yet take effect). It has not been repeated on the final schematic or at the other corners:

| Figure | Budget | tt |
|---|---|---|
| quadrant select change after the phase edge | 300 to 650 ps | 537 to 604 ps |
| ramp node at its own edge, tap 31 | above the sink's compliance | 0.528 V, slope 1.00 of the window's |
| tap change before its own next crossing | ≥ 550 ps | 1351 ps |
| comparator low before its own next start | ≥ 200 ps | 381 ps |
| capacitor at its start after code 0 / code 31 | within 0.5 mV of VREF | -0.36 / -0.74 mV |
| VREF at starts and crossings | within 0.5 mV | -2.2 mV |
| threshold at a crossing against its settled level | | -3 mV in steady codes, up to -21 mV just after a tap change |

## Known limitations

- The quadrant register can take no select at all when its clock meets the moment H moves between two one-hot targets, and the multiplexer then stops for good (timing bench at tt, design notes). This is the first thing to mend.
- Code steps fail on the whole circuit at every corner. At tt the boundary step from 31 to 32 comes out short, and a walk upward through all 128 codes, several cycles a code, fails, going backwards from code 30 to code 31. At ff_hot the worst step of pi's codes is long. At ss_cold the settled boundary steps go backwards.
- At ss_cold OUT loses an edge at every step of +1 or -1 code across a quadrant boundary or the wrap, and the output intervals next to the lost edge are wrong too. This holds whether the CDR launches CODE early or late in the cycle.
- A code's settled delay depends on what its channel ran in the cycles before. After the step from code 30 to code 31 at tt the first edge lands about where code 31 belongs, and the following edges drift earlier over several cycles until code 31 settles before code 30. The slower start of the ramp, to which we attribute the wider spacing of a quadrant's first codes, does not explain this, and the cause is not yet known.
- pi and the walk print no sign-off figure, because their loop check does not pass (see above), and at ss_cold the loop has not settled by reset release. The failures above are read from pi's record with the check set aside and from other runs of the whole circuit with CODE from a CDR model clocked by OUT.
- The comparators' offset σ is 5.9 mV, so the two channels' edges alternate; the odd-against-even interval at OUT is not yet measured with mismatch.
- The delay line's trim does not reach T/2 at ss_cold, and its supply compensation is gone.
- The noise bench stands in for the switched-capacitor branch with a resistor set at its tt value, so its slope is 0.68 and 0.99 mV/ps at ss_cold and ff_hot instead of about 0.76 and 0.86, and its jitter estimates there are off by as much.
- Power is about 3.9 mW at tt (read with pi's loop check set aside), against 3.0 mW.
- CODE changes other than ±1 code a cycle and +32 are outside the allowed use.
