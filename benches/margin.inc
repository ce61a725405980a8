* Thresholds, the fuses between them and the window to each spread end in one margin mode.
* Runs after word.inc, on its vectors.
.control

* THRESHOLDS
* This run's threshold is the sampled vref of the read. The normal one is the settled tap at the
* mid code of the run's own replica codes.
let mid_code = floor((c_ri + c_rb)/2)
set tap_mid = xdut.xcore.t$&mid_code
meas tran tap_normal find v($tap_mid) at=$&t_read
meas tran i_weak find i(vweak) at=$&t_read
let vref_read_mv = 1e3*vref_read
let tap_normal_mv = 1e3*tap_normal
let threshold_kohm = 1e-3*vref_read/abs(i_weak)
let threshold_nominal_kohm = 20*weak_fraction*vref_read/nodes[2]
print vref_read_mv tap_normal_mv threshold_kohm threshold_nominal_kohm

* FUSES BETWEEN THE THRESHOLDS
* Signed distances, negative on the wrong side: the weak fuse lies above the normal threshold
* and under the raised one, the damaged fuse under the normal threshold and above the lowered one.
if margin_mode eq 1
  let first = vref_read - nodes[2]
  let second = nodes[2] - tap_normal
else
  if margin_mode eq 2
    let first = nodes[5] - vref_read
    let second = tap_normal - nodes[5]
  else
    let first = nodes[2] - vref_read
    let second = vref_read - nodes[5]
  end
end
let between = first
if second lt first
  let between = second
end
let between_mv = 1e3*between
print between_mv

* WINDOW TO EACH END
let blown = 1
let intact = 1
let k = 0
while k lt 8
  if counted[k] and expected[k] and (nodes[k] - vref_read lt blown)
    let blown = nodes[k] - vref_read
  end
  if counted[k] and (expected[k] eq 0) and (vref_read - nodes[k] lt intact)
    let intact = vref_read - nodes[k]
  end
  let k = k + 1
end
let window_blown_mv = 1e3*blown
let window_intact_mv = 1e3*intact
print window_blown_mv window_intact_mv
.endc
