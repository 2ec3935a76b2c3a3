.. ---------------------------------------------------------------------------
.. doc/datasheet.rst   Sicora product datasheet
.. ---------------------------------------------------------------------------

Sicora: 9-bit, 10 MS/s variable-bit-length SAR ADC on IHP SG13G2
================================================================

1 Description
-------------

Sicora is a differential 9-bit SAR ADC for IHP SG13G2, made as the telemetry
and digital-loop converter of a multiphase power-management chip. It converts
at 10 MS/s from a 120 MHz bit clock, twelve cycles a conversion, over a
1.8 Vpp differential full scale (1 LSB = 3.52 mV).

The converter uses variable-bit-length (VBL) conversion. Its level detector is
two StrongARM latches whose thresholds are split by unequal load capacitance,
so the window between them is about 1 LSB wide. Where both latches agree they
give the bit. Where they disagree, or one has not decided by the read edge,
the residue lies inside the window and the conversion ends early with the
present DAC level as its code. An 8-bit binary cap_cmim array thus gives 511
uniform levels, and the comparisons and DAC switching that the window saves
are not spent. The technique comes from *A Variable Bit Length 9-bit 50MS/s
SAR ADC* (master thesis, Norwegian University of Science and Technology, 2012),
sections 4.2 to 4.4 and 5.4.

2 Block diagram
---------------

The converter is built from the blocks below. Every signal between the
control logic and the analog blocks passes through a kit standard cell.

::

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

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 55 25

   * - Block
     - Function
     - Devices
   * - bootstrap_switch
     - one side's sampling switch with its boot capacitor
     - sg13_lv switch, sg13_hv boosted-gate devices
   * - boost_pump
     - cross-coupled doubler that makes a rail near twice vdd from clk
     - sg13_lv in isolated wells
   * - cdac
     - 64, 32, 16, 8, 4, 2, 1 and 1 units a side, merged-capacitor
       constant-common-mode switching, one dac_driver for each group
     - cap_cmim, 3.6 um x 3.6 um unit
   * - dac_driver
     - one bottom plate: PMOS to vref, NMOS to ground, HV NMOS to vcm with its
       level shifter, the step enable and break-before-make
     - sg13_lv, sg13_hv
   * - level_detector
     - two StrongARM latches with PMOS input pairs and split load capacitors,
       set-reset output latches, gated latch clock
     - sg13_lv, cap_cmim
   * - sar_control
     - frame counter, step selects, decision read, termination, code register,
       clock gates
     - sg13g2_stdcell

3 Ports
-------

The IP has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 26 48

   * - Port
     - Direction
     - Level
     - Notes
   * - vinp, vinn
     - in
     - 0 to 0.9 V, common mode 0.45 V
     - 1.8 Vpp differential full scale
   * - clk
     - in
     - core rail
     - 120 MHz synchronous bit clock from outside the IP (the bench in every
       run), twelve cycles a conversion
   * - rst_n
     - in
     - core rail
     - asynchronous assert, synchronous release
   * - code[8:0]
     - out
     - core rail
     - offset binary, 256 at zero input, 1 to 511
   * - valid
     - out
     - core rail
     - one-cycle strobe every frame, from the sixth frame after reset
   * - steps[3:0]
     - out
     - core rail
     - comparisons used in the last conversion (1 to 8)
   * - vref
     - in
     - 0.9 V
     - DAC reference
   * - vcm
     - in
     - 0.45 V
     - DAC common-mode level
   * - vdd, vss
     - supply
     - 1.0 to 1.32 V
     - one core rail for analog and logic

4 Timing of a frame
-------------------

Cycles of the bit clock are numbered 0 to 11 in a frame (T = 8.33 ns). A frame
runs as given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Time
     - Action
   * - rising edge of cycle 9 to falling edge of cycle 0 (29 ns)
     - track: switches on, bottom plates at vcm except the shift group, which
       sits at vref
   * - falling edge of cycle 0
     - sampling instant; the shift group then moves to vcm and lowers the
       top-plate common mode by about 0.11 V
   * - rising edge of cycle k (k = 1 to 8)
     - both latches evaluate; the step enable of step k rises once the held
       decisions of step k - 1 have cleared
   * - when both latches agree (k up to 7)
     - capacitor k leaves vcm, to ground on the p side and to vref on the n
       side for above, the reverse for below
   * - falling edge of cycle k
     - the logic reads the held decisions and drops step k's select; a
       disagreement or an undecided latch ends the conversion
   * - a delay chain after the falling edge of cycle k
     - the set-reset latches clear, and stay cleared until just before the
       next evaluation
   * - rising edge of cycle 9
     - code, valid and steps registered; track starts again

Capacitor k (2^(7-k) units) moves the residue by 2^(8-k) LSB. The code is 256
plus the sum over decided steps of d 2^(8-k), where d is +1 for above and -1
for below, plus d for an eighth decision. An input of +100 LSB ends at
comparison 7 with code 356, and +101 LSB takes all eight comparisons and gives
357. After termination the latch clock is gated off and no capacitor moves.
valid stays low for the first five frames after reset while the boost pump
charges.

5 Operating conditions
----------------------

The converter is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - supply vdd
     - 1.0 to 1.32 V, one rail for analog and logic
   * - temperature
     - -20 to 85 C
   * - bit clock
     - 120 MHz, synchronous, from outside the IP (the bench in every run)
   * - vref and vcm
     - 0.9 V and 0.45 V, each through 2 ohm
   * - input
     - 1.8 Vpp differential, common mode 0.45 V

Three choices differ from the reference design of the thesis. The supply is
1.0 to 1.32 V, the chip's drooping core rail, where the thesis ran at 0.6 V in
a 65 nm process. The bit clock is a synchronous 120 MHz clock from the bench in
place of the thesis's asynchronous logic (its section 4.5), so every conversion takes twelve
cycles whether it ends early or not, and early termination saves power, not
time. The unit capacitor is the kit's cap_cmim at 3.6 um x 3.6 um (about
20 fF), sized so that the top-plate parasitic stays within 3% of the array and
the DAC reaches 0.87 V.

6 Electrical characteristics
----------------------------

Every figure below was taken by scripts/datasheet.py from the spec/values.csv
of the sign-off named in its first line. The corners are tt (1.2 V, 27 C),
slow (ss, 1.0 V, -20 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives
bcs). The power rows are the mean of three conversions at +0.3, -0.55 and
+0.1 V differential, and power rises with the comparisons that a conversion
uses. Each figure is marked as coming from the model, the schematic or an
extracted layout. In this release every converter figure comes from the
schematic, because the drawn detector is not yet simulated in the converter
(section 11). The logic flow's figures come from the routed logic with its
extracted wiring, and the logic bench's from Icarus.

.. include:: datasheet_values.rst

7 Performance plots
-------------------

The conversion error of the twelve test inputs after a two-point gain and
offset fit is plotted below for each corner. The dashed lines are the
specification's 1.5 LSB at every corner, the dotted ones its 1.25 LSB at tt.

.. image:: datasheet_error.png

The signed window width of the 50 mismatch samples at 1.0 V, slow, -20 C and
85 C is plotted below, with the specification's bounds of -1.75 and 8.75 mV.

.. image:: datasheet_window.png

The model's spectrum of the 1.7 Vpp tone at 1.015625 MHz (13 cycles in 128
samples) at tt is plotted below.

.. image:: datasheet_spectrum.png

The power at tt, over the same three conversions, splits by block as plotted
below.

.. image:: datasheet_power.png

8 Real-number model
-------------------

model/sicora_model.sv is a SystemVerilog real-number model of the converter
for the designers of the power-management loop. It runs in Icarus Verilog and
contains the control logic's own RTL. Its stages follow the equations below,
with every voltage a top-plate difference.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Stage
     - Equation
   * - sampling
     - s = g v + o + c3 v^3 + n_ktc, with n_ktc Gaussian of sigma
       sqrt(2 k T attenuation / C_array)
   * - DAC
     - step k moves the residue by vref C_k / C_array attenuation
   * - level detector
     - latch A says above when the residue plus its noise exceeds thr_a,
       latch B says below when it falls under thr_b; both above gives up,
       both below gives dn, and a disagreement ends the conversion
   * - control
     - sar_control's RTL, unchanged

Each parameter is written by a block run at the same corner, in the same
command (sicora/model_params.py), and read from one file. The parameters and
their runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Block run
   * - C_array, C_1 to C_7
     - AC run of one side's cap_cmim units at the corner
   * - g, o, c3 and attenuation
     - one transient through the boost pump, both bootstrap switches, the
       held array and the detector, ten inputs from -0.85 to +0.85 V through
       50 ohm; the fit uses the top-plate difference just before the first
       evaluating edge, and the attenuation the move of the shift group
   * - thr_a, thr_b
     - the window bench's threshold search on the sampled front end, no
       mismatch; each threshold is the edge of the decisions held at the read
       edge, with an undecided latch counting as inside
   * - latch noise
     - .noise estimate (below)

The comparator noise is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient. It is taken for the
integration phase, in which the input pair charges its drain nodes before the
cross-coupled devices turn on, and the regeneration that follows is treated
as a gain that amplifies signal and noise alike. A transient of the detector
alone, with its inputs balanced at the sampled common mode, gives each
latch's integration time and its input pair's bias. A .noise run of the input
device at that bias gives its gate-referred density, and the pair's density is
averaged over the integration time with a sinc² weight from 10 MHz to 1 THz.
The cross-coupled devices, the tail and the reset switches are left out.

The model's figures for the tone are given in the table below (model bench in
the sign-off of .ci/run on a clean clone of 74efb87, parameters from block runs
of the schematic).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - SNDR (dB)
     - 55.09
     - 55.75
     - 53.83
     - 52, stretch 54 at tt
   * - SFDR (dB)
     - 66.49
     - 64.91
     - 65.71
     - printed
   * - ENOB (bits)
     - 8.86
     - 8.97
     - 8.65
     - printed
   * - comparisons a conversion, mean
     - 7.40
     - 7.45
     - 7.35
     - printed
   * - window thr_a - thr_b (mV)
     - 3.57
     - 2.78
     - 4.36
     - 2.6 to 4.6
   * - latch noise, .noise estimate (mV rms)
     - 0.436
     - 0.345
     - 0.517
     - budget 0.4
   * - attenuation
     - 0.970
     - 0.972
     - 0.969
     - printed
   * - cubic term c3 (1/V²)
     - -1.23e-3
     - -1.11e-3
     - -1.88e-3
     - printed

The cubic term comes from a slow DC ramp through the switch. At slow, 85 C it
predicts about 65.8 dB of SFDR for the 1.7 Vpp tone, while the transistor
sfdr bench gave 70.09 dB there. The sfdr bench has no detector on the top
plates and uses full frames, so the two are not the same measurement, and the
model is pessimistic there.

9 Control logic
---------------

sar_control is synthesisable SystemVerilog, synthesised to sg13g2_stdcell. The
logic bench runs it in Icarus around the model, once as RTL and once as the
synthesised netlist with the kit's cell models. A reference works out each
code and comparison count from the decisions held at the read edges. The cases
are an end at each comparison from 1 to 8, codes 1 and 511, +100 and +101 LSB,
30 frames at one input with valid on every frame, out-of-range inputs that
clamp, both decisions high at once, a reset in the middle of a frame, and 400
seeded random frames. A reset test starts every input and register at X and
counts unknown output bits from reset onward.

The logic is taken through the kit's stock OpenROAD flow (platform
ihp-sg13g2) by benches/flow.py, with flow/config.mk and
flow/sar_control.sdc. The routed block is timed one corner at a time on its
extracted wiring with a 5% derate. The kit has no 1.0 V library, so at slow
the cell delays also carry 1.279, the delay ratio of a kit inverter chain at
ss, 1.0 V, -20 C over ss, 1.08 V, 125 C (scripts/slow_derate.py, run
slow_derate, ngspice). sg13g2_lgcp_1 carries dont_use in the kit's Liberty and
is allowed by the flow. Decisions must reach the read registers when they
arrive 4.0 ns after the rising edge, and the step selects, cmp_en and trk must
settle 1.0 ns before the next rising edge.

The logic's results are given in the table below (logic and flow benches in
the same sign-off).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Result
     - Source
   * - logic bench, failing cases of 936 (RTL and netlist)
     - 0
     - model (logic bench)
   * - unknown output bits after reset from X
     - 0
     - model (logic bench)
   * - setup slack, slow with the 1.0 V derate
     - 0.130 ns
     - extracted (routed logic)
   * - hold slack, slow with the 1.0 V derate
     - 0.379 ns
     - extracted (routed logic)
   * - setup slack, fast
     - 0.189 ns
     - extracted (routed logic)
   * - hold slack, fast
     - 0.125 ns
     - extracted (routed logic)
   * - route violations
     - 0
     - extracted (routed logic)
   * - cells and cell area
     - 188 cells, 3562 um²
     - routed logic

10 Layout
---------

The level detector is drawn by layout/level_detector.py with its two latches
mirrored about a common axis, the input pairs in common-centroid form, the
load capacitors matched and placed symmetrically, and dummies at the ends. It
passes the kit's DRC and LVS.

.. image:: level_detector_layout.png

The control logic as routed by the flow is shown below.

.. image:: sar_control_layout.png

11 Known limitations and open rows
----------------------------------

The rows below are open in this release and stand in signoff/pending with
their attempts.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row
     - State
   * - window_yield
     - unmet: 44 of 50 samples at -20 C and 41 of 50 at 85 C lie inside
       -1.75 to 8.75 mV, against 46; the spread at 85 C is larger than the
       detector alone gives, and its cause is not found
   * - level detector layout in the converter
     - the drawn detector passes its own rows, but with its extracted netlist
       in the converter the front end decides erratically at the window
       deck's time step, so the converter's rows are judged on the schematic
       detector
   * - run time
     - the sign-off takes about 221 CPU minutes, above the 200 aimed at, so a
       machine of two cores would need about 115 of CI's 120 minutes
   * - power stretch
     - 257.3 uW at tt, mean of the power bench's three conversions, against
       the stretch goal of 250 uW (the 400 uW limit is met)

The model takes both thresholds at comparison 1, while after a DAC step they
move by up to 0.7 mV, so on a few inputs its code differs from the
transistors' by one (model_agreement, 1 LSB at every corner). The DAC array
and the switches are not drawn yet. The comparator noise is a
.noise estimate. The flow's own LVS is not used, and the routed logic has not
been through DRC or LVS.
