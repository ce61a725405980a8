* Lomtrim top level: analog core and controller
.include lomtrim_core.spice
.include lomtrim_ctrl.spice

.subckt lomtrim vdda vssa vddd vssd clk pg margin margin_high ibias fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7
+ sout sen valid cal_fail
xcore vdda vssa vddd vssd ibias clk pg fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 sout q_ri q_rb
+ bias_en settle code0 code1 code2 code3 over sample rst_b fire load shift_en clr_b lomtrim_core
xctrl vddd vssd clk pg q_ri q_rb margin margin_high bias_en settle code0 code1 code2 code3 over sample rst_b fire
+ load shift_en clr_b sen valid cal_fail lomtrim_ctrl_a
.ends lomtrim
