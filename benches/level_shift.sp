Level shifter: sout from the shift chain on vdda to the trim bank on vddd
.param tedge=100p vddd={vdd}
.csparam vdd={vdd} vddd={vddd}

* SUPPLIES
* vddd is set apart from vdda by the bench's condition, in either direction.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* DRIVE AND LOAD
* The chain's last stage drives in through two series devices, about 5 kohm. The trim bank's
* input and the pin's wiring load out.
vin in_src 0 pulse(0 {vdd} 20n {tedge} {tedge} 40n 100n)
rin in_src in 5k
cin in 0 3f
xshift vdda 0 vddd 0 in out level_shift
cout out 0 20f

.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
save v(in) v(out)
tran 0.02n 100n

* DELAYS AND LEVELS
* From in at half vdda to out at half vddd, both edges. No figure unless out settles within 5%
* of each rail.
let vhalf = vdd / 2
let vdhalf = vddd / 2
meas tran rise trig v(in) val=$&vhalf rise=1 targ v(out) val=$&vdhalf rise=1
meas tran fall trig v(in) val=$&vhalf fall=1 targ v(out) val=$&vdhalf fall=1
meas tran out_high find v(out) at=55n
meas tran out_low find v(out) at=95n
if (out_high gt 0.95 * vddd) and (out_low lt 0.05 * vddd)
  let delay_ns = max(rise, fall) * 1e9
  print delay_ns
end
.endc
.end
