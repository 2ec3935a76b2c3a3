.. ---------------------------------------------------------------------------
.. doc/design_review.rst   Review findings and their coverage
.. ---------------------------------------------------------------------------

Sicora design review
====================

1 Findings on the plan
----------------------

The plan was read by reviewers who had no part in it, before any circuit work.
Each finding below came with a failing case, and the plan was changed before
the first circuit was drawn. The last column names the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 10% top-plate parasitic the DAC reaches only 0.815 V, so the
       ±0.85 V inputs and the 1.7 Vpp tone clip.
     - serious
     - Parasitic at the sampling instant, latch gates included, at most 3% of
       the array; unit capacitor about 20 fF; PMOS input pairs.
     - convert prints reach_v, held to 0.87 V by the own row reach
   * - 2
     - At 1.0 V, slow, -20 C an input pair at 0.45 V common mode has too
       little overdrive for a 4 ns decision.
     - serious
     - PMOS pairs, with the top-plate common mode lowered to about 0.34 V by
       a shift group that tracks at vref and moves to vcm after sampling.
     - decision at slow, -20 and 85 C; stress at fast
   * - 3
     - The low half-cycle could not hold flop delay, buffers, shifter,
       break-before-make and settling, so the MSB was still 0.7 to 1 LSB off.
     - serious
     - Held decisions move the DAC directly through the enabled driver; the
       logic only enables steps and reads.
     - convert at every corner; dac_settle at slow (own rows dac_settling
       and dac_move)
   * - 4
     - Read and latch reset on the same falling edge, so at fast, 1.32 V every
       conversion ended at comparison 1.
     - serious
     - Set-reset latches hold each decision to the next rising edge; step
       enables rise after they clear.
     - convert at the fast corner, with the kit flop's delay on the bridges
   * - 5
     - The load-capacitance offset scales with I/gm, so the window reaches
       about 6 mV at fast, 85 C, costing 4 dB of SNDR.
     - serious
     - Window 3.2 to 3.8 mV at typical and 2.6 to 4.6 mV at every corner;
       fit end points each the mean of four conversions.
     - own row window_nominal; accuracy rows; model_sndr (model not built)
   * - 6
     - HV transfer devices in the boost pump stall near 1.2 to 1.45 V at
       1.0 V, -20 C, so the vcm switches get no overdrive.
     - serious
     - LV transfer devices in isolated wells; start-up timed to 1.7 vdd.
     - startup at every corner (row boost_startup)
   * - 7
     - With the boot capacitor at 1.32 V and the top plate still at the last
       sample, the LV switch sees 2.1 V gate to drain.
     - serious
     - Stress judged on Vgs, Vgd and Vds at 1.65 V in every phase.
     - stress at fast with a full-scale step (own row lv_stress)
   * - 8
     - valid strobed only on a changed code, so a steady input gave no output.
     - serious
     - valid strobes every frame.
     - logic bench with a constant input (not built); convert reads a code
       every frame
   * - 9
     - The longest runs missed the 30-minute sign-off target.
     - serious
     - Budgets per bench, pump preset in the power run, window thresholds
       from one ramp.
     - run times recorded in the README
   * - 10
     - About 40 flops at 120 MHz take about 180 uW, not the 130 uW budgeted.
     - minor
     - Logic budget 180 uW with kit clock gates.
     - power and its parts

2 Cases from a second review
----------------------------

A second reading of the plan and the specification raised four more cases.
Nothing was simulated for them when they were raised. Each was then checked
with the shortest run that shows it, listed in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The control and a driver captured a late decision separately, so a
       decision just before the read could be counted without its capacitor
       moving (code near 384 for 257).
     - serious
     - Each step enable passes a kit delay cell, so it stays high after the
       read edge, and the driver's latch keeps the first decision.
     - capture at slow sweeps the decision's arrival through the read edge
       in 10 ps steps (own row capture, no miss allowed)
   * - 12
     - An undecided latch ends the conversion, so the real window is wider
       than the two thresholds and the model would report too much SNDR.
     - serious
     - The window is measured from the decisions held at the read edge, an
       undecided latch counting as inside; the model is to take both edges.
     - window and decision; the model is not built yet and its pending
       row carries the rule
   * - 13
     - valid marked false codes while the boost pump was still charging.
     - serious
     - valid stays low for the first five frames after reset.
     - convert starts from a discharged pump with reset released at the
       first clock edges (own row startup_valid); the first strobed code is
       a fit conversion
   * - 14
     - A ramp driven through 50 ohm restores the top plates within 0.13 ns,
       hiding kickback from the first latch to decide.
     - serious
     - The window and decision benches sample onto the array through the
       switches and open them before each evaluation.
     - window and decision, both sampling through the bootstrap switches
       onto the array

3 Findings on the first landing
-------------------------------

The first landing was read again on a fresh clone, on schematics, and each
finding came with its failing case. The table gives the fix made and the run
that shows it, or says plainly that the fix is not in. Runs named "sign-off"
are the full ``signoff run`` of this landing; the others are ``signoff sim``
runs of one bench.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One driver size serves every step, so the 1-unit step carries the
       switches and shifter of the 64-unit step, and fourteen equal vcm gates
       load the boost rail.
     - serious
     - The driver is an edited schematic of 49 devices (75 before) whose
       switches, gate drivers, release stack and vcm gate driver take their
       widths from a parameter units, 2^(7-k) for group k. The fourteen
       drivers draw 0.99 pC a frame from the boost rail (2.08 pC before,
       one-frame deck at tt with the rail held at 2.1 V, not kept).
     - dac_settle at slow (sim, schematic): decision to plate 0.457 ns
       against 0.5 ns, largest step error 0.031 LSB, every hand-over
       breaks before it makes (0.032 ns); capture at slow (sim): 0
       mismatches. The pump, resized for the lighter load (1.0 pF flying
       capacitors, 15 pF reservoir), reaches 1.7 vdd in 196.2, 268.1 and
       179.5 ns at tt, slow and fast with 36 to 44 mV of ripple (startup
       at each corner, sim, schematic, runs pump_startup_*)
   * - R2
     - The next step's enable rose 90 ps before the stale decision fell at
       slow, so a driver could capture the previous step's decision.
     - serious
     - Each enable is armed by a latch of kit cells that is set once both
       decisions are low (spice/step_enables.spice).
     - enable_order at slow and fast, own row enable_order (min 0 ps)
   * - R3
     - Each negative-edge flop had its own clock inverter and every flop was
       clocked every cycle, so the logic drew 204 uW.
     - serious
     - One shared inverted clock, per-cycle read registers, one clock gate on
       the output register.
     - power at tt prints each block's part: logic 70.1 uW, 271.8 uW in
       all with the scaled driver and the resized pump (sim, schematic, run
       pre_power_tt)
   * - R4
     - The window width spread with a sigma of 3.4 and 3.9 mV, about 2.5 mV
       of offset a latch against 1.5 mV planned.
     - serious
     - Contributions found by mismatch on one device group at a time; cross
       PMOS and cross NMOS lengthened. The threshold search now extends its
       coarse ramp where a threshold lies beyond it.
     - window_yield in the sign-off of .ci/run on a clean clone, still
       unmet: 44 of 50 at -20 C and 39 of 50 at 85 C, threshold sigmas up
       to 3.23 mV at 85 C, with three attempts in pending; the
       detector-alone offset deck of scripts/detector_offset.py
   * - R5
     - At fast the inputs beside the early-ending levels ran all eight
       comparisons and ended one code off.
     - serious
     - Cause found: the 28 mV common-mode kick of the latch tails returns
       through unequal bottom-plate impedances of the decided groups and
       moves the window by 2.1 mV. The vref and ground switches of every
       group now have equal on-resistance at tt, with the ground switch's
       gate swinging to vref. The vref switch, at 2.2 times the ground
       switch's width, centres the window after a step in either
       direction.
     - diagnostic convert deck at fast and a window search with the 64-unit
       group held decided (design notes, section 7). With the enable fix of
       R2 in, the on-level inputs at fast end early again (crossings run
       fast_convert_levels: 224, 240, 260 and 264 at comparisons 4, 5, 7
       and 6, largest error 0.65 LSB). step_window measures the window at
       comparison 2 after a real step 1 in each direction, own rows
       step_window_inner, _outer, _narrow and _wide: nearer threshold 1.06,
       1.33 and 1.84 mV from zero residue and farther 2.97, 1.89 and
       2.10 mV at tt, slow and fast (sim, schematic, runs step2_*)
   * - R6
     - The stress figure leaves out gate-bulk and drain-bulk of the devices
       whose gate or drain sits on the boosted node.
     - serious
     - The figure now reads gate, drain and source against the bulk too. It
       then gave 2.08 V from gate to bulk, so MS, MIN and MGC moved into an
       isolated p-well that follows vin while the gate is boosted and is
       grounded in hold.
     - stress at fast (own row lv_stress), 1.636 V with the bulk pairs and
       1.452 V on the switch's own devices, and the pair and worst-pick
       tests in tests/test_sampling.py
   * - R7
     - Every test input sat on a DAC level, so the quantization share of the
       accuracy budget was never exercised.
     - serious
     - Eight of the twelve inputs now lie a quarter to a half code off a
       level. At tt five end early (at comparisons 1, 4 and 7) and seven
       take all eight. The earlier set is kept in
       tests/cases/convert_inputs_levels.csv.
     - convert at every corner in the sign-off; the earlier set at fast in
       the crossings run
   * - R8
     - The sfdr track error compared two nodes of one conducting net, and the
       power split named no bench.
     - minor
     - The track error compares the plates held at the first comparison edge
       with the source ahead of its 50 ohm. The power bench prints each
       block's part from a sense source in a split copy of the top level.
     - sfdr at slow, 85 C; power at tt
   * - R9
     - The leaf schematics were typed out by scripts as grids of labelled
       devices.
     - minor
     - The schematics of the detector, the driver, the boost pump and the
       sampling switch are now edited sources, and their generators are
       gone. The startup, stress, power, dac_settle and sfdr benches are
       plain ngspice decks with post scripts; only sfdr's track waveform is
       typed out, by benches/sfdr_track.py.
     - each deck paired with the Python bench it replaced, with the same
       figures: startup at tt, slow and fast, stress at fast, power at tt,
       dac_settle at slow and fast, sfdr at slow, 85 C (sim, schematic,
       runs old_* and new_*); all five in the sign-off
   * - 15
     - A new decision of the same sign as the stale one lands inside the
       clear pulse, so the held output never falls and the arming latch never
       sets: the capacitor stays at vcm while the logic counts the step
       (code 511 for 0.85 V).
     - serious
     - The arming latch is also set by the clock delayed through two delay
       cells, which comes after the slowest clear of a stale decision of the
       other sign.
     - enable_order holds a same-sign case at 0.85 V and the delayed clock's
       margin (400 ps at slow, 365 ps at fast)
   * - 16
     - Equal RC across steps does not remove the window shift of R5, which
       depends on the difference between the vref and ground switch
       resistances within a decided group (241 and 167 ohm at fast).
     - serious
     - Equal on-resistance within each group at tt, with the ground
       switch's gate driven from an inverter on vref. The ratio of ground to
       vref switch resistance is 0.98 to 1.06 at tt, 1.08 to 1.17 at slow
       and 1.12 to 1.16 at fast over the seven groups.
     - DC deck of the switches at each corner, not kept (design notes,
       section 4); the window after a step is centred with the vref switch
       at 2.2 times the ground switch (step_window at each corner, runs
       step2_*, design notes, section 7)
   * - 17
     - The vcm switch's shifter draws about 140 fC a frame whatever the step,
       and 0.0625 um would be below the kit's minimum width for the smallest
       ground switch if it were scaled down from the largest.
     - minor
     - The shifter's buffer and the vcm gate driver scale with the group,
       and no width falls below the kit's minimum (0.15 um, 0.3 um for HV
       devices). The shifter's cross pair and pull-downs stay at one size,
       because they must flip at 1.0 V against the rail at every size.
     - one-frame deck of the fourteen drivers at tt, not kept (0.99 against
       2.08 pC a frame from the boost rail)

Cases 15 to 17 came from a review of the enable arming and the driver scaling
against the specification, made with short decks of the enable path and the
switch resistances. The review also worked through, and found sound, the first
comparison of a frame, disagreement and an undecided latch, the eighth
comparison, reset in the middle of a frame, a decision just before the read
edge, and glitches on the arming latch.

4 Clear of the held decisions in the reset half-cycle
-----------------------------------------------------

A threshold search with 0.1 mV steps showed both latches alternating their
decision from frame to frame over 0.4 to 0.9 mV beside each threshold (design
notes, section 5). The set-reset latches were cleared by a pulse that began
with evaluation and lasted about 0.56 ns at slow, so a flag set in the
previous comparison fell during integration and kicked the latch output
through the flag inverter. The clear now starts a delay after the falling
edge, after the read, and holds the latches cleared until just before the
next evaluation. That changes the frame timing of the plan, so the change was
read against the specification before it was drawn, with short decks of the
detector, the kit flop and the step enables. The cases below came from that
reading. Runs named "sim" are ``signoff sim`` runs of one bench on the
schematic, and the figures are those of the runs named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The clear now follows the read edge, the structure of finding 4 with a
       delay chain between, and d_cosim has no hold time, so convert cannot
       see a decision that clears before the read flop has taken it.
     - serious
     - The three long-channel delay inverters set the hold. The own row
       read_hold takes the buffered decision's fall less the logic clock's
       falling edge and the 0.09 ns largest hold of sg13g2_dfrbpq_1 in the
       kit's Liberty files.
     - enable_order at fast: read_hold 670 ps (sim, run g_enable_order_fast).
       The insertion delay of a routed clock tree is not in it, because the
       flow is not built yet.
   * - 19
     - A decision that arrives just before the read is counted by the logic,
       and a driver must take it before the decision falls. The capture bench
       held its decision to the next rising edge, longer than the detector
       now does.
     - serious
     - The own row decision_outlasts_enable takes the decision's fall less
       its step enable's fall. The capture bench clears its decision where
       the detector does at slow (1.60 ns after the falling edge) and sweeps
       arrivals up to 1.4 ns after the read edge.
     - enable_order at slow and fast: 436 and 250 ps; capture at slow:
       0 mismatches (sim, runs g_enable_order_slow, g_enable_order_fast,
       c2_capture_slow)
   * - 20
     - enable_order required the stale decision to be held 50 ps before the
       next rising edge and stopped with an error otherwise, and the delayed
       clock that armed the enables for a same-sign decision (case 15) lost
       its purpose.
     - serious
     - The bench checks the stale decision at its own read edge and times
       its clear to the next enable, now for same-sign cases too. The
       delayed-clock path of the arming latch is removed, since every
       decision has cleared before the next rising edge.
     - enable_order at slow and fast: 3365 and 3685 ps (sim, runs
       g_enable_order_slow, g_enable_order_fast)
   * - 21
     - A clear released as the tails turn on leaves each set-reset latch
       transparent for the first 0.1 to 0.4 ns of evaluation, so a latch that
       regenerates early could still kick or capture a glitch.
     - moderate
     - The clear gate takes gn, the gated clock before its two inverters, in
       place of clkb, so the clear ends before evaluation starts.
     - window at tt, slow and fast, 0 reversals; decision at slow, -20 C and
       85 C, 2.22 ns (sim, runs g_window_*, g_decision_slow)
   * - 22
     - The link between the alternating flags and the extra window spread at
       85 C was a hypothesis.
     - moderate
     - The window bench prints the flag reversals of its search, held to
       zero at every corner by the own row window_reversals.
     - window at tt, slow and fast (sim, runs g_window_*). The 50 samples at
       each temperature (sim, run g_yield) kept the threshold sigmas of the
       previous landing, so the memory does not explain the spread at 85 C,
       which stays open under window_yield.
   * - 23
     - The window after a step was centred with the old clear falling inside
       the next integration, so both thresholds can move.
     - moderate
     - The load skew was retuned with the new clear (integration node
       1.14 x 1.32 um, output node 1.14 x 1.28 um).
     - window and step_window at tt, slow and fast (sim, runs g_window_*,
       g_step_window_*)
   * - 24
     - The decisions now fall while the plates settle, and their edges reach
       the gates of all fourteen drivers. dac_settle cleared its decisions
       after the next edge.
     - moderate
     - dac_settle clears each decision 1.60 ns after the falling edge, where
       the detector clears it at slow.
     - dac_settle at slow: 0.0488 LSB, dac_move 0.474 ns (sim, run
       c2_dac_settle_slow)
   * - 25
     - The drawn detector changes the nets of the clear gate.
     - moderate
     - The layout script takes the same gate net, and the ramp of the
       layout's own row runs at a 20 ps step ceiling (case 26).
     - level_detector configuration: DRC, LVS, window_alone 3.18 mV and
       ramp_reversals 0 on the extracted netlist
   * - 26
     - At the 0.25 ns step ceiling and reltol 1e-3 of its ramp, the extracted
       detector decided up to 3.7 mV the wrong way, both before and after the
       clear was moved, while the schematic did not.
     - serious
     - The ramp of the layout's own row is held to a 20 ps step. The window
       bench keeps its 0.25 ns ceiling, because on the schematic front end a
       20 ps ceiling moved no threshold by more than 0.3 uV.
     - ramp on the extracted detector with both ceilings (design notes,
       section 8); window at tt, slow and fast paired with a 20 ps copy
       (sim, runs g_window_* and gs_window_*)

The reading also worked through, and found sound, early termination with the
latch clock gated off (the flags stay cleared), reset and startup (cmp_en is
low, so the flags are held cleared), the eighth comparison and valid, the
decision time measured from a cleared output, and power.
