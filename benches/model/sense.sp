Sense current of a slice against its fuse node, and the node's release
.csparam vdd={vdd}

* SUPPLY AND BIAS CURRENT
vdda vdda 0 {vdd}
iref vdda nref 10u
xmref nref nref 0 0 sg13_lv_nmos w=4u l=8u ng=1
xmsink ibias nref 0 0 sg13_lv_nmos w=4u l=8u ng=1
xbias vdda 0 ibias bias_en bias_en_b pbias bias
vbe bias_en 0 {vdd}
vbeb bias_en_b 0 0

* LATCH IDLE
* Sample open, latch reset and not fired, as between decisions.
vsample sample 0 0
vsample_b sample_b 0 {vdd}
vrst rst 0 {vdd}
vfire fire 0 0
vfire_b fire_b 0 {vdd}
vvref vref 0 0

* SWEPT NODE
* settle_b low turns the strong device on beside the weak pair.
vsettle settle_b 0 {vdd}
vfuse fuse 0 0
xslice vdda 0 pbias fuse vref settle_b sample sample_b rst fire fire_b q sense_slice

* RELEASE
* A second slice on its own bias, with 20 kohm of rhigh, released at 100 ns.
iref_release vdda nref_release 10u
xmref_release nref_release nref_release 0 0 sg13_lv_nmos w=4u l=8u ng=1
xmsink_release ibias_release nref_release 0 0 sg13_lv_nmos w=4u l=8u ng=1
xbias_release vdda 0 ibias_release bias_en bias_en_b pbias_release bias
vsettle_release settle_release_src 0 pwl(0 0 100n 0 100.1n {vdd})
rsettle_release settle_release_src settle_release 1.5k
xslice_release vdda 0 pbias_release node_release vref settle_release sample sample_b rst fire fire_b
+ q_release sense_slice
vrelease_fuse node_release release_fuse 0
xfuse_release release_fuse 0 0 rhigh w=1u l=13.42u

.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
* CURRENT AGAINST NODE
let step = 0.02
let stop = vdd + step/2
dc vfuse 0 $&stop $&step
let weak = i(vfuse)
let nodes = v(fuse)
alter vsettle dc = 0
dc vfuse 0 $&stop $&step
let strong = i(vfuse)
let n = 0
while n < length(dc1.nodes)
  let v_point = dc1.nodes[n]
  let i_weak = dc1.weak[n]
  let i_strong = strong[n]
  echo "curve $&n $&v_point $&i_weak $&i_strong"
  let n = n + 1
end

* NODE CAPACITANCE
* The node settles from the strong level with the fuse resistance times its capacitance. The
* resistance is read at the end from the fuse's own current.
alter vsettle dc = $&vdd
tran 0.02n 200n
meas tran v_start find v(node_release) at=100n
meas tran v_end find v(node_release) at=199n
let v_tenth = v_end + 0.1*(v_start - v_end)
meas tran t_tenth when v(node_release)=$&v_tenth fall=1 from=100n
meas tran i_end find i(vrelease_fuse) at=199n
echo "release $&v_start $&v_end $&t_tenth $&i_end"
.endc
.end
