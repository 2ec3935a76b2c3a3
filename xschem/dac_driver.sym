v {xschem version=3.4.4 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @units=1 @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 97.5 -102.5 102.5 -97.5 {name=bot dir=out}
B 5 -102.5 -102.5 -97.5 -97.5 {name=hi dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=lo dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=en dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=trk dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=shift dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=vref dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=vcm dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=vboost dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
T {@symname} -60 -150 0 0 0.25 0.25 {}
T {@name} -60 90 0 0 0.2 0.2 {}
T {xschem prints the bare text of an @ token ahead of @symname on a top-level .subckt line, so @units=1 declares the width parameter when the cell is netlisted with top_is_subckt. The array places the driver from SPICE.} -80 140 0 0 0.12 0.12 {}
T {bot} 55 -105 0 0 0.15 0.15 {}
T {hi} -75 -105 0 0 0.15 0.15 {}
T {lo} -75 -85 0 0 0.15 0.15 {}
T {en} -75 -65 0 0 0.15 0.15 {}
T {trk} -75 -45 0 0 0.15 0.15 {}
T {shift} -75 -25 0 0 0.15 0.15 {}
T {vref} 45 -65 0 0 0.15 0.15 {}
T {vcm} 50 -45 0 0 0.15 0.15 {}
T {vboost} 30 -25 0 0 0.15 0.15 {}
T {vdd} 50 15 0 0 0.15 0.15 {}
T {vss} 50 35 0 0 0.15 0.15 {}
