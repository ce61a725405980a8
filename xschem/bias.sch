v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -100 -400 120 -400 {lab=vdda}
N 120 -400 210 -400 {lab=vdda}
N 210 -400 340 -400 {lab=vdda}
N 340 -400 430 -400 {lab=vdda}
N 430 -400 600 -400 {lab=vdda}
N 120 -400 120 -330 {lab=vdda}
N 120 -300 210 -300 {lab=vdda}
N 210 -300 210 -400 {lab=vdda}
N 340 -400 340 -330 {lab=vdda}
N 340 -300 430 -300 {lab=vdda}
N 430 -300 430 -400 {lab=vdda}
N 120 -270 120 -220 {lab=pbias}
N 120 -220 280 -220 {lab=pbias}
N 280 -220 340 -220 {lab=pbias}
N 280 -300 300 -300 {lab=pbias}
N 280 -300 280 -220 {lab=pbias}
N 340 -270 340 -220 {lab=pbias}
N 340 -220 340 -130 {lab=pbias}
N 340 -220 600 -220 {lab=pbias}
N -100 -100 40 -100 {lab=bias_en}
N 40 -300 40 -100 {lab=bias_en}
N 40 -100 40 50 {lab=bias_en}
N 40 -300 80 -300 {lab=bias_en}
N 40 -100 300 -100 {lab=bias_en}
N 40 50 300 50 {lab=bias_en}
N 340 -70 340 20 {lab=enable_mid}
N 340 80 340 130 {lab=ibias}
N 340 130 340 170 {lab=ibias}
N -100 130 340 130 {lab=ibias}
N -100 200 300 200 {lab=bias_en_b}
N -100 300 340 300 {lab=vssa}
N 340 300 450 300 {lab=vssa}
N 450 300 600 300 {lab=vssa}
N 340 230 340 300 {lab=vssa}
N 340 -100 450 -100 {lab=vssa}
N 450 -100 450 50 {lab=vssa}
N 340 50 450 50 {lab=vssa}
N 450 50 450 200 {lab=vssa}
N 340 200 450 200 {lab=vssa}
N 450 200 450 300 {lab=vssa}
C {devices/iopin.sym} -100 -400 2 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -100 300 2 0 {name=p2 lab=vssa}
C {devices/iopin.sym} -100 130 2 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -100 -100 0 0 {name=p4 lab=bias_en}
C {devices/ipin.sym} -100 200 0 0 {name=p5 lab=bias_en_b}
C {devices/opin.sym} 600 -220 0 0 {name=p6 lab=pbias}
T {DIODE UNIT AND ENABLE} -100 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=Mpullup l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Holds pbias at vdda when off} 130 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 0 {name=Mdiode l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Unit of the weak devices. L=2u for matching
and output resistance. W=4u gives Vsg 0.73 V
at slow and leaves 0.36 V on pbias for the sink} 470 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -100 0 0 {name=Menable1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Stacked, because it has vdda across it in power-down} 480 -110 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 340 -25 0 0 {name=l1 sig_type=std_logic lab=enable_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 50 0 0 {name=Menable2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {70 mV drop for the pair at 10 uA at slow} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=Mtie l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Ties ibias to vssa when off, so the sink never draws from vdda} 480 190 0 0 0.2 0.2 {}
