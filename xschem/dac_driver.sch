v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_driver} -700 -700 0 0 0.8 0.8 {}
T {One bottom plate of the DAC. In track the plate sits at vcm, or at vref for the shift
group. While its step is enabled the vcm gate is released to mon, which sits at vdd, and
the first decision pulls mon and takes the plate to vref (hi) or to ground (lo), where it
stays until the next track. Every width is an expression of units, the group's count of
unit capacitors (1 to 64).} -700 -600 0 0 0.25 0.25 {}
T {Ports} -700 -200 0 0 0.4 0.4 {}
C {opin.sym} -600 -100 0 0 {name=p1 lab=bot}
C {ipin.sym} -600 -50 0 0 {name=p2 lab=hi}
C {ipin.sym} -600 0 0 0 {name=p3 lab=lo}
C {ipin.sym} -600 50 0 0 {name=p4 lab=en}
C {ipin.sym} -600 100 0 0 {name=p5 lab=trk}
C {ipin.sym} -600 150 0 0 {name=p6 lab=shift}
C {iopin.sym} -600 200 0 0 {name=p7 lab=vref}
C {iopin.sym} -600 250 0 0 {name=p8 lab=vcm}
C {iopin.sym} -600 300 0 0 {name=p9 lab=vboost}
C {iopin.sym} -600 350 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 400 0 0 {name=p11 lab=vss}
T {Track inverter} -60 -130 0 0 0.4 0.4 {}
T {trkb for the clear devices of both capture latches} -60 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 70 0 0 {name=MTP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 40 20 10 {lab=vdd}
C {lab_pin.sym} 20 10 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 20 100 20 130 {lab=trkb}
C {lab_pin.sym} 20 130 0 0 {name=l2 sig_type=std_logic lab=trkb}
N -20 70 -60 70 {lab=trk}
C {lab_pin.sym} -60 70 0 0 {name=l3 sig_type=std_logic lab=trk}
N 20 70 60 70 {lab=vdd}
C {lab_pin.sym} 60 70 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum inverter, loads only the two clear gates} -60 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 70 0 0 {name=MTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 40 500 10 {lab=trkb}
C {lab_pin.sym} 500 10 0 0 {name=l5 sig_type=std_logic lab=trkb}
N 500 100 500 130 {lab=vss}
C {lab_pin.sym} 500 130 0 0 {name=l6 sig_type=std_logic lab=vss}
N 460 70 420 70 {lab=trk}
C {lab_pin.sym} 420 70 0 0 {name=l7 sig_type=std_logic lab=trk}
N 500 70 540 70 {lab=vss}
C {lab_pin.sym} 540 70 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum inverter} 420 150 0 0 0.15 0.15 {}
T {Capture, decision high} -60 370 0 0 0.4 0.4 {}
T {xh falls when hi arrives while the step is enabled and no low decision is held. It is cleared in track.} -60 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 570 0 0 {name=MH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 540 20 510 {lab=xh}
C {lab_pin.sym} 20 510 0 0 {name=l9 sig_type=std_logic lab=xh}
N 20 600 20 630 {lab=nh1}
C {lab_pin.sym} 20 630 0 0 {name=l10 sig_type=std_logic lab=nh1}
N -20 570 -60 570 {lab=hi}
C {lab_pin.sym} -60 570 0 0 {name=l11 sig_type=std_logic lab=hi}
N 20 570 60 570 {lab=vss}
C {lab_pin.sym} 60 570 0 1 {name=l12 sig_type=std_logic lab=vss}
T {hi arrives last, so it sits at xh, 1u for a light detector
load} -60 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 570 0 0 {name=MH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 540 500 510 {lab=nh1}
C {lab_pin.sym} 500 510 0 0 {name=l13 sig_type=std_logic lab=nh1}
N 500 600 500 630 {lab=nh2}
C {lab_pin.sym} 500 630 0 0 {name=l14 sig_type=std_logic lab=nh2}
N 460 570 420 570 {lab=xl}
C {lab_pin.sym} 420 570 0 0 {name=l15 sig_type=std_logic lab=xl}
N 500 570 540 570 {lab=vss}
C {lab_pin.sym} 540 570 0 1 {name=l16 sig_type=std_logic lab=vss}
T {blocked once low is held, so the first decision wins} 420 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 570 0 0 {name=MH3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 540 980 510 {lab=nh2}
C {lab_pin.sym} 980 510 0 0 {name=l17 sig_type=std_logic lab=nh2}
N 980 600 980 630 {lab=vss}
C {lab_pin.sym} 980 630 0 0 {name=l18 sig_type=std_logic lab=vss}
N 940 570 900 570 {lab=en}
C {lab_pin.sym} 900 570 0 0 {name=l19 sig_type=std_logic lab=en}
N 980 570 1020 570 {lab=vss}
C {lab_pin.sym} 1020 570 0 1 {name=l20 sig_type=std_logic lab=vss}
T {step enable, at the ground end so that its falling gate
kicks only nh2, which the on device above holds} 900 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 570 0 0 {name=MHC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 540 1460 510 {lab=vdd}
C {lab_pin.sym} 1460 510 0 0 {name=l21 sig_type=std_logic lab=vdd}
N 1460 600 1460 630 {lab=xh}
C {lab_pin.sym} 1460 630 0 0 {name=l22 sig_type=std_logic lab=xh}
N 1420 570 1380 570 {lab=trkb}
C {lab_pin.sym} 1380 570 0 0 {name=l23 sig_type=std_logic lab=trkb}
N 1460 570 1500 570 {lab=vdd}
C {lab_pin.sym} 1500 570 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {clears xh in track, 29 ns to do it} 1380 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 570 0 0 {name=MHK l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1940 540 1940 510 {lab=vdd}
C {lab_pin.sym} 1940 510 0 0 {name=l25 sig_type=std_logic lab=vdd}
N 1940 600 1940 630 {lab=xh}
C {lab_pin.sym} 1940 630 0 0 {name=l26 sig_type=std_logic lab=xh}
N 1900 570 1860 570 {lab=qh}
C {lab_pin.sym} 1860 570 0 0 {name=l27 sig_type=std_logic lab=qh}
N 1940 570 1980 570 {lab=vdd}
C {lab_pin.sym} 1980 570 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {keeper, long so the set stack overpowers it} 1860 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 570 0 0 {name=MHP l=0.13u w="'max(0.5u,units*0.04u)'" ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 540 2420 510 {lab=vdd}
C {lab_pin.sym} 2420 510 0 0 {name=l29 sig_type=std_logic lab=vdd}
N 2420 600 2420 630 {lab=qh}
C {lab_pin.sym} 2420 630 0 0 {name=l30 sig_type=std_logic lab=qh}
N 2380 570 2340 570 {lab=xh}
C {lab_pin.sym} 2340 570 0 0 {name=l31 sig_type=std_logic lab=xh}
N 2420 570 2460 570 {lab=vdd}
C {lab_pin.sym} 2460 570 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {drives the vref gate and the release pull-up, scales with
them} 2340 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 570 0 0 {name=MHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2900 540 2900 510 {lab=qh}
C {lab_pin.sym} 2900 510 0 0 {name=l33 sig_type=std_logic lab=qh}
N 2900 600 2900 630 {lab=vss}
C {lab_pin.sym} 2900 630 0 0 {name=l34 sig_type=std_logic lab=vss}
N 2860 570 2820 570 {lab=xh}
C {lab_pin.sym} 2820 570 0 0 {name=l35 sig_type=std_logic lab=xh}
N 2900 570 2940 570 {lab=vss}
C {lab_pin.sym} 2940 570 0 1 {name=l36 sig_type=std_logic lab=vss}
T {qh falls only in track} 2820 650 0 0 0.15 0.15 {}
T {Capture, decision low} -60 870 0 0 0.4 0.4 {}
T {the mirror of the high latch, blocked once high is held} -60 905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1070 0 0 {name=ML1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1040 20 1010 {lab=xl}
C {lab_pin.sym} 20 1010 0 0 {name=l37 sig_type=std_logic lab=xl}
N 20 1100 20 1130 {lab=nl1}
C {lab_pin.sym} 20 1130 0 0 {name=l38 sig_type=std_logic lab=nl1}
N -20 1070 -60 1070 {lab=lo}
C {lab_pin.sym} -60 1070 0 0 {name=l39 sig_type=std_logic lab=lo}
N 20 1070 60 1070 {lab=vss}
C {lab_pin.sym} 60 1070 0 1 {name=l40 sig_type=std_logic lab=vss}
T {lo arrives last, so it sits at xl, 1u for a light detector
load} -60 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1070 0 0 {name=ML2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 1040 500 1010 {lab=nl1}
C {lab_pin.sym} 500 1010 0 0 {name=l41 sig_type=std_logic lab=nl1}
N 500 1100 500 1130 {lab=nl2}
C {lab_pin.sym} 500 1130 0 0 {name=l42 sig_type=std_logic lab=nl2}
N 460 1070 420 1070 {lab=xh}
C {lab_pin.sym} 420 1070 0 0 {name=l43 sig_type=std_logic lab=xh}
N 500 1070 540 1070 {lab=vss}
C {lab_pin.sym} 540 1070 0 1 {name=l44 sig_type=std_logic lab=vss}
T {blocked once high is held, so the first decision wins} 420 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1070 0 0 {name=ML3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 1040 980 1010 {lab=nl2}
C {lab_pin.sym} 980 1010 0 0 {name=l45 sig_type=std_logic lab=nl2}
N 980 1100 980 1130 {lab=vss}
C {lab_pin.sym} 980 1130 0 0 {name=l46 sig_type=std_logic lab=vss}
N 940 1070 900 1070 {lab=en}
C {lab_pin.sym} 900 1070 0 0 {name=l47 sig_type=std_logic lab=en}
N 980 1070 1020 1070 {lab=vss}
C {lab_pin.sym} 1020 1070 0 1 {name=l48 sig_type=std_logic lab=vss}
T {step enable, at the ground end so that its falling gate
kicks only nl2} 900 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1070 0 0 {name=MLC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 1040 1460 1010 {lab=vdd}
C {lab_pin.sym} 1460 1010 0 0 {name=l49 sig_type=std_logic lab=vdd}
N 1460 1100 1460 1130 {lab=xl}
C {lab_pin.sym} 1460 1130 0 0 {name=l50 sig_type=std_logic lab=xl}
N 1420 1070 1380 1070 {lab=trkb}
C {lab_pin.sym} 1380 1070 0 0 {name=l51 sig_type=std_logic lab=trkb}
N 1460 1070 1500 1070 {lab=vdd}
C {lab_pin.sym} 1500 1070 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {clears xl in track, so gn falls before the vcm gate returns} 1380 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1070 0 0 {name=MLK l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1940 1040 1940 1010 {lab=vdd}
C {lab_pin.sym} 1940 1010 0 0 {name=l53 sig_type=std_logic lab=vdd}
N 1940 1100 1940 1130 {lab=xl}
C {lab_pin.sym} 1940 1130 0 0 {name=l54 sig_type=std_logic lab=xl}
N 1900 1070 1860 1070 {lab=ql}
C {lab_pin.sym} 1860 1070 0 0 {name=l55 sig_type=std_logic lab=ql}
N 1940 1070 1980 1070 {lab=vdd}
C {lab_pin.sym} 1980 1070 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {keeper, long so the set stack overpowers it} 1860 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1070 0 0 {name=MLP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 1040 2420 1010 {lab=vdd}
C {lab_pin.sym} 2420 1010 0 0 {name=l57 sig_type=std_logic lab=vdd}
N 2420 1100 2420 1130 {lab=ql}
C {lab_pin.sym} 2420 1130 0 0 {name=l58 sig_type=std_logic lab=ql}
N 2380 1070 2340 1070 {lab=xl}
C {lab_pin.sym} 2340 1070 0 0 {name=l59 sig_type=std_logic lab=xl}
N 2420 1070 2460 1070 {lab=vdd}
C {lab_pin.sym} 2460 1070 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {ql only holds the release pull-up off} 2340 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1070 0 0 {name=MLN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2900 1040 2900 1010 {lab=ql}
C {lab_pin.sym} 2900 1010 0 0 {name=l61 sig_type=std_logic lab=ql}
N 2900 1100 2900 1130 {lab=vss}
C {lab_pin.sym} 2900 1130 0 0 {name=l62 sig_type=std_logic lab=vss}
N 2860 1070 2820 1070 {lab=xl}
C {lab_pin.sym} 2820 1070 0 0 {name=l63 sig_type=std_logic lab=xl}
N 2900 1070 2940 1070 {lab=vss}
C {lab_pin.sym} 2940 1070 0 1 {name=l64 sig_type=std_logic lab=vss}
T {ql falls only in track} 2820 1150 0 0 0.15 0.15 {}
T {Release node} -60 1370 0 0 0.4 0.4 {}
T {mon is the source of the vcm gate pull-down. It sits at vdd while armed and at ground once decided or while the shift group tracks.} -60 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1570 0 0 {name=MDH l=0.13u w="'max(1u,units*0.08u)'" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1540 20 1510 {lab=mon}
C {lab_pin.sym} 20 1510 0 0 {name=l65 sig_type=std_logic lab=mon}
N 20 1600 20 1630 {lab=nd}
C {lab_pin.sym} 20 1630 0 0 {name=l66 sig_type=std_logic lab=nd}
N -20 1570 -60 1570 {lab=hi}
C {lab_pin.sym} -60 1570 0 0 {name=l67 sig_type=std_logic lab=hi}
N 20 1570 60 1570 {lab=vss}
C {lab_pin.sym} 60 1570 0 1 {name=l68 sig_type=std_logic lab=vss}
T {pulls mon with the decision itself, one stage ahead of the
latch, scales with the vcm gate charge, 1u floor keeps small
groups ahead of their plate switches} -60 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1570 0 0 {name=MDL l=0.13u w="'max(1u,units*0.08u)'" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 1540 500 1510 {lab=mon}
C {lab_pin.sym} 500 1510 0 0 {name=l69 sig_type=std_logic lab=mon}
N 500 1600 500 1630 {lab=nd}
C {lab_pin.sym} 500 1630 0 0 {name=l70 sig_type=std_logic lab=nd}
N 460 1570 420 1570 {lab=lo}
C {lab_pin.sym} 420 1570 0 0 {name=l71 sig_type=std_logic lab=lo}
N 500 1570 540 1570 {lab=vss}
C {lab_pin.sym} 540 1570 0 1 {name=l72 sig_type=std_logic lab=vss}
T {as MDH for a low decision} 420 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1570 0 0 {name=MDE l=0.13u w="'max(1.5u,units*0.12u)'" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 1540 980 1510 {lab=nd}
C {lab_pin.sym} 980 1510 0 0 {name=l73 sig_type=std_logic lab=nd}
N 980 1600 980 1630 {lab=vss}
C {lab_pin.sym} 980 1630 0 0 {name=l74 sig_type=std_logic lab=vss}
N 940 1570 900 1570 {lab=en}
C {lab_pin.sym} 900 1570 0 0 {name=l75 sig_type=std_logic lab=en}
N 980 1570 1020 1570 {lab=vss}
C {lab_pin.sym} 1020 1570 0 1 {name=l76 sig_type=std_logic lab=vss}
T {step enable, wider because it carries both} 900 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1570 0 0 {name=MDS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 1540 1460 1510 {lab=mon}
C {lab_pin.sym} 1460 1510 0 0 {name=l77 sig_type=std_logic lab=mon}
N 1460 1600 1460 1630 {lab=vss}
C {lab_pin.sym} 1460 1630 0 0 {name=l78 sig_type=std_logic lab=vss}
N 1420 1570 1380 1570 {lab=shift}
C {lab_pin.sym} 1380 1570 0 0 {name=l79 sig_type=std_logic lab=shift}
N 1460 1570 1500 1570 {lab=vss}
C {lab_pin.sym} 1500 1570 0 1 {name=l80 sig_type=std_logic lab=vss}
T {releases the shift group in track, 29 ns to do it} 1380 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1570 0 0 {name=MU1 l=0.13u w="'max(0.3u,units*0.06u)'" ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1940 1540 1940 1510 {lab=nu1}
C {lab_pin.sym} 1940 1510 0 0 {name=l81 sig_type=std_logic lab=nu1}
N 1940 1600 1940 1630 {lab=mon}
C {lab_pin.sym} 1940 1630 0 0 {name=l82 sig_type=std_logic lab=mon}
N 1900 1570 1860 1570 {lab=qh}
C {lab_pin.sym} 1860 1570 0 0 {name=l83 sig_type=std_logic lab=qh}
N 1940 1570 1980 1570 {lab=vdd}
C {lab_pin.sym} 1980 1570 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {series pull-up, holds the armed gate at vdd and takes back
its charge at arming} 1860 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1570 0 0 {name=MU2 l=0.13u w="'max(0.3u,units*0.06u)'" ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 1540 2420 1510 {lab=nu2}
C {lab_pin.sym} 2420 1510 0 0 {name=l85 sig_type=std_logic lab=nu2}
N 2420 1600 2420 1630 {lab=nu1}
C {lab_pin.sym} 2420 1630 0 0 {name=l86 sig_type=std_logic lab=nu1}
N 2380 1570 2340 1570 {lab=ql}
C {lab_pin.sym} 2340 1570 0 0 {name=l87 sig_type=std_logic lab=ql}
N 2420 1570 2460 1570 {lab=vdd}
C {lab_pin.sym} 2460 1570 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {series pull-up, as MU1} 2340 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 1570 0 0 {name=MU3 l=0.13u w="'max(0.3u,units*0.06u)'" ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2900 1540 2900 1510 {lab=vdd}
C {lab_pin.sym} 2900 1510 0 0 {name=l89 sig_type=std_logic lab=vdd}
N 2900 1600 2900 1630 {lab=nu2}
C {lab_pin.sym} 2900 1630 0 0 {name=l90 sig_type=std_logic lab=nu2}
N 2860 1570 2820 1570 {lab=shift}
C {lab_pin.sym} 2820 1570 0 0 {name=l91 sig_type=std_logic lab=shift}
N 2900 1570 2940 1570 {lab=vdd}
C {lab_pin.sym} 2940 1570 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {series pull-up, restores mon after the shift group tracks} 2820 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1870 0 0 {name=MBP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1840 20 1810 {lab=vdd}
C {lab_pin.sym} 20 1810 0 0 {name=l93 sig_type=std_logic lab=vdd}
N 20 1900 20 1930 {lab=monb}
C {lab_pin.sym} 20 1930 0 0 {name=l94 sig_type=std_logic lab=monb}
N -20 1870 -60 1870 {lab=mon}
C {lab_pin.sym} -60 1870 0 0 {name=l95 sig_type=std_logic lab=mon}
N 20 1870 60 1870 {lab=vdd}
C {lab_pin.sym} 60 1870 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {monb inverter, weak pull-up for a low threshold, so the
shift group returns to vcm sooner} -60 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1870 0 0 {name=MBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 1840 500 1810 {lab=monb}
C {lab_pin.sym} 500 1810 0 0 {name=l97 sig_type=std_logic lab=monb}
N 500 1900 500 1930 {lab=vss}
C {lab_pin.sym} 500 1930 0 0 {name=l98 sig_type=std_logic lab=vss}
N 460 1870 420 1870 {lab=mon}
C {lab_pin.sym} 420 1870 0 0 {name=l99 sig_type=std_logic lab=mon}
N 500 1870 540 1870 {lab=vss}
C {lab_pin.sym} 540 1870 0 1 {name=l100 sig_type=std_logic lab=vss}
T {monb inverter, twice MBP} 420 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1870 0 0 {name=MIP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 980 1840 980 1810 {lab=vdd}
C {lab_pin.sym} 980 1810 0 0 {name=l101 sig_type=std_logic lab=vdd}
N 980 1900 980 1930 {lab=ni}
C {lab_pin.sym} 980 1930 0 0 {name=l102 sig_type=std_logic lab=ni}
N 940 1870 900 1870 {lab=en}
C {lab_pin.sym} 900 1870 0 0 {name=l103 sig_type=std_logic lab=en}
N 980 1870 1020 1870 {lab=vdd}
C {lab_pin.sym} 1020 1870 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {idle means no enable and nothing held, series pull-up} 900 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1870 0 0 {name=MIP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 1840 1460 1810 {lab=ni}
C {lab_pin.sym} 1460 1810 0 0 {name=l105 sig_type=std_logic lab=ni}
N 1460 1900 1460 1930 {lab=idle}
C {lab_pin.sym} 1460 1930 0 0 {name=l106 sig_type=std_logic lab=idle}
N 1420 1870 1380 1870 {lab=monb}
C {lab_pin.sym} 1380 1870 0 0 {name=l107 sig_type=std_logic lab=monb}
N 1460 1870 1500 1870 {lab=vdd}
C {lab_pin.sym} 1500 1870 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {idle pull-up, series} 1380 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1870 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1940 1840 1940 1810 {lab=idle}
C {lab_pin.sym} 1940 1810 0 0 {name=l109 sig_type=std_logic lab=idle}
N 1940 1900 1940 1930 {lab=vss}
C {lab_pin.sym} 1940 1930 0 0 {name=l110 sig_type=std_logic lab=vss}
N 1900 1870 1860 1870 {lab=en}
C {lab_pin.sym} 1860 1870 0 0 {name=l111 sig_type=std_logic lab=en}
N 1940 1870 1980 1870 {lab=vss}
C {lab_pin.sym} 1980 1870 0 1 {name=l112 sig_type=std_logic lab=vss}
T {idle pull-down, minimum} 1860 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1870 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 1840 2420 1810 {lab=idle}
C {lab_pin.sym} 2420 1810 0 0 {name=l113 sig_type=std_logic lab=idle}
N 2420 1900 2420 1930 {lab=vss}
C {lab_pin.sym} 2420 1930 0 0 {name=l114 sig_type=std_logic lab=vss}
N 2380 1870 2340 1870 {lab=monb}
C {lab_pin.sym} 2340 1870 0 0 {name=l115 sig_type=std_logic lab=monb}
N 2420 1870 2460 1870 {lab=vss}
C {lab_pin.sym} 2460 1870 0 1 {name=l116 sig_type=std_logic lab=vss}
T {idle pull-down, minimum} 2340 1950 0 0 0.15 0.15 {}
T {Level shifter to vboost} -60 2170 0 0 0.4 0.4 {}
T {lsa falls when the vcm gate is released (step enabled, decision held or shift group in track)} -60 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2370 0 0 {name=MSA1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 2340 20 2310 {lab=lsa}
C {lab_pin.sym} 20 2310 0 0 {name=l117 sig_type=std_logic lab=lsa}
N 20 2400 20 2430 {lab=vss}
C {lab_pin.sym} 20 2430 0 0 {name=l118 sig_type=std_logic lab=vss}
N -20 2370 -60 2370 {lab=en}
C {lab_pin.sym} -60 2370 0 0 {name=l119 sig_type=std_logic lab=en}
N 20 2370 60 2370 {lab=vss}
C {lab_pin.sym} 60 2370 0 1 {name=l120 sig_type=std_logic lab=vss}
T {releases on the step enable, gate at vdd only, so eight
times the cross pair} -60 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2370 0 0 {name=MSA2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 500 2340 500 2310 {lab=lsa}
C {lab_pin.sym} 500 2310 0 0 {name=l121 sig_type=std_logic lab=lsa}
N 500 2400 500 2430 {lab=vss}
C {lab_pin.sym} 500 2430 0 0 {name=l122 sig_type=std_logic lab=vss}
N 460 2370 420 2370 {lab=monb}
C {lab_pin.sym} 420 2370 0 0 {name=l123 sig_type=std_logic lab=monb}
N 500 2370 540 2370 {lab=vss}
C {lab_pin.sym} 540 2370 0 1 {name=l124 sig_type=std_logic lab=vss}
T {releases on a held decision or the shift} 420 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2370 0 0 {name=MSB l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 2340 980 2310 {lab=lsb}
C {lab_pin.sym} 980 2310 0 0 {name=l125 sig_type=std_logic lab=lsb}
N 980 2400 980 2430 {lab=vss}
C {lab_pin.sym} 980 2430 0 0 {name=l126 sig_type=std_logic lab=vss}
N 940 2370 900 2370 {lab=idle}
C {lab_pin.sym} 900 2370 0 0 {name=l127 sig_type=std_logic lab=idle}
N 980 2370 1020 2370 {lab=vss}
C {lab_pin.sym} 1020 2370 0 1 {name=l128 sig_type=std_logic lab=vss}
T {restores the boosted gate when idle, gate at vdd only} 900 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 2370 0 0 {name=MXA l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1460 2340 1460 2310 {lab=vboost}
C {lab_pin.sym} 1460 2310 0 0 {name=l129 sig_type=std_logic lab=vboost}
N 1460 2400 1460 2430 {lab=lsa}
C {lab_pin.sym} 1460 2430 0 0 {name=l130 sig_type=std_logic lab=lsa}
N 1420 2370 1380 2370 {lab=lsb}
C {lab_pin.sym} 1380 2370 0 0 {name=l131 sig_type=std_logic lab=lsb}
N 1460 2370 1500 2370 {lab=vboost}
C {lab_pin.sym} 1500 2370 0 1 {name=l132 sig_type=std_logic lab=vboost}
T {cross pair, an eighth of the pull-downs, which win at 1.0 V
and slow with the rail at 2.1 V} 1380 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 2370 0 0 {name=MXB l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1940 2340 1940 2310 {lab=vboost}
C {lab_pin.sym} 1940 2310 0 0 {name=l133 sig_type=std_logic lab=vboost}
N 1940 2400 1940 2430 {lab=lsb}
C {lab_pin.sym} 1940 2430 0 0 {name=l134 sig_type=std_logic lab=lsb}
N 1900 2370 1860 2370 {lab=lsa}
C {lab_pin.sym} 1860 2370 0 0 {name=l135 sig_type=std_logic lab=lsa}
N 1940 2370 1980 2370 {lab=vboost}
C {lab_pin.sym} 1980 2370 0 1 {name=l136 sig_type=std_logic lab=vboost}
T {cross pair, as MXA} 1860 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2370 0 0 {name=MJP l=0.45u w="'max(0.3u,units*0.02u)'" ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2420 2340 2420 2310 {lab=vboost}
C {lab_pin.sym} 2420 2310 0 0 {name=l137 sig_type=std_logic lab=vboost}
N 2420 2400 2420 2430 {lab=gmx}
C {lab_pin.sym} 2420 2430 0 0 {name=l138 sig_type=std_logic lab=gmx}
N 2380 2370 2340 2370 {lab=lsa}
C {lab_pin.sym} 2340 2370 0 0 {name=l139 sig_type=std_logic lab=lsa}
N 2420 2370 2460 2370 {lab=vboost}
C {lab_pin.sym} 2460 2370 0 1 {name=l140 sig_type=std_logic lab=vboost}
T {buffer, keeps the gate driver off the cross pair, scales} 2340 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 2370 0 0 {name=MJN l=0.45u w="'max(0.3u,units*0.01u)'" ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2900 2340 2900 2310 {lab=gmx}
C {lab_pin.sym} 2900 2310 0 0 {name=l141 sig_type=std_logic lab=gmx}
N 2900 2400 2900 2430 {lab=vss}
C {lab_pin.sym} 2900 2430 0 0 {name=l142 sig_type=std_logic lab=vss}
N 2860 2370 2820 2370 {lab=lsa}
C {lab_pin.sym} 2820 2370 0 0 {name=l143 sig_type=std_logic lab=lsa}
N 2900 2370 2940 2370 {lab=vss}
C {lab_pin.sym} 2940 2370 0 1 {name=l144 sig_type=std_logic lab=vss}
T {buffer pull-down, scales} 2820 2450 0 0 0.15 0.15 {}
T {vcm gate} -60 2670 0 0 0.4 0.4 {}
T {gm at vboost in track and idle, at mon while released} -60 2705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2870 0 0 {name=MGP l=0.45u w="'max(0.3u,units*0.03u)'" ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 2840 20 2810 {lab=vboost}
C {lab_pin.sym} 20 2810 0 0 {name=l145 sig_type=std_logic lab=vboost}
N 20 2900 20 2930 {lab=gm}
C {lab_pin.sym} 20 2930 0 0 {name=l146 sig_type=std_logic lab=gm}
N -20 2870 -60 2870 {lab=gmx}
C {lab_pin.sym} -60 2870 0 0 {name=l147 sig_type=std_logic lab=gmx}
N 20 2870 60 2870 {lab=vboost}
C {lab_pin.sym} 60 2870 0 1 {name=l148 sig_type=std_logic lab=vboost}
T {charges the vcm gate within the track time, scales with MVCM} -60 2950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2870 0 0 {name=MGN l=0.45u w="'max(1.5u,units*0.12u)'" ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 500 2840 500 2810 {lab=gm}
C {lab_pin.sym} 500 2810 0 0 {name=l149 sig_type=std_logic lab=gm}
N 500 2900 500 2930 {lab=mon}
C {lab_pin.sym} 500 2930 0 0 {name=l150 sig_type=std_logic lab=mon}
N 460 2870 420 2870 {lab=gmx}
C {lab_pin.sym} 420 2870 0 0 {name=l151 sig_type=std_logic lab=gmx}
N 500 2870 540 2870 {lab=vss}
C {lab_pin.sym} 540 2870 0 1 {name=l152 sig_type=std_logic lab=vss}
T {source at mon, so the gate sits at vdd while armed and falls
with mon at a decision, scales} 420 2950 0 0 0.15 0.15 {}
T {vref gate} -60 3170 0 0 0.4 0.4 {}
T {gp low for a held high, or for the shift group in track once its vcm gate is released} -60 3205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3370 0 0 {name=MPN1 l=0.13u w="'max(0.15u,units*0.03u)'" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 3340 20 3310 {lab=gp}
C {lab_pin.sym} 20 3310 0 0 {name=l153 sig_type=std_logic lab=gp}
N 20 3400 20 3430 {lab=vss}
C {lab_pin.sym} 20 3430 0 0 {name=l154 sig_type=std_logic lab=vss}
N -20 3370 -60 3370 {lab=qh}
C {lab_pin.sym} -60 3370 0 0 {name=l155 sig_type=std_logic lab=qh}
N 20 3370 60 3370 {lab=vss}
C {lab_pin.sym} 60 3370 0 1 {name=l156 sig_type=std_logic lab=vss}
T {pulls gp at a held high, scales with MREF} -60 3450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3370 0 0 {name=MPN2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 3340 500 3310 {lab=gp}
C {lab_pin.sym} 500 3310 0 0 {name=l157 sig_type=std_logic lab=gp}
N 500 3400 500 3430 {lab=np}
C {lab_pin.sym} 500 3430 0 0 {name=l158 sig_type=std_logic lab=np}
N 460 3370 420 3370 {lab=shift}
C {lab_pin.sym} 420 3370 0 0 {name=l159 sig_type=std_logic lab=shift}
N 500 3370 540 3370 {lab=vss}
C {lab_pin.sym} 540 3370 0 1 {name=l160 sig_type=std_logic lab=vss}
T {shift group in track, long so that gp falls after gn at the
start of track} 420 3450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 3370 0 0 {name=MPN3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 3340 980 3310 {lab=np}
C {lab_pin.sym} 980 3310 0 0 {name=l161 sig_type=std_logic lab=np}
N 980 3400 980 3430 {lab=vss}
C {lab_pin.sym} 980 3430 0 0 {name=l162 sig_type=std_logic lab=vss}
N 940 3370 900 3370 {lab=gmx}
C {lab_pin.sym} 900 3370 0 0 {name=l163 sig_type=std_logic lab=gmx}
N 980 3370 1020 3370 {lab=vss}
C {lab_pin.sym} 1020 3370 0 1 {name=l164 sig_type=std_logic lab=vss}
T {HV device on gmx, so gp waits until the vcm gate is pulled
down} 900 3450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 3370 0 0 {name=MPP1 l=0.13u w="'max(0.3u,units*0.03u)'" ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 3340 1460 3310 {lab=pp}
C {lab_pin.sym} 1460 3310 0 0 {name=l165 sig_type=std_logic lab=pp}
N 1460 3400 1460 3430 {lab=gp}
C {lab_pin.sym} 1460 3430 0 0 {name=l166 sig_type=std_logic lab=gp}
N 1420 3370 1380 3370 {lab=qh}
C {lab_pin.sym} 1380 3370 0 0 {name=l167 sig_type=std_logic lab=qh}
N 1460 3370 1500 3370 {lab=vdd}
C {lab_pin.sym} 1500 3370 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {releases gp in track and after the shift, scales with MREF} 1380 3450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 3370 0 0 {name=MPP2 l=0.13u w="'max(0.3u,units*0.03u)'" ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1940 3340 1940 3310 {lab=vdd}
C {lab_pin.sym} 1940 3310 0 0 {name=l169 sig_type=std_logic lab=vdd}
N 1940 3400 1940 3430 {lab=pp}
C {lab_pin.sym} 1940 3430 0 0 {name=l170 sig_type=std_logic lab=pp}
N 1900 3370 1860 3370 {lab=shift}
C {lab_pin.sym} 1860 3370 0 0 {name=l171 sig_type=std_logic lab=shift}
N 1940 3370 1980 3370 {lab=vdd}
C {lab_pin.sym} 1980 3370 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {parallel with MPP3, scales} 1860 3450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3370 0 0 {name=MPP3 l=0.13u w="'max(0.3u,units*0.03u)'" ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 3340 2420 3310 {lab=vdd}
C {lab_pin.sym} 2420 3310 0 0 {name=l173 sig_type=std_logic lab=vdd}
N 2420 3400 2420 3430 {lab=pp}
C {lab_pin.sym} 2420 3430 0 0 {name=l174 sig_type=std_logic lab=pp}
N 2380 3370 2340 3370 {lab=monb}
C {lab_pin.sym} 2340 3370 0 0 {name=l175 sig_type=std_logic lab=monb}
N 2420 3370 2460 3370 {lab=vdd}
C {lab_pin.sym} 2460 3370 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {parallel with MPP2, scales} 2340 3450 0 0 0.15 0.15 {}
T {Ground gate on the vref rail} -60 3670 0 0 0.4 0.4 {}
T {gn swings to vref, so MGND has the 0.9 V of gate drive that MREF has at every supply} -60 3705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3870 0 0 {name=MNP l=0.13u w="'max(0.15u,units*0.015u)'" ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 3840 20 3810 {lab=vref}
C {lab_pin.sym} 20 3810 0 0 {name=l177 sig_type=std_logic lab=vref}
N 20 3900 20 3930 {lab=gn}
C {lab_pin.sym} 20 3930 0 0 {name=l178 sig_type=std_logic lab=gn}
N -20 3870 -60 3870 {lab=xl}
C {lab_pin.sym} -60 3870 0 0 {name=l179 sig_type=std_logic lab=xl}
N 20 3870 60 3870 {lab=vdd}
C {lab_pin.sym} 60 3870 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {one stage from xl, no wider so that gn stays behind the fall
of the vcm gate, minimum below 10 units} -60 3950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3870 0 0 {name=MNN l=0.13u w="'max(0.15u,units*0.0125u)'" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 3840 500 3810 {lab=gn}
C {lab_pin.sym} 500 3810 0 0 {name=l181 sig_type=std_logic lab=gn}
N 500 3900 500 3930 {lab=vss}
C {lab_pin.sym} 500 3930 0 0 {name=l182 sig_type=std_logic lab=vss}
N 460 3870 420 3870 {lab=xl}
C {lab_pin.sym} 420 3870 0 0 {name=l183 sig_type=std_logic lab=xl}
N 500 3870 540 3870 {lab=vss}
C {lab_pin.sym} 540 3870 0 1 {name=l184 sig_type=std_logic lab=vss}
T {releases gn in track} 420 3950 0 0 0.15 0.15 {}
T {Plate switches} -60 4170 0 0 0.4 0.4 {}
T {widths in proportion to the units of the group for equal RC, floored at the kit minimum} -60 4205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4370 0 0 {name=MREF l=0.13u w="'max(0.67u,2.2*max(0.15u,units*0.059u))'" ng="'max(1,floor(units/8))'" m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 4340 20 4310 {lab=vref}
C {lab_pin.sym} 20 4310 0 0 {name=l185 sig_type=std_logic lab=vref}
N 20 4400 20 4430 {lab=bot}
C {lab_pin.sym} 20 4430 0 0 {name=l186 sig_type=std_logic lab=bot}
N -20 4370 -60 4370 {lab=gp}
C {lab_pin.sym} -60 4370 0 0 {name=l187 sig_type=std_logic lab=gp}
N 20 4370 60 4370 {lab=vdd}
C {lab_pin.sym} 60 4370 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {2.2 times MGND, about 1.15 times its on-resistance at tt. The
latch edge kicks both top plates, and this ratio lets the vref
and ground sides recover alike, so the window stays centred
after a step (step_window). At least 0.67u to match MGND at its floor} -60 4450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 4370 0 0 {name=MGND l=0.13u w="'max(0.15u,units*0.059u)'" ng="'max(1,floor(units/8))'" m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 4340 500 4310 {lab=bot}
C {lab_pin.sym} 500 4310 0 0 {name=l189 sig_type=std_logic lab=bot}
N 500 4400 500 4430 {lab=vss}
C {lab_pin.sym} 500 4430 0 0 {name=l190 sig_type=std_logic lab=vss}
N 460 4370 420 4370 {lab=gn}
C {lab_pin.sym} 420 4370 0 0 {name=l191 sig_type=std_logic lab=gn}
N 500 4370 540 4370 {lab=vss}
C {lab_pin.sym} 540 4370 0 1 {name=l192 sig_type=std_logic lab=vss}
T {0.059u a unit in 0.47u fingers, 359 ohm at tt and 434 ohm at
slow for 64 units} 420 4450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 4370 0 0 {name=MVCM l=0.45u w="'max(0.3u,units*0.1875u)'" ng="'max(1,floor(units/16))'" m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 4340 980 4310 {lab=bot}
C {lab_pin.sym} 980 4310 0 0 {name=l193 sig_type=std_logic lab=bot}
N 980 4400 980 4430 {lab=vcm}
C {lab_pin.sym} 980 4430 0 0 {name=l194 sig_type=std_logic lab=vcm}
N 940 4370 900 4370 {lab=gm}
C {lab_pin.sym} 900 4370 0 0 {name=l195 sig_type=std_logic lab=gm}
N 980 4370 1020 4370 {lab=vss}
C {lab_pin.sym} 1020 4370 0 1 {name=l196 sig_type=std_logic lab=vss}
T {0.1875u a unit, 370 ohm at slow for 64 units with the gate
at 1.7 vdd} 900 4450 0 0 0.15 0.15 {}
T {Estimated wire loads} -60 4670 0 0 0.4 0.4 {}
T {per-unit part follows the switch widths} -60 4705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4870 0 0 {name=CW1 model=cparasitic C="'1f+units*0.03f'" spiceprefix=X}
N 0 4840 0 4810 {lab=gp}
C {lab_pin.sym} 0 4810 0 0 {name=l197 sig_type=std_logic lab=gp}
N 0 4900 0 4930 {lab=vss}
C {lab_pin.sym} 0 4930 0 0 {name=l198 sig_type=std_logic lab=vss}
T {vref gate wire} -60 4950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 480 4870 0 0 {name=CW2 model=cparasitic C="'1f+units*0.03f'" spiceprefix=X}
N 480 4840 480 4810 {lab=gn}
C {lab_pin.sym} 480 4810 0 0 {name=l199 sig_type=std_logic lab=gn}
N 480 4900 480 4930 {lab=vss}
C {lab_pin.sym} 480 4930 0 0 {name=l200 sig_type=std_logic lab=vss}
T {ground gate wire} 420 4950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 960 4870 0 0 {name=CW3 model=cparasitic C="'1f+units*0.03f'" spiceprefix=X}
N 960 4840 960 4810 {lab=gm}
C {lab_pin.sym} 960 4810 0 0 {name=l201 sig_type=std_logic lab=gm}
N 960 4900 960 4930 {lab=vss}
C {lab_pin.sym} 960 4930 0 0 {name=l202 sig_type=std_logic lab=vss}
T {vcm gate wire} 900 4950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1440 4870 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
N 1440 4840 1440 4810 {lab=mon}
C {lab_pin.sym} 1440 4810 0 0 {name=l203 sig_type=std_logic lab=mon}
N 1440 4900 1440 4930 {lab=vss}
C {lab_pin.sym} 1440 4930 0 0 {name=l204 sig_type=std_logic lab=vss}
T {release node wire} 1380 4950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1920 4870 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
N 1920 4840 1920 4810 {lab=gmx}
C {lab_pin.sym} 1920 4810 0 0 {name=l205 sig_type=std_logic lab=gmx}
N 1920 4900 1920 4930 {lab=vss}
C {lab_pin.sym} 1920 4930 0 0 {name=l206 sig_type=std_logic lab=vss}
T {buffer output wire} 1860 4950 0 0 0.15 0.15 {}
