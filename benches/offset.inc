* Trip point of the comparator at q by bisection on vfuse, against vref (level 0) or the blown
* replica's node rb (level 1). q = 1 means the fuse side is above the trip point.
.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
save q
* Vectors made before the first analysis live in the constant plot and keep their values across runs.
let center = vref_level
let low = 0
let high = 0
let low_right = 0
let high_right = 0
let ends_right = 0
let middle = 0
let step = 0

* LEVEL
if level eq 1
  alterparam replica_on = 1
  reset
  op
  let center = v(rb)
  let rb_mv = center * 1000
  echo "rb_level_mv = $&rb_mv"
  alterparam replica_on = 0
end
alterparam vref = $&center

* ENDS
* The fuse side 64 mV below the reference must read 0 and 64 mV above it 1, or the latch is
* stuck or inverted and no offset is printed.
let low = center - 0.064
let high = center + 0.064
alterparam vfuse = $&low
reset
tran 50p 90n
meas tran q_low find v(q) at=89.9n
let low_right = q_low lt vdd / 10
alterparam vfuse = $&high
reset
tran 50p 90n
meas tran q_high find v(q) at=89.9n
let high_right = q_high gt vdd * 0.9
let ends_right = low_right and high_right
echo "ends_right = $&ends_right"

* BISECTION
* Eight steps over 128 mV leave a 0.5 mV interval. q = 1 means the fuse side is above the trip point.
let step = 0
while step < 8
  let middle = (low + high) / 2
  alterparam vfuse = $&middle
  reset
  tran 50p 90n
  meas tran q_end find v(q) at=89.9n
  if q_end gt vdd / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

if ends_right
  let offset_mv = ((low + high) / 2 - center) * 1000
  echo "offset_mv = $&offset_mv"
end
.endc
