* ---------------------------------------------------------------------------
* spice/step_enables.spice   Step enables armed by the cleared decision
* ---------------------------------------------------------------------------
* Hand-written. up and dn are the buffered detector outputs; select1 to
* select7 come from sar_control and change only while clk is low.

.subckt step_enables clk up dn select1 select2 select3 select4 select5 select6 select7
+ en1 en2 en3 en4 en5 en6 en7 vdd vss

* ------------------------------------------------------------ arming latch
* armed is set while clk is high and both decisions are low, and holds through
* the new decision until clk falls, so an enable never rises while the previous
* step's decision is still held. The detector clears its decisions in the low
* half-cycle, so the latch is normally armed as clk rises.
xclear   cleared up      dn      vdd vss sg13g2_nor2_1
xarmb    armed_b armed   cleared clk vdd vss sg13g2_o21ai_1
xarm     armed   armed_b vdd     vss sg13g2_inv_2

* ------------------------------------------------------------ enables
* The enable rises through the AND and OR alone, so a decision moves its plate
* early. It falls only after the delay cell, which holds it past the read edge.
xgate1   gate1   select1 clk     armed   vdd vss sg13g2_and3_1
xhold1   hold1   gate1   vdd     vss     sg13g2_dlygate4sd3_1
xen1     en1     gate1   hold1   vdd     vss sg13g2_or2_1
xgate2   gate2   select2 clk     armed   vdd vss sg13g2_and3_1
xhold2   hold2   gate2   vdd     vss     sg13g2_dlygate4sd3_1
xen2     en2     gate2   hold2   vdd     vss sg13g2_or2_1
xgate3   gate3   select3 clk     armed   vdd vss sg13g2_and3_1
xhold3   hold3   gate3   vdd     vss     sg13g2_dlygate4sd3_1
xen3     en3     gate3   hold3   vdd     vss sg13g2_or2_1
xgate4   gate4   select4 clk     armed   vdd vss sg13g2_and3_1
xhold4   hold4   gate4   vdd     vss     sg13g2_dlygate4sd3_1
xen4     en4     gate4   hold4   vdd     vss sg13g2_or2_1
xgate5   gate5   select5 clk     armed   vdd vss sg13g2_and3_1
xhold5   hold5   gate5   vdd     vss     sg13g2_dlygate4sd3_1
xen5     en5     gate5   hold5   vdd     vss sg13g2_or2_1
xgate6   gate6   select6 clk     armed   vdd vss sg13g2_and3_1
xhold6   hold6   gate6   vdd     vss     sg13g2_dlygate4sd3_1
xen6     en6     gate6   hold6   vdd     vss sg13g2_or2_1
xgate7   gate7   select7 clk     armed   vdd vss sg13g2_and3_1
xhold7   hold7   gate7   vdd     vss     sg13g2_dlygate4sd3_1
xen7     en7     gate7   hold7   vdd     vss sg13g2_or2_1

.ends step_enables
