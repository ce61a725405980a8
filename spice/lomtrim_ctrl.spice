.subckt lomtrim_ctrl_a vddd vssd clk pg q_ri q_rb margin margin_high bias_en settle code0 code1 code2 code3
+ over sample rst_b fire load shift_en clr_b sen valid cal_fail

* INPUT PINS
cclk clk vssd 3f
cpg pg vssd 3f
cq_ri q_ri vssd 3f
cq_rb q_rb vssd 3f
cmargin margin vssd 3f
cmargin_high margin_high vssd 3f

abridge_in [%vd(clk vssd) %vd(pg vssd) %vd(q_ri vssd) %vd(q_rb vssd) %vd(margin vssd)
+ %vd(margin_high vssd)] [d_clk d_pg d_q_ri d_q_rb d_margin d_margin_high] lomtrim_ctrl_in
.model lomtrim_ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=20p fall_delay=20p

* LOGIC
* The delay stands for the clock-to-output time of the synthesised flops.
acontroller [d_clk d_pg d_q_ri d_q_rb d_margin d_margin_high]
+ [d_bias_en d_settle d_code0 d_code1 d_code2 d_code3 d_over d_sample d_rst_b d_fire
+ d_load d_shift_en d_clr_b d_sen d_valid d_cal_fail] lomtrim_ctrl_logic
.model lomtrim_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lomtrim_ctrl.vvp"] delay=300p

* OUTPUT PINS
* The high level is the vddd parameter and not the vddd node, so ripple on the
* logic supply does not reach the outputs.
abridge_out [d_bias_en d_settle d_code0 d_code1 d_code2 d_code3 d_over d_sample d_rst_b d_fire
+ d_load d_shift_en d_clr_b d_sen d_valid d_cal_fail]
+ [%vd(a_bias_en vssd) %vd(a_settle vssd) %vd(a_code0 vssd) %vd(a_code1 vssd)
+ %vd(a_code2 vssd) %vd(a_code3 vssd) %vd(a_over vssd) %vd(a_sample vssd)
+ %vd(a_rst_b vssd) %vd(a_fire vssd) %vd(a_load vssd) %vd(a_shift_en vssd)
+ %vd(a_clr_b vssd) %vd(a_sen vssd) %vd(a_valid vssd) %vd(a_cal_fail vssd)] lomtrim_ctrl_out
.model lomtrim_ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=100p t_fall=100p

rbias_en a_bias_en bias_en 1.5k
rsettle a_settle settle 1.5k
rcode0 a_code0 code0 1.5k
rcode1 a_code1 code1 1.5k
rcode2 a_code2 code2 1.5k
rcode3 a_code3 code3 1.5k
rover a_over over 1.5k
rsample a_sample sample 1.5k
rrst_b a_rst_b rst_b 1.5k
rfire a_fire fire 1.5k
rload a_load load 1.5k
rshift_en a_shift_en shift_en 1.5k
rclr_b a_clr_b clr_b 1.5k
rsen a_sen sen 1.5k
rvalid a_valid valid 1.5k
rcal_fail a_cal_fail cal_fail 1.5k

.ends lomtrim_ctrl_a
