# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic runs of the block's own bench (`signoff sim signoff/cuari.toml BENCH --corner tt`, or the same deck run directly in ngspice) at the typical corner unless the entry says otherwise; they were taken on the way and are not reproduced by CI.

## DAC

**Slow settling of the tree output.** The first string used wide parallel rppd units, which gave each tap section about 300 fF. That capacitance took the output's charge on every switch and released it slowly, so a step settled in 600 to 810 ps. The string is now built from one small 390 Ω unit, twelve in parallel for each LSB, and the tree switches use two fingers.

**Error on the 15 to 16 step.** Every first-level switch toggled when the code carried into the next group of eight, and the disturbance on the string left the output 0.7 LSB off at 600 ps. The low bits are now inverted in odd groups (a folded tap order), so a carry leaves every first-level switch alone.

**Slow full-scale step.** The path through two PMOS switches in series, each with only 0.76 V of gate drive at tap 31, limited the full-scale step to about 590 ps, and widening the tree switches made it worse through the group nodes' capacitance. Taps 0 and 31 now have their own wide switches to the output.

**String units below the kit's minimum length.** The string's unit was 0.5 µm wide and 0.4865 µm long, shorter than the kit's 0.5 µm minimum for rppd, and its two heads were more than a third of its 390 Ω. Twelve of them stood in each LSB as one instance with m = 12, which shares one mismatch draw. The unit is now 8 µm by 0.75 µm (about 33 Ω, heads about a quarter), one unit an LSB, and every unit is its own instance. The string is 160 units from VREF to ground, so every ratio in it is a ratio of whole units: tap 0 at 152 units (0.950 VREF), tap 31 at 121 units, and V_FB at 51.2 units (51 in series and five in parallel), which holds when the sheet and head resistance move apart over corners and temperature. In the kit's mismatch model the unit's spread is about 1.1% (sheet 0.6%, length 1.3% over 0.75 µm), so the 31-unit span is matched to about 0.2%. An operating point at tt gives tap 0 at 0.9500 V, tap 31 at 0.7562 V, V_FB at 0.3200 V and 189 µA from VREF. The 169 instances cost about 0.1 s of CPU a simulated ns more than the 49 they replace in a DAC-only run.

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

**Two capacitors and the code pipeline, first cut.** The first two-capacitor multiplexer kept one phase flip-flop a phase, cleared after the comparator edge by an end latch, with kill latches a capacitor and a turn latch between them. In its clock bench at tt it stopped after about seven ramps. Its start path took 200 to 230 ps, and the clear of a flip-flop, from the comparator edge to its release, took about 250 ps at tt, so after a crossing near tap 31 the clear still held at the same phase's next edge. Its quadrant register could also sample its next-state logic while that settled and fall to all zeros, after which no phase fired and the quadrant clock never came again. The block was redrawn as below.

**Phase windows instead of phase flip-flops.** Each phase now has a select latch, open while its phase is low, and for each capacitor a four-input window gate of the turn, the latched select, the phase before and the phase itself. The window opens at the selected rising edge and closes a quarter period later, when the phase before falls, and it sets that capacitor's start latch through one PMOS a phase, so the start follows the phase edge by two stages. The gated comparator edge clears the start latch. The window has closed before the earliest comparator edge, so set and clear never overlap and nothing has to be released between two edges. In a scratch deck of the multiplexer with the four converters, ideal ramps and a comparator stand-in (tt, not kept in the project) the start follows the phase edge by 136 ps at every phase and on both capacitors, within 0.2 ps.

**Turn too late for the next window.** Clocked by the gated edge, the turn flip-flop changed about 260 ps after it, and above code 23 the new turn reached the window gates after the next phase edge, so one window started both capacitors. The turn now changes on the quadrant clock, 250 ps after the selected edge, when the window that started the ramp has closed. sel_a, which moves CIN in the ramp, follows the running start and takes the turn once no ramp runs, two stages after the start falls.

**Charge sharing onto the idle start.** With the turn device in series above the four window devices, the node between them floated high on the idle capacitor's side and lifted its start to 0.16 V at every window. The turn now enters each window gate, and each window drives one PMOS.

**Unequal start loads.** start_a drove one more gate than start_b, and the two capacitors started 3.5 ps apart. A dummy gate on start_b balances them.

**Both starts high at power-up.** The operating point was found with both start latches set and both ramps at the bottom, where no comparator edge comes to clear them. Each start now also clears the other, which never acts in normal running but ends a ramp whose comparator edge was lost.

**Late start on a step back.** A step back needs the earlier phase's select latched before that phase rises 750 ps after the current edge. The select changed about 470 ps after the edge and a slow fallback gate and small latch took 170 ps more, so the start came 2 to 12 ps late. The fallback to quadrant 0 when no select was set was removed (reset sets quadrant 0 and the next-state logic keeps one select), the register flip-flops and the select latch were made larger, and the step-back start is now 1 to 2 ps late in the scratch deck at tt. The gated pulse now ends as soon as the start it cleared is low, so it no longer reaches the window of a step back.

**DAC output above VREF.** In the clock bench VDAC rose to 1.06 V, above the 1.00 V reference, about 450 ps after a slow (about 300 ps) rise of dac0, and the comparator stand-in fired with no ramp running. The cause was the wide tap-0 end switch, which turned off about 250 ps after the tree had already moved to tap 1, so its rising gate pushed its channel and overlap charge into VDAC, and only the slow path through two tree switches took it back. Each end switch now has a half-width dummy on the output, driven from the complement of its gate. In a scratch deck of the old DAC at ss_cold with 60 fF of load the peak of the same slow-edge case fell to 0.975 V, and in the clock bench of the two-tree DAC VDAC stayed below VREF at every corner. A second decode glitch remains: on a step from tap 0 to tap 30, which is not a step the CDR makes, the tap-31 end switch is on for about 400 ps.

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

## Two-capacitor core

Figures in this section are from the comparator bench (`signoff sim signoff/cuari.toml comp`) and from a short scratch deck of the ramp and comparator alone, 20 ns at tt with the sink biased by a 68 µA source for 0.8 mV/ps and the multiplexer as an XSPICE stand-in that toggles the turn 40 ps after each comparator edge. They are design steps, not sign-off figures.

**Comparator did not rearm after the top code.** With the output stage returned low after each edge, the first output inverter switched near 0.35 V, close to the floor of the second-stage output, which falls slowly with 48 mV of overdrive (570 ps at tt). The inverter threshold was raised, the delay stages of the pulse were skewed so that the rearm edges are fast, and a 54 µA pull-down on the second-stage output, switched on after the pulse, helps it down once CIN is back above VDAC. Recovery is 338 ps at tt and 450 ps at ss_cold in the comparator bench (`signoff sim bench/blocks.toml comp`) on this schematic.

**Comparator slower than its budget.** The pulse output added about 50 ps to the first circuit's 240 ps. Lowering the first inverter's threshold to about 0.4 V gives 273 ps at tt with 0.1 ps of change across the window. Doubling the second stage's current, halving the preamplifier's load or resizing its pair each gained less than 20 ps, or cost the change across the window. In the comparator bench on this schematic the delay is 273, 357 and 172 ps at tt, ss_cold and ff_hot, against 350 ps at ss_cold; the recovery margin at ss_cold is 101 ps against 250 ps; and at ff_hot the delay changes by 3.7 ps across the window against 1.2 ps. Open.

**Slow ramp start.** The dummy steering gate had weak 0.6 µm pull-downs, so the sink shared its current with the dummy for about 150 ps, and the start inverters (4/2 µm) drove about 40 fF of driver and dummy gates. 4 µm dummy pull-downs and 12/6 µm start inverters bring t1 from about 280 ps to about 170 to 200 ps from the start.

**Bent ramp.** When the dummy gate fell before the capacitor gate was fully up, the common source dipped, the sink overshot to about 340 µA and recovered over about 200 ps, so the slope was 13% steeper in the upper half of the window. The dummy gate now falls one stage after the capacitor gates rise.

**CIN held low by its gate wells.** The transmission-gate PMOS first sat in wells tied to the capacitor side, to remove their body effect. Once the precharge lifted CIN above the old capacitor, the source junction of that well conducted, CIN stayed about 0.25 V above the old capacitor and far below VREF, and the next capacitor took charge from CIN when its gate closed. The wells now sit at VREF.

**Hand-over too slow for code 31.** The first hand-over chain of six inverters with added load gave the precharge about 100 ps and joined CIN to the next capacitor about 300 ps after the turn changed, so after a code-31 ramp the next capacitor was joined to a CIN still 30 to 60 mV below VREF about 50 ps before its start, and took up to 20 mV from it. The chain is now two stages shorter, the gate drivers are twice as strong, and the precharge holds CIN at VREF whenever neither capacitor ramps. After code 0 the next capacitor now starts within 1.6 mV of VREF, but after code 31 it still starts 12 to 19 mV low, partly because of the next item. Open.

**VREF pulled down by the reset of the old capacitor.** Returning a capacitor from about 0.45 V to VREF through its 16 µm switch draws about 165 fC from VREF over several hundred picoseconds, and behind the 10 Ω source VREF sags by about 17 mV and is still about 17 mV low when the next ramp starts after a code-31 ramp. A 3.8 pF local reservoir instead of 0.95 pF changed little, because the current lasts longer than the reservoir's 57 ps time constant, and a 48 µm reset switch, which would finish the reset early, slowed the start buffers so much that the hand-over no longer finished before the start. The start level then depends on the previous code. The reset charge must either be finished well before the next start or be drawn from another rail. Open.

**Reset switch too weak for the next start.** The 16 µm reset behaved like about 300 Ω with a time constant near 100 ps, and its milliampere through the 10 Ω source held VREF 35 to 45 mV low for a few hundred picoseconds. Each capacitor now has a 72 µm PMOS and a 12 µm NMOS from VREF on their own drive chain, apart from the steering drive, and the NMOS takes the low part of the return one stage early. In the scratch deck at tt the next capacitor then starts 1.0 to 1.2 mV below VREF after code 31 and within 0.5 mV after code 0. The ramp draws 1.06 mA from VDD in that deck, against 0.34 mA before, which is far above its budget.

**Charge cancel refilled from VREF.** A dummy gated one stage ahead of its switch turned on while the switch still conducted and took its charge from VREF, so the switch's kick of about 60 mV stayed on the capacitor. Each dummy is now gated from its own switch's gate signal, one stage after it.

**Precharge and hand-over order.** With sel_a able to change before the running start fell, CIN near 0.48 V was joined to the next capacitor before it was precharged. Each side is now cut one stage after its own ramp ends, CIN is precharged whenever both starts are low or both sides are open, and the new side closes only once the old side's gate is open and the old start is low.

**Slopes of A and B 2.3% apart.** The precharge switch turned off about 100 ps after the start, through a drive whose series pull-down was ordered differently for A and B, so it fought each ramp differently. One 12 µm series pull-up pair a side fixed it (0.35% apart after code 0 in the scratch deck).

**Comparator recovery at ss_cold.** The second stage's tail falls to about 0.05 V between ramps at ss_cold and must recover before the crossing, and the output logic, with o1 driving about 16 µm of gate, took about 240 ps from the fall of x to the rearmed output. The preamplifier loads were halved in width, the second-stage tail raised and its mirror narrowed, the output released by a NOR one gate after o1 rises, and the reset pull-down switched on one gate after the edge at 0.8 of the mirror current (at 0.97 it pulled x to the inverter threshold during a long hold). In the comparator bench the delay is 276, 346 and 204 ps at tt, ss_cold and ff_hot, the recovery margin at the top tap 282, 199 and 315 ps, and the change across the window −1.4, 0.4 and −0.5 ps, for about 460 µA at tt. The margin at ss_cold (250 ps) and the change at tt (1.2 ps) are still missed. A longer tail device fixed the 1.4-fold excess of tail current at tt but starved the second stage at ss_cold, and the input pair drawn as two fingers raised the noise by 8%.

**Comparator inside the hand-over loop.** Because the comparator delay sits in the loop that the two-capacitor hand-over must close within one period (see the whole-circuit notes), the second stage's tail was raised to six times the bias diode (144 µA), its mirror widened, the first inverter strengthened, and the loads on its output lightened. The series pull-up from o1 to the pulse-end node was removed, which keeps the firing edge light but makes that node fight its pull-up for about 100 ps on rearm. In the comparator bench (`signoff sim bench/blocks.toml comp` on commit 8e71f22, schematic) the delay is 236, 296 and 161 ps at tt, ss_cold and ff_hot, the recovery margin at the top tap 319, 245 and 346 ps, the change across the window −1.9, 1.7 and −0.9 ps, and the current 567 µA at tt. The noise bench gives 0.73, 0.67 and 0.79 ps, as before. Tried and dropped: a low-threshold first inverter (x's floor reached its threshold at ff_hot), six times the tail in the preamplifier (the second stage starved at ss_cold), no reset of x (recovery at ss_cold fell to 18 ps), a reset sink above the mirror current (x sagged to the threshold in a long hold at ss_cold, which the bench's hold check on cmpout alone did not show; the bench now also prints the peak of o1 in the hold, hold_o1_peak_v, 0.5 mV at tt and 1.7 mV at ss_cold on this schematic), an extra resistor-loaded stage, feedback around x and a diode limiter on the preamplifier. The delay is still about 90 ps above what the hand-over needs at tt, and the margin at ss_cold (250 ps) and the change across the window (1.2 ps) are missed. Open.


## Two ramp channels

Figures in this section are from design benches and scratch decks at the corner named, on the schematic, as each entry says.

**Comparator sized for offset was too slow.** A first comparator for the two-channel core had a 20 µm² input pair, for an offset σ near 1.5 mV, with 7.3 kΩ loads and a mirror-loaded second stage. Its preamplifier outputs carried about 50 fF, so its time constant was near 380 ps, and in its bench the output took 700 ps at tt and 863 ps at ss_cold at tap 0 and did not rise within the cycle at tap 31 (offset σ 1.53 mV over 20 fixed-seed samples at tt). The pair also drew its gate charge through the tree's output resistance as the ramp approached, which pulled VDAC by 13 mV at tap 0 and 28 mV at tap 31 behind 1 kΩ, tens of picoseconds that depend on the tap. A slower preamplifier has a second problem: tap 0 crosses only 60 ps after the ramp starts, before a stage with a pole much above 20 ps has reached its steady lag, so tap 0 comes earlier than tap 31 by tens of picoseconds. A preamplifier with 8 kΩ loads measured -9 to -11 ps across the window. The comparator is now the second circuit's fast chain with a 12 by 0.4 µm pair, 4 kΩ loads and a level output. In scratch copies of its bench it took 260, 314 and 195 ps at tt, ss_cold and ff_hot; the committed schematic, with its wire load on the second-stage output, takes 281, 340 and 223 ps at tap 0, changes by -2.3, -1.1 and -2.2 ps across the window and draws 258 µA at tt (design bench `comp`). Its offset σ is 5.9 mV over 20 fixed-seed samples at tt (`comp_offset`), against the 1.5 mV budget. Doubling the pair to 24 by 0.4 µm gave 3.8 mV but -12 ps across the window. Open.

**Level output stuck high at ff_hot.** With the self-timed pulse gone, the first output inverter must switch above the floor of the second-stage output, which rests near 0.55 V at 1.32 V, fast and hot. With the pulse circuit's low threshold the output never fell. The first inverter now has a 4 µm PMOS against a 1.5 µm NMOS, a threshold near 0.7 V.

**Comparator bench at one cycle a nanosecond.** Each comparator now runs every second period, and a bench that reset and restarted the same comparator every nanosecond caught it before it had returned low. The bench now runs one cycle every two nanoseconds.

**Reset from a reservoir.** Each channel's reset first shares charge with a 3.8 pF reservoir that VREF refills through about 500 Ω, then joins the capacitor to VREF through a 12 µm switch until its next start. In the channel bench (stand-ins for the multiplexer and comparators) the capacitor started within 0.02 mV of VREF after code 31 at tt but 1.3 mV off after code 0, and VREF moved by up to 3.2 mV at a start or crossing, because the steering turns on in the same stage as the VREF switch opens and part of the sink current is drawn from VREF at each start. A reservoir of a few picofarads behind a resistor sags by its average current times the resistor, 60 to 90 mV after tap 31 for a refill slow enough to keep VREF's current smooth, so the last step from VREF is about 30 fC and lands on some crossing of the other channel. Open.

**Sink current above budget.** The comparator's input and the reset switches' drains add about 85 fF to each 300 fF capacitor (382 fF at 1 GHz in the noise bench at tt), and the loop sets each sink to the slope times that capacitance, about 310 µA, against 240 µA in the plan. Open, with the power row.

**Loop started from the old typed conditions.** The whole-circuit decks typed the tracking loop's nodes at the second circuit's settled values, and the new ramp and comparator load the loop differently (the regulated PMOS gate settles at VDD - 0.713 V at tt instead of VDD - 0.757 V). The cascode bias line, 12 µA into 300 fF, also started from zero and took about 20 ns, during which the sinks carried almost nothing and the loop wound up, then overshot, and the slope on C_A was still 9% off 60 ns later (timing bench at tt). The decks now type the new settled values and the three bias lines.

**Register clocks too short.** The first-edge gate of a channel ends as soon as its start has cleared, about 45 ps after the comparator edge at tt. Clocked by that pulse, the tap registers took 11111 but never 00000, and one bit of the holding register stayed set, so two quadrant selects were high and both starts rose together (timing bench at tt). Each register clock now rises two stages after the gated edge, as before, and falls four inverter delays after the pulse ends.

**Holding register too late for the quadrant register at ss_cold.** At ss_cold a tap-0 crossing before a step back gives its gated edge about 150 ps after the next ramp's phase edge (start 210 ps, ramp to tap 0 about 330 ps, comparator 314 ps). H and the four gates of next-state logic after it could not settle before the quadrant register sampled 250 ps after that edge, and the first multiplexer of the two-channel core started wrong ramps at ss_cold (clock bench). CODE[6:5] is now decoded into a one-hot target before H, since CODE settles long before the gated edge, which leaves one AOI gate and an inverter after H, and two more stages put the quadrant clock about 100 ps later.

**Quadrant register stuck at no select.** In the timing bench at tt, with the loop still unsettled (0.72 mV/ps) and so a late crossing, the gated edge of a code-31 ramp came 10 ps before the next ramp's phase edge, and at the step from 31 to 32 the quadrant register took 0000: sel0 cleared and sel1 never set. The quadrant clock is the selected phase's NAND3 with its latched select, so with no select latched it never comes again and the multiplexer stops. The clock bench at tt, with stand-ins, shows how it can happen: each time H moves from one target to another, the one-hot target passes through 0000 for about 20 ps and the next-state logic for about 30 ps, and a quadrant clock edge that meets that gap stores no select. Open, and the first thing to mend: next-state logic that cannot pass through no select, a recovery that sets quadrant 0 when no select has been latched for a few hundred picoseconds, and H settled well before the quadrant clock at every corner.

**Reset too slow at ss_cold.** With a four-stage sharing window and a 500 Ω refill resistor, the reservoir sat about 130 mV below VREF at ss_cold, sharing ended with the capacitor near 0.79 V, and the 12 µm VREF switch took the rest slowly. After a tap-31 ramp the comparator returned low only about 10 ps before its channel's next phase edge, and in the ramp bench every third ramp of a channel was lost (`signoff sim signoff/cuari.toml ramp --corner ss_cold`). A 48 µm sharing switch made it worse, because its larger gate slowed the sharing window further. Sharing now lasts six stages and the refill resistor is 250 Ω: in a scratch copy of the ramp bench at ss_cold the capacitor reaches 0.93 V by sharing, the comparator is low 320 ps before the next start, and no ramp is lost.

**Tracking loop at 54.8° at ff_hot.** The new sink units, replica and loads moved the averaged switched-capacitor resistance from 4.1 to 5.3 kΩ at tt, and the loop's phase margin fell to 62.1° at tt and 54.8° at ff_hot (loop bench), below the 55° row. The Miller capacitor is now 1.2 pF instead of 0.7 pF: 75.6°, 86.8° and 70.4° at tt, ss_cold and ff_hot.

## Tracking loop

Settling figures in this section are from a scratch deck of the track block with an ideal load, which is not kept in the project; the phase margins are from the loop bench. They are design steps, not sign-off figures.

**Slow start-up.** The mirror filter capacitors go to VDD, so pgf started at VDD and had to cover 0.54 V with a 30 ns time constant while the loop crossed over at 2.7 MHz, and the slope took about 210 ns to settle to 0.1% at tt. The mirror filter is now 10 kΩ (pole near 25 MHz) and the loop crosses over near 11 MHz.

**Ripple on the mirror gate.** Most of 18 mV peak to peak on pg was the sawtooth of the switched node coupled through the gate-drain capacitance of the regulated source. A cascode with its gate at ground now sits between each source and the switched node.

**Sensing the sample, not the average.** Every speed-up of the loop raised the ripple on the copies while the opamp sensed the filtered sawtooth. The opamp now senses a sample of the switched node taken at the end of φ1, the level that sets the charge, held on two NMOS gates. That raised the current by about 13%, since the average sat about 40 mV above that level, so the 220 fF ratio trim was removed. A MIM hold capacitor on the floating held node left the operating point unsolvable at ss_cold. From power-up the track alone settles to 0.1% in about 160, 153 and 204 ns at tt, ss_cold and ff_hot (scratch deck of the track with an ideal load), with phase margins of 69.5, 79.6 and 61.1 degrees in the loop bench. The opamp winds up while the switched and held nodes charge, which gives an overshoot of 20 to 29% near 50 ns and the tail at ff_hot. Open against the 150 ns target.

## On-time generator

**Starve device at the rail.** With the starve device next to the rail, the node between it and the switch dumped its charge into the output at each edge, which gave a fast first step that depended on VDD. The switch now sits at the rail and the starve device at the output.

**Trim mirror in triode at 1.08 V.** An NMOS trim mirror with a cascode and a PMOS diode chain left the mirror in triode at low supply, so the delay bowed against supply and stopped following the code. PMOS trim branches now feed an NMOS summing diode.

**Delay that fell with supply.** Even at a fixed reference current the line's delay fell about 9% from 1.2 to 1.32 V, so a starve current that rose with VDD would have made the drift worse, not better. The reference is a peaking current source run past its peak, whose current falls slightly as VDD rises, and the length of its peaking resistor sets that slope. At code 16 the delay moves about +2% from 1.2 to 1.32 V and -2% from 1.08 to 1.32 V in a block run.

**Fixed delay too large for the trim range.** Restoring inverters after each starved stage added about 240 ps that did not scale with the trim. The two starved stages are now coupled directly, so every edge passes one NMOS-limited and one PMOS-limited ramp.

**Slow start of the bias.** A reference diode of 75 long PMOS units slewed for about 40 ns after power-up, so the first trials of the search saw a slow line. Smaller units and three times the reference current settle in under 3 ns.

**Bias ripple.** About 17 mV of ripple on the starve bias made the delay with a 1 GHz input (calibration) differ from the delay with a 500 MHz input (operation) by about 6 ps. MIM decoupling on both bias lines cut the difference to a few ps.

**Offset of the phase detector.** The reference input had slow edges from a loaded NAND against a sharp line output, and the arbiter's two outputs carried unequal loads, which together gave about 40 ps of offset. Both mux outputs now have identical buffers, and an identical dummy flip-flop loads the arbiter's other output, which leaves less than 1 ps.

**Line current from the tracking loop.** The line's starve current now comes from the tracking loop (`idelay`, a PMOS copy of the loop's reference) instead of the peaking reference, so that its delay would follow the period. Four failures met on the way: the new port first reached no device, so the line had no current; with starve devices wider than the 0.5 µm rail switches the switches set the current, and doubling it changed the delay by only about 25% (the switches are now wider); at 1.08 V, ss_cold, the 0.15 µm trim units had 0.14 V across them and the summed current saturated (the units are now 1 µm by 1 µm); and a line of four starved stages, meant to let each node finish its swing within the 500 ps calibration half-period, took about 900 ps because each stage loads the next (the line has two stages again). MIM load capacitors on the line nodes, meant to follow C_BIAS over corners, needed about twice the current and were taken out.

**Trim range at the corners.** With the tracked current the search ends at code 11 at tt (49.0% duty after calibration), at code 27 at ff_hot with only 4 codes to the top and a 14.8 ps step, and at code 0 at ss_cold, where the duty stays at 61.0% (ontime bench, `signoff sim` at each corner). The cause is the fixed part of the line, its output buffers and the switches' turn-on, which scales with gate speed (an FO4 is about 1.5 times slower at ss_cold than at tt) while I_track follows only C_BIAS, V_FB and f. The tracked current alone does not cover the corners, and the line needs a delay made mostly of a tracked ramp or a current that also follows gate speed. Open, listed in `signoff/pending`. The starve bias was reworked for the two-channel core: the supply-driven subtraction is gone, the base current is 11 units instead of 20, so the trim spans 42 to 11 units, and every multi-unit device is one instance with its own mismatch draw. In the delay-line bench with 12 µA of idelay scaled by the MIM corner, the search ended at codes 22, 8 and 25 at tt, ss_cold and ff_hot, with steps of 11.7, 4.3 and 15.3 ps. With the tracking loop's own idelay, which is nearly the same at every corner, it ends at codes 21, 0 and 25 with steps of 14.2, 2.5 and 20.6 ps (on-time bench, five sixths of idelay): the line needs about three times more current at ss_cold than at ff_hot, which a 5-bit binary trim with at least 20 units at ff_hot cannot span. Open: a current that follows gate speed, or a sixth bit.

**Supply compensation on the tracked current.** A current of (VDD - Vgs)/R taken off `idelay` before the mirror was meant to cancel the line's speed-up with supply, but it is too weak: after calibration at 1.20 V the duty at 1.32 V is 43.8% at tt, and after calibration at 1.08 V it is 39.6%. A stronger subtraction would leave almost no current at ff_hot, where that current is largest and I_track smallest, so the compensation must scale with `idelay` itself. Open, listed in `signoff/pending`.

**Arbiter offset from a stronger line driver.** Upsizing the `divd` inverter unbalanced it against the `ref` side and gave 54.3% duty after calibration at tt. Matched 0.5/1 µm drivers on both sides gave 49.8% in that run.

**Wide output pulse from the XNOR.** A weak XNOR pull-up added about 22 ps to the average high time. Its PMOS was widened to 2.3 µm, a setting tuned at tt only.

**OUT alternating by 240 ps.** In pi at tt on the second circuit OUT's intervals alternated 880 and 1120 ps while the comparator edges were uniform. The divider's output rose and fell through different transistors, and in the XNOR the reference's rise acted at the top of one stack while its fall waited for its complement, one inverter later, at the bottom of the other. The divider's slave is now a NAND set-reset latch that one of two identical NANDs sets or resets at the clock edge, so q and qb each rise first through the same gates, and ref and refb come from q and qb through identical mux legs and buffers to the top of identical XNOR stacks. In the on-time bench, whose cmpgated is a square wave, odd less even is -3.0, -4.2 and -2.2 ps at tt, ss_cold and ff_hot. The set NAND first took the master's transmission-gate node and the reset NAND an inverter output; both now take inverter outputs.

**Duty moved by the latch's second transition.** q falls one latch stage, 65 to 76 ps at tt, after qb rises, and the line is driven from q, so every other fall of OUT came late and the duty after calibration was 58% at tt. Every other fall of OUT also passes the XNOR's complement inverter, about as long, so the two high times came out nearly equal (556 and 549 ps), and the error was the calibration's. The detector's line side is now taken from divdb through one minimum-size inverter, so it lags OUT's fall by about as much as the reference side lags OUT's rise: 52.2% at tt.

**Tracked current larger than designed for.** The line's trim was sized for 12 µA of idelay at tt, but the new core's loads raise I_track, and idelay is 15.1, 15.7 and 13.2 µA at tt, ss_cold and ff_hot (on-time bench, loop settled). With three quarters of idelay the search ended at code 0 at ss_cold (56.4% duty), and one to one would push ff_hot past the top. The reference now takes five sixths, which still ends at code 0 at ss_cold (see the trim range above). Note that idelay hardly moves with corner, while the line needs more current at ss_cold, so the range is tight at both ends.

**On-time bench released reset before the loop had moved.** The bench starts the tracking loop from typed tt levels and released reset at 24 ns, while at ss_cold and ff_hot the loop was still moving: idelay drifted by +22% and -18% during calibration. Reset is now released at 64 ns.

## Benches

**Co-simulated logic in two libraries.** A first CDR stand-in for the whole-circuit benches was a second d_cosim model (Icarus, then Verilator) beside the calibration logic. ngspice crashed with a segmentation fault whenever two co-simulated models were loaded in one run, while each ran on its own. The stand-in is now an XSPICE d_state machine whose state file the bench writes.

**Output delay of d_cosim.** Its default output delay is 1 ns, which added 1 ns to done. The wrapper sets delay=10p.

**Figures that a broken circuit passed.** Four ways were found in the measurement code. The ramp's settling was judged against the mean of the last eight ramps of a 400 ns record, which may still be moving, and could not exceed 397 ns. A ramp whose window measure failed kept a slope of 0 and was averaged into the swing. Missing and extra edges were counted only from cycle 64 after reset release, after pi's 31/32 step. And only output intervals outside 0.5 to 1.5 periods counted, while the settled delays skipped each code's first edges, so an edge from the wrong quadrant at a boundary step passed. The ramp figures are now computed by Tcl procedures that use only valid ramps, give no swing or settling unless every final ramp is valid, and give no settling when the slope is still off inside the final window. Every output interval that ends after done plus two cycles is judged against one period plus the commanded step within ±0.5 LSB, first edges included, with the pipeline's latency of two edges. Each fault has a case in `tests/cases/` that the old code passes and the new code catches.

**Jitter divided by the nominal slope.** The noise estimate divided by 0.8 mV/ps at every corner and took code 16. It now divides by the slope at the corner, from the sink current and the running node's capacitance at 1 GHz, and takes code 31, whose ramp integrates longest. Referred through the second stage's output, which the pulse logic behind it holds near a rail at the frozen crossing, the estimate read 9.2 ps; it is now taken at the preamplifier's differential output, which its resistor loads keep linear.

**Transient with the loop-break elements in place.** A first loop bench that ran the real tracking block in a transient beside the averaged loop took about 10 s of CPU a simulated ns, because the 1 TH break inductor and 1 F injection capacitor of the AC loop slowed every time step (2.5 s with them set aside, 0.6 s for the block alone), and it would have had to wait for the loop to settle. The bench now sets them aside during the transient and holds the block's switched node at V_FB with its sources off, so the switched current is steady at once, and the whole bench takes about 35 s.

**Run time of the whole circuit.** The first whole-circuit run at tt, with 833 MOS devices under gear integration and reltol=1e-4, did not finish 504 ns of simulated time within 90 minutes. A comparison on the ramp bench at tt gave the same swing within 0.1% (203.14 mV against 202.95 mV) and the same comparator delay within 0.1 ps with trapezoidal integration at reltol=1e-3, in 8 minutes instead of 18, so every bench now runs with those settings.

**Ramp bench's multiplexer stand-in.** The stand-in started each ramp 50 ps after ck0 and moved the turn 60 ps after the running start fell, while the multiplexer now starts a ramp about 190 ps after its phase edge at tt and moves the turn a quarter period after the start, before the crossing. With the ramp now waiting for CIN, the stand-in's short start left no time for the hand-over after a code-31 crossing. The stand-in now starts 190 ps after ck0 and moves the turn 60 ps after each ck90 edge. Its clear of a ramp still running at the next cycle sampled at the ck0 edge and, with the later start, cleared every second start, so it now samples 150 ps after ck0, where the multiplexer's next window clears such a ramp, and is a 20 ps pulse.

**Missing calibration library not caught.** A whole-circuit run from a copy of the project without the built co-simulation library ran to the end with d_cosim unloaded and the logic's outputs held low, so done never rose. The whole-circuit procedure now stops with an error when the library is missing.

**Typed start conditions ignored.** The whole-circuit decks start under uic from conditions typed with .ic, but ngspice turns .ic into device initial conditions under uic, which the kit's OSDI devices do not take, so every node started at zero (the switched node at 0.02 V and the regulated PMOS gate at 1.19 V at t = 0) and each run repeated the loop's whole start-up; the ramps barely moved for 40 ns at tt and 80 ns at ss_cold, and pi and the walk stopped at their loop check. Each typed node is now held at its value through 10 Ω by a bench source for the first 3 ns; in a 30 ns scratch run of the walk deck at tt the nodes sit at their typed values at 1 ns and the ramps run at 0.77 to 0.85 mV/ps from the start.

## Whole circuit

**OUT slower than the input clock.** In the first whole-circuit runs OUT rose every 1.1 to 2.2 ns after calibration instead of every 1 ns (about 1.5 ns at tt and 2 ns at ss_cold), at every code, while each block worked in its own bench. The suspected cause is the loop through the comparator: the phase multiplexer holds cksel low and keeps its first-edge gate closed until cmpout falls, and cmpout falls only once RAMP has been reset and the comparator has recovered. With t1 near 150 ps, a comparator delay near 250 ps and a recovery of up to 480 ps at tt, the next ramp cannot start at the next phase edge. The ramp bench, whose cksel does not wait for cmpout to fall, ran at every cycle. A first try at a fix, which ended the gated pulse and the hold of cksel with the fixed-width clear pulse of the phase flip-flops instead of the fall of cmpout, stopped cksel in the clock bench at tt and was not kept. The comparator's recovery must shrink in any case.

**No ramp during reset, and one ramp every two periods.** In the first `signoff run` of the two-capacitor circuit the multiplexer started no ramp while RST_N was low, so pi and walk found no ramp before reset release from which to show the loop settled, and gave no figures. After release it started one ramp every 2 ns at tt and ff_hot and every 2 to 3 ns at ss_cold, since each ramp's late clear or its quadrant register cost the following edge (see the multiplexer's notes above). The redrawn multiplexer keeps starting ramps at code 0 during reset and starts one a cycle (whole-circuit deck of the walk bench cut to 12 ns, tt).

**Both ramps stuck at power-up.** The operating point of the whole circuit came out with one start high, its capacitor at ground and no comparator edge to clear it, and the first recovery path, each start clearing the other, left both starts at mid-rail for several nanoseconds against 80 fF of ramp input. Each capacitor's window now clears the other capacitor's start for a quarter period.

**Operating point failed at tt.** The tracking loop's hold node floats between its two sample switches, and the whole-circuit operating point at tt failed for the starting code of pi though not for that of the walk. The whole-circuit decks now put a 1 TΩ shunt on every node, which fixed pi at tt, but in the next `signoff run` the operating point of pi failed at ss_cold instead. Open: the whole-circuit decks need an operating point that does not depend on the corner, for example a start from typed conditions on every state node.

**Hand-over late after a late crossing.** In the `signoff run` of commit f3e3bc8, pi at tt ran one ramp a cycle and the loop settled before release (0.730 mV/ps on CIN between 0.945 and 0.845·VREF from about 60 ns), but after release the slope seen on CIN rose with the code, to 0.79 mV/ps near codes 15 and 16 and 1.35 mV/ps near codes 63 and 64, and pi stopped at its loop check (37.6% between the slope at release and the final one). A scratch deck of the clock receivers, multiplexer, DAC, ramp and comparator with an ideal current for the sink bias (tt, codes 0 and 31 held, 8 ns, not kept in the project) showed the cause on the node waveforms. After code 31 the comparator edge came about 1000 ps after its phase edge, so the gated edge was still high when the next window opened. It killed both start latches, so the next start was held at mid-rail for about 80 ps, its ramp started late, and the lateness carried from cycle to cycle. The hand-over also took 320 ps from the fall of the old start to the close of the next side, 170 ps of it in sel_a, which followed the old start. CIN therefore joined the next capacitor up to 160 ps after that capacitor had left VREF.

The repair has these parts. The kill of a start latch now acts only once the turn has passed to the other capacitor, so a late comparator edge never fights the next start. sel_a is now the turn itself, which changes about a quarter period after each start. The ramp closes a side by the majority of its start, the other start inverted and its turn, through a set-reset latch of the two enables, so a side closes only once the other is opening. A capacitor's reset switch, steering gate and dummy release all wait until its side is closed, so no ramp leaves VREF before CIN has joined it, closing the CIN gates takes its channel charge from the reset switch rather than a floating capacitor, and the sink never loses its path. CIN is precharged whenever no closed side ramps. The reset switch drive closes fast and opens slowly, so the old capacitor is back at VREF sooner.

In the same scratch deck the next side now closes about 410 ps after the comparator edge of code 0, before the next start, and the cycle no longer drifts at code 0. After code 31 the comparator edge comes about 1050 ps after its phase edge and the next side closes about 180 ps after the next start, so that ramp leaves VREF about 130 ps late and every cycle at code 31 is late by the same amount. The loop that must fit in one period is the ramp from its departure to the code-31 tap (81 + 242 ps), the comparator delay (about 270 ps at tt), the kill and the hand-over (about 410 ps) and the release of the next ramp, and it does not fit at tt. The comparator was therefore made faster (see the comparator notes), but not by enough. The first review of the plan asked for 120 ps.

A first try that fed the gated comparator edge to the ramp, to pull the running side's gate low before its start fell, gained nothing: the gated edge comes only about 40 ps before the start falls. It was not kept.

**VREF still moving at the next start after code 31.** In the same scratch deck the idle capacitor, which follows VREF through its reset switch, sat 3.5 mV lower when the next ramp started after code 31 than after code 0, because the old capacitor's reset current had only just ended. That is about 4 ps of start error on the first code after a late one. Open.

