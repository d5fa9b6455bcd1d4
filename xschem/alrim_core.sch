v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=rf_in}
C {opin.sym} -400 -580 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=fb}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=b3}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=b2}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=b1}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=b0}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=fast}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=vbp}
C {iopin.sym} -400 -430 0 0 {name=p12 lab=rep}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=vss}
T {inverter} 0 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MN l=0.13u w=140u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=out}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vss}
T {weak inversion for gm/id near 18 at 265 uA} 40 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=MP l=0.13u w=200u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l5 lab=out}
C {lab_pin.sym} -20 -560 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 20 -590 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -560 0 0 {name=l8 lab=vdd}
T {32 fingers of 6.25 um, on the drawing grid; 16/3 of the replica's current} 40 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=MPR l=0.13u w=37.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -590 0 0 {name=lr1 lab=vdd}
C {lab_pin.sym} 180 -560 0 0 {name=lr2 lab=vbp}
C {lab_pin.sym} 220 -530 0 0 {name=lr3 lab=rep}
C {lab_pin.sym} 220 -560 0 0 {name=lr4 lab=vdd}
T {replica, six of the inverter's fingers for 3 percent of current at one sigma; the bias holds rep at out} 240 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -480 0 0 {name=RF w=0.5e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -510 0 0 {name=l9 lab=fb}
C {lab_pin.sym} 400 -450 0 0 {name=l10 lab=gate}
T {about 16.6 kohm, as high as the match allows with csh, for its noise at the gate} 420 -480 0 0 0.2 0.2 {}
T {pmos gate coupling and bias} 0 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CC model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l11 lab=gate}
C {lab_pin.sym} 0 -170 0 0 {name=l12 lab=gp}
T {2.5 pF, six times the pmos gate} 20 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -200 0 0 {name=RB w=0.5e-6 l=9.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 0 {name=l13 lab=gp}
C {lab_pin.sym} 300 -170 0 0 {name=l14 lab=vbp}
T {27 kohm, 0.1 dB of noise at most, 70 ns with cc} 320 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MFN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l15 lab=gp}
C {lab_pin.sym} 580 -200 0 0 {name=l16 lab=fast}
C {lab_pin.sym} 620 -170 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 620 -200 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MFP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 780 -200 0 0 {name=l20 lab=fast_b}
C {lab_pin.sym} 820 -170 0 0 {name=l21 lab=gp}
C {lab_pin.sym} 820 -200 0 0 {name=l22 lab=vdd}
T {fast-settle switch, strong enough at mid-rail at ss_cold} 600 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -140 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l23 lab=fast_b}
C {lab_pin.sym} 980 -140 0 0 {name=l24 lab=fast}
C {lab_pin.sym} 1020 -110 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1020 -140 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -260 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -290 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 980 -260 0 0 {name=l28 lab=fast}
C {lab_pin.sym} 1020 -230 0 0 {name=l29 lab=fast_b}
C {lab_pin.sym} 1020 -260 0 0 {name=l30 lab=vdd}
T {minimum inverter for fast_b} 1040 -200 0 0 0.2 0.2 {}
T {input network} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 80 0 0 {name=CSH model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 50 0 0 {name=l31 lab=gate}
C {lab_pin.sym} 0 110 0 0 {name=l32 lab=vss}
T {0.55 pF shunt, with the gate wiring sets the loaded q and the real part of the match} 20 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 80 0 0 {name=RPD w=0.5e-6 l=75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 50 0 0 {name=l33 lab=rf_in}
C {lab_pin.sym} 300 110 0 0 {name=l34 lab=vss}
T {200 kohm, pad defined with no antenna} 320 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 80 0 0 {name=CF model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 50 0 0 {name=l35 lab=gate}
C {lab_pin.sym} 600 110 0 0 {name=l36 lab=rf_in}
T {fixed part, 1.1 pF, bottom plate on rf_in to keep the gate light} 620 80 0 0 0.2 0.2 {}
T {bank bit 0, one 216 fF unit, top plate on the gate} 0 200 0 0 0.3 0.3 {}
T {200 kohm gate resistors keep the kit buffers' noise off the switches} -300 220 0 0 0.2 0.2 {}
T {bit 3 takes 100 kohm, so its 120 um switch is fully on within the 100 ns before the strobe} -300 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MS0 l=0.13u w=15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l37 lab=rf_in}
C {lab_pin.sym} -20 300 0 0 {name=l38 lab=g0}
C {lab_pin.sym} 20 330 0 0 {name=l39 lab=mid0}
C {lab_pin.sym} 20 300 0 0 {name=l40 lab=vss}
T {15 um per unit, 0.07 um per fF, which keeps the switches' loss inside the noise budget} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 170 0 0 {name=RD0 w=0.5e-6 l=135e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 140 0 0 {name=lr0a lab=mid0}
C {lab_pin.sym} 200 200 0 0 {name=lr0b lab=foot0}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=ld0a lab=foot0}
C {lab_pin.sym} 180 300 0 0 {name=ld0b lab=b0_b}
C {lab_pin.sym} 220 330 0 0 {name=ld0c lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=ld0d lab=vss}
T {minimum inverter for the pull-down switch} 1340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 0 {name=li0a lab=b0_b}
C {lab_pin.sym} 1280 360 0 0 {name=li0b lab=b0}
C {lab_pin.sym} 1320 390 0 0 {name=li0c lab=vss}
C {lab_pin.sym} 1320 360 0 0 {name=li0d lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=li0e lab=vdd}
C {lab_pin.sym} 1280 260 0 0 {name=li0f lab=b0}
C {lab_pin.sym} 1320 290 0 0 {name=li0g lab=b0_b}
C {lab_pin.sym} 1320 260 0 0 {name=li0h lab=vdd}
T {pull-down resistor, 80 ns with the unit, switched off while its bit is on so that it adds no noise at rf_in} 220 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CU0 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l43 lab=gate}
C {lab_pin.sym} 400 330 0 0 {name=l44 lab=mid0}
T {bank bit 1, two units, switch scaled as bit 0} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MS1 l=0.13u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l45 lab=rf_in}
C {lab_pin.sym} -20 500 0 0 {name=l46 lab=g1}
C {lab_pin.sym} 20 530 0 0 {name=l47 lab=mid1}
C {lab_pin.sym} 20 500 0 0 {name=l48 lab=vss}
C {sg13g2_pr/rhigh.sym} 200 370 0 0 {name=RD1 w=0.5e-6 l=67.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 340 0 0 {name=lr1a lab=mid1}
C {lab_pin.sym} 200 400 0 0 {name=lr1b lab=foot1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=ld1a lab=foot1}
C {lab_pin.sym} 180 500 0 0 {name=ld1b lab=b1_b}
C {lab_pin.sym} 220 530 0 0 {name=ld1c lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=ld1d lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 560 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 530 0 0 {name=li1a lab=b1_b}
C {lab_pin.sym} 1280 560 0 0 {name=li1b lab=b1}
C {lab_pin.sym} 1320 590 0 0 {name=li1c lab=vss}
C {lab_pin.sym} 1320 560 0 0 {name=li1d lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 460 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=li1e lab=vdd}
C {lab_pin.sym} 1280 460 0 0 {name=li1f lab=b1}
C {lab_pin.sym} 1320 490 0 0 {name=li1g lab=b1_b}
C {lab_pin.sym} 1320 460 0 0 {name=li1h lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=CU1A model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l51 lab=gate}
C {lab_pin.sym} 400 530 0 0 {name=l52 lab=mid1}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=CU1B model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l53 lab=gate}
C {lab_pin.sym} 500 530 0 0 {name=l54 lab=mid1}
T {bank bit 2, four units, switch scaled as bit 0} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MS2 l=0.13u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l55 lab=rf_in}
C {lab_pin.sym} -20 700 0 0 {name=l56 lab=g2}
C {lab_pin.sym} 20 730 0 0 {name=l57 lab=mid2}
C {lab_pin.sym} 20 700 0 0 {name=l58 lab=vss}
C {sg13g2_pr/rhigh.sym} 200 570 0 0 {name=RD2 w=0.5e-6 l=33.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 540 0 0 {name=lr2a lab=mid2}
C {lab_pin.sym} 200 600 0 0 {name=lr2b lab=foot2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=ld2a lab=foot2}
C {lab_pin.sym} 180 700 0 0 {name=ld2b lab=b2_b}
C {lab_pin.sym} 220 730 0 0 {name=ld2c lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=ld2d lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 760 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 730 0 0 {name=li2a lab=b2_b}
C {lab_pin.sym} 1280 760 0 0 {name=li2b lab=b2}
C {lab_pin.sym} 1320 790 0 0 {name=li2c lab=vss}
C {lab_pin.sym} 1320 760 0 0 {name=li2d lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 660 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=li2e lab=vdd}
C {lab_pin.sym} 1280 660 0 0 {name=li2f lab=b2}
C {lab_pin.sym} 1320 690 0 0 {name=li2g lab=b2_b}
C {lab_pin.sym} 1320 660 0 0 {name=li2h lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=CU2A model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l61 lab=gate}
C {lab_pin.sym} 400 730 0 0 {name=l62 lab=mid2}
C {sg13g2_pr/cap_cmim.sym} 500 700 0 0 {name=CU2B model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 670 0 0 {name=l63 lab=gate}
C {lab_pin.sym} 500 730 0 0 {name=l64 lab=mid2}
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=CU2C model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l65 lab=gate}
C {lab_pin.sym} 600 730 0 0 {name=l66 lab=mid2}
C {sg13g2_pr/cap_cmim.sym} 700 700 0 0 {name=CU2D model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 670 0 0 {name=l67 lab=gate}
C {lab_pin.sym} 700 730 0 0 {name=l68 lab=mid2}
T {bank bit 3, eight units, switch scaled as bit 0} 0 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MS3 l=0.13u w=120u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l69 lab=rf_in}
C {lab_pin.sym} -20 900 0 0 {name=l70 lab=g3}
C {lab_pin.sym} 20 930 0 0 {name=l71 lab=mid3}
C {lab_pin.sym} 20 900 0 0 {name=l72 lab=vss}
C {sg13g2_pr/rhigh.sym} 200 770 0 0 {name=RD3 w=0.5e-6 l=16.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 740 0 0 {name=lr3a lab=mid3}
C {lab_pin.sym} 200 800 0 0 {name=lr3b lab=foot3}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=ld3a lab=foot3}
C {lab_pin.sym} 180 900 0 0 {name=ld3b lab=b3_b}
C {lab_pin.sym} 220 930 0 0 {name=ld3c lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=ld3d lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 960 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 930 0 0 {name=li3a lab=b3_b}
C {lab_pin.sym} 1280 960 0 0 {name=li3b lab=b3}
C {lab_pin.sym} 1320 990 0 0 {name=li3c lab=vss}
C {lab_pin.sym} 1320 960 0 0 {name=li3d lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 860 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 830 0 0 {name=li3e lab=vdd}
C {lab_pin.sym} 1280 860 0 0 {name=li3f lab=b3}
C {lab_pin.sym} 1320 890 0 0 {name=li3g lab=b3_b}
C {lab_pin.sym} 1320 860 0 0 {name=li3h lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=CU3A model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l75 lab=gate}
C {lab_pin.sym} 400 930 0 0 {name=l76 lab=mid3}
C {sg13g2_pr/cap_cmim.sym} 500 900 0 0 {name=CU3B model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l77 lab=gate}
C {lab_pin.sym} 500 930 0 0 {name=l78 lab=mid3}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=CU3C model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l79 lab=gate}
C {lab_pin.sym} 600 930 0 0 {name=l80 lab=mid3}
C {sg13g2_pr/cap_cmim.sym} 700 900 0 0 {name=CU3D model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 870 0 0 {name=l81 lab=gate}
C {lab_pin.sym} 700 930 0 0 {name=l82 lab=mid3}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=CU3E model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l83 lab=gate}
C {lab_pin.sym} 800 930 0 0 {name=l84 lab=mid3}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=CU3F model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l85 lab=gate}
C {lab_pin.sym} 900 930 0 0 {name=l86 lab=mid3}
C {sg13g2_pr/cap_cmim.sym} 1000 900 0 0 {name=CU3G model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l87 lab=gate}
C {lab_pin.sym} 1000 930 0 0 {name=l88 lab=mid3}
C {sg13g2_pr/cap_cmim.sym} 1100 900 0 0 {name=CU3H model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 870 0 0 {name=l89 lab=gate}
C {lab_pin.sym} 1100 930 0 0 {name=l90 lab=mid3}
C {sg13g2_pr/rhigh.sym} -200 300 0 0 {name=RG0 w=0.5e-6 l=73.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 270 0 0 {name=lg0a lab=b0}
C {lab_pin.sym} -200 330 0 0 {name=lg0b lab=g0}
C {sg13g2_pr/rhigh.sym} -200 500 0 0 {name=RG1 w=0.5e-6 l=73.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 470 0 0 {name=lg1a lab=b1}
C {lab_pin.sym} -200 530 0 0 {name=lg1b lab=g1}
C {sg13g2_pr/rhigh.sym} -200 700 0 0 {name=RG2 w=0.5e-6 l=73.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 670 0 0 {name=lg2a lab=b2}
C {lab_pin.sym} -200 730 0 0 {name=lg2b lab=g2}
C {sg13g2_pr/rhigh.sym} -200 900 0 0 {name=RG3 w=0.5e-6 l=36.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 870 0 0 {name=lg3a lab=b3}
C {lab_pin.sym} -200 930 0 0 {name=lg3b lab=g3}
