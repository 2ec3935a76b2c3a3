* sicora power
* ---------------------------------------------------------------------------
* benches/power.sp   Whole-circuit power at 10 MS/s, logic as kit cells
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- sources
vdd     vdd     0 pwl(0 0 1.000e-09 {vdd})
vrefsrc vref_s  0 pwl(0 0 1.000e-09 {vref})
vcmsrc  vcm_s   0 pwl(0 0 1.000e-09 {vcm})
rref    vref_s  vref 2
rcm     vcm_s   vcm  2
* clock at 120 MHz; reset released between rising edges 1 and 2
vclk    clk_s   0 pulse(0 {vdd} 3.9500e-09 1e-10 1e-10 4.0667e-09 8.333333e-09)
rclk    clk_s   clk 50
vrst    rst_s   0 pwl(0 0 1.6500e-08 0 1.6600e-08 {vdd})
rrst    rst_s   rst_n 50

* differential input 0.3 V in frames 0 and 1, -0.55 V in frame 2, 0.1 V in frames 3 and 4,
* each changed during the track phase before its frame
vinp    inp_s   0 pwl(0.0000e+00 0.000000 1.0000e-09 0.600000 1.2950e-07 0.600000 1.3050e-07 0.600000
+                     2.2950e-07 0.600000 2.3050e-07 0.175000 3.2950e-07 0.175000 3.3050e-07 0.500000
+                     4.2950e-07 0.500000 4.3050e-07 0.500000)
vinn    inn_s   0 pwl(0.0000e+00 0.000000 1.0000e-09 0.300000 1.2950e-07 0.300000 1.3050e-07 0.300000
+                     2.2950e-07 0.300000 2.3050e-07 0.725000 3.2950e-07 0.725000 3.3050e-07 0.400000
+                     4.2950e-07 0.400000 4.3050e-07 0.400000)
rinp    inp_s   vinp 50
rinn    inn_s   vinn 50

* ---------------------------------------------------------------- converter
.include $ROOT/spice/cdac.spice
.include $ROOT/build/synth/sar_control.spice
.include $ROOT/spice/step_enables.spice
.include $ROOT/spice/sicora_split.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xadc    vinp vinn clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 valid
+       steps0 steps1 steps2 steps3 vref vcm vdd 0 sicora_split

cloadcode0  code0  0 5f
cloadcode1  code1  0 5f
cloadcode2  code2  0 5f
cloadcode3  code3  0 5f
cloadcode4  code4  0 5f
cloadcode5  code5  0 5f
cloadcode6  code6  0 5f
cloadcode7  code7  0 5f
cloadcode8  code8  0 5f
cloadvalid  valid  0 5f
cloadsteps0 steps0 0 5f
cloadsteps1 steps1 0 5f
cloadsteps2 steps2 0 5f
cloadsteps3 steps3 0 5f

* ---------------------------------------------------------------- analysis
* The supplies ramp from 0 V, so the operating point is the trivial one, and
* the boost rail starts charged. Frame 0 lets the pump's flying capacitors and
* the logic settle, and frames 1 to 3 (154 ns to 454 ns) give the steady power.
.ic v(xadc.vboost)={2 * vdd - 0.1}
.options klu
.tran 0.1n 4.5400e-07

.control
set num_threads=1
set numdgt=10
save i(vdd) i(vrefsrc) i(vcmsrc) i(vclk) v(clk_s)
save i(v.xadc.vsense_clock_buffers) i(v.xadc.vsense_pump) i(v.xadc.vsense_switches) i(v.xadc.vsense_dac)
save i(v.xadc.vsense_detector) i(v.xadc.vsense_interface) i(v.xadc.vsense_logic) i(v.xadc.vsense_enables)
run

* charge of each source and sense source, clock energy
* The measure lines go to their own file, because run.log is read for figures.
let p_vclk = -v(clk_s) * i(vclk)
meas tran q_vdd           integ i(vdd)                           from=1.5400e-07 to=4.5400e-07 > power_meas.log
meas tran q_vrefsrc       integ i(vrefsrc)                       from=1.5400e-07 to=4.5400e-07 >> power_meas.log
meas tran q_vcmsrc        integ i(vcmsrc)                        from=1.5400e-07 to=4.5400e-07 >> power_meas.log
meas tran e_vclk          integ p_vclk                           from=1.5400e-07 to=4.5400e-07 >> power_meas.log
meas tran q_clock_buffers integ i(v.xadc.vsense_clock_buffers)   from=1.5400e-07 to=4.5400e-07 >> power_meas.log
meas tran q_pump          integ i(v.xadc.vsense_pump)            from=1.5400e-07 to=4.5400e-07 >> power_meas.log
meas tran q_switches      integ i(v.xadc.vsense_switches)        from=1.5400e-07 to=4.5400e-07 >> power_meas.log
meas tran q_dac           integ i(v.xadc.vsense_dac)             from=1.5400e-07 to=4.5400e-07 >> power_meas.log
meas tran q_detector      integ i(v.xadc.vsense_detector)        from=1.5400e-07 to=4.5400e-07 >> power_meas.log
meas tran q_interface     integ i(v.xadc.vsense_interface)       from=1.5400e-07 to=4.5400e-07 >> power_meas.log
meas tran q_logic         integ i(v.xadc.vsense_logic)           from=1.5400e-07 to=4.5400e-07 >> power_meas.log
meas tran q_enables       integ i(v.xadc.vsense_enables)         from=1.5400e-07 to=4.5400e-07 >> power_meas.log

* read by benches/power_post.py
print q_vdd q_vrefsrc q_vcmsrc e_vclk > power.txt
print q_clock_buffers q_pump q_switches q_dac q_detector q_interface q_logic q_enables >> power.txt
.endc
.end
