v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -300 -320 0 -320 {lab=vdda}
N 0 -320 90 -320 {lab=vdda}
N 90 -320 760 -320 {lab=vdda}
N 0 -320 0 -250 {lab=vdda}
N 0 -220 90 -220 {lab=vdda}
N 90 -220 90 -320 {lab=vdda}
N 0 -100 90 -100 {lab=vdda}
N 90 -100 90 -220 {lab=vdda}
N 0 -190 0 -130 {lab=header_mid}
N -300 -160 -140 -160 {lab=en_b}
N -140 -220 -140 -160 {lab=en_b}
N -140 -160 -140 -100 {lab=en_b}
N -140 -220 -40 -220 {lab=en_b}
N -140 -100 -40 -100 {lab=en_b}
N 0 -70 0 -50 {lab=top}
N 0 -50 0 -30 {lab=top}
N 0 -50 -60 -50 {lab=top}
N -60 -50 -60 -30 {lab=top}
N 0 30 0 50 {lab=u31}
N 0 50 0 70 {lab=u31}
N -60 30 -60 50 {lab=u31}
N -60 50 0 50 {lab=u31}
N 0 130 0 170 {lab=u30}
N 0 230 0 270 {lab=u29}
N 0 330 0 370 {lab=u28}
N 0 430 0 470 {lab=u27}
N 0 530 0 570 {lab=u26}
N 0 630 0 670 {lab=u25}
N 0 730 0 750 {lab=u24}
N 0 750 0 770 {lab=u24}
N 0 750 -60 750 {lab=u24}
N -60 750 -60 770 {lab=u24}
N 0 830 0 850 {lab=tov}
N 0 850 0 870 {lab=tov}
N -60 830 -60 850 {lab=tov}
N -60 850 0 850 {lab=tov}
N -60 850 -60 870 {lab=tov}
N 0 850 760 850 {lab=tov}
N 0 930 0 950 {lab=u23}
N 0 950 0 970 {lab=u23}
N -60 930 -60 950 {lab=u23}
N -60 950 0 950 {lab=u23}
N 0 1030 0 1070 {lab=u22}
N 0 1130 0 1170 {lab=u21}
N 0 1230 0 1270 {lab=u20}
N 0 1330 0 1370 {lab=u19}
N 0 1430 0 1470 {lab=u18}
N 0 1530 0 1570 {lab=u17}
N 0 1630 0 1670 {lab=u16}
N 0 1730 0 1750 {lab=t15}
N 0 1750 0 1770 {lab=t15}
N 0 1750 760 1750 {lab=t15}
N 0 1830 0 1850 {lab=t14}
N 0 1850 0 1870 {lab=t14}
N 0 1850 760 1850 {lab=t14}
N 0 1930 0 1950 {lab=t13}
N 0 1950 0 1970 {lab=t13}
N 0 1950 760 1950 {lab=t13}
N 0 2030 0 2050 {lab=t12}
N 0 2050 0 2070 {lab=t12}
N 0 2050 760 2050 {lab=t12}
N 0 2130 0 2150 {lab=t11}
N 0 2150 0 2170 {lab=t11}
N 0 2150 760 2150 {lab=t11}
N 0 2230 0 2250 {lab=t10}
N 0 2250 0 2270 {lab=t10}
N 0 2250 760 2250 {lab=t10}
N 0 2330 0 2350 {lab=t9}
N 0 2350 0 2370 {lab=t9}
N 0 2350 760 2350 {lab=t9}
N 0 2430 0 2450 {lab=t8}
N 0 2450 0 2470 {lab=t8}
N 0 2450 760 2450 {lab=t8}
N 0 2530 0 2550 {lab=t7}
N 0 2550 0 2570 {lab=t7}
N 0 2550 760 2550 {lab=t7}
N 0 2630 0 2650 {lab=t6}
N 0 2650 0 2670 {lab=t6}
N 0 2650 760 2650 {lab=t6}
N 0 2730 0 2750 {lab=t5}
N 0 2750 0 2770 {lab=t5}
N 0 2750 760 2750 {lab=t5}
N 0 2830 0 2850 {lab=t4}
N 0 2850 0 2870 {lab=t4}
N 0 2850 760 2850 {lab=t4}
N 0 2930 0 2950 {lab=t3}
N 0 2950 0 2970 {lab=t3}
N 0 2950 760 2950 {lab=t3}
N 0 3030 0 3050 {lab=t2}
N 0 3050 0 3070 {lab=t2}
N 0 3050 760 3050 {lab=t2}
N 0 3130 0 3150 {lab=t1}
N 0 3150 0 3170 {lab=t1}
N 0 3150 760 3150 {lab=t1}
N 0 3230 0 3250 {lab=t0}
N 0 3250 0 3270 {lab=t0}
N 0 3250 -60 3250 {lab=t0}
N -60 3250 -60 3270 {lab=t0}
N 0 3250 760 3250 {lab=t0}
N 0 3330 0 3400 {lab=vssa}
N -60 3330 -60 3400 {lab=vssa}
N -300 3400 -60 3400 {lab=vssa}
N -60 3400 0 3400 {lab=vssa}
N 0 3400 760 3400 {lab=vssa}
C {devices/iopin.sym} -300 -320 2 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 3400 2 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=en_b}
C {devices/opin.sym} 760 3250 0 0 {name=p4 lab=t0}
C {devices/opin.sym} 760 3150 0 0 {name=p5 lab=t1}
C {devices/opin.sym} 760 3050 0 0 {name=p6 lab=t2}
C {devices/opin.sym} 760 2950 0 0 {name=p7 lab=t3}
C {devices/opin.sym} 760 2850 0 0 {name=p8 lab=t4}
C {devices/opin.sym} 760 2750 0 0 {name=p9 lab=t5}
C {devices/opin.sym} 760 2650 0 0 {name=p10 lab=t6}
C {devices/opin.sym} 760 2550 0 0 {name=p11 lab=t7}
C {devices/opin.sym} 760 2450 0 0 {name=p12 lab=t8}
C {devices/opin.sym} 760 2350 0 0 {name=p13 lab=t9}
C {devices/opin.sym} 760 2250 0 0 {name=p14 lab=t10}
C {devices/opin.sym} 760 2150 0 0 {name=p15 lab=t11}
C {devices/opin.sym} 760 2050 0 0 {name=p16 lab=t12}
C {devices/opin.sym} 760 1950 0 0 {name=p17 lab=t13}
C {devices/opin.sym} 760 1850 0 0 {name=p18 lab=t14}
C {devices/opin.sym} 760 1750 0 0 {name=p19 lab=t15}
C {devices/opin.sym} 760 850 0 0 {name=p20 lab=tov}
T {HEADER} -300 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -220 0 0 {name=M1 l=0.5u w=160u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 0 -160 0 0 {name=l1 sig_type=std_logic lab=header_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -100 0 0 {name=M2 l=0.5u w=160u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Two 160u/0.5u in series, 40 um fingers, drop 0.2 of a unit. Stacked, they leak 8 nA at ff, 1.32 V, 105 C,} 120 -262 0 0 0.2 0.2 {}
T {where one 80u device leaks 24 nA (and 46 nA in 5 um fingers). L=0.5u gives the least off-current for a given on-resistance.} 120 -245 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 0 -60 0 0 {name=l2 sig_type=std_logic lab=top}
T {RESISTOR CHAIN} 160 -62 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -60 0 0 1 {name=R2 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 0 40 0 0 {name=l3 sig_type=std_logic lab=u31}
T {rppd 4u x 7u, 470 ohm per unit at typical, 15 kohm in all. The taps must refill ten latch nodes within} 160 52 0 0 0.2 0.2 {}
T {one sample: at 60 kohm the sampled vref stayed 21 mV low at code 15 (slow).} 160 67 0 0 0.2 0.2 {}
T {Each half unit is two full units in parallel, so it tracks the full units} 160 82 0 0 0.2 0.2 {}
T {in sheet and head resistance over temperature. tov sits between two half units.} 160 97 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R3 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 0 150 0 0 {name=l4 sig_type=std_logic lab=u30}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R4 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 0 250 0 0 {name=l5 sig_type=std_logic lab=u29}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R5 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 0 350 0 0 {name=l6 sig_type=std_logic lab=u28}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R6 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 0 450 0 0 {name=l7 sig_type=std_logic lab=u27}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R7 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 0 550 0 0 {name=l8 sig_type=std_logic lab=u26}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R8 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 0 650 0 0 {name=l9 sig_type=std_logic lab=u25}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R9 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 0 740 0 0 {name=l10 sig_type=std_logic lab=u24}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R10 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -60 800 0 1 {name=R11 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R12 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -60 900 0 1 {name=R13 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 0 940 0 0 {name=l11 sig_type=std_logic lab=u23}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R14 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 0 1050 0 0 {name=l12 sig_type=std_logic lab=u22}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R15 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 0 1150 0 0 {name=l13 sig_type=std_logic lab=u21}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R16 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 0 1250 0 0 {name=l14 sig_type=std_logic lab=u20}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R17 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 0 1350 0 0 {name=l15 sig_type=std_logic lab=u19}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=R18 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 0 1450 0 0 {name=l16 sig_type=std_logic lab=u18}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R19 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 0 1550 0 0 {name=l17 sig_type=std_logic lab=u17}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=R20 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 0 1650 0 0 {name=l18 sig_type=std_logic lab=u16}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=R21 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R22 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1900 0 0 {name=R23 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=R24 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=R25 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=R26 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 2300 0 0 {name=R27 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=R28 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 2500 0 0 {name=R29 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=R30 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=R31 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=R32 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 2900 0 0 {name=R33 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=R34 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 3100 0 0 {name=R35 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 3200 0 0 {name=R36 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 3300 0 0 {name=R37 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -60 3300 0 1 {name=R38 w=4e-6 l=7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
