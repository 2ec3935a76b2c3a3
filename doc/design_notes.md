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

## 2 Netlists

**Junction areas.** The kit's sg13_lv and sg13_hv subcircuits compute as, ad,
ps and pd from w, ng and the drawn diffusion lengths (z1 = 0.34 um,
z2 = 0.38 um) whenever as is left at zero, and pass them to the PSP model. The
schematics rely on this, so every MOSFET is simulated with its junction areas
and perimeters. Zero areas would only reach the model if a value were given
explicitly.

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
tt and 36 minutes at fast.

**Operating point failed at slow.** The whole-circuit deck found no operating
point at slow (time step too small in the pump's isolation-well diode). The
convert deck now ramps the supplies, references and inputs from 0 V in 1 ns
before the first clock edge, so the operating point is trivial and the pump
starts discharged, as after a real power-up.

## 7 Whole circuit

**Early termination lost at fast.** At fast (1.32 V, 85 C) the inputs at -32,
-16, +4 and +8 LSB, whose residue is zero at one comparison, took all eight
comparisons and gave codes one off (223, 239, 261 and 265 for 224, 240, 260
and 264), so the largest error after the fit was 1.04 LSB against 0.09 LSB at
tt (convert at fast and tt, schematic). Both latches decided the same way with
no residue, although the window bench gives 3.98 mV at fast. The cause is not
yet found; the top-plate common mode and the latch kickback during a real
conversion differ from the window bench, and both are the first suspects.

## 4 DAC driver

**Decision to plate took 1.28 ns at slow.** In the first driver the vcm switch
was turned off through its HV level shifter, whose pull-downs see only vdd on
their gates. While a step is enabled, the shifter now releases the vcm gate and
an HV NMOS (MGMN) with its source on the mon node pulls it down, so a decision
only has to pull mon to ground. A direct HV NMOS gated at vdd (0.69 ns) and an
HV inverter sensing the gate (1.4 ns at slow) were tried first and were too
slow. The delay is now 0.65 ns at slow in a one-driver deck and 0.69 ns in
dac_settle at slow, still above the 0.5 ns budget (own row dac_move, pending).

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
