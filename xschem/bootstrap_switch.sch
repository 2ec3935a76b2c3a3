v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bootstrap_switch: typed out by scripts/gen_sampling.py} 0 -400 0 0 0.4 0.4 {}
T {Wire loads include the MIM bottom plate of CB (about 8 aF/um2).} 0 -350 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vin}
C {opin.sym} -400 40 0 0 {name=p2 lab=vout}
C {ipin.sym} -400 80 0 0 {name=p3 lab=trk}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vboost}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT1P w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=trk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {MT1P: input stage} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MT1N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=trk}
C {lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {MT1N: input stage} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MT2P w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=trkp}
C {lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {MT2P: drives the pre-charge gate} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MT2N w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 sig_type=std_logic lab=trkp}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1820 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {MT2N: drives the pre-charge gate} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MPRE w=4.0u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l17 sig_type=std_logic lab=vout}
C {lab_pin.sym} 2380 0 0 0 {name=l18 sig_type=std_logic lab=trkp}
C {lab_pin.sym} 2420 30 0 0 {name=l19 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2420 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {MPRE: gate at vdd: top plate within 0.4 V of vin before the boost} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MD1P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l22 sig_type=std_logic lab=trk}
C {lab_pin.sym} 3020 30 0 0 {name=l23 sig_type=std_logic lab=nd}
C {lab_pin.sym} 3020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {MD1P: fast reset when trk falls} 3060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MD1N w=0.15u l=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 sig_type=std_logic lab=nd}
C {lab_pin.sym} -20 250 0 0 {name=l26 sig_type=std_logic lab=trk}
C {lab_pin.sym} 20 280 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l28 sig_type=std_logic lab=vss}
T {MD1N: long channel sets the delay, about 1.5 ns at fast} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=CD model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=l29 sig_type=std_logic lab=nd}
C {lab_pin.sym} 600 280 0 0 {name=l30 sig_type=std_logic lab=vss}
T {CD: 38 fF delay load} 660 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MD2P w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 250 0 0 {name=l32 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1220 280 0 0 {name=l33 sig_type=std_logic lab=trkd}
C {lab_pin.sym} 1220 250 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {MD2P: delayed track} 1260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=MD2N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l35 sig_type=std_logic lab=trkd}
C {lab_pin.sym} 1780 250 0 0 {name=l36 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1820 280 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 250 0 0 {name=l38 sig_type=std_logic lab=vss}
T {MD2N: delayed track} 1860 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 250 0 0 {name=MB1P w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 220 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 250 0 0 {name=l40 sig_type=std_logic lab=trk}
C {lab_pin.sym} 2420 280 0 0 {name=l41 sig_type=std_logic lab=bonb}
C {lab_pin.sym} 2420 250 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {MB1P: sampling edge path, one stage from trk} 2460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 250 0 0 {name=MB2P w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 220 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 250 0 0 {name=l44 sig_type=std_logic lab=trkd}
C {lab_pin.sym} 3020 280 0 0 {name=l45 sig_type=std_logic lab=bonb}
C {lab_pin.sym} 3020 250 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {MB2P: NAND} 3060 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MB1N w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l47 sig_type=std_logic lab=bonb}
C {lab_pin.sym} -20 500 0 0 {name=l48 sig_type=std_logic lab=trk}
C {lab_pin.sym} 20 530 0 0 {name=l49 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 20 500 0 0 {name=l50 sig_type=std_logic lab=vss}
T {MB1N: NAND} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MB2N w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l51 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 580 500 0 0 {name=l52 sig_type=std_logic lab=trkd}
C {lab_pin.sym} 620 530 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l54 sig_type=std_logic lab=vss}
T {MB2N: NAND} 660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MB3P w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 500 0 0 {name=l56 sig_type=std_logic lab=bonb}
C {lab_pin.sym} 1220 530 0 0 {name=l57 sig_type=std_logic lab=bon}
C {lab_pin.sym} 1220 500 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {MB3P: boost enable} 1260 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MB3N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l59 sig_type=std_logic lab=bon}
C {lab_pin.sym} 1780 500 0 0 {name=l60 sig_type=std_logic lab=bonb}
C {lab_pin.sym} 1820 530 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 500 0 0 {name=l62 sig_type=std_logic lab=vss}
T {MB3N: boost enable} 1860 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 500 0 0 {name=MLNA w=2.0u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l63 sig_type=std_logic lab=sa}
C {lab_pin.sym} 2380 500 0 0 {name=l64 sig_type=std_logic lab=bon}
C {lab_pin.sym} 2420 530 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 500 0 0 {name=l66 sig_type=std_logic lab=vss}
T {MLNA: gate at vdd only, wide to overpower the cross pair} 2460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 500 0 0 {name=MLNB w=2.0u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 470 0 0 {name=l67 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2980 500 0 0 {name=l68 sig_type=std_logic lab=bonb}
C {lab_pin.sym} 3020 530 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 500 0 0 {name=l70 sig_type=std_logic lab=vss}
T {MLNB: gate at vdd only} 3060 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MLPA w=0.3u l=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l71 sig_type=std_logic lab=vboost}
C {lab_pin.sym} -20 750 0 0 {name=l72 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 780 0 0 {name=l73 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 750 0 0 {name=l74 sig_type=std_logic lab=vboost}
T {MLPA: weak cross pair, long} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=MLPB w=0.3u l=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l75 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 580 750 0 0 {name=l76 sig_type=std_logic lab=sa}
C {lab_pin.sym} 620 780 0 0 {name=l77 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 750 0 0 {name=l78 sig_type=std_logic lab=vboost}
T {MLPB: weak cross pair, long} 660 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 750 0 0 {name=CB model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 720 0 0 {name=l79 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1200 780 0 0 {name=l80 sig_type=std_logic lab=nb}
T {CB: 1.0 pF: gate swing about 0.87 of vdd against the gate load} 1260 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 750 0 0 {name=MCH w=2.0u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 720 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 750 0 0 {name=l82 sig_type=std_logic lab=g}
C {lab_pin.sym} 1820 780 0 0 {name=l83 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1820 750 0 0 {name=l84 sig_type=std_logic lab=nt}
T {MCH: recharges CB in hold; off while g = nt; n-well on nt avoids body effect} 1860 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 750 0 0 {name=MNB w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 720 0 0 {name=l85 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2380 750 0 0 {name=l86 sig_type=std_logic lab=bonb}
C {lab_pin.sym} 2420 780 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 750 0 0 {name=l88 sig_type=std_logic lab=vss}
T {MNB: CB bottom to ground in hold, nb stays below 0.9 V} 2460 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 750 0 0 {name=MIN w=4.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 720 0 0 {name=l89 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2980 750 0 0 {name=l90 sig_type=std_logic lab=g}
C {lab_pin.sym} 3020 780 0 0 {name=l91 sig_type=std_logic lab=vin}
C {lab_pin.sym} 3020 750 0 0 {name=l92 sig_type=std_logic lab=vss}
T {MIN: CB bottom to vin, sees at most the boot voltage} 3060 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MPG w=6.0u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l93 sig_type=std_logic lab=nt}
C {lab_pin.sym} -20 1000 0 0 {name=l94 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 1030 0 0 {name=l95 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 1000 0 0 {name=l96 sig_type=std_logic lab=nt}
T {MPG: boot top to gate, sees vin + vdd} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MGC w=6.0u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l97 sig_type=std_logic lab=g}
C {lab_pin.sym} 580 1000 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1030 0 0 {name=l99 sig_type=std_logic lab=gx}
C {lab_pin.sym} 620 1000 0 0 {name=l100 sig_type=std_logic lab=vss}
T {MGC: cascode: Vds at most vin + vdd - (vdd - Vth)} 660 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MGO w=6.0u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l101 sig_type=std_logic lab=gx}
C {lab_pin.sym} 1180 1000 0 0 {name=l102 sig_type=std_logic lab=bonb}
C {lab_pin.sym} 1220 1030 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l104 sig_type=std_logic lab=vss}
T {MGO: sampling edge: gate down in about 100 ps} 1260 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MS w=32.0u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l105 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1780 1000 0 0 {name=l106 sig_type=std_logic lab=g}
C {lab_pin.sym} 1820 1030 0 0 {name=l107 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1820 1000 0 0 {name=l108 sig_type=std_logic lab=vss}
T {MS: main switch, well under 100 ohm at slow} 1860 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1250 0 0 {name=CW1 model=cparasitic C=5.0f spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l109 sig_type=std_logic lab=g}
C {lab_pin.sym} 0 1280 0 0 {name=l110 sig_type=std_logic lab=vss}
T {estimated wire load of g} 20 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1250 0 0 {name=CW2 model=cparasitic C=4.0f spiceprefix=X}
C {lab_pin.sym} 200 1220 0 0 {name=l111 sig_type=std_logic lab=nt}
C {lab_pin.sym} 200 1280 0 0 {name=l112 sig_type=std_logic lab=vss}
T {estimated wire load of nt} 220 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1250 0 0 {name=CW3 model=cparasitic C=4.0f spiceprefix=X}
C {lab_pin.sym} 400 1220 0 0 {name=l113 sig_type=std_logic lab=nb}
C {lab_pin.sym} 400 1280 0 0 {name=l114 sig_type=std_logic lab=vss}
T {estimated wire load of nb} 420 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1250 0 0 {name=CW4 model=cparasitic C=5.0f spiceprefix=X}
C {lab_pin.sym} 600 1220 0 0 {name=l115 sig_type=std_logic lab=vout}
C {lab_pin.sym} 600 1280 0 0 {name=l116 sig_type=std_logic lab=vss}
T {estimated wire load of vout} 620 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1250 0 0 {name=CW5 model=cparasitic C=3.0f spiceprefix=X}
C {lab_pin.sym} 800 1220 0 0 {name=l117 sig_type=std_logic lab=vin}
C {lab_pin.sym} 800 1280 0 0 {name=l118 sig_type=std_logic lab=vss}
T {estimated wire load of vin} 820 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1250 0 0 {name=CW6 model=cparasitic C=1.0f spiceprefix=X}
C {lab_pin.sym} 1000 1220 0 0 {name=l119 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1000 1280 0 0 {name=l120 sig_type=std_logic lab=vss}
T {estimated wire load of sa} 1020 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1250 0 0 {name=CW7 model=cparasitic C=1.0f spiceprefix=X}
C {lab_pin.sym} 1200 1220 0 0 {name=l121 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1200 1280 0 0 {name=l122 sig_type=std_logic lab=vss}
T {estimated wire load of sb} 1220 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1250 0 0 {name=CW8 model=cparasitic C=2.0f spiceprefix=X}
C {lab_pin.sym} 1400 1220 0 0 {name=l123 sig_type=std_logic lab=bonb}
C {lab_pin.sym} 1400 1280 0 0 {name=l124 sig_type=std_logic lab=vss}
T {estimated wire load of bonb} 1420 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1250 0 0 {name=CW9 model=cparasitic C=2.0f spiceprefix=X}
C {lab_pin.sym} 1600 1220 0 0 {name=l125 sig_type=std_logic lab=trkp}
C {lab_pin.sym} 1600 1280 0 0 {name=l126 sig_type=std_logic lab=vss}
T {estimated wire load of trkp} 1620 1290 0 0 0.2 0.2 {}
