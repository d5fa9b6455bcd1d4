v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
L 4 -100 -180 -80 -180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=iref dir=in}
T {iref} -75 -186 0 0 0.15 0.15 {}
L 4 -100 -160 -80 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=cal_en dir=in}
T {cal_en} -75 -166 0 0 0.15 0.15 {}
L 4 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=asleep dir=in}
T {asleep} -75 -146 0 0 0.15 0.15 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=fast dir=in}
T {fast} -75 -126 0 0 0.15 0.15 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=out dir=in}
T {out} -75 -106 0 0 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=rep dir=inout}
T {rep} -75 -86 0 0 0.15 0.15 {}
L 4 80 -180 100 -180 {}
B 5 97.5 -182.5 102.5 -177.5 {name=vbp dir=out}
T {vbp} 75 -186 0 1 0.15 0.15 {}
L 4 80 -160 100 -160 {}
B 5 97.5 -162.5 102.5 -157.5 {name=vbn dir=out}
T {vbn} 75 -166 0 1 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ib_det dir=inout}
T {ib_det} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ib_cmp0 dir=inout}
T {ib_cmp0} -75 -46 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ib_cmp1 dir=inout}
T {ib_cmp1} -75 -26 0 0 0.15 0.15 {}
L 4 0 -220 0 -200 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
T {vdd} 5 -220 0 0 0.15 0.15 {}
L 4 0 200 0 220 {}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
T {vss} 5 205 0 0 0.15 0.15 {}
T {@symname} -40 -195 0 0 0.2 0.2 {}
T {@name} 85 -215 0 0 0.2 0.2 {}
T {typed out by scripts/symbol.tcl} -75 185 0 0 0.1 0.1 {}
