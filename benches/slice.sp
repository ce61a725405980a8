Bias and sense slice reading intact and blown fuses against four reference levels
.param blown=0 fuse_length=9.805u
.param level0=0.06 level1=0.15 level2=0.35 level3=0.9
.csparam vdd={vdd}

* SUPPLIES AND BIAS CURRENT
* Slice and bias have supplies of their own, for their power-down currents.
vdda vdda 0 {vdd}
vslice vdda_slice 0 {vdd}
vbias vdda_bias 0 {vdd}
iref vdda nref 10u
xmref nref nref 0 0 sg13_lv_nmos w=4u l=8u ng=1
xmsink ibias nref 0 0 sg13_lv_nmos w=4u l=8u ng=1
xbias vdda_bias 0 ibias bias_en bias_en_b pbias bias

* WEAK DEVICES OF THE OTHER NINE SLICES
.subckt weak_pair vdda vssa pbias
xweak1 drain pbias vdda vdda sg13_lv_pmos w=4u l=2u ng=1
xweak2 drain pbias vdda vdda sg13_lv_pmos w=4u l=2u ng=1
xfuse drain vssa vssa rsil w=0.5u l=13.52u b=0
.ends
xpair1 vdda 0 pbias weak_pair
xpair2 vdda 0 pbias weak_pair
xpair3 vdda 0 pbias weak_pair
xpair4 vdda 0 pbias weak_pair
xpair5 vdda 0 pbias weak_pair
xpair6 vdda 0 pbias weak_pair
xpair7 vdda 0 pbias weak_pair
xpair8 vdda 0 pbias weak_pair
xpair9 vdda 0 pbias weak_pair

* FUSE
* Lengths at w=0.5u for 150, 200 and 300 ohm (rsil) and 15, 20 and 30 kohm (rhigh) at tt and 27 C.
.if (blown == 1)
xfuse fuse 0 0 rhigh w=0.5u l={fuse_length} b=0
.else
xfuse fuse 0 0 rsil w=0.5u l={fuse_length} b=0
.endif

* REFERENCE
* The ladder comes up with the bias, and each decision sets its level on the rising edge after N0.
* The last level is the top of the range that the sampling gates must pass.
vvref vref_source 0 pwl(0 0 40n 0 40.1n {level0} 320n {level0} 320.1n {level1} 420n {level1} 420.1n {level2} 520n {level2} 520.1n {level3})
rvref vref_source vref 10k
cvref vref 0 5f

* CONTROLS
* Settle from 40 to 120 ns, release to 210 ns, then four decisions of 100 ns from N0 = 210 ns.
* In each, rst is high from N0 for 20 ns, sample from 30 to 70 ns, fire from 80 to 100 ns.
vbe be_source 0 pulse(0 {vdd} 40n 100p 100p 1u 2u)
rbe be_source bias_en 1.5k
vbeb beb_source 0 pulse({vdd} 0 40n 100p 100p 1u 2u)
rbeb beb_source bias_en_b 1.5k
vsettle settle_source 0 pulse({vdd} 0 40n 100p 100p 80n 2u)
rsettle settle_source settle_b 1.5k
vrst rst_source 0 pulse({vdd} 0 230n 100p 100p 80n 100n)
rrst rst_source rst 1.5k
vsample sample_source 0 pulse(0 {vdd} 240n 100p 100p 40n 100n)
rsample sample_source sample 1.5k
vsampleb sampleb_source 0 pulse({vdd} 0 240n 100p 100p 40n 100n)
rsampleb sampleb_source sample_b 1.5k
vfire fire_source 0 pulse(0 {vdd} 290n 100p 100p 20n 100n)
rfire fire_source fire 1.5k
vfireb fireb_source 0 pulse({vdd} 0 290n 100p 100p 20n 100n)
rfireb fireb_source fire_b 1.5k

* SLICE AND THE NEXT STAGE
xslice vdda_slice 0 pbias fuse vref settle_b sample sample_b rst fire fire_b q sense_slice
xloadp q_b q vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1
xloadn q_b q 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
save fuse vref q
compose kinds values 0 0 0 1 1 1
compose lengths values 9.805u 13.52u 20.95u 4.535u 6.08u 9.165u
let errors = 0
let index = 0

* FUSE VALUES
foreach name 150 200 300 15k 20k 30k
  let kind = kinds[index]
  let length = lengths[index]
  alterparam blown = $&kind
  alterparam fuse_length = $&length
  reset
  tran 100p 630n

* DECISIONS
* The fuse and reference are read just before sample falls, and q at the next N0.
* A q between 10 and 90% of the supply counts as wrong.
  let decision = 0
  while decision < 4
    let t_sample = 279.8n + 100n * decision
    let t_capture = 310n + 100n * decision
    meas tran v_fuse find v(fuse) at=$&t_sample
    meas tran v_ref find v(vref) at=$&t_sample
    meas tran v_q find v(q) at=$&t_capture
    let expected = v_fuse gt v_ref
    let got = v_q gt vdd / 2
    let solid = (v_q lt 0.1 * vdd) or (v_q gt 0.9 * vdd)
    let right = (expected eq got) and solid
    if right eq 0
      let errors = errors + 1
    end
    let fuse_mv = v_fuse * 1000
    let ref_mv = v_ref * 1000
    echo "decision: fuse $name ohm at $&fuse_mv mV, vref $&ref_mv mV, q $&got, right $&right"
    let decision = decision + 1
  end
  echo "fuse_mv_$name = $&fuse_mv"
  let index = index + 1
end
echo "errors = $&errors"

* POWER-DOWN CURRENT
* The operating point at 0 s is the powered-down state.
op
let i_off_na = -i(vslice) * 1e9
let i_bias_off_na = -i(vbias) * 1e9
echo "i_off_na = $&i_off_na"
echo "i_bias_off_na = $&i_bias_off_na"
.endc
.end
