Offset measurement against a comparator that trips 5 mV above vref
* The bisection of the offset bench must return +5 mV within half its 0.5 mV step, so a swapped
* sign or a factor of two fails the row.
.param vfuse=0.25 vref=0.25 level=0 trip_mv=5
.csparam vdd={vdd}
.csparam vref_level={vref}
.csparam level={level}

vfuse fuse 0 {vfuse}
vvref vref 0 {vref}

* KNOWN COMPARATOR
bq q 0 v={vdd*0.5*(1+tanh(2000*(v(fuse)-v(vref)-trip_mv*1e-3)))}
rq q 0 1meg

.include ../../benches/offset.inc

.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
let offset_error_mv = offset_mv - 5
print offset_error_mv
.endc
.end
