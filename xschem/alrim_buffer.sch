v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {opin.sym} -400 -580 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=vbn}
C {ipin.sym} -400 -550 0 0 {name=p6 lab=asleep}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vss}
T {coupling and inverter load} 0 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -560 0 0 {name=CC model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -590 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 -530 0 0 {name=l2 lab=gate}
T {8 pF, 50 ohm at 403.5 MHz against the load} 20 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -560 0 0 {name=RL w=4e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -590 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -530 0 0 {name=l4 lab=gate}
T {about 650 ohm, sets the inverter gain near 14 dB and biases the gate at vdd} 320 -620 0 0 0.2 0.2 {}
T {follower} 0 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MF l=0.13u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=out}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=vss}
T {wide for gm and low noise} 40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MS l=2u w=20u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l9 lab=out}
C {lab_pin.sym} -20 -160 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 20 -130 0 0 {name=l11 lab=sink}
C {lab_pin.sym} 20 -160 0 0 {name=l12 lab=vss}
T {20 fingers of the 1 um diode, 200 uA, twice the peak load current of the tone at 24 dB, for iip3 at ss_cold} 40 -160 0 0 0.2 0.2 {}
T {estimated wire loads} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 20 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 -10 0 0 {name=l13 lab=gate}
C {lab_pin.sym} 0 50 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 20 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 100 -10 0 0 {name=l15 lab=out}
C {lab_pin.sym} 100 50 0 0 {name=l16 lab=vss}
T {sleep} 400 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -160 0 0 {name=MZ l=0.13u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 0 {name=lz1 lab=sink}
C {lab_pin.sym} 380 -160 0 0 {name=lz2 lab=awake}
C {lab_pin.sym} 420 -130 0 0 {name=lz3 lab=vss}
C {lab_pin.sym} 420 -160 0 0 {name=lz4 lab=vss}
T {opens the sink at its source, with its full gate drive; wide, because each mV there costs the sink 1 percent} 440 -160 0 0 0.2 0.2 {}
T {minimum inverter for awake} 700 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MZIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=lz5 lab=awake}
C {lab_pin.sym} 680 -200 0 0 {name=lz6 lab=asleep}
C {lab_pin.sym} 720 -170 0 0 {name=lz7 lab=vss}
C {lab_pin.sym} 720 -200 0 0 {name=lz8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MZIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=lz9 lab=vdd}
C {lab_pin.sym} 680 -300 0 0 {name=lz10 lab=asleep}
C {lab_pin.sym} 720 -270 0 0 {name=lz11 lab=awake}
C {lab_pin.sym} 720 -300 0 0 {name=lz12 lab=vdd}
