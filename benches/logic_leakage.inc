* CONTROLLER LEAKAGE
* The synthesised controller is placed only in an operating point after the transient, for which
* alterparam and reset re-read the deck without the reader. Its 2600 or so transistors would slow the
* transient several times over.
.include ../build/logic/lomtrim_ctrl.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param logic_netlist=0

.if (logic_netlist == 1)
vlogic logic_vdd 0 {vddd}
vlogic_clk logic_clk_src 0 0
rlogic_clk logic_clk_src logic_clk 50
vlogic_pg logic_pg_src 0 0
rlogic_pg logic_pg_src logic_pg 1k
rlogic_q_ri logic_q_ri 0 1.5k
rlogic_q_rb logic_q_rb 0 1.5k
rlogic_margin logic_margin 0 1k
rlogic_margin_high logic_margin_high 0 1k
xlogic logic_vdd 0 logic_clk logic_pg logic_q_ri logic_q_rb logic_margin logic_margin_high logic_bias_en logic_settle
+ logic_code0 logic_code1 logic_code2 logic_code3 logic_over logic_sample logic_rst_b logic_fire
+ logic_load logic_shift_en logic_clr_b logic_sen logic_valid logic_cal_fail lomtrim_ctrl
.endif

.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
alterparam reader=0
alterparam logic_netlist=1
reset
op
let i_logic_na = -1e9*i(vlogic)
print i_logic_na
.endc
