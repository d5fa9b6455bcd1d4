v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=cal_en}
C {ipin.sym} -400 -575 0 0 {name=p13 lab=asleep}
C {ipin.sym} -400 -570 0 0 {name=p10 lab=fast}
C {ipin.sym} -400 -565 0 0 {name=p11 lab=out}
C {iopin.sym} -400 -555 0 0 {name=p12 lab=rep}
C {opin.sym} -400 -560 0 0 {name=p3 lab=vbp}
C {opin.sym} -400 -540 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=ib_det}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=ib_cmp0}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=ib_cmp1}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=vss}
T {reference diode} 0 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -560 0 0 {name=MN0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -590 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 -560 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -530 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -560 0 0 {name=l4 lab=vss}
T {long channel for mirror accuracy, 10 uA unit} 40 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -560 0 0 {name=RFN w=0.5e-6 l=73.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -590 0 0 {name=l5 lab=iref_f}
C {lab_pin.sym} 300 -530 0 0 {name=l6 lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 500 -560 0 0 {name=CFN model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -590 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 500 -530 0 0 {name=l8 lab=vss}
T {200 kohm and 2 pF, filters the diode's noise from the buffer sink} 320 -620 0 0 0.2 0.2 {}
T {replica sink and servo} 0 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MN1 l=2u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=rep_sink}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 20 -170 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=vss}
T {five fingers of the diode's 1 um, 50 uA through the core's replica} 40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MT l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l13 lab=tail_sink}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 320 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=vss}
T {half a unit; saturates near 0.1 V, under the pair's source} 340 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MA l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l17 lab=mirror}
C {lab_pin.sym} 280 -300 0 0 {name=l18 lab=rep}
C {lab_pin.sym} 320 -270 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 320 -300 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=MB l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 480 -300 0 0 {name=l22 lab=outf}
C {lab_pin.sym} 520 -270 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 520 -300 0 0 {name=l24 lab=vss}
T {wide and in weak inversion, to sit below the inverter's output; 1 mV of offset at one sigma} 540 -300 0 0 0.2 0.2 {}
T {mirror load, 1 um long against its offset} 340 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MLA l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 320 -370 0 0 {name=l27 lab=mirror}
C {lab_pin.sym} 320 -400 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MLB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 480 -400 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} 520 -370 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 520 -400 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/rhigh.sym} 700 -300 0 0 {name=RO w=0.5e-6 l=73.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -330 0 0 {name=l33 lab=out}
C {lab_pin.sym} 700 -270 0 0 {name=l34 lab=outf}
T {200 kohm with the pair's gate keeps the tone off the servo} 720 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=CP model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 900 -270 0 0 {name=l36 lab=vbp}
T {2 pF dominant pole, to vdd so that vbp follows the supply} 920 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -560 0 0 {name=MFS l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -590 0 0 {name=l37 lab=iref_f}
C {lab_pin.sym} 680 -560 0 0 {name=l38 lab=fast}
C {lab_pin.sym} 720 -530 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 720 -560 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -560 0 0 {name=MFSP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -590 0 0 {name=l41 lab=iref_f}
C {lab_pin.sym} 880 -560 0 0 {name=l42 lab=fast_b}
C {lab_pin.sym} 920 -530 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 920 -560 0 0 {name=l44 lab=vdd}
T {transmission gate across the filter while fast is high, so the follower's sink settles in the bias wait;
an nmos alone is barely on at 0.6 V and ss_cold} 720 -640 0 0 0.2 0.2 {}
T {minimum inverter for fast_b} 1140 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -500 0 0 {name=MFIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 0 {name=l45 lab=fast_b}
C {lab_pin.sym} 1080 -500 0 0 {name=l46 lab=fast}
C {lab_pin.sym} 1120 -470 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1120 -500 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=MFIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1080 -600 0 0 {name=l50 lab=fast}
C {lab_pin.sym} 1120 -570 0 0 {name=l51 lab=fast_b}
C {lab_pin.sym} 1120 -600 0 0 {name=l52 lab=vdd}
T {calibration branches, off with cal_en} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=lb101 lab=sw_det}
C {lab_pin.sym} -20 100 0 0 {name=lb102 lab=iref}
C {lab_pin.sym} 20 130 0 0 {name=lb103 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=lb104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lb105 lab=ib_det}
C {lab_pin.sym} -20 0 0 0 {name=lb106 lab=cal_en}
C {lab_pin.sym} 20 30 0 0 {name=lb107 lab=sw_det}
C {lab_pin.sym} 20 0 0 0 {name=lb108 lab=vss}
T {10 uA each, switch in series} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=lb109 lab=sw_cmp0}
C {lab_pin.sym} 280 100 0 0 {name=lb110 lab=iref}
C {lab_pin.sym} 320 130 0 0 {name=lb111 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=lb112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=lb113 lab=ib_cmp0}
C {lab_pin.sym} 280 0 0 0 {name=lb114 lab=cal_en}
C {lab_pin.sym} 320 30 0 0 {name=lb115 lab=sw_cmp0}
C {lab_pin.sym} 320 0 0 0 {name=lb116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=lb117 lab=sw_cmp1}
C {lab_pin.sym} 580 100 0 0 {name=lb118 lab=iref}
C {lab_pin.sym} 620 130 0 0 {name=lb119 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=lb120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=lb121 lab=ib_cmp1}
C {lab_pin.sym} 580 0 0 0 {name=lb122 lab=cal_en}
C {lab_pin.sym} 620 30 0 0 {name=lb123 lab=sw_cmp1}
C {lab_pin.sym} 620 0 0 0 {name=lb124 lab=vss}
T {estimated wire loads} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 280 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=lb125 lab=iref}
C {lab_pin.sym} 0 310 0 0 {name=lb126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 280 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 250 0 0 {name=lb127 lab=vbp}
C {lab_pin.sym} 100 310 0 0 {name=lb128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 280 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 280 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 250 0 0 {name=lw4a lab=rep}
C {lab_pin.sym} 300 310 0 0 {name=lw4b lab=vss}
C {lab_pin.sym} 200 250 0 0 {name=lb129 lab=vbn}
C {lab_pin.sym} 200 310 0 0 {name=lb130 lab=vss}
T {sleep} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MZ1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=lz1 lab=rep}
C {lab_pin.sym} -20 500 0 0 {name=lz2 lab=awake}
C {lab_pin.sym} 20 530 0 0 {name=lz3 lab=rep_sink}
C {lab_pin.sym} 20 500 0 0 {name=lz4 lab=vss}
T {series switches open the replica sink (8 um for its 50 uA) and the servo tail (2 um for its 4.6 uA), so their drop leaves the legs' drain voltage} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MZT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=lz5 lab=tail}
C {lab_pin.sym} 280 500 0 0 {name=lz6 lab=awake}
C {lab_pin.sym} 320 530 0 0 {name=lz7 lab=tail_sink}
C {lab_pin.sym} 320 500 0 0 {name=lz8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MZF l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=lz9 lab=iref}
C {lab_pin.sym} 580 500 0 0 {name=lz10 lab=awake}
C {lab_pin.sym} 620 530 0 0 {name=lz11 lab=iref_f}
C {lab_pin.sym} 620 500 0 0 {name=lz12 lab=vss}
T {cuts vbn's filter from the diode, as wide as the fast switch it feeds; a transmission gate,
because the nmos alone is nearly off at ss_cold with the diode's 0.62 V on its source} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 560 0 0 {name=MZFP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 530 0 0 {name=lz29 lab=iref_f}
C {lab_pin.sym} 680 560 0 0 {name=lz30 lab=asleep}
C {lab_pin.sym} 720 590 0 0 {name=lz31 lab=iref}
C {lab_pin.sym} 720 560 0 0 {name=lz32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MZN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=lz13 lab=vbn}
C {lab_pin.sym} 880 500 0 0 {name=lz14 lab=asleep}
C {lab_pin.sym} 920 530 0 0 {name=lz15 lab=vss}
C {lab_pin.sym} 920 500 0 0 {name=lz16 lab=vss}
T {holds vbn and the follower's sink off; 2 um, as it carries no current once vbn is held} 940 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MZP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=lz17 lab=vdd}
C {lab_pin.sym} 1180 500 0 0 {name=lz18 lab=awake}
C {lab_pin.sym} 1220 530 0 0 {name=lz19 lab=vbp}
C {lab_pin.sym} 1220 500 0 0 {name=lz20 lab=vdd}
T {holds vbp, the core pmos and its replica off; 2 um, as it carries no current once vbp is held} 1240 500 0 0 0.2 0.2 {}
T {minimum inverter for awake} 1500 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 560 0 0 {name=MZIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 530 0 0 {name=lz21 lab=awake}
C {lab_pin.sym} 1480 560 0 0 {name=lz22 lab=asleep}
C {lab_pin.sym} 1520 590 0 0 {name=lz23 lab=vss}
C {lab_pin.sym} 1520 560 0 0 {name=lz24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 460 0 0 {name=MZIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=lz25 lab=vdd}
C {lab_pin.sym} 1480 460 0 0 {name=lz26 lab=asleep}
C {lab_pin.sym} 1520 490 0 0 {name=lz27 lab=awake}
C {lab_pin.sym} 1520 460 0 0 {name=lz28 lab=vdd}
T {start of the servo} 0 700 0 0 0.3 0.3 {}
T {Asleep, the core's output and the replica fall near vss, below the servo pair's input range, so the servo
cannot start by itself. While fast is high and cal_en low (a wake, or reset), vbp is tied to rep, which makes
the replica a diode on its 50 uA sink. During calibration's bias wait the servo alone holds vbp, because the
tie's release would cost the start-up row about 400 ns.} 0 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MSTN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=ls13 lab=rep}
C {lab_pin.sym} 580 900 0 0 {name=ls14 lab=fast}
C {lab_pin.sym} 620 930 0 0 {name=ls15 lab=tie_n}
C {lab_pin.sym} 620 900 0 0 {name=ls16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MSTN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=ls21 lab=tie_n}
C {lab_pin.sym} 580 1000 0 0 {name=ls22 lab=cal_en_b}
C {lab_pin.sym} 620 1030 0 0 {name=ls23 lab=vbp}
C {lab_pin.sym} 620 1000 0 0 {name=ls24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MSTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=ls17 lab=rep}
C {lab_pin.sym} 780 900 0 0 {name=ls18 lab=fast_b}
C {lab_pin.sym} 820 930 0 0 {name=ls19 lab=tie_p}
C {lab_pin.sym} 820 900 0 0 {name=ls20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MSTP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=ls25 lab=tie_p}
C {lab_pin.sym} 780 1000 0 0 {name=ls26 lab=cal_en}
C {lab_pin.sym} 820 1030 0 0 {name=ls27 lab=vbp}
C {lab_pin.sym} 820 1000 0 0 {name=ls28 lab=vdd}
T {transmission gate from rep onto vbp, two in series each side; 2 um, as it only charges vbp and the core pmos gate} 840 900 0 0 0.2 0.2 {}
T {minimum inverter for cal_en_b} 1140 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=MCIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 970 0 0 {name=ls29 lab=cal_en_b}
C {lab_pin.sym} 1080 1000 0 0 {name=ls30 lab=cal_en}
C {lab_pin.sym} 1120 1030 0 0 {name=ls31 lab=vss}
C {lab_pin.sym} 1120 1000 0 0 {name=ls32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=MCIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 0 {name=ls33 lab=vdd}
C {lab_pin.sym} 1080 900 0 0 {name=ls34 lab=cal_en}
C {lab_pin.sym} 1120 930 0 0 {name=ls35 lab=cal_en_b}
C {lab_pin.sym} 1120 900 0 0 {name=ls36 lab=vdd}
