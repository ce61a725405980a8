Lomtrim powered-down current: before a read, after a read with clk running, and with clk stopped
* The chip's bias sink keeps running throughout, and the dynamic nodes start at mid-rail (DR-3, DR-8, DR-9).
.include pattern.inc
.include harness.inc
.param tpg=300.3n tpg_off=1.7u clk_pulses=100 tstop=2.2u tstep=1n

* DYNAMIC NODES AT MID-RAIL
.ic v(xdut.xcore.s0)={vdd/2} v(xdut.xcore.s1)={vdd/2} v(xdut.xcore.s2)={vdd/2} v(xdut.xcore.s3)={vdd/2}
+ v(xdut.xcore.s4)={vdd/2} v(xdut.xcore.s5)={vdd/2} v(xdut.xcore.s6)={vdd/2} v(xdut.xcore.s7)={vdd/2}
+ v(xdut.xcore.s8)={vdd/2} v(xdut.xcore.s9)={vdd/2} v(xdut.xcore.xstage0.m)={vdd/2} v(xdut.xcore.xstage1.m)={vdd/2}
+ v(xdut.xcore.xstage2.m)={vdd/2} v(xdut.xcore.xstage3.m)={vdd/2} v(xdut.xcore.xstage4.m)={vdd/2} v(xdut.xcore.xstage5.m)={vdd/2}
+ v(xdut.xcore.xstage6.m)={vdd/2} v(xdut.xcore.xstage7.m)={vdd/2} v(xdut.xcore.xstage8.m)={vdd/2} v(xdut.xcore.xstage9.m)={vdd/2}
+ v(xdut.xcore.xslice0.n1)={vdd/2} v(xdut.xcore.xslice0.n2)={vdd/2} v(xdut.xcore.xslice7.n1)={vdd/2} v(xdut.xcore.xslice7.n2)={vdd/2}
+ v(xdut.xcore.xslice_ri.n1)={vdd/2} v(xdut.xcore.xslice_ri.n2)={vdd/2} v(xdut.xcore.xslice_rb.n1)={vdd/2} v(xdut.xcore.xslice_rb.n2)={vdd/2}

.control
save i(vsup_a) v(valid)
run

* WINDOWS (whole clock cycles)
meas tran valid_seen find v(valid) at=1.68u
meas tran i_before avg i(vsup_a) from=150n to=250n
meas tran i_after avg i(vsup_a) from=1.85u to=1.95u
meas tran i_stopped avg i(vsup_a) from=2.1u to=2.2u
let before_na = -1e9*i_before
let after_na = -1e9*i_after
let stopped_na = -1e9*i_stopped
print before_na after_na stopped_na
if valid_seen gt vhalf
  let i_off_na = before_na
  if after_na gt i_off_na
    let i_off_na = after_na
  end
  if stopped_na gt i_off_na
    let i_off_na = stopped_na
  end
  print i_off_na
end
.endc
.end
