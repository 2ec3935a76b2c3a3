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

**Logic power above its budget.** A power run with ideal stand-ins for the
analog blocks and the synthesized logic as kit transistors (228 cells, 45
flops) gave about 273 uW for the logic and its interface cells alone, against
180 uW budgeted. The flops clock at 120 MHz in every cycle. Clock gating of the
code and level registers outside their active cycles is the planned fix.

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

The defaults stay, and the convert bench is allowed 45 minutes a corner.
