Lomtrim calibration with a broken replica
* replica_case 1: rb open, 2: rb shorted, 3: ri open. Each must raise cal_fail (DR-2). The replica
* is broken in place by the length of its resistor: 1 m stands for an open fuse and 1 nm for a
* short (the contacts remain).
.include pattern.inc
.include harness.inc
.param tstop=1.52u replica_case=1
.csparam replica_case={replica_case}

.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
save v(cal_fail) v(valid)
if replica_case eq 1
  alter n.xdut.xcore.xfuse_rb.nr1 l=1
end
if replica_case eq 2
  alter n.xdut.xcore.xfuse_rb.nr1 l=1e-9
end
if replica_case eq 3
  alter n.xdut.xcore.xfuse_ri.nr1 l=1
end

* Analog trtol despite the bridges
set xtrtol=7
run
let t_end = tstop - 1n
meas tran valid_level find v(valid) at=$&t_end
meas tran cal_level find v(cal_fail) at=$&t_end
let cal_failed = cal_level gt vdhalf
let finished = valid_level gt vdhalf
print cal_failed finished
if finished
  let missed = 1 - cal_failed
  print missed
end
.endc
.end
