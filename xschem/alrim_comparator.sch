v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inm}
C {ipin.sym} -400 80 0 0 {name=p3 lab=strobe}
C {ipin.sym} -400 120 0 0 {name=p4 lab=cal_en}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ib}
C {opin.sym} -400 200 0 0 {name=p6 lab=out}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {bias} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l12 sig_type=std_logic lab=ib}
T {diode for the 10 uA on ib, same L as the tail} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l13 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 20 150 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 120 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 180 0 0 {name=l16 sig_type=std_logic lab=ib}
T {small, only holds ib at vdd while cal_en is low} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M3 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l17 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 300 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 270 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l20 sig_type=std_logic lab=tail}
T {tail, twice M1 for 20 uA, wide for 0.18 V of headroom at 1.08 V} 60 290 0 0 0.2 0.2 {}
T {preamplifier} 500 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M4 l=1u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l21 sig_type=std_logic lab=inp}
C {lab_pin.sym} 520 0 0 0 {name=l22 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 -30 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 30 0 0 {name=l24 sig_type=std_logic lab=drain_a}
T {60 um2 for 0.4 mV sigma, wide to stay near weak inversion at 0.45 V in} 560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=M5 l=1u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 150 0 0 {name=l25 sig_type=std_logic lab=inm}
C {lab_pin.sym} 520 150 0 0 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 120 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 180 0 0 {name=l28 sig_type=std_logic lab=drain_b}
T {matched to M4} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=M6 l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l30 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 520 570 0 0 {name=l31 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 520 630 0 0 {name=l32 sig_type=std_logic lab=amp_a}
T {cascode, gate on vss, wide so that M4 keeps 0.15 V at 0.15 V in} 560 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 750 0 0 {name=M7 l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 750 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 750 0 0 {name=l34 sig_type=std_logic lab=drain_b}
C {lab_pin.sym} 520 720 0 0 {name=l35 sig_type=std_logic lab=drain_b}
C {lab_pin.sym} 520 780 0 0 {name=l36 sig_type=std_logic lab=amp_b}
T {matched to M6} 560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=R1 w=1u l=73.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 270 0 0 {name=l37 sig_type=std_logic lab=amp_a}
C {lab_pin.sym} 500 330 0 0 {name=l38 sig_type=std_logic lab=vss}
T {6.5 percent above R2, which sets the 3 mV threshold} 540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 450 0 0 {name=R2 w=1u l=69u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 420 0 0 {name=l39 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 500 480 0 0 {name=l40 sig_type=std_logic lab=vss}
T {18 kohm for a gain of 4 at 10 uA} 540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 900 0 0 {name=C1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l41 sig_type=std_logic lab=amp_a}
C {lab_pin.sym} 500 930 0 0 {name=l42 sig_type=std_logic lab=vss}
T {0.4 pF takes up the latch kick, 7 ns pole} 540 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1050 0 0 {name=C2 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1020 0 0 {name=l43 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 500 1080 0 0 {name=l44 sig_type=std_logic lab=vss}
T {matched to C1} 540 1040 0 0 0.2 0.2 {}
T {strobe gated by cal_en} 1000 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l45 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1020 0 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -30 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l48 sig_type=std_logic lab=strobe_b}
T {logic, minimum length} 1060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 150 0 0 {name=l49 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 1020 150 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 120 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 180 0 0 {name=l52 sig_type=std_logic lab=strobe_b}
T {logic} 1060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l53 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1020 300 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 270 0 0 {name=l55 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 1020 330 0 0 {name=l56 sig_type=std_logic lab=nand_mid}
T {logic, doubled for the stack} 1060 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 0 {name=l57 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 1020 450 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 420 0 0 {name=l59 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 1020 480 0 0 {name=l60 sig_type=std_logic lab=vss}
T {logic, doubled for the stack} 1060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l61 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 1020 600 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 570 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 630 0 0 {name=l64 sig_type=std_logic lab=cal_off}
T {logic} 1060 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 750 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l65 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 1020 750 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 720 0 0 {name=l67 sig_type=std_logic lab=cal_off}
C {lab_pin.sym} 1020 780 0 0 {name=l68 sig_type=std_logic lab=vss}
T {logic} 1060 740 0 0 0.2 0.2 {}
T {strongarm latch, pmos input} 1500 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M14 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l69 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 1520 0 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -30 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l72 sig_type=std_logic lab=latch_tail}
T {switch and current limit, so that the input pair integrates near weak inversion ahead of the cross pairs} 1560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 150 0 0 {name=M15 l=1u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 150 0 0 {name=l73 sig_type=std_logic lab=amp_a}
C {lab_pin.sym} 1520 150 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 120 0 0 {name=l75 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 1520 180 0 0 {name=l76 sig_type=std_logic lab=mid_a}
T {12 um2, 0.9 mV sigma, a quarter of it at the input, larger kicks amp_a harder at reset} 1560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=M16 l=1u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l77 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 1520 300 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 270 0 0 {name=l79 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 1520 330 0 0 {name=l80 sig_type=std_logic lab=mid_b}
T {matched to M15} 1560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 450 0 0 {name=M17 l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 450 0 0 {name=l81 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1520 450 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 420 0 0 {name=l83 sig_type=std_logic lab=mid_a}
C {lab_pin.sym} 1520 480 0 0 {name=l84 sig_type=std_logic lab=set}
T {1.6 um2, 2.5 mV sigma, 0.06 of it at the input behind the integration gain of M15} 1560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=M18 l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l85 sig_type=std_logic lab=set}
C {lab_pin.sym} 1520 600 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 570 0 0 {name=l87 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 1520 630 0 0 {name=l88 sig_type=std_logic lab=reset}
T {matched to M17} 1560 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=M19 l=0.8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 750 0 0 {name=l89 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1520 750 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 720 0 0 {name=l91 sig_type=std_logic lab=set}
C {lab_pin.sym} 1520 780 0 0 {name=l92 sig_type=std_logic lab=vss}
T {1.6 um2 and long, so that it joins the regeneration late, 0.02 of its offset at the input} 1560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=M20 l=0.8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 900 0 0 {name=l93 sig_type=std_logic lab=set}
C {lab_pin.sym} 1520 900 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 870 0 0 {name=l95 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1520 930 0 0 {name=l96 sig_type=std_logic lab=vss}
T {matched to M19} 1560 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M21 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l97 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 2020 0 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -30 0 0 {name=l99 sig_type=std_logic lab=mid_a}
C {lab_pin.sym} 2020 30 0 0 {name=l100 sig_type=std_logic lab=vss}
T {slow reset, spreads the kick of the latch reset on amp_a and amp_b} 2060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 150 0 0 {name=M22 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 150 0 0 {name=l101 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 2020 150 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 120 0 0 {name=l103 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 2020 180 0 0 {name=l104 sig_type=std_logic lab=vss}
T {matched to M21} 2060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l105 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 2020 300 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 270 0 0 {name=l107 sig_type=std_logic lab=set}
C {lab_pin.sym} 2020 330 0 0 {name=l108 sig_type=std_logic lab=vss}
T {reset} 2060 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 450 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 450 0 0 {name=l109 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 2020 450 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 420 0 0 {name=l111 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2020 480 0 0 {name=l112 sig_type=std_logic lab=vss}
T {reset} 2060 440 0 0 0.2 0.2 {}
T {sr latch, q = nor(reset, qb, cal_off)} 2500 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 0 0 0 {name=l113 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2520 0 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 -30 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 30 0 0 {name=l116 sig_type=std_logic lab=nor_q1}
T {logic, wide for the stack of three} 2560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 150 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 150 0 0 {name=l117 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2520 150 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 120 0 0 {name=l119 sig_type=std_logic lab=nor_q1}
C {lab_pin.sym} 2520 180 0 0 {name=l120 sig_type=std_logic lab=nor_q2}
T {logic, wide for the stack of three} 2560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 300 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 300 0 0 {name=l121 sig_type=std_logic lab=cal_off}
C {lab_pin.sym} 2520 300 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 270 0 0 {name=l123 sig_type=std_logic lab=nor_q2}
C {lab_pin.sym} 2520 330 0 0 {name=l124 sig_type=std_logic lab=q}
T {logic, wide for the stack of three} 2560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 450 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 450 0 0 {name=l125 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2520 450 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 420 0 0 {name=l127 sig_type=std_logic lab=q}
C {lab_pin.sym} 2520 480 0 0 {name=l128 sig_type=std_logic lab=vss}
T {logic} 2560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 600 0 0 {name=l129 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2520 600 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 570 0 0 {name=l131 sig_type=std_logic lab=q}
C {lab_pin.sym} 2520 630 0 0 {name=l132 sig_type=std_logic lab=vss}
T {logic} 2560 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 750 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 750 0 0 {name=l133 sig_type=std_logic lab=cal_off}
C {lab_pin.sym} 2520 750 0 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 720 0 0 {name=l135 sig_type=std_logic lab=q}
C {lab_pin.sym} 2520 780 0 0 {name=l136 sig_type=std_logic lab=vss}
T {logic, holds out low while cal_en is low} 2560 740 0 0 0.2 0.2 {}
T {qb = nor(set, q)} 3000 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=l137 sig_type=std_logic lab=set}
C {lab_pin.sym} 3020 0 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -30 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 30 0 0 {name=l140 sig_type=std_logic lab=nor_qb1}
T {logic, wide for the stack of three} 3060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 150 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 150 0 0 {name=l141 sig_type=std_logic lab=q}
C {lab_pin.sym} 3020 150 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 120 0 0 {name=l143 sig_type=std_logic lab=nor_qb1}
C {lab_pin.sym} 3020 180 0 0 {name=l144 sig_type=std_logic lab=nor_qb2}
T {logic, wide for the stack of three} 3060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 300 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 300 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 300 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 270 0 0 {name=l147 sig_type=std_logic lab=nor_qb2}
C {lab_pin.sym} 3020 330 0 0 {name=l148 sig_type=std_logic lab=qb}
T {always on, so that set sees the same load as reset} 3060 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 450 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 450 0 0 {name=l149 sig_type=std_logic lab=set}
C {lab_pin.sym} 3020 450 0 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 420 0 0 {name=l151 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3020 480 0 0 {name=l152 sig_type=std_logic lab=vss}
T {logic} 3060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 600 0 0 {name=l153 sig_type=std_logic lab=q}
C {lab_pin.sym} 3020 600 0 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 570 0 0 {name=l155 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3020 630 0 0 {name=l156 sig_type=std_logic lab=vss}
T {logic} 3060 590 0 0 0.2 0.2 {}
T {output inverter} 3500 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 0 0 0 {name=l157 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3520 0 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 -30 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 30 0 0 {name=l160 sig_type=std_logic lab=out}
T {drives the wire to the logic} 3560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 150 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 150 0 0 {name=l161 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3520 150 0 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 120 0 0 {name=l163 sig_type=std_logic lab=out}
C {lab_pin.sym} 3520 180 0 0 {name=l164 sig_type=std_logic lab=vss}
T {drives the wire to the logic} 3560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 0 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l165 sig_type=std_logic lab=ib}
C {lab_pin.sym} 4000 30 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4100 0 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4100 -30 0 0 {name=l167 sig_type=std_logic lab=tail}
C {lab_pin.sym} 4100 30 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 0 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4200 -30 0 0 {name=l169 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 4200 30 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4300 0 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4300 -30 0 0 {name=l171 sig_type=std_logic lab=drain_b}
C {lab_pin.sym} 4300 30 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4400 0 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4400 -30 0 0 {name=l173 sig_type=std_logic lab=amp_a}
C {lab_pin.sym} 4400 30 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4500 0 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4500 -30 0 0 {name=l175 sig_type=std_logic lab=amp_b}
C {lab_pin.sym} 4500 30 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4600 0 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4600 -30 0 0 {name=l177 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 4600 30 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4700 0 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4700 -30 0 0 {name=l179 sig_type=std_logic lab=cal_off}
C {lab_pin.sym} 4700 30 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4800 0 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4800 -30 0 0 {name=l181 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 4800 30 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4900 0 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4900 -30 0 0 {name=l183 sig_type=std_logic lab=mid_a}
C {lab_pin.sym} 4900 30 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5000 0 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5000 -30 0 0 {name=l185 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 5000 30 0 0 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5100 0 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 5100 -30 0 0 {name=l187 sig_type=std_logic lab=set}
C {lab_pin.sym} 5100 30 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5200 0 0 0 {name=C15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 5200 -30 0 0 {name=l189 sig_type=std_logic lab=reset}
C {lab_pin.sym} 5200 30 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5300 0 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5300 -30 0 0 {name=l191 sig_type=std_logic lab=q}
C {lab_pin.sym} 5300 30 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5400 0 0 0 {name=C17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5400 -30 0 0 {name=l193 sig_type=std_logic lab=qb}
C {lab_pin.sym} 5400 30 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5500 0 0 0 {name=C18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5500 -30 0 0 {name=l195 sig_type=std_logic lab=out}
C {lab_pin.sym} 5500 30 0 0 {name=l196 sig_type=std_logic lab=vss}
T {estimated wire loads} 4000 -100 0 0 0.3 0.3 {}
