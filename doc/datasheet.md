# Cuari datasheet

Cuari is a 7-bit phase interpolator for a 1.0 GHz clock. From four quadrature phases it makes one clock, OUT, whose delay the CDR sets with CODE[6:0] in steps of T/128 = 7.8125 ps. It is built on IHP SG13G2 with sg13_lv devices for a supply of 1.08 to 1.32 V and a junction temperature of -20 to 100 C.

This is a first cut. Every block exists as a transistor-level schematic and works in its own bench at the typical corner, and the whole circuit simulates from power-up through calibration, but it does not yet produce one output edge a cycle (see Known limitations). The corners, the layout, the real-number model and the logic's own benches are not done yet. `signoff/pending` lists every open item.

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

Each cycle one of the four phases starts a falling ramp on a 300 fF MIM capacitor (RAMP). While the ramp is held in reset, a PMOS switch ties RAMP to VREF. When the selected phase rises, the reset opens and a cascoded NMOS sink of 5·I_track pulls RAMP down at S = 5·I_track/C_total. A comparator fires when RAMP falls below VDAC, one of 32 taps of a resistor string on VREF. Code c of a quadrant then crosses (0.048 + 0.00625·c)·VREF/S after the ramp starts, one LSB a code.

The slope is held by switched-capacitor ramp-rate tracking. C_BIAS, four 300 fF MIM units and a four-times replica of RAMP's other load, is charged to V_FB and emptied at f/8, so it draws C_BIAS·V_FB·f/8 from the node it is switched on. An opamp holds that node at V_FB = 0.32·VREF, a tap of the DAC string, by driving a PMOS source, and the source current is mirrored five times into the ramp sink. One quadrant of ramp is then S·T/4 = 5·(C_BIAS/C_total)·V_FB/32 = 0.2·VREF, which is exactly the span of the 32 taps. The clock frequency, VREF, the sheet resistance and the MIM density cancel.

### Quadrant select and code timing

Four identical flip-flops, each clocked by its own phase with its quadrant's select bit as data, start the ramp, and the comparator's edge clears them, which ends the ramp and starts the reset. Because a flip-flop only responds to its phase's rising edge, a change of quadrant can never give the ramp a runt or an extra start, whichever way the code steps and however late the new select arrives while a phase is high. Only the first comparator edge after the ramp starts passes to the rest of the circuit (cmpgated).

The code register takes CODE on cmpgated, which comes before the OUT edge of the same cycle, and the new code applies to the next ramp. A code that the CDR launches after OUT edge n therefore first sets the delay of edge n + 2; the whole-circuit benches assume this latency of one edge.

### Duty cycle

cmpgated clocks a divide-by-2 (DIV). A delay line of two current-starved stages delays DIV by Td, and OUT = DIV xor DIVD is high for Td after each comparator edge, so Td = T/2 gives a 50% duty cycle. The starve current is set by five binary-weighted branches and a half-step branch, and comes from a peaking current source run past its peak, whose slight fall with supply cancels the line's own speed-up, so the calibrated Td holds when the supply moves.

After reset the calibration logic (`sar_cal`, on lclk = f/4) puts the line on ck0, and an arbiter of cross-coupled NANDs behind matched buffers decides whether the delayed ck0 or ck180 rose first. The logic tries the five trim bits from the top, one lclk cycle each, then turns on the half step, drops `cal` and raises DONE, 30.4 input cycles after reset release (ontime bench of the run below, every corner). OUT carries extra edges during calibration and is a clock only once DONE is high.

## Blocks

| Block | Function | Notes |
|---|---|---|
| `cml2cmos` | one CML-to-CMOS phase, four with inputs swapped | NMOS pair, PMOS mirror, rppd tail, two inverters; no bias from the tracking loop |
| `qmux` | code register, phase flip-flops, first-edge gate | register and select reset to code 0 with RST_N |
| `dac` | 5.2 kΩ rppd string from VREF, predecoded 8:1 then 4:1 PMOS tree | folded tap order in odd groups; direct switches for taps 0 and 31; tap 0 at 0.950·VREF |
| `opamp` | two-stage Miller opamp of the tracking loop | PMOS input, L = 2 µm, own rppd bias |
| `track` | /8 non-overlapping SC clock, /4 lclk, C_BIAS with replica, C_B, bias mirrors | one dummy divider input on each of ck90, ck180, ck270 |
| `ramp` | reset-to-VREF falling ramp, steered cascoded sink, RAMPB dummy | kick of the reset switch cancelled by a 37 fF MIM capacitor |
| `comp` | NMOS-input preamplifier with rppd loads, second stage, inverters | both tails mirrored from the tracking loop |
| `ontime` | divide-by-2, trimmed starved delay line, XNOR, cal muxes, arbiter | peaking current source for the starve reference |
| `sar_cal` | calibration logic, SystemVerilog | co-simulated through d_cosim and Verilator |

## Results

Every figure is from a schematic simulation at the corner named, with trapezoidal integration and reltol = 1e-3. No block is drawn yet, so no figure comes from an extracted layout, and none from the real-number model, which is not built yet. The area is not known until the core is drawn.

All figures come from one `signoff run signoff/cuari.toml` of the first-cut schematic, with its benches at tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C) and ff_hot (1.32 V, 100 C).

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Ramp swing, 8 mismatch samples a corner | 170 to 230 mV | 194.97 to 203.24 mV | 191.01 to 199.13 mV | 201.94 to 210.69 mV | ramp | met |
| Start-up, supply to slope within 1% | ≤ 1000 ns | 171.2 ns | 302.2 ns | 182.2 ns | ramp | met |
| Tracking-loop phase margin | ≥ 55° | 70.0° | 72.9° | 65.4° | loop | met |
| Random jitter (stretch), estimate from .noise | ≤ 0.8 ps | 0.42 ps | 0.37 ps | 0.52 ps | noise | within the stretch limit |
| Duty at 1.32 V after calibration at 1.20 V | 47 to 53% | 52.2% | no value (edges lost) | 33.1% | ontime | missed at ss_cold and ff_hot |
| Duty at 1.32 V after calibration at 1.08 V | 47 to 53% | 49.2% | no value | 33.0% | ontime | missed at ss_cold and ff_hot |
| DNL at the 16 codes, duty, power, function | see `signoff/cuari.limits.toml` | no value | no value | no value | pi | OUT does not run at 1 GHz |
| Function, 128-code walk | 0 bad steps | no value (stops at code 92) | | | walk | OUT does not run at 1 GHz |

Block figures from the same run (ramp bench, nominal sample):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t1, cksel rising to RAMP at 0.952·VREF | 147.1 ps | 171.8 ps | 138.7 ps |
| comparator delay at the threshold | 239.6 ps | 313.3 ps | 185.7 ps |
| RAMP reset to within 1 mV | 204.4 ps | 278.0 ps | 168.6 ps |
| core current from VDD | 1212 µA | 1108 µA | 1316 µA |
| core current from VREF | 466 µA | 471 µA | 459 µA |
| calibration time, ontime bench | 30.4 cycles | 30.4 cycles | 30.4 cycles |

## Known limitations

- In the whole circuit OUT rises every 1.1 to 2.2 ns after calibration instead of every 1 ns, at every corner, so the DNL, duty, power and function rows have no value yet. Each block works in its own bench at tt. The suspected cause is that the phase multiplexer holds cksel low and keeps its gate closed until cmpout falls, which waits for the comparator's slow recovery.
- The comparator takes 239.6 ps at tt and 313.3 ps at ss_cold (ramp bench of the run below), against the 120 ps that the plan assumed at ss_cold. In its block bench (`signoff sim ... comp`, not part of CI) it recovers slowly after each ramp, 481 ps at tt for the top tap, and its delay moves 2.61 ps across the window at ss_cold against a budget of 1.2 ps.
- In the ontime block bench at tt (`signoff sim ... ontime`) the high time of OUT alternates by about ±55 ps between cycles that start on a rising and on a falling edge of DIV, from the two paths of the XNOR. The 16-cycle average is calibrated, but a balanced XOR is still to come.
- The core draws 1212 µA from VDD at tt (ramp bench of the run below) and the multiplexer 391 µA (`signoff sim ... clock` at tt, not part of CI), against 0.6 mA and 0.15 mA in the power budget.
- The phase multiplexer loses edges at ss_cold and stops at ff_hot in its block bench (`signoff sim ... clock`, not part of CI).
