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
both held decisions have cleared, or once the delayed clock shows that the
slowest clear has passed. A delay cell holds each enable past the read edge.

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
detector is drawn and passes DRC and LVS, and its extracted netlist decides at
every corner when run alone, but it is not yet used in the converter's benches,
because its input wiring would take the DAC reach at slow under 0.87 V and its
decisions at slow come within 0.13 ns of the 4.0 ns row (design notes, section
8). No figure of the converter comes from an extracted layout. The real-number
model, the logic bench and the logic flow are not built yet. Each row names its run:
"sign-off" is the full `signoff run signoff/sicora.toml` of this landing, and
"sim" a `signoff sim signoff/sicora.toml BENCH --corner C` run of one bench.
The sign-off rows were made with the previous DAC driver, one size for every
group. The driver scaled to each group has so far run in dac_settle and
capture at slow and in convert at tt. In convert at tt (sim) it gave 12 good
conversions, a largest error of 0.53 LSB after the fit and a reach of 0.873 V,
with a fit gain of 1.0267 against 1.0190 before. signoff/pending lists every
open item.

| Figure | Result | Limit | Run |
|---|---|---|---|
| good conversions of the twelve inputs | 12 at tt, slow and fast | 12 | convert at each corner, sign-off |
| largest error after the two-point fit | 0.66 LSB at tt, 0.48 LSB at slow, 0.77 LSB at fast | 1.25 LSB at tt, 1.5 LSB at every corner | convert at each corner, sign-off |
| DAC reach | 0.880 V at tt, 0.876 V at slow, 0.881 V at fast | at least 0.87 V | convert at each corner, sign-off |
| valid strobes in the start-up frames | 0 at every corner | 0 | convert at each corner, sign-off |
| window width, no mismatch | 3.99 mV at tt, 3.59 mV at slow, 4.38 mV at fast | 2.6 to 4.6 mV | window at each corner, sim with no mismatch, after the larger flag gates |
| window width with mismatch inside -1.75 to 8.75 mV | 45 of 50 at -20 C, 42 of 50 at 85 C (unmet) | 46 of 50, slow | window, 50 samples each, sign-off |
| slowest decision, 1.75 mV beyond a threshold | 2.27 ns at -20 C, 2.16 ns at 85 C | 4.0 ns, slow | decision, slow, sim after the larger flag gates |
| SFDR, 1.7 Vpp at 1.015625 MHz | 68.16 dB | at least 66 dB, slow, 85 C | sfdr, slow, 85 C, sim (run sfdr_slow85_final) |
| boost rail above 1.7 vdd after the first edge | 163.2 ns at tt, 213.5 ns at slow, 158.9 ns at fast | 400 ns | startup at each corner, sim (runs startup_tt_final, startup_slow_final, startup_fast_final) |
| worst LV device voltage, full-scale step | 1.636 V in a DAC driver, 1.452 V in the switch (every terminal pair, bulk included) | 1.65 V, fast | stress, fast, sim (run stress_fast_final) |
| total power at 10 MS/s | 327.4 uW | 400 uW at tt (stretch 250 uW, unmet) | power, tt, sign-off |
| largest DAC step error at the next edge | 0.031 LSB | 0.1 LSB, slow | dac_settle, slow, sim |
| decision to bottom plate | 0.457 ns | 0.5 ns, slow | dac_settle, slow, sim |
| late decisions counted but not followed by the plate | 0 | 0, slow | capture, slow, sim |
| stale decision cleared before the next enable | 397 ps at slow, 356 ps at fast | at least 0 ps, slow and fast | enable_order, sign-off |
| detector alone, window (extracted layout) | 2.76 mV | 2.6 to 4.6 mV, tt | signoff run signoff/level_detector.toml, extracted |

The twelve test inputs convert as below at tt (convert, tt, schematic, run of
benches/convert.py at tt). One input LSB is 1.8 V / 512 times the DAC
attenuation, taken as 0.98. Eight inputs lie a quarter to a half code off a
DAC level, so the quantization share of the error is exercised. The fit of the
two end groups gave a gain of 1.0190 and an offset of -0.007 LSB, and the
largest error was 0.66 LSB (in_m247, a whole level that the fit line places
0.34 LSB below its code).

| Input (LSB) | Input (V) | Code | Comparisons |
|---|---|---|---|
| -247 | -0.85099 | 10 | 8 |
| -175 | -0.60293 | 81 | 8 |
| -101.3 | -0.34901 | 155 | 8 |
| -31.7 | -0.10922 | 224 | 4 |
| -16.4 | -0.05650 | 239 | 8 |
| 0.45 | 0.00155 | 256 | 1 |
| 4.35 | 0.01499 | 260 | 7 |
| 8.6 | 0.02963 | 265 | 8 |
| 37.5 | 0.12920 | 294 | 8 |
| 100.25 | 0.34539 | 356 | 7 |
| 160.5 | 0.55297 | 416 | 4 |
| 247 | 0.85099 | 502 | 8 |

The power splits as follows at tt (power, tt, sim, from a 0 V sense source on
each block's supply in a copy of the top level): control logic 68.4 uW, boost
pump 113.7 uW, DAC drivers 39.1 uW, level detector 37.1 uW, step enables
25.7 uW, clock buffers 21.2 uW, output and interface buffers 4.2 uW, sampling
switches 7.8 uW, reference 13.2 uW, and -2.8 uW into the common-mode source.
The power bench ran before the detector's set-reset latches and flag gates were
enlarged, and has not been rerun since.

The window with mismatch (row window_yield) is not met. In the sign-off run 45
of 50 samples at -20 C and 42 of 50 at 85 C lay inside -1.75 to 8.75 mV,
against 46 needed. The signed width had a mean of 3.83 and 4.26 mV and a
standard deviation of 2.95 and 3.48 mV (window, slow, schematic with
mismatch), so each latch's offset sigma is about 2.1 and 2.5 mV. The
detector-alone offset deck (scripts/detector_offset.py, 30 samples) gave 1.94
and 1.69 mV at -20 C and 2.30 and 2.22 mV at 85 C for latches A and B. Every
sample's thresholds were found; the coarse ramp is extended where a threshold
lies beyond it. Half the tail current and cross pairs of twice the area were
tried in the same deck and not taken (design notes, section 5), and the window
bench with mismatch has not been rerun since the flag gates were enlarged.

The corner crossings of the specification's ranges are listed in
doc/crossings.rst, run by `make crossings` outside CI.

## 4 Use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
xschem, Verilator, Yosys with read_slang, Python 3 and `signoff`, the project's
sign-off command. Two commands do all the set-up:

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
```

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item stands in signoff/pending, which CI prints.

## 5 Bench run times

Each bench was timed at one corner on one thread of this machine, with the
schematics, from the start and end of its command log in a `signoff sim` run
(several ran at once, so these are CPU minutes of a loaded machine). The last
column counts the runs of the full sign-off, faults included.

| Bench | Corner | CPU minutes | Runs in the sign-off | CPU minutes in all |
|---|---|---|---|---|
| convert | tt | 25.3 (scaled driver, sim) | 3 | about 76 |
| window (one sample or nominal run) | slow | 1.3 | 103 | about 134 |
| decision | slow, -20 C | 5.9 | 2 | 11.4 |
| sfdr | slow, 85 C | 10.0 | 1 | 10.0 |
| power | tt | 10.4 | 1 | 10.4 |
| dac_settle | slow | 7.9 (scaled driver, sim) | 1 | 7.9 |
| capture | slow | 12.9 (scaled driver, sim) | 1 | 12.9 |
| startup | slow | 2.8 | 3 | 7.6 |
| stress | fast | 2.5 | 2 (row and fault) | 4.9 |
| enable_order | slow | 0.5 | 2 | 1.0 |
| level detector configuration | tt | 0.3 | 1 | 0.3 |

The sum is about 275 CPU minutes, above the aim of 200, so a machine of two
cores would need over two hours. The decision, sfdr, power, startup and stress
benches have not been timed again with the scaled driver. The window samples
are the largest part (1.3 minutes a sample on the held-driver array). The clean-clone CI run
took 4671 s on 8 cores that other runs of this landing shared (crossings and
the README's conversion), and its startup runs hit their 5-minute time-out
there, so it ended in SIGNOFF FAIL on boost_startup alone; the time-out is now
15 minutes, and the same bench at all three corners took 3.3 minutes. `make convert` (three inputs at tt, after five start-up frames) took 13.6 CPU minutes in this checkout with everything built, on a loaded machine, against the aim of a few minutes.

## 6 Files

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: level_detector, dac_driver (with its symbol, which declares the units parameter), boost_pump and bootstrap_switch, all edited sources |
| spice/ | DAC array and its held-driver copy (generated by scripts/gen_cdac.py), held driver, step enables, top level, its split copy for the power deck (generated by scripts/split_top.py), d_cosim wrapper of the logic |
| layout/ | detector layout script (KLayout, kit PCells) and the kit-rule script for LU.b and wide-line spacing |
| rtl/ | sar_control in SystemVerilog, its clock gates and its d_cosim wrapper |
| benches/ | benches named as the limits file names them, and the project's own: plain ngspice decks with their post scripts (startup, stress, power, dac_settle) and Python benches for the searches and multi-deck runs |
| sicora/ | measurements and deck pieces in Python |
| scripts/ | generators, the logic build and power decks, the detector offset deck and the crossings run |
| tests/ | measurement tests; tests/cases/ holds the test inputs, tests/faults/ the planted faults |
| signoff/ | sign-off configurations (converter and detector), locked limits and the pending list |
| doc/ | design review, design notes, corner crossings and the layout picture |
