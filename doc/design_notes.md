# Sicora design notes

Each note records a failure met while building Sicora, its cause and the fix.
Figures name the run that produced them.

## 1 Logic and co-simulation

**Verilator library not built from SystemVerilog sources.** ngspice's vlnggen
script picks its sources and names its library by the `.v` ending, so the `.sv`
files were ignored. The build copies them to `.v` names in the build folder and
passes `-sv` to Verilator (scripts/build_cosim.sh).

**d_cosim bits in the wrong order.** A probe run with every decision "above"
first gave a code of 255 spread over the wrong outputs. d_cosim maps a vector
most significant bit first, so the input list is `{dn, up, rst_n, clk}` and the
output list starts at `steps[3]`. With that order the probe gave code 511 in 8
steps.

**d_buffer rejected a vector.** The XSPICE d_buffer is scalar only, so the kit
flop's clock-to-output delay is applied by one d_buffer per logic output (23 in
spice/sar_control_cosim.spice).

**Bridges had the default 1 ns delay.** XSPICE bridges and gates default to
1 ns, which moved every step enable by an eighth of a cycle. The bridges now
take the kit flop's clock-to-output delay, measured at the run's corner by
sicora/cells.py (sg13g2_dfrbpq_1 into sg13g2_buf_1: 178/171 ps rise/fall at tt,
344/330 ps at slow, 127/126 ps at fast).

**Logic power above its budget.** In the power bench at tt the synthesized
logic drew 250 uW from its own supply and its clock buffers another 38 uW,
against 180 uW budgeted for both (run with a 0 V sense source on each block's
supply). Two changes were made:

| Change | Result |
|---|---|
| the 14 output registers clocked through the kit's sg13g2_lgcp_1, inserted by Yosys `clockgate` | power bench 425.8 to 417.8 uW |
| decisions kept as one bit each and summed only into the output register, in place of an adder that followed the latch outputs | logic alone with a decision pulse every cycle, 236.7 to 194.7 uW |

The second figure comes from the logic netlist alone at tt with an ideal
clock, one "above" pulse a cycle and no output loads. The latch outputs pulse
in every cycle of a conversion, and each pulse used to ripple through the
level adder. sg13g2_lgcp_1 carries dont_use in the kit's Liberty, so the flow
must allow it.

**d_cosim delayed every output by 1 ns.** d_cosim has a delay parameter of its
own, 1 ns by default, on top of the bridge delays, so trk fell 1.24 ns after
clk at tt. The model now sets delay=1e-12 and the kit flop's delay is applied by
the d_buffers alone (trk 0.24 ns after clk).

**Verilator rejected the per-step registers (MULTIDRIVEN).** Separate always
blocks wrote bits of one vector. Each step now keeps registers of its own.

**Escaped names in the synthesized netlist.** Names such as
`\read[1].gate.slot` stopped scripts/logic_netlist.py, which now maps them to
SPICE names starting with n_.

**Logic power reduced.** One shared inverted clock replaces the 28 inverters
that synthesis gave the negative-edge flops, each comparison is read into
registers clocked only in its own cycle, and the code is formed as in a SAR
register, so the adder and the used-step register are gone (52 to 41 flops).
The logic alone (scripts/logic_power.py, kit-cell netlist, tt) went from 225.3
to 69.2 uW, and the power bench gives 68.4 uW for the logic at tt.

## 2 Netlists

**Junction areas.** The kit's sg13_lv and sg13_hv subcircuits compute as, ad,
ps and pd from w, ng and the drawn diffusion lengths (z1 = 0.34 um,
z2 = 0.38 um) whenever as is left at zero, and pass them to the PSP model. The
schematics rely on this, so every MOSFET is simulated with its junction areas
and perimeters. Zero areas would only reach the model if a value were given
explicitly.

**Top-level subcircuit parameter dropped by xschem.** With `top_is_subckt`
xschem writes the top-level `.subckt` line from the cell's own symbol, if one
exists, and ignores the symbol's template. It prints the pins for `@pinlist`
and the bare text of any other `@` token that comes before `@symname`. The
format of xschem/dac_driver.sym therefore reads `@name @pinlist @units=1
@symname`, which declares `units=1` on the driver's `.subckt` line. The array
places the driver from SPICE, so that format is never used for an instance.

## 3 Run time

**Whole-circuit conversion slower than budgeted.** The convert bench at tt
(25 frames, 2.54 us) took 25 minutes against 15 budgeted (signoff sim, run
`sicora.sim.convert` at tt). Any XSPICE device makes ngspice reduce trtol from 7
to 1 for the whole circuit, so the analog blocks take short time steps. Four
option sets were tried on the first 830 ns of the same deck, one thread each:

| Options | Time | Result |
|---|---|---|
| defaults (SPARSE, trapezoidal) | 458 s | codes as in the full run |
| `set xtrtol=7` | aborted at 597 ns | time step too small in the pump's isolation diode |
| KLU | 455 s (with `uic`) | no faster; without `uic` the bridge branches start as NaN and no data is written |
| `method=gear` | over 470 s | stopped, slower than the defaults |
| maximum step 1 ns | 516 s | slower than the defaults |

The defaults stay, and the convert bench is allowed 90 minutes a corner. With
the enlarged boost pump and the final driver the same bench took 35 minutes at
tt and 36 minutes at fast. With the driver scaled to each group it took 25.3
minutes at tt (signoff sim, loaded machine).

**Operating point failed at slow.** The whole-circuit deck found no operating
point at slow (time step too small in the pump's isolation-well diode). The
convert deck now ramps the supplies, references and inputs from 0 V in 1 ns
before the first clock edge, so the operating point is trivial and the pump
starts discharged, as after a real power-up.

**Window search ran the fourteen drivers for nothing.** In the window search no
step moves after sampling except the shift group, so the other twelve drivers
only hold their plates at vcm. spice/cdac_held.spice reduces them to their three
plate switches at the held gate levels and the capture devices that load up and
dn (spice/dac_driver_held.spice). A paired window run at slow, -20 C gave
thresholds of +1.7941 and -1.7915 mV against +1.7940 and -1.7931 mV with whole
drivers, and 1.3 instead of 4.3 minutes. The sfdr bench uses the same array.
The decision, convert, power, startup, stress, dac_settle and capture benches
keep whole drivers.

**Held groups still a third of a window sample.** With the twelve held drivers
the coarse deck of one window sample still spent 38 s of its CPU time in
them: the same deck with those drivers replaced by 100 ohm to vcm took 23 s
(slow, -20 C, mismatch sample 3, one thread, diagnostic copies). The six held
groups of a side now share one bottom-plate node and one held driver whose
widths and finger counts are the sums of the groups' own (scripts/gen_cdac.py
sums the schematic's expressions). The groups' switches give equal RC, so
their plates move together. The coarse deck then took 26 s, and the nominal
window at tt, slow and fast was the same to 0.1 uV as with a driver a group
(runs winL_* against winO_*, window, sim, schematic). Two further changes were
paired on the same three nominal runs and not taken, because each moved a
threshold by more than a tenth of the window row's margin of about 1 mV:
trapezoidal integration in place of gear, about 30% faster, moved one
threshold by 0.40 mV at tt and at fast; a frame of four cycles in place of
five (track 16 ns instead of 25 ns), about 20% faster, moved the upper
threshold at slow by 0.13 mV.

**Power deck without an operating point.** With the new logic the power deck
(DC supplies, boost rail preset by .ic) found no operating point and fell back
to a transient one, which left the pump off its preset and read the pump at
229 uW. The deck now ramps its supplies from 0 V like the convert deck, keeps
the rail preset, and measures three frames after one settling frame: 327.4 uW
in all at tt, the pump 113.7 uW (power, tt, schematic).

**Power parts named after a bench source.** The split of the supply by block
named the clock buffers' part clock_uw, the name of the bench clock source's
figure, so the buffers were counted twice in a first run (473.9 uW). The part
is now clock_buffers_uw, and the bench fails if two figures share a name.

**Truncation tolerance of the conversion paired.** The d_cosim logic sets trtol
to 1 for the whole circuit, and set xtrtol gives it another value. With the
pump's n-ring on vdd the stall in its isolation diode is gone, so three values
were paired on the convert bench at each corner (sim, schematic, runs
conv_n_*, conv_3_* and conv_x_*):

| xtrtol | tt | slow | fast | CPU minutes at fast |
|---|---|---|---|---|
| 1 (none set) | 0.598 LSB, 0.8779 V | 0.480 LSB, 0.8779 V | 0.641 LSB, 0.8742 V | 28.1 |
| 3 | 0.536 LSB, 0.8779 V | same codes as 1 | same codes as 1 | 17.5 |
| 7 | same codes as 1 | same codes as 1 | 0.745 LSB, 0.8751 V | 16.3 |

Each cell gives the largest error after the fit and the reach. At 7 three
codes moved at fast (two fit conversions and in_p037), which moved the reach
by 0.9 mV and the error by 0.10 LSB, more than a tenth of either margin. At 3
only in_p160 at tt moved (416 after four comparisons against 417 after
eight), an input half a code off its levels, and the error moved by
0.062 LSB, inside a tenth of the 0.65 LSB margin of the typical accuracy row.
The convert deck uses 3. All runs shared a loaded machine, so the times
compare only roughly.

**Held drivers in the step-window deck moved the window at fast.** The
step_window bench was tried on a copy of the held array in which steps 1 and 2
keep whole drivers and steps 3 to 7 share one held driver a side, since only
steps 1 and 2 move before comparison 2 is read. It ran in 4.2 to 4.5 CPU
minutes a corner against 9.5, and its figures at tt and slow lay within
0.01 mV of the full array's. At fast the narrower window fell from 3.94 to
3.55 mV and the farther threshold moved from 2.75 to 2.84 mV (sim runs
sw1_*, schematic), more than a tenth of the step_window_outer margin, so the
full array stays in that bench. The cause of the difference at fast was not
traced.

## 4 DAC driver

**Decision to plate took 1.28 ns at slow.** In the first driver the vcm switch
was turned off through its HV level shifter, whose pull-downs see only vdd on
their gates. While a step is enabled, the shifter now releases the vcm gate and
an HV NMOS (MGMN) with its source on the mon node pulls it down, so a decision
only has to pull mon to ground. A direct HV NMOS gated at vdd (0.69 ns) and an
HV inverter sensing the gate (1.4 ns at slow) were tried first and were too
slow. The delay was then 0.65 ns at slow in a one-driver deck and 0.69 ns in
dac_settle at slow, still above the 0.5 ns budget. The scaled driver below
meets it.

**Shift group late at slow.** After sampling, the vcm gate of the shift group
stayed at its enabled level for about 2 ns at slow, so the group stayed near
vref. The shifter's cross PMOS was widened from 0.5 to 1.0 um and MG1N from 0.5
to 2.0 um, which took the common-mode error at the first comparison from 5.6 to
3.4 mV (dac_settle at slow). The differential residue is not affected, but the
common mode still settles later than the first comparison.

**Operating points of the DAC decks.** With trk starting low the top plates
floated and the operating point failed, so every deck starts in track. At slow
the pump rail preset by `.ic` gave no operating point either (trouble in the
pump's isolation-well diode, `uic` also failed), so dac_settle and capture ramp
the supplies from zero and let the pump start itself.

**Shift settling read wrong at tt.** The gate drop of an enabled step moves the
top-plate common mode by about 1.25 mV while the step is enabled, and that fell
inside the window used for the final value. The figure is now taken on the
common mode, with the final value late in frame 0.

**One driver size served every group.** Each of the fourteen drivers carried
the 75 devices and the switches of the 64-unit step. The driver is now an
edited schematic of 49 devices whose plate switches, gate drivers, release
stack and vcm gate driver take their widths from a parameter units (1 to 64),
floored at the kit's minimum width. The array passes units = 2^(7-k) to the
driver of group k. In a one-frame deck of the fourteen drivers on ideal plate
loads (tt, boost rail held at 2.1 V by a source, a deck run outside the benches
and not kept), the drivers drew 0.99 pC a frame from the rail against 2.08 pC
for the previous driver, and 1.21 against 3.72 pC from vdd. The final
dac_settle run at slow gave 0.457 ns from decision to plate (0.69 ns before), a
largest step error of 0.031 LSB, and 0.032 ns between every switch turning off
and the next turning on (sim, schematic).

**Unequal switch resistance within a group.** The ground switch's gate swung to
vdd and the vref switch's to ground from a 0.9 V source, so their resistances
differed by up to 1.44 to 1 at fast. The ground switch's gate driver now runs
from vref, so both switches see 0.9 V of drive. A first sizing from one
measured pair (3.06 times the NMOS width for the PMOS) gave ratios of 1.12 at
64 units and 0.68 at 1 and 2 units at tt (DC deck of the switches, schematic,
not kept), because the on-resistance per width changes with finger width
differently for the two types, and sharply below 0.3 um. The NMOS now uses
0.47 um fingers and the PMOS first 2.55 and now 2.2 times its width (section 7,
the window after a step), with a 0.67 um floor that matches the NMOS at its
0.15 um floor. At 2.55 times, the ratio of ground to vref switch resistance
was 0.98 to 1.06 at tt, 1.08 to 1.17 at slow and 1.12 to 1.16 at fast over the
seven groups; at 2.2 times the vref switch has about 1.15 times the ground
switch's resistance at tt, which centres the window after a step.

**Shift group's vref switch met a boosted vcm gate.** In the first dac_settle
run at slow the shift group's vref switch turned on 1.7 ns before its vcm gate
had fallen at the start of track, because the vref gate's shift term waited
only for monb, which rises long before the level shifter switches. The series
device of that term is now an HV NMOS gated by gmx, and it is long, so that the
vref gate also falls after a held ground gate at the start of track.

**Enable alone did not flip the shifter at slow.** With 2 um pull-downs against
a 0.5/0.5 um cross pair and the pump rail at 1.92 V, the enable (gate at 1.0 V)
could not flip the shifter, and only the enable and a held decision together
did. The vcm gate was therefore still boosted when the decision came, and the
ground switch of the shift group met it for 0.39 ns (second dac_settle run at
slow). The pull-downs are 4 um in two fingers.

**Armed gate level not reached at slow.** While armed, the vcm gate is meant to
sit at mon (vdd), but MGN then has its source at vdd and body effect leaves it
near threshold with its gate at 1.9 V, so at slow the gate stays near the rail
until the decision (one-driver transient deck at slow, schematic, not kept). An
isolated well for MGN would fix it but adds an isolation diode to every driver,
so instead the release stack and MGN were doubled, and the vcm gate falls from
the boosted level at the decision. In the fourth and fifth dac_settle runs at
slow the ground or vref gates of groups 4 to 7 still turned on up to 0.13 ns,
then 25 ps, before their vcm gate had fallen below vcm + 0.4 V. The small
groups' vref and ground gate drivers are now at minimum width, and the release
stack and MGN have floors of 1 and 1.5 um. The sixth run breaks before it makes
at every hand-over.

**Shift group late after the stronger shifter.** A long cross pair (0.3/0.8 um)
made the shifter flip at slow but raised its output slowly, so the shift group
reached vcm only at the first comparison (third dac_settle run at slow, 94.6 mV
of common-mode error). The cross pair is back at 0.5/0.5 um against the
two-finger pull-downs, the monb inverter switches lower and the release pull-up is
wider. The fourth run gave 0.02 mV.

**Capture stack node below ground at ff, -20 C.** At ff, 1.32 V, -20 C the
stress bench read 1.694 V from drain to source on ML1 of group 3's driver,
against the 1.65 V of lv_stress (make crossings, run ff_1v32_m20_stress,
schematic). ML1, ML2 and ML3 form the capture stack (decision, enable, the
other state node, from the top). Once the other side has captured, ML3 is off,
and with the decision input low the two stack nodes float, so the falling
enable pulls them to -0.41 V through ML2's gate capacitance while the state
node above stays at 1.28 V. The hi side has the same stack. Putting the
enable device at the ground end would leave only one drain on the falling
gate and keep the node under the decision device away from it. In a copy of
the driver netlist with that order (runs stk_*, sim, schematic) the stress
bench gave 1.619 V at ff, 1.32 V, -20 C and 1.613 V at fast, dac_settle at
slow 0.441 ns and 0.0487 LSB, capture 0 and enable_order 384.8 ps. The
schematic now has that order (MH3 and ML3 take the enable, MH2 and ML2 the
other state node). On it the same benches gave the same figures (runs
stk2_stress_fast 1.613 V, stk2_dac_settle_slow, stk2_capture_slow,
stk2_enable_order_slow), convert at tt gave 12 good conversions and 0.536 LSB
(run stk2_convert_tt), and make crossings gave 1.619 V at ff, 1.32 V, -20 C
(run ff_1v32_m20_stress), all on the schematic.

## 5 Level detector benches

**Operating point failed with trk low.** With the switches open at t = 0 the
top plates float and the boot capacitors are empty. The window and decision
decks start in track with the boot-capacitor nodes and the pump rail preset.

**Repeated levels sampled up to 1 mV apart at slow, -20 C.** Frames of two and
three cycles left the bootstrap switch too little boost and recharge time, and
the top-plate common mode crept from 0.324 to 0.342 V. Frames of five cycles
(three of them tracking) bring repeated levels within 3 uV.

**Window 7.17 mV at fast, 85 C.** The threshold shift from the load-capacitor
skew scales with I/gm, so the first skew, placed on the pair side alone, grew at
fast and hot. The pair-side capacitor is now 1.14 x 1.40 um with a larger
output-side counter capacitor (1.14 x 1.422 um), which gives 3.98 mV at fast,
85 C and 3.99 mV at tt (window bench, schematic).

**Time step too small in the pump's well diode.** The fine deck of the
threshold search stopped at reltol 1e-3 at slow, -20 C. The deck is repeated
once at reltol 1e-4, and the repeat is decided from the log because ngspice's
exit status does not show the failure.

**Cross PMOS offset came from its length.** Mismatch put on one device group at
a time (scripts/detector_offset.py, detector alone on 2.6 pF loads at 0.34 V,
slow, -20 C, 16 samples) gave 1.41 and 1.02 mV from the 2u/0.13u cross PMOS of
latches A and B, as much as the input pair. Widening it barely helped, because
at 0.13 um the spread is mostly in length. It is now 4u/0.25u. 4u/0.5u and
3u/0.4u made the output-side counter capacitor dominate, turned the window
negative (-11 mV at tt) and slowed a decision to 3.6 to 3.9 ns.

**Cross NMOS offset at 85 C.** With the longer cross PMOS, the 1u/0.13u cross
NMOS gave 1.54 and 1.14 mV at 85 C, more than the pair. It is now 3u/0.4u
(0.71 and 0.72 mV), which also regenerates faster.

**Smallest cap_cmim under its area rule.** A 1.14 um square cap_cmim is
1.2996 um2, under the kit's 1.30 um2 (MIM.f). The load capacitors are 1.145 um
wide at least.

**Offset of the cross pairs still above the budget.** Mismatch on one device
group at a time (detector alone, slow, 85 C, 16 samples) gave 1.42 and 1.47 mV
for the input pairs of latches A and B, 0.94 and 0.84 mV for the cross PMOS,
0.90 and 0.66 mV for the cross NMOS and 0.36 and 0.35 mV for the load
capacitors, with 2.02 and 2.34 mV for all devices together. Two changes were
tried on the same seeds, neither is in the drawing:

| Change | Detector alone, slow | Reason it is not taken |
|---|---|---|
| tail 4u to 2u, so the pair integrates at half the current with more gain | 30 samples: offset 1.86/1.60 mV at -20 C and 2.16/1.96 mV at 85 C, 28 of 30 and 26 of 29 widths inside -1.75 to 8.75 mV (27 and 25 of 30 before) | the nominal window at slow, -20 C fell from 3.59 to 2.79 mV (window bench, schematic), and on the extracted layout the slower decisions read late at -20 C and widened it to 6.0 mV |
| cross PMOS 8u/0.25u and cross NMOS 6u/0.4u, twice the area | 16 samples at 85 C: offset 1.78/2.24 mV, with the tail change as well 1.65/2.11 mV | no clear gain at 16 samples, and both pairs add capacitance to the output nodes |

Recentring was worked out as well. Against a width sigma of 3.48 mV at 85 C,
moving the mean from 4.26 to 3.5 mV raises the share inside the range from
about 86 to 87%, half a sample in fifty, while the smaller skew would take the
extracted window under 2.6 mV. The spread, not the centre, sets the yield.

**Window too wide with the passives at wcs.** At tt, 1.2 V, 27 C with res,
cap and hbt at wcs the nominal window was 4.767 mV against the 4.6 mV of
window_nominal (make crossings, run tt_wcs_window, schematic). A search with
0.1 mV steps (sim, runs wfine_*) gave 4.25 mV at tt, 3.32 mV at slow,
4.72 mV at fast and 4.92 mV at wcs, where the bench's 0.4 mV steps had read
3.97, 3.58, 3.96 and 4.77 mV. So the miss at wcs was also a miss at fast,
which the coarser steps hid. Most of the gap came from decision memory (the
next note). With the clear moved the fine search gave 4.06 mV at tt, 3.22 mV
at slow, 4.25 mV at fast and 4.45 mV at wcs (sim, runs wfine_* of the clear
change). The load skew was then cut from 1.14 x 1.33 um to 1.14 x 1.32 um on
the integration node and from 1.14 x 1.29 um to 1.14 x 1.28 um on the output
node, which centres the drawn detector (window_alone 3.18 mV, extracted) and
keeps the schematic windows inside 2.6 to 4.6 mV at every corner
(README, section 3).

**Decisions remembered the one before.** In the 0.1 mV search each latch
alternated its decision from frame to frame over 0.4 to 0.9 mV beside its
threshold, at reltol 1e-3 and 1e-4 alike (fast, sim, runs wfine_fast and
diagnostic copies of its deck). The set-reset latches were cleared by a pulse
from the rising edge, which lasted about 0.56 ns at slow and so covered
integration. A flag set in the previous comparison fell during integration,
and the gate-drain capacitance of its set device kicked the flag inverter's
output and, through that inverter, the latch output. With the set-reset
latches fed through ideal buffers in a copy of the deck, the alternation was
gone. In the sign-off's window samples of the previous landing, 13 of 50 at
85 C and 5 of 50 at -20 C showed a flag that changed more than once along the
sorted levels. The clear gate now takes gn and the end of the delay chain
(clrb = NAND(gn, d3)), so the set-reset latches clear a chain delay after the
falling edge and are released before the next evaluation starts. The window
search prints its flag reversals, held at zero by the own row
window_reversals. The memory was not the cause of the wider spread at 85 C.
With the clear moved, 50 samples at slow gave threshold sigmas of 2.33 and
2.05 mV at -20 C and 3.21 and 2.89 mV at 85 C for latches A and B, as before,
and 4 samples at 85 C and 1 at -20 C still showed one or two reversals (sim,
run g_yield, schematic with mismatch).

**Duplicate time points in a window sample.** One mismatch sample at slow,
-20 C stopped with "time axis not increasing", because a stalled time step
left points closer than wrdata's nine digits. The detector decks now write
fifteen digits, and the same deck then read cleanly.

## 6 Boost pump and sampling switches

**Pump too slow, with high ripple.** The first pump settled in 382 ns with
94 mV of ripple and a 2.11 V rail at tt, because 0.38 pF flying capacitors fed
an 8.1 pF reservoir while the fourteen vcm switch gates drew about 1 pC at once.
The flying capacitors are now 2.0 pF, the clock drivers six times and the
transfer devices four times larger, and the reservoir holds 26 pF (ten
thick-oxide NMOS gate capacitors added). The startup bench gives 155 ns and
38 mV at tt.

**Start-up deck had no operating point.** trk, up and the inputs were at full
level while the supplies started at 0 V, and the operating point failed in the
pump's isolation box. Controls and inputs now ramp with the supplies.

**Start-up stopped at slow.** With gear integration at reltol 1e-3 the run
stopped with a time step too small in the isolation-well diode at 389 ns
(slow, -20 C). The startup deck uses the trapezoidal method, and its
maximum step is 1 ns.

**A failed start-up run could pass.** The bench trusted an echoed completion
line, which ngspice prints even after a failed transient. It now requires the
waveform file.

**Nyquist spur read 3 dB high.** The SFDR measurement counted the Nyquist bin at
twice its power, because that bin has no mirror image. It is halved.

**SFDR run time.** One SFDR run takes about 37 minutes (slow, 85 C), against
10 minutes budgeted, because about 900 PSP devices in the fourteen drivers are
evaluated at each of about 1800 time points a frame. Trapezoidal integration at
reltol 1e-3 is 2.7 times faster than gear at 1e-4, with held samples within
0.1 mV of each other.

**Window spread with mismatch.** In the full sign-off run (window bench at
slow, 50 mismatch samples at each temperature, schematic) 44 of 50 samples at
-20 C and 40 of 50 at 85 C lay inside -1.75 to 8.75 mV. The signed width had a
mean of 4.1 mV and a standard deviation of 3.4 and 3.9 mV, which points to an
offset sigma near 2.5 mV for each latch against the 1.5 mV that the input pairs
were sized for. Other mismatch (the load-capacitor split, the cross-coupled
pairs and the kickback onto the floating plates) must be adding to the pairs'
own. Three samples had a threshold beyond the 8 mV ends of the coarse ramp, and
the bench then gave no figure for them. The cause of the spread is not yet
analysed.

**Boosted gate over a grounded bulk.** Once the stress figure counted the
bulk (gate, drain and source against it), the stress bench at fast read
2.077 V from gate to bulk on MIN, with MS as high and MGC's drain on the same
node (run stress_fast_bulk_base, schematic). The kit's LV model gives no
allowance for an inverted channel: its safe-operating limits VGS_MAX, VGD_MAX
and VGB_MAX are all 1.6 V. MS, MIN and MGC now sit in an isolated p-well (DW).
MWT, gated by g, ties the well to vin while the gate is boosted, and MWH, a
thick-oxide NMOS gated by sa, grounds it in hold. A well tied to vin at all
times would forward-bias the drain junction of MS in hold, where the top plate
can lie at -0.12 V with vin at 0.9 V. sa rises only after g has fallen, so
the two well switches never join vin to ground. The well falls from vin to
ground after the sampling instant and pulls the held plate through the drain
junction of MS in proportion to the sample. The sfdr bench at slow, 85 C gave
68.16 dB, still above 66 dB, with a track error of 1.713 LSB and a held swing
of 1.6890 V (run sfdr_slow85_final, schematic). The same bench on the switch
before the wells gave 73.96 dB, 1.149 LSB and 1.6927 V (run
sfdr_slow85_base, in a copy of that commit). The well's fall after the
sampling instant moves the held plate before the first comparison, which
fits the larger track error and the smaller swing, and is the likely cause
of the lost 5.8 dB. It is not mended yet.

**No operating point at ss, 1.0 V, -20 C.** The stress deck stopped at its
first time point, and ngspice named the pump's isolation-well diode. That
diode was only where the solver gave up: with it removed the deck still
failed, and with the switches removed it converged. The cause is the boot
capacitor's top node nt, with g and gx, which floats while tracking and is
held only by leakage far below gmin at ss, -20 C. A 10 Gohm resistor from nt
to vdd, or rshunt, let the same deck converge (diagnostic copies only). The
deck now presets nt and nb of both switches with the rail, as the detector
decks do, and runs at ngspice's default tolerances (1.429 V at ss, 1.0 V,
-20 C, run stress_slow_final, schematic).

**Isolation diode outside its model.** The kit's isolbox is modelled for
reverse bias only. Its area-capacitance diode has a saturation current of
1e-25 A and no series resistance, so forward current grows without bound
(4.8e12 A at 2 V in a DC sweep at -20 C). The pump's isolated p-well was on
vdd and its n-ring on vboost, so the junction conducted forward while the rail
started from zero. The n-ring is now on vdd with the well, so the junction
stays at zero bias.

**False operating points in the switch wells.** The switch's well is held
only by MWT and MWH, and where neither conducts the isolbox model lets the
solver settle on a false operating point. In the start-up deck at fast, which
starts with every source at zero, it placed the well at -1.15 V and the inner
node of the isolbox's well diode 10.8 V into the model's steep breakdown
(nbv 0.1), and the run stopped at its first time step. A 270 kohm rhigh from
the well to ground did not prevent it. With the n-ring on vboost the start-up
deck ran at every corner, but the stress deck at ss, -20 C first found no
operating point and, with the wells preset, then stalled at 197 ns in the
same diode. The n-ring is therefore on vdd, the start-up deck starts the
wells at ground, as at power-up, and the stress deck presets them at vin with
the boot capacitors. The window and sfdr decks ran at slow with the wells
(3.58 mV at -20 C, 68.16 dB at 85 C). With the resized pump and the vref
switch at 2.2 times, convert met its rows at tt, slow and fast (runs
conv_x_*), decision at slow gave 2.29 and 2.25 ns (run pre_decision_slow),
power at tt 271.8 uW (run pre_power_tt) and sfdr at slow, 85 C 70.09 dB (run
pre_sfdr_slow), all sim runs on the schematic.

**Boost pump sized for the previous drivers.** The pump's flying capacitors
and 26 pF reservoir were sized for drivers that drew 2.08 pC a frame from the
boost rail; the scaled drivers draw 0.99 pC. The flying capacitors are now
26 um MIM squares (about 1.0 pF), their inverters 6 um and 3 um, and the
reservoir eleven 30 um MIM squares (about 15 pF). The ten HV MOS capacitors of
the reservoir are gone, ten fewer PSP devices in every whole-circuit deck. The
rail rises above 1.7 vdd in 196.2 ns at tt, 268.1 ns at slow and 179.5 ns at
fast, with a ripple of 36.2, 35.4 and 43.8 mV against the 50 mV budget
(startup at each corner, sim, schematic, runs pump_startup_*).

**Operating point lost with the smaller pump.** With the reservoir's MOS
capacitors gone, the stress deck found no operating point at ss, 1.0 V, -20 C
and the window deck none at ss, 1.0 V, 85 C (crossings runs ss_1v0_m20_stress
and ss_1v0_85_window); ngspice named the pump's isolation diode both times.
The pump's cross-coupled flying-capacitor tops and the switch wells float in
the operating point of a deck that starts from a charged rail. The stress,
sfdr and detector decks now preset the tops in the clock-low state (ta at the
rail, tb at vdd), and the detector decks also preset the wells at their
inputs, as the stress deck did. The stress deck then gave 1.419 V at slow
and 1.614 V at fast (runs stress2_*), the window 3.585 mV at slow, 85 C (run
winW_slow85). The windows at tt, slow and fast moved by at most 2 uV (runs
winW_*), and the stress figure at fast and the sfdr figure at slow, 85 C
(70.09 dB, run sfdrP_slow) did not move. The crossings run after the
presets gave 1.419 V at ss, 1.0 V, -20 C and 3.585 mV at ss, 1.0 V, 85 C
(runs ss_1v0_m20_stress and ss_1v0_85_window).

**Trapezoidal ringing in the stress deck.** With the trapezoidal rule the
stress deck at fast read 1.81 V on a DAC driver's stack node (nm1 under
MMA2), where gear gives 1.64 V (run stress_fast_well and a diagnostic copy
with gear). The deck keeps gear.

## 7 Whole circuit

**Early termination lost at fast.** At fast (1.32 V, 85 C) the inputs at -32,
-16, +4 and +8 LSB, whose residue is zero at one comparison, took all eight
comparisons and gave codes one off (223, 239, 261 and 265 for 224, 240, 260
and 264), so the largest error after the fit was 1.04 LSB against 0.09 LSB at
tt (convert at fast and tt, schematic). Both latches decided the same way with
no residue, although the window bench gives 3.98 mV at fast. The cause is not
yet found; the top-plate common mode and the latch kickback during a real
conversion differ from the window bench, and both are the first suspects.

**Window moved by the decided plates at fast.** At fast (1.32 V, 85 C) the
inputs at -32, -16, +4 and +8 LSB ended one code off after all eight
comparisons (note above). A diagnostic copy of the convert deck at
fast with those four inputs showed that the residue at the deciding comparison
was within 0.8 mV of zero, inside the 3.98 mV window, and both latches still
agreed, each time against the previous decision. The top-plate common mode rises
by 28 mV within 0.4 ns of every latch clock edge, because the tails of both
PMOS input pairs swing up and kick through the pairs' gate capacitance, and the
difference swings by 1 to 2 mV while the latches decide. A window search at fast
with the 64-unit group held decided (p plate on the ground switch, n plate on the
vref switch, all other groups at vcm) gave thresholds of +3.90 and +0.73 mV,
against +2.19 and -1.79 mV with every group at vcm: the window centre moved by
2.1 mV and the width fell from 3.98 to 3.17 mV. The cause is the common-mode
kick meeting unequal bottom-plate impedances (PMOS to vref, NMOS to ground, HV
NMOS to vcm), whose time constants (0.1 to 0.5 ns) are as long as a decision at
fast. The window bench keeps every plate at vcm and so never saw it. The fix is
switches of equal on-resistance in every group, short against a decision,
so that a common-mode kick returns the same way on both sides. It is not in
yet. With the armed step enables in (section 9), the same four on-level
inputs at fast ended early again at comparisons 4, 5, 7 and 6 (crossings run
fast_convert_levels, largest error 0.65 LSB), so the stale decision's glitch on
the next driver was part of the failure; the plate-state shift remains.

**Window measured after a real step.** The step_window bench samples an input
128 levels beyond zero, lets comparison 1 move step 1 through the top level's
enable gates, and searches both thresholds at comparison 2. With the unscaled
driver the window centre moved with the step's direction, by +2.42 and -2.39 mV
at tt and by +3.05 and -2.89 mV at fast, while its width stayed 3.49 to 3.90 mV
(step_window at tt and fast, sim, schematic). The nearer threshold thus lay
0.67 mV (tt) and 1.10 mV (fast) past zero residue, so a residue on a level is
decided as a bit and the conversion ends one level off. This is the plate-state
shift of the note above, now with its own rows.

**Window centred after a step by the vref switch.** With the driver scaled to
each group and its vref switch 2.55 times the ground switch's width, the
centre at comparison 2 moved against the step's direction (-2.06 and +1.93 mV
at fast): the common-mode kick now returned faster through the vref side.
Runs of the step "above" alone gave a centre of +2.36 mV at fast with 1.7
times, +0.75 mV with 2.0 times, and with 2.1 times +0.97 mV at tt and +0.34 mV
at slow (step_window, sim, schematic). The vref switch is now 2.2 times the
ground switch. All four rows are then met at every corner (step_window at tt,
slow and fast, sim, schematic, runs step2_*): the nearer threshold lies 1.06,
1.33 and 1.84 mV from zero residue, the farther 2.97, 1.89 and 2.10 mV, and
the width 3.23 to 4.12 mV, with centres of +0.89 and -0.91 mV at tt, +0.11 and
-0.28 mV at slow, and +0.12 and -0.06 mV at fast.

## 8 Level detector layout

**Supplies shorted by the ties.** The first layout placed substrate ties in the
well row. The tie is now chosen by the kind of row.

**Nodes shorted through a capacitor landing.** A Metal4 column crossed another
node's capacitor landing, which shorted o1 and o2 of latch A. Landings are on
Metal2.

**Kit rules met in the drawing.** A 0.5 um ntap1 gave 0.98 um of nBuLay (NBL.a),
0.29 um via pads had too little area (M1.d), and close pads on 0.2 um tracks
left notches (M3.b). The ntap1 is 1 x 1 um, pads are 0.31 um and Metal3 tracks
are 0.38 um on a 0.6 um pitch.

**Thresholds moved by unequal wiring.** The first channel-routed layout left
0.1 to 0.3 fF between p1 and p2 and between o1 and o2, which moved the
thresholds by more than 10 mV, because the window itself comes from about
0.3 fF of skew (about 28 mV per fF at tt). Each latch is now drawn as two
mirror-image halves whose crossings are compensated layer by layer, which
matches the two sides within 0.04 fF.

**Extracted latch too slow at slow.** The first drawing put 14.6 fF of wiring
on each integration node and 17.4 fF on each output node against about 2 fF of
load capacitor, and its Metal5 buses ran the whole width of the cell. On its
extracted netlist latch B never decided below at slow, -20 C, and both
thresholds moved by -5.8 mV at tt. The inputs also carried 46 and 53 fF, 20 fF
of it from inn to clkb and only 7 fF from inp, so the clock kicked the two top
plates unequally. The detector is now drawn as latch B, the logic and latch A
stacked, the latches mirror images about the logic, each input device split
into two pieces around the other side's piece so that both devices share one
centroid on the axis, and the load capacitors under their own nodes. The nodes
now carry 10.8 to 11.0 fF (integration) and 13.5 to 13.7 fF (output), and the
two inputs 20.4 and 21.7 fF (extraction of the current drawing). The
integration node and its partner still run side by side along the split input
devices, which is most of what remains. The left nodes carry 0.15 to 0.2 fF
more than the right ones, which fits the common shift of both thresholds by
about -0.5 mV in the ramp deck. Its cause is not yet traced.

**Flags late on the extracted detector at slow, -20 C.** With the logic as one
row to the right of the latches, the set inputs ran up to 75 um and carried 30
to 40 fF. The 0.3u set-input inverter took 1.2 ns to pull a set input down
after its output node had decided, so at -25 mV the below flag of latch B
rose after the read at the half cycle and its threshold lay beyond the ramp
(ramp deck on the extracted netlist). The logic now lies between the latches
with the set-reset latches of the below flags under the left halves and those
of the above flags under the right halves, every set input reaches the logic
on a column of its own, and the set-input inverters (0.6u/1u), set-reset
latches (1u) and flag inverters (1u/2u) are larger. The set inputs now carry
10.7 to 16.5 fF and every threshold is found at every corner.

**Two set inputs shorted.** The set inputs of latches A and B left on the same
column and their drops overlapped between the Metal5 lines that they used, so
LVS found sb_below_a joined to sb_below_b. Latch B's set input now leaves two
columns inside the exits.

**Inputs coupled to the set inputs.** With the input drop beside the set-input
drops each top plate took 3.7 fF from a set input, enough to move a 2.6 pF
plate by 1.4 mV when a decision lands. The input now leaves on the outermost
exit column, next to vss, and crosses the logic on Metal5.

**Metal4 notch at the capacitor landings.** The Metal4 landing pad sat 0.155 um
above the via pad on the node track, a notch under the 0.21 um of M4.b. The
landing is 0.3 um higher.

**Window moved by the exit routing.** Two arrangements of the exits, with the
same node capacitances within 0.15 fF, gave windows of 2.2 to 2.5 mV and of 2.8
to 3.7 mV at the four corners (ramp deck, extracted, 0.25 mV steps). The cause
is not found, and the second arrangement is drawn. The flag path is the first
suspect, because the larger flag gates also widened the schematic window at tt
and fast (window bench, 3.59 to 3.99 mV and 3.98 to 4.38 mV).

**Input wiring too large for the layout key.** The drawn inputs carry 20.4 and
21.7 fF, 4.1 fF of it from one input to the other, which counts twice for a
differential step, so the top plates see about 25 fF more than the schematic.
The DAC reach at slow is 0.876 V on the schematic with 105 fF of top-plate
parasitic on a 2.562 pF array, so the drawn detector would take it to about
0.868 V, under the 0.87 V row. The layout key is therefore not set in
signoff/sicora.toml. The input tracks run the length of both halves in the
gate channel beside the tail, clock and supply tracks, and shortening them is
the next step.

**Decision slower on the extracted detector.** With the layout key set for one
run only, the decision bench at slow gave 3.87 ns at -20 C and 3.58 ns at 85 C
for 1.75 mV beyond a threshold, against 4.0 ns and against 2.27 and 2.16 ns on
the schematic (`signoff sim signoff/sicora.toml decision --corner slow`, run
folders build/signoff/dec_ext and build/signoff/dec_sch). Its threshold search put the
window at 3.19 and 2.79 mV. The output nodes' wiring slows the regeneration
and the wired set inputs and flags add about 1 ns, so the margin of the
decision row must be recovered together with the input wiring before the key
is set.

**Input pairs moved to the axis.** The third drawing stacks, from the bottom
up, the logic under latch B, latch B, latch A and latch A's set-reset latches.
The latches are mirror images about the axis between their PMOS rows, so the
two input pairs face each other across it. Each input is joined by Metal5
straps along its gate taps and by one Metal5 link between the latches. In each
half the own input takes the strap on the taps and the other side's input a
strap 2 um above them, and the two inputs swap levels at the axis, where inn
passes under inp on Metal4. The clock gating, clear and agreement gates lie
under latch B between its set-reset latches. Latch A's set-reset latches lie
above it, spread so that each set input comes down under its exit. The clear,
the latch clock and the flags q_da and q_ua run between the two logic blocks
on Metal4 columns outside the latches, and two free column slots separate each
set-input exit from the supply columns.

The wiring of the capacitance-only extraction is compared below (`signoff run
signoff/level_detector.toml`, second drawing and third drawing).

| Net | Second drawing | Third drawing |
|---|---|---|
| inp, inn | 20.4, 21.7 fF | 10.4, 10.7 fF |
| inp to inn | 4.1 fF | 2.2 fF |
| inp, inn to clkb | 3.0, 3.1 fF | 0.7, 0.7 fF |
| integration nodes | 10.8 to 11.0 fF | 10.8 to 11.0 fF |
| output nodes | 13.5 to 13.7 fF | 13.5 to 13.7 fF |
| set inputs | 10.7 to 16.5 fF | 9.2 to 11.6 fF |

Of what remains on an input, 3.2 fF is to vdd, 2.0 fF to vss and 1.7 fF to the
two tails. A strap pitch of 2.5 or 3 um instead of 2 um cut the coupling
between the inputs by only 0.3 to 0.4 fF and raised their coupling to clkb by
0.1 to 0.3 fF.

The integration and output nodes are unchanged, because the latch halves are
not redrawn. A mid-channel pitch of 0.8 or 1.2 um instead of 1.0 um added 0.1
to 0.4 fF to them. Counting the tracks of the channel under the PMOS row from that
row, so that the integration node, which has four of its five pins in the row,
takes the track next to it, took 1.25 fF from each integration node and
0.25 fF from each output node, and matched the left and right nodes of each
latch within 0.07 fF (0.12 to 0.2 fF as drawn). It is not drawn, because on the
front end it narrowed the window at slow and cost reach for 0.04 ns of decision
time. The windows and the front-end figures of both versions are given below.
The ramp deck is run on the extracted detector alone, and the other rows with
the layout key set in signoff/sicora.toml for these runs only (`signoff sim
signoff/sicora.toml BENCH`, no mismatch, window thresholds in 0.4 mV steps).

| Figure | As drawn | Tracks counted from the PMOS row | Schematic |
|---|---|---|---|
| ramp deck window, tt | 2.76 mV | 3.57 mV | |
| ramp deck window, slow | 2.65 mV | 3.06 mV | |
| ramp deck window, fast | 3.57 mV | 3.98 mV | |
| decision_time, slow, -20 C | 3.82 ns | 3.78 ns | 2.27 ns |
| decision_time, slow, 85 C | 3.64 ns | 3.62 ns | 2.16 ns |
| window_nominal, slow | 3.58 mV | 3.18 mV | 3.59 mV |
| reach, fast | 0.8722 V | 0.8713 V | 0.8751 V |

As drawn, every row above is met with the layout key set, and the converter
gave 12 good conversions at fast with a largest error of 0.77 LSB. The reach
at fast lost 2.9 mV to the drawn detector, less than the 4.2 mV that 0.33 mV
per fF gives for 10.4 to 10.7 fF a plate with the 2.2 fF between the inputs
counted twice. The decision keeps only
0.18 ns of margin, because the output nodes still carry 13.5 fF. The reach at
tt and slow and the other benches have not been run with the key.

**Stale decision cleared late on the drawn detector.** With the layout key
set, the enable_order bench gave -800.7 ps at slow and 14.4 ps at fast,
against 384.8 and 352 ps on the schematic (sim, extracted, runs
ext_enable_order_*). At slow the stale decision of the other sign fell
70 ps after the next enable and 800 ps after the delayed clock that also arms
it. The output nodes (13.5 fF) and the wired set inputs (9 to 12 fF) slow the
clear of up and dn. The same runs gave decision_time 3.85 and 3.64 ns at slow
and window_nominal 2.78, 3.58 and 2.77 mV at tt, slow and fast (runs
ext_decision_slow, ext_window_*). After a step the window narrowed to 2.43,
2.45 and 2.00 mV at tt, slow and fast, under the 2.6 mV of
step_window_narrow (runs ext_step_window_*). The layout key is therefore left out of
signoff/sicora.toml until the output and set-input wiring is shortened.

**Window narrowed by unequal input straps.** The first strap arrangement gave
inn the strap on the taps in latch B and inp in latch A, so that the two inputs
carried the same wiring. Within each latch one input then put 0.03 fF more onto
its own integration node and 0.025 fF more onto an output node than the other.
Latch B's threshold moved by 0.4 mV, and the window at tt fell to 2.35 mV,
under the 2.6 mV of window_alone. Each half now takes its own input on the
lower strap, so that every latch is a mirror image again.

**Stacked via pads under the minimum area.** Via2 and Via3 stacked on a gate
tap left 0.29 um square pads on Metal2 and Metal4, under the 0.144 um2 of M2.d
and M4.d. These pads are 0.5 um tall.

**Extracted detector decided the wrong way at a 0.25 ns step.** After the
clear was moved, window_alone on the extracted detector gave 4.77, 3.59 and
2.40 mV for three load skews in a row that should have changed it
monotonically, and both latches decided up to 3.7 mV the wrong way along the
ramp, sporadically. The ramp ran at reltol 1e-3 with a 0.25 ns ceiling on the
time step. At reltol 1e-4, or with a 20 ps ceiling, the same netlist changed
each decision once along the ramp. The ramp now runs with a 20 ps ceiling
(31 s of CPU against 18 s), and the own row ramp_reversals holds every
decision to one change. The schematic ramp and the window bench on the
schematic front end gave the same thresholds at both ceilings, within 0.3 uV
(sim, runs g_window_* and gs_window_*).

## 9 Step enables

**An enable could capture the previous decision.** At slow, 1.0 V, -20 C the
enable of the next step (AND of step select and clk, then a delay cell) crossed
half the supply 834 ps after clk_core, before the stale decision had fallen
(924 ps). The enables now come from spice/step_enables.spice, where an arming
latch of kit cells is set while clk is high and both decisions are low. The
enable_order bench gives a margin of 1066 ps at slow and 356 ps at fast.

**A same-sign decision inside the clear never armed the enable.** When the new
decision has the sign of the stale one and lands during the detector's clear
pulse, the set-reset latch's set wins and the held output never falls, so the
arming latch never set and the step's capacitor stayed at vcm while the logic
counted it (a full-scale input gave code 511). The arming latch is now also set
by the clock delayed through two delay cells, which comes 400 ps (slow) and
365 ps (fast) after the slowest stale decision of the other sign has fallen
(enable_order, schematic). The bench now holds a same-sign case at 0.85 V and
fails when an enable never rises.

**The delayed-clock arming is no longer needed.** With the clear in the reset
half-cycle every decision has cleared 2.5 ns or more before the next rising
edge, including a same-sign one, so the arming latch is set as clk rises and
its delayed-clock path is removed. enable_order now times every case from the
stale decision's clear after its own read edge (3365 ps at slow and 3685 ps at
fast, sim, runs g_enable_order_*), and its own rows read_hold and
decision_outlasts_enable hold the read's hold and the decision past its
enable.

## 10 Model, logic bench and flow

**First sampled frame short.** In the model's sampling deck of the held array
at tt, the first frame sampled 1.3 mV less than the same level at the end of
the ramp (-0.841 against +0.843 V at ±0.85 V). This biased the fitted offset by
±0.12 mV, depending on the ramp's direction, and the cubic term to -2.7e-3 per
V². The first frame starts from the operating point rather than from a
previous frame, and the cause inside the switch was not traced. The first
level is now run twice and the lead frame is dropped, which gives an offset of
-0.026 mV and a cubic term of -1.23e-3 per V² at tt (sicora/model_params.py,
standalone run, schematic). The threshold search was not checked for the same
effect.

**.noise at the latch's own operating point gave no usable figure.** With the
clock high and balanced inputs, the DC solution is the balanced end state of
the regeneration. There the input pair is in triode (drains at 1.10 V against
a tail of 1.16 V at tt) and the gain to the regeneration nodes is 0.058.
Referred through that gain, the noise came to 13.8 mV rms. The estimate is now
taken for the integration phase, from a .noise run of the input device at its
bias in the middle of that phase (0.436 mV at tt).

**A stale detector netlist in a working tree.** The first model run at tt gave
a window of 4.37 mV, against 3.57 mV in the last sign-off. The detector's
netlist in that tree had been written from a trial schematic and was newer
than the committed one, so make did not rebuild it. A clean build gave
3.57 mV. CI builds from a fresh clone and cannot meet this, but a working tree
should be rebuilt with `make clean all` before its figures are recorded.

**$isunknown in Icarus 13.** Inside an automatic foreach loop,
`if ($isunknown(x))` fired although $isunknown gave 0 for the same value. The
model bench tests `(^x) === 1'bx` instead.

**Reset test from X.** With rst_n at X and the clock running, the RTL's reset
synchronizer takes its release branch, because `if (!rst_n)` is false for X,
and the registers fill from unknown inputs before reset is asserted. The reset
test therefore asserts reset before the clock starts. The netlist's behaviour
under an X reset with the clock running was not counted.

**Decision read missed setup at slow behind the port buffers.** The flow put a
buf_8 on up and dn. The read path kept 0.07 ns before the derates, and the
resizer could not repair it. With the slow derate it missed by 0.050 ns (up to
read[2].below_bit). Every port already meets a kit buffer in the top level, so
port buffering is switched off (DONT_BUFFER_PORTS). The path now keeps
0.193 ns at slow and 0.189 ns at fast.

**Decision read hold nearly gone at slow.** With the fast clear time of
0.76 ns used at both corners, the slow hold of the read kept only 0.003 ns. The
routed clock reaches the read flops about 1.2 ns after clk at slow, because
each slot NAND has two buffer levels and delay buffers behind it, and the late
derate lengthens them. The held decision clears 1.66 ns after the falling edge
at slow (read_hold 1571.8 ps plus the flop's 0.09 ns, enable_order, run
eo_slow, schematic). The timing step now uses that figure at slow, which
leaves 0.90 ns. At fast the read hold keeps 0.504 ns with the routed tree,
whose delay to the read flops is 0.32 to 0.40 ns.
