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
       make-before-break select (the select was later replaced, see S3).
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

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A forward quadrant step whose select lands after the old phase has fallen and while the
       new one is still high gives a runt on cksel, which restarts a half-reset ramp and re-arms
       the first-edge gate (slow and cold, code 31 to 32).
     - serious
     - Held. The ramp now starts only at a rising edge of the selected phase, through four
       identical flip-flops clocked by their own phases with the select as data, and ends at
       the comparator edge. A select change while a phase is high cannot reach cksel.
     - ``clock`` (extra_edges, lost_edges, min_high_ps) at tt; ``walk`` and ``pi``
       (bad_steps)
   * - S2
     - The part calibrates once and the supply then moves inside its range. A starve current
       that does not follow VDD lets Td grow by up to 10%, a duty of about 55%.
     - serious
     - Held, and worse than stated: at a fixed starve current the line's delay falls about 9%
       from 1.2 to 1.32 V, so a current that follows VDD would not help. The starve reference
       is a peaking current source run past its peak, whose slope against supply cancels the
       line's.
     - rows ``duty_supply_up`` and ``duty_supply_span`` (``ontime`` bench)
   * - S3
     - Found in design, not at review. With the plan's select timing a step back (quadrant q
       to q-1) lands 600 to 650 ps after the old phase rises, since comparator, gate, register
       and multiplexer take that long, so the earlier phase's next rise at 750 ps leaves
       244 ps of reset and the edge is lost.
     - serious
     - The comparator edge ends the ramp, and the next rising edge of the selected phase
       starts it, so the reset lasts from the comparator edge to that rise.
     - ``clock`` (min_reset_ps) at tt; ``walk`` and ``pi`` (bad_steps)
