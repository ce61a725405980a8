Phase generator driving the ten shift stages: non-overlap, swing and gating
.param tclk=20n tedge=100p tq=0.3n
.csparam vdd={vdd} vhalf={vdd/2}

* SUPPLY, CLOCK AND POWER-GOOD
vdda vdda 0 {vdd}
vclk clk0 0 pulse(0 {vdd} 10n {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk0 clk 50
vpg pg0 0 pwl(0 {vdd} 260n {vdd} {260n+tedge} 0)
rpg pg0 pg 1k

* CONTROLLER OUTPUTS (through an output resistance like a standard cell's)
* shift_en is high for eight cycles, low for two and a half, then high again with pg low.
* Each change follows a rising clk edge by the controller's clock-to-output time.
vshen shen0 0 pwl(0 0 {50n+tq} 0 {50n+tq+tedge} {vdd} {210n+tq} {vdd} {210n+tq+tedge} 0
+ {270n+tq} 0 {270n+tq+tedge} {vdd})
rshen shen0 shift_en 1.5k
vload load0 0 pwl(0 0 {30n+tq} 0 {30n+tq+tedge} {vdd} {50n+tq} {vdd} {50n+tq+tedge} 0)
rload load0 load 1.5k
vloadb loadb0 0 pwl(0 {vdd} {30n+tq} {vdd} {30n+tq+tedge} 0 {50n+tq} 0 {50n+tq+tedge} {vdd})
rloadb loadb0 load_b 1.5k
vclr clr0 0 pwl(0 {vdd} {30n+tq} {vdd} {30n+tq+tedge} 0)
rclr clr0 clr 1.5k

* SLICE OUTPUTS: 1 0 1 0 ...
vone one 0 {vdd}
rq0 one d0 1k
rq1 0 d1 1k
rq2 one d2 1k
rq3 0 d3 1k
rq4 one d4 1k
rq5 0 d5 1k
rq6 one d6 1k
rq7 0 d7 1k
rq8 one d8 1k
rq9 0 d9 1k

* GENERATOR AND SHIFT ROW
* The phase lines' wiring along the row comes from the drawn stages, whose tracks span the pitch.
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

.tran 0.05n 330n

.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
save v(phi1) v(phi1_b) v(phi2) v(phi2_b)
run

* GAPS
* Every cycle of the shift, both directions, on the true lines and on the complements
let gaps = vector(30) * 0 + 1
let n = 0
let k = 1
while k <= 8
  meas tran g12 trig v(phi1) val=$&vhalf fall=$&k td=50n targ v(phi2) val=$&vhalf rise=$&k td=50n
  meas tran g12b trig v(phi1_b) val=$&vhalf rise=$&k td=50n targ v(phi2_b) val=$&vhalf fall=$&k td=50n
  let gaps[n] = g12
  let gaps[n+1] = g12b
  let n = n + 2
  if k < 8
    let next = k + 1
    meas tran g21 trig v(phi2) val=$&vhalf fall=$&k td=50n targ v(phi1) val=$&vhalf rise=$&next td=50n
    meas tran g21b trig v(phi2_b) val=$&vhalf rise=$&k td=50n targ v(phi1_b) val=$&vhalf fall=$&next td=50n
    let gaps[n] = g21
    let gaps[n+1] = g21b
    let n = n + 2
  end
  let k = k + 1
end
let gap_ns = 1e9 * vecmin(gaps)

* LEVELS
* Each line is read just before the clk edge that ends its half cycle, where it must sit at
* its rail: phi1 high and phi2 low at 59.5 ns, the reverse at 69.5 ns, for every cycle.
let level_errors = vector(64)
let n = 0
let k = 0
while k < 8
  let t_one = 59.5e-9 + 20e-9 * k
  let t_two = t_one + 10e-9
  meas tran p1 find v(phi1) at=$&t_one
  meas tran p1b find v(phi1_b) at=$&t_one
  meas tran p2 find v(phi2) at=$&t_one
  meas tran p2b find v(phi2_b) at=$&t_one
  let level_errors[n] = abs(p1 - vdd)
  let level_errors[n+1] = abs(p1b)
  let level_errors[n+2] = abs(p2)
  let level_errors[n+3] = abs(p2b - vdd)
  meas tran p1 find v(phi1) at=$&t_two
  meas tran p1b find v(phi1_b) at=$&t_two
  meas tran p2 find v(phi2) at=$&t_two
  meas tran p2b find v(phi2_b) at=$&t_two
  let level_errors[n+4] = abs(p1)
  let level_errors[n+5] = abs(p1b - vdd)
  let level_errors[n+6] = abs(p2 - vdd)
  let level_errors[n+7] = abs(p2b)
  let n = n + 8
  let k = k + 1
end
let rail_error_mv = 1e3 * vecmax(level_errors)

* GATED
* Lines must hold still before the shift, and after it with shift_en low and then with pg low.
* Windows open once the last phase of the shift has ended.
let wanders = vector(8)
let n = 0
foreach line phi1 phi1_b phi2 phi2_b
  meas tran high max v($line) from=2n to=50n
  meas tran low min v($line) from=2n to=50n
  let wanders[n] = high - low
  meas tran high max v($line) from=214n to=330n
  meas tran low min v($line) from=214n to=330n
  let wanders[n+1] = high - low
  let n = n + 2
end
let wander = vecmax(wanders)
let wander_mv = 1e3 * wander

* The gap counts only where every line reaches its rails within 2% of the supply and holds
* within 10% of it while gated.
print rail_error_mv wander_mv
if (rail_error_mv le 20 * vdd) and (wander_mv le 100 * vdd)
  print gap_ns
else
  echo "no gap figure: the phases do not swing rail to rail or toggle while gated"
end
.endc
.end
