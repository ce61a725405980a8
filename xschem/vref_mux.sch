v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -1400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -600 -1370 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -600 -1340 0 0 {name=p3 lab=t0}
C {devices/ipin.sym} -600 -1310 0 0 {name=p4 lab=t1}
C {devices/ipin.sym} -600 -1280 0 0 {name=p5 lab=t2}
C {devices/ipin.sym} -600 -1250 0 0 {name=p6 lab=t3}
C {devices/ipin.sym} -600 -1220 0 0 {name=p7 lab=t4}
C {devices/ipin.sym} -600 -1190 0 0 {name=p8 lab=t5}
C {devices/ipin.sym} -600 -1160 0 0 {name=p9 lab=t6}
C {devices/ipin.sym} -600 -1130 0 0 {name=p10 lab=t7}
C {devices/ipin.sym} -600 -1100 0 0 {name=p11 lab=t8}
C {devices/ipin.sym} -600 -1070 0 0 {name=p12 lab=t9}
C {devices/ipin.sym} -600 -1040 0 0 {name=p13 lab=t10}
C {devices/ipin.sym} -600 -1010 0 0 {name=p14 lab=t11}
C {devices/ipin.sym} -600 -980 0 0 {name=p15 lab=t12}
C {devices/ipin.sym} -600 -950 0 0 {name=p16 lab=t13}
C {devices/ipin.sym} -600 -920 0 0 {name=p17 lab=t14}
C {devices/ipin.sym} -600 -890 0 0 {name=p18 lab=t15}
C {devices/ipin.sym} -600 -860 0 0 {name=p19 lab=tov}
C {devices/ipin.sym} -600 -830 0 0 {name=p20 lab=code0}
C {devices/ipin.sym} -600 -800 0 0 {name=p21 lab=code1}
C {devices/ipin.sym} -600 -770 0 0 {name=p22 lab=code2}
C {devices/ipin.sym} -600 -740 0 0 {name=p23 lab=code3}
C {devices/ipin.sym} -600 -710 0 0 {name=p24 lab=code0_b}
C {devices/ipin.sym} -600 -680 0 0 {name=p25 lab=code1_b}
C {devices/ipin.sym} -600 -650 0 0 {name=p26 lab=code2_b}
C {devices/ipin.sym} -600 -620 0 0 {name=p27 lab=code3_b}
C {devices/ipin.sym} -600 -590 0 0 {name=p28 lab=over}
C {devices/ipin.sym} -600 -560 0 0 {name=p29 lab=over_b}
C {devices/opin.sym} -600 -530 0 0 {name=p30 lab=vref}
T {CODE0 LEVEL} -40 -1600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1400 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1430 0 1 {name=l1 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 20 -1370 0 1 {name=l2 sig_type=std_logic lab=stage1_0}
C {devices/lab_pin.sym} -20 -1400 0 0 {name=l3 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 20 -1400 0 1 {name=l4 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -1400 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -1430 0 1 {name=l5 sig_type=std_logic lab=stage1_0}
C {devices/lab_pin.sym} 180 -1370 0 1 {name=l6 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 140 -1400 0 0 {name=l7 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 180 -1400 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1320 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1350 0 1 {name=l9 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 20 -1290 0 1 {name=l10 sig_type=std_logic lab=stage1_0}
C {devices/lab_pin.sym} -20 -1320 0 0 {name=l11 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 -1320 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -1320 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -1350 0 1 {name=l13 sig_type=std_logic lab=stage1_0}
C {devices/lab_pin.sym} 180 -1290 0 1 {name=l14 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 140 -1320 0 0 {name=l15 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 180 -1320 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1240 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1270 0 1 {name=l17 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 20 -1210 0 1 {name=l18 sig_type=std_logic lab=stage1_1}
C {devices/lab_pin.sym} -20 -1240 0 0 {name=l19 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 20 -1240 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -1240 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -1270 0 1 {name=l21 sig_type=std_logic lab=stage1_1}
C {devices/lab_pin.sym} 180 -1210 0 1 {name=l22 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 140 -1240 0 0 {name=l23 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 180 -1240 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1160 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1190 0 1 {name=l25 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 20 -1130 0 1 {name=l26 sig_type=std_logic lab=stage1_1}
C {devices/lab_pin.sym} -20 -1160 0 0 {name=l27 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 -1160 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -1160 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -1190 0 1 {name=l29 sig_type=std_logic lab=stage1_1}
C {devices/lab_pin.sym} 180 -1130 0 1 {name=l30 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 140 -1160 0 0 {name=l31 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 180 -1160 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1080 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1110 0 1 {name=l33 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 20 -1050 0 1 {name=l34 sig_type=std_logic lab=stage1_2}
C {devices/lab_pin.sym} -20 -1080 0 0 {name=l35 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 20 -1080 0 1 {name=l36 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -1080 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -1110 0 1 {name=l37 sig_type=std_logic lab=stage1_2}
C {devices/lab_pin.sym} 180 -1050 0 1 {name=l38 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 140 -1080 0 0 {name=l39 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 180 -1080 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1000 0 0 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l41 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l42 sig_type=std_logic lab=stage1_2}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l43 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -1000 0 0 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -1030 0 1 {name=l45 sig_type=std_logic lab=stage1_2}
C {devices/lab_pin.sym} 180 -970 0 1 {name=l46 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 140 -1000 0 0 {name=l47 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 180 -1000 0 1 {name=l48 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -920 0 0 {name=M13 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -950 0 1 {name=l49 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 20 -890 0 1 {name=l50 sig_type=std_logic lab=stage1_3}
C {devices/lab_pin.sym} -20 -920 0 0 {name=l51 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 20 -920 0 1 {name=l52 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -920 0 0 {name=M14 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -950 0 1 {name=l53 sig_type=std_logic lab=stage1_3}
C {devices/lab_pin.sym} 180 -890 0 1 {name=l54 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 140 -920 0 0 {name=l55 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 180 -920 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -840 0 0 {name=M15 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l57 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 20 -810 0 1 {name=l58 sig_type=std_logic lab=stage1_3}
C {devices/lab_pin.sym} -20 -840 0 0 {name=l59 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 -840 0 1 {name=l60 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -840 0 0 {name=M16 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -870 0 1 {name=l61 sig_type=std_logic lab=stage1_3}
C {devices/lab_pin.sym} 180 -810 0 1 {name=l62 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 140 -840 0 0 {name=l63 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 180 -840 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -760 0 0 {name=M17 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -790 0 1 {name=l65 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l66 sig_type=std_logic lab=stage1_4}
C {devices/lab_pin.sym} -20 -760 0 0 {name=l67 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 20 -760 0 1 {name=l68 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -760 0 0 {name=M18 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -790 0 1 {name=l69 sig_type=std_logic lab=stage1_4}
C {devices/lab_pin.sym} 180 -730 0 1 {name=l70 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 140 -760 0 0 {name=l71 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 180 -760 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -680 0 0 {name=M19 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l73 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l74 sig_type=std_logic lab=stage1_4}
C {devices/lab_pin.sym} -20 -680 0 0 {name=l75 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l76 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -680 0 0 {name=M20 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -710 0 1 {name=l77 sig_type=std_logic lab=stage1_4}
C {devices/lab_pin.sym} 180 -650 0 1 {name=l78 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 140 -680 0 0 {name=l79 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 180 -680 0 1 {name=l80 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M21 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l81 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l82 sig_type=std_logic lab=stage1_5}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l83 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l84 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -600 0 0 {name=M22 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -630 0 1 {name=l85 sig_type=std_logic lab=stage1_5}
C {devices/lab_pin.sym} 180 -570 0 1 {name=l86 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 140 -600 0 0 {name=l87 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 180 -600 0 1 {name=l88 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -520 0 0 {name=M23 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l89 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l90 sig_type=std_logic lab=stage1_5}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l91 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l92 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -520 0 0 {name=M24 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -550 0 1 {name=l93 sig_type=std_logic lab=stage1_5}
C {devices/lab_pin.sym} 180 -490 0 1 {name=l94 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 140 -520 0 0 {name=l95 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 180 -520 0 1 {name=l96 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -440 0 0 {name=M25 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l97 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l98 sig_type=std_logic lab=stage1_6}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l99 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l100 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -440 0 0 {name=M26 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -470 0 1 {name=l101 sig_type=std_logic lab=stage1_6}
C {devices/lab_pin.sym} 180 -410 0 1 {name=l102 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 140 -440 0 0 {name=l103 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 180 -440 0 1 {name=l104 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -360 0 0 {name=M27 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l105 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l106 sig_type=std_logic lab=stage1_6}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l107 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l108 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -360 0 0 {name=M28 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -390 0 1 {name=l109 sig_type=std_logic lab=stage1_6}
C {devices/lab_pin.sym} 180 -330 0 1 {name=l110 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 140 -360 0 0 {name=l111 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 180 -360 0 1 {name=l112 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=M29 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l113 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l114 sig_type=std_logic lab=stage1_7}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l115 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l116 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -280 0 0 {name=M30 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -310 0 1 {name=l117 sig_type=std_logic lab=stage1_7}
C {devices/lab_pin.sym} 180 -250 0 1 {name=l118 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 140 -280 0 0 {name=l119 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 180 -280 0 1 {name=l120 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M31 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l121 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l122 sig_type=std_logic lab=stage1_7}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l123 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l124 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=M32 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -230 0 1 {name=l125 sig_type=std_logic lab=stage1_7}
C {devices/lab_pin.sym} 180 -170 0 1 {name=l126 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l127 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 180 -200 0 1 {name=l128 sig_type=std_logic lab=vdda}
T {CODE1 LEVEL} 360 -1600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1400 0 0 {name=M33 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -1430 0 1 {name=l129 sig_type=std_logic lab=stage1_0}
C {devices/lab_pin.sym} 420 -1370 0 1 {name=l130 sig_type=std_logic lab=stage2_0}
C {devices/lab_pin.sym} 380 -1400 0 0 {name=l131 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 420 -1400 0 1 {name=l132 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1400 0 0 {name=M34 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -1430 0 1 {name=l133 sig_type=std_logic lab=stage2_0}
C {devices/lab_pin.sym} 580 -1370 0 1 {name=l134 sig_type=std_logic lab=stage1_0}
C {devices/lab_pin.sym} 540 -1400 0 0 {name=l135 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 580 -1400 0 1 {name=l136 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1320 0 0 {name=M35 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -1350 0 1 {name=l137 sig_type=std_logic lab=stage1_1}
C {devices/lab_pin.sym} 420 -1290 0 1 {name=l138 sig_type=std_logic lab=stage2_0}
C {devices/lab_pin.sym} 380 -1320 0 0 {name=l139 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 420 -1320 0 1 {name=l140 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1320 0 0 {name=M36 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -1350 0 1 {name=l141 sig_type=std_logic lab=stage2_0}
C {devices/lab_pin.sym} 580 -1290 0 1 {name=l142 sig_type=std_logic lab=stage1_1}
C {devices/lab_pin.sym} 540 -1320 0 0 {name=l143 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 580 -1320 0 1 {name=l144 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1080 0 0 {name=M37 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -1110 0 1 {name=l145 sig_type=std_logic lab=stage1_2}
C {devices/lab_pin.sym} 420 -1050 0 1 {name=l146 sig_type=std_logic lab=stage2_1}
C {devices/lab_pin.sym} 380 -1080 0 0 {name=l147 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 420 -1080 0 1 {name=l148 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1080 0 0 {name=M38 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -1110 0 1 {name=l149 sig_type=std_logic lab=stage2_1}
C {devices/lab_pin.sym} 580 -1050 0 1 {name=l150 sig_type=std_logic lab=stage1_2}
C {devices/lab_pin.sym} 540 -1080 0 0 {name=l151 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 580 -1080 0 1 {name=l152 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1000 0 0 {name=M39 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -1030 0 1 {name=l153 sig_type=std_logic lab=stage1_3}
C {devices/lab_pin.sym} 420 -970 0 1 {name=l154 sig_type=std_logic lab=stage2_1}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l155 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 420 -1000 0 1 {name=l156 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1000 0 0 {name=M40 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -1030 0 1 {name=l157 sig_type=std_logic lab=stage2_1}
C {devices/lab_pin.sym} 580 -970 0 1 {name=l158 sig_type=std_logic lab=stage1_3}
C {devices/lab_pin.sym} 540 -1000 0 0 {name=l159 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 580 -1000 0 1 {name=l160 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -760 0 0 {name=M41 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -790 0 1 {name=l161 sig_type=std_logic lab=stage1_4}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l162 sig_type=std_logic lab=stage2_2}
C {devices/lab_pin.sym} 380 -760 0 0 {name=l163 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 420 -760 0 1 {name=l164 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -760 0 0 {name=M42 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -790 0 1 {name=l165 sig_type=std_logic lab=stage2_2}
C {devices/lab_pin.sym} 580 -730 0 1 {name=l166 sig_type=std_logic lab=stage1_4}
C {devices/lab_pin.sym} 540 -760 0 0 {name=l167 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 580 -760 0 1 {name=l168 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -680 0 0 {name=M43 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -710 0 1 {name=l169 sig_type=std_logic lab=stage1_5}
C {devices/lab_pin.sym} 420 -650 0 1 {name=l170 sig_type=std_logic lab=stage2_2}
C {devices/lab_pin.sym} 380 -680 0 0 {name=l171 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 420 -680 0 1 {name=l172 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -680 0 0 {name=M44 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -710 0 1 {name=l173 sig_type=std_logic lab=stage2_2}
C {devices/lab_pin.sym} 580 -650 0 1 {name=l174 sig_type=std_logic lab=stage1_5}
C {devices/lab_pin.sym} 540 -680 0 0 {name=l175 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 580 -680 0 1 {name=l176 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -440 0 0 {name=M45 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l177 sig_type=std_logic lab=stage1_6}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l178 sig_type=std_logic lab=stage2_3}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l179 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l180 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -440 0 0 {name=M46 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -470 0 1 {name=l181 sig_type=std_logic lab=stage2_3}
C {devices/lab_pin.sym} 580 -410 0 1 {name=l182 sig_type=std_logic lab=stage1_6}
C {devices/lab_pin.sym} 540 -440 0 0 {name=l183 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 580 -440 0 1 {name=l184 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -360 0 0 {name=M47 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l185 sig_type=std_logic lab=stage1_7}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l186 sig_type=std_logic lab=stage2_3}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l187 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l188 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -360 0 0 {name=M48 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -390 0 1 {name=l189 sig_type=std_logic lab=stage2_3}
C {devices/lab_pin.sym} 580 -330 0 1 {name=l190 sig_type=std_logic lab=stage1_7}
C {devices/lab_pin.sym} 540 -360 0 0 {name=l191 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 580 -360 0 1 {name=l192 sig_type=std_logic lab=vdda}
T {CODE2 LEVEL} 760 -1600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1400 0 0 {name=M49 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -1430 0 1 {name=l193 sig_type=std_logic lab=stage2_0}
C {devices/lab_pin.sym} 820 -1370 0 1 {name=l194 sig_type=std_logic lab=stage3_0}
C {devices/lab_pin.sym} 780 -1400 0 0 {name=l195 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 820 -1400 0 1 {name=l196 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -1400 0 0 {name=M50 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -1430 0 1 {name=l197 sig_type=std_logic lab=stage3_0}
C {devices/lab_pin.sym} 980 -1370 0 1 {name=l198 sig_type=std_logic lab=stage2_0}
C {devices/lab_pin.sym} 940 -1400 0 0 {name=l199 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 980 -1400 0 1 {name=l200 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1320 0 0 {name=M51 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -1350 0 1 {name=l201 sig_type=std_logic lab=stage2_1}
C {devices/lab_pin.sym} 820 -1290 0 1 {name=l202 sig_type=std_logic lab=stage3_0}
C {devices/lab_pin.sym} 780 -1320 0 0 {name=l203 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 820 -1320 0 1 {name=l204 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -1320 0 0 {name=M52 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -1350 0 1 {name=l205 sig_type=std_logic lab=stage3_0}
C {devices/lab_pin.sym} 980 -1290 0 1 {name=l206 sig_type=std_logic lab=stage2_1}
C {devices/lab_pin.sym} 940 -1320 0 0 {name=l207 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 980 -1320 0 1 {name=l208 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -760 0 0 {name=M53 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -790 0 1 {name=l209 sig_type=std_logic lab=stage2_2}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l210 sig_type=std_logic lab=stage3_1}
C {devices/lab_pin.sym} 780 -760 0 0 {name=l211 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 820 -760 0 1 {name=l212 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -760 0 0 {name=M54 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -790 0 1 {name=l213 sig_type=std_logic lab=stage3_1}
C {devices/lab_pin.sym} 980 -730 0 1 {name=l214 sig_type=std_logic lab=stage2_2}
C {devices/lab_pin.sym} 940 -760 0 0 {name=l215 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 980 -760 0 1 {name=l216 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -680 0 0 {name=M55 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -710 0 1 {name=l217 sig_type=std_logic lab=stage2_3}
C {devices/lab_pin.sym} 820 -650 0 1 {name=l218 sig_type=std_logic lab=stage3_1}
C {devices/lab_pin.sym} 780 -680 0 0 {name=l219 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 820 -680 0 1 {name=l220 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -680 0 0 {name=M56 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -710 0 1 {name=l221 sig_type=std_logic lab=stage3_1}
C {devices/lab_pin.sym} 980 -650 0 1 {name=l222 sig_type=std_logic lab=stage2_3}
C {devices/lab_pin.sym} 940 -680 0 0 {name=l223 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 980 -680 0 1 {name=l224 sig_type=std_logic lab=vdda}
T {CODE3 LEVEL} 1160 -1600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1400 0 0 {name=M57 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1430 0 1 {name=l225 sig_type=std_logic lab=stage3_0}
C {devices/lab_pin.sym} 1220 -1370 0 1 {name=l226 sig_type=std_logic lab=tree}
C {devices/lab_pin.sym} 1180 -1400 0 0 {name=l227 sig_type=std_logic lab=code3_b}
C {devices/lab_pin.sym} 1220 -1400 0 1 {name=l228 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -1400 0 0 {name=M58 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -1430 0 1 {name=l229 sig_type=std_logic lab=tree}
C {devices/lab_pin.sym} 1380 -1370 0 1 {name=l230 sig_type=std_logic lab=stage3_0}
C {devices/lab_pin.sym} 1340 -1400 0 0 {name=l231 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 1380 -1400 0 1 {name=l232 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1320 0 0 {name=M59 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1350 0 1 {name=l233 sig_type=std_logic lab=stage3_1}
C {devices/lab_pin.sym} 1220 -1290 0 1 {name=l234 sig_type=std_logic lab=tree}
C {devices/lab_pin.sym} 1180 -1320 0 0 {name=l235 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 1220 -1320 0 1 {name=l236 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -1320 0 0 {name=M60 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -1350 0 1 {name=l237 sig_type=std_logic lab=tree}
C {devices/lab_pin.sym} 1380 -1290 0 1 {name=l238 sig_type=std_logic lab=stage3_1}
C {devices/lab_pin.sym} 1340 -1320 0 0 {name=l239 sig_type=std_logic lab=code3_b}
C {devices/lab_pin.sym} 1380 -1320 0 1 {name=l240 sig_type=std_logic lab=vdda}
T {OVERRANGE SELECT} 1560 -1600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1400 0 0 {name=M61 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1430 0 1 {name=l241 sig_type=std_logic lab=tree}
C {devices/lab_pin.sym} 1620 -1370 0 1 {name=l242 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1580 -1400 0 0 {name=l243 sig_type=std_logic lab=over_b}
C {devices/lab_pin.sym} 1620 -1400 0 1 {name=l244 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -1400 0 0 {name=M62 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -1430 0 1 {name=l245 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1780 -1370 0 1 {name=l246 sig_type=std_logic lab=tree}
C {devices/lab_pin.sym} 1740 -1400 0 0 {name=l247 sig_type=std_logic lab=over}
C {devices/lab_pin.sym} 1780 -1400 0 1 {name=l248 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1320 0 0 {name=M63 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1350 0 1 {name=l249 sig_type=std_logic lab=tov}
C {devices/lab_pin.sym} 1620 -1290 0 1 {name=l250 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1580 -1320 0 0 {name=l251 sig_type=std_logic lab=over}
C {devices/lab_pin.sym} 1620 -1320 0 1 {name=l252 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -1320 0 0 {name=M64 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -1350 0 1 {name=l253 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1780 -1290 0 1 {name=l254 sig_type=std_logic lab=tov}
C {devices/lab_pin.sym} 1740 -1320 0 0 {name=l255 sig_type=std_logic lab=over_b}
C {devices/lab_pin.sym} 1780 -1320 0 1 {name=l256 sig_type=std_logic lab=vdda}
T {Every gate is N 4u/0.5u and P 2u/0.5u. At ss, 1.08 V, -40 C it conducts at least 90 uS from 0 to 0.9 V,} -40 -1540 0 0 0.2 0.2 {}
T {where 0.13u gates leave a dead zone near 0.5 V. L=0.5u needs about 40% of the gate area of L=1u} -40 -1520 0 0 0.2 0.2 {}
T {for the same conductance at the taps. Wider gates cut the settling error but make the sampled} -40 -1500 0 0 0.2 0.2 {}
T {vref depend more on the previous code.} -40 -1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 -1400 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2000 -1430 0 1 {name=l257 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2000 -1370 0 1 {name=l258 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2000 -1300 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2000 -1330 0 1 {name=l259 sig_type=std_logic lab=tree}
C {devices/lab_pin.sym} 2000 -1270 0 1 {name=l260 sig_type=std_logic lab=vssa}
T {WIRE LOADS} 2000 -1480 0 0 0.3 0.3 {}
T {Wire load estimates} 2040 -1430 0 0 0.2 0.2 {}
