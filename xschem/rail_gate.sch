v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Switched rail of the code and over buffers. In power-down their outputs fall with the rail, so no mux
gate holds vdda across its thin oxide: at ff, 105 C that gate leakage was 190 nA.} -200 -210 0 0 0.2 0.2 {}
T {HEADER} -30 -150 0 0 0.3 0.3 {}
T {L=0.5u: about 3 nA off at ff, 105 C.
The five buffers switch rarely and
draw little through it.} 130 -40 0 0 0.2 0.2 {}
N -160 -100 140 -100 {lab=vdda}
N 20 -100 20 -30 {lab=vdda}
N 20 0 100 0 {lab=vdda}
N 100 0 100 -100 {lab=vdda}
N -160 0 -20 0 {lab=en_b}
N 20 30 20 70 {lab=vdda_sw}
N 20 70 160 70 {lab=vdda_sw}
N -160 140 140 140 {lab=vssa}
C {devices/iopin.sym} -160 -100 2 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -160 140 2 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -160 0 0 0 {name=p3 lab=en_b}
C {devices/iopin.sym} 160 70 0 0 {name=p4 lab=vdda_sw}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
