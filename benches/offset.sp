Sense slice input-referred offset, trip point found by bisection
* level 0 holds vref at the vref parameter. level 1 first finds the blown replica's node at this
* corner (20 kohm of rhigh on its weak pair), where the rb decisions fall, and bisects there.
.param vfuse=0.25 vref=0.25 level=0
.csparam vdd={vdd}
.csparam vref_level={vref}
.csparam level={level}

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
iref vdda nref 10u
xmref nref nref 0 0 sg13_lv_nmos w=4u l=8u ng=1
xmsink ibias nref 0 0 sg13_lv_nmos w=4u l=8u ng=1
xbias vdda 0 ibias bias_en bias_en_b pbias bias

* BLOWN REPLICA
* Its own bias and weak pair, enabled only for the operating point that finds the rb level.
.param replica_on=0
xbias_rb vdda 0 ibias_rb rb_en rb_en_b pbias_rb bias
xmsink_rb ibias_rb nref 0 0 sg13_lv_nmos w=4u l=8u ng=1
vrb_en rb_en 0 {replica_on*vdd}
vrb_en_b rb_en_b 0 {vdd-replica_on*vdd}
xweak1_rb rb pbias_rb vdda vdda sg13_lv_pmos w=4u l=2u ng=1
xweak2_rb rb pbias_rb vdda vdda sg13_lv_pmos w=4u l=2u ng=1
xfuse_rb rb 0 0 rhigh w=1u l=13.42u

* FUSE SIDE AND REFERENCE
vfuse fuse_source 0 {vfuse}
rfuse fuse_source fuse 200
vvref vref_source 0 {vref}
rvref vref_source vref 10k
cvref vref 0 5f

* CONTROLS
* One decision as the controller runs it: rst falls at 10 ns, sample is high from 20 to 60 ns,
* fire rises at 70 ns and q is read 20 ns later.
vbe be_source 0 0
rbe be_source bias_en 1.5k
vbeb beb_source 0 {vdd}
rbeb beb_source bias_en_b 1.5k
vsettle settle_source 0 {vdd}
rsettle settle_source settle_b 1.5k
vrst rst_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rrst rst_source rst 1.5k
vsample sample_source 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
rsample sample_source sample 1.5k
vsampleb sampleb_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd})
rsampleb sampleb_source sample_b 1.5k
vfire fire_source 0 pwl(0 0 70n 0 70.1n {vdd})
rfire fire_source fire 1.5k
vfireb fireb_source 0 pwl(0 {vdd} 70n {vdd} 70.1n 0)
rfireb fireb_source fire_b 1.5k

* SLICE AND THE NEXT STAGE
xslice vdda 0 pbias fuse vref settle_b sample sample_b rst fire fire_b q sense_slice
xloadp q_b q vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1
xloadn q_b q 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.include offset.inc
.end
