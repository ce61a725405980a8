Bias block: weak pair current of the slices against the chip's bias current
.param ibias_ua=10
.csparam ibias_ua={ibias_ua}

* SUPPLIES AND BIAS SINK
* The chip's sink, an 8 um long mirror as in the reader's benches, with its reference from a
* supply of its own.
vdda vdda 0 {vdd}
vref_sup vref_sup 0 {vdd}
iref vref_sup nref {ibias_ua*1u}
xmref nref nref 0 0 sg13_lv_nmos w=4u l=8u ng=1
xmsink ibias nref 0 0 sg13_lv_nmos w=4u l=8u ng=1

* ENABLE
vbe be_source 0 pulse(0 {vdd} 20n 100p 100p 1u 2u)
rbe be_source bias_en 1.5k
vbeb beb_source 0 pulse({vdd} 0 20n 100p 100p 1u 2u)
rbeb beb_source bias_en_b 1.5k
xbias vdda 0 ibias bias_en bias_en_b pbias bias

* SLICES
* All ten slices hang on pbias as in the core, with the strong devices off and the latches idle.
* Slice 0 reads an intact fuse (200 ohm) and slice 9 a blown one (20 kohm), each through an ammeter.
vref_level vref_src 0 0.2
rref vref_src vref 10k
vidle_low idle_low 0 0
vidle_high idle_high 0 {vdd}
xslice0 vdda 0 pbias fuse0 vref idle_high idle_low idle_high idle_low idle_low idle_high q0 sense_slice
xslice1 vdda 0 pbias fuse1 vref idle_high idle_low idle_high idle_low idle_low idle_high q1 sense_slice
xslice2 vdda 0 pbias fuse2 vref idle_high idle_low idle_high idle_low idle_low idle_high q2 sense_slice
xslice3 vdda 0 pbias fuse3 vref idle_high idle_low idle_high idle_low idle_low idle_high q3 sense_slice
xslice4 vdda 0 pbias fuse4 vref idle_high idle_low idle_high idle_low idle_low idle_high q4 sense_slice
xslice5 vdda 0 pbias fuse5 vref idle_high idle_low idle_high idle_low idle_low idle_high q5 sense_slice
xslice6 vdda 0 pbias fuse6 vref idle_high idle_low idle_high idle_low idle_low idle_high q6 sense_slice
xslice7 vdda 0 pbias fuse7 vref idle_high idle_low idle_high idle_low idle_low idle_high q7 sense_slice
xslice8 vdda 0 pbias fuse8 vref idle_high idle_low idle_high idle_low idle_low idle_high q8 sense_slice
xslice9 vdda 0 pbias fuse9 vref idle_high idle_low idle_high idle_low idle_low idle_high q9 sense_slice

* FUSES
* 200 ohm and 20 kohm at 27 C on typical resistors, the replicas' lengths.
vmeas0 fuse0 fuse0_meas 0
xfuse0 fuse0_meas 0 0 rsil w=1u l=27.83u
vmeas9 fuse9 fuse9_meas 0
xfuse9 fuse9_meas 0 0 rhigh w=1u l=13.42u
xfuse1 fuse1 0 0 rhigh w=1u l=13.42u
xfuse2 fuse2 0 0 rsil w=1u l=27.83u
xfuse3 fuse3 0 0 rhigh w=1u l=13.42u
xfuse4 fuse4 0 0 rsil w=1u l=27.83u
xfuse5 fuse5 0 0 rhigh w=1u l=13.42u
xfuse6 fuse6 0 0 rsil w=1u l=27.83u
xfuse7 fuse7 0 0 rhigh w=1u l=13.42u
xfuse8 fuse8 0 0 rsil w=1u l=27.83u

.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
save v(pbias) i(vmeas0) i(vmeas9) i(vref_sup)
tran 0.5n 300n

* MIRROR RATIO
* Read 200 ns after the enable, where the slices read their fuses. Each weak pair is two diode
* units, so it carries twice the bias current.
meas tran i_intact find i(vmeas0) at=220n
meas tran i_blown find i(vmeas9) at=220n
meas tran v_pbias find v(pbias) at=220n
let ratio_intact = i_intact / (ibias_ua * 1u)
let ratio_blown = i_blown / (ibias_ua * 1u)
let error_intact = abs(ratio_intact / 2 - 1) * 100
let error_blown = abs(ratio_blown / 2 - 1) * 100
let ratio_error_pct = max(error_intact, error_blown)
print ratio_intact ratio_blown v_pbias
print ratio_error_pct
.endc
.end
