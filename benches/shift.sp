Shift chain: parallel load, nine shifts in the clk-low halves, decode as the trim bank does
* Every control edge is placed in clock periods, so the bench runs at any clk frequency.
.param tclk=20n tedge=100p tq=0.3n
.param t_load={2.5*tclk+tq} t_shift={3.5*tclk+tq} t_end={12.5*tclk+tq}

* SUPPLIES AND PINS
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vclk clk0 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk0 clk 50
vpg pg0 0 {vdd}
rpg pg0 pg 1k

* CONTROLLER OUTPUTS (through an output resistance like a standard cell's)
vload load0 0 pwl(0 0 {t_load} 0 {t_load+tedge} {vdd} {t_shift} {vdd} {t_shift+tedge} 0)
rload load0 load_i 1.5k
vsen shen0 0 pwl(0 0 {t_shift} 0 {t_shift+tedge} {vdd} {t_end} {vdd} {t_end+tedge} 0)
rsen shen0 shen_i 1.5k
vclr clr0 0 pwl(0 {vdd} {t_load} {vdd} {t_load+tedge} 0 {t_end} 0 {t_end+tedge} {vdd})
rclr clr0 clr_i 1.5k
xbload vdda 0 load_i load load_b ctrl_buf
xbshen vdda 0 shen_i shift_en shift_en_b ctrl_buf
xbclr vdda 0 clr_i clr clr_b ctrl_buf

* SLICE OUTPUTS: d0..d9 = 1 0 1 1 0 0 1 0 0 1
.param b0=1 b1=0 b2=1 b3=1 b4=0 b5=0 b6=1 b7=0 b8=0 b9=1
.csparam b0={b0} b1={b1} b2={b2} b3={b3} b4={b4} b5={b5} b6={b6} b7={b7} b8={b8} b9={b9} vhalf={vdd/2}
.csparam tclk={tclk}
vd0 q0 0 {b0*vdd}
vd1 q1 0 {b1*vdd}
vd2 q2 0 {b2*vdd}
vd3 q3 0 {b3*vdd}
vd4 q4 0 {b4*vdd}
vd5 q5 0 {b5*vdd}
vd6 q6 0 {b6*vdd}
vd7 q7 0 {b7*vdd}
vd8 q8 0 {b8*vdd}
vd9 q9 0 {b9*vdd}
rq0 q0 d0 1k
rq1 q1 d1 1k
rq2 q2 d2 1k
rq3 q3 d3 1k
rq4 q4 d4 1k
rq5 q5 d5 1k
rq6 q6 d6 1k
rq7 q7 d7 1k
rq8 q8 d8 1k
rq9 q9 d9 1k

* CHAIN
xphase vdda 0 clk shift_en pg phi1 phi1_b phi2 phi2_b phase_gen
xs0 vdda 0 s1 d0 load load_b clr phi1 phi1_b phi2 phi2_b s0 shift_stage
xs1 vdda 0 s2 d1 load load_b clr phi1 phi1_b phi2 phi2_b s1 shift_stage
xs2 vdda 0 s3 d2 load load_b clr phi1 phi1_b phi2 phi2_b s2 shift_stage
xs3 vdda 0 s4 d3 load load_b clr phi1 phi1_b phi2 phi2_b s3 shift_stage
xs4 vdda 0 s5 d4 load load_b clr phi1 phi1_b phi2 phi2_b s4 shift_stage
xs5 vdda 0 s6 d5 load load_b clr phi1 phi1_b phi2 phi2_b s5 shift_stage
xs6 vdda 0 s7 d6 load load_b clr phi1 phi1_b phi2 phi2_b s6 shift_stage
xs7 vdda 0 s8 d7 load load_b clr phi1 phi1_b phi2 phi2_b s7 shift_stage
xs8 vdda 0 s9 d8 load load_b clr phi1 phi1_b phi2 phi2_b s8 shift_stage
xs9 vdda 0 0 d9 load load_b clr phi1 phi1_b phi2 phi2_b s9 shift_stage
xshift_out vdda 0 vddd 0 s0 sout level_shift
cpin sout 0 20f

.tran {tclk/100} {14*tclk}

.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
save v(sout) v(phi1) v(phi2)
run

* A run that stopped early leaves stale measures, so no figure is printed unless it reached the end.
let t_last = time[length(time) - 1]
let finished = t_last gt 13.9*tclk

* DECODE at the ten rising clk edges while sen is high
let expected = vector(10)
let expected[0] = b0
let expected[1] = b1
let expected[2] = b2
let expected[3] = b3
let expected[4] = b4
let expected[5] = b5
let expected[6] = b6
let expected[7] = b7
let expected[8] = b8
let expected[9] = b9
let errors = 0
let k = 0
while k < 10
  let tedge = (3.5 + k)*tclk
  meas tran level find v(sout) at=$&tedge
  if (level gt vhalf) ne expected[k]
    let errors = errors + 1
  end
  let k = k + 1
end
let t_after = 13.5*tclk
meas tran after find v(sout) at=$&t_after
if after gt vhalf
  let errors = errors + 1
end

* NON-OVERLAP
meas tran gap12 trig v(phi1) val=$&vhalf fall=1 targ v(phi2) val=$&vhalf rise=1
meas tran gap21 trig v(phi2) val=$&vhalf fall=1 targ v(phi1) val=$&vhalf rise=2
let bit_errors = errors
let nonoverlap_ns = 1e9*gap12
if gap21 lt gap12
  let nonoverlap_ns = 1e9*gap21
end
if finished
  print bit_errors nonoverlap_ns
end
.endc
.end
