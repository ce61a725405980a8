Lomtrim power-up read of the test pattern, waveforms for the datasheet
.include ../../benches/pattern.inc
.include ../../benches/harness.inc
.param tstop=1.52u

.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
save v(clk) v(pg) v(xdut.settle) v(xdut.sample) v(xdut.fire) v(sen) v(sout) v(valid) v(cal_fail)
save v(xdut.xcore.vref) v(fuse0) v(fuse1) v(fuse3) v(xdut.xcore.fuse_rb) v(xdut.xcore.fuse_ri)
set xtrtol=7
run
linearize
wrdata read_waves.txt v(pg) v(xdut.settle) v(xdut.sample) v(xdut.fire) v(sen) v(sout) v(valid) v(xdut.xcore.vref) v(fuse0) v(fuse1) v(fuse3) v(xdut.xcore.fuse_rb) v(xdut.xcore.fuse_ri)
meas tran t_valid when v(valid)=$&vdhalf rise=1
.endc
.end
