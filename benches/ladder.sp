Reference path: ladder taps, vref settling and ladder current
.include reference.inc

.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
* DC TAPS
* The mux carries no DC current, so these are the levels that vref settles to.
op
let vsup = v(vdda)
let i_ladder_ua = -i(vdda) * 1e6
let taps = vector(17)
let taps[0] = v(t0)
let taps[1] = v(t1)
let taps[2] = v(t2)
let taps[3] = v(t3)
let taps[4] = v(t4)
let taps[5] = v(t5)
let taps[6] = v(t6)
let taps[7] = v(t7)
let taps[8] = v(t8)
let taps[9] = v(t9)
let taps[10] = v(t10)
let taps[11] = v(t11)
let taps[12] = v(t12)
let taps[13] = v(t13)
let taps[14] = v(t14)
let taps[15] = v(t15)
let taps[16] = v(tov)
let ideal = (vector(17) + 0.5) / 32 * vsup
let ideal[16] = 24 / 32 * vsup
let tap_error_mv = vecmax(abs(taps - ideal)) * 1e3
compose codes values 8 4 2 1 15 0 7 8 1 14 2 13 3 12 4 11 5 10 6 9 16 0 16 15 8 0 8 7

* POWER-DOWN
alter ven dc = $&vsup
op
let i_off_na = -i(vdda) * 1e9
alter ven dc = 0

* CODE SEQUENCE
* Code 16 stands for tov. vref is read on a 0.5 ns grid, at the end of the sample window
* (60 ns after the code change) and just before the next change (75 ns).
save vref
tran 0.5n 2920n
linearize v(vref)
let steps = length(op1.codes)
let sampled = vector(steps)
let settle = vector(steps)
let wrong = vector(steps)
let n = 0
while n < steps
  let k = op1.codes[n]
  let t_change = 100n + n * 100n
  let i_sample = floor((t_change + 60n) / 0.5n + 0.5)
  let i_end = floor((t_change + 75n) / 0.5n + 0.5)
  let sampled[n] = v(vref)[i_sample]
  let settle[n] = abs(sampled[n] - op1.taps[k])
  let wrong[n] = abs(v(vref)[i_end] - op1.taps[k]) gt op1.vsup / 64
  let n = n + 1
end

* HISTORY
* The same code reached from different codes must sample the same vref, since the search
* and the read meet each code from different directions.
let pairs = vector(steps * steps) * 0
let a = 0
while a < steps
  let b = 0
  while b < steps
    let ix = a * steps + b
    let pairs[ix] = abs(sampled[a] - sampled[b]) * (op1.codes[a] eq op1.codes[b])
    let b = b + 1
  end
  let a = a + 1
end

let settle_error_mv = vecmax(settle) * 1e3
let settle_spread_mv = vecmax(pairs) * 1e3
let decode_errors = mean(wrong) * steps
let tap_error_mv = op1.tap_error_mv
let i_ladder_ua = op1.i_ladder_ua
let i_off_na = op2.i_off_na
print tap_error_mv
print settle_error_mv
print settle_spread_mv
print decode_errors
print i_ladder_ua
print i_off_na
.endc

.end
