v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 40 0 160 0 {lab=vdda}
N 160 0 230 0 {lab=vdda}
N 230 0 300 0 {lab=vdda}
N 300 0 370 0 {lab=vdda}
N 370 0 460 0 {lab=vdda}
N 460 0 530 0 {lab=vdda}
N 530 0 790 0 {lab=vdda}
N 790 0 970 0 {lab=vdda}
N 970 0 1040 0 {lab=vdda}
N 1040 0 1150 0 {lab=vdda}
N 1150 0 1210 0 {lab=vdda}
N 1210 0 1300 0 {lab=vdda}
N 1300 0 1370 0 {lab=vdda}
N 1370 0 1430 0 {lab=vdda}
N 1430 0 1520 0 {lab=vdda}
N 1520 0 1590 0 {lab=vdda}
N 1590 0 1680 0 {lab=vdda}
N 160 0 160 80 {lab=vdda}
N 160 110 230 110 {lab=vdda}
N 230 110 230 0 {lab=vdda}
N 300 0 300 80 {lab=vdda}
N 300 110 370 110 {lab=vdda}
N 370 110 370 0 {lab=vdda}
N 460 0 460 80 {lab=vdda}
N 460 110 530 110 {lab=vdda}
N 530 110 530 0 {lab=vdda}
N 860 300 790 300 {lab=vdda}
N 790 300 790 0 {lab=vdda}
N 970 0 970 120 {lab=vdda}
N 970 150 1040 150 {lab=vdda}
N 1040 150 1040 0 {lab=vdda}
N 1080 300 1150 300 {lab=vdda}
N 1150 300 1150 0 {lab=vdda}
N 1300 0 1300 120 {lab=vdda}
N 1300 150 1370 150 {lab=vdda}
N 1370 150 1370 0 {lab=vdda}
N 1300 470 1300 440 {lab=vdda}
N 1300 440 1210 440 {lab=vdda}
N 1210 440 1210 0 {lab=vdda}
N 1300 500 1370 500 {lab=vdda}
N 1370 500 1370 440 {lab=vdda}
N 1370 440 1300 440 {lab=vdda}
N 1520 0 1520 120 {lab=vdda}
N 1520 150 1590 150 {lab=vdda}
N 1590 150 1590 0 {lab=vdda}
N 1520 470 1520 440 {lab=vdda}
N 1520 440 1430 440 {lab=vdda}
N 1430 440 1430 0 {lab=vdda}
N 1520 500 1590 500 {lab=vdda}
N 1590 500 1590 440 {lab=vdda}
N 1590 440 1520 440 {lab=vdda}
N 40 840 370 840 {lab=vssa}
N 370 840 480 840 {lab=vssa}
N 480 840 640 840 {lab=vssa}
N 640 840 770 840 {lab=vssa}
N 770 840 860 840 {lab=vssa}
N 860 840 1080 840 {lab=vssa}
N 1080 840 1190 840 {lab=vssa}
N 1190 840 1300 840 {lab=vssa}
N 1300 840 1400 840 {lab=vssa}
N 1400 840 1520 840 {lab=vssa}
N 1520 840 1620 840 {lab=vssa}
N 1620 840 1680 840 {lab=vssa}
N 370 690 370 840 {lab=vssa}
N 370 660 480 660 {lab=vssa}
N 480 660 480 840 {lab=vssa}
N 640 450 640 840 {lab=vssa}
N 860 690 860 840 {lab=vssa}
N 860 660 770 660 {lab=vssa}
N 770 660 770 840 {lab=vssa}
N 1080 690 1080 840 {lab=vssa}
N 1080 660 1190 660 {lab=vssa}
N 1190 660 1190 840 {lab=vssa}
N 1300 390 1300 410 {lab=vssa}
N 1300 410 1400 410 {lab=vssa}
N 1300 260 1400 260 {lab=vssa}
N 1400 260 1400 360 {lab=vssa}
N 1300 360 1400 360 {lab=vssa}
N 1400 360 1400 410 {lab=vssa}
N 1400 410 1400 620 {lab=vssa}
N 1300 620 1400 620 {lab=vssa}
N 1400 620 1400 730 {lab=vssa}
N 1300 730 1400 730 {lab=vssa}
N 1400 730 1400 840 {lab=vssa}
N 1300 760 1300 840 {lab=vssa}
N 1520 290 1520 310 {lab=vssa}
N 1520 310 1620 310 {lab=vssa}
N 1520 260 1620 260 {lab=vssa}
N 1620 260 1620 310 {lab=vssa}
N 1620 310 1620 620 {lab=vssa}
N 1520 620 1620 620 {lab=vssa}
N 1620 620 1620 840 {lab=vssa}
N 1520 650 1520 840 {lab=vssa}
N 40 180 120 180 {lab=pbias}
N 120 180 120 110 {lab=pbias}
N 120 180 260 180 {lab=pbias}
N 260 180 260 110 {lab=pbias}
N 40 200 400 200 {lab=settle_b}
N 400 200 400 110 {lab=settle_b}
N 400 110 420 110 {lab=settle_b}
N 160 140 160 240 {lab=fuse}
N 300 140 300 240 {lab=fuse}
N 460 140 460 240 {lab=fuse}
N 40 240 160 240 {lab=fuse}
N 160 240 220 240 {lab=fuse}
N 220 240 300 240 {lab=fuse}
N 300 240 460 240 {lab=fuse}
N 460 240 520 240 {lab=fuse}
N 220 240 220 290 {lab=fuse}
N 520 240 520 290 {lab=fuse}
N 40 320 120 320 {lab=sample}
N 120 320 180 320 {lab=sample}
N 120 320 120 520 {lab=sample}
N 120 520 180 520 {lab=sample}
N 220 320 310 320 {lab=vssa}
N 480 320 460 320 {lab=sample_b}
N 520 320 610 320 {lab=vdda}
N 220 350 220 380 {lab=n1}
N 220 380 520 380 {lab=n1}
N 520 350 520 380 {lab=n1}
N 520 380 640 380 {lab=n1}
N 640 380 860 380 {lab=n1}
N 640 380 640 390 {lab=n1}
N 40 440 220 440 {lab=vref}
N 220 440 520 440 {lab=vref}
N 220 440 220 490 {lab=vref}
N 520 440 520 490 {lab=vref}
N 220 520 310 520 {lab=vssa}
N 480 520 460 520 {lab=sample_b}
N 520 520 610 520 {lab=vdda}
N 220 550 220 580 {lab=n2}
N 220 580 370 580 {lab=n2}
N 370 580 520 580 {lab=n2}
N 520 550 520 580 {lab=n2}
N 520 580 900 580 {lab=n2}
N 370 580 370 630 {lab=n2}
N 330 660 310 660 {lab=rst}
N 600 420 580 420 {lab=rst}
N 640 420 730 420 {lab=vssa}
N 930 150 910 150 {lab=fire_b}
N 970 180 970 230 {lab=head}
N 860 230 970 230 {lab=head}
N 970 230 1080 230 {lab=head}
N 860 230 860 270 {lab=head}
N 1080 230 1080 270 {lab=head}
N 860 330 860 380 {lab=n1}
N 860 380 860 440 {lab=n1}
N 1080 330 1080 380 {lab=n2}
N 1080 380 1080 440 {lab=n2}
N 860 380 920 380 {lab=n1}
N 920 380 1020 425 {lab=n1}
N 1020 425 1040 425 {lab=n1}
N 1080 380 1020 380 {lab=n2}
N 1020 380 920 425 {lab=n2}
N 920 425 900 425 {lab=n2}
N 900 300 900 425 {lab=n2}
N 900 425 900 470 {lab=n2}
N 900 470 900 580 {lab=n2}
N 1040 300 1040 425 {lab=n1}
N 1040 425 1040 470 {lab=n1}
N 1040 470 1040 580 {lab=n1}
N 860 470 770 470 {lab=vssa}
N 1080 470 1170 470 {lab=vssa}
N 860 500 860 630 {lab=foot1}
N 1080 500 1080 630 {lab=foot2}
N 900 660 970 660 {lab=fire}
N 970 660 1040 660 {lab=fire}
N 1080 380 1240 380 {lab=n2}
N 1040 580 1240 580 {lab=n1}
N 1240 150 1240 260 {lab=n2}
N 1240 260 1240 360 {lab=n2}
N 1240 360 1240 380 {lab=n2}
N 1240 150 1260 150 {lab=n2}
N 1240 260 1260 260 {lab=n2}
N 1240 360 1260 360 {lab=n2}
N 1300 180 1300 205 {lab=n2_b}
N 1300 205 1300 230 {lab=n2_b}
N 1300 205 1460 205 {lab=n2_b}
N 1300 290 1300 330 {lab=stack2}
N 1240 500 1240 580 {lab=n1}
N 1240 580 1240 620 {lab=n1}
N 1240 620 1240 730 {lab=n1}
N 1240 500 1260 500 {lab=n1}
N 1240 620 1260 620 {lab=n1}
N 1240 730 1260 730 {lab=n1}
N 1300 530 1300 560 {lab=n1_b}
N 1300 560 1300 590 {lab=n1_b}
N 1300 560 1460 560 {lab=n1_b}
N 1300 650 1300 700 {lab=stack1}
N 1460 150 1460 205 {lab=n2_b}
N 1460 205 1460 260 {lab=n2_b}
N 1460 150 1480 150 {lab=n2_b}
N 1460 260 1480 260 {lab=n2_b}
N 1520 180 1520 205 {lab=q_dummy}
N 1520 205 1520 230 {lab=q_dummy}
N 1520 205 1550 205 {lab=q_dummy}
N 1460 500 1460 560 {lab=n1_b}
N 1460 560 1460 620 {lab=n1_b}
N 1460 500 1480 500 {lab=n1_b}
N 1460 620 1480 620 {lab=n1_b}
N 1520 530 1520 560 {lab=q}
N 1520 560 1520 590 {lab=q}
N 1520 560 1680 560 {lab=q}
C {devices/iopin.sym} 40 0 2 0 {name=p1 lab=vdda}
C {devices/iopin.sym} 40 840 2 0 {name=p2 lab=vssa}
C {devices/ipin.sym} 40 180 0 0 {name=p3 lab=pbias}
C {devices/iopin.sym} 40 240 2 0 {name=p4 lab=fuse}
C {devices/ipin.sym} 40 440 0 0 {name=p5 lab=vref}
C {devices/ipin.sym} 40 200 0 0 {name=p6 lab=settle_b}
C {devices/ipin.sym} 40 320 0 0 {name=p7 lab=sample}
C {devices/ipin.sym} 40 640 0 0 {name=p8 lab=sample_b}
C {devices/ipin.sym} 40 680 0 0 {name=p9 lab=rst}
C {devices/ipin.sym} 40 720 0 0 {name=p10 lab=fire}
C {devices/ipin.sym} 40 760 0 0 {name=p11 lab=fire_b}
C {devices/opin.sym} 1680 560 0 0 {name=p12 lab=q}
T {WEAK AND STRONG DEVICES} 100 -150 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 110 0 0 {name=Mweak1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 110 0 0 {name=Mweak2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mweak1, Mweak2: two units equal to the bias diode, 20 uA.
They lose 1.7% at 0.55 V on fuse at slow} 100 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 110 0 0 {name=Mstrong l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mstrong: 72 uA into 150 ohm at fast, 43 uA at slow.
L=0.5u for leakage} 100 -55 0 0 0.2 0.2 {}
T {SAMPLING GATES AND RESET} 250 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 2 1 {name=Msample_n1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 310 320 0 1 {name=l1 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 320 0 0 {name=Msample_p1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 320 0 0 {name=l2 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 610 320 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {devices/lab_wire.sym} 600 380 0 0 {name=l4 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 2 1 {name=Msample_n2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 310 520 0 1 {name=l5 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 520 0 0 {name=Msample_p2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 520 0 0 {name=l6 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 610 520 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {devices/lab_wire.sym} 600 580 0 0 {name=l8 sig_type=std_logic lab=n2}
T {Msample_n1, Msample_n2: L=0.5u, where the reverse
short-channel effect lowers the thresholds. Passes
0 to 0.9 V at slow, 93 kohm at worst.
NMOS narrow, to keep the injected charge small.
PMOS 1u: near the overrange tap it conducts alone,
and its charge offsets the NMOS's} 60 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 420 0 0 {name=Mreset1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 420 0 0 {name=l9 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 730 420 0 1 {name=l10 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 660 0 0 {name=Mreset2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 310 660 0 0 {name=l11 sig_type=std_logic lab=rst}
T {LATCH} 840 -150 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 150 0 0 {name=Mhead l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 910 150 0 0 {name=l12 sig_type=std_logic lab=fire_b}
C {devices/lab_wire.sym} 920 230 0 0 {name=l13 sig_type=std_logic lab=head}
T {Mhead: L=0.5u for leakage, with vdda across it in power-down} 840 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 300 0 1 {name=Mlatch_p1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 300 0 0 {name=Mlatch_p2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mlatch_p: resolves first at low common mode.
WL of 1 um2 gives 3.1 mV sigma} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 470 0 1 {name=Mlatch_n1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 470 0 0 {name=l14 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 470 0 0 {name=Mlatch_n2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 470 0 1 {name=l15 sig_type=std_logic lab=vssa}
T {Mlatch_n: takes over at high common mode, where 1u/0.5u
gave 7.2 mV sigma at slow. WL of 2 um2 gives 3.7 mV} 700 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 660 0 1 {name=Mfoot1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 860 540 0 0 {name=l16 sig_type=std_logic lab=foot1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 660 0 0 {name=Mfoot2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1080 540 0 1 {name=l17 sig_type=std_logic lab=foot2}
C {devices/lab_pin.sym} 970 660 0 0 {name=l18 sig_type=std_logic lab=fire}
T {Mfoot: one foot for each side. A shared foot joins n1 and n2
through the pair while they sample, and at fast its leakage
moved vref by 1 mV with the data} 700 915 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 1240 -150 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 150 0 0 {name=Mbuf2_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mbuf2, Mbuf4: copy of the q buffer,
so that n1 and n2 carry equal loads} 1240 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=Mbuf2_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1300 310 0 0 {name=l19 sig_type=std_logic lab=stack2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 360 0 0 {name=Mbuf2_s l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1550 205 0 1 {name=l20 sig_type=std_logic lab=q_dummy}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 150 0 0 {name=Mbuf4_p l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=Mbuf4_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1400 205 0 0 {name=l21 sig_type=std_logic lab=n2_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 500 0 0 {name=Mbuf1_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 620 0 0 {name=Mbuf1_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1300 675 0 0 {name=l22 sig_type=std_logic lab=stack1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 730 0 0 {name=Mbuf1_s l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mbuf1_n, Mbuf1_s, Mbuf2_n, Mbuf2_s: stacked for leakage in power-down} 1240 870 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1360 560 0 0 {name=l23 sig_type=std_logic lab=n1_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=Mbuf3_p l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 620 0 0 {name=Mbuf3_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mbuf3_p, Mbuf4_p: off in power-down, L=0.5u for leakage} 1240 890 0 0 0.2 0.2 {}
