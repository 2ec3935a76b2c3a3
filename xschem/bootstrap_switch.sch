v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bootstrap_switch} -700 -700 0 0 0.8 0.8 {}
T {Bootstrapped NMOS sampling switch of one side. A plain switch gated at vdd (MPRE) first
pulls the top plate vout towards the new input, and the boosted gate rises a few
nanoseconds later, so the main switch never sees the boot voltage plus a full-scale step
between gate and drain. The boot capacitor CB is recharged to vdd in hold and placed
between vin and the gate while tracking. The devices that reach the boosted gate sit in an
isolated p-well that follows vin while tracking. At the sampling edge (trk falling) bonb
rises one stage after trk and pulls the gate down through the cascode MGC and MGO.} -700 -600 0 0 0.25 0.25 {}
T {Ports} -700 -200 0 0 0.4 0.4 {}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=vin}
C {opin.sym} -600 -50 0 0 {name=p2 lab=vout}
C {ipin.sym} -600 0 0 0 {name=p3 lab=trk}
C {iopin.sym} -600 50 0 0 {name=p4 lab=vboost}
C {iopin.sym} -600 100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 150 0 0 {name=p6 lab=vss}
T {Track buffer and pre-charge switch} -60 -130 0 0 0.4 0.4 {}
T {trkp follows trk and gates MPRE at vdd} -60 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT1P w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 20 -60 {lab=vdd}
C {lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 20 30 20 60 {lab=trkb}
C {lab_pin.sym} 20 60 0 0 {name=l2 sig_type=std_logic lab=trkb}
N -20 0 -60 0 {lab=trk}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=trk}
N 20 0 60 0 {lab=vdd}
C {lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {0.6u/0.13u: input inverter, light load on
trk} -60 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MT1N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 460 -30 460 -60 {lab=trkb}
C {lab_pin.sym} 460 -60 0 0 {name=l5 sig_type=std_logic lab=trkb}
N 460 30 460 60 {lab=vss}
C {lab_pin.sym} 460 60 0 0 {name=l6 sig_type=std_logic lab=vss}
N 420 0 380 0 {lab=trk}
C {lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=trk}
N 460 0 500 0 {lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {0.3u/0.13u: input inverter} 380 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=MT2P w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 -30 900 -60 {lab=vdd}
C {lab_pin.sym} 900 -60 0 0 {name=l9 sig_type=std_logic lab=vdd}
N 900 30 900 60 {lab=trkp}
C {lab_pin.sym} 900 60 0 0 {name=l10 sig_type=std_logic lab=trkp}
N 860 0 820 0 {lab=trkb}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=trkb}
N 900 0 940 0 {lab=vdd}
C {lab_pin.sym} 940 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {1.2u/0.13u: drives the gate of MPRE} 820 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=MT2N w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1340 -30 1340 -60 {lab=trkp}
C {lab_pin.sym} 1340 -60 0 0 {name=l13 sig_type=std_logic lab=trkp}
N 1340 30 1340 60 {lab=vss}
C {lab_pin.sym} 1340 60 0 0 {name=l14 sig_type=std_logic lab=vss}
N 1300 0 1260 0 {lab=trkb}
C {lab_pin.sym} 1260 0 0 0 {name=l15 sig_type=std_logic lab=trkb}
N 1340 0 1380 0 {lab=vss}
C {lab_pin.sym} 1380 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {0.6u/0.13u: drives the gate of MPRE} 1260 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MPRE w=4.0u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 310 20 280 {lab=vout}
C {lab_pin.sym} 20 280 0 0 {name=l17 sig_type=std_logic lab=vout}
N 20 370 20 400 {lab=vin}
C {lab_pin.sym} 20 400 0 0 {name=l18 sig_type=std_logic lab=vin}
N -20 340 -60 340 {lab=trkp}
C {lab_pin.sym} -60 340 0 0 {name=l19 sig_type=std_logic lab=trkp}
N 20 340 60 340 {lab=vss}
C {lab_pin.sym} 60 340 0 1 {name=l20 sig_type=std_logic lab=vss}
T {4u/0.13u, 2 fingers: gate at vdd only,
brings the top plate within 0.4 V of vin
before the boost} -60 430 0 0 0.15 0.15 {}
T {Boost delay} 2140 -130 0 0 0.4 0.4 {}
T {nd falls slowly after trk rises, so trkd rises a few ns after trk} 2140 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MD1P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 -30 2220 -60 {lab=vdd}
C {lab_pin.sym} 2220 -60 0 0 {name=l21 sig_type=std_logic lab=vdd}
N 2220 30 2220 60 {lab=nd}
C {lab_pin.sym} 2220 60 0 0 {name=l22 sig_type=std_logic lab=nd}
N 2180 0 2140 0 {lab=trk}
C {lab_pin.sym} 2140 0 0 0 {name=l23 sig_type=std_logic lab=trk}
N 2220 0 2260 0 {lab=vdd}
C {lab_pin.sym} 2260 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {0.3u/0.13u: resets nd at once when trk falls} 2140 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 0 0 0 {name=MD1N w=0.15u l=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2660 -30 2660 -60 {lab=nd}
C {lab_pin.sym} 2660 -60 0 0 {name=l25 sig_type=std_logic lab=nd}
N 2660 30 2660 60 {lab=vss}
C {lab_pin.sym} 2660 60 0 0 {name=l26 sig_type=std_logic lab=vss}
N 2620 0 2580 0 {lab=trk}
C {lab_pin.sym} 2580 0 0 0 {name=l27 sig_type=std_logic lab=trk}
N 2660 0 2700 0 {lab=vss}
C {lab_pin.sym} 2700 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {0.15u/2u: the long channel sets the boost
delay, about 1.5 ns at fast} 2580 90 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3080 0 0 0 {name=CD model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
N 3080 -30 3080 -60 {lab=nd}
C {lab_pin.sym} 3080 -60 0 0 {name=l29 sig_type=std_logic lab=nd}
N 3080 30 3080 60 {lab=vss}
C {lab_pin.sym} 3080 60 0 0 {name=l30 sig_type=std_logic lab=vss}
T {5u x 5u, 38 fF: delay load on nd} 3020 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 0 0 0 {name=MD2P w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3540 -30 3540 -60 {lab=vdd}
C {lab_pin.sym} 3540 -60 0 0 {name=l31 sig_type=std_logic lab=vdd}
N 3540 30 3540 60 {lab=trkd}
C {lab_pin.sym} 3540 60 0 0 {name=l32 sig_type=std_logic lab=trkd}
N 3500 0 3460 0 {lab=nd}
C {lab_pin.sym} 3460 0 0 0 {name=l33 sig_type=std_logic lab=nd}
N 3540 0 3580 0 {lab=vdd}
C {lab_pin.sym} 3580 0 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {0.6u/0.13u: restores the delayed track trkd} 3460 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 340 0 0 {name=MD2N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 310 2220 280 {lab=trkd}
C {lab_pin.sym} 2220 280 0 0 {name=l35 sig_type=std_logic lab=trkd}
N 2220 370 2220 400 {lab=vss}
C {lab_pin.sym} 2220 400 0 0 {name=l36 sig_type=std_logic lab=vss}
N 2180 340 2140 340 {lab=nd}
C {lab_pin.sym} 2140 340 0 0 {name=l37 sig_type=std_logic lab=nd}
N 2220 340 2260 340 {lab=vss}
C {lab_pin.sym} 2260 340 0 1 {name=l38 sig_type=std_logic lab=vss}
T {0.3u/0.13u: restores trkd} 2140 430 0 0 0.15 0.15 {}
T {Boost enable} 4340 -130 0 0 0.4 0.4 {}
T {bonb falls with trkd and rises when trk falls, and bon is its complement} 4340 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=MB1P w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4420 -30 4420 -60 {lab=vdd}
C {lab_pin.sym} 4420 -60 0 0 {name=l39 sig_type=std_logic lab=vdd}
N 4420 30 4420 60 {lab=bonb}
C {lab_pin.sym} 4420 60 0 0 {name=l40 sig_type=std_logic lab=bonb}
N 4380 0 4340 0 {lab=trk}
C {lab_pin.sym} 4340 0 0 0 {name=l41 sig_type=std_logic lab=trk}
N 4420 0 4460 0 {lab=vdd}
C {lab_pin.sym} 4460 0 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {3u/0.13u: the sampling edge is one stage
from trk, so bonb rises fast} 4340 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4840 0 0 0 {name=MB2P w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4860 -30 4860 -60 {lab=vdd}
C {lab_pin.sym} 4860 -60 0 0 {name=l43 sig_type=std_logic lab=vdd}
N 4860 30 4860 60 {lab=bonb}
C {lab_pin.sym} 4860 60 0 0 {name=l44 sig_type=std_logic lab=bonb}
N 4820 0 4780 0 {lab=trkd}
C {lab_pin.sym} 4780 0 0 0 {name=l45 sig_type=std_logic lab=trkd}
N 4860 0 4900 0 {lab=vdd}
C {lab_pin.sym} 4900 0 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {1u/0.13u: NAND of trk and trkd} 4780 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 0 0 0 {name=MB1N w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5300 -30 5300 -60 {lab=bonb}
C {lab_pin.sym} 5300 -60 0 0 {name=l47 sig_type=std_logic lab=bonb}
N 5300 30 5300 60 {lab=nb1}
C {lab_pin.sym} 5300 60 0 0 {name=l48 sig_type=std_logic lab=nb1}
N 5260 0 5220 0 {lab=trk}
C {lab_pin.sym} 5220 0 0 0 {name=l49 sig_type=std_logic lab=trk}
N 5300 0 5340 0 {lab=vss}
C {lab_pin.sym} 5340 0 0 1 {name=l50 sig_type=std_logic lab=vss}
T {2u/0.13u: NAND stack} 5220 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5720 0 0 0 {name=MB2N w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5740 -30 5740 -60 {lab=nb1}
C {lab_pin.sym} 5740 -60 0 0 {name=l51 sig_type=std_logic lab=nb1}
N 5740 30 5740 60 {lab=vss}
C {lab_pin.sym} 5740 60 0 0 {name=l52 sig_type=std_logic lab=vss}
N 5700 0 5660 0 {lab=trkd}
C {lab_pin.sym} 5660 0 0 0 {name=l53 sig_type=std_logic lab=trkd}
N 5740 0 5780 0 {lab=vss}
C {lab_pin.sym} 5780 0 0 1 {name=l54 sig_type=std_logic lab=vss}
T {2u/0.13u: NAND stack} 5660 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 340 0 0 {name=MB3P w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4420 310 4420 280 {lab=vdd}
C {lab_pin.sym} 4420 280 0 0 {name=l55 sig_type=std_logic lab=vdd}
N 4420 370 4420 400 {lab=bon}
C {lab_pin.sym} 4420 400 0 0 {name=l56 sig_type=std_logic lab=bon}
N 4380 340 4340 340 {lab=bonb}
C {lab_pin.sym} 4340 340 0 0 {name=l57 sig_type=std_logic lab=bonb}
N 4420 340 4460 340 {lab=vdd}
C {lab_pin.sym} 4460 340 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {1u/0.13u: boost enable bon} 4340 430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 340 0 0 {name=MB3N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4860 310 4860 280 {lab=bon}
C {lab_pin.sym} 4860 280 0 0 {name=l59 sig_type=std_logic lab=bon}
N 4860 370 4860 400 {lab=vss}
C {lab_pin.sym} 4860 400 0 0 {name=l60 sig_type=std_logic lab=vss}
N 4820 340 4780 340 {lab=bonb}
C {lab_pin.sym} 4780 340 0 0 {name=l61 sig_type=std_logic lab=bonb}
N 4860 340 4900 340 {lab=vss}
C {lab_pin.sym} 4900 340 0 1 {name=l62 sig_type=std_logic lab=vss}
T {0.5u/0.13u: boost enable bon} 4780 430 0 0 0.15 0.15 {}
T {Level shifter to vboost} -60 970 0 0 0.4 0.4 {}
T {sa is low while boosting and at vboost in hold} -60 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MLNA w=2.0u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1070 20 1040 {lab=sa}
C {lab_pin.sym} 20 1040 0 0 {name=l63 sig_type=std_logic lab=sa}
N 20 1130 20 1160 {lab=vss}
C {lab_pin.sym} 20 1160 0 0 {name=l64 sig_type=std_logic lab=vss}
N -20 1100 -60 1100 {lab=bon}
C {lab_pin.sym} -60 1100 0 0 {name=l65 sig_type=std_logic lab=bon}
N 20 1100 60 1100 {lab=vss}
C {lab_pin.sym} 60 1100 0 1 {name=l66 sig_type=std_logic lab=vss}
T {2u/0.45u thick oxide: gate at vdd only, wide
to overpower the cross pair} -60 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1100 0 0 {name=MLNB w=2.0u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 460 1070 460 1040 {lab=sb}
C {lab_pin.sym} 460 1040 0 0 {name=l67 sig_type=std_logic lab=sb}
N 460 1130 460 1160 {lab=vss}
C {lab_pin.sym} 460 1160 0 0 {name=l68 sig_type=std_logic lab=vss}
N 420 1100 380 1100 {lab=bonb}
C {lab_pin.sym} 380 1100 0 0 {name=l69 sig_type=std_logic lab=bonb}
N 460 1100 500 1100 {lab=vss}
C {lab_pin.sym} 500 1100 0 1 {name=l70 sig_type=std_logic lab=vss}
T {2u/0.45u thick oxide: as MLNA} 380 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1100 0 0 {name=MLPA w=0.3u l=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 900 1070 900 1040 {lab=vboost}
C {lab_pin.sym} 900 1040 0 0 {name=l71 sig_type=std_logic lab=vboost}
N 900 1130 900 1160 {lab=sa}
C {lab_pin.sym} 900 1160 0 0 {name=l72 sig_type=std_logic lab=sa}
N 860 1100 820 1100 {lab=sb}
C {lab_pin.sym} 820 1100 0 0 {name=l73 sig_type=std_logic lab=sb}
N 900 1100 940 1100 {lab=vboost}
C {lab_pin.sym} 940 1100 0 1 {name=l74 sig_type=std_logic lab=vboost}
T {0.3u/0.9u thick oxide: weak and long, so the
pull-downs win} 820 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 1100 0 0 {name=MLPB w=0.3u l=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1340 1070 1340 1040 {lab=vboost}
C {lab_pin.sym} 1340 1040 0 0 {name=l75 sig_type=std_logic lab=vboost}
N 1340 1130 1340 1160 {lab=sb}
C {lab_pin.sym} 1340 1160 0 0 {name=l76 sig_type=std_logic lab=sb}
N 1300 1100 1260 1100 {lab=sa}
C {lab_pin.sym} 1260 1100 0 0 {name=l77 sig_type=std_logic lab=sa}
N 1340 1100 1380 1100 {lab=vboost}
C {lab_pin.sym} 1380 1100 0 1 {name=l78 sig_type=std_logic lab=vboost}
T {0.3u/0.9u thick oxide: as MLPA} 1260 1190 0 0 0.15 0.15 {}
T {Boot capacitor and its charge path} 2140 970 0 0 0.4 0.4 {}
T {CB charges to vdd in hold and lifts the gate g to vin plus about 0.87 vdd while tracking} 2140 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 1100 0 0 {name=CB model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
N 2200 1070 2200 1040 {lab=nt}
C {lab_pin.sym} 2200 1040 0 0 {name=l79 sig_type=std_logic lab=nt}
N 2200 1130 2200 1160 {lab=nb}
C {lab_pin.sym} 2200 1160 0 0 {name=l80 sig_type=std_logic lab=nb}
T {26u x 26u, 1.0 pF: the gate swing is about
0.87 of vdd against the gate load} 2140 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 1100 0 0 {name=MCH w=2.0u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2660 1070 2660 1040 {lab=vdd}
C {lab_pin.sym} 2660 1040 0 0 {name=l81 sig_type=std_logic lab=vdd}
N 2660 1130 2660 1160 {lab=nt}
C {lab_pin.sym} 2660 1160 0 0 {name=l82 sig_type=std_logic lab=nt}
N 2620 1100 2580 1100 {lab=g}
C {lab_pin.sym} 2580 1100 0 0 {name=l83 sig_type=std_logic lab=g}
N 2660 1100 2700 1100 {lab=nt}
C {lab_pin.sym} 2700 1100 0 1 {name=l84 sig_type=std_logic lab=nt}
T {2u/0.45u thick oxide: recharges CB in hold
and is off while g equals nt. Its n-well on
nt avoids body effect} 2580 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 1100 0 0 {name=MNB w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3100 1070 3100 1040 {lab=nb}
C {lab_pin.sym} 3100 1040 0 0 {name=l85 sig_type=std_logic lab=nb}
N 3100 1130 3100 1160 {lab=vss}
C {lab_pin.sym} 3100 1160 0 0 {name=l86 sig_type=std_logic lab=vss}
N 3060 1100 3020 1100 {lab=bonb}
C {lab_pin.sym} 3020 1100 0 0 {name=l87 sig_type=std_logic lab=bonb}
N 3100 1100 3140 1100 {lab=vss}
C {lab_pin.sym} 3140 1100 0 1 {name=l88 sig_type=std_logic lab=vss}
T {2u/0.13u: CB bottom to ground in hold, nb
stays below 0.9 V} 3020 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 1100 0 0 {name=MIN w=4.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3540 1070 3540 1040 {lab=nb}
C {lab_pin.sym} 3540 1040 0 0 {name=l89 sig_type=std_logic lab=nb}
N 3540 1130 3540 1160 {lab=vin}
C {lab_pin.sym} 3540 1160 0 0 {name=l90 sig_type=std_logic lab=vin}
N 3500 1100 3460 1100 {lab=g}
C {lab_pin.sym} 3460 1100 0 0 {name=l91 sig_type=std_logic lab=g}
N 3540 1100 3580 1100 {lab=well}
C {lab_pin.sym} 3580 1100 0 1 {name=l92 sig_type=std_logic lab=well}
T {4u/0.13u: CB bottom to vin while boosting} 3460 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1440 0 0 {name=MPG w=6.0u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2220 1410 2220 1380 {lab=nt}
C {lab_pin.sym} 2220 1380 0 0 {name=l93 sig_type=std_logic lab=nt}
N 2220 1470 2220 1500 {lab=g}
C {lab_pin.sym} 2220 1500 0 0 {name=l94 sig_type=std_logic lab=g}
N 2180 1440 2140 1440 {lab=sa}
C {lab_pin.sym} 2140 1440 0 0 {name=l95 sig_type=std_logic lab=sa}
N 2220 1440 2260 1440 {lab=nt}
C {lab_pin.sym} 2260 1440 0 1 {name=l96 sig_type=std_logic lab=nt}
T {6u/0.45u thick oxide, 2 fingers: boot top to
gate, sees vin plus vdd} 2140 1530 0 0 0.15 0.15 {}
T {Gate discharge} 4340 970 0 0 0.4 0.4 {}
T {cascoded, so the LV pull-down stays within vdd} 4340 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1100 0 0 {name=MGC w=6.0u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4420 1070 4420 1040 {lab=g}
C {lab_pin.sym} 4420 1040 0 0 {name=l97 sig_type=std_logic lab=g}
N 4420 1130 4420 1160 {lab=gx}
C {lab_pin.sym} 4420 1160 0 0 {name=l98 sig_type=std_logic lab=gx}
N 4380 1100 4340 1100 {lab=vdd}
C {lab_pin.sym} 4340 1100 0 0 {name=l99 sig_type=std_logic lab=vdd}
N 4420 1100 4460 1100 {lab=well}
C {lab_pin.sym} 4460 1100 0 1 {name=l100 sig_type=std_logic lab=well}
T {6u/0.13u, 2 fingers: cascode with its gate
at vdd, so MGO sees at most vdd} 4340 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 1100 0 0 {name=MGO w=6.0u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4860 1070 4860 1040 {lab=gx}
C {lab_pin.sym} 4860 1040 0 0 {name=l101 sig_type=std_logic lab=gx}
N 4860 1130 4860 1160 {lab=vss}
C {lab_pin.sym} 4860 1160 0 0 {name=l102 sig_type=std_logic lab=vss}
N 4820 1100 4780 1100 {lab=bonb}
C {lab_pin.sym} 4780 1100 0 0 {name=l103 sig_type=std_logic lab=bonb}
N 4860 1100 4900 1100 {lab=vss}
C {lab_pin.sym} 4900 1100 0 1 {name=l104 sig_type=std_logic lab=vss}
T {6u/0.13u, 2 fingers: pulls the gate down in
about 100 ps at the sampling edge} 4780 1190 0 0 0.15 0.15 {}
T {Main switch} -60 1970 0 0 0.4 0.4 {}
T {vin to the top plate vout} -60 2005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MS w=32.0u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 2070 20 2040 {lab=vout}
C {lab_pin.sym} 20 2040 0 0 {name=l105 sig_type=std_logic lab=vout}
N 20 2130 20 2160 {lab=vin}
C {lab_pin.sym} 20 2160 0 0 {name=l106 sig_type=std_logic lab=vin}
N -20 2100 -60 2100 {lab=g}
C {lab_pin.sym} -60 2100 0 0 {name=l107 sig_type=std_logic lab=g}
N 20 2100 60 2100 {lab=well}
C {lab_pin.sym} 60 2100 0 1 {name=l108 sig_type=std_logic lab=well}
T {32u/0.13u, 8 fingers: main switch, well
under 100 ohm at slow} -60 2190 0 0 0.15 0.15 {}
T {Isolated well} 940 1970 0 0 0.4 0.4 {}
T {the devices whose gate or drain reaches the boosted gate sit in a p-well that follows vin while
tracking and is held at ground in hold, so no terminal pair sees more than the boot voltage} 940 2005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2100 0 0 {name=MWT w=4.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 2070 1020 2040 {lab=well}
C {lab_pin.sym} 1020 2040 0 0 {name=l109 sig_type=std_logic lab=well}
N 1020 2130 1020 2160 {lab=vin}
C {lab_pin.sym} 1020 2160 0 0 {name=l110 sig_type=std_logic lab=vin}
N 980 2100 940 2100 {lab=g}
C {lab_pin.sym} 940 2100 0 0 {name=l111 sig_type=std_logic lab=g}
N 1020 2100 1060 2100 {lab=well}
C {lab_pin.sym} 1060 2100 0 1 {name=l112 sig_type=std_logic lab=well}
T {4u/0.13u: gated by g, so the well follows
vin as soon as the gate rises} 940 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2100 0 0 {name=MWH w=1.0u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1460 2070 1460 2040 {lab=well}
C {lab_pin.sym} 1460 2040 0 0 {name=l113 sig_type=std_logic lab=well}
N 1460 2130 1460 2160 {lab=vss}
C {lab_pin.sym} 1460 2160 0 0 {name=l114 sig_type=std_logic lab=vss}
N 1420 2100 1380 2100 {lab=sa}
C {lab_pin.sym} 1380 2100 0 0 {name=l115 sig_type=std_logic lab=sa}
N 1460 2100 1500 2100 {lab=vss}
C {lab_pin.sym} 1500 2100 0 1 {name=l116 sig_type=std_logic lab=vss}
T {1u/0.45u thick oxide: gated by sa, which
rises only after g has fallen, so the well
never joins vin to ground} 1380 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/isolbox.sym} 1880 2100 0 0 {name=DW model=isolbox l=10.0u w=14.0u spiceprefix=X}
N 1880 2040 1880 2010 {lab=well}
C {lab_pin.sym} 1880 2010 0 0 {name=l117 sig_type=std_logic lab=well}
N 1880 2100 1920 2100 {lab=vdd}
C {lab_pin.sym} 1920 2100 0 1 {name=l118 sig_type=std_logic lab=vdd}
N 1880 2160 1880 2190 {lab=vss}
C {lab_pin.sym} 1880 2190 0 0 {name=l119 sig_type=std_logic lab=vss}
T {14u x 10u: isolated p-well of MS, MIN, MGC
and MWT. Its n-ring is on vdd, above the
well at every input, because on vboost the
kit's isolbox model stalled the time step at
slow} 1820 2190 0 0 0.15 0.15 {}
T {Estimated wire loads} 2940 1970 0 0 0.4 0.4 {}
T {to substrate, dropped once the switch is drawn} 2940 2005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 2100 0 0 {name=CW1 model=cparasitic C=5.0f spiceprefix=X}
N 3000 2070 3000 2040 {lab=g}
C {lab_pin.sym} 3000 2040 0 0 {name=l120 sig_type=std_logic lab=g}
N 3000 2130 3000 2160 {lab=vss}
C {lab_pin.sym} 3000 2160 0 0 {name=l121 sig_type=std_logic lab=vss}
T {5 fF: gate wire across the main switch} 2940 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3440 2100 0 0 {name=CW2 model=cparasitic C=4.0f spiceprefix=X}
N 3440 2070 3440 2040 {lab=nt}
C {lab_pin.sym} 3440 2040 0 0 {name=l122 sig_type=std_logic lab=nt}
N 3440 2130 3440 2160 {lab=vss}
C {lab_pin.sym} 3440 2160 0 0 {name=l123 sig_type=std_logic lab=vss}
T {4 fF: boot capacitor top} 3380 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3880 2100 0 0 {name=CW3 model=cparasitic C=4.0f spiceprefix=X}
N 3880 2070 3880 2040 {lab=nb}
C {lab_pin.sym} 3880 2040 0 0 {name=l124 sig_type=std_logic lab=nb}
N 3880 2130 3880 2160 {lab=vss}
C {lab_pin.sym} 3880 2160 0 0 {name=l125 sig_type=std_logic lab=vss}
T {4 fF: boot capacitor bottom, MIM bottom
plate included (about 8 aF/um2)} 3820 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4320 2100 0 0 {name=CW4 model=cparasitic C=5.0f spiceprefix=X}
N 4320 2070 4320 2040 {lab=vout}
C {lab_pin.sym} 4320 2040 0 0 {name=l126 sig_type=std_logic lab=vout}
N 4320 2130 4320 2160 {lab=vss}
C {lab_pin.sym} 4320 2160 0 0 {name=l127 sig_type=std_logic lab=vss}
T {5 fF: output to the top plate} 4260 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3000 2440 0 0 {name=CW5 model=cparasitic C=3.0f spiceprefix=X}
N 3000 2410 3000 2380 {lab=vin}
C {lab_pin.sym} 3000 2380 0 0 {name=l128 sig_type=std_logic lab=vin}
N 3000 2470 3000 2500 {lab=vss}
C {lab_pin.sym} 3000 2500 0 0 {name=l129 sig_type=std_logic lab=vss}
T {3 fF: input} 2940 2530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3440 2440 0 0 {name=CW6 model=cparasitic C=1.0f spiceprefix=X}
N 3440 2410 3440 2380 {lab=sa}
C {lab_pin.sym} 3440 2380 0 0 {name=l130 sig_type=std_logic lab=sa}
N 3440 2470 3440 2500 {lab=vss}
C {lab_pin.sym} 3440 2500 0 0 {name=l131 sig_type=std_logic lab=vss}
T {1 fF: short local wire} 3380 2530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3880 2440 0 0 {name=CW7 model=cparasitic C=1.0f spiceprefix=X}
N 3880 2410 3880 2380 {lab=sb}
C {lab_pin.sym} 3880 2380 0 0 {name=l132 sig_type=std_logic lab=sb}
N 3880 2470 3880 2500 {lab=vss}
C {lab_pin.sym} 3880 2500 0 0 {name=l133 sig_type=std_logic lab=vss}
T {1 fF: short local wire} 3820 2530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4320 2440 0 0 {name=CW8 model=cparasitic C=2.0f spiceprefix=X}
N 4320 2410 4320 2380 {lab=bonb}
C {lab_pin.sym} 4320 2380 0 0 {name=l134 sig_type=std_logic lab=bonb}
N 4320 2470 4320 2500 {lab=vss}
C {lab_pin.sym} 4320 2500 0 0 {name=l135 sig_type=std_logic lab=vss}
T {2 fF: bonb to three gates} 4260 2530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3000 2780 0 0 {name=CW9 model=cparasitic C=2.0f spiceprefix=X}
N 3000 2750 3000 2720 {lab=trkp}
C {lab_pin.sym} 3000 2720 0 0 {name=l136 sig_type=std_logic lab=trkp}
N 3000 2810 3000 2840 {lab=vss}
C {lab_pin.sym} 3000 2840 0 0 {name=l137 sig_type=std_logic lab=vss}
T {2 fF: trkp to the pre-charge gate} 2940 2870 0 0 0.15 0.15 {}
