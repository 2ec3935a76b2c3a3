v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {boost_pump: typed out by scripts/gen_sampling.py} 0 -400 0 0 0.4 0.4 {}
T {Wire loads include the MIM bottom plates (about 8 aF/um2 to substrate).} 0 -350 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {opin.sym} -400 40 0 0 {name=p2 lab=vboost}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MC1P w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {MC1P: input stage, light load on clk} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MC1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=c1}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {MC1N: input stage} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MC2P w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {MC2P: second phase, fan-out 4 into MDA} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MC2N w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1820 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {MC2N: second phase} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MDAP w=12.0u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l18 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2420 30 0 0 {name=l19 sig_type=std_logic lab=ba}
C {lab_pin.sym} 2420 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {MDAP: drives 2 pF flying cap A in about 0.4 ns} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MDAN w=6.0u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l21 sig_type=std_logic lab=ba}
C {lab_pin.sym} 2980 0 0 0 {name=l22 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3020 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {MDAN: drives flying cap A} 3060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MDBP w=12.0u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l26 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 280 0 0 {name=l27 sig_type=std_logic lab=bb}
C {lab_pin.sym} 20 250 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {MDBP: drives flying cap B} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MDBN w=6.0u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l29 sig_type=std_logic lab=bb}
C {lab_pin.sym} 580 250 0 0 {name=l30 sig_type=std_logic lab=c1}
C {lab_pin.sym} 620 280 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 250 0 0 {name=l32 sig_type=std_logic lab=vss}
T {MDBN: drives flying cap B} 660 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=CFA model=cap_cmim w=36.0e-6 l=36.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 0 {name=l33 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1200 280 0 0 {name=l34 sig_type=std_logic lab=ba}
T {CFA: 2.0 pF: a quarter of the reservoir a cycle, start-up under 300 ns at slow} 1260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 250 0 0 {name=CFB model=cap_cmim w=36.0e-6 l=36.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 220 0 0 {name=l35 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1800 280 0 0 {name=l36 sig_type=std_logic lab=bb}
T {CFB: 2.0 pF, matches CFA} 1860 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 250 0 0 {name=MNA w=4.0u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 220 0 0 {name=l37 sig_type=std_logic lab=ta}
C {lab_pin.sym} 2380 250 0 0 {name=l38 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2420 280 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 250 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {MNA: LV in the isolated p-well at vdd: Vgs = vdd, no body effect} 2460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 250 0 0 {name=MNB w=4.0u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 220 0 0 {name=l41 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2980 250 0 0 {name=l42 sig_type=std_logic lab=ta}
C {lab_pin.sym} 3020 280 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 250 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {MNB: LV in the isolated p-well at vdd} 3060 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPA w=8.0u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l45 sig_type=std_logic lab=vboost}
C {lab_pin.sym} -20 500 0 0 {name=l46 sig_type=std_logic lab=tb}
C {lab_pin.sym} 20 530 0 0 {name=l47 sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 500 0 0 {name=l48 sig_type=std_logic lab=vboost}
T {MPA: LV, n-well at vboost; its junction also clamps ta at start-up} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPB w=8.0u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l49 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 580 500 0 0 {name=l50 sig_type=std_logic lab=ta}
C {lab_pin.sym} 620 530 0 0 {name=l51 sig_type=std_logic lab=tb}
C {lab_pin.sym} 620 500 0 0 {name=l52 sig_type=std_logic lab=vboost}
T {MPB: LV, n-well at vboost} 660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1200 500 0 0 {name=DISO model=isolbox l=10.0u w=10.0u spiceprefix=X}
C {lab_pin.sym} 1200 440 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 500 0 0 {name=l54 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 1200 560 0 0 {name=l55 sig_type=std_logic lab=vss}
T {DISO: isolated p-well of MNA and MNB, n-ring at vboost} 1260 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 500 0 0 {name=CR1 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l56 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 1800 530 0 0 {name=l57 sig_type=std_logic lab=vss}
T {CR1: reservoir, 1.35 pF each} 1860 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 500 0 0 {name=CR2 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 470 0 0 {name=l58 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 2400 530 0 0 {name=l59 sig_type=std_logic lab=vss}
T {CR2: reservoir} 2460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 500 0 0 {name=CR3 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 470 0 0 {name=l60 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 3000 530 0 0 {name=l61 sig_type=std_logic lab=vss}
T {CR3: reservoir} 3060 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=CR4 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l62 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 0 780 0 0 {name=l63 sig_type=std_logic lab=vss}
T {CR4: reservoir} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 750 0 0 {name=CR5 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l64 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 600 780 0 0 {name=l65 sig_type=std_logic lab=vss}
T {CR5: reservoir} 660 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 750 0 0 {name=CR6 model=cap_cmim w=30.0e-6 l=30.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 720 0 0 {name=l66 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 1200 780 0 0 {name=l67 sig_type=std_logic lab=vss}
T {CR6: reservoir} 1260 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 750 0 0 {name=MR1 w=40.0u l=10.0u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 720 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 750 0 0 {name=l69 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 1820 780 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 750 0 0 {name=l71 sig_type=std_logic lab=vss}
T {MR1: thick-oxide gate cap, about 1.8 pF: 26 pF in all keeps the vcm gate burst under 50 mV} 1860 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 750 0 0 {name=MR2 w=40.0u l=10.0u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 720 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 750 0 0 {name=l73 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 2420 780 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 750 0 0 {name=l75 sig_type=std_logic lab=vss}
T {MR2: thick-oxide reservoir} 2460 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 750 0 0 {name=MR3 w=40.0u l=10.0u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 720 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 750 0 0 {name=l77 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 3020 780 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 750 0 0 {name=l79 sig_type=std_logic lab=vss}
T {MR3: thick-oxide reservoir} 3060 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MR4 w=40.0u l=10.0u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l81 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 20 1030 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l83 sig_type=std_logic lab=vss}
T {MR4: thick-oxide reservoir} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MR5 w=40.0u l=10.0u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1000 0 0 {name=l85 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 620 1030 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l87 sig_type=std_logic lab=vss}
T {MR5: thick-oxide reservoir} 660 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MR6 w=40.0u l=10.0u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l89 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 1220 1030 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l91 sig_type=std_logic lab=vss}
T {MR6: thick-oxide reservoir} 1260 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1000 0 0 {name=MR7 w=40.0u l=10.0u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1000 0 0 {name=l93 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 1820 1030 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l95 sig_type=std_logic lab=vss}
T {MR7: thick-oxide reservoir} 1860 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1000 0 0 {name=MR8 w=40.0u l=10.0u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 1000 0 0 {name=l97 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 2420 1030 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1000 0 0 {name=l99 sig_type=std_logic lab=vss}
T {MR8: thick-oxide reservoir} 2460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1000 0 0 {name=MR9 w=40.0u l=10.0u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 1000 0 0 {name=l101 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 3020 1030 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 1000 0 0 {name=l103 sig_type=std_logic lab=vss}
T {MR9: thick-oxide reservoir} 3060 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1250 0 0 {name=MR10 w=40.0u l=10.0u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1250 0 0 {name=l105 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 20 1280 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1250 0 0 {name=l107 sig_type=std_logic lab=vss}
T {MR10: thick-oxide reservoir} 60 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CW1 model=cparasitic C=1.0f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l108 sig_type=std_logic lab=c1}
C {lab_pin.sym} 0 1530 0 0 {name=l109 sig_type=std_logic lab=vss}
T {estimated wire load of c1} 20 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1500 0 0 {name=CW2 model=cparasitic C=2.0f spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l110 sig_type=std_logic lab=c2}
C {lab_pin.sym} 200 1530 0 0 {name=l111 sig_type=std_logic lab=vss}
T {estimated wire load of c2} 220 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=CW3 model=cparasitic C=14.0f spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l112 sig_type=std_logic lab=ba}
C {lab_pin.sym} 400 1530 0 0 {name=l113 sig_type=std_logic lab=vss}
T {estimated wire load of ba} 420 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=CW4 model=cparasitic C=14.0f spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l114 sig_type=std_logic lab=bb}
C {lab_pin.sym} 600 1530 0 0 {name=l115 sig_type=std_logic lab=vss}
T {estimated wire load of bb} 620 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1500 0 0 {name=CW5 model=cparasitic C=5.0f spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l116 sig_type=std_logic lab=ta}
C {lab_pin.sym} 800 1530 0 0 {name=l117 sig_type=std_logic lab=vss}
T {estimated wire load of ta} 820 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1500 0 0 {name=CW6 model=cparasitic C=5.0f spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 0 {name=l118 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1000 1530 0 0 {name=l119 sig_type=std_logic lab=vss}
T {estimated wire load of tb} 1020 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1500 0 0 {name=CW7 model=cparasitic C=30.0f spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l120 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 1200 1530 0 0 {name=l121 sig_type=std_logic lab=vss}
T {estimated wire load of vboost} 1220 1540 0 0 0.2 0.2 {}
