v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -1400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -600 -1370 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -600 -1340 0 0 {name=p3 lab=en_b}
C {devices/opin.sym} -600 -1310 0 0 {name=p4 lab=t0}
C {devices/opin.sym} -600 -1280 0 0 {name=p5 lab=t1}
C {devices/opin.sym} -600 -1250 0 0 {name=p6 lab=t2}
C {devices/opin.sym} -600 -1220 0 0 {name=p7 lab=t3}
C {devices/opin.sym} -600 -1190 0 0 {name=p8 lab=t4}
C {devices/opin.sym} -600 -1160 0 0 {name=p9 lab=t5}
C {devices/opin.sym} -600 -1130 0 0 {name=p10 lab=t6}
C {devices/opin.sym} -600 -1100 0 0 {name=p11 lab=t7}
C {devices/opin.sym} -600 -1070 0 0 {name=p12 lab=t8}
C {devices/opin.sym} -600 -1040 0 0 {name=p13 lab=t9}
C {devices/opin.sym} -600 -1010 0 0 {name=p14 lab=t10}
C {devices/opin.sym} -600 -980 0 0 {name=p15 lab=t11}
C {devices/opin.sym} -600 -950 0 0 {name=p16 lab=t12}
C {devices/opin.sym} -600 -920 0 0 {name=p17 lab=t13}
C {devices/opin.sym} -600 -890 0 0 {name=p18 lab=t14}
C {devices/opin.sym} -600 -860 0 0 {name=p19 lab=t15}
C {devices/opin.sym} -600 -830 0 0 {name=p20 lab=tov}
T {HEADER} -40 -1600 0 0 0.3 0.3 {}
T {RESISTOR CHAIN} 160 -1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1560 0 0 {name=M1 l=0.5u w=160u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1590 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 -1530 0 1 {name=l2 sig_type=std_logic lab=header_mid}
C {devices/lab_pin.sym} -20 -1560 0 0 {name=l3 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 -1560 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1480 0 0 {name=M2 l=0.5u w=160u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1510 0 1 {name=l201 sig_type=std_logic lab=header_mid}
C {devices/lab_pin.sym} 20 -1450 0 1 {name=l202 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -20 -1480 0 0 {name=l203 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 -1480 0 1 {name=l204 sig_type=std_logic lab=vdda}
T {Two 160u/0.5u in series, 40 um fingers, drop 0.2 of a unit. Stacked, they leak 8 nA at ff, 1.32 V, 105 C,} 60 -1600 0 0 0.2 0.2 {}
T {where one 80u device leaks 24 nA (and 46 nA in 5 um fingers). L=0.5u gives the least off-current for a given on-resistance.} 60 -1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -1380 0 0 {name=R1 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1410 0 1 {name=l5 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 -1350 0 1 {name=l6 sig_type=std_logic lab=u31}
C {sg13g2_pr/rppd.sym} 100 -1380 0 0 {name=R2 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -1410 0 1 {name=l7 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 100 -1350 0 1 {name=l8 sig_type=std_logic lab=u31}
C {sg13g2_pr/rppd.sym} 0 -1300 0 0 {name=R3 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1330 0 1 {name=l9 sig_type=std_logic lab=u31}
C {devices/lab_pin.sym} 0 -1270 0 1 {name=l10 sig_type=std_logic lab=u30}
C {sg13g2_pr/rppd.sym} 0 -1220 0 0 {name=R4 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1250 0 1 {name=l11 sig_type=std_logic lab=u30}
C {devices/lab_pin.sym} 0 -1190 0 1 {name=l12 sig_type=std_logic lab=u29}
C {sg13g2_pr/rppd.sym} 0 -1140 0 0 {name=R5 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1170 0 1 {name=l13 sig_type=std_logic lab=u29}
C {devices/lab_pin.sym} 0 -1110 0 1 {name=l14 sig_type=std_logic lab=u28}
C {sg13g2_pr/rppd.sym} 0 -1060 0 0 {name=R6 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1090 0 1 {name=l15 sig_type=std_logic lab=u28}
C {devices/lab_pin.sym} 0 -1030 0 1 {name=l16 sig_type=std_logic lab=u27}
C {sg13g2_pr/rppd.sym} 0 -980 0 0 {name=R7 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1010 0 1 {name=l17 sig_type=std_logic lab=u27}
C {devices/lab_pin.sym} 0 -950 0 1 {name=l18 sig_type=std_logic lab=u26}
C {sg13g2_pr/rppd.sym} 0 -900 0 0 {name=R8 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -930 0 1 {name=l19 sig_type=std_logic lab=u26}
C {devices/lab_pin.sym} 0 -870 0 1 {name=l20 sig_type=std_logic lab=u25}
C {sg13g2_pr/rppd.sym} 0 -820 0 0 {name=R9 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -850 0 1 {name=l21 sig_type=std_logic lab=u25}
C {devices/lab_pin.sym} 0 -790 0 1 {name=l22 sig_type=std_logic lab=u24}
C {sg13g2_pr/rppd.sym} 0 -740 0 0 {name=R10 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -770 0 1 {name=l23 sig_type=std_logic lab=u24}
C {devices/lab_pin.sym} 0 -710 0 1 {name=l24 sig_type=std_logic lab=tov}
C {sg13g2_pr/rppd.sym} 100 -740 0 0 {name=R11 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -770 0 1 {name=l25 sig_type=std_logic lab=u24}
C {devices/lab_pin.sym} 100 -710 0 1 {name=l26 sig_type=std_logic lab=tov}
C {sg13g2_pr/rppd.sym} 0 -660 0 0 {name=R12 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -690 0 1 {name=l27 sig_type=std_logic lab=tov}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l28 sig_type=std_logic lab=u23}
C {sg13g2_pr/rppd.sym} 100 -660 0 0 {name=R13 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -690 0 1 {name=l29 sig_type=std_logic lab=tov}
C {devices/lab_pin.sym} 100 -630 0 1 {name=l30 sig_type=std_logic lab=u23}
C {sg13g2_pr/rppd.sym} 0 -580 0 0 {name=R14 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -610 0 1 {name=l31 sig_type=std_logic lab=u23}
C {devices/lab_pin.sym} 0 -550 0 1 {name=l32 sig_type=std_logic lab=u22}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=R15 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l33 sig_type=std_logic lab=u22}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l34 sig_type=std_logic lab=u21}
C {sg13g2_pr/rppd.sym} 0 -420 0 0 {name=R16 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -450 0 1 {name=l35 sig_type=std_logic lab=u21}
C {devices/lab_pin.sym} 0 -390 0 1 {name=l36 sig_type=std_logic lab=u20}
C {sg13g2_pr/rppd.sym} 0 -340 0 0 {name=R17 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l37 sig_type=std_logic lab=u20}
C {devices/lab_pin.sym} 0 -310 0 1 {name=l38 sig_type=std_logic lab=u19}
C {sg13g2_pr/rppd.sym} 0 -260 0 0 {name=R18 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -290 0 1 {name=l39 sig_type=std_logic lab=u19}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l40 sig_type=std_logic lab=u18}
C {sg13g2_pr/rppd.sym} 0 -180 0 0 {name=R19 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -210 0 1 {name=l41 sig_type=std_logic lab=u18}
C {devices/lab_pin.sym} 0 -150 0 1 {name=l42 sig_type=std_logic lab=u17}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R20 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l43 sig_type=std_logic lab=u17}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l44 sig_type=std_logic lab=u16}
C {sg13g2_pr/rppd.sym} 0 -20 0 0 {name=R21 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l45 sig_type=std_logic lab=u16}
C {devices/lab_pin.sym} 0 10 0 1 {name=l46 sig_type=std_logic lab=t15}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=R22 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 30 0 1 {name=l47 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 0 90 0 1 {name=l48 sig_type=std_logic lab=t14}
C {sg13g2_pr/rppd.sym} 0 140 0 0 {name=R23 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 110 0 1 {name=l49 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 0 170 0 1 {name=l50 sig_type=std_logic lab=t13}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R24 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 190 0 1 {name=l51 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 0 250 0 1 {name=l52 sig_type=std_logic lab=t12}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R25 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l53 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 0 330 0 1 {name=l54 sig_type=std_logic lab=t11}
C {sg13g2_pr/rppd.sym} 0 380 0 0 {name=R26 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 350 0 1 {name=l55 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 0 410 0 1 {name=l56 sig_type=std_logic lab=t10}
C {sg13g2_pr/rppd.sym} 0 460 0 0 {name=R27 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 430 0 1 {name=l57 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 0 490 0 1 {name=l58 sig_type=std_logic lab=t9}
C {sg13g2_pr/rppd.sym} 0 540 0 0 {name=R28 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 510 0 1 {name=l59 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 0 570 0 1 {name=l60 sig_type=std_logic lab=t8}
C {sg13g2_pr/rppd.sym} 0 620 0 0 {name=R29 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 590 0 1 {name=l61 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 0 650 0 1 {name=l62 sig_type=std_logic lab=t7}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R30 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 670 0 1 {name=l63 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 0 730 0 1 {name=l64 sig_type=std_logic lab=t6}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R31 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 750 0 1 {name=l65 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 0 810 0 1 {name=l66 sig_type=std_logic lab=t5}
C {sg13g2_pr/rppd.sym} 0 860 0 0 {name=R32 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 830 0 1 {name=l67 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 0 890 0 1 {name=l68 sig_type=std_logic lab=t4}
C {sg13g2_pr/rppd.sym} 0 940 0 0 {name=R33 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 910 0 1 {name=l69 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 0 970 0 1 {name=l70 sig_type=std_logic lab=t3}
C {sg13g2_pr/rppd.sym} 0 1020 0 0 {name=R34 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 990 0 1 {name=l71 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 0 1050 0 1 {name=l72 sig_type=std_logic lab=t2}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R35 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l73 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l74 sig_type=std_logic lab=t1}
C {sg13g2_pr/rppd.sym} 0 1180 0 0 {name=R36 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l75 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 0 1210 0 1 {name=l76 sig_type=std_logic lab=t0}
C {sg13g2_pr/rppd.sym} 0 1260 0 0 {name=R37 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l77 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 0 1290 0 1 {name=l78 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 100 1260 0 0 {name=R38 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 1230 0 1 {name=l79 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 100 1290 0 1 {name=l80 sig_type=std_logic lab=vssa}
T {rppd 4u x 7u, 470 ohm per unit at typical, 15 kohm in all. The taps must refill ten latch nodes within} 160 -1460 0 0 0.2 0.2 {}
T {one sample: at 60 kohm the sampled vref stayed 21 mV low at code 15 (slow).} 160 -1440 0 0 0.2 0.2 {}
T {Each half unit is two full units in parallel, so it tracks the full units} 160 -1420 0 0 0.2 0.2 {}
T {in sheet and head resistance over temperature. tov sits between two half units.} 160 -1400 0 0 0.2 0.2 {}
