v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {boost_pump} -700 -700 0 0 0.8 0.8 {}
T {Cross-coupled doubler that makes the boost rail vboost, near twice vdd, from the bit
clock. The flying capacitors are driven in antiphase, and the transfer pair on each side
passes the top plate that is low to vdd and the one that is high to vboost. The NMOS pair
sits in an isolated p-well at vdd and the PMOS pair in an n-well at vboost, so no transfer
device sees more than vdd between any two terminals once the rail is up.} -700 -600 0 0 0.25 0.25 {}
T {Ports} -700 -200 0 0 0.4 0.4 {}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=clk}
C {opin.sym} -600 -50 0 0 {name=p2 lab=vboost}
C {iopin.sym} -600 0 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 50 0 0 {name=p4 lab=vss}
T {Clock phases} -60 -130 0 0 0.4 0.4 {}
T {two inverters split clk into c1 and c2, and two drivers swing the flying capacitors' bottom plates
ba and bb} -60 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MC1P w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 20 -60 {lab=vdd}
C {lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 20 30 20 60 {lab=c1}
C {lab_pin.sym} 20 60 0 0 {name=l2 sig_type=std_logic lab=c1}
N -20 0 -60 0 {lab=clk}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=clk}
N 20 0 60 0 {lab=vdd}
C {lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1u/0.13u: first inverter, light load on clk} -60 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MC1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 460 -30 460 -60 {lab=c1}
C {lab_pin.sym} 460 -60 0 0 {name=l5 sig_type=std_logic lab=c1}
N 460 30 460 60 {lab=vss}
C {lab_pin.sym} 460 60 0 0 {name=l6 sig_type=std_logic lab=vss}
N 420 0 380 0 {lab=clk}
C {lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=clk}
N 460 0 500 0 {lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {0.5u/0.13u: first inverter} 380 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=MC2P w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 -30 900 -60 {lab=vdd}
C {lab_pin.sym} 900 -60 0 0 {name=l9 sig_type=std_logic lab=vdd}
N 900 30 900 60 {lab=c2}
C {lab_pin.sym} 900 60 0 0 {name=l10 sig_type=std_logic lab=c2}
N 860 0 820 0 {lab=c1}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=c1}
N 900 0 940 0 {lab=vdd}
C {lab_pin.sym} 940 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {3u/0.13u: second phase, fan-out of about 4
into MDAP and MDAN} 820 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=MC2N w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1340 -30 1340 -60 {lab=c2}
C {lab_pin.sym} 1340 -60 0 0 {name=l13 sig_type=std_logic lab=c2}
N 1340 30 1340 60 {lab=vss}
C {lab_pin.sym} 1340 60 0 0 {name=l14 sig_type=std_logic lab=vss}
N 1300 0 1260 0 {lab=c1}
C {lab_pin.sym} 1260 0 0 0 {name=l15 sig_type=std_logic lab=c1}
N 1340 0 1380 0 {lab=vss}
C {lab_pin.sym} 1380 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {1.5u/0.13u: second phase} 1260 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=MDAP w=6.0u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 310 20 280 {lab=vdd}
C {lab_pin.sym} 20 280 0 0 {name=l17 sig_type=std_logic lab=vdd}
N 20 370 20 400 {lab=ba}
C {lab_pin.sym} 20 400 0 0 {name=l18 sig_type=std_logic lab=ba}
N -20 340 -60 340 {lab=c2}
C {lab_pin.sym} -60 340 0 0 {name=l19 sig_type=std_logic lab=c2}
N 20 340 60 340 {lab=vdd}
C {lab_pin.sym} 60 340 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {6u/0.13u, 2 fingers: swings the 1 pF bottom
plate ba in about 0.4 ns} -60 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 340 0 0 {name=MDAN w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 460 310 460 280 {lab=ba}
C {lab_pin.sym} 460 280 0 0 {name=l21 sig_type=std_logic lab=ba}
N 460 370 460 400 {lab=vss}
C {lab_pin.sym} 460 400 0 0 {name=l22 sig_type=std_logic lab=vss}
N 420 340 380 340 {lab=c2}
C {lab_pin.sym} 380 340 0 0 {name=l23 sig_type=std_logic lab=c2}
N 460 340 500 340 {lab=vss}
C {lab_pin.sym} 500 340 0 1 {name=l24 sig_type=std_logic lab=vss}
T {3u/0.13u: pulls ba down as fast
as MDAP pulls it up} 380 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 340 0 0 {name=MDBP w=6.0u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 310 900 280 {lab=vdd}
C {lab_pin.sym} 900 280 0 0 {name=l25 sig_type=std_logic lab=vdd}
N 900 370 900 400 {lab=bb}
C {lab_pin.sym} 900 400 0 0 {name=l26 sig_type=std_logic lab=bb}
N 860 340 820 340 {lab=c1}
C {lab_pin.sym} 820 340 0 0 {name=l27 sig_type=std_logic lab=c1}
N 900 340 940 340 {lab=vdd}
C {lab_pin.sym} 940 340 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {6u/0.13u, 2 fingers: as MDAP, for bb} 820 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 340 0 0 {name=MDBN w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1340 310 1340 280 {lab=bb}
C {lab_pin.sym} 1340 280 0 0 {name=l29 sig_type=std_logic lab=bb}
N 1340 370 1340 400 {lab=vss}
C {lab_pin.sym} 1340 400 0 0 {name=l30 sig_type=std_logic lab=vss}
N 1300 340 1260 340 {lab=c1}
C {lab_pin.sym} 1260 340 0 0 {name=l31 sig_type=std_logic lab=c1}
N 1340 340 1380 340 {lab=vss}
C {lab_pin.sym} 1380 340 0 1 {name=l32 sig_type=std_logic lab=vss}
T {3u/0.13u: as MDAN, for bb} 1260 430 0 0 0.15 0.15 {}
T {Flying capacitors} 2140 -130 0 0 0.4 0.4 {}
T {ta and tb swing between vdd and twice vdd} 2140 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CFA model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
N 2200 -30 2200 -60 {lab=ta}
C {lab_pin.sym} 2200 -60 0 0 {name=l33 sig_type=std_logic lab=ta}
N 2200 30 2200 60 {lab=ba}
C {lab_pin.sym} 2200 60 0 0 {name=l34 sig_type=std_logic lab=ba}
T {26u x 26u, 1.0 pF: sized with the scaled
drivers' load of about 1 pC a frame, so the
rail still starts within 300 ns at slow} 2140 90 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2640 0 0 0 {name=CFB model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
N 2640 -30 2640 -60 {lab=tb}
C {lab_pin.sym} 2640 -60 0 0 {name=l35 sig_type=std_logic lab=tb}
N 2640 30 2640 60 {lab=bb}
C {lab_pin.sym} 2640 60 0 0 {name=l36 sig_type=std_logic lab=bb}
T {26u x 26u, 1.0 pF: matches CFA} 2580 90 0 0 0.15 0.15 {}
T {Transfer devices} 3340 -130 0 0 0.4 0.4 {}
T {cross-coupled LV pairs in isolated wells} 3340 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=MNA w=4.0u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3420 -30 3420 -60 {lab=ta}
C {lab_pin.sym} 3420 -60 0 0 {name=l37 sig_type=std_logic lab=ta}
N 3420 30 3420 60 {lab=vdd}
C {lab_pin.sym} 3420 60 0 0 {name=l38 sig_type=std_logic lab=vdd}
N 3380 0 3340 0 {lab=tb}
C {lab_pin.sym} 3340 0 0 0 {name=l39 sig_type=std_logic lab=tb}
N 3420 0 3460 0 {lab=vdd}
C {lab_pin.sym} 3460 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {4u/0.13u, 2 fingers: LV in the isolated
p-well at vdd, so Vgs reaches vdd with no
body effect} 3340 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 0 0 0 {name=MNB w=4.0u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3860 -30 3860 -60 {lab=tb}
C {lab_pin.sym} 3860 -60 0 0 {name=l41 sig_type=std_logic lab=tb}
N 3860 30 3860 60 {lab=vdd}
C {lab_pin.sym} 3860 60 0 0 {name=l42 sig_type=std_logic lab=vdd}
N 3820 0 3780 0 {lab=ta}
C {lab_pin.sym} 3780 0 0 0 {name=l43 sig_type=std_logic lab=ta}
N 3860 0 3900 0 {lab=vdd}
C {lab_pin.sym} 3900 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {4u/0.13u, 2 fingers: as MNA} 3780 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 0 0 0 {name=MPA w=8.0u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4300 -30 4300 -60 {lab=vboost}
C {lab_pin.sym} 4300 -60 0 0 {name=l45 sig_type=std_logic lab=vboost}
N 4300 30 4300 60 {lab=ta}
C {lab_pin.sym} 4300 60 0 0 {name=l46 sig_type=std_logic lab=ta}
N 4260 0 4220 0 {lab=tb}
C {lab_pin.sym} 4220 0 0 0 {name=l47 sig_type=std_logic lab=tb}
N 4300 0 4340 0 {lab=vboost}
C {lab_pin.sym} 4340 0 0 1 {name=l48 sig_type=std_logic lab=vboost}
T {8u/0.13u, 2 fingers: twice MNA for the hole
mobility; its n-well at vboost also clamps
ta at start-up} 4220 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4720 0 0 0 {name=MPB w=8.0u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4740 -30 4740 -60 {lab=vboost}
C {lab_pin.sym} 4740 -60 0 0 {name=l49 sig_type=std_logic lab=vboost}
N 4740 30 4740 60 {lab=tb}
C {lab_pin.sym} 4740 60 0 0 {name=l50 sig_type=std_logic lab=tb}
N 4700 0 4660 0 {lab=ta}
C {lab_pin.sym} 4660 0 0 0 {name=l51 sig_type=std_logic lab=ta}
N 4740 0 4780 0 {lab=vboost}
C {lab_pin.sym} 4780 0 0 1 {name=l52 sig_type=std_logic lab=vboost}
T {8u/0.13u, 2 fingers: as MPA} 4660 90 0 0 0.15 0.15 {}
C {sg13g2_pr/isolbox.sym} 3400 340 0 0 {name=DISO model=isolbox l=10.0u w=10.0u spiceprefix=X}
N 3400 280 3400 250 {lab=vdd}
C {lab_pin.sym} 3400 250 0 0 {name=l53 sig_type=std_logic lab=vdd}
N 3400 340 3440 340 {lab=vdd}
C {lab_pin.sym} 3440 340 0 1 {name=l54 sig_type=std_logic lab=vdd}
N 3400 400 3400 430 {lab=vss}
C {lab_pin.sym} 3400 430 0 0 {name=l55 sig_type=std_logic lab=vss}
T {10u x 10u: isolated p-well of MNA and MNB.
Its n-ring is on vdd with the well, because
on vboost the junction is forward-biased
while the rail starts, where the kit's model
does not hold} 3340 430 0 0 0.15 0.15 {}
T {Reservoir} -60 970 0 0 0.4 0.4 {}
T {eleven MIM capacitors, about 15 pF, for the burst of the fourteen scaled drivers' vcm gates at the start of track}  -60 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=CR1 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
N 0 1070 0 1040 {lab=vboost}
C {lab_pin.sym} 0 1040 0 0 {name=l56 sig_type=std_logic lab=vboost}
N 0 1130 0 1160 {lab=vss}
C {lab_pin.sym} 0 1160 0 0 {name=l57 sig_type=std_logic lab=vss}
T {30u x 30u, 1.35 pF: eleven hold the
rail's dip under 50 mV} -60 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 440 1100 0 0 {name=CR2 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
N 440 1070 440 1040 {lab=vboost}
C {lab_pin.sym} 440 1040 0 0 {name=l58 sig_type=std_logic lab=vboost}
N 440 1130 440 1160 {lab=vss}
C {lab_pin.sym} 440 1160 0 0 {name=l59 sig_type=std_logic lab=vss}
T {30u x 30u: as CR1} 380 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 880 1100 0 0 {name=CR3 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
N 880 1070 880 1040 {lab=vboost}
C {lab_pin.sym} 880 1040 0 0 {name=l60 sig_type=std_logic lab=vboost}
N 880 1130 880 1160 {lab=vss}
C {lab_pin.sym} 880 1160 0 0 {name=l61 sig_type=std_logic lab=vss}
T {30u x 30u: as CR1} 820 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1320 1100 0 0 {name=CR4 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
N 1320 1070 1320 1040 {lab=vboost}
C {lab_pin.sym} 1320 1040 0 0 {name=l62 sig_type=std_logic lab=vboost}
N 1320 1130 1320 1160 {lab=vss}
C {lab_pin.sym} 1320 1160 0 0 {name=l63 sig_type=std_logic lab=vss}
T {30u x 30u: as CR1} 1260 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=CR5 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
N 0 1410 0 1380 {lab=vboost}
C {lab_pin.sym} 0 1380 0 0 {name=l64 sig_type=std_logic lab=vboost}
N 0 1470 0 1500 {lab=vss}
C {lab_pin.sym} 0 1500 0 0 {name=l65 sig_type=std_logic lab=vss}
T {30u x 30u: as CR1} -60 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 440 1440 0 0 {name=CR6 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
N 440 1410 440 1380 {lab=vboost}
C {lab_pin.sym} 440 1380 0 0 {name=l66 sig_type=std_logic lab=vboost}
N 440 1470 440 1500 {lab=vss}
C {lab_pin.sym} 440 1500 0 0 {name=l67 sig_type=std_logic lab=vss}
T {30u x 30u: as CR1} 380 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 880 1440 0 0 {name=CR7 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
N 880 1410 880 1380 {lab=vboost}
C {lab_pin.sym} 880 1380 0 0 {name=l300 sig_type=std_logic lab=vboost}
N 880 1470 880 1500 {lab=vss}
C {lab_pin.sym} 880 1500 0 0 {name=l301 sig_type=std_logic lab=vss}
T {30u x 30u: as CR1} 820 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1320 1440 0 0 {name=CR8 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
N 1320 1410 1320 1380 {lab=vboost}
C {lab_pin.sym} 1320 1380 0 0 {name=l302 sig_type=std_logic lab=vboost}
N 1320 1470 1320 1500 {lab=vss}
C {lab_pin.sym} 1320 1500 0 0 {name=l303 sig_type=std_logic lab=vss}
T {30u x 30u: as CR1} 1260 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1780 0 0 {name=CR9 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
N 0 1750 0 1720 {lab=vboost}
C {lab_pin.sym} 0 1720 0 0 {name=l304 sig_type=std_logic lab=vboost}
N 0 1810 0 1840 {lab=vss}
C {lab_pin.sym} 0 1840 0 0 {name=l305 sig_type=std_logic lab=vss}
T {30u x 30u: as CR1} -60 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 440 1780 0 0 {name=CR10 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
N 440 1750 440 1720 {lab=vboost}
C {lab_pin.sym} 440 1720 0 0 {name=l306 sig_type=std_logic lab=vboost}
N 440 1810 440 1840 {lab=vss}
C {lab_pin.sym} 440 1840 0 0 {name=l307 sig_type=std_logic lab=vss}
T {30u x 30u: as CR1} 380 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 880 1780 0 0 {name=CR11 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
N 880 1750 880 1720 {lab=vboost}
C {lab_pin.sym} 880 1720 0 0 {name=l308 sig_type=std_logic lab=vboost}
N 880 1810 880 1840 {lab=vss}
C {lab_pin.sym} 880 1840 0 0 {name=l309 sig_type=std_logic lab=vss}
T {30u x 30u: as CR1} 820 1870 0 0 0.15 0.15 {}
T {Estimated wire loads} -60 2470 0 0 0.4 0.4 {}
T {to substrate with the MIM bottom plates (about 8 aF/um2), dropped once the pump is drawn} -60 2505 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=CW1 model=cparasitic C=1.0f spiceprefix=X}
N 0 2570 0 2540 {lab=c1}
C {lab_pin.sym} 0 2540 0 0 {name=l108 sig_type=std_logic lab=c1}
N 0 2630 0 2660 {lab=vss}
C {lab_pin.sym} 0 2660 0 0 {name=l109 sig_type=std_logic lab=vss}
T {1 fF: short local wire} -60 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 440 2600 0 0 {name=CW2 model=cparasitic C=2.0f spiceprefix=X}
N 440 2570 440 2540 {lab=c2}
C {lab_pin.sym} 440 2540 0 0 {name=l110 sig_type=std_logic lab=c2}
N 440 2630 440 2660 {lab=vss}
C {lab_pin.sym} 440 2660 0 0 {name=l111 sig_type=std_logic lab=vss}
T {2 fF: wire to the two drivers} 380 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 880 2600 0 0 {name=CW3 model=cparasitic C=14.0f spiceprefix=X}
N 880 2570 880 2540 {lab=ba}
C {lab_pin.sym} 880 2540 0 0 {name=l112 sig_type=std_logic lab=ba}
N 880 2630 880 2660 {lab=vss}
C {lab_pin.sym} 880 2660 0 0 {name=l113 sig_type=std_logic lab=vss}
T {14 fF: wide wire, MIM bottom plate of CFA to
substrate} 820 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1320 2600 0 0 {name=CW4 model=cparasitic C=14.0f spiceprefix=X}
N 1320 2570 1320 2540 {lab=bb}
C {lab_pin.sym} 1320 2540 0 0 {name=l114 sig_type=std_logic lab=bb}
N 1320 2630 1320 2660 {lab=vss}
C {lab_pin.sym} 1320 2660 0 0 {name=l115 sig_type=std_logic lab=vss}
T {14 fF: as CW3, for CFB} 1260 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 2940 0 0 {name=CW5 model=cparasitic C=5.0f spiceprefix=X}
N 0 2910 0 2880 {lab=ta}
C {lab_pin.sym} 0 2880 0 0 {name=l116 sig_type=std_logic lab=ta}
N 0 2970 0 3000 {lab=vss}
C {lab_pin.sym} 0 3000 0 0 {name=l117 sig_type=std_logic lab=vss}
T {5 fF: cross wiring of the transfer devices} -60 3030 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 440 2940 0 0 {name=CW6 model=cparasitic C=5.0f spiceprefix=X}
N 440 2910 440 2880 {lab=tb}
C {lab_pin.sym} 440 2880 0 0 {name=l118 sig_type=std_logic lab=tb}
N 440 2970 440 3000 {lab=vss}
C {lab_pin.sym} 440 3000 0 0 {name=l119 sig_type=std_logic lab=vss}
T {5 fF: as CW5} 380 3030 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 880 2940 0 0 {name=CW7 model=cparasitic C=30.0f spiceprefix=X}
N 880 2910 880 2880 {lab=vboost}
C {lab_pin.sym} 880 2880 0 0 {name=l120 sig_type=std_logic lab=vboost}
N 880 2970 880 3000 {lab=vss}
C {lab_pin.sym} 880 3000 0 0 {name=l121 sig_type=std_logic lab=vss}
T {30 fF: rail across the reservoir} 820 3030 0 0 0.15 0.15 {}
