Control buffer: sample and sample_b into the sampling gates of the ten slices
.param tedge=100p
.csparam vdd={vdd}

* SUPPLIES AND DRIVE
* The controller's output through a standard cell's output resistance.
vdda vdda 0 {vdd}
vin in_src 0 pulse(0 {vdd} 20n {tedge} {tedge} 40n 100n)
rin in_src in 1.5k
xbuf vdda 0 in sample sample_b ctrl_buf

* LOAD
* Ten slices with their fuses at the typical replica values, strong devices off, latches idle.
vidle_low idle_low 0 0
vidle_high idle_high 0 {vdd}
vref_level vref_src 0 0.3
rref vref_src vref 10k
xslice0 vdda 0 idle_high fuse_low vref idle_high sample sample_b idle_low idle_low idle_high q0 sense_slice
xslice1 vdda 0 idle_high fuse_high vref idle_high sample sample_b idle_low idle_low idle_high q1 sense_slice
xslice2 vdda 0 idle_high fuse_low vref idle_high sample sample_b idle_low idle_low idle_high q2 sense_slice
xslice3 vdda 0 idle_high fuse_high vref idle_high sample sample_b idle_low idle_low idle_high q3 sense_slice
xslice4 vdda 0 idle_high fuse_low vref idle_high sample sample_b idle_low idle_low idle_high q4 sense_slice
xslice5 vdda 0 idle_high fuse_high vref idle_high sample sample_b idle_low idle_low idle_high q5 sense_slice
xslice6 vdda 0 idle_high fuse_low vref idle_high sample sample_b idle_low idle_low idle_high q6 sense_slice
xslice7 vdda 0 idle_high fuse_high vref idle_high sample sample_b idle_low idle_low idle_high q7 sense_slice
xslice8 vdda 0 idle_high fuse_low vref idle_high sample sample_b idle_low idle_low idle_high q8 sense_slice
xslice9 vdda 0 idle_high fuse_high vref idle_high sample sample_b idle_low idle_low idle_high q9 sense_slice
xfuse_low fuse_low 0 0 rsil w=1u l=27.83u
xfuse_high fuse_high 0 0 rhigh w=1u l=13.42u

.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
save v(in) v(sample) v(sample_b)
tran 0.02n 100n

* DELAYS
* From the buffer's input at half supply to each output at half supply, both edges.
let vhalf = vdd / 2
meas tran rise_true trig v(in) val=$&vhalf rise=1 targ v(sample) val=$&vhalf rise=1
meas tran fall_true trig v(in) val=$&vhalf fall=1 targ v(sample) val=$&vhalf fall=1
meas tran rise_comp trig v(in) val=$&vhalf rise=1 targ v(sample_b) val=$&vhalf fall=1
meas tran fall_comp trig v(in) val=$&vhalf fall=1 targ v(sample_b) val=$&vhalf rise=1
let delays = vector(4)
let delays[0] = rise_true
let delays[1] = fall_true
let delays[2] = rise_comp
let delays[3] = fall_comp
let delay_ns = vecmax(delays) * 1e9
let skew_ns = max(abs(rise_true - rise_comp), abs(fall_true - fall_comp)) * 1e9
print delay_ns skew_ns
.endc
.end
