v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clk enters gates whose outputs are held while shift_en or pg is low, so nothing on vdda toggles outside the shift (DR-9).} -220 -460 0 0 0.3 0.3 {}
T {Each phase rises only after the other phase, delayed by the slow pair, has fallen: the non-overlap is set by the delay pairs.} -220 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -320 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 -290 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -200 -260 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -200 -230 0 0 {name=p4 lab=shift_en}
C {devices/ipin.sym} -200 -200 0 0 {name=p5 lab=pg}
C {devices/opin.sym} -200 -170 0 0 {name=p6 lab=phi1}
C {devices/opin.sym} -200 -140 0 0 {name=p7 lab=phi1_b}
C {devices/opin.sym} -200 -110 0 0 {name=p8 lab=phi2}
C {devices/opin.sym} -200 -80 0 0 {name=p9 lab=phi2_b}
T {ENABLE} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l2 sig_type=std_logic lab=shift_en}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l3 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=M2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l6 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l7 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l9 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l10 sig_type=std_logic lab=shift_en}
C {devices/lab_pin.sym} 20 10 0 1 {name=l11 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l13 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -20 80 0 0 {name=l14 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 110 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 80 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l18 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l19 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 -240 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -20 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l21 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 180 -20 0 0 {name=l22 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 220 10 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l24 sig_type=std_logic lab=vssa}
T {CLOCK GATES} 400 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -240 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l26 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l27 sig_type=std_logic lab=a_b}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -140 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l30 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l31 sig_type=std_logic lab=a_b}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -20 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l33 sig_type=std_logic lab=a_b}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l34 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 10 0 1 {name=l35 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l36 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 50 0 1 {name=l37 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 380 80 0 0 {name=l38 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 110 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 420 80 0 1 {name=l40 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -240 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l42 sig_type=std_logic lab=a_b}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l43 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -20 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l45 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 580 -20 0 0 {name=l46 sig_type=std_logic lab=a_b}
C {devices/lab_pin.sym} 620 10 0 1 {name=l47 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l48 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -240 0 0 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l50 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l51 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l52 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -140 0 0 {name=M14 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l53 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l54 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l55 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 820 -140 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -20 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l57 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 780 -20 0 0 {name=l58 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 10 0 1 {name=l59 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 820 -20 0 1 {name=l60 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 50 0 1 {name=l61 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 780 80 0 0 {name=l62 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 820 110 0 1 {name=l63 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 820 80 0 1 {name=l64 sig_type=std_logic lab=vssa}
T {NON-OVERLAP LATCH} 1000 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -240 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l66 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l67 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -140 0 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 980 -140 0 0 {name=l70 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l71 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1020 -140 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -20 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l73 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 980 -20 0 0 {name=l74 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l75 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l76 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 80 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l77 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 980 80 0 0 {name=l78 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 1020 110 0 1 {name=l79 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l80 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l82 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l83 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l84 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -140 0 0 {name=M22 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l85 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1180 -140 0 0 {name=l86 sig_type=std_logic lab=n1d}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l87 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1220 -140 0 1 {name=l88 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -20 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l89 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1180 -20 0 0 {name=l90 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1220 10 0 1 {name=l91 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l92 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 80 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l93 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l94 sig_type=std_logic lab=n1d}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l95 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l96 sig_type=std_logic lab=vssa}
T {PHASE DRIVERS} 1400 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -240 0 0 {name=M25 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l97 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1380 -240 0 0 {name=l98 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l99 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1420 -240 0 1 {name=l100 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -20 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l101 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1380 -20 0 0 {name=l102 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1420 10 0 1 {name=l103 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1420 -20 0 1 {name=l104 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -240 0 0 {name=M27 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l105 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1580 -240 0 0 {name=l106 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1620 -210 0 1 {name=l107 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=l108 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -20 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l109 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 1580 -20 0 0 {name=l110 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1620 10 0 1 {name=l111 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1620 -20 0 1 {name=l112 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -240 0 0 {name=M29 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l113 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1780 -240 0 0 {name=l114 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1820 -210 0 1 {name=l115 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1820 -240 0 1 {name=l116 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -20 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l117 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1780 -20 0 0 {name=l118 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1820 10 0 1 {name=l119 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1820 -20 0 1 {name=l120 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -240 0 0 {name=M31 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l121 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1980 -240 0 0 {name=l122 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 2020 -210 0 1 {name=l123 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 2020 -240 0 1 {name=l124 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -20 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l125 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 1980 -20 0 0 {name=l126 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 2020 10 0 1 {name=l127 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2020 -20 0 1 {name=l128 sig_type=std_logic lab=vssa}
T {DELAY PAIRS (non-overlap)} 2200 -320 0 0 0.3 0.3 {}
T {Minimum devices into 2u x 2u MIM loads set the delay, about 1.4 ns at tt. The devices that are off in power-down are short NMOS or long PMOS.} 2200 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -240 0 0 {name=M33 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l129 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2180 -240 0 0 {name=l130 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 2220 -210 0 1 {name=l131 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 2220 -240 0 1 {name=l132 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -20 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -50 0 1 {name=l133 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 2180 -20 0 0 {name=l134 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 2220 10 0 1 {name=l135 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2220 -20 0 1 {name=l136 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -240 0 0 {name=M35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l137 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2380 -240 0 0 {name=l138 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 2420 -210 0 1 {name=l139 sig_type=std_logic lab=n1d}
C {devices/lab_pin.sym} 2420 -240 0 1 {name=l140 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -20 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l141 sig_type=std_logic lab=n1d}
C {devices/lab_pin.sym} 2380 -20 0 0 {name=l142 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 2420 10 0 1 {name=l143 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2420 -20 0 1 {name=l144 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2300 150 0 0 {name=C1 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 120 0 1 {name=l145 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 2300 180 0 1 {name=l146 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2500 150 0 0 {name=C2 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 120 0 1 {name=l147 sig_type=std_logic lab=n1d}
C {devices/lab_pin.sym} 2500 180 0 1 {name=l148 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -240 0 0 {name=M37 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l149 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2580 -240 0 0 {name=l150 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 2620 -210 0 1 {name=l151 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 2620 -240 0 1 {name=l152 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -20 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -50 0 1 {name=l153 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 2580 -20 0 0 {name=l154 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 2620 10 0 1 {name=l155 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2620 -20 0 1 {name=l156 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -240 0 0 {name=M39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -270 0 1 {name=l157 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2780 -240 0 0 {name=l158 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 2820 -210 0 1 {name=l159 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 2820 -240 0 1 {name=l160 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -20 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -50 0 1 {name=l161 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 2780 -20 0 0 {name=l162 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 2820 10 0 1 {name=l163 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2820 -20 0 1 {name=l164 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2700 150 0 0 {name=C3 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 120 0 1 {name=l165 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 2700 180 0 1 {name=l166 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 2900 150 0 0 {name=C4 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 120 0 1 {name=l167 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 2900 180 0 1 {name=l168 sig_type=std_logic lab=vssa}
