v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias from ib} 0 -120 0 0 0.3 0.3 {}
T {rectifier and replica} 0 180 0 0 0.3 0.3 {}
T {steering pair and buffer} 0 1080 0 0 0.3 0.3 {}
T {estimated wire loads} 600 1620 0 0 0.3 0.3 {}
T {ib diode, long for mirror accuracy} 45 -60 0 0 0.15 0.15 {}
T {pulls ib to vdd while cal_en is low} 345 -60 0 0 0.15 0.15 {}
T {2 uA into the nmos bias diode} 645 -60 0 0 0.15 0.15 {}
T {nmos bias diode} 945 -60 0 0 0.15 0.15 {}
T {cal_en inverter} 1245 -60 0 0 0.15 0.15 {}
T {cal_en inverter} 1545 -60 0 0 0.15 0.15 {}
T {grounds vbn while off} 45 240 0 0 0.15 0.15 {}
T {holds det at vss while off} 345 240 0 0 0.15 0.15 {}
T {about 23 fF, divides rf_out by about 0.7 into the gate node, so det stays below its top at 24 dB of gain} 645 240 0 0 0.15 0.15 {}
T {clamp diode, its shift adds to the follower's} 945 240 0 0 0.15 0.15 {}
T {0.2 uA bleed, long and narrow to keep gate light} 1245 240 0 0 0.15 0.15 {}
T {peak follower, weak inversion at 1 uA} 1545 240 0 0 0.15 0.15 {}
T {1 uA follower sink} 45 540 0 0 0.15 0.15 {}
T {peak hold, about 0.1 pF} 345 540 0 0 0.15 0.15 {}
T {20 kohm, first ripple pole with c3} 645 540 0 0 0.15 0.15 {}
T {about 0.1 pF plus the gate of m18} 945 540 0 0 0.15 0.15 {}
T {replica of c1} 1245 540 0 0 0.15 0.15 {}
T {replica of m9} 1545 540 0 0 0.15 0.15 {}
T {replica of m10} 45 840 0 0 0.15 0.15 {}
T {replica of m11} 345 840 0 0 0.15 0.15 {}
T {replica of m12} 645 840 0 0 0.15 0.15 {}
T {replica of c2} 945 840 0 0 0.15 0.15 {}
T {10 uA pair tail} 1245 840 0 0 0.15 0.15 {}
T {twice m19, so the pair balances near 79 mV peak where the slope counts} 1545 840 0 0 0.15 0.15 {}
T {fingers of at most 10u} 1545 860 0 0 0.15 0.15 {}
T {steering side} 45 1140 0 0 0.15 0.15 {}
T {40 kohm, 10 uA of full swing sets the top of det} 345 1140 0 0 0.15 0.15 {}
T {second ripple pole, about 5 ns} 645 1140 0 0 0.15 0.15 {}
T {120 uA buffer tail, settles hold to 0.1 mV within the track pulse} 945 1140 0 0 0.15 0.15 {}
T {unity-gain buffer input, scaled with the 120 uA tail} 1245 1140 0 0 0.15 0.15 {}
T {unity-gain buffer output side, scaled with the tail} 1545 1140 0 0 0.15 0.15 {}
T {mirror load, scaled with the tail} 45 1440 0 0 0.15 0.15 {}
T {mirror load} 345 1440 0 0 0.15 0.15 {}
T {0.6 pF, takes the charge of hold at track and filters the buffer} 645 1440 0 0 0.15 0.15 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} -150 -300 0 0 {name=p2 lab=det}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=cal_en}
C {iopin.sym} -150 -260 0 0 {name=p4 lab=ib}
C {iopin.sym} -150 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -150 -180 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=cal_en}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=1u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=cal_en}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=cal_n}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=cal_n}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=cal_en}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=cal_n}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=det}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=cal_n}
C {lab_pin.sym} 320 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C1 model=cap_cmim w=3.9e-6 l=3.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l33 lab=in}
C {lab_pin.sym} 600 330 0 0 {name=l34 lab=gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l36 lab=gate}
C {lab_pin.sym} 920 330 0 0 {name=l37 lab=gate}
C {lab_pin.sym} 920 300 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M10 l=2.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=gate}
C {lab_pin.sym} 1180 300 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 1220 330 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l44 lab=gate}
C {lab_pin.sym} 1520 330 0 0 {name=l45 lab=peak}
C {lab_pin.sym} 1520 300 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M12 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l47 lab=peak}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=vbn}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l51 lab=peak}
C {lab_pin.sym} 300 630 0 0 {name=l52 lab=vss}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l53 lab=peak}
C {lab_pin.sym} 600 630 0 0 {name=l54 lab=filtered}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l55 lab=filtered}
C {lab_pin.sym} 900 630 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C4 model=cap_cmim w=3.9e-6 l=3.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l57 lab=gate_ref}
C {lab_pin.sym} 1200 630 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l60 lab=gate_ref}
C {lab_pin.sym} 1520 630 0 0 {name=l61 lab=gate_ref}
C {lab_pin.sym} 1520 600 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M14 l=2.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l63 lab=gate_ref}
C {lab_pin.sym} -20 900 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 20 930 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=l68 lab=gate_ref}
C {lab_pin.sym} 320 930 0 0 {name=l69 lab=peak_ref}
C {lab_pin.sym} 320 900 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M16 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l71 lab=peak_ref}
C {lab_pin.sym} 580 900 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 620 930 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=C5 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l75 lab=peak_ref}
C {lab_pin.sym} 900 930 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M17 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l78 lab=ib}
C {lab_pin.sym} 1220 930 0 0 {name=l79 lab=tail}
C {lab_pin.sym} 1220 900 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=M18 l=0.3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l81 lab=tail}
C {lab_pin.sym} 1480 900 0 0 {name=l82 lab=filtered}
C {lab_pin.sym} 1520 930 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M19 l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l85 lab=tail}
C {lab_pin.sym} -20 1200 0 0 {name=l86 lab=peak_ref}
C {lab_pin.sym} 20 1230 0 0 {name=l87 lab=steer}
C {lab_pin.sym} 20 1200 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=R2 w=0.5e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1170 0 0 {name=l89 lab=steer}
C {lab_pin.sym} 300 1230 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=C6 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l91 lab=steer}
C {lab_pin.sym} 600 1230 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=M20 l=1u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l94 lab=ib}
C {lab_pin.sym} 920 1230 0 0 {name=l95 lab=buffer_tail}
C {lab_pin.sym} 920 1200 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M21 l=0.3u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l97 lab=buffer_tail}
C {lab_pin.sym} 1180 1200 0 0 {name=l98 lab=steer}
C {lab_pin.sym} 1220 1230 0 0 {name=l99 lab=mirror}
C {lab_pin.sym} 1220 1200 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=M22 l=0.3u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l101 lab=buffer_tail}
C {lab_pin.sym} 1480 1200 0 0 {name=l102 lab=det}
C {lab_pin.sym} 1520 1230 0 0 {name=l103 lab=det}
C {lab_pin.sym} 1520 1200 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M23 l=1u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l105 lab=mirror}
C {lab_pin.sym} -20 1500 0 0 {name=l106 lab=mirror}
C {lab_pin.sym} 20 1530 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=M24 l=1u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l109 lab=det}
C {lab_pin.sym} 280 1500 0 0 {name=l110 lab=mirror}
C {lab_pin.sym} 320 1530 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 320 1500 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1500 0 0 {name=C7 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l113 lab=det}
C {lab_pin.sym} 600 1530 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1700 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 1670 0 0 {name=l115 lab=in}
C {lab_pin.sym} 600 1730 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1700 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 1670 0 0 {name=l117 lab=gate}
C {lab_pin.sym} 720 1730 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 1700 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 1670 0 0 {name=l119 lab=gate_ref}
C {lab_pin.sym} 840 1730 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1700 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 1670 0 0 {name=l121 lab=peak}
C {lab_pin.sym} 960 1730 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 1700 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1080 1670 0 0 {name=l123 lab=peak_ref}
C {lab_pin.sym} 1080 1730 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1700 0 0 {name=C13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1670 0 0 {name=l125 lab=filtered}
C {lab_pin.sym} 1200 1730 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 1700 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1320 1670 0 0 {name=l127 lab=steer}
C {lab_pin.sym} 1320 1730 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 1700 0 0 {name=C15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1440 1670 0 0 {name=l129 lab=det}
C {lab_pin.sym} 1440 1730 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 1700 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 1670 0 0 {name=l131 lab=tail}
C {lab_pin.sym} 1560 1730 0 0 {name=l132 lab=vss}
