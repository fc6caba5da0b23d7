Design review
=============

The plan was read by reviewers who had no part in it, with only the specification and the plan
in hand. They worked concrete cases through it by hand; nothing was simulated at review. The
table keeps each fault that held, its fix, and the run or test that covers it now. "Not yet"
means that no committed run shows the fix, and the matching item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Non-MIM load on RAMP (comparator gate, reset and steering drains, wiring) had no
       counterpart on C_BIAS. At 4% the 31 in-quadrant steps take 251.9 ps and the boundary
       step goes backwards, a DNL of -1.24 LSB.
     - serious
     - C_BIAS carries a four-times replica of RAMP's non-MIM load; the ratio is set on the
       extracted netlist once the core is drawn.
     - ``pi`` (dnl_lsb) and ``ramp`` (swing_mv, 8 samples) at tt; corners and the extracted
       ratio not yet
   * - R2
     - With V_FB at 0.5 V the SC switch into C_BIAS is off at ss_cold, and sized to settle its
       charge injection spreads by 2.5% of C_BIAS·V_FB over corners.
     - serious
     - V_FB = 0.32·VREF, M·C_BIAS/C_total = 20, half-size dummy switches, long-channel PMOS
       opamp input.
     - ``loop`` (pm_deg) and ``ramp`` at tt; the crossing runs not yet
   * - R3
     - A five-level PMOS tree at tap 31, ss_cold, settles in 0.9 to 1.7 ns against 600 ps, so
       the first edge after a boundary step lands 13 to 27 LSB early.
     - serious
     - Two-level predecoded tree on a 5 kΩ string, decoupling on VREF and the string ends,
       window raised to 0.758 to 0.952 V, code update moved to give the DAC 600 ps.
     - ``clock`` (dac_settle_ps) and ``walk`` (first_edge_lsb) at tt
   * - R4
     - Code taken at the falling edge of cksel left 250 ps before a step back, so the edge was
       dropped or a runt started the ramp.
     - serious
     - Code taken on the cycle's comparator edge, a first-edge gate, a one-hot
       make-before-break select (the select was later replaced, see F1).
     - ``walk`` (bad_steps) at tt; ``pi`` (bad_steps) at every corner
   * - R5
     - With t1 of 100 to 125 ps, code 31 fires at 492 to 517 ps against the reset at 500 ps.
     - serious
     - t1 near 60 ps and a comparator of 120 ps or less at ss_cold, leaving 80 ps.
     - ``pi`` at ss_cold; the comparator's delay against common mode at ss_cold not yet
   * - R6
     - During calibration the delay line carries ck0, so OUT shows extra edges, and the function
       row counted from reset release.
     - serious
     - OUT is a clock once done is high; edges are counted from input cycle 64 after release.
     - ``pi`` (bad_steps, duty_pct)
   * - R7
     - The model's delay left out the divider, XOR and output delay and the ramp's start
       offset, 10 to 15 LSB.
     - serious
     - t(c) = t_q + t_start + (VREF - V_tap(c))/S + t_comp(V_tap(c)) + t_out.
     - not yet (the model is not built)
   * - R8
     - An edge-triggered flip-flop as phase detector stops the search where the delayed ck0
       meets its setup time, 55 to 60% duty.
     - serious
     - A symmetric set-reset arbiter behind matched buffers.
     - ``ontime`` and ``pi`` (duty_pct) at tt
   * - R9
     - A SAR with a bang-bang detector stops below T/2, 0 to 20 ps of error, and the duty budget
       summed to 36 ps against 30 ps.
     - serious
     - Trim step of 12 ps or less at T/2 and a half-step branch after the search.
     - ``ontime`` (step_ps, duty_pct); the logic's self-checking bench not yet
   * - R10
     - The CPU time of a 256-step walk and separate agreement runs exceeded the CI budget.
     - serious
     - Agreement inside the pi run, a walk up through all codes and down across the four
       boundaries at 3 cycles a code, a loop that settles in 400 ns, the pi run timed first.
     - the benchmark record (pi at tt, 43 min for 504 ns)
   * - M1
     - After a forward step RAMP sinks for 750 ps down to 0.40 V, pulling the steering pair
       into triode.
     - minor
     - Kept; the walk's first-edge figure shows whether the common source recovers.
     - ``walk`` (first_edge_lsb) at tt
   * - M2
     - ck180 carried one more input than the other phases, 1 to 2 ps of skew.
     - minor
     - Every phase has one divider, one cal-mux and one detector input, real or dummy.
     - ``clock`` (skew_ps) at tt
   * - M3
     - At 0.726 V a minimum-length input pair leaves the comparator tail 20 mV at ss_cold.
     - minor
     - Window raised to 0.758 V and a longer input device, counted in the C_BIAS replica.
     - not yet (comparator run at ss_cold)
   * - M4
     - 1.2 ps of delay change is 0.8% of a 150 ps delay with the tail near triode.
     - minor
     - Delay of 120 ps or less with the tail saturated over the window.
     - not yet (comparator run against common mode)
   * - M5
     - Power of the tracking loop and the cksel drive was missing from the budget.
     - minor
     - Budget corrected to 1.93 mW against 3.0 mW.
     - ``pi`` (power_mw) at tt
   * - M6
     - The sink's thermal noise and the DAC's kT/C give about 0.72 ps rms, not the quoted figure.
     - minor
     - Stretch row only; the noise bench reports each term.
     - ``noise`` (jitter_ps)
   * - M7
     - A loop settled to 1% at 500 ns leaves up to 0.48% of slope error while pi measures.
     - minor
     - Settle to 0.1% within 400 ns.
     - ``ramp`` (settle_ns)

Faults found in the first circuit
---------------------------------

These were found while the first circuit was built and checked, not at a review of the plan.
They are numbered F1 to F3 so that they cannot be taken for the plan's second review below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A forward quadrant step whose select lands after the old phase has fallen and while the
       new one is still high gives a runt on cksel, which restarts a half-reset ramp and re-arms
       the first-edge gate (slow and cold, code 31 to 32).
     - serious
     - Held. The ramp now starts only at a rising edge of the selected phase, through four
       identical flip-flops clocked by their own phases with the select as data, and ends at
       the comparator edge. A select change while a phase is high cannot reach cksel.
     - ``clock`` (extra_edges, lost_edges, min_high_ps) at tt; ``walk`` and ``pi``
       (bad_steps)
   * - F2
     - The part calibrates once and the supply then moves inside its range. A starve current
       that does not follow VDD lets Td grow by up to 10%, a duty of about 55%.
     - serious
     - Held, and worse than stated: at a fixed starve current the line's delay falls about 9%
       from 1.2 to 1.32 V, so a current that follows VDD would not help. The starve reference
       is a peaking current source run past its peak, whose slope against supply cancels the
       line's.
     - rows ``duty_supply_up`` and ``duty_supply_span`` (``ontime`` bench)
   * - F3
     - With the plan's select timing a step back (quadrant q
       to q-1) lands 600 to 650 ps after the old phase rises, since comparator, gate, register
       and multiplexer take that long, so the earlier phase's next rise at 750 ps leaves
       244 ps of reset and the edge is lost.
     - serious
     - The comparator edge ends the ramp, and the next rising edge of the selected phase
       starts it, so the reset lasts from the comparator edge to that rise.
     - ``clock`` (min_reset_ps) at tt; ``walk`` and ``pi`` (bad_steps)

Second review: two capacitors and a pipelined code path
--------------------------------------------------------

The first circuit gave no output at 1 GHz, because its single ramp had to start, cross, fire the
comparator, reset and let the comparator recover within one period. The plan was changed to two
ramp capacitors that take turns and a code path that applies the quadrant at a fixed delay after
each ramp start, and the change was reviewed in the same way, by hand calculation with the first
circuit's measured delays.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Handing the comparator input (about 15 fF near 0.45 V) straight to the next capacitor
       kicks it by about 23 mV; a small reset switch leaves 5 mV, so code 32 comes 6.5 ps
       early and the 31/32 step reaches 1.28 LSB.
     - serious
     - CIN is cut from the old capacitor after the edge, precharged to VREF by its own switch,
       then connected break before make to the next capacitor while its reset still holds it.
       The next capacitor leaves VREF only once CIN has joined it.
     - Built, not yet shown. ``ramp`` prints the next capacitor's level at its start after code 0 and after code 31 at every corner (-5.0 to -3.0 mV after code 31 and -10.0 to +0.36 mV after code 0 at tt over 8 samples, against 0.5 mV, open); ``pi`` (dnl_lsb), no figure yet
   * - S2
     - A jump of -32 from a high tap at ss_cold fires the old edge late and hands over into
       a running ramp, about 3 LSB early, with 77 to 197 ps of recovery against 250 ps.
     - serious
     - Backward jumps of 32 are not required to be exact. The walk reaches each boundary by
       +32 jumps and crosses it by -1 steps from tap 0. The comparator's output stage is
       returned low actively after the edge.
     - Built, not yet shown. ``ramp`` (comparator_delay_ps) and the comparator block bench; ``walk`` crosses each boundary by -1 steps from tap 0, no figure yet
   * - S3
     - A load that steps back a quadrant and lowers the tap (63 to 0) leaves OUT low for only
       8 to 46 ps.
     - serious
     - Only steps of +-1 code a cycle and +32 forward are exact. Other changes may give one or
       two wrong intervals, OUT keeps running and is right from the third cycle, and the
       datasheet states the allowed changes.
     - not yet (the code-load case is not built)
   * - S4
     - For a +-64 load the select window contains the opposite phase's edge at 500 ps, whose
       start flip-flop can go metastable and start a runt ramp.
     - serious
     - The quadrant register moves at most one quadrant a cycle, so only the neighbouring
       phases see a select change, at 250 and 750 ps. Each phase now holds its select in a
       latch while it is high, and its window opens only at its own rising edge.
     - Built, not yet shown. The clock block bench applies a +64 load but has not been run on the redrawn multiplexer; the code-load case is not built
   * - S5
     - pi at ss_cold needs about 518 ns (43 minutes) and a 600 ns walk about 50 minutes, each
       beyond the CI aim.
     - serious
     - pi and walk start the loop's filter and mirror nodes from fixed initial conditions,
       the same at every corner, and show from the run that the loop has settled to 0.1%
       before reset is released. The walk moves one code a cycle.
     - ``pi`` and ``walk`` start the loop from typed initial conditions and fail unless the slope at release is within 0.1% of its final value (loop_error_at_release_pct); the benchmark record
   * - N1
     - Loop settling of 302 ns at ss_cold misses the track block's 300 ns budget.
     - minor
     - Kept as a target. The row is ``ramp.settle_ns`` (1000 ns), and pi no longer waits for
       start-up from zero.
     - ``ramp`` (settle_ns): 225.3 ns at tt
   * - N2
     - The port table gave sar_cal only trim[4:0], so the half-step had nothing to act on.
     - minor
     - Ports are trim[4:0], half, cal and done; the first circuit already had the half-step.
     - ``ontime`` (calibration with the half-step) and ``pi`` (duty_pct)
   * - N3
     - The divider's rise and fall delays and the XOR's two input paths alternate with the
       capacitors, and the 8-cycle average hides them.
     - minor
     - The odd-even difference is measured at OUT, which covers every source.
     - ``pi`` (alternation_ps); ``ramp`` prints the swing of each capacitor (184.1 and 185.1 mV at tt)

Third review: two ramp channels, one comparator each
-----------------------------------------------------

The second circuit's hand-over of the comparator input did not fit one period, so the plan was
changed to two ramp channels, each with its own capacitor, sink and comparator, one DAC string
with a tree for each comparator, and one gated edge a channel ORed into one stream. The change
was reviewed by hand with the second circuit's measured delays.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With one sink shared by both channels, the old channel's code-31 edge at ss_cold and the
       path that steers its sink away overlap the other channel's start, so the two ramps share
       the sink for tens of picoseconds and the 31/32 pair moves by about 1.3 LSB.
     - serious
     - Each channel has its own cascoded sink of five 22 µm² units steered against the RAMPB
       dummy, so no start waits for the other channel.
     - ``timing`` (node_at_edge_tap31, slope_at_edge_ratio, each channel), one design run at
       tt. Fails: ``pi`` (dnl_lsb) prints no figure, but in other whole-circuit runs at
       ss_cold the settled boundary steps go backwards
   * - T2
     - A reset burst from VREF after code 31 at ss_cold cannot end before the other channel
       starts, so that channel starts millivolts low.
     - serious
     - The bulk of each reset comes from a 3.8 pF reservoir that VREF refills through about
       500 Ω; only the last step comes from VREF.
     - ``timing`` (vref_deviation, start_level_after_code0 and code31, each channel), one
       design run at tt; the 0.5 mV budgets are not met (``signoff/pending``, reset_budget)
   * - T3
     - Comparator offsets alternate OUT's intervals by 2ΔV/S, and a 1 LSB bound would need
       input devices too large for the delay and power budgets.
     - serious
     - The alternation is stated in the datasheet. The offset budget of 1.5 mV could not be
       met either: a 20 µm² pair was too slow and pulled its threshold through the tree, and
       the comparator keeps a 4.8 µm² pair, 5.9 mV σ.
     - ``comp_offset`` with 20 fixed-seed samples at tt; ``pi`` (alternation_ps); pi with 4
       mismatch samples is not run yet (``signoff/pending``, comparator_budget)
   * - T4
     - A quadrant select timed by gate delays from the start spreads 2.3 times between ff_hot
       and ss_cold, wider than the 300 to 650 ps window.
     - serious
     - The quadrant register is clocked from the quadrature edge 250 ps after the next ramp's
       phase edge, two stages later, and H holds a one-hot target decoded before it, so only
       one gate lies between H and the register.
     - ``timing`` (select_change_min and max), one design run at tt; ``pi`` (bad_steps) gives
       no figure yet
   * - T5
     - pi at 300 ns and the walk at 320 ns cost about 50 CPU-minutes each, and CI 338 to 456
       CPU-minutes before faults, model and flow.
     - serious
     - pi 274 ns with the duty window over its first codes, the walk 261 ns, the ramp bench
       200 ns from power-up.
     - the benchmark record of each bench and of CI
   * - U1
     - RAMPB held from VREF switches 240 µA of VREF load at every start and edge.
     - minor
     - RAMPB is held from VDD by an always-on PMOS.
     - ``timing`` (vref_deviation)
   * - U2
     - A 20 ps step with the half-step leaves 0 to -10 ps of quantisation, not ±5 ps.
     - minor
     - Budget corrected in the plan; the trim step at T/2 is printed at every corner.
     - ``ontime`` (step_ps, trim_code)
