Rail gate: switched rail of the code buffers and the mux predecoder, from enable to every code step
.param tedge=100p
.csparam vdd={vdd}

* SUPPLIES
vdda vdda 0 {vdd}

* ENABLE
* bias_en from the controller through its buffer, whose complement drives the header.
vbe be_src 0 pwl(0 0 20n 0 {20n+tedge} {vdd})
rbe be_src be_i 1.5k
xbuf_bias vdda 0 be_i bias_en bias_en_b ctrl_buf
xrail vdda 0 bias_en_b vdda_sw rail_gate

* CODE BUFFERS
* One code every 40 ns from 200 ns: 15, 0, 15, 0, over, 0, 7, 8. Every line switches at once
* on the 15 to 0 steps, which draws the largest charge from the rail.
vc0 c0_src 0 pwl(0 0 200n 0 {200n+tedge} {vdd} 240n {vdd} {240n+tedge} 0 280n 0 {280n+tedge} {vdd} 320n {vdd} {320n+tedge} 0 440n 0 {440n+tedge} {vdd} 480n {vdd} {480n+tedge} 0)
vc1 c1_src 0 pwl(0 0 200n 0 {200n+tedge} {vdd} 240n {vdd} {240n+tedge} 0 280n 0 {280n+tedge} {vdd} 320n {vdd} {320n+tedge} 0 440n 0 {440n+tedge} {vdd} 480n {vdd} {480n+tedge} 0)
vc2 c2_src 0 pwl(0 0 200n 0 {200n+tedge} {vdd} 240n {vdd} {240n+tedge} 0 280n 0 {280n+tedge} {vdd} 320n {vdd} {320n+tedge} 0 440n 0 {440n+tedge} {vdd} 480n {vdd} {480n+tedge} 0)
vc3 c3_src 0 pwl(0 0 200n 0 {200n+tedge} {vdd} 240n {vdd} {240n+tedge} 0 280n 0 {280n+tedge} {vdd} 320n {vdd} {320n+tedge} 0 480n 0 {480n+tedge} {vdd})
vov ov_src 0 pwl(0 0 360n 0 {360n+tedge} {vdd} 400n {vdd} {400n+tedge} 0)
rc0 c0_src c0_i 1.5k
rc1 c1_src c1_i 1.5k
rc2 c2_src c2_i 1.5k
rc3 c3_src c3_i 1.5k
rov ov_src ov_i 1.5k
xbuf_code0 vdda_sw 0 c0_i code0 code0_b ctrl_buf
xbuf_code1 vdda_sw 0 c1_i code1 code1_b ctrl_buf
xbuf_code2 vdda_sw 0 c2_i code2 code2_b ctrl_buf
xbuf_code3 vdda_sw 0 c3_i code3 code3_b ctrl_buf
xbuf_over vdda_sw 0 ov_i over over_b ctrl_buf

* MUX AND LADDER
* The predecoder sits on the same rail. The ladder gives the taps their levels.
xladder vdda 0 bias_en_b t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tov ladder
xmux vdda 0 vdda_sw t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tov
+ code0 code1 code2 code3 code0_b code1_b code2_b code3_b over over_b vref vref_mux
cbus vref 0 100f

.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
save v(vdda_sw) v(be_i) v(code3)
tran 0.1n 520n

* RISE
* From the enable at half supply until the rail is within 1% of vdda.
let v_ready = 0.99 * vdd
meas tran t_rise trig v(be_i) val=$&vdd/2 rise=1 targ v(vdda_sw) val=$&v_ready rise=1
let rise_ns = t_rise * 1e9

* DROOP AND RECOVERY
* Lowest rail over the code steps, and the rail 10 ns after each step, when sample opens.
meas tran v_low min v(vdda_sw) from=190n to=520n
let droop_mv = (vdd - v_low) * 1e3
let worst = 0
let step = 0
while step < 8
  let t_check = 210n + step * 40n
  meas tran v_check find v(vdda_sw) at=$&t_check
  if vdd - v_check gt worst
    let worst = vdd - v_check
  end
  let step = step + 1
end
let recovery_mv = worst * 1e3
print rise_ns droop_mv recovery_mv
.endc
.end
