Lomtrim powered-down current read back with a known load on vdda
* The reader stays powered down, so the windows hold the load and the reader's own leakage alone.
.include ../../benches/pattern.inc
.include ../../benches/standby.inc
.param tpg=1 tpg_off=2 clk_pulses=60 tstop=1.4u
.param t_valid_check=1.39u t_before=0.885u t_after=1.085u t_stopped=1.285u

* KNOWN LOAD
* About 100 nA at the slow corner, through its own ammeter.
vload vdda load_top 0
xload load_top vssa vssa rhigh w=0.5u l=2300u
.save i(vload)

.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
* READBACK ERROR
* The load current is static, so its plain average over each window is exact.
let errors = vector(3)
let k = 0
while k lt 3
  let t_start = starts[k]
  let t_end = t_start + t_window
  meas tran load_avg avg i(vload) from=$&t_start to=$&t_end
  let errors[k] = currents[k] - 1e9*load_avg
  let k = k + 1
end
let load_na = 1e9*load_avg
let worst = 0
let k = 1
while k lt 3
  if abs(errors[k]) gt abs(errors[worst])
    let worst = k
  end
  let k = k + 1
end
let readback_error_na = errors[worst]
print load_na readback_error_na
.endc
.end
