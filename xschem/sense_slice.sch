v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=pbias}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=fuse}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=vref}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=settle_b}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=sample}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=sample_b}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=rst}
C {devices/ipin.sym} -400 -130 0 0 {name=p10 lab=fire}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=fire_b}
C {devices/opin.sym} -400 -70 0 0 {name=p12 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=Mweak1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l3 sig_type=std_logic lab=fuse}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {Two units equal to the bias diode, 20 uA. They lose 1.7% at 0.55 V on fuse at slow} 90 -825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=Mweak2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l7 sig_type=std_logic lab=fuse}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Mstrong l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l10 sig_type=std_logic lab=settle_b}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l11 sig_type=std_logic lab=fuse}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {72 uA into 150 ohm at fast, 43 uA at slow. L=0.5u for leakage} 90 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Msample_n1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l13 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l14 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l15 sig_type=std_logic lab=fuse}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {L=0.5u, where the reverse short-channel effect lowers the thresholds. Passes 0 to 0.9 V at slow, 93 kohm at worst} 90 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=Msample_p1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l17 sig_type=std_logic lab=fuse}
C {devices/lab_pin.sym} -20 100 0 0 {name=l18 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 20 130 0 1 {name=l19 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {NMOS narrow, to keep the injected charge small. PMOS 1u: near the overrange tap it conducts alone, and its charge offsets the NMOS's} 90 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Msample_n2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 20 330 0 1 {name=l23 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=Msample_p2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l25 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -20 500 0 0 {name=l26 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 20 530 0 1 {name=l27 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 500 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mreset1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l29 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l30 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 830 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 800 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mreset2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l33 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l34 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l36 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -800 0 0 {name=Mhead l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l38 sig_type=std_logic lab=fire_b}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=l39 sig_type=std_logic lab=head}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {L=0.5u for leakage, with vdda across it in power-down} 1290 -825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=Mlatch_p1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l41 sig_type=std_logic lab=head}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l42 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l43 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {Resolves first at low common mode. WL of 1 um2 gives 3.1 mV sigma} 1290 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=Mlatch_p2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l45 sig_type=std_logic lab=head}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l46 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l47 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l48 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mlatch_n1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l49 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l50 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l51 sig_type=std_logic lab=foot1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l52 sig_type=std_logic lab=vssa}
T {Takes over at high common mode, where 1u/0.5u gave 7.2 mV sigma at slow. WL of 2 um2 gives 3.7 mV} 1290 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Mlatch_n2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l53 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l54 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l55 sig_type=std_logic lab=foot2}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l56 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=Mfoot1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l57 sig_type=std_logic lab=foot1}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l58 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l59 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l60 sig_type=std_logic lab=vssa}
T {One foot for each side. A shared foot joins n1 and n2 through the pair while they sample, and at fast its leakage moved vref by 1 mV with the data} 1290 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=Mfoot2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l160 sig_type=std_logic lab=foot2}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l161 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l162 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l163 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -800 0 0 {name=Mbuf1_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -830 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2380 -800 0 0 {name=l62 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2420 -770 0 1 {name=l63 sig_type=std_logic lab=n1_b}
C {devices/lab_pin.sym} 2420 -800 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -600 0 0 {name=Mbuf1_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -630 0 1 {name=l65 sig_type=std_logic lab=n1_b}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l66 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2420 -570 0 1 {name=l67 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=l68 sig_type=std_logic lab=vssa}
T {Stacked for leakage in power-down} 2490 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=Mbuf1_s l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l69 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l70 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l71 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l72 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=Mbuf3_p l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l74 sig_type=std_logic lab=n1_b}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l75 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l76 sig_type=std_logic lab=vdda}
T {Off in power-down, L=0.5u for leakage} 2490 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=Mbuf3_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l77 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l78 sig_type=std_logic lab=n1_b}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l79 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l80 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -800 0 0 {name=Mbuf2_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -830 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3380 -800 0 0 {name=l82 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3420 -770 0 1 {name=l83 sig_type=std_logic lab=n2_b}
C {devices/lab_pin.sym} 3420 -800 0 1 {name=l84 sig_type=std_logic lab=vdda}
T {Copy of the q buffer, so that n1 and n2 carry equal loads} 3490 -825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -600 0 0 {name=Mbuf2_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -630 0 1 {name=l85 sig_type=std_logic lab=n2_b}
C {devices/lab_pin.sym} 3380 -600 0 0 {name=l86 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3420 -570 0 1 {name=l87 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 3420 -600 0 1 {name=l88 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -400 0 0 {name=Mbuf2_s l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -430 0 1 {name=l89 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 3380 -400 0 0 {name=l90 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3420 -370 0 1 {name=l91 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3420 -400 0 1 {name=l92 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -100 0 0 {name=Mbuf4_p l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -130 0 1 {name=l93 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3380 -100 0 0 {name=l94 sig_type=std_logic lab=n2_b}
C {devices/lab_pin.sym} 3420 -70 0 1 {name=l95 sig_type=std_logic lab=q_dummy}
C {devices/lab_pin.sym} 3420 -100 0 1 {name=l96 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 100 0 0 {name=Mbuf4_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 70 0 1 {name=l97 sig_type=std_logic lab=q_dummy}
C {devices/lab_pin.sym} 3380 100 0 0 {name=l98 sig_type=std_logic lab=n2_b}
C {devices/lab_pin.sym} 3420 130 0 1 {name=l99 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3420 100 0 1 {name=l100 sig_type=std_logic lab=vssa}
T {WEAK AND STRONG DEVICES} -100 -950 0 0 0.3 0.3 {}
T {SAMPLING GATES AND RESET} -100 -250 0 0 0.3 0.3 {}
T {LATCH} 1100 -950 0 0 0.3 0.3 {}
T {OUTPUT BUFFER} 2300 -950 0 0 0.3 0.3 {}
