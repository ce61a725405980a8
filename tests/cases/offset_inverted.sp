Offset measurement against an inverted comparator
* A latch whose output is inverted gives the bisection a trip point all the same. The bench's end
* check must refuse it, so ends_right must read 0 and no offset is printed.
.param vfuse=0.25 vref=0.25 level=0
.csparam vdd={vdd}
.csparam vref_level={vref}
.csparam level={level}

vfuse fuse 0 {vfuse}
vvref vref 0 {vref}

* INVERTED COMPARATOR
bq q 0 v={vdd*0.5*(1-tanh(2000*(v(fuse)-v(vref)-5e-3)))}
rq q 0 1meg

.include ../../benches/offset.inc
.end
