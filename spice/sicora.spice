* ---------------------------------------------------------------------------
* spice/sicora.spice   Sicora top level, hand-written
* ---------------------------------------------------------------------------
* Needs the leaf cells, spice/cdac.spice, spice/step_enables.spice, the kit
* standard cells and one sar_control: spice/sar_control_cosim.spice (d_cosim)
* or the synthesized cells (build/synth/sar_control.spice).

.subckt sicora vinp vinn clk rst_n
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 valid
+ steps0 steps1 steps2 steps3 vref vcm vdd vss

* ------------------------------------------------------------ clock
xclkbuf   clk_core  clk      vdd vss sg13g2_buf_4
xclklog   clk_logic clk_core vdd vss sg13g2_buf_1

* ------------------------------------------------------------ sampling
xpump     clk_core vboost vdd vss boost_pump
xswitchp  vinp topp trk_a vboost vdd vss bootstrap_switch
xswitchn  vinn topn trk_a vboost vdd vss bootstrap_switch

* ------------------------------------------------------------ array
xdac      topp topn en1_a en2_a en3_a en4_a en5_a en6_a en7_a up dn trk_a
+         vref vcm vboost vdd vss cdac

* ------------------------------------------------------------ level detector
xdetector topp topn clk_core cmp_en_a up dn ua da ub db vdd vss level_detector

* ------------------------------------------------------------ control
xrstbuf   rst_a    rst_n vdd vss sg13g2_buf_1
xupbuf    up_a     up    vdd vss sg13g2_buf_1
xdnbuf    dn_a     dn    vdd vss sg13g2_buf_1
xlogic    clk_logic rst_a up_a dn_a trk_l cmp_en_l sel1 sel2 sel3 sel4 sel5 sel6 sel7
+         code0_l code1_l code2_l code3_l code4_l code5_l code6_l code7_l code8_l valid_l
+         steps0_l steps1_l steps2_l steps3_l vdd vss sar_control

* ------------------------------------------------------------ step enables
xenables  clk_logic up_a dn_a sel1 sel2 sel3 sel4 sel5 sel6 sel7
+         en1_a en2_a en3_a en4_a en5_a en6_a en7_a vdd vss step_enables

* ------------------------------------------------------------ logic outputs
xtrkbuf   trk_a    trk_l    vdd vss sg13g2_buf_8
xcmpbuf   cmp_en_a cmp_en_l vdd vss sg13g2_buf_1
xcode0    code0    code0_l  vdd vss sg13g2_buf_1
xcode1    code1    code1_l  vdd vss sg13g2_buf_1
xcode2    code2    code2_l  vdd vss sg13g2_buf_1
xcode3    code3    code3_l  vdd vss sg13g2_buf_1
xcode4    code4    code4_l  vdd vss sg13g2_buf_1
xcode5    code5    code5_l  vdd vss sg13g2_buf_1
xcode6    code6    code6_l  vdd vss sg13g2_buf_1
xcode7    code7    code7_l  vdd vss sg13g2_buf_1
xcode8    code8    code8_l  vdd vss sg13g2_buf_1
xvalid    valid    valid_l  vdd vss sg13g2_buf_1
xsteps0   steps0   steps0_l vdd vss sg13g2_buf_1
xsteps1   steps1   steps1_l vdd vss sg13g2_buf_1
xsteps2   steps2   steps2_l vdd vss sg13g2_buf_1
xsteps3   steps3   steps3_l vdd vss sg13g2_buf_1

.ends sicora
