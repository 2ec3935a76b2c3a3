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
