v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Stacked minimum-length NMOS and 0.5u PMOS: each is off in power-down,
and at ff 105 C these leak least of the kit's lv choices.} -100 -380 0 0 0.3 0.3 {}
T {Both outputs drive loads (true and complement of a gate pair),
so both stages are the same size.} -100 -320 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -220 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -100 200 0 1 {name=p2 lab=vssa}
C {devices/ipin.sym} -100 -60 0 0 {name=p3 lab=in}
C {devices/opin.sym} 380 -60 0 0 {name=p4 lab=out}
C {devices/opin.sym} 380 -10 0 0 {name=p5 lab=out_b}

N -100 -220 228 -220 {lab=vdda}
N -100 200 228 200 {lab=vssa}

T {INPUT STAGE} -60 -260 0 0 0.4 0.4 {}
B 4 -60 -205 140 185 {fill=false dash=5}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -100 -60 -20 -60 {lab=in}
N -20 -120 -20 -60 {lab=in}
N -20 -60 -20 0 {lab=in}
N -20 0 -20 100 {lab=in}
N 20 -220 20 -150 {lab=vdda}
N 20 -120 28 -120 {lab=vdda}
N 28 -220 28 -120 {lab=vdda}
N 20 -90 20 -60 {lab=out_b}
N 20 -60 20 -30 {lab=out_b}
N 20 -60 180 -60 {lab=out_b}
C {devices/lab_wire.sym} 120 -60 0 0 {name=l2 sig_type=std_logic lab=out_b}
N 20 30 20 70 {lab=sn1}
C {devices/lab_wire.sym} 20 50 0 0 {name=l1 sig_type=std_logic lab=sn1}
N 20 0 28 0 {lab=vssa}
N 28 0 28 100 {lab=vssa}
N 20 100 28 100 {lab=vssa}
N 28 100 28 200 {lab=vssa}
N 20 130 20 200 {lab=vssa}

T {OUTPUT STAGE} 160 -260 0 0 0.4 0.4 {}
B 4 160 -205 340 185 {fill=false dash=5}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 -120 180 -60 {lab=out_b}
N 180 -60 180 0 {lab=out_b}
N 180 0 180 100 {lab=out_b}
N 220 -220 220 -150 {lab=vdda}
N 220 -120 228 -120 {lab=vdda}
N 228 -220 228 -120 {lab=vdda}
N 220 -90 220 -60 {lab=out}
N 220 -60 220 -30 {lab=out}
N 220 -60 380 -60 {lab=out}
N 220 30 220 70 {lab=sn2}
C {devices/lab_wire.sym} 220 50 0 0 {name=l3 sig_type=std_logic lab=sn2}
N 220 0 228 0 {lab=vssa}
N 228 0 228 100 {lab=vssa}
N 220 100 228 100 {lab=vssa}
N 228 100 228 200 {lab=vssa}
N 220 130 220 200 {lab=vssa}
N 340 -10 380 -10 {lab=out_b}
C {devices/lab_pin.sym} 340 -10 0 0 {name=l4 sig_type=std_logic lab=out_b}
