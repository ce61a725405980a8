Controller co-simulation against replica comparators

.include $ROOT/spice/lomtrim_ctrl.spice

.param vdd=1.2
.param vddd={vdd}
.param v_ri=4m v_rb=400m
.param period=20n
.param margin_mode=0

* SUPPLIES
vddd vddd 0 {vddd}
vdda vdda 0 {vdd}

* CLOCK AND POWER-GOOD
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p {period/2-100p} {period})
rclk clk_source clk 50
vpg pg_source 0 pwl(0 0 83n 0 83.1n {vdd})
rpg pg_source pg 1k

* MARGIN MODE
* 0 reads normally, 1 raises VREF, 2 lowers it.
vmargin margin_source 0 {margin_mode > 0 ? vddd : 0}
rmargin margin_source margin 1k
vmargin_high margin_high_source 0 {margin_mode == 1 ? vddd : 0}
rmargin_high margin_high_source margin_high 1k

* CONTROLLER
xctrl vddd 0 clk pg q_ri q_rb margin margin_high bias_en settle code0 code1 code2 code3 over sample rst_b fire
+ load shift_en clr_b sen valid cal_fail lomtrim_ctrl_a

* OUTPUT LOADS
xload_bias_en vdda 0 bias_en bias_en_out bias_en_out_b ctrl_buf
xload_settle vdda 0 settle settle_out settle_out_b ctrl_buf
xload_code0 vdda 0 code0 code0_out code0_out_b ctrl_buf
xload_code1 vdda 0 code1 code1_out code1_out_b ctrl_buf
xload_code2 vdda 0 code2 code2_out code2_out_b ctrl_buf
xload_code3 vdda 0 code3 code3_out code3_out_b ctrl_buf
xload_over vdda 0 over over_out over_out_b ctrl_buf
xload_sample vdda 0 sample sample_out sample_out_b ctrl_buf
xload_rst vdda 0 rst_b rst_b_out rst_out ctrl_buf
xload_fire vdda 0 fire fire_out fire_out_b ctrl_buf
xload_load vdda 0 load load_out load_out_b ctrl_buf
xload_shift_en vdda 0 shift_en shift_en_out shift_en_out_b ctrl_buf
xload_clr vdda 0 clr_b clr_b_out clr_out ctrl_buf
xload_sen vdda 0 sen sen_out sen_out_b ctrl_buf
xload_valid vdda 0 valid valid_out valid_out_b ctrl_buf
xload_cal_fail vdda 0 cal_fail cal_fail_out cal_fail_out_b ctrl_buf

* REPLICA FIXTURE
* Comparators of fixed replica nodes against the selected tap, enabled by
* the buffered fire. tanh keeps the sources smooth for the integrator.
.func logic(x) {0.5*(1+tanh(40*(x-vdd/2)))}
.func tap() {(1-logic(v(over_out)))*vdd/32*(logic(v(code0_out))+2*logic(v(code1_out))
+ +4*logic(v(code2_out))+8*logic(v(code3_out))+0.5)+logic(v(over_out))*vdd*24/32}
bq_ri q_ri_source 0 v={vdd*logic(v(fire_out))*0.5*(1+tanh(2000*(v_ri-tap())))}
bq_rb q_rb_source 0 v={vdd*logic(v(fire_out))*0.5*(1+tanh(2000*(v_rb-tap())))}
rq_ri q_ri_source q_ri 1k
rq_rb q_rb_source q_rb 1k

.control
set num_threads=1
save v(vddd) v(clk) v(pg) v(sample) v(fire) v(q_ri) v(q_rb) v(code0) v(code1) v(code2) v(code3)
+ v(sen) v(valid) v(cal_fail)
* ngspice caps the time step at tstep. Every edge is a breakpoint, so 0.5 ns
* loses nothing and runs about five times faster than 20 ps.
tran 0.5n 1.6u
let half = v(vddd)[0] / 2
let period = 20n

* Power-good to valid
meas tran t_pg when v(pg)=$&half rise=1
meas tran t_valid when v(valid)=$&half rise=1
let t_valid_ns = (t_valid - t_pg) * 1e9

* Rising clk edges inside the sen window
meas tran t_clk when v(clk)=$&half rise=1
meas tran t_sen_on when v(sen)=$&half rise=1
meas tran t_sen_off when v(sen)=$&half fall=1
let sen_edges = floor((t_sen_off - t_clk) / period) - floor((t_sen_on - t_clk) / period)

* Search results from the last trial code and its answer
meas tran ri_bit3 find v(code3) when v(sample)=$&half rise=4
meas tran ri_bit2 find v(code2) when v(sample)=$&half rise=4
meas tran ri_bit1 find v(code1) when v(sample)=$&half rise=4
meas tran ri_fire_on when v(fire)=$&half rise=4
meas tran ri_fire_off when v(fire)=$&half fall=4
meas tran ri_answer max v(q_ri) from=$&ri_fire_on to=$&ri_fire_off
let c_ri = 8*(ri_bit3 gt half) + 4*(ri_bit2 gt half) + 2*(ri_bit1 gt half) + (ri_answer gt half)

meas tran rb_bit3 find v(code3) when v(sample)=$&half rise=8
meas tran rb_bit2 find v(code2) when v(sample)=$&half rise=8
meas tran rb_bit1 find v(code1) when v(sample)=$&half rise=8
meas tran rb_fire_on when v(fire)=$&half rise=8
meas tran rb_fire_off when v(fire)=$&half fall=8
meas tran rb_answer max v(q_rb) from=$&rb_fire_on to=$&rb_fire_off
let c_rb = 8*(rb_bit3 gt half) + 4*(rb_bit2 gt half) + 2*(rb_bit1 gt half) + (rb_answer gt half)

* Read code and status
meas tran read_bit3 find v(code3) when v(sample)=$&half rise=10
meas tran read_bit2 find v(code2) when v(sample)=$&half rise=10
meas tran read_bit1 find v(code1) when v(sample)=$&half rise=10
meas tran read_bit0 find v(code0) when v(sample)=$&half rise=10
let read_code = 8*(read_bit3 gt half) + 4*(read_bit2 gt half) + 2*(read_bit1 gt half) + (read_bit0 gt half)
meas tran cal_fail_level find v(cal_fail) when v(valid)=$&half rise=1
let cal_fail = cal_fail_level gt half

print t_valid_ns sen_edges c_ri c_rb read_code cal_fail
.endc

.end
