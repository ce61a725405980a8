* Reference path under test: ladder, mux and ten slices on the vref bus, stepped through a
* running search. The including deck runs the analysis.

* SUPPLIES
* The slices have their own supply, so i(vdda) is the ladder and mux alone. The predecoder sits
* on its switched rail, as in the core.
vdda vdda 0 {vdd}
vslice vslice 0 {vdd}
xrail vdda 0 en_b vdda_sw rail_gate

* DEVICES UNDER TEST
xladder vdda 0 en_b t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tov ladder
xmux vdda 0 vdda_sw t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tov
+ code0 code1 code2 code3 code0_b code1_b code2_b code3_b over over_b vref vref_mux

* HEADER ENABLE
ven en_src 0 0
ren en_src en_b 1.5k

* CODE AND OVERRANGE DRIVE
* One code every 100 ns from 100 ns: 8 4 2 1 15 0 7 8 1 14 2 13 3 12 4 11 5 10 6 9 tov 0 tov 15 8 0 8 7.
* The first four are the ri search, so the latch heads carry the levels of a running search when
* the high codes come.
vcode0 code0_src 0 pwl(0 0 400n 0 400.1n {vdd} 600n {vdd} 600.1n 0 700n 0 700.1n {vdd} 800n {vdd}
+ 800.1n 0 900n 0 900.1n {vdd} 1000n {vdd} 1000.1n 0 1200n 0 1200.1n {vdd} 1400n {vdd} 1400.1n 0
+ 1600n 0 1600.1n {vdd} 1800n {vdd} 1800.1n 0 2000n 0 2000.1n {vdd} 2200n {vdd} 2200.1n 0 2400n 0
+ 2400.1n {vdd} 2500n {vdd} 2500.1n 0 2800n 0 2800.1n {vdd})
vcode0_b code0_b_src 0 pwl(0 {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd} 700n {vdd} 700.1n 0
+ 800n 0 800.1n {vdd} 900n {vdd} 900.1n 0 1000n 0 1000.1n {vdd} 1200n {vdd} 1200.1n 0 1400n 0
+ 1400.1n {vdd} 1600n {vdd} 1600.1n 0 1800n 0 1800.1n {vdd} 2000n {vdd} 2000.1n 0 2200n 0 2200.1n
+ {vdd} 2400n {vdd} 2400.1n 0 2500n 0 2500.1n {vdd} 2800n {vdd} 2800.1n 0)
vcode1 code1_src 0 pwl(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0 500n 0 500.1n {vdd} 600n {vdd}
+ 600.1n 0 700n 0 700.1n {vdd} 800n {vdd} 800.1n 0 1000n 0 1000.1n {vdd} 1200n {vdd} 1200.1n 0
+ 1300n 0 1300.1n {vdd} 1400n {vdd} 1400.1n 0 1600n 0 1600.1n {vdd} 1700n {vdd} 1700.1n 0 1800n 0
+ 1800.1n {vdd} 2000n {vdd} 2000.1n 0 2400n 0 2400.1n {vdd} 2500n {vdd} 2500.1n 0 2800n 0 2800.1n
+ {vdd})
vcode1_b code1_b_src 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 400n 0 400.1n {vdd} 500n {vdd} 500.1n 0
+ 600n 0 600.1n {vdd} 700n {vdd} 700.1n 0 800n 0 800.1n {vdd} 1000n {vdd} 1000.1n 0 1200n 0
+ 1200.1n {vdd} 1300n {vdd} 1300.1n 0 1400n 0 1400.1n {vdd} 1600n {vdd} 1600.1n 0 1700n 0 1700.1n
+ {vdd} 1800n {vdd} 1800.1n 0 2000n 0 2000.1n {vdd} 2400n {vdd} 2400.1n 0 2500n 0 2500.1n {vdd}
+ 2800n {vdd} 2800.1n 0)
vcode2 code2_src 0 pwl(0 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0 500n 0 500.1n {vdd} 600n {vdd}
+ 600.1n 0 700n 0 700.1n {vdd} 800n {vdd} 800.1n 0 1000n 0 1000.1n {vdd} 1100n {vdd} 1100.1n 0
+ 1200n 0 1200.1n {vdd} 1300n {vdd} 1300.1n 0 1400n 0 1400.1n {vdd} 1600n {vdd} 1600.1n 0 1700n 0
+ 1700.1n {vdd} 1800n {vdd} 1800.1n 0 1900n 0 1900.1n {vdd} 2000n {vdd} 2000.1n 0 2400n 0 2400.1n
+ {vdd} 2500n {vdd} 2500.1n 0 2800n 0 2800.1n {vdd})
vcode2_b code2_b_src 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 300n 0 300.1n {vdd} 500n {vdd} 500.1n 0
+ 600n 0 600.1n {vdd} 700n {vdd} 700.1n 0 800n 0 800.1n {vdd} 1000n {vdd} 1000.1n 0 1100n 0
+ 1100.1n {vdd} 1200n {vdd} 1200.1n 0 1300n 0 1300.1n {vdd} 1400n {vdd} 1400.1n 0 1600n 0 1600.1n
+ {vdd} 1700n {vdd} 1700.1n 0 1800n 0 1800.1n {vdd} 1900n {vdd} 1900.1n 0 2000n 0 2000.1n {vdd}
+ 2400n {vdd} 2400.1n 0 2500n 0 2500.1n {vdd} 2800n {vdd} 2800.1n 0)
vcode3 code3_src 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0 500n 0 500.1n {vdd} 600n {vdd}
+ 600.1n 0 800n 0 800.1n {vdd} 900n {vdd} 900.1n 0 1000n 0 1000.1n {vdd} 1100n {vdd} 1100.1n 0
+ 1200n 0 1200.1n {vdd} 1300n {vdd} 1300.1n 0 1400n 0 1400.1n {vdd} 1500n {vdd} 1500.1n 0 1600n 0
+ 1600.1n {vdd} 1700n {vdd} 1700.1n 0 1800n 0 1800.1n {vdd} 1900n {vdd} 1900.1n 0 2000n 0 2000.1n
+ {vdd} 2200n {vdd} 2200.1n 0 2400n 0 2400.1n {vdd} 2600n {vdd} 2600.1n 0 2700n 0 2700.1n {vdd}
+ 2800n {vdd} 2800.1n 0)
vcode3_b code3_b_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 200n 0 200.1n {vdd} 500n {vdd} 500.1n 0
+ 600n 0 600.1n {vdd} 800n {vdd} 800.1n 0 900n 0 900.1n {vdd} 1000n {vdd} 1000.1n 0 1100n 0
+ 1100.1n {vdd} 1200n {vdd} 1200.1n 0 1300n 0 1300.1n {vdd} 1400n {vdd} 1400.1n 0 1500n 0 1500.1n
+ {vdd} 1600n {vdd} 1600.1n 0 1700n 0 1700.1n {vdd} 1800n {vdd} 1800.1n 0 1900n 0 1900.1n {vdd}
+ 2000n {vdd} 2000.1n 0 2200n 0 2200.1n {vdd} 2400n {vdd} 2400.1n 0 2600n 0 2600.1n {vdd} 2700n
+ {vdd} 2700.1n 0 2800n 0 2800.1n {vdd})
vover over_src 0 pwl(0 0 2100n 0 2100.1n {vdd} 2200n {vdd} 2200.1n 0 2300n 0 2300.1n {vdd} 2400n
+ {vdd} 2400.1n 0)
vover_b over_b_src 0 pwl(0 {vdd} 2100n {vdd} 2100.1n 0 2200n 0 2200.1n {vdd} 2300n {vdd} 2300.1n 0
+ 2400n 0 2400.1n {vdd})

rcode0 code0_src code0 1.5k
rcode0_b code0_b_src code0_b 1.5k
rcode1 code1_src code1 1.5k
rcode1_b code1_b_src code1_b 1.5k
rcode2 code2_src code2 1.5k
rcode2_b code2_b_src code2_b 1.5k
rcode3 code3_src code3 1.5k
rcode3_b code3_b_src code3_b 1.5k
rover over_src over 1.5k
rover_b over_b_src over_b 1.5k

* SLICE TIMING
* As in a decision: rst is high from 10 ns before to 10 ns after each code change, sample from 20
* to 60 ns after it and fire from 70 to 90 ns, when rst rises again.
vrst rst_src 0 pulse({vdd} 0 110n 100p 100p 79.9n 100n)
vsample sample_src 0 pulse(0 {vdd} 120n 100p 100p 39.9n 100n)
vsample_b sample_b_src 0 pulse({vdd} 0 120n 100p 100p 39.9n 100n)
vfire fire_src 0 pulse(0 {vdd} 170n 100p 100p 19.9n 100n)
vfire_b fire_b_src 0 pulse({vdd} 0 170n 100p 100p 19.9n 100n)
rrst rst_src rst 1.5k
rsample sample_src sample 1.5k
rsample_b sample_b_src sample_b 1.5k
rfire fire_src fire 1.5k
rfire_b fire_b_src fire_b 1.5k

* TEN SLICES
* The drawn slice loads the bus. Its bias and strong device are off and every fuse is intact, and
* its latch fires in every step, which leaves the head and feet where a decision leaves them.
vslice_off slice_off 0 {vdd}
* pbias and settle_b held at the supply
xslice0 vslice 0 slice_off fuse0 vref slice_off sample sample_b rst fire fire_b q0 sense_slice
xslice1 vslice 0 slice_off fuse1 vref slice_off sample sample_b rst fire fire_b q1 sense_slice
xslice2 vslice 0 slice_off fuse2 vref slice_off sample sample_b rst fire fire_b q2 sense_slice
xslice3 vslice 0 slice_off fuse3 vref slice_off sample sample_b rst fire fire_b q3 sense_slice
xslice4 vslice 0 slice_off fuse4 vref slice_off sample sample_b rst fire fire_b q4 sense_slice
xslice5 vslice 0 slice_off fuse5 vref slice_off sample sample_b rst fire fire_b q5 sense_slice
xslice6 vslice 0 slice_off fuse6 vref slice_off sample sample_b rst fire fire_b q6 sense_slice
xslice7 vslice 0 slice_off fuse7 vref slice_off sample sample_b rst fire fire_b q7 sense_slice
xslice8 vslice 0 slice_off fuse8 vref slice_off sample sample_b rst fire fire_b q8 sense_slice
xslice9 vslice 0 slice_off fuse9 vref slice_off sample sample_b rst fire fire_b q9 sense_slice
rfuse0 fuse0 0 150
rfuse1 fuse1 0 150
rfuse2 fuse2 0 150
rfuse3 fuse3 0 150
rfuse4 fuse4 0 150
rfuse5 fuse5 0 150
rfuse6 fuse6 0 150
rfuse7 fuse7 0 150
rfuse8 fuse8 0 150
rfuse9 fuse9 0 150
