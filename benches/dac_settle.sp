* dac_settle: DAC array with its drivers
* ---------------------------------------------------------------------------
* benches/dac_settle.sp   DAC array settling, switch timing and power
* ---------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/cdac.spice
.include $ROOT/spice/step_enables.spice

* ---------------------------------------------------------------- supplies and bench levels
* The pump starts by itself from the ramp, because a preset rail leaves it with
* no operating point at slow.
vdd    vdd      0 pwl(0 0 5n {vdd})
vlogic vddl     0 pwl(0 0 5n {vdd})
vref   vref_src 0 {vref}
rref   vref_src vref 2
vcm    vcm_src  0 {vcm}
rcm    vcm_src  vcm 2

* ---------------------------------------------------------------- clock and pump
* 120 MHz, frames of 12 cycles from 300 ns
vclk    clk_src 0 pulse(0 {vdd} 8.3333n 0.1n 0.1n 4.0667n 8.3333n)
rclk    clk_src clk 50
xclkbuf clk_core clk vddl 0 sg13g2_buf_4
xclklog clk_logic clk_core vddl 0 sg13g2_buf_1
xpump   clk_core vboost vdd 0 boost_pump

* ---------------------------------------------------------------- track and step selects
* These stand in for the logic's flops, 0.35 ns after their clock edge.
vtrk  trk_src 0 pwl(0 {vdd} 304.5167n {vdd} 304.6167n 0 375.3500n 0 375.4500n {vdd} 404.5167n {vdd} 404.6167n 0 475.3500n 0 475.4500n {vdd})
rtrk  trk_src trk_l 50
xbtrk trk trk_l vddl 0 sg13g2_buf_8
xitrk trkb trk vddl 0 sg13g2_inv_4

vsel1  sel1_src 0 pwl(0 0 304.5167n 0 304.6167n {vdd} 312.8500n {vdd} 312.9500n 0 404.5167n 0 404.6167n {vdd} 412.8500n {vdd} 412.9500n 0)
rsel1  sel1_src sel1_in 50
xbsel1 sel1 sel1_in vddl 0 sg13g2_buf_1
vsel2  sel2_src 0 pwl(0 0 312.8500n 0 312.9500n {vdd} 321.1833n {vdd} 321.2833n 0 412.8500n 0 412.9500n {vdd} 421.1833n {vdd} 421.2833n 0)
rsel2  sel2_src sel2_in 50
xbsel2 sel2 sel2_in vddl 0 sg13g2_buf_1
vsel3  sel3_src 0 pwl(0 0 421.1833n 0 421.2833n {vdd} 429.5167n {vdd} 429.6167n 0)
rsel3  sel3_src sel3_in 50
xbsel3 sel3 sel3_in vddl 0 sg13g2_buf_1
vsel4  sel4_src 0 pwl(0 0 429.5167n 0 429.6167n {vdd} 437.8500n {vdd} 437.9500n 0)
rsel4  sel4_src sel4_in 50
xbsel4 sel4 sel4_in vddl 0 sg13g2_buf_1
vsel5  sel5_src 0 pwl(0 0 437.8500n 0 437.9500n {vdd} 446.1833n {vdd} 446.2833n 0)
rsel5  sel5_src sel5_in 50
xbsel5 sel5 sel5_in vddl 0 sg13g2_buf_1
vsel6  sel6_src 0 pwl(0 0 446.1833n 0 446.2833n {vdd} 454.5167n {vdd} 454.6167n 0)
rsel6  sel6_src sel6_in 50
xbsel6 sel6 sel6_in vddl 0 sg13g2_buf_1
vsel7  sel7_src 0 pwl(0 0 454.5167n 0 454.6167n {vdd} 462.8500n {vdd} 462.9500n 0)
rsel7  sel7_src sel7_in 50
xbsel7 sel7 sel7_in vddl 0 sg13g2_buf_1

* ---------------------------------------------------------------- decisions
* Frame 0 decides the MSB alone, 3.9 ns after its rising edge. Frame 1 takes
* eight decisions 2.5 ns after their edges, once the enable has risen, so the
* move delay counts from the decision alone. Each clears 1.60 ns after the
* falling edge, where the detector clears it at slow (run clr_enable_order_slow).
* Detector output stages (inverter 2u/4u) and the logic's input buffers follow.
vup  up_src 0 pwl(0.0000n 0 312.2333n 0 312.3333n {vdd} 314.1000n {vdd} 314.2000n 0 410.8333n 0 410.9333n {vdd} 414.1000n {vdd} 414.2000n 0 427.5000n 0 427.6000n {vdd} 430.7666n {vdd} 430.8666n 0 435.8333n 0 435.9333n {vdd} 439.1000n {vdd} 439.2000n 0 460.8333n 0 460.9333n {vdd} 464.1000n {vdd} 464.2000n 0)
rup  up_src up_in 50
xiup up_n up_in vddl 0 sg13g2_inv_1
xpup up up_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xnup up up_n 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xlup up_logic up vddl 0 sg13g2_buf_1

vdn  dn_src 0 pwl(0.0000n 0 419.1667n 0 419.2667n {vdd} 422.4333n {vdd} 422.5333n 0 444.1667n 0 444.2667n {vdd} 447.4333n {vdd} 447.5333n 0 452.5000n 0 452.6000n {vdd} 455.7666n {vdd} 455.8666n 0 469.1667n 0 469.2667n {vdd} 472.4333n {vdd} 472.5333n 0)
rdn  dn_src dn_in 50
xidn dn_n dn_in vddl 0 sg13g2_inv_1
xpdn dn dn_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xndn dn dn_n 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xldn dn_logic dn vddl 0 sg13g2_buf_1

* ---------------------------------------------------------------- step enables as in the top level
xenables clk_logic up_logic dn_logic sel1 sel2 sel3 sel4 sel5 sel6 sel7 en1 en2 en3 en4 en5 en6 en7 vddl 0 step_enables

* ---------------------------------------------------------------- input at the common mode through 50 ohm
vinp inp_src 0 0.45
rinp inp_src inp 50
vinn inn_src 0 0.45
rinn inn_src inn 50

* ---------------------------------------------------------------- stand-ins on the top plates
* bootstrapped switches as transmission gates with their junctions
xsnp inp trk topp 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xspp inp trkb topp vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1
xsnn inn trk topn 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xspn inn trkb topn vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1

* the two latch input devices on each top plate
xlap vdd topp vdd vdd sg13_lv_pmos w=8u l=0.54u ng=4 m=1
xlbp vdd topp vdd vdd sg13_lv_pmos w=8u l=0.54u ng=4 m=1
xlan vdd topn vdd vdd sg13_lv_pmos w=8u l=0.54u ng=4 m=1
xlbn vdd topn vdd vdd sg13_lv_pmos w=8u l=0.54u ng=4 m=1

* ---------------------------------------------------------------- array
x1 topp topn en1 en2 en3 en4 en5 en6 en7 up dn trk vref vcm vboost vdd 0 cdac

* ---------------------------------------------------------------- analysis
.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
tran 50p 501.000n 0 50p

* columns read by benches/dac_settle_post.py, after the time
wrdata dac_settle.dat topp topn up dn vref vcm i(vdd) i(vref) i(vcm) vboost x1.botp1 x1.botp2 x1.botp3 x1.botp4 x1.botp5 x1.botp6 x1.botp7 x1.botn1 x1.botn2 x1.botn3 x1.botn4 x1.botn5 x1.botn6 x1.botn7 x1.xdp1.gp x1.xdp1.gn x1.xdp1.gm x1.xdp2.gp x1.xdp2.gn x1.xdp2.gm x1.xdp3.gp x1.xdp3.gn x1.xdp3.gm x1.xdp4.gp x1.xdp4.gn x1.xdp4.gm x1.xdp5.gp x1.xdp5.gn x1.xdp5.gm x1.xdp6.gp x1.xdp6.gn x1.xdp6.gm x1.xdp7.gp x1.xdp7.gn x1.xdp7.gm x1.xdn1.gp x1.xdn1.gn x1.xdn1.gm x1.xdn2.gp x1.xdn2.gn x1.xdn2.gm x1.xdn3.gp x1.xdn3.gn x1.xdn3.gm x1.xdn4.gp x1.xdn4.gn x1.xdn4.gm x1.xdn5.gp x1.xdn5.gn x1.xdn5.gm x1.xdn6.gp x1.xdn6.gn x1.xdn6.gm x1.xdn7.gp x1.xdn7.gn x1.xdn7.gm
.endc
.end
