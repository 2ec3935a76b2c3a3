* ---------------------------------------------------------------------------
* spice/sar_control_cosim.spice   sar_control in d_cosim with its bridges
* ---------------------------------------------------------------------------
* Needs from the bench: sar_logic (d_cosim), logic_in (adc_bridge),
* logic_out (dac_bridge) and clock_to_q (d_buffer with the kit flop's delay at
* the corner, since the Verilator model has none).

.subckt sar_control clk rst_n up dn trk cmp_en select1 select2 select3 select4 select5 select6 select7
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 valid
+ steps0 steps1 steps2 steps3 vdd vss

ain [dn up rst_n clk] [dn_d up_d rst_d clk_d] logic_in

* d_cosim takes each vector most significant bit first
alogic [dn_d up_d rst_d clk_d]
+ [steps3_q steps2_q steps1_q steps0_q valid_q code8_q
+  code7_q code6_q code5_q code4_q code3_q code2_q
+  code1_q code0_q select7_q select6_q select5_q select4_q
+  select3_q select2_q select1_q cmp_en_q trk_q] sar_logic

adelay_steps3    steps3_q   steps3_d   clock_to_q
adelay_steps2    steps2_q   steps2_d   clock_to_q
adelay_steps1    steps1_q   steps1_d   clock_to_q
adelay_steps0    steps0_q   steps0_d   clock_to_q
adelay_valid     valid_q    valid_d    clock_to_q
adelay_code8     code8_q    code8_d    clock_to_q
adelay_code7     code7_q    code7_d    clock_to_q
adelay_code6     code6_q    code6_d    clock_to_q
adelay_code5     code5_q    code5_d    clock_to_q
adelay_code4     code4_q    code4_d    clock_to_q
adelay_code3     code3_q    code3_d    clock_to_q
adelay_code2     code2_q    code2_d    clock_to_q
adelay_code1     code1_q    code1_d    clock_to_q
adelay_code0     code0_q    code0_d    clock_to_q
adelay_select7   select7_q  select7_d  clock_to_q
adelay_select6   select6_q  select6_d  clock_to_q
adelay_select5   select5_q  select5_d  clock_to_q
adelay_select4   select4_q  select4_d  clock_to_q
adelay_select3   select3_q  select3_d  clock_to_q
adelay_select2   select2_q  select2_d  clock_to_q
adelay_select1   select1_q  select1_d  clock_to_q
adelay_cmp_en    cmp_en_q   cmp_en_d   clock_to_q
adelay_trk       trk_q      trk_d      clock_to_q

aout
+ [steps3_d steps2_d steps1_d steps0_d valid_d code8_d
+  code7_d code6_d code5_d code4_d code3_d code2_d
+  code1_d code0_d select7_d select6_d select5_d select4_d
+  select3_d select2_d select1_d cmp_en_d trk_d]
+ [steps3 steps2 steps1 steps0 valid code8
+  code7 code6 code5 code4 code3 code2
+  code1 code0 select7 select6 select5 select4
+  select3 select2 select1 cmp_en trk] logic_out

.ends sar_control
