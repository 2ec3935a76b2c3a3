* Sicora LV device stress, full-scale step between samples
* ---------------------------------------------------------------------------
* benches/stress.sp   worst LV terminal voltage, full-scale steps
* ---------------------------------------------------------------------------
.include $ROOT/spice/cdac.spice

* ------------------------------------------------------------ sources
vsupply  vdd      0 {vdd}
vref_src vref_src 0 {vref}
rref     vref_src vref 2
vcm_src  vcm_src  0 {vcm}
rcm      vcm_src  vcm 2

vclk     clk_src  0 pulse(0 {vdd} 4.9500e-09 1.0e-10 1.0e-10 4.06667e-09 8.33333e-09)
rclk     clk_src  clk 50
xclkbuf  clk_core clk vdd 0 sg13g2_buf_4

* Input at plus or minus full scale (0.45 V a side), reversed at the start of
* every track.
vinp_src vinp_src 0 pwl(0 0.9
+ 8.000000e-08 0.9  8.010000e-08 0
+ 1.800000e-07 0    1.801000e-07 0.9
+ 2.800000e-07 0.9  2.801000e-07 0)
rinp     vinp_src vinp 50
vinn_src vinn_src 0 pwl(0 0
+ 8.000000e-08 0    8.010000e-08 0.9
+ 1.800000e-07 0.9  1.801000e-07 0
+ 2.800000e-07 0    2.801000e-07 0.9)
rinn     vinn_src vinn 50

* ------------------------------------------------------------ controls
* Every step is taken, in the direction that a correct decision would give:
* up while the held sample is positive, so every step moves the residue
* towards zero.
vtrk    trk_src 0 pwl(0 {vdd}
+ 9.166667e-09 {vdd}  9.266667e-09 0  8.000000e-08 0  8.010000e-08 {vdd}
+ 1.091667e-07 {vdd}  1.092667e-07 0  1.800000e-07 0  1.801000e-07 {vdd}
+ 2.091667e-07 {vdd}  2.092667e-07 0  2.800000e-07 0  2.801000e-07 {vdd}
+ 3.091667e-07 {vdd}  3.092667e-07 0  3.800000e-07 0  3.801000e-07 {vdd})
xtrkbuf trk trk_src vdd 0 sg13g2_buf_8
ven1    en1_src 0 pwl(0 0
+ 1.363333e-08 0  1.373333e-08 {vdd}  1.780000e-08 {vdd}  1.790000e-08 0
+ 1.136333e-07 0  1.137333e-07 {vdd}  1.178000e-07 {vdd}  1.179000e-07 0
+ 2.136333e-07 0  2.137333e-07 {vdd}  2.178000e-07 {vdd}  2.179000e-07 0
+ 3.136333e-07 0  3.137333e-07 {vdd}  3.178000e-07 {vdd}  3.179000e-07 0)
xen1    en1 en1_src vdd 0 sg13g2_dlygate4sd3_1
ven2    en2_src 0 pwl(0 0
+ 2.196667e-08 0  2.206667e-08 {vdd}  2.613333e-08 {vdd}  2.623333e-08 0
+ 1.219667e-07 0  1.220667e-07 {vdd}  1.261333e-07 {vdd}  1.262333e-07 0
+ 2.219667e-07 0  2.220667e-07 {vdd}  2.261333e-07 {vdd}  2.262333e-07 0
+ 3.219667e-07 0  3.220667e-07 {vdd}  3.261333e-07 {vdd}  3.262333e-07 0)
xen2    en2 en2_src vdd 0 sg13g2_dlygate4sd3_1
ven3    en3_src 0 pwl(0 0
+ 3.030000e-08 0  3.040000e-08 {vdd}  3.446667e-08 {vdd}  3.456667e-08 0
+ 1.303000e-07 0  1.304000e-07 {vdd}  1.344667e-07 {vdd}  1.345667e-07 0
+ 2.303000e-07 0  2.304000e-07 {vdd}  2.344667e-07 {vdd}  2.345667e-07 0
+ 3.303000e-07 0  3.304000e-07 {vdd}  3.344667e-07 {vdd}  3.345667e-07 0)
xen3    en3 en3_src vdd 0 sg13g2_dlygate4sd3_1
ven4    en4_src 0 pwl(0 0
+ 3.863333e-08 0  3.873333e-08 {vdd}  4.280000e-08 {vdd}  4.290000e-08 0
+ 1.386333e-07 0  1.387333e-07 {vdd}  1.428000e-07 {vdd}  1.429000e-07 0
+ 2.386333e-07 0  2.387333e-07 {vdd}  2.428000e-07 {vdd}  2.429000e-07 0
+ 3.386333e-07 0  3.387333e-07 {vdd}  3.428000e-07 {vdd}  3.429000e-07 0)
xen4    en4 en4_src vdd 0 sg13g2_dlygate4sd3_1
ven5    en5_src 0 pwl(0 0
+ 4.696667e-08 0  4.706667e-08 {vdd}  5.113333e-08 {vdd}  5.123333e-08 0
+ 1.469667e-07 0  1.470667e-07 {vdd}  1.511333e-07 {vdd}  1.512333e-07 0
+ 2.469667e-07 0  2.470667e-07 {vdd}  2.511333e-07 {vdd}  2.512333e-07 0
+ 3.469667e-07 0  3.470667e-07 {vdd}  3.511333e-07 {vdd}  3.512333e-07 0)
xen5    en5 en5_src vdd 0 sg13g2_dlygate4sd3_1
ven6    en6_src 0 pwl(0 0
+ 5.530000e-08 0  5.540000e-08 {vdd}  5.946667e-08 {vdd}  5.956667e-08 0
+ 1.553000e-07 0  1.554000e-07 {vdd}  1.594667e-07 {vdd}  1.595667e-07 0
+ 2.553000e-07 0  2.554000e-07 {vdd}  2.594667e-07 {vdd}  2.595667e-07 0
+ 3.553000e-07 0  3.554000e-07 {vdd}  3.594667e-07 {vdd}  3.595667e-07 0)
xen6    en6 en6_src vdd 0 sg13g2_dlygate4sd3_1
ven7    en7_src 0 pwl(0 0
+ 6.363333e-08 0  6.373333e-08 {vdd}  6.780000e-08 {vdd}  6.790000e-08 0
+ 1.636333e-07 0  1.637333e-07 {vdd}  1.678000e-07 {vdd}  1.679000e-07 0
+ 2.636333e-07 0  2.637333e-07 {vdd}  2.678000e-07 {vdd}  2.679000e-07 0
+ 3.636333e-07 0  3.637333e-07 {vdd}  3.678000e-07 {vdd}  3.679000e-07 0)
xen7    en7 en7_src vdd 0 sg13g2_dlygate4sd3_1
vup     up_src 0 pwl(0 {vdd}
+ 1.050000e-07 {vdd}  1.051000e-07 0
+ 2.050000e-07 0      2.051000e-07 {vdd}
+ 3.050000e-07 {vdd}  3.051000e-07 0)
vdn     dn_src 0 pwl(0 0
+ 1.050000e-07 0      1.051000e-07 {vdd}
+ 2.050000e-07 {vdd}  2.051000e-07 0
+ 3.050000e-07 0      3.051000e-07 {vdd})
xupbuf  up up_src vdd 0 sg13g2_buf_1
xdnbuf  dn dn_src vdd 0 sg13g2_buf_1

* ------------------------------------------------------------ circuit
xpump    clk_core vboost vdd 0 boost_pump
xswitchp vinp topp trk vboost vdd 0 bootstrap_switch
xswitchn vinn topn trk vboost vdd 0 bootstrap_switch
xdac     topp topn en1 en2 en3 en4 en5 en6 en7 up dn trk vref vcm vboost vdd 0 cdac

* The boot capacitors float while tracking, and the kit's isolbox model lets
* the switch wells settle on a false operating point, so both are preset with
* the rail. Without the presets the operating point fails at ss, -20 C.
* The boot capacitors start at vdd and the wells at their inputs (0.9 V, 0 V).
* The pump's flying-capacitor tops are preset in the clock-low state, because
* its cross-coupled pair left the operating point unsolved at ss, -20 C.
.ic v(vboost)={1.8*vdd} v(xpump.ta)={1.8*vdd} v(xpump.tb)={vdd}
.ic v(xswitchp.nt)={vdd+0.9} v(xswitchp.nb)=0.9
.ic v(xswitchn.nt)={vdd} v(xswitchn.nb)=0
.ic v(xswitchp.well)=0.9 v(xswitchn.well)=0

* ------------------------------------------------------------ analysis
* One frame for the preset pump to settle, not judged, then three judged
* frames. Every node voltage goes to stress.raw for the terminal pairs of
* stress_post.py, which finds the pairs in the netlist. The file also holds the
* models' inner nodes (about 70 MB at fast).
.tran 1n 3.133333e-07 1.050000e-07
.control
set num_threads=1
set filetype=binary
* Gear, because the trapezoidal rule rings on the drivers' stack nodes and
* read 1.81 V against 1.64 V at fast.
option method=gear
save allv
run
write stress.raw
.endc
.end
