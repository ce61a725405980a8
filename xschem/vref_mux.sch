v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -1400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -600 -1370 0 0 {name=p2 lab=vssa}
C {devices/iopin.sym} -600 -1340 0 0 {name=p3 lab=vdda_sw}
C {devices/ipin.sym} -600 -1310 0 0 {name=p4 lab=t0}
C {devices/ipin.sym} -600 -1280 0 0 {name=p5 lab=t1}
C {devices/ipin.sym} -600 -1250 0 0 {name=p6 lab=t2}
C {devices/ipin.sym} -600 -1220 0 0 {name=p7 lab=t3}
C {devices/ipin.sym} -600 -1190 0 0 {name=p8 lab=t4}
C {devices/ipin.sym} -600 -1160 0 0 {name=p9 lab=t5}
C {devices/ipin.sym} -600 -1130 0 0 {name=p10 lab=t6}
C {devices/ipin.sym} -600 -1100 0 0 {name=p11 lab=t7}
C {devices/ipin.sym} -600 -1070 0 0 {name=p12 lab=t8}
C {devices/ipin.sym} -600 -1040 0 0 {name=p13 lab=t9}
C {devices/ipin.sym} -600 -1010 0 0 {name=p14 lab=t10}
C {devices/ipin.sym} -600 -980 0 0 {name=p15 lab=t11}
C {devices/ipin.sym} -600 -950 0 0 {name=p16 lab=t12}
C {devices/ipin.sym} -600 -920 0 0 {name=p17 lab=t13}
C {devices/ipin.sym} -600 -890 0 0 {name=p18 lab=t14}
C {devices/ipin.sym} -600 -860 0 0 {name=p19 lab=t15}
C {devices/ipin.sym} -600 -830 0 0 {name=p20 lab=tov}
C {devices/ipin.sym} -600 -800 0 0 {name=p21 lab=code0}
C {devices/ipin.sym} -600 -770 0 0 {name=p22 lab=code1}
C {devices/ipin.sym} -600 -740 0 0 {name=p23 lab=code2}
C {devices/ipin.sym} -600 -710 0 0 {name=p24 lab=code3}
C {devices/ipin.sym} -600 -680 0 0 {name=p25 lab=code0_b}
C {devices/ipin.sym} -600 -650 0 0 {name=p26 lab=code1_b}
C {devices/ipin.sym} -600 -620 0 0 {name=p27 lab=code2_b}
C {devices/ipin.sym} -600 -590 0 0 {name=p28 lab=code3_b}
C {devices/ipin.sym} -600 -560 0 0 {name=p29 lab=over}
C {devices/ipin.sym} -600 -530 0 0 {name=p30 lab=over_b}
C {devices/opin.sym} -600 -500 0 0 {name=p31 lab=vref}
T {PREDECODE} -40 -1600 0 0 0.3 0.3 {}
T {On the switched rail, so every select line falls with it in power-down. Minimum length: these gates sit on a rail that is off in power-down.} -40 -1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1400 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1430 0 1 {name=l1 sig_type=std_logic lab=vdda_sw}
C {devices/lab_pin.sym} -20 -1400 0 0 {name=l2 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 -1370 0 1 {name=l3 sig_type=std_logic lab=lo0_s}
C {devices/lab_pin.sym} 20 -1400 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1320 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1350 0 1 {name=l5 sig_type=std_logic lab=lo0_s}
C {devices/lab_pin.sym} -20 -1320 0 0 {name=l6 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 20 -1290 0 1 {name=l7 sig_type=std_logic lab=lo0}
C {devices/lab_pin.sym} 20 -1320 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1240 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1270 0 1 {name=l9 sig_type=std_logic lab=lo0}
C {devices/lab_pin.sym} -20 -1240 0 0 {name=l10 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 -1210 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 -1240 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1160 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1190 0 1 {name=l13 sig_type=std_logic lab=lo0}
C {devices/lab_pin.sym} -20 -1160 0 0 {name=l14 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 20 -1130 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 -1160 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1320 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -1350 0 1 {name=l17 sig_type=std_logic lab=vdda_sw}
C {devices/lab_pin.sym} 180 -1320 0 0 {name=l18 sig_type=std_logic lab=lo0}
C {devices/lab_pin.sym} 220 -1290 0 1 {name=l19 sig_type=std_logic lab=lo0_b}
C {devices/lab_pin.sym} 220 -1320 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1240 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -1270 0 1 {name=l21 sig_type=std_logic lab=lo0_b}
C {devices/lab_pin.sym} 180 -1240 0 0 {name=l22 sig_type=std_logic lab=lo0}
C {devices/lab_pin.sym} 220 -1210 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 -1240 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1040 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1070 0 1 {name=l25 sig_type=std_logic lab=vdda_sw}
C {devices/lab_pin.sym} -20 -1040 0 0 {name=l26 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 20 -1010 0 1 {name=l27 sig_type=std_logic lab=lo1_s}
C {devices/lab_pin.sym} 20 -1040 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -960 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -990 0 1 {name=l29 sig_type=std_logic lab=lo1_s}
C {devices/lab_pin.sym} -20 -960 0 0 {name=l30 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l31 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 20 -960 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -880 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -910 0 1 {name=l33 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} -20 -880 0 0 {name=l34 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 20 -850 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 -880 0 1 {name=l36 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l37 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l38 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l40 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -960 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -990 0 1 {name=l41 sig_type=std_logic lab=vdda_sw}
C {devices/lab_pin.sym} 180 -960 0 0 {name=l42 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 220 -930 0 1 {name=l43 sig_type=std_logic lab=lo1_b}
C {devices/lab_pin.sym} 220 -960 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -880 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -910 0 1 {name=l45 sig_type=std_logic lab=lo1_b}
C {devices/lab_pin.sym} 180 -880 0 0 {name=l46 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 220 -850 0 1 {name=l47 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 -880 0 1 {name=l48 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -680 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l49 sig_type=std_logic lab=vdda_sw}
C {devices/lab_pin.sym} -20 -680 0 0 {name=l50 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l51 sig_type=std_logic lab=lo2_s}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l52 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l53 sig_type=std_logic lab=lo2_s}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l54 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l55 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -520 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l57 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l58 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l59 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l60 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -440 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l61 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l62 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l63 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l64 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l65 sig_type=std_logic lab=vdda_sw}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l66 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l67 sig_type=std_logic lab=lo2_b}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -520 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -550 0 1 {name=l69 sig_type=std_logic lab=lo2_b}
C {devices/lab_pin.sym} 180 -520 0 0 {name=l70 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 220 -490 0 1 {name=l71 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 -520 0 1 {name=l72 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l73 sig_type=std_logic lab=vdda_sw}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l74 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l75 sig_type=std_logic lab=lo3_s}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l76 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l77 sig_type=std_logic lab=lo3_s}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l78 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l79 sig_type=std_logic lab=lo3}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l80 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l81 sig_type=std_logic lab=lo3}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l82 sig_type=std_logic lab=code0_b}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l83 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l84 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l85 sig_type=std_logic lab=lo3}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l86 sig_type=std_logic lab=code1_b}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l87 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l88 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l89 sig_type=std_logic lab=vdda_sw}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l90 sig_type=std_logic lab=lo3}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l91 sig_type=std_logic lab=lo3_b}
C {devices/lab_pin.sym} 220 -240 0 1 {name=l92 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l93 sig_type=std_logic lab=lo3_b}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l94 sig_type=std_logic lab=lo3}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l95 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l96 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1400 0 0 {name=M25 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -1430 0 1 {name=l97 sig_type=std_logic lab=vdda_sw}
C {devices/lab_pin.sym} 480 -1400 0 0 {name=l98 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 520 -1370 0 1 {name=l99 sig_type=std_logic lab=hi0_s1}
C {devices/lab_pin.sym} 520 -1400 0 1 {name=l100 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1320 0 0 {name=M26 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -1350 0 1 {name=l101 sig_type=std_logic lab=hi0_s1}
C {devices/lab_pin.sym} 480 -1320 0 0 {name=l102 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 520 -1290 0 1 {name=l103 sig_type=std_logic lab=hi0_s2}
C {devices/lab_pin.sym} 520 -1320 0 1 {name=l104 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1240 0 0 {name=M27 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -1270 0 1 {name=l105 sig_type=std_logic lab=hi0_s2}
C {devices/lab_pin.sym} 480 -1240 0 0 {name=l106 sig_type=std_logic lab=over}
C {devices/lab_pin.sym} 520 -1210 0 1 {name=l107 sig_type=std_logic lab=hi0}
C {devices/lab_pin.sym} 520 -1240 0 1 {name=l108 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1160 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -1190 0 1 {name=l109 sig_type=std_logic lab=hi0}
C {devices/lab_pin.sym} 480 -1160 0 0 {name=l110 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 520 -1130 0 1 {name=l111 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 -1160 0 1 {name=l112 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1080 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -1110 0 1 {name=l113 sig_type=std_logic lab=hi0}
C {devices/lab_pin.sym} 480 -1080 0 0 {name=l114 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 520 -1050 0 1 {name=l115 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 -1080 0 1 {name=l116 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1000 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -1030 0 1 {name=l117 sig_type=std_logic lab=hi0}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l118 sig_type=std_logic lab=over}
C {devices/lab_pin.sym} 520 -970 0 1 {name=l119 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 -1000 0 1 {name=l120 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1240 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -1270 0 1 {name=l121 sig_type=std_logic lab=vdda_sw}
C {devices/lab_pin.sym} 680 -1240 0 0 {name=l122 sig_type=std_logic lab=hi0}
C {devices/lab_pin.sym} 720 -1210 0 1 {name=l123 sig_type=std_logic lab=hi0_b}
C {devices/lab_pin.sym} 720 -1240 0 1 {name=l124 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -1160 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -1190 0 1 {name=l125 sig_type=std_logic lab=hi0_b}
C {devices/lab_pin.sym} 680 -1160 0 0 {name=l126 sig_type=std_logic lab=hi0}
C {devices/lab_pin.sym} 720 -1130 0 1 {name=l127 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 720 -1160 0 1 {name=l128 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -880 0 0 {name=M33 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -910 0 1 {name=l129 sig_type=std_logic lab=vdda_sw}
C {devices/lab_pin.sym} 480 -880 0 0 {name=l130 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 520 -850 0 1 {name=l131 sig_type=std_logic lab=hi1_s1}
C {devices/lab_pin.sym} 520 -880 0 1 {name=l132 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -800 0 0 {name=M34 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -830 0 1 {name=l133 sig_type=std_logic lab=hi1_s1}
C {devices/lab_pin.sym} 480 -800 0 0 {name=l134 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 520 -770 0 1 {name=l135 sig_type=std_logic lab=hi1_s2}
C {devices/lab_pin.sym} 520 -800 0 1 {name=l136 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -720 0 0 {name=M35 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -750 0 1 {name=l137 sig_type=std_logic lab=hi1_s2}
C {devices/lab_pin.sym} 480 -720 0 0 {name=l138 sig_type=std_logic lab=over}
C {devices/lab_pin.sym} 520 -690 0 1 {name=l139 sig_type=std_logic lab=hi1}
C {devices/lab_pin.sym} 520 -720 0 1 {name=l140 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -640 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -670 0 1 {name=l141 sig_type=std_logic lab=hi1}
C {devices/lab_pin.sym} 480 -640 0 0 {name=l142 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 520 -610 0 1 {name=l143 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 -640 0 1 {name=l144 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -560 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -590 0 1 {name=l145 sig_type=std_logic lab=hi1}
C {devices/lab_pin.sym} 480 -560 0 0 {name=l146 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l147 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 -560 0 1 {name=l148 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -480 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -510 0 1 {name=l149 sig_type=std_logic lab=hi1}
C {devices/lab_pin.sym} 480 -480 0 0 {name=l150 sig_type=std_logic lab=over}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l151 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 -480 0 1 {name=l152 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -720 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -750 0 1 {name=l153 sig_type=std_logic lab=vdda_sw}
C {devices/lab_pin.sym} 680 -720 0 0 {name=l154 sig_type=std_logic lab=hi1}
C {devices/lab_pin.sym} 720 -690 0 1 {name=l155 sig_type=std_logic lab=hi1_b}
C {devices/lab_pin.sym} 720 -720 0 1 {name=l156 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -640 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l157 sig_type=std_logic lab=hi1_b}
C {devices/lab_pin.sym} 680 -640 0 0 {name=l158 sig_type=std_logic lab=hi1}
C {devices/lab_pin.sym} 720 -610 0 1 {name=l159 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 720 -640 0 1 {name=l160 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -360 0 0 {name=M41 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -390 0 1 {name=l161 sig_type=std_logic lab=vdda_sw}
C {devices/lab_pin.sym} 480 -360 0 0 {name=l162 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l163 sig_type=std_logic lab=hi2_s1}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l164 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -280 0 0 {name=M42 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -310 0 1 {name=l165 sig_type=std_logic lab=hi2_s1}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l166 sig_type=std_logic lab=code3_b}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l167 sig_type=std_logic lab=hi2_s2}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l168 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M43 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l169 sig_type=std_logic lab=hi2_s2}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l170 sig_type=std_logic lab=over}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l171 sig_type=std_logic lab=hi2}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l172 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -120 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l173 sig_type=std_logic lab=hi2}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l174 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l175 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l176 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -40 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l177 sig_type=std_logic lab=hi2}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l178 sig_type=std_logic lab=code3_b}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l179 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l180 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 10 0 1 {name=l181 sig_type=std_logic lab=hi2}
C {devices/lab_pin.sym} 480 40 0 0 {name=l182 sig_type=std_logic lab=over}
C {devices/lab_pin.sym} 520 70 0 1 {name=l183 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 40 0 1 {name=l184 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l185 sig_type=std_logic lab=vdda_sw}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l186 sig_type=std_logic lab=hi2}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l187 sig_type=std_logic lab=hi2_b}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l188 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -120 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l189 sig_type=std_logic lab=hi2_b}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l190 sig_type=std_logic lab=hi2}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l191 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l192 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 160 0 0 {name=M49 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 1 {name=l193 sig_type=std_logic lab=vdda_sw}
C {devices/lab_pin.sym} 480 160 0 0 {name=l194 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 520 190 0 1 {name=l195 sig_type=std_logic lab=hi3_s1}
C {devices/lab_pin.sym} 520 160 0 1 {name=l196 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 240 0 0 {name=M50 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 210 0 1 {name=l197 sig_type=std_logic lab=hi3_s1}
C {devices/lab_pin.sym} 480 240 0 0 {name=l198 sig_type=std_logic lab=code3_b}
C {devices/lab_pin.sym} 520 270 0 1 {name=l199 sig_type=std_logic lab=hi3_s2}
C {devices/lab_pin.sym} 520 240 0 1 {name=l200 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 320 0 0 {name=M51 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 290 0 1 {name=l201 sig_type=std_logic lab=hi3_s2}
C {devices/lab_pin.sym} 480 320 0 0 {name=l202 sig_type=std_logic lab=over}
C {devices/lab_pin.sym} 520 350 0 1 {name=l203 sig_type=std_logic lab=hi3}
C {devices/lab_pin.sym} 520 320 0 1 {name=l204 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l205 sig_type=std_logic lab=hi3}
C {devices/lab_pin.sym} 480 400 0 0 {name=l206 sig_type=std_logic lab=code2_b}
C {devices/lab_pin.sym} 520 430 0 1 {name=l207 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 400 0 1 {name=l208 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 480 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 450 0 1 {name=l209 sig_type=std_logic lab=hi3}
C {devices/lab_pin.sym} 480 480 0 0 {name=l210 sig_type=std_logic lab=code3_b}
C {devices/lab_pin.sym} 520 510 0 1 {name=l211 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 480 0 1 {name=l212 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 560 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 530 0 1 {name=l213 sig_type=std_logic lab=hi3}
C {devices/lab_pin.sym} 480 560 0 0 {name=l214 sig_type=std_logic lab=over}
C {devices/lab_pin.sym} 520 590 0 1 {name=l215 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 560 0 1 {name=l216 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 320 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 1 {name=l217 sig_type=std_logic lab=vdda_sw}
C {devices/lab_pin.sym} 680 320 0 0 {name=l218 sig_type=std_logic lab=hi3}
C {devices/lab_pin.sym} 720 350 0 1 {name=l219 sig_type=std_logic lab=hi3_b}
C {devices/lab_pin.sym} 720 320 0 1 {name=l220 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l221 sig_type=std_logic lab=hi3_b}
C {devices/lab_pin.sym} 680 400 0 0 {name=l222 sig_type=std_logic lab=hi3}
C {devices/lab_pin.sym} 720 430 0 1 {name=l223 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 720 400 0 1 {name=l224 sig_type=std_logic lab=vssa}
T {lo selects code[1:0] within each group of four taps. hi selects the group and is held off while over is high.} 460 -1560 0 0 0.2 0.2 {}
T {TAP GATES} 1060 -1600 0 0 0.3 0.3 {}
T {N 4u/0.5u and P 2u/0.5u: L=0.5u keeps the reverse short-channel effect, so every tap passes at ss, 1.08 V, -40 C.} 1060 -1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -1400 0 0 {name=M57 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -1430 0 1 {name=l225 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 1080 -1400 0 0 {name=l226 sig_type=std_logic lab=lo0}
C {devices/lab_pin.sym} 1120 -1370 0 1 {name=l227 sig_type=std_logic lab=group0}
C {devices/lab_pin.sym} 1120 -1400 0 1 {name=l228 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -1400 0 0 {name=M58 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -1430 0 1 {name=l229 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 1240 -1400 0 0 {name=l230 sig_type=std_logic lab=lo0_b}
C {devices/lab_pin.sym} 1280 -1370 0 1 {name=l231 sig_type=std_logic lab=group0}
C {devices/lab_pin.sym} 1280 -1400 0 1 {name=l232 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -1320 0 0 {name=M59 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -1350 0 1 {name=l233 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1080 -1320 0 0 {name=l234 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 1120 -1290 0 1 {name=l235 sig_type=std_logic lab=group0}
C {devices/lab_pin.sym} 1120 -1320 0 1 {name=l236 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -1320 0 0 {name=M60 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -1350 0 1 {name=l237 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1240 -1320 0 0 {name=l238 sig_type=std_logic lab=lo1_b}
C {devices/lab_pin.sym} 1280 -1290 0 1 {name=l239 sig_type=std_logic lab=group0}
C {devices/lab_pin.sym} 1280 -1320 0 1 {name=l240 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -1240 0 0 {name=M61 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -1270 0 1 {name=l241 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1080 -1240 0 0 {name=l242 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 1120 -1210 0 1 {name=l243 sig_type=std_logic lab=group0}
C {devices/lab_pin.sym} 1120 -1240 0 1 {name=l244 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -1240 0 0 {name=M62 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -1270 0 1 {name=l245 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1240 -1240 0 0 {name=l246 sig_type=std_logic lab=lo2_b}
C {devices/lab_pin.sym} 1280 -1210 0 1 {name=l247 sig_type=std_logic lab=group0}
C {devices/lab_pin.sym} 1280 -1240 0 1 {name=l248 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -1160 0 0 {name=M63 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -1190 0 1 {name=l249 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1080 -1160 0 0 {name=l250 sig_type=std_logic lab=lo3}
C {devices/lab_pin.sym} 1120 -1130 0 1 {name=l251 sig_type=std_logic lab=group0}
C {devices/lab_pin.sym} 1120 -1160 0 1 {name=l252 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -1160 0 0 {name=M64 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -1190 0 1 {name=l253 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1240 -1160 0 0 {name=l254 sig_type=std_logic lab=lo3_b}
C {devices/lab_pin.sym} 1280 -1130 0 1 {name=l255 sig_type=std_logic lab=group0}
C {devices/lab_pin.sym} 1280 -1160 0 1 {name=l256 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -1080 0 0 {name=M65 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -1110 0 1 {name=l257 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1080 -1080 0 0 {name=l258 sig_type=std_logic lab=lo0}
C {devices/lab_pin.sym} 1120 -1050 0 1 {name=l259 sig_type=std_logic lab=group1}
C {devices/lab_pin.sym} 1120 -1080 0 1 {name=l260 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -1080 0 0 {name=M66 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -1110 0 1 {name=l261 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1240 -1080 0 0 {name=l262 sig_type=std_logic lab=lo0_b}
C {devices/lab_pin.sym} 1280 -1050 0 1 {name=l263 sig_type=std_logic lab=group1}
C {devices/lab_pin.sym} 1280 -1080 0 1 {name=l264 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -1000 0 0 {name=M67 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -1030 0 1 {name=l265 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 1080 -1000 0 0 {name=l266 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 1120 -970 0 1 {name=l267 sig_type=std_logic lab=group1}
C {devices/lab_pin.sym} 1120 -1000 0 1 {name=l268 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -1000 0 0 {name=M68 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -1030 0 1 {name=l269 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 1240 -1000 0 0 {name=l270 sig_type=std_logic lab=lo1_b}
C {devices/lab_pin.sym} 1280 -970 0 1 {name=l271 sig_type=std_logic lab=group1}
C {devices/lab_pin.sym} 1280 -1000 0 1 {name=l272 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -920 0 0 {name=M69 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -950 0 1 {name=l273 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 1080 -920 0 0 {name=l274 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 1120 -890 0 1 {name=l275 sig_type=std_logic lab=group1}
C {devices/lab_pin.sym} 1120 -920 0 1 {name=l276 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -920 0 0 {name=M70 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -950 0 1 {name=l277 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 1240 -920 0 0 {name=l278 sig_type=std_logic lab=lo2_b}
C {devices/lab_pin.sym} 1280 -890 0 1 {name=l279 sig_type=std_logic lab=group1}
C {devices/lab_pin.sym} 1280 -920 0 1 {name=l280 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -840 0 0 {name=M71 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -870 0 1 {name=l281 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 1080 -840 0 0 {name=l282 sig_type=std_logic lab=lo3}
C {devices/lab_pin.sym} 1120 -810 0 1 {name=l283 sig_type=std_logic lab=group1}
C {devices/lab_pin.sym} 1120 -840 0 1 {name=l284 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -840 0 0 {name=M72 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -870 0 1 {name=l285 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 1240 -840 0 0 {name=l286 sig_type=std_logic lab=lo3_b}
C {devices/lab_pin.sym} 1280 -810 0 1 {name=l287 sig_type=std_logic lab=group1}
C {devices/lab_pin.sym} 1280 -840 0 1 {name=l288 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -760 0 0 {name=M73 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -790 0 1 {name=l289 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 1080 -760 0 0 {name=l290 sig_type=std_logic lab=lo0}
C {devices/lab_pin.sym} 1120 -730 0 1 {name=l291 sig_type=std_logic lab=group2}
C {devices/lab_pin.sym} 1120 -760 0 1 {name=l292 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -760 0 0 {name=M74 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -790 0 1 {name=l293 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 1240 -760 0 0 {name=l294 sig_type=std_logic lab=lo0_b}
C {devices/lab_pin.sym} 1280 -730 0 1 {name=l295 sig_type=std_logic lab=group2}
C {devices/lab_pin.sym} 1280 -760 0 1 {name=l296 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -680 0 0 {name=M75 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -710 0 1 {name=l297 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 1080 -680 0 0 {name=l298 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 1120 -650 0 1 {name=l299 sig_type=std_logic lab=group2}
C {devices/lab_pin.sym} 1120 -680 0 1 {name=l300 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -680 0 0 {name=M76 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -710 0 1 {name=l301 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 1240 -680 0 0 {name=l302 sig_type=std_logic lab=lo1_b}
C {devices/lab_pin.sym} 1280 -650 0 1 {name=l303 sig_type=std_logic lab=group2}
C {devices/lab_pin.sym} 1280 -680 0 1 {name=l304 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -600 0 0 {name=M77 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -630 0 1 {name=l305 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l306 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 1120 -570 0 1 {name=l307 sig_type=std_logic lab=group2}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l308 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -600 0 0 {name=M78 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -630 0 1 {name=l309 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 1240 -600 0 0 {name=l310 sig_type=std_logic lab=lo2_b}
C {devices/lab_pin.sym} 1280 -570 0 1 {name=l311 sig_type=std_logic lab=group2}
C {devices/lab_pin.sym} 1280 -600 0 1 {name=l312 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -520 0 0 {name=M79 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -550 0 1 {name=l313 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 1080 -520 0 0 {name=l314 sig_type=std_logic lab=lo3}
C {devices/lab_pin.sym} 1120 -490 0 1 {name=l315 sig_type=std_logic lab=group2}
C {devices/lab_pin.sym} 1120 -520 0 1 {name=l316 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -520 0 0 {name=M80 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -550 0 1 {name=l317 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 1240 -520 0 0 {name=l318 sig_type=std_logic lab=lo3_b}
C {devices/lab_pin.sym} 1280 -490 0 1 {name=l319 sig_type=std_logic lab=group2}
C {devices/lab_pin.sym} 1280 -520 0 1 {name=l320 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -440 0 0 {name=M81 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l321 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 1080 -440 0 0 {name=l322 sig_type=std_logic lab=lo0}
C {devices/lab_pin.sym} 1120 -410 0 1 {name=l323 sig_type=std_logic lab=group3}
C {devices/lab_pin.sym} 1120 -440 0 1 {name=l324 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -440 0 0 {name=M82 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -470 0 1 {name=l325 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 1240 -440 0 0 {name=l326 sig_type=std_logic lab=lo0_b}
C {devices/lab_pin.sym} 1280 -410 0 1 {name=l327 sig_type=std_logic lab=group3}
C {devices/lab_pin.sym} 1280 -440 0 1 {name=l328 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -360 0 0 {name=M83 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -390 0 1 {name=l329 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 1080 -360 0 0 {name=l330 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l331 sig_type=std_logic lab=group3}
C {devices/lab_pin.sym} 1120 -360 0 1 {name=l332 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -360 0 0 {name=M84 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -390 0 1 {name=l333 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 1240 -360 0 0 {name=l334 sig_type=std_logic lab=lo1_b}
C {devices/lab_pin.sym} 1280 -330 0 1 {name=l335 sig_type=std_logic lab=group3}
C {devices/lab_pin.sym} 1280 -360 0 1 {name=l336 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -280 0 0 {name=M85 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -310 0 1 {name=l337 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 1080 -280 0 0 {name=l338 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l339 sig_type=std_logic lab=group3}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l340 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -280 0 0 {name=M86 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -310 0 1 {name=l341 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 1240 -280 0 0 {name=l342 sig_type=std_logic lab=lo2_b}
C {devices/lab_pin.sym} 1280 -250 0 1 {name=l343 sig_type=std_logic lab=group3}
C {devices/lab_pin.sym} 1280 -280 0 1 {name=l344 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=M87 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l345 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l346 sig_type=std_logic lab=lo3}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l347 sig_type=std_logic lab=group3}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l348 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -200 0 0 {name=M88 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -230 0 1 {name=l349 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 1240 -200 0 0 {name=l350 sig_type=std_logic lab=lo3_b}
C {devices/lab_pin.sym} 1280 -170 0 1 {name=l351 sig_type=std_logic lab=group3}
C {devices/lab_pin.sym} 1280 -200 0 1 {name=l352 sig_type=std_logic lab=vdda}
T {GROUP AND OVERRANGE GATES} 1560 -1600 0 0 0.3 0.3 {}
T {Group gates N 8u/0.5u and P 4u/0.5u. With the 15 kohm ladder, vref settles within 0.64 mV at the three corners and 1.47 mV at the crossings in the 60 ns before sample falls.} 1560 -1560 0 0 0.2 0.2 {}
T {NMOS in two fingers of 4u around the vref contact, so each gate row matches the 4u tap gates above it} 1560 -1520 0 0 0.2 0.2 {}
T {The overrange PMOS is 8u in two fingers: at tov (0.75 vdda) the NMOS is off, and 4u left vref 2.08 mV short at ss, 1.08 V, 105 C.} 1560 -1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1400 0 0 {name=M89 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1430 0 1 {name=l353 sig_type=std_logic lab=group0}
C {devices/lab_pin.sym} 1580 -1400 0 0 {name=l354 sig_type=std_logic lab=hi0}
C {devices/lab_pin.sym} 1620 -1370 0 1 {name=l355 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1620 -1400 0 1 {name=l356 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -1400 0 0 {name=M90 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -1430 0 1 {name=l357 sig_type=std_logic lab=group0}
C {devices/lab_pin.sym} 1740 -1400 0 0 {name=l358 sig_type=std_logic lab=hi0_b}
C {devices/lab_pin.sym} 1780 -1370 0 1 {name=l359 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1780 -1400 0 1 {name=l360 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1320 0 0 {name=M91 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1350 0 1 {name=l361 sig_type=std_logic lab=group1}
C {devices/lab_pin.sym} 1580 -1320 0 0 {name=l362 sig_type=std_logic lab=hi1}
C {devices/lab_pin.sym} 1620 -1290 0 1 {name=l363 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1620 -1320 0 1 {name=l364 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -1320 0 0 {name=M92 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -1350 0 1 {name=l365 sig_type=std_logic lab=group1}
C {devices/lab_pin.sym} 1740 -1320 0 0 {name=l366 sig_type=std_logic lab=hi1_b}
C {devices/lab_pin.sym} 1780 -1290 0 1 {name=l367 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1780 -1320 0 1 {name=l368 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1240 0 0 {name=M93 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1270 0 1 {name=l369 sig_type=std_logic lab=group2}
C {devices/lab_pin.sym} 1580 -1240 0 0 {name=l370 sig_type=std_logic lab=hi2}
C {devices/lab_pin.sym} 1620 -1210 0 1 {name=l371 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1620 -1240 0 1 {name=l372 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -1240 0 0 {name=M94 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -1270 0 1 {name=l373 sig_type=std_logic lab=group2}
C {devices/lab_pin.sym} 1740 -1240 0 0 {name=l374 sig_type=std_logic lab=hi2_b}
C {devices/lab_pin.sym} 1780 -1210 0 1 {name=l375 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1780 -1240 0 1 {name=l376 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1160 0 0 {name=M95 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1190 0 1 {name=l377 sig_type=std_logic lab=group3}
C {devices/lab_pin.sym} 1580 -1160 0 0 {name=l378 sig_type=std_logic lab=hi3}
C {devices/lab_pin.sym} 1620 -1130 0 1 {name=l379 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1620 -1160 0 1 {name=l380 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -1160 0 0 {name=M96 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -1190 0 1 {name=l381 sig_type=std_logic lab=group3}
C {devices/lab_pin.sym} 1740 -1160 0 0 {name=l382 sig_type=std_logic lab=hi3_b}
C {devices/lab_pin.sym} 1780 -1130 0 1 {name=l383 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1780 -1160 0 1 {name=l384 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1080 0 0 {name=M97 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1110 0 1 {name=l385 sig_type=std_logic lab=tov}
C {devices/lab_pin.sym} 1580 -1080 0 0 {name=l386 sig_type=std_logic lab=over}
C {devices/lab_pin.sym} 1620 -1050 0 1 {name=l387 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1620 -1080 0 1 {name=l388 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -1080 0 0 {name=M98 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -1110 0 1 {name=l389 sig_type=std_logic lab=tov}
C {devices/lab_pin.sym} 1740 -1080 0 0 {name=l390 sig_type=std_logic lab=over_b}
C {devices/lab_pin.sym} 1780 -1050 0 1 {name=l391 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1780 -1080 0 1 {name=l392 sig_type=std_logic lab=vdda}
