# Sicora

Sicora is a 9-bit, 10 MS/s differential SAR ADC on IHP SG13G2, the telemetry
converter of a multiphase power-management chip. Its level detector is two
StrongARM latches whose thresholds are split by unequal load capacitance, so
the window between them is about 1 LSB wide. When both latches agree they give
the bit. When they disagree, or one has not decided by the read edge, the
residue lies inside the window and the conversion ends early with the present
DAC level as its code. An 8-bit binary cap_cmim array (128 units a side) thus
gives 511 uniform levels, and the comparisons and DAC switching that the window
saves are not spent.

## 1 Block diagram

The converter is built from the blocks below. Every signal between the control
logic and the analog blocks passes through a kit standard cell.

```
              clk ──► buf_4 ──┬──────────────► boost_pump ──► vboost
                              │                                  │
 vinp ──► bootstrap_switch ───┼──► topp ─┐                        │
 vinn ──► bootstrap_switch ───┼──► topn ─┤                        │
              ▲ trk           │          ├──► cdac (14 dac_driver, 256 unit caps)
              │               │          │        ▲ en1..en7, trk     ▲ vref, vcm
              │               ▼          ▼        │                   │
              │          level_detector (latches A and B) ── up, dn ──┤
              │               ▲ cmp_en       │ up, dn                 │
              │               │              ▼                        │
              └──────── sar_control ── select1..7 ──► step_enables ───┘
                          ▲ rst_n       └──► code[8:0], valid, steps[3:0]
```

The step enables are formed in the top level (spice/step_enables.spice). Each
is the AND of the logic's step select, clk and an arming latch that is set once
both held decisions have cleared. A delay cell holds each enable past the read
edge. The detector holds each decision from evaluation until a delay chain
after the falling edge, which gives the logic's read its hold, and keeps its
set-reset latches cleared from then until just before the next evaluation. So
no held decision changes while a latch integrates, and every decision has
cleared before the next step enable rises.

## 2 Ports

The IP has the ports below.

| Port | Direction | Level | Notes |
|---|---|---|---|
| vinp, vinn | in | 0 to 0.9 V, common mode 0.45 V | 1.8 Vpp differential full scale |
| clk | in | core rail | 120 MHz bit clock, twelve cycles a conversion |
| rst_n | in | core rail | asynchronous assert, synchronous release |
| code[8:0] | out | core rail | offset binary, 256 at zero input, 1 to 511 |
| valid | out | core rail | one-cycle strobe every frame from the sixth frame after reset |
| steps[3:0] | out | core rail | comparisons used in the last conversion (1 to 8) |
| vref | in | 0.9 V | DAC reference |
| vcm | in | 0.45 V | DAC common-mode level |
| vdd, vss | supply | 1.0 to 1.32 V | one core rail for analog and logic |

## 3 Results

The figures below come from transistor-level runs of the schematics. The level
detector is drawn, passes DRC, LVS and its own row on the extracted netlist,
and its inputs carry 10.4 and 10.7 fF of wiring. With its extracted netlist in
the converter the front end decides erratically at the time step of the window
deck (design notes, section 8), so the converter's rows are still judged on
the schematic detector and no figure of the converter comes from an extracted
layout. The model's figures come from the real-number model with parameters
from schematic block runs, and the flow's from the routed logic with its
extracted wiring. "Sign-off" in the run column is
the `signoff run signoff/sicora.toml` of .ci/run on a clean clone of commit
74efb87 of this landing (SIGNOFF OPEN, every miss on the pending list). A
second .ci/run on a clean clone of 5b7aea9, after the model's block runs and
codes were put behind one function and the datasheet's plots shared their
set-up, gave the same values table and the same plots. "Sim" is a
`signoff sim signoff/sicora.toml BENCH --corner C` run of one bench, named by
its run folder. signoff/pending lists every open item.

| Figure | Result | Limit | Run |
|---|---|---|---|
| good conversions of the twelve inputs | 12 at tt, slow and fast | 12 | convert at each corner, sign-off |
| largest error after the two-point fit | 0.66 LSB at tt, 0.52 LSB at slow, 0.75 LSB at fast | 1.25 LSB at tt, 1.5 LSB at every corner | convert at each corner, sign-off |
| DAC reach | 0.8789 V at tt, 0.8779 V at slow, 0.8751 V at fast | at least 0.87 V | convert at each corner, sign-off |
| valid strobes in the start-up frames | 0 at every corner | 0 | convert at each corner, sign-off |
| window width, no mismatch | 3.57 mV at tt, 2.78 mV at slow, 4.36 mV at fast | 2.6 to 4.6 mV | window at each corner, sign-off |
| flag reversals in the threshold search, no mismatch | 0 at every corner | 0 | window at each corner, sign-off |
| window width with mismatch inside -1.75 to 8.75 mV | 44 of 50 at -20 C, 41 of 50 at 85 C (unmet) | 46 of 50, slow | window, 50 samples each, sign-off |
| window at comparison 2 after a step, nearer threshold from zero residue | 1.15 mV at tt, 1.22 mV at slow, 1.19 mV at fast | at least 0 | step_window at each corner, sign-off |
| window at comparison 2 after a step, farther threshold from zero residue | 2.50 mV at tt, 1.48 mV at slow, 2.75 mV at fast | at most 3.44 mV | step_window at each corner, sign-off |
| window width after a step | 2.70 to 3.96 mV | 2.6 to 4.6 mV | step_window at each corner, sign-off |
| slowest decision, 1.75 mV beyond a threshold | 2.22 ns at -20 C, 2.14 ns at 85 C | 4.0 ns, slow | decision, slow, sign-off |
| SFDR, 1.7 Vpp at 1.015625 MHz | 70.09 dB | at least 66 dB, slow, 85 C | sfdr, slow, 85 C, sign-off |
| boost rail above 1.7 vdd after the first edge | 196.2 ns at tt, 268.1 ns at slow, 179.5 ns at fast | 400 ns | startup at each corner, sign-off |
| worst LV device voltage, full-scale step | 1.613 V, drain to bulk of a vref switch (every terminal pair, bulk included) | 1.65 V, fast | stress, fast, sign-off |
| total power at 10 MS/s | 257.3 uW, mean of three conversions at +0.3, -0.55 and +0.1 V differential (power rises with the comparisons that a conversion uses) | 400 uW at tt (stretch 250 uW, unmet) | power, tt, sign-off |
| largest DAC step error at the next edge | 0.049 LSB | 0.1 LSB, slow | dac_settle, slow, sign-off |
| decision to bottom plate | 0.474 ns | 0.5 ns, slow | dac_settle, slow, sign-off |
| late decisions counted but not followed by the plate | 0 | 0, slow | capture, slow, sign-off |
| stale decision cleared before the next enable | 3365 ps at slow, 3685 ps at fast | at least 0 ps, slow and fast | enable_order, sign-off |
| read hold, less the flop's 0.09 ns | 670 ps | at least 0 ps, fast | enable_order, fast, sign-off |
| held decision past its step enable | 436 ps at slow, 250 ps at fast | at least 0 ps, slow and fast | enable_order, sign-off |
| model SNDR, 1.7 Vpp tone, 13 cycles in 128 samples | 55.09 dB at tt, 55.75 dB at slow, 53.83 dB at fast | at least 52 dB at every corner (stretch 54 dB at tt, met) | model at each corner, sign-off |
| largest code difference, model against transistors, twelve inputs | 1 LSB at tt, slow and fast | at most 1 LSB | convert at each corner, sign-off |
| logic bench failures, RTL and synthesized netlist | 0 of 936 cases | 0 | logic, sign-off |
| unknown output bits after reset from X | 0 | 0 | logic, sign-off |
| worst slack of the routed logic, 5% derate | 0.125 ns (hold at fast), setup 0.130 ns at slow | at least 0 ns at slow and fast | flow, sign-off |
| route violations | 0 | 0 | flow, sign-off |
| detector alone, window (extracted layout) | 3.18 mV, with no flag reversals | 2.6 to 4.6 mV, tt | signoff run signoff/level_detector.toml in .ci/run, extracted |

The twelve test inputs convert as below at tt (convert, tt, sign-off). One
input LSB is 1.8 V / 512 times the DAC attenuation, taken as 0.98. Eight
inputs lie a quarter to a half code off a DAC level, so the quantization share
of the error is exercised. The fit of the two end groups gave a gain of 1.0195
and an offset of -0.132 LSB, and the largest error was 0.66 LSB.

| Input (LSB) | Input (V) | Code | Comparisons |
|---|---|---|---|
| -247 | -0.85099 | 9 | 8 |
| -175 | -0.60293 | 81 | 8 |
| -101.3 | -0.34901 | 155 | 8 |
| -31.7 | -0.10922 | 224 | 4 |
| -16.4 | -0.05650 | 240 | 5 |
| 0.45 | 0.00155 | 256 | 1 |
| 4.35 | 0.01499 | 260 | 7 |
| 8.6 | 0.02963 | 264 | 6 |
| 37.5 | 0.12920 | 294 | 8 |
| 100.25 | 0.34539 | 356 | 7 |
| 160.5 | 0.55297 | 416 | 4 |
| 247 | 0.85099 | 503 | 8 |

The power splits as follows at tt, over the same three conversions (power,
tt, sign-off, from a 0 V sense source on each block's supply in the split
copy of the top level).

| Block | Power (uW) |
|---|---|
| boost pump | 71.4 |
| control logic | 69.3 |
| level detector | 44.3 |
| clock buffers | 20.9 |
| step enables | 14.9 |
| reference | 13.6 |
| DAC drivers | 13.6 |
| sampling switches | 8.0 |
| output and interface buffers | 4.2 |
| common-mode source | -2.9 |
| bench clock source | -0.2 |
| total | 257.3 |

The window with mismatch (row window_yield) is not met. In the sign-off 44 of
50 samples at -20 C and 41 of 50 at 85 C lay inside -1.75 to 8.75 mV, against
46 needed. Taken from the same samples (window, slow, schematic with mismatch),
the offset sigma of latch A's threshold is 2.30 mV at -20 C and 3.21 mV at
85 C, and of latch B's 2.06 and 2.89 mV. The signed width has a mean of 3.66
and 4.31 mV and a sigma of 3.53 and 4.25 mV. Every sample's thresholds were
found. The detector-alone offset deck (scripts/detector_offset.py, 30 samples,
run before the detector's flag gates were enlarged) gave 1.94 and 1.69 mV at
-20 C and 2.30 and 2.22 mV at 85 C for latches A and B. The front end thus
adds to the spread at 85 C. Removing the detector's decision memory (design
notes, section 5) did not change it, and the cause is not yet found. The
attempts are listed in signoff/pending.

The corner crossings of the specification's ranges are listed in
doc/crossings.rst, run by `make crossings` outside CI on the schematics. Every
block's shortest bench met its rows at every crossing, among them the worst LV
device voltage at ff, 1.32 V, -20 C (1.619 V against 1.65 V) and the nominal
window at tt with the passives at wcs (4.369 mV against 4.6 mV).
The conversion at ff, 1.0 V, 85 C and the earlier on-level input set at fast
both gave 12 good conversions (0.51 LSB each) and met their rows but for
model_agreement, whose model was not built when they were run.

### Real-number model

model/sicora_model.sv models the converter in Icarus Verilog for the designers
of the power-management loop, with sar_control's own RTL as its control (see
the datasheet, section 8, for its equations). The model bench and the
conversion bench each run the block simulations of sicora/model_params.py at
their corner and write the parameters to one file in their run folder: an AC
run of the cap_cmim array, a sampling deck of the held array for the gain,
offset, cubic term and top-plate attenuation, the window bench's threshold
search, and a .noise estimate of each latch's input pair over its integration
time. ngspice has no periodic noise analysis, so the comparator noise is an
estimate, and the bench says so in its report.

The model and the transistors differ by one code on a few of the twelve
inputs at every corner. The differences change sign from input to input and
fall on inputs whose residue nears a threshold late in the conversion. The
model takes both thresholds at comparison 1, while after a DAC step they move
by up to 0.7 mV (step_window at tt: 1.15 mV to the nearer and 2.50 mV to the
farther threshold, against 1.79 mV each at comparison 1). At tt, for example,
the +8.6 LSB input's residue at comparison 6 lies 2.1 mV above zero in the
model's terms, beyond its 1.79 mV threshold, and the circuit ended inside
the window there. This is the likely cause, inferred from those figures and
not confirmed by a run of the model with moved thresholds. No parameter was
changed to match the twelve codes.

### Logic bench and flow

The logic bench (`make logic`) runs sar_control in Icarus around the model
with nominal parameters, once as RTL and once as the synthesized netlist with
the kit's cell models. A reference works out each code from the decisions
held at the read edges, and the frame's signals are checked cycle by cycle.
The cases are an end at each comparison from 1 to 8, codes 1 and 511, +100 and
+101 LSB, 30 frames at one input, out-of-range inputs, both decisions high at
once, a reset in the middle of a frame and 400 seeded random frames. A reset
test starts every input and register at X.

benches/flow.py (`make flow`) takes the logic through the kit's stock
OpenROAD flow with flow/config.mk and flow/sar_control.sdc, then times the
routed block one corner at a time on its extracted wiring with a 5% derate.
At slow the cell delays also carry 1.279, the delay ratio of a kit inverter
chain at ss, 1.0 V, -20 C over ss, 1.08 V, 125 C (scripts/slow_derate.py, run
slow_derate, ngspice). The block has 188 cells in 3562 um². Decisions must
reach the read registers when they arrive 4.0 ns after the rising edge, and
the step selects, cmp_en and trk must settle 1.0 ns before the next rising
edge. The routed block is drawn in doc/sar_control_layout.png
(`make flow-picture`).

## 4 Use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
xschem, Verilator, Icarus Verilog, Yosys with read_slang, KLayout,
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 and `signoff`, the
project's sign-off command. Two commands do all the set-up:

```
make convert    # builds everything and converts a few DC inputs at typical
make test       # installs the Python packages and runs the measurement tests
```

`make convert` prints one line per input with its code and the comparisons
used. The sign-off runs every bench at every corner:

```
signoff run signoff/level_detector.toml   # detector layout: DRC, LVS, extraction, own row
signoff run signoff/sicora.toml           # the converter's rows at every corner
make kit_rules                            # LU.b and wide-line spacing on the drawn detector
make crossings                            # outside CI: shortest benches at the corner crossings
make logic                                # logic bench and reset test in Icarus
make flow                                 # stock OpenROAD flow of sar_control, timed at slow and fast
```

The datasheet's tables and plots are written from a sign-off run by
`python3 scripts/datasheet.py build/signoff/sicora --label "NAME OF THE RUN"`.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item stands in signoff/pending, which CI prints.

## 5 Bench run times

Each bench's time is taken from its run folders in the sign-off of .ci/run on
a clean clone of this landing (build/signoff/sicora/spec and its faults
folder), from the first to
the last file that a run wrote. Every ngspice run uses one thread and eight
ran at once on 8 cores, so these are CPU minutes of a loaded machine. The last
column counts the runs of the full sign-off, faults included.

| Bench | Corner | CPU minutes | Runs in the sign-off | CPU minutes in all |
|---|---|---|---|---|
| window (one sample or nominal run) | slow | 0.8 | 103 | 83.1 |
| convert, the model's block runs and codes included | tt | 16.2 | 3 | 49.3 |
| step_window | tt | 9.5 | 3 | 28.3 |
| model (block runs and the tone) | tt | 1.7 | 6 (row and fault) | 9.1 |
| capture | slow | 10.1 | 1 | 10.1 |
| decision | slow, -20 C | 4.4 | 2 | 8.7 |
| power | tt | 7.8 | 1 | 7.8 |
| dac_settle | slow | 7.1 | 1 | 7.1 |
| sfdr | slow, 85 C | 5.7 | 1 | 5.7 |
| startup | tt | 1.5 | 3 | 4.9 |
| flow (ORFS on one core, then timing at slow and fast) | none | 3.0 | 1 | 3.0 |
| stress | fast | 1.4 | 2 (row and fault) | 2.5 |
| enable_order | slow | 0.4 | 2 | 0.9 |
| level detector configuration (DRC, LVS, extraction, rows, fault) | tt | 0.7 | 1 | 0.7 |
| logic (RTL and netlist in Icarus) | none | 0.01 | 2 (row and fault) | 0.02 |

The sum is about 221 CPU minutes. The whole .ci/run took 34 min 34 s on 8
cores with 219 minutes of user time (33 min 43 s and 211 minutes on the
second clean clone), inside CI's 120 minutes and the 45
minutes aimed at for 8 cores. It is above the aim of 200 CPU minutes, so a
machine of two cores would need about 115 of the 120 minutes that CI allows
(pending row run_time). The window samples and the three conversions are the
largest parts. The model's block runs take about 1.5 CPU minutes a call, of
which the threshold search is about 0.75, and the conversion bench makes the
same call at each corner. `make convert` (three inputs at tt, after five
start-up frames, without the model) took 5 min 20 s on a fresh clone, builds
included.

## 6 Files

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: level_detector, dac_driver (with its symbol, which declares the units parameter), boost_pump and bootstrap_switch, all edited sources |
| spice/ | DAC array and its held-driver copy (generated by scripts/gen_cdac.py), held driver, step enables, top level, its split copy for the power deck (generated by scripts/split_top.py), d_cosim wrapper of the logic |
| layout/ | detector layout script (KLayout, kit PCells) and the kit-rule script for LU.b and wide-line spacing |
| rtl/ | sar_control in SystemVerilog, its clock gates and its d_cosim wrapper |
| model/ | real-number model of the converter and its bench for Icarus |
| flow/ | OpenROAD flow settings and timing constraints of sar_control |
| benches/ | benches named as the limits file names them, and the project's own: plain ngspice decks with their post scripts (startup, stress, power, dac_settle) and Python benches for the searches and multi-deck runs |
| sicora/ | measurements and deck pieces in Python |
| scripts/ | generators, the logic build and power decks, the detector offset deck and the crossings run |
| tests/ | measurement tests; tests/cases/ holds the test inputs, tests/faults/ the planted faults |
| signoff/ | sign-off configurations (converter and detector), locked limits and the pending list |
| doc/ | datasheet (its tables and plots generated by scripts/datasheet.py), design review, design notes, corner crossings and the layout pictures |
