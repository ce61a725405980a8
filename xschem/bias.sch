v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vssa}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=bias_en}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=bias_en_b}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Mdiode l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {Unit of the weak devices. L=2u for matching and output resistance. W=4u gives Vsg 0.73 V at slow and leaves 0.36 V on pbias for the sink} 90 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=Mpullup l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {Holds pbias at vdda when off} 90 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Menable1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 sig_type=std_logic lab=enable_mid}
C {devices/lab_pin.sym} 20 100 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {Stacked, because it has vdda across it in power-down} 90 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Menable2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=enable_mid}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} 20 330 0 1 {name=l15 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {70 mV drop for the pair at 10 uA at slow} 90 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mtie l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l17 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 500 0 0 {name=l18 sig_type=std_logic lab=bias_en_b}
C {devices/lab_pin.sym} 20 530 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 500 0 1 {name=l20 sig_type=std_logic lab=vssa}
T {Ties ibias to vssa when off, so the sink never draws from vdda} 90 475 0 0 0.2 0.2 {}
T {DIODE UNIT AND ENABLE} -100 -450 0 0 0.3 0.3 {}
