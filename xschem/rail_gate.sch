v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Switched rail of the code and over buffers. In power-down their outputs fall with the rail, so no mux
gate holds vdda across its thin oxide: at ff, 105 C that gate leakage was 190 nA.} -220 -320 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -200 -140 0 0 {name=p3 lab=en_b}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=vdda_sw}
T {HEADER} 0 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L=0.5u: about 3 nA off at ff, 105 C. The five buffers switch rarely and draw little through it.} 60 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l2 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=vdda_sw}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=vdda}
