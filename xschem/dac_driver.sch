v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {dac_driver: typed out by scripts/gen_dac_driver.py} 0 -400 0 0 0.4 0.4 {}
T {One driver size serves every group in this first cut, sized for the 64-unit step at slow; the smaller groups are overdriven.} 0 -350 0 0 0.3 0.3 {}
C {opin.sym} -400 0 0 0 {name=p1 lab=bot}
C {ipin.sym} -400 40 0 0 {name=p2 lab=hi}
C {ipin.sym} -400 80 0 0 {name=p3 lab=lo}
C {ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trk}
C {ipin.sym} -400 200 0 0 {name=p6 lab=shift}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vref}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vcm}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vboost}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MTP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=trk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {MTP: track inverter} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MTN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=trk}
C {lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {MTN: track inverter} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MSP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=shiftb}
C {lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {MSP: shift inverter} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MSN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 sig_type=std_logic lab=shiftb}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1820 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {MSN: shift inverter} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MEP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 30 0 0 {name=l19 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2420 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {MEP: enable inverter} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MEN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l21 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2980 0 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 3020 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {MEN: enable inverter} 3060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MHC w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l26 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 20 280 0 0 {name=l27 sig_type=std_logic lab=xh}
C {lab_pin.sym} 20 250 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {MHC: clears the state while trk is high} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MH1 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l29 sig_type=std_logic lab=xh}
C {lab_pin.sym} 580 250 0 0 {name=l30 sig_type=std_logic lab=hi}
C {lab_pin.sym} 620 280 0 0 {name=l31 sig_type=std_logic lab=nh1}
C {lab_pin.sym} 620 250 0 0 {name=l32 sig_type=std_logic lab=vss}
T {MH1: hi last in time, so nearest the output} 660 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MH2 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l33 sig_type=std_logic lab=nh1}
C {lab_pin.sym} 1180 250 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 280 0 0 {name=l35 sig_type=std_logic lab=nh2}
C {lab_pin.sym} 1220 250 0 0 {name=l36 sig_type=std_logic lab=vss}
T {MH2: step enable} 1260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=MH3 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l37 sig_type=std_logic lab=nh2}
C {lab_pin.sym} 1780 250 0 0 {name=l38 sig_type=std_logic lab=xl}
C {lab_pin.sym} 1820 280 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 250 0 0 {name=l40 sig_type=std_logic lab=vss}
T {MH3: blocked once LOW is held: first decision wins} 1860 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 250 0 0 {name=MHQP w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 220 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 250 0 0 {name=l42 sig_type=std_logic lab=xh}
C {lab_pin.sym} 2420 280 0 0 {name=l43 sig_type=std_logic lab=qh}
C {lab_pin.sym} 2420 250 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {MHQP: state output} 2460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 250 0 0 {name=MHQN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 220 0 0 {name=l45 sig_type=std_logic lab=qh}
C {lab_pin.sym} 2980 250 0 0 {name=l46 sig_type=std_logic lab=xh}
C {lab_pin.sym} 3020 280 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 250 0 0 {name=l48 sig_type=std_logic lab=vss}
T {MHQN: state output} 3060 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MHKP w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l50 sig_type=std_logic lab=qh}
C {lab_pin.sym} 20 530 0 0 {name=l51 sig_type=std_logic lab=xh}
C {lab_pin.sym} 20 500 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {MHKP: keeper, long so the set stack wins} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MHKN w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l53 sig_type=std_logic lab=xh}
C {lab_pin.sym} 580 500 0 0 {name=l54 sig_type=std_logic lab=qh}
C {lab_pin.sym} 620 530 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l56 sig_type=std_logic lab=vss}
T {MHKN: keeper, long so the clear device wins} 660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MLC w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 500 0 0 {name=l58 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1220 530 0 0 {name=l59 sig_type=std_logic lab=xl}
C {lab_pin.sym} 1220 500 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {MLC: clears the state while trk is high} 1260 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=ML1 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l61 sig_type=std_logic lab=xl}
C {lab_pin.sym} 1780 500 0 0 {name=l62 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1820 530 0 0 {name=l63 sig_type=std_logic lab=nl1}
C {lab_pin.sym} 1820 500 0 0 {name=l64 sig_type=std_logic lab=vss}
T {ML1: lo last in time, so nearest the output} 1860 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=ML2 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l65 sig_type=std_logic lab=nl1}
C {lab_pin.sym} 2380 500 0 0 {name=l66 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 530 0 0 {name=l67 sig_type=std_logic lab=nl2}
C {lab_pin.sym} 2420 500 0 0 {name=l68 sig_type=std_logic lab=vss}
T {ML2: step enable} 2460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 500 0 0 {name=ML3 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 470 0 0 {name=l69 sig_type=std_logic lab=nl2}
C {lab_pin.sym} 2980 500 0 0 {name=l70 sig_type=std_logic lab=xh}
C {lab_pin.sym} 3020 530 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 500 0 0 {name=l72 sig_type=std_logic lab=vss}
T {ML3: blocked once HIGH is held: first decision wins} 3060 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MLQP w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 750 0 0 {name=l74 sig_type=std_logic lab=xl}
C {lab_pin.sym} 20 780 0 0 {name=l75 sig_type=std_logic lab=ql}
C {lab_pin.sym} 20 750 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {MLQP: state output} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=MLQN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l77 sig_type=std_logic lab=ql}
C {lab_pin.sym} 580 750 0 0 {name=l78 sig_type=std_logic lab=xl}
C {lab_pin.sym} 620 780 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 750 0 0 {name=l80 sig_type=std_logic lab=vss}
T {MLQN: state output} 660 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=MLKP w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 750 0 0 {name=l82 sig_type=std_logic lab=ql}
C {lab_pin.sym} 1220 780 0 0 {name=l83 sig_type=std_logic lab=xl}
C {lab_pin.sym} 1220 750 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {MLKP: keeper, long so the set stack wins} 1260 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 750 0 0 {name=MLKN w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 720 0 0 {name=l85 sig_type=std_logic lab=xl}
C {lab_pin.sym} 1780 750 0 0 {name=l86 sig_type=std_logic lab=ql}
C {lab_pin.sym} 1820 780 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 750 0 0 {name=l88 sig_type=std_logic lab=vss}
T {MLKN: keeper, long so the clear device wins} 1860 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 750 0 0 {name=MPA1 w=4.0u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 720 0 0 {name=l89 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2380 750 0 0 {name=l90 sig_type=std_logic lab=ms}
C {lab_pin.sym} 2420 780 0 0 {name=l91 sig_type=std_logic lab=np1}
C {lab_pin.sym} 2420 750 0 0 {name=l92 sig_type=std_logic lab=vss}
T {MPA1: waits for the vcm switch to be off, last to arrive} 2460 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 750 0 0 {name=MPA2 w=4.0u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 720 0 0 {name=l93 sig_type=std_logic lab=np1}
C {lab_pin.sym} 2980 750 0 0 {name=l94 sig_type=std_logic lab=qh}
C {lab_pin.sym} 3020 780 0 0 {name=l95 sig_type=std_logic lab=np2}
C {lab_pin.sym} 3020 750 0 0 {name=l96 sig_type=std_logic lab=vss}
T {MPA2: request from a held HIGH} 3060 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MPA3 w=4.0u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l97 sig_type=std_logic lab=np1}
C {lab_pin.sym} -20 1000 0 0 {name=l98 sig_type=std_logic lab=shift}
C {lab_pin.sym} 20 1030 0 0 {name=l99 sig_type=std_logic lab=np2}
C {lab_pin.sym} 20 1000 0 0 {name=l100 sig_type=std_logic lab=vss}
T {MPA3: request from the shift group in track} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MPA4 w=4.0u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l101 sig_type=std_logic lab=np2}
C {lab_pin.sym} 580 1000 0 0 {name=l102 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 620 1030 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l104 sig_type=std_logic lab=vss}
T {MPA4: waits for the ground switch to be off} 660 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPB1 w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l105 sig_type=std_logic lab=np3}
C {lab_pin.sym} 1180 1000 0 0 {name=l106 sig_type=std_logic lab=qh}
C {lab_pin.sym} 1220 1030 0 0 {name=l107 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1220 1000 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {MPB1: series pair for the OR term} 1260 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MPB2 w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1000 0 0 {name=l110 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1820 1030 0 0 {name=l111 sig_type=std_logic lab=np3}
C {lab_pin.sym} 1820 1000 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {MPB2: series pair for the OR term} 1860 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1000 0 0 {name=MPB3 w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 1000 0 0 {name=l114 sig_type=std_logic lab=ms}
C {lab_pin.sym} 2420 1030 0 0 {name=l115 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2420 1000 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {MPB3: turns P off at once when M is to turn on} 2460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1000 0 0 {name=MPB4 w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 1000 0 0 {name=l118 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 3020 1030 0 0 {name=l119 sig_type=std_logic lab=gp}
C {lab_pin.sym} 3020 1000 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {MPB4: turns P off at once when N is on} 3060 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MNA1 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l121 sig_type=std_logic lab=gnx}
C {lab_pin.sym} -20 1250 0 0 {name=l122 sig_type=std_logic lab=ms}
C {lab_pin.sym} 20 1280 0 0 {name=l123 sig_type=std_logic lab=nn1}
C {lab_pin.sym} 20 1250 0 0 {name=l124 sig_type=std_logic lab=vss}
T {MNA1: waits for the vcm switch to be off, last to arrive} 60 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1250 0 0 {name=MNA2 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 0 {name=l125 sig_type=std_logic lab=nn1}
C {lab_pin.sym} 580 1250 0 0 {name=l126 sig_type=std_logic lab=ql}
C {lab_pin.sym} 620 1280 0 0 {name=l127 sig_type=std_logic lab=nn2}
C {lab_pin.sym} 620 1250 0 0 {name=l128 sig_type=std_logic lab=vss}
T {MNA2: request from a held LOW} 660 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=MNA3 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 0 {name=l129 sig_type=std_logic lab=nn2}
C {lab_pin.sym} 1180 1250 0 0 {name=l130 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1220 1280 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1250 0 0 {name=l132 sig_type=std_logic lab=vss}
T {MNA3: waits for the vref switch to be off} 1260 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1250 0 0 {name=MNB1 w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1220 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1250 0 0 {name=l134 sig_type=std_logic lab=ql}
C {lab_pin.sym} 1820 1280 0 0 {name=l135 sig_type=std_logic lab=gnx}
C {lab_pin.sym} 1820 1250 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {MNB1: fast release} 1860 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1250 0 0 {name=MNB2 w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1220 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 1250 0 0 {name=l138 sig_type=std_logic lab=ms}
C {lab_pin.sym} 2420 1280 0 0 {name=l139 sig_type=std_logic lab=gnx}
C {lab_pin.sym} 2420 1250 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {MNB2: fast release} 2460 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1250 0 0 {name=MNB3 w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1220 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 1250 0 0 {name=l142 sig_type=std_logic lab=gp}
C {lab_pin.sym} 3020 1280 0 0 {name=l143 sig_type=std_logic lab=gnx}
C {lab_pin.sym} 3020 1250 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {MNB3: fast release} 3060 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MNIP w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l146 sig_type=std_logic lab=gnx}
C {lab_pin.sym} 20 1530 0 0 {name=l147 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 1500 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {MNIP: drives the 4 um switch gate} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MNIN w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l149 sig_type=std_logic lab=gn}
C {lab_pin.sym} 580 1500 0 0 {name=l150 sig_type=std_logic lab=gnx}
C {lab_pin.sym} 620 1530 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l152 sig_type=std_logic lab=vss}
T {MNIN: drives the 4 um switch gate} 660 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MGBP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1500 0 0 {name=l154 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 1530 0 0 {name=l155 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 1220 1500 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {MGBP: ground gate sense} 1260 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MGBN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l157 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 1780 1500 0 0 {name=l158 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1820 1530 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1500 0 0 {name=l160 sig_type=std_logic lab=vss}
T {MGBN: ground gate sense} 1860 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=MMA1 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 0 {name=l161 sig_type=std_logic lab=monb}
C {lab_pin.sym} 2380 1500 0 0 {name=l162 sig_type=std_logic lab=xh}
C {lab_pin.sym} 2420 1530 0 0 {name=l163 sig_type=std_logic lab=nm1}
C {lab_pin.sym} 2420 1500 0 0 {name=l164 sig_type=std_logic lab=vss}
T {MMA1: no HIGH held} 2460 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1500 0 0 {name=MMA2 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 0 {name=l165 sig_type=std_logic lab=nm1}
C {lab_pin.sym} 2980 1500 0 0 {name=l166 sig_type=std_logic lab=xl}
C {lab_pin.sym} 3020 1530 0 0 {name=l167 sig_type=std_logic lab=nm2}
C {lab_pin.sym} 3020 1500 0 0 {name=l168 sig_type=std_logic lab=vss}
T {MMA2: no LOW held} 3060 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=MMA3 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l169 sig_type=std_logic lab=nm2}
C {lab_pin.sym} -20 1750 0 0 {name=l170 sig_type=std_logic lab=shiftb}
C {lab_pin.sym} 20 1780 0 0 {name=l171 sig_type=std_logic lab=nm3}
C {lab_pin.sym} 20 1750 0 0 {name=l172 sig_type=std_logic lab=vss}
T {MMA3: shift released} 60 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1750 0 0 {name=MMA4 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1720 0 0 {name=l173 sig_type=std_logic lab=nm3}
C {lab_pin.sym} 580 1750 0 0 {name=l174 sig_type=std_logic lab=gp}
C {lab_pin.sym} 620 1780 0 0 {name=l175 sig_type=std_logic lab=nm4}
C {lab_pin.sym} 620 1750 0 0 {name=l176 sig_type=std_logic lab=vss}
T {MMA4: vref switch off} 660 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1750 0 0 {name=MMA5 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 0 {name=l177 sig_type=std_logic lab=nm4}
C {lab_pin.sym} 1180 1750 0 0 {name=l178 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 1220 1780 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1750 0 0 {name=l180 sig_type=std_logic lab=vss}
T {MMA5: ground switch off} 1260 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1750 0 0 {name=MMB1 w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1720 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1750 0 0 {name=l182 sig_type=std_logic lab=xh}
C {lab_pin.sym} 1820 1780 0 0 {name=l183 sig_type=std_logic lab=monb}
C {lab_pin.sym} 1820 1750 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {MMB1: decision path to the vcm turn-off, one stage} 1860 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1750 0 0 {name=MMB2 w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1720 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 1750 0 0 {name=l186 sig_type=std_logic lab=xl}
C {lab_pin.sym} 2420 1780 0 0 {name=l187 sig_type=std_logic lab=monb}
C {lab_pin.sym} 2420 1750 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {MMB2: decision path to the vcm turn-off, one stage} 2460 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1750 0 0 {name=MMB3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1720 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 1750 0 0 {name=l190 sig_type=std_logic lab=shiftb}
C {lab_pin.sym} 3020 1780 0 0 {name=l191 sig_type=std_logic lab=monb}
C {lab_pin.sym} 3020 1750 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {MMB3: release} 3060 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MMB4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l194 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 2030 0 0 {name=l195 sig_type=std_logic lab=monb}
C {lab_pin.sym} 20 2000 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {MMB4: release} 60 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=MMB5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2000 0 0 {name=l198 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 620 2030 0 0 {name=l199 sig_type=std_logic lab=monb}
C {lab_pin.sym} 620 2000 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {MMB5: release} 660 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=MMIP w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 2000 0 0 {name=l202 sig_type=std_logic lab=monb}
C {lab_pin.sym} 1220 2030 0 0 {name=l203 sig_type=std_logic lab=mon}
C {lab_pin.sym} 1220 2000 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {MMIP: holds the armed vcm gate at vdd} 1260 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=MMIN w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 0 {name=l205 sig_type=std_logic lab=mon}
C {lab_pin.sym} 1780 2000 0 0 {name=l206 sig_type=std_logic lab=monb}
C {lab_pin.sym} 1820 2030 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2000 0 0 {name=l208 sig_type=std_logic lab=vss}
T {MMIN: sinks the vcm gate charge at a decision} 1860 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2000 0 0 {name=MRP1 w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 2000 0 0 {name=l210 sig_type=std_logic lab=mon}
C {lab_pin.sym} 2420 2030 0 0 {name=l211 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2420 2000 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {MRP1: NAND of mon and enb} 2460 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2000 0 0 {name=MRP2 w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1970 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 2000 0 0 {name=l214 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3020 2030 0 0 {name=l215 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 3020 2000 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {MRP2: NAND of mon and enb} 3060 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2250 0 0 {name=MRN1 w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2220 0 0 {name=l217 sig_type=std_logic lab=holdb}
C {lab_pin.sym} -20 2250 0 0 {name=l218 sig_type=std_logic lab=mon}
C {lab_pin.sym} 20 2280 0 0 {name=l219 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 20 2250 0 0 {name=l220 sig_type=std_logic lab=vss}
T {MRN1: NAND of mon and enb} 60 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2250 0 0 {name=MRN2 w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2220 0 0 {name=l221 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 580 2250 0 0 {name=l222 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 2280 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2250 0 0 {name=l224 sig_type=std_logic lab=vss}
T {MRN2: NAND of mon and enb} 660 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2250 0 0 {name=MHIP w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2220 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 2250 0 0 {name=l226 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1220 2280 0 0 {name=l227 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 2250 0 0 {name=l228 sig_type=std_logic lab=vdd}
T {MHIP: complement for the shifter} 1260 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2250 0 0 {name=MHIN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2220 0 0 {name=l229 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1780 2250 0 0 {name=l230 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1820 2280 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2250 0 0 {name=l232 sig_type=std_logic lab=vss}
T {MHIN: complement for the shifter} 1860 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2250 0 0 {name=MLSNA w=6.0u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2220 0 0 {name=l233 sig_type=std_logic lab=lsa}
C {lab_pin.sym} 2380 2250 0 0 {name=l234 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2420 2280 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 2250 0 0 {name=l236 sig_type=std_logic lab=vss}
T {MLSNA: gate at vdd only, wide to overpower the cross pair} 2460 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2250 0 0 {name=MLSNB w=6.0u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2220 0 0 {name=l237 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 2980 2250 0 0 {name=l238 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 3020 2280 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 2250 0 0 {name=l240 sig_type=std_logic lab=vss}
T {MLSNB: gate at vdd only, wide to overpower the cross pair} 3060 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2500 0 0 {name=MLSPA w=1.0u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l241 sig_type=std_logic lab=vboost}
C {lab_pin.sym} -20 2500 0 0 {name=l242 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 20 2530 0 0 {name=l243 sig_type=std_logic lab=lsa}
C {lab_pin.sym} 20 2500 0 0 {name=l244 sig_type=std_logic lab=vboost}
T {MLSPA: cross pair, weak against the pull-down} 60 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2500 0 0 {name=MLSPB w=1.0u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2470 0 0 {name=l245 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 580 2500 0 0 {name=l246 sig_type=std_logic lab=lsa}
C {lab_pin.sym} 620 2530 0 0 {name=l247 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 620 2500 0 0 {name=l248 sig_type=std_logic lab=vboost}
T {MLSPB: cross pair, charges lsb for the shift group's turn-on} 660 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2500 0 0 {name=MG1P w=1.0u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2470 0 0 {name=l249 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 1180 2500 0 0 {name=l250 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1220 2530 0 0 {name=l251 sig_type=std_logic lab=gmx}
C {lab_pin.sym} 1220 2500 0 0 {name=l252 sig_type=std_logic lab=vboost}
T {MG1P: releases the pull-up as soon as lsb falls} 1260 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2500 0 0 {name=MG1N w=2.0u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2470 0 0 {name=l253 sig_type=std_logic lab=gmx}
C {lab_pin.sym} 1780 2500 0 0 {name=l254 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1820 2530 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2500 0 0 {name=l256 sig_type=std_logic lab=vss}
T {MG1N: turns the vcm switch on for the shift group within 4 ns at slow} 1860 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2500 0 0 {name=MGMP w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2470 0 0 {name=l257 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 2380 2500 0 0 {name=l258 sig_type=std_logic lab=gmx}
C {lab_pin.sym} 2420 2530 0 0 {name=l259 sig_type=std_logic lab=gm}
C {lab_pin.sym} 2420 2500 0 0 {name=l260 sig_type=std_logic lab=vboost}
T {MGMP: charges the vcm gate in track} 2460 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2500 0 0 {name=MGMN w=4.0u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2470 0 0 {name=l261 sig_type=std_logic lab=gm}
C {lab_pin.sym} 2980 2500 0 0 {name=l262 sig_type=std_logic lab=gmx}
C {lab_pin.sym} 3020 2530 0 0 {name=l263 sig_type=std_logic lab=mon}
C {lab_pin.sym} 3020 2500 0 0 {name=l264 sig_type=std_logic lab=vss}
T {MGMN: source at mon, gate at vboost: strong discharge} 3060 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2750 0 0 {name=MSXP w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2720 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2750 0 0 {name=l266 sig_type=std_logic lab=gmx}
C {lab_pin.sym} 20 2780 0 0 {name=l267 sig_type=std_logic lab=msx}
C {lab_pin.sym} 20 2750 0 0 {name=l268 sig_type=std_logic lab=vdd}
T {MSXP: HV input takes the boosted node} 60 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2750 0 0 {name=MSXN w=1.0u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2720 0 0 {name=l269 sig_type=std_logic lab=msx}
C {lab_pin.sym} 580 2750 0 0 {name=l270 sig_type=std_logic lab=gmx}
C {lab_pin.sym} 620 2780 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2750 0 0 {name=l272 sig_type=std_logic lab=vss}
T {MSXN: gate at vboost, fast fall} 660 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2750 0 0 {name=MSP1 w=8.0u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2720 0 0 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 2750 0 0 {name=l274 sig_type=std_logic lab=msx}
C {lab_pin.sym} 1220 2780 0 0 {name=l275 sig_type=std_logic lab=nsx}
C {lab_pin.sym} 1220 2750 0 0 {name=l276 sig_type=std_logic lab=vdd}
T {MSP1: NOR of msx and mon} 1260 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2750 0 0 {name=MSP2 w=5.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2720 0 0 {name=l277 sig_type=std_logic lab=nsx}
C {lab_pin.sym} 1780 2750 0 0 {name=l278 sig_type=std_logic lab=mon}
C {lab_pin.sym} 1820 2780 0 0 {name=l279 sig_type=std_logic lab=ms}
C {lab_pin.sym} 1820 2750 0 0 {name=l280 sig_type=std_logic lab=vdd}
T {MSP2: mon last in time, so nearest the output} 1860 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2750 0 0 {name=MSN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2720 0 0 {name=l281 sig_type=std_logic lab=ms}
C {lab_pin.sym} 2380 2750 0 0 {name=l282 sig_type=std_logic lab=msx}
C {lab_pin.sym} 2420 2780 0 0 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 2750 0 0 {name=l284 sig_type=std_logic lab=vss}
T {MSN1: NOR of msx and mon} 2460 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2750 0 0 {name=MSN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2720 0 0 {name=l285 sig_type=std_logic lab=ms}
C {lab_pin.sym} 2980 2750 0 0 {name=l286 sig_type=std_logic lab=mon}
C {lab_pin.sym} 3020 2780 0 0 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 2750 0 0 {name=l288 sig_type=std_logic lab=vss}
T {MSN2: NOR of msx and mon} 3060 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MREF w=10.0u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l289 sig_type=std_logic lab=vref}
C {lab_pin.sym} -20 3000 0 0 {name=l290 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 3030 0 0 {name=l291 sig_type=std_logic lab=bot}
C {lab_pin.sym} 20 3000 0 0 {name=l292 sig_type=std_logic lab=vdd}
T {MREF: about 420 ohm at slow, settles the 64-unit step} 60 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3000 0 0 {name=MGND w=4.0u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2970 0 0 {name=l293 sig_type=std_logic lab=bot}
C {lab_pin.sym} 580 3000 0 0 {name=l294 sig_type=std_logic lab=gn}
C {lab_pin.sym} 620 3030 0 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 3000 0 0 {name=l296 sig_type=std_logic lab=vss}
T {MGND: about 320 ohm at slow, settles the 64-unit step} 660 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3000 0 0 {name=MVCM w=12.0u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 0 {name=l297 sig_type=std_logic lab=bot}
C {lab_pin.sym} 1180 3000 0 0 {name=l298 sig_type=std_logic lab=gm}
C {lab_pin.sym} 1220 3030 0 0 {name=l299 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1220 3000 0 0 {name=l300 sig_type=std_logic lab=vss}
T {MVCM: about 460 ohm at slow with gate at 1.9 V} 1260 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3250 0 0 {name=CW1 model=cparasitic C=3.0f spiceprefix=X}
C {lab_pin.sym} 0 3220 0 0 {name=l301 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 3280 0 0 {name=l302 sig_type=std_logic lab=vss}
T {estimated wire load of gp} 20 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 3250 0 0 {name=CW2 model=cparasitic C=2.0f spiceprefix=X}
C {lab_pin.sym} 200 3220 0 0 {name=l303 sig_type=std_logic lab=gn}
C {lab_pin.sym} 200 3280 0 0 {name=l304 sig_type=std_logic lab=vss}
T {estimated wire load of gn} 220 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 3250 0 0 {name=CW3 model=cparasitic C=3.0f spiceprefix=X}
C {lab_pin.sym} 400 3220 0 0 {name=l305 sig_type=std_logic lab=gm}
C {lab_pin.sym} 400 3280 0 0 {name=l306 sig_type=std_logic lab=vss}
T {estimated wire load of gm} 420 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 3250 0 0 {name=CW4 model=cparasitic C=2.0f spiceprefix=X}
C {lab_pin.sym} 600 3220 0 0 {name=l307 sig_type=std_logic lab=bot}
C {lab_pin.sym} 600 3280 0 0 {name=l308 sig_type=std_logic lab=vss}
T {estimated wire load of bot} 620 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 3250 0 0 {name=CW5 model=cparasitic C=1.0f spiceprefix=X}
C {lab_pin.sym} 800 3220 0 0 {name=l309 sig_type=std_logic lab=lsa}
C {lab_pin.sym} 800 3280 0 0 {name=l310 sig_type=std_logic lab=vss}
T {estimated wire load of lsa} 820 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 3250 0 0 {name=CW6 model=cparasitic C=1.0f spiceprefix=X}
C {lab_pin.sym} 1000 3220 0 0 {name=l311 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1000 3280 0 0 {name=l312 sig_type=std_logic lab=vss}
T {estimated wire load of lsb} 1020 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3250 0 0 {name=CW7 model=cparasitic C=1.0f spiceprefix=X}
C {lab_pin.sym} 1200 3220 0 0 {name=l313 sig_type=std_logic lab=gmx}
C {lab_pin.sym} 1200 3280 0 0 {name=l314 sig_type=std_logic lab=vss}
T {estimated wire load of gmx} 1220 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 3250 0 0 {name=CW8 model=cparasitic C=2.0f spiceprefix=X}
C {lab_pin.sym} 1400 3220 0 0 {name=l315 sig_type=std_logic lab=monb}
C {lab_pin.sym} 1400 3280 0 0 {name=l316 sig_type=std_logic lab=vss}
T {estimated wire load of monb} 1420 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3250 0 0 {name=CW9 model=cparasitic C=2.0f spiceprefix=X}
C {lab_pin.sym} 1600 3220 0 0 {name=l317 sig_type=std_logic lab=ms}
C {lab_pin.sym} 1600 3280 0 0 {name=l318 sig_type=std_logic lab=vss}
T {estimated wire load of ms} 1620 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 3250 0 0 {name=CW10 model=cparasitic C=1.0f spiceprefix=X}
C {lab_pin.sym} 1800 3220 0 0 {name=l319 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1800 3280 0 0 {name=l320 sig_type=std_logic lab=vss}
T {estimated wire load of holdb} 1820 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3250 0 0 {name=CW11 model=cparasitic C=1.0f spiceprefix=X}
C {lab_pin.sym} 2000 3220 0 0 {name=l321 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2000 3280 0 0 {name=l322 sig_type=std_logic lab=vss}
T {estimated wire load of hold} 2020 3290 0 0 0.2 0.2 {}
