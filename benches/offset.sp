Sense slice input-referred offset, trip point found by bisection
.param vfuse=0.25 vref=0.25
.csparam vdd={vdd}
.csparam vref_level={vref}

* SUPPLY AND BIAS, DISABLED
vdda vdda 0 {vdd}
iref vdda nref 10u
xmref nref nref 0 0 sg13_lv_nmos w=4u l=8u ng=1
xmsink ibias nref 0 0 sg13_lv_nmos w=4u l=8u ng=1
xbias vdda 0 ibias bias_en bias_en_b pbias bias

* FUSE SIDE AND REFERENCE
vfuse fuse_source 0 {vfuse}
rfuse fuse_source fuse 200
vvref vref_source 0 {vref}
rvref vref_source vref 10k
cvref vref 0 5f

* CONTROLS
* One decision: rst falls at 10 ns, sample is high from 20 to 40 ns, fire rises at 50 ns and q is read 20 ns later.
vbe be_source 0 0
rbe be_source bias_en 1.5k
vbeb beb_source 0 {vdd}
rbeb beb_source bias_en_b 1.5k
vsettle settle_source 0 {vdd}
rsettle settle_source settle_b 1.5k
vrst rst_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rrst rst_source rst 1.5k
vsample sample_source 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
rsample sample_source sample 1.5k
vsampleb sampleb_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd})
rsampleb sampleb_source sample_b 1.5k
vfire fire_source 0 pwl(0 0 50n 0 50.1n {vdd})
rfire fire_source fire 1.5k
vfireb fireb_source 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
rfireb fireb_source fire_b 1.5k

* SLICE AND THE NEXT STAGE
xslice vdda 0 pbias fuse vref settle_b sample sample_b rst fire fire_b q sense_slice
xloadp q_b q vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1
xloadn q_b q 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
save q

* BISECTION
* Eight steps over 128 mV leave a 0.5 mV interval. q = 1 means the fuse side is above the trip point.
let low = vref_level - 0.064
let high = vref_level + 0.064
let step = 0
while step < 8
  let middle = (low + high) / 2
  alterparam vfuse = $&middle
  reset
  tran 50p 70n
  meas tran q_end find v(q) at=69.9n
  if q_end gt vdd / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

let offset_mv = ((low + high) / 2 - vref_level) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
