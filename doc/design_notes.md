# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic runs of the block's own bench (`signoff sim signoff/cuari.toml BENCH --corner tt`, or the same deck by hand) at the typical corner unless the entry says otherwise; they were taken on the way and are not reproduced by CI.

## DAC

**Slow settling of the tree output.** The first string used wide parallel rppd units, which gave each tap section about 300 fF. That capacitance took the output's charge on every switch and released it slowly, so a step settled in 600 to 810 ps. The string is now built from one small 390 Ω unit, twelve in parallel for each LSB, and the tree switches use two fingers.

**Error on the 15 to 16 step.** Every first-level switch toggled when the code carried into the next group of eight, and the disturbance on the string left the output 0.7 LSB off at 600 ps. The low bits are now inverted in odd groups (a folded tap order), so a carry leaves every first-level switch alone.

**Slow full-scale step.** The path through two PMOS switches in series, each with only 0.76 V of gate drive at tap 31, limited the full-scale step to about 590 ps, and widening the tree switches made it worse through the group nodes' capacitance. Taps 0 and 31 now have their own wide switches to the output.

**Decoupling at the string ends.** A capacitor on the ends of the tap section took the output's charge and released it with a 0.2 to 0.9 ns tail. The decoupling is on VREF and V_FB only.

## Phase multiplexer

**First-edge gate stuck at mid-rail.** A flip-flop cleared by a 75 ps pulse at the rise of cksel never reset fully. Level latches replaced it.

**Comparator edge lost near the fall of cksel.** A gate qualified by the level of cksel lost the code-31 edge when it arrived just before cksel fell. The gate is now cleared only when cksel and cmpout are both low.

**Missed captures in the code register.** The gated pulse was cut short by a short cmpout pulse, and one small inverter drove the inverted clock of eleven flip-flops, so master and slave were open together. A hold latch and strong drivers on both clock lines fixed it.

**Skew from the select gate.** With the phase on the top input of a NAND3, its gate load depended on whether that phase was selected, 1.3 ps of skew. The phase now drives the bottom of the stack (0.1 to 0.3 ps).

**Short reset and lost edges on a step back.** With the select changed while phases are low, a step back (quadrant q to q-1) lands 600 to 650 ps after the old phase rises, because the comparator, gate, register and multiplexer take that long. The earlier phase rises again at 750 ps, so RAMP got only 244 ps of reset and both steps back lost an edge. The plan's premise that a step back lands while the earlier phase is still high does not hold at these delays. The select now works differently: four identical flip-flops, each clocked by its own phase with its select bit as data, start the ramp, and the comparator edge clears them and ends the ramp. A select change while a phase is high can then never give cksel an edge, and the reset lasts from the comparator edge to the next selected rising edge (506 ps at least at tt in the clock bench).

**Gates slower than assumed.** An FO4 inverter in this kit is about 77 ps at tt with junction areas, so the first sizing of the new select lost every other cycle because the clear came too late. The stage count and loads on the start, clear and select paths were cut.

**Master clear fought the data.** Clearing a phase flip-flop's master while its phase was low pulled the select line down to 0.82 V. The master is now cleared only while its phase is high, which also removed a recovery that made the code-31 edge 36 ps late.

**Stretched gate pulse.** A gate that held until every phase flip-flop was clear stretched cmpgated to about 640 ps and delayed the next ramp. The gate is now an OAI cell that ends when the comparator falls, and the clear is a fixed pulse of five inverter delays from the comparator edge, which releases 90 to 140 ps earlier than a completion loop did.

**Select path too long for a forward step.** With the register clock taken through two inverters and one more on the quadrant select, cmpout to select took 366 ps and missed the old phase's next edge on a forward step at code 31, which gave an extra ramp and then a lost edge. The register now takes its clocks straight from the gate node, the quadrant flip-flops have their own clock driver, and quadrant 0 uses a flip-flop with set so that reset gives code 0 with no extra inverter.

## Core

**Comparator slow with its input pair in triode.** The first five-transistor OTA followed by inverters took 200 to 230 ps, and its delay moved 23 ps across the window, because the PMOS diode load sat at 0.44 V and left 0.16 V across the input pair. A wider PMOS load, a current-comparator second stage, a 40/0.5 µm tail and a pair with L = 0.3 µm keep the tail saturated at 0.758 V and bring the change across the window to 0.8 ps at tt.

**Steering pair broke before it made.** With plain inverters both gates of the steering pair were low at the fall of cksel, and the common source collapsed to 0.07 V. Weak pull-downs now make each gate fall more slowly than the other rises, so both halves conduct at every change.

**Reset never completed.** A long-channel delay chain loaded by a 6 µm NAND took about 400 ps a stage, so RAMP sat near ground. Minimum-length stages driving a small NAND fixed it, and the chain was cut from six stages to two because six left no reset window at ss_cold.

**Mirror ratio of 6.8 instead of 5.** One 25 µm device does not match five 5 µm units in this kit because of the narrow-width effect. Every branch of the mirror is now an instance of the same 5 µm unit.

**Opamp bias at 9 µA instead of 4 µA.** The squares of the rppd bias resistor were miscounted, 38.6 kΩ instead of about 135 kΩ. With l = 260 µm the opamp draws 22 µA in all and has 60.3 dB of gain.

**Tracking-loop phase margin of 18.6°.** The crossover sat at 13 MHz with Cc = 0.5 pF and C_B = 3 pF. C_B = 1.8 pF, Cc = 2 pF and a 15 kΩ zero resistor give 70°.

**Sawtooth beyond the opamp's linear input range.** The switched node carries about 136 mV peak to peak, and a 1% step of vfb moved the tracking current by only 0.78%. A 20 MHz low-pass at the opamp input, with the zero resistor raised to keep 70°, brought it to 0.92%.

**Bias lines disturbed by steering edges.** The common source and the sink drain coupled into the cascode bias, which swung from 0.67 to 0.84 V within a cycle. 300 fF MIM capacitors on nbias and on the cascode bias hold them.

**Regulated PMOS source out of headroom.** At W/L = 6/2 µm it needed 0.94 V of source-gate voltage, which put its gate at 0.14 V at tt. It is now 10/1 µm.

**Ramp start and comparator too slow for the cycle.** At tt RAMP reached 0.945 V about 320 ps after cksel rose, because releasing the reset kicked it about 60 mV above VREF, and the comparator took about 290 ps. With the reset at a fixed half period, the decision for codes near 31 landed after the reset had begun, and at ss_cold the comparator never fired.

## On-time generator

**Starve device at the rail.** With the starve device next to the rail, the node between it and the switch dumped its charge into the output at each edge, which gave a fast first step that depended on VDD. The switch now sits at the rail and the starve device at the output.

**Trim mirror in triode at 1.08 V.** An NMOS trim mirror with a cascode and a PMOS diode chain left the mirror in triode at low supply, so the delay bowed against supply and stopped following the code. PMOS trim branches now feed an NMOS summing diode.

**Delay that fell with supply.** Even at a fixed reference current the line's delay fell about 9% from 1.2 to 1.32 V, so a starve current that rose with VDD would have made the drift worse, not better. The reference is a peaking current source run past its peak, whose current falls slightly as VDD rises, and the length of its peaking resistor sets that slope. At code 16 the delay moves about +2% from 1.2 to 1.32 V and -2% from 1.08 to 1.32 V in a block run.

**Fixed delay too large for the trim range.** Restoring inverters after each starved stage added about 240 ps that did not scale with the trim. The two starved stages are now coupled directly, so every edge passes one NMOS-limited and one PMOS-limited ramp.

**Slow start of the bias.** A reference diode of 75 long PMOS units slewed for about 40 ns after power-up, so the first trials of the search saw a slow line. Smaller units and three times the reference current settle in under 3 ns.

**Bias ripple.** About 17 mV of ripple on the starve bias made the delay with a 1 GHz input (calibration) differ from the delay with a 500 MHz input (operation) by about 6 ps. MIM decoupling on both bias lines cut the difference to a few ps.

**Offset of the phase detector.** The reference input had slow edges from a loaded NAND against a sharp line output, and the arbiter's two outputs carried unequal loads, which together gave about 40 ps of offset. Both mux outputs now have identical buffers, and an identical dummy flip-flop loads the arbiter's other output, which leaves less than 1 ps.

**Wide output pulse from the XNOR.** A weak XNOR pull-up added about 22 ps to the average high time. Its PMOS was widened to 2.3 µm, a setting tuned at tt only.

## Benches

**Co-simulated logic in two libraries.** A first CDR stand-in for the whole-circuit benches was a second d_cosim model (Icarus, then Verilator) beside the calibration logic. ngspice crashed with a segmentation fault whenever two co-simulated models were loaded in one run, while each ran on its own. The stand-in is now an XSPICE d_state machine whose state file the bench writes.

**Output delay of d_cosim.** Its default output delay is 1 ns, which added 1 ns to done. The wrapper sets delay=10p.

**Run time of the whole circuit.** The first whole-circuit run at tt, with 833 MOS devices under gear integration and reltol=1e-4, did not finish 504 ns of simulated time within 90 minutes. A comparison on the ramp bench at tt gave the same swing within 0.1% (203.14 mV against 202.95 mV) and the same comparator delay within 0.1 ps with trapezoidal integration at reltol=1e-3, in 8 minutes instead of 18, so every bench now runs with those settings.

## Whole circuit

**OUT slower than the input clock.** In the first whole-circuit runs OUT rose every 1.1 to 2.2 ns after calibration instead of every 1 ns (about 1.5 ns at tt and 2 ns at ss_cold), at every code, while each block worked in its own bench. The suspected cause is the loop through the comparator: the phase multiplexer holds cksel low and keeps its first-edge gate closed until cmpout falls, and cmpout falls only once RAMP has been reset and the comparator has recovered. With t1 near 150 ps, a comparator delay near 250 ps and a recovery of up to 480 ps at tt, the next ramp cannot start at the next phase edge. The ramp bench, whose cksel does not wait for cmpout to fall, ran at every cycle. A first try at a fix, which ended the gated pulse and the hold of cksel with the fixed-width clear pulse of the phase flip-flops instead of the fall of cmpout, stopped cksel in the clock bench at tt and was not kept. The comparator's recovery must shrink in any case.
