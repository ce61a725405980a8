Reference mux: sampled vref after the largest code steps, ladder as source and ten slices as load
* Code 16 stands for the overrange tap (over high), reached with code 0 and with code 15. After
* a first decision at code 8, the code steps every 100 ns from 200 ns: 0 15 0 16 15 16 0, so each
* end of the range and the overrange tap are both reached from and left for the farthest level.
* The decision at code 8 is not judged. It leaves the latch heads as a running search does, and
* without it the first step read 8 mV off at slow.

* SUPPLIES
* The slices have their own supply. The predecoder sits on its switched rail, as in the core.
vdda vdda 0 {vdd}
vslice vslice 0 {vdd}
xrail vdda 0 en_b vdda_sw rail_gate

* LADDER AND MUX
xladder vdda 0 en_b t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tov ladder
xmux vdda 0 vdda_sw t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tov
+ code0 code1 code2 code3 code0_b code1_b code2_b code3_b over over_b vref vref_mux

* CONTROLLER OUTPUTS
* Through an output resistance like a standard cell's. code3 has a wave of its own for code 8,
* and the three lower bits share one.
ven en_src 0 0
ren en_src en_b 1.5k
vcode3 code3_src 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0 300n 0 300.1n {vdd} 400n {vdd}
+ 400.1n 0 600n 0 600.1n {vdd} 800n {vdd} 800.1n 0)
vcode3_b code3_b_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0
+ 400n 0 400.1n {vdd} 600n {vdd} 600.1n 0 800n 0 800.1n {vdd})
vcode code_src 0 pwl(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd} 800n {vdd}
+ 800.1n 0)
vcode_b code_b_src 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 400n 0 400.1n {vdd} 600n {vdd} 600.1n 0
+ 800n 0 800.1n {vdd})
vover over_src 0 pwl(0 0 500n 0 500.1n {vdd} 600n {vdd} 600.1n 0 700n 0 700.1n {vdd} 800n {vdd}
+ 800.1n 0)
vover_b over_b_src 0 pwl(0 {vdd} 500n {vdd} 500.1n 0 600n 0 600.1n {vdd} 700n {vdd} 700.1n 0
+ 800n 0 800.1n {vdd})
rcode0 code_src code0 1.5k
rcode1 code_src code1 1.5k
rcode2 code_src code2 1.5k
rcode3 code3_src code3 1.5k
rcode0_b code_b_src code0_b 1.5k
rcode1_b code_b_src code1_b 1.5k
rcode2_b code_b_src code2_b 1.5k
rcode3_b code3_b_src code3_b 1.5k
rover over_src over 1.5k
rover_b over_b_src over_b 1.5k

* SLICE TIMING
* As in a decision: rst is high from 10 ns before to 10 ns after each code change, sample from 20
* to 60 ns after it and fire from 70 to 90 ns.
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
* Bias and strong device off, every fuse intact, latches firing in every step.
vslice_off slice_off 0 {vdd}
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

.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
* SETTLED TAPS
* The mux carries no DC current, so these are the levels that vref settles to.
op
let tap_low = v(t0)
let tap_high = v(t15)
let tap_over = v(tov)

* CODE STEPS
* vref is read on a 0.5 ns grid, 0.5 ns before sample falls (60 ns after the code change).
save vref
tran 0.5n 900n
linearize v(vref)
compose targets values 0 0 0 0 0 0 0
let targets[0] = op1.tap_low
let targets[1] = op1.tap_high
let targets[2] = op1.tap_low
let targets[3] = op1.tap_over
let targets[4] = op1.tap_high
let targets[5] = op1.tap_over
let targets[6] = op1.tap_low
let error = vector(7)
let n = 0
while n < 7
  let i_sample = floor((200n + n * 100n + 59.5n) / 0.5n + 0.5)
  let error[n] = abs(v(vref)[i_sample] - targets[n])
  let n = n + 1
end
let sampled_error_mv = vecmax(error) * 1e3
print sampled_error_mv
.endc

.end
