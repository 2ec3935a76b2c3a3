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
              │          level_detector (latches A and B) ── up, dn ──┘
              │               ▲ cmp_en       │ up, dn
              │               │              ▼
              └──────── sar_control (SystemVerilog) ──► code[8:0], valid, steps[3:0]
                          ▲ rst_n
```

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

Every figure below comes from a transistor-level run of the schematics (no
layout is drawn yet), made with `signoff sim signoff/sicora.toml BENCH --corner
C` on the committed cells; the last column names the run. The real-number
model, the logic bench and the logic flow are not built yet, so no figure
comes from a model or an extracted layout. signoff/pending lists every open
item.

| Figure | Result | Limit | Run |
|---|---|---|---|
| good conversions of the twelve inputs | 12 at tt, slow and fast | 12 | convert at each corner, schematic |
| largest error after the two-point fit | 0.087 LSB at tt, 0.66 LSB at slow, 1.04 LSB at fast | 1.25 LSB at tt, 1.5 LSB at every corner | convert at each corner, schematic |
| DAC reach | 0.879 V at tt, 0.874 V at slow, 0.880 V at fast | at least 0.87 V | convert at each corner, schematic |
| window width, no mismatch | 3.99 mV at tt, 3.98 mV at slow -20 C, 3.98 mV at fast | 2.6 to 4.6 mV | window at tt, slow -20 C and fast, schematic |
| slowest decision, 1.75 mV beyond a threshold | 2.38 ns at -20 C, 2.06 ns at 85 C | 4.0 ns, slow | decision, slow, schematic |
| SFDR, 1.7 Vpp at 1.015625 MHz | 74.2 dB (track error of a full-scale step 2e-5 LSB) | at least 66 dB, slow, 85 C | sfdr, slow, 85 C, schematic |
| boost rail above 1.7 vdd after the first edge | 159 ns at tt, 213 ns at slow, 154 ns at fast | 400 ns | startup at each corner, schematic |
| worst LV device voltage, full-scale step | 1.636 V (Vds of a capture-latch device in the MSB driver) | 1.65 V, fast | stress, fast, schematic |
| total power at 10 MS/s | 438 uW (unmet) | 400 uW, tt | power, tt, schematic |
| largest DAC step error at the next edge | 0.0054 LSB | 0.1 LSB, slow | dac_settle, slow, schematic |
| decision to bottom plate | 0.69 ns (unmet) | 0.5 ns, slow | dac_settle, slow, schematic |
| late decisions counted but not followed by the plate | 0 (the driver captures 0.85 ns later than the logic's flop) | 0, slow | capture, slow, schematic |

The twelve test inputs convert as below at tt (convert, tt, schematic). One
input LSB is 1.8 V / 512 times the DAC attenuation, taken as 0.98 when the
inputs were chosen. The fit of the two end groups gave a gain of 1.020 and an
offset of -0.008 LSB.

| Input (LSB) | Input (V) | Code | Comparisons |
|---|---|---|---|
| -247 | -0.8510 | 9 | 8 |
| -175 | -0.6029 | 81 | 8 |
| -101 | -0.3480 | 155 | 8 |
| -32 | -0.1103 | 224 | 4 |
| -16 | -0.0551 | 240 | 5 |
| 0 | 0.0000 | 256 | 1 |
| 4 | 0.0138 | 260 | 7 |
| 8 | 0.0276 | 264 | 6 |
| 37 | 0.1275 | 293 | 8 |
| 100 | 0.3445 | 356 | 7 |
| 101 | 0.3480 | 357 | 8 |
| 247 | 0.8510 | 503 | 8 |

At fast the same inputs all convert and the largest error is 1.04 LSB,
because the inputs at -32, -16, 4 and 8 LSB take all eight comparisons and end
one code off (convert, fast, schematic; see the design notes).

The power splits as follows at tt (power deck with a sense source on each
block's supply, schematic): control logic 204 uW, boost pump 101 uW, clock
buffers 36 uW, DAC drivers 35 uW, level detector 31 uW, reference 13 uW and
sampling switches 12 uW.

The window with mismatch (row window_yield, 50 samples at slow, -20 C and
85 C) is not met. In the full sign-off run 44 of 50 samples at -20 C and 40 of
50 at 85 C lay inside -1.75 to 8.75 mV, against 46 needed, with a spread of
3.4 and 3.9 mV (standard deviation) about a mean width of 4.1 mV (window, slow,
schematic with mismatch).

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
signoff run signoff/sicora.toml
```

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item stands in signoff/pending, which CI prints.

## 5 Bench run times

Each bench was timed at one corner on one thread of this machine, with the
schematics. The full sign-off runs these in parallel, and the window bench
once for each of its 100 mismatch samples.

| Bench | Corner | Run time |
|---|---|---|
| convert | tt | 33.7 min |
| power | tt | 11.7 min |
| sfdr | slow, 85 C | 38.4 min |
| window (one sample) | tt | 4.7 min |
| decision | slow, -20 C | 6.4 min |
| startup | tt | 2.4 min |
| stress | fast | 2.1 min |
| dac_settle | slow | 8.0 min |
| capture | slow | 7.6 min |

All benches exceed the architecture's budgets of 15 minutes for convert,
10 for sfdr, 1 for a window sample and 3 for decision. About 85% of the devices
in each whole-circuit deck are the PSP transistors of the fourteen DAC drivers,
and every one of them is evaluated at every time step.

## 6 Files

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (boost_pump, bootstrap_switch, dac_driver, level_detector), typed out by scripts/gen_*.py |
| spice/ | DAC array (generated by scripts/gen_cdac.py), top level, d_cosim wrapper of the logic |
| rtl/ | sar_control in SystemVerilog and its d_cosim wrapper |
| benches/ | command benches named as the limits file names them |
| sicora/ | measurements and deck pieces in Python |
| tests/ | measurement tests; tests/cases/ holds the test inputs |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table and design notes |
