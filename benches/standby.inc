* POWER-DOWN TIMING
* pg rises at 1 us, when the mid-rail nodes have settled, and falls at 2.5 us, 70 ns after valid.
* After a read the isolated nodes (the middle node of the ladder header, the switched code rail and
* the stack nodes of the buffers) decay only by leakage, and the current stays a few nA high for
* microseconds. The after window therefore starts 3 us after pg falls, the clock stops at 5.6 us,
* and the stopped window starts 385 ns after its last edge.
.include harness.inc
.param tpg=1.0003u tpg_off=2.5u clk_pulses=280 tstop=6.1u tstep=1n
.param t_valid_check=2.49u t_before=0.885u t_after=5.485u t_stopped=5.985u t_window=100n

* DYNAMIC NODES AT MID-RAIL
.if (reader == 1)
.ic v(xdut.xcore.s0)={vdd/2} v(xdut.xcore.s1)={vdd/2} v(xdut.xcore.s2)={vdd/2} v(xdut.xcore.s3)={vdd/2}
+ v(xdut.xcore.s4)={vdd/2} v(xdut.xcore.s5)={vdd/2} v(xdut.xcore.s6)={vdd/2} v(xdut.xcore.s7)={vdd/2}
+ v(xdut.xcore.s8)={vdd/2} v(xdut.xcore.s9)={vdd/2} v(xdut.xcore.xstage0.m)={vdd/2} v(xdut.xcore.xstage1.m)={vdd/2}
+ v(xdut.xcore.xstage2.m)={vdd/2} v(xdut.xcore.xstage3.m)={vdd/2} v(xdut.xcore.xstage4.m)={vdd/2} v(xdut.xcore.xstage5.m)={vdd/2}
+ v(xdut.xcore.xstage6.m)={vdd/2} v(xdut.xcore.xstage7.m)={vdd/2} v(xdut.xcore.xstage8.m)={vdd/2} v(xdut.xcore.xstage9.m)={vdd/2}
+ v(xdut.xcore.xslice0.n1)={vdd/2} v(xdut.xcore.xslice0.n2)={vdd/2} v(xdut.xcore.xslice7.n1)={vdd/2} v(xdut.xcore.xslice7.n2)={vdd/2}
+ v(xdut.xcore.xslice_ri.n1)={vdd/2} v(xdut.xcore.xslice_ri.n2)={vdd/2} v(xdut.xcore.xslice_rb.n1)={vdd/2} v(xdut.xcore.xslice_rb.n2)={vdd/2}
.endif

* CHARGE METER
* The current is read as the charge drawn from vdda over whole clock cycles, integrated on
* ccharge (1 V per nC) by the same Gear rule that gives every capacitive current. meas avg of
* i(vsup_a) integrates the samples with the trapezoidal rule instead, which keeps part of the
* charge that each clk edge moves in and out of vdda, up to 20 nA over a 100 ns window.
* The level shifter of sout is the only analog block on vddd (the bias reference has a supply of
* its own), so the meter takes the sum of both supplies.
fcharge charge 0 vsup_a 1
fcharge_logic charge 0 vsup_d 1
ccharge charge 0 1n
.ic v(charge)=0
.csparam t_valid_check={t_valid_check} t_before={t_before} t_after={t_after} t_stopped={t_stopped} t_window={t_window}

.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
save v(charge) v(valid)
* As in the reads, trtol goes back to the analog default that the bridges cut to 1. The three
* windows read within 0.02 nA of the runs at 1 in two thirds of the time.
set xtrtol=7
run

* WINDOWS
* Each starts and ends 5 ns after a falling clk edge. meas keeps seven digits, so the charge
* is read from a copy that is near zero at the window's start.
meas tran valid_seen find v(valid) at=$&t_valid_check
let starts = vector(3)
let starts[0] = t_before
let starts[1] = t_after
let starts[2] = t_stopped
let currents = vector(3)
let k = 0
while k lt 3
  let t_start = starts[k]
  let t_end = t_start + t_window
  meas tran charge_near find v(charge) at=$&t_start
  let drawn = v(charge) - charge_near
  meas tran drawn_start find drawn at=$&t_start
  meas tran drawn_end find drawn at=$&t_end
  let currents[k] = (drawn_end - drawn_start)/t_window
  let k = k + 1
end
let before_na = currents[0]
let after_na = currents[1]
let stopped_na = currents[2]
print before_na after_na stopped_na
if valid_seen gt vdhalf
  let i_off_na = vecmax(currents)
  print i_off_na
end
.endc
