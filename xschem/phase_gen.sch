v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clk enters gates whose outputs are held while shift_en or pg is low, so nothing on vdda toggles outside the shift (DR-9).} -200 -820 0 0 0.3 0.3 {}
T {Each phase rises only after the other phase, delayed by the slow pair, has fallen: the non-overlap is set by the delay pairs.} -200 -780 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -620 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 350 0 1 {name=p2 lab=vssa}
C {devices/ipin.sym} -200 -420 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -200 180 0 0 {name=p4 lab=shift_en}
C {devices/ipin.sym} -200 280 0 0 {name=p5 lab=pg}
C {devices/opin.sym} 2390 -540 0 0 {name=p6 lab=phi1}
C {devices/opin.sym} 2390 -500 0 0 {name=p7 lab=phi1_b}
C {devices/opin.sym} 2390 60 0 0 {name=p8 lab=phi2}
C {devices/opin.sym} 2390 100 0 0 {name=p9 lab=phi2_b}

N -200 -620 2008 -620 {lab=vdda}
N 400 -250 2110 -250 {lab=vssa}
C {devices/lab_pin.sym} 2110 -250 0 1 {name=l1 sig_type=std_logic lab=vssa}
N 20 -130 2008 -130 {lab=vdda}
C {devices/lab_pin.sym} 2008 -130 0 1 {name=l2 sig_type=std_logic lab=vdda}
N -200 350 2110 350 {lab=vssa}

T {ENABLE} -60 -680 0 0 0.4 0.4 {}
B 4 -60 -605 490 335 {fill=false dash=5}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=M1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 60 0 0 {name=M2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 180 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 280 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 180 -20 180 {lab=shift_en}
N -20 60 -20 180 {lab=shift_en}
N -20 180 140 180 {lab=shift_en}
N -200 280 120 280 {lab=pg}
N 120 280 140 280 {lab=pg}
N 120 60 120 280 {lab=pg}
N 120 60 140 60 {lab=pg}
N 20 -130 20 30 {lab=vdda}
N 20 60 28 60 {lab=vdda}
N 28 -130 28 60 {lab=vdda}
N 180 -130 180 30 {lab=vdda}
N 180 60 188 60 {lab=vdda}
N 188 -130 188 60 {lab=vdda}
N 20 90 20 120 {lab=en_b}
N 20 120 180 120 {lab=en_b}
N 180 90 180 120 {lab=en_b}
N 180 120 180 140 {lab=en_b}
N 180 140 180 150 {lab=en_b}
N 180 210 180 250 {lab=x1}
C {devices/lab_wire.sym} 180 230 0 0 {name=l3 sig_type=std_logic lab=x1}
N 180 180 188 180 {lab=vssa}
N 188 180 188 280 {lab=vssa}
N 180 280 188 280 {lab=vssa}
N 188 280 188 350 {lab=vssa}
N 180 310 180 350 {lab=vssa}
N 180 140 340 140 {lab=en_b}
N 340 140 515 140 {lab=en_b}
C {devices/lab_wire.sym} 270 140 0 0 {name=l4 sig_type=std_logic lab=en_b}
N 340 -460 340 140 {lab=en_b}
N 340 -460 360 -460 {lab=en_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -540 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -420 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 360 -540 360 -460 {lab=en_b}
N 360 -460 360 -420 {lab=en_b}
N 400 -620 400 -570 {lab=vdda}
N 400 -540 408 -540 {lab=vdda}
N 408 -620 408 -540 {lab=vdda}
N 400 -510 400 -460 {lab=en}
N 400 -460 400 -450 {lab=en}
N 400 -390 400 -250 {lab=vssa}
N 400 -420 408 -420 {lab=vssa}
N 408 -420 408 -250 {lab=vssa}
N 400 -460 530 -460 {lab=en}
C {devices/lab_wire.sym} 470 -460 0 0 {name=l5 sig_type=std_logic lab=en}

T {CLOCK GATES} 495 -680 0 0 0.4 0.4 {}
B 4 495 -605 1015 335 {fill=false dash=5}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -540 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -540 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -420 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -320 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -540 580 -420 {lab=clk}
N 580 -420 740 -420 {lab=clk}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l6 sig_type=std_logic lab=clk}
N 530 -460 530 -320 {lab=en}
N 530 -320 720 -320 {lab=en}
N 720 -320 740 -320 {lab=en}
N 720 -540 720 -320 {lab=en}
N 720 -540 740 -540 {lab=en}
N 620 -620 620 -570 {lab=vdda}
N 620 -540 628 -540 {lab=vdda}
N 628 -620 628 -540 {lab=vdda}
N 780 -620 780 -570 {lab=vdda}
N 780 -540 788 -540 {lab=vdda}
N 788 -620 788 -540 {lab=vdda}
N 620 -510 620 -480 {lab=a_b}
N 620 -480 780 -480 {lab=a_b}
N 780 -510 780 -480 {lab=a_b}
N 780 -480 780 -460 {lab=a_b}
N 780 -460 780 -450 {lab=a_b}
N 780 -390 780 -350 {lab=x2}
C {devices/lab_wire.sym} 780 -370 0 0 {name=l7 sig_type=std_logic lab=x2}
N 780 -420 788 -420 {lab=vssa}
N 788 -420 788 -320 {lab=vssa}
N 780 -320 788 -320 {lab=vssa}
N 788 -320 788 -250 {lab=vssa}
N 780 -290 780 -250 {lab=vssa}
N 780 -460 880 -460 {lab=a_b}
C {devices/lab_wire.sym} 850 -460 0 0 {name=l8 sig_type=std_logic lab=a_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -540 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -420 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 -540 880 -460 {lab=a_b}
N 880 -460 880 -420 {lab=a_b}
N 920 -620 920 -570 {lab=vdda}
N 920 -540 928 -540 {lab=vdda}
N 928 -620 928 -540 {lab=vdda}
N 920 -510 920 -460 {lab=a}
N 920 -460 920 -450 {lab=a}
N 920 -390 920 -250 {lab=vssa}
N 920 -420 928 -420 {lab=vssa}
N 928 -420 928 -250 {lab=vssa}
N 920 -460 1040 -460 {lab=a}
C {devices/lab_wire.sym} 1000 -460 0 0 {name=l9 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -40 0 0 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 60 0 0 {name=M14 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 180 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 180 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 515 -40 515 140 {lab=en_b}
N 515 140 515 180 {lab=en_b}
N 515 180 540 180 {lab=en_b}
N 515 -40 700 -40 {lab=en_b}
N 700 60 700 180 {lab=clk}
C {devices/lab_pin.sym} 700 60 0 0 {name=l10 sig_type=std_logic lab=clk}
N 740 -130 740 -70 {lab=vdda}
N 740 -40 748 -40 {lab=vdda}
N 740 60 748 60 {lab=vdda}
N 748 -130 748 -40 {lab=vdda}
N 748 -40 748 60 {lab=vdda}
N 740 -10 740 30 {lab=y1}
C {devices/lab_wire.sym} 740 10 0 0 {name=l11 sig_type=std_logic lab=y1}
N 580 150 580 120 {lab=b}
N 580 120 740 120 {lab=b}
N 740 90 740 120 {lab=b}
N 740 120 740 140 {lab=b}
N 740 140 740 150 {lab=b}
N 580 210 580 350 {lab=vssa}
N 580 180 588 180 {lab=vssa}
N 588 180 588 350 {lab=vssa}
N 740 210 740 350 {lab=vssa}
N 740 180 748 180 {lab=vssa}
N 748 180 748 350 {lab=vssa}
N 740 140 1040 140 {lab=b}
C {devices/lab_wire.sym} 900 140 0 0 {name=l12 sig_type=std_logic lab=b}

T {NON-OVERLAP LATCH} 1020 -680 0 0 0.4 0.4 {}
B 4 1020 -605 1370 335 {fill=false dash=5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -540 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -540 0 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -420 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -320 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1040 -540 1040 -460 {lab=a}
N 1040 -460 1040 -420 {lab=a}
N 1040 -420 1240 -420 {lab=a}
N 1185 -210 1185 -320 {lab=n2d}
N 1185 -320 1185 -540 {lab=n2d}
N 1185 -540 1240 -540 {lab=n2d}
N 1185 -320 1240 -320 {lab=n2d}
N 1080 -620 1080 -570 {lab=vdda}
N 1080 -540 1088 -540 {lab=vdda}
N 1088 -620 1088 -540 {lab=vdda}
N 1280 -620 1280 -570 {lab=vdda}
N 1280 -540 1288 -540 {lab=vdda}
N 1288 -620 1288 -540 {lab=vdda}
N 1080 -510 1080 -480 {lab=n1}
N 1080 -480 1280 -480 {lab=n1}
N 1280 -510 1280 -480 {lab=n1}
N 1280 -480 1280 -460 {lab=n1}
N 1280 -460 1280 -450 {lab=n1}
N 1280 -390 1280 -350 {lab=x3}
C {devices/lab_wire.sym} 1280 -370 0 0 {name=l13 sig_type=std_logic lab=x3}
N 1280 -420 1288 -420 {lab=vssa}
N 1288 -420 1288 -320 {lab=vssa}
N 1280 -320 1288 -320 {lab=vssa}
N 1288 -320 1288 -250 {lab=vssa}
N 1280 -290 1280 -250 {lab=vssa}
N 1280 -460 1400 -460 {lab=n1}
C {devices/lab_wire.sym} 1350 -460 0 0 {name=l14 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 60 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 60 0 0 {name=M22 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 180 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 280 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1040 60 1040 140 {lab=b}
N 1040 140 1040 180 {lab=b}
N 1040 180 1240 180 {lab=b}
N 1215 -170 1215 60 {lab=n1d}
N 1215 60 1215 280 {lab=n1d}
N 1215 60 1240 60 {lab=n1d}
N 1215 280 1240 280 {lab=n1d}
N 1080 -130 1080 30 {lab=vdda}
N 1080 60 1088 60 {lab=vdda}
N 1088 -130 1088 60 {lab=vdda}
N 1280 -130 1280 30 {lab=vdda}
N 1280 60 1288 60 {lab=vdda}
N 1288 -130 1288 60 {lab=vdda}
N 1080 90 1080 120 {lab=n2}
N 1080 120 1280 120 {lab=n2}
N 1280 90 1280 120 {lab=n2}
N 1280 120 1280 140 {lab=n2}
N 1280 140 1280 150 {lab=n2}
N 1280 210 1280 250 {lab=x4}
C {devices/lab_wire.sym} 1280 230 0 0 {name=l15 sig_type=std_logic lab=x4}
N 1280 180 1288 180 {lab=vssa}
N 1288 180 1288 280 {lab=vssa}
N 1280 280 1288 280 {lab=vssa}
N 1288 280 1288 350 {lab=vssa}
N 1280 310 1280 350 {lab=vssa}
N 1280 140 1400 140 {lab=n2}
C {devices/lab_wire.sym} 1350 140 0 0 {name=l16 sig_type=std_logic lab=n2}

T {PHASE DRIVERS} 1375 -680 0 0 0.4 0.4 {}
B 4 1375 -605 1690 335 {fill=false dash=5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -540 0 0 {name=M25 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -420 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1400 -540 1400 -460 {lab=n1}
N 1400 -460 1400 -420 {lab=n1}
N 1440 -620 1440 -570 {lab=vdda}
N 1440 -540 1448 -540 {lab=vdda}
N 1448 -620 1448 -540 {lab=vdda}
N 1440 -510 1440 -460 {lab=phi1}
N 1440 -460 1440 -450 {lab=phi1}
N 1440 -390 1440 -250 {lab=vssa}
N 1440 -420 1448 -420 {lab=vssa}
N 1448 -420 1448 -250 {lab=vssa}
N 1440 -460 1560 -460 {lab=phi1}
C {devices/lab_wire.sym} 1510 -460 0 0 {name=l17 sig_type=std_logic lab=phi1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -540 0 0 {name=M27 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -420 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1560 -540 1560 -460 {lab=phi1}
N 1560 -460 1560 -420 {lab=phi1}
N 1600 -620 1600 -570 {lab=vdda}
N 1600 -540 1608 -540 {lab=vdda}
N 1608 -620 1608 -540 {lab=vdda}
N 1600 -510 1600 -460 {lab=phi1_b}
N 1600 -460 1600 -450 {lab=phi1_b}
N 1600 -390 1600 -250 {lab=vssa}
N 1600 -420 1608 -420 {lab=vssa}
N 1608 -420 1608 -250 {lab=vssa}
N 1600 -460 1720 -460 {lab=phi1_b}
C {devices/lab_wire.sym} 1690 -460 0 0 {name=l18 sig_type=std_logic lab=phi1_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 60 0 0 {name=M29 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 180 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1400 60 1400 140 {lab=n2}
N 1400 140 1400 180 {lab=n2}
N 1440 -130 1440 30 {lab=vdda}
N 1440 60 1448 60 {lab=vdda}
N 1448 -130 1448 60 {lab=vdda}
N 1440 90 1440 140 {lab=phi2}
N 1440 140 1440 150 {lab=phi2}
N 1440 210 1440 350 {lab=vssa}
N 1440 180 1448 180 {lab=vssa}
N 1448 180 1448 350 {lab=vssa}
N 1440 140 1560 140 {lab=phi2}
C {devices/lab_wire.sym} 1510 140 0 0 {name=l19 sig_type=std_logic lab=phi2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 60 0 0 {name=M31 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 180 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1560 60 1560 140 {lab=phi2}
N 1560 140 1560 180 {lab=phi2}
N 1600 -130 1600 30 {lab=vdda}
N 1600 60 1608 60 {lab=vdda}
N 1608 -130 1608 60 {lab=vdda}
N 1600 90 1600 140 {lab=phi2_b}
N 1600 140 1600 150 {lab=phi2_b}
N 1600 210 1600 350 {lab=vssa}
N 1600 180 1608 180 {lab=vssa}
N 1608 180 1608 350 {lab=vssa}
N 1600 140 1720 140 {lab=phi2_b}
C {devices/lab_wire.sym} 1690 140 0 0 {name=l20 sig_type=std_logic lab=phi2_b}

T {DELAY PAIRS (non-overlap)} 1700 -680 0 0 0.4 0.4 {}
T {Minimum devices into 2u x 2u MIM loads set the delay, about 1.4 ns at tt.
The devices that are off in power-down are short NMOS or long PMOS.} 1700 -650 0 0 0.2 0.2 {}
B 4 1700 -605 2200 335 {fill=false dash=5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -540 0 0 {name=M33 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -420 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 -540 1720 -460 {lab=phi1_b}
N 1720 -460 1720 -420 {lab=phi1_b}
N 1760 -620 1760 -570 {lab=vdda}
N 1760 -540 1768 -540 {lab=vdda}
N 1768 -620 1768 -540 {lab=vdda}
N 1760 -510 1760 -460 {lab=k1}
N 1760 -460 1760 -450 {lab=k1}
N 1760 -390 1760 -250 {lab=vssa}
N 1760 -420 1768 -420 {lab=vssa}
N 1768 -420 1768 -250 {lab=vssa}
N 1760 -460 1870 -460 {lab=k1}
N 1870 -460 1960 -460 {lab=k1}
C {devices/lab_wire.sym} 1840 -460 0 0 {name=l21 sig_type=std_logic lab=k1}
N 1870 -460 1870 -330 {lab=k1}
N 1870 -270 1870 -250 {lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -540 0 0 {name=M35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -420 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1960 -540 1960 -460 {lab=k1}
N 1960 -460 1960 -420 {lab=k1}
N 2000 -620 2000 -570 {lab=vdda}
N 2000 -540 2008 -540 {lab=vdda}
N 2008 -620 2008 -540 {lab=vdda}
N 2000 -510 2000 -460 {lab=n1d}
N 2000 -460 2000 -450 {lab=n1d}
N 2000 -390 2000 -250 {lab=vssa}
N 2000 -420 2008 -420 {lab=vssa}
N 2008 -420 2008 -250 {lab=vssa}
N 2000 -460 2110 -460 {lab=n1d}
N 2110 -460 2225 -460 {lab=n1d}
C {devices/lab_wire.sym} 2080 -460 0 0 {name=l22 sig_type=std_logic lab=n1d}
N 2110 -460 2110 -330 {lab=n1d}
N 2110 -270 2110 -250 {lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1870 -300 0 0 {name=C1 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2110 -300 0 0 {name=C2 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
N 2225 -460 2225 -170 {lab=n1d}
N 2225 -170 1215 -170 {lab=n1d}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 60 0 0 {name=M37 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 180 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 60 1720 140 {lab=phi2_b}
N 1720 140 1720 180 {lab=phi2_b}
N 1760 -130 1760 30 {lab=vdda}
N 1760 60 1768 60 {lab=vdda}
N 1768 -130 1768 60 {lab=vdda}
N 1760 90 1760 140 {lab=k2}
N 1760 140 1760 150 {lab=k2}
N 1760 210 1760 350 {lab=vssa}
N 1760 180 1768 180 {lab=vssa}
N 1768 180 1768 350 {lab=vssa}
N 1760 140 1870 140 {lab=k2}
N 1870 140 1960 140 {lab=k2}
C {devices/lab_wire.sym} 1840 140 0 0 {name=l23 sig_type=std_logic lab=k2}
N 1870 140 1870 270 {lab=k2}
N 1870 330 1870 350 {lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 60 0 0 {name=M39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 180 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1960 60 1960 140 {lab=k2}
N 1960 140 1960 180 {lab=k2}
N 2000 -130 2000 30 {lab=vdda}
N 2000 60 2008 60 {lab=vdda}
N 2008 -130 2008 60 {lab=vdda}
N 2000 90 2000 140 {lab=n2d}
N 2000 140 2000 150 {lab=n2d}
N 2000 210 2000 350 {lab=vssa}
N 2000 180 2008 180 {lab=vssa}
N 2008 180 2008 350 {lab=vssa}
N 2000 140 2110 140 {lab=n2d}
N 2110 140 2260 140 {lab=n2d}
C {devices/lab_wire.sym} 2080 140 0 0 {name=l24 sig_type=std_logic lab=n2d}
N 2110 140 2110 270 {lab=n2d}
N 2110 330 2110 350 {lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1870 300 0 0 {name=C3 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2110 300 0 0 {name=C4 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
N 2260 140 2260 -210 {lab=n2d}
N 2260 -210 1185 -210 {lab=n2d}

N 2340 -540 2390 -540 {lab=phi1}
C {devices/lab_pin.sym} 2340 -540 0 0 {name=l25 sig_type=std_logic lab=phi1}
N 2340 -500 2390 -500 {lab=phi1_b}
C {devices/lab_pin.sym} 2340 -500 0 0 {name=l26 sig_type=std_logic lab=phi1_b}
N 2340 60 2390 60 {lab=phi2}
C {devices/lab_pin.sym} 2340 60 0 0 {name=l27 sig_type=std_logic lab=phi2}
N 2340 100 2390 100 {lab=phi2_b}
C {devices/lab_pin.sym} 2340 100 0 0 {name=l28 sig_type=std_logic lab=phi2_b}
