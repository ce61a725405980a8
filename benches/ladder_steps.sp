Ladder tap steps against the mean step, header switched on and the vref mux as load

* SUPPLIES
* The mux predecoder takes its switched rail from a supply of its own. With the code held, the
* rail gate of the core would only delay the mux's start, long before the taps are read.
vdda vdda 0 {vdd}
vdda_sw vdda_sw 0 {vdd}

* LADDER AND MUX
xladder vdda 0 en_b t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tov ladder
xmux vdda 0 vdda_sw t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tov
+ code0 code1 code2 code3 code0_b code1_b code2_b code3_b over over_b vref vref_mux

* HEADER ENABLE
* en_b falls at 10 ns, as in the settle phase of a read
ven en_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
ren en_src en_b 1.5k

* CODE
* Code 8, the first trial of the search, through an output resistance like a standard cell's
vcode3 code3_src 0 {vdd}
vcode3_b code3_b_src 0 0
vlow low_src 0 0
vhigh high_src 0 {vdd}
rcode0 low_src code0 1.5k
rcode1 low_src code1 1.5k
rcode2 low_src code2 1.5k
rcode3 code3_src code3 1.5k
rcode0_b high_src code0_b 1.5k
rcode1_b high_src code1_b 1.5k
rcode2_b high_src code2_b 1.5k
rcode3_b code3_b_src code3_b 1.5k
rover low_src over 1.5k
rover_b high_src over_b 1.5k

.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
save t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tov
tran 0.5n 180n

* TAPS
* Read at the end of the run, 170 ns after en_b falls, where the first decision samples.
let last = length(time) - 1
let taps = vector(17)
let taps[0] = v(t0)[last]
let taps[1] = v(t1)[last]
let taps[2] = v(t2)[last]
let taps[3] = v(t3)[last]
let taps[4] = v(t4)[last]
let taps[5] = v(t5)[last]
let taps[6] = v(t6)[last]
let taps[7] = v(t7)[last]
let taps[8] = v(t8)[last]
let taps[9] = v(t9)[last]
let taps[10] = v(t10)[last]
let taps[11] = v(t11)[last]
let taps[12] = v(t12)[last]
let taps[13] = v(t13)[last]
let taps[14] = v(t14)[last]
let taps[15] = v(t15)[last]
let taps[16] = v(tov)[last]

* STEPS
* tov is 24 units above vssa, so the mean step is tov / 24. t0 is half a unit up and tov 8.5
* units above t15, and those steps are scaled to one unit.
let mean_step = taps[16] / 24
let steps = vector(17)
let steps[0] = taps[0] / 0.5
let k = 1
while k < 16
  let steps[k] = taps[k] - taps[k - 1]
  let k = k + 1
end
let steps[16] = (taps[16] - taps[15]) / 8.5
let step_error_pct = vecmax(abs(steps / mean_step - 1)) * 100
if mean_step gt 0
  print step_error_pct
end
.endc

.end
