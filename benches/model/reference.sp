Sampled vref of every code with ten slices on the bus, for the chip model
.include ../reference.inc

.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
* SETTLED TAPS
op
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
compose codes values 8 4 2 1 15 0 7 8 1 14 2 13 3 12 4 11 5 10 6 9 16 0 16 15 8 0 8 7

* SAMPLED LEVELS
* vref at the end of each sample window, 60 ns after the code change. A code met more than
* once keeps its last level.
save vref
tran 0.5n 2920n
linearize v(vref)
let sampled = vector(17) * 0
let seen = vector(17) * 0
let steps = length(op1.codes)
let n = 0
while n < steps
  let k = op1.codes[n]
  let i_sample = floor((160n + n * 100n) / 0.5n + 0.5)
  let sampled[k] = v(vref)[i_sample]
  let seen[k] = 1
  let n = n + 1
end

let k = 0
while k < 17
  let level_tap = op1.taps[k]
  let level_sampled = sampled[k]
  let level_seen = seen[k]
  echo "level $&k $&level_tap $&level_sampled $&level_seen"
  let k = k + 1
end
.endc
.end
