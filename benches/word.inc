* Calibration codes, sense window and the serial word of one power-up read.
.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
save v(pg) v(sen) v(sout) v(valid) v(cal_fail) i(vsup_a)
save v(xdut.sample) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.q_ri) v(xdut.q_rb)
save v(xdut.xcore.vref) v(fuse0) v(fuse1) v(fuse2) v(fuse3) v(fuse4) v(fuse5) v(fuse6) v(fuse7) v(vssa)
save v(xdut.xcore.q0) v(xdut.xcore.q1) v(xdut.xcore.q2) v(xdut.xcore.q3) v(xdut.xcore.q4)
+ v(xdut.xcore.q5) v(xdut.xcore.q6) v(xdut.xcore.q7)
save v(xdut.xcore.t0) v(xdut.xcore.t1) v(xdut.xcore.t2) v(xdut.xcore.t3) v(xdut.xcore.t4)
+ v(xdut.xcore.t5) v(xdut.xcore.t6) v(xdut.xcore.t7) v(xdut.xcore.t8) v(xdut.xcore.t9)
+ v(xdut.xcore.t10) v(xdut.xcore.t11) v(xdut.xcore.t12) v(xdut.xcore.t13) v(xdut.xcore.t14)
+ v(xdut.xcore.t15)

* TIME STEP
* The bridges make ngspice cut trtol from 7 to 1 for the whole circuit. Restore the analog
* default, which saves a third of the time points and leaves the codes, word and windows
* as they were.
set xtrtol=7
run

* CALIBRATION CODES
* Decisions end on the falling edges of sample: 4 on ri, 4 on rb, overrange, read.
meas tran t_pg when v(pg)=$&vdhalf rise=1
let decision = 1
let codes = vector(11)
let qs = vector(11)
let stamps = vector(11)
while decision le 10
  meas tran t_sample when v(xdut.sample)=$&vdhalf fall=$&decision
  let t_code = t_sample - 1n
  meas tran b0 find v(xdut.code0) at=$&t_code
  meas tran b1 find v(xdut.code1) at=$&t_code
  meas tran b2 find v(xdut.code2) at=$&t_code
  meas tran b3 find v(xdut.code3) at=$&t_code
  let codes[decision] = (b0 gt vdhalf) + 2*(b1 gt vdhalf) + 4*(b2 gt vdhalf) + 8*(b3 gt vdhalf)
  let stamps[decision] = t_sample
  let t_q = t_sample + 1.5*tclk - 1n
  if decision le 4
    meas tran qlevel find v(xdut.q_ri) at=$&t_q
  else
    meas tran qlevel find v(xdut.q_rb) at=$&t_q
  end
  let qs[decision] = qlevel gt vhalf
  let decision = decision + 1
end
let c_ri = codes[4] - (codes[4] % 2) + qs[4]
let c_rb = codes[8] - (codes[8] % 2) + qs[8]
let vref_code = codes[10]

* SENSE WINDOW
* Distance of each data fuse node from vref 0.2 ns before the read sample closes, on the right side.
let t_read = stamps[10] - 0.2n
meas tran vref_read find v(xdut.xcore.vref) at=$&t_read
let expected = vector(10)
let expected[0] = e0
let expected[1] = e1
let expected[2] = e2
let expected[3] = e3
let expected[4] = e4
let expected[5] = e5
let expected[6] = e6
let expected[7] = e7
let expected[8] = 0
let expected[9] = 1
meas tran f0 find v(fuse0) at=$&t_read
meas tran f1 find v(fuse1) at=$&t_read
meas tran f2 find v(fuse2) at=$&t_read
meas tran f3 find v(fuse3) at=$&t_read
meas tran f4 find v(fuse4) at=$&t_read
meas tran f5 find v(fuse5) at=$&t_read
meas tran f6 find v(fuse6) at=$&t_read
meas tran f7 find v(fuse7) at=$&t_read
let counted = vector(8)
let counted[0] = spread0
let counted[1] = spread1
let counted[2] = spread2
let counted[3] = spread3
let counted[4] = spread4
let counted[5] = spread5
let counted[6] = spread6
let counted[7] = spread7
let nodes = vector(8)
let nodes[0] = f0
let nodes[1] = f1
let nodes[2] = f2
let nodes[3] = f3
let nodes[4] = f4
let nodes[5] = f5
let nodes[6] = f6
let nodes[7] = f7
let window = 1
let k = 0
while k lt 8
  let margin = (2*expected[k] - 1)*(nodes[k] - vref_read)
  if counted[k] and (margin lt window)
    let window = margin
  end
  let k = k + 1
end
let window_mv = 1e3*window
print c_ri c_rb vref_code window_mv

* ONE-CODE SLIP
* The same nodes against the settled tap one code above the read code, where a calibration that
* slipped by one code would put vref. The read code is at most 10 (margin-high at c_rb 15).
let above = vref_code + 1
set tap_above = xdut.xcore.t$&above
meas tran tap_slip find v($tap_above) at=$&t_read
let slip = 1
let k = 0
while k lt 8
  let margin = (2*expected[k] - 1)*(nodes[k] - tap_slip)
  if counted[k] and (margin lt slip)
    let slip = margin
  end
  let k = k + 1
end
let window_slip_mv = 1e3*slip
print window_slip_mv

* READ DECISION
* q of every slice when the controller captures it, 1.5 cycles after the read sample closes.
let t_q_read = stamps[10] + 1.5*tclk - 1n
meas tran q0 find v(xdut.xcore.q0) at=$&t_q_read
meas tran q1 find v(xdut.xcore.q1) at=$&t_q_read
meas tran q2 find v(xdut.xcore.q2) at=$&t_q_read
meas tran q3 find v(xdut.xcore.q3) at=$&t_q_read
meas tran q4 find v(xdut.xcore.q4) at=$&t_q_read
meas tran q5 find v(xdut.xcore.q5) at=$&t_q_read
meas tran q6 find v(xdut.xcore.q6) at=$&t_q_read
meas tran q7 find v(xdut.xcore.q7) at=$&t_q_read
meas tran q8 find v(xdut.q_ri) at=$&t_q_read
meas tran q9 find v(xdut.q_rb) at=$&t_q_read
let read_levels = vector(10)
let read_levels[0] = q0
let read_levels[1] = q1
let read_levels[2] = q2
let read_levels[3] = q3
let read_levels[4] = q4
let read_levels[5] = q5
let read_levels[6] = q6
let read_levels[7] = q7
let read_levels[8] = q8
let read_levels[9] = q9
let read_errors = 0
let k = 0
while k lt 10
  if (read_levels[k] gt vhalf) ne expected[k]
    let read_errors = read_errors + 1
  end
  let k = k + 1
end
print read_errors

* STATUS
* At the end of the run: after the load in a whole read, after the read decision in the window run.
let t_end = tstop - 1n
meas tran cal_level find v(cal_fail) at=$&t_end
let cal_failed = cal_level gt vdhalf
print cal_failed

* WORD
* Decoded as the trim bank does: sout at each rising clk edge while sen is high.
* No figure is printed unless exactly ten bits arrive and valid rises.
if decode_word
  meas tran t_valid when v(valid)=$&vdhalf rise=1
  let edges = 0
  let errors = 0
  let word = 0
  let t_edge = tclk/2 + tedge/2
  while t_edge lt tstop
    meas tran sen_level find v(sen) at=$&t_edge
    if sen_level gt vdhalf
      meas tran bit find v(sout) at=$&t_edge
      if edges lt 10
        if (bit gt vdhalf) ne expected[edges]
          let errors = errors + 1
        end
        let word = word + (bit gt vdhalf)*(2^edges)
      end
      let edges = edges + 1
    end
    let t_edge = t_edge + tclk
  end
  let sen_edges = edges
  print sen_edges
  if edges eq 10
    let bit_errors = errors
    let t_valid_ns = 1e9*(t_valid - t_pg)
    meas tran i_avg avg i(vsup_a) from=$&t_pg to=$&t_valid
    let i_mean_ua = -1e6*i_avg
    print word bit_errors t_valid_ns i_mean_ua
  end
end
.endc
