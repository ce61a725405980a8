On-conductance of the vref_mux gates from 0 to 0.9 V

* SUPPLIES
vdda vdda 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* DEVICE UNDER TEST
* Every input carries the swept level, so the only current is the one through the selected path.
xmux vdda 0 vdda tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap
+ code0 code1 code2 code3 code0_b code1_b code2_b code3_b over over_b vref vref_mux

* CODE 5: TAP GATE OF t5 AND GROUP GATE OF group1
rc0 hi code0 1.5k
rc1 lo code1 1.5k
rc2 hi code2 1.5k
rc3 lo code3 1.5k
rc0b lo code0_b 1.5k
rc1b hi code1_b 1.5k
rc2b lo code2_b 1.5k
rc3b hi code3_b 1.5k
rov lo over 1.5k
rovb hi over_b 1.5k

* TEST SOURCES
* vref is held 1 mV under the taps, so i(vprobe) / 1 mV is the path conductance.
vin tap 0 0
vprobe tap vref 1m

.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
save tap vref vdda xmux.group1 vprobe#branch
dc vin 0 0.9 0.01

let ipath = -i(vprobe)
let g_tap_gate = ipath / (v(tap) - v(xmux.group1))
let g_group_gate = ipath / (v(xmux.group1) - v(vref))
let g_path = ipath / (v(tap) - v(vref))

let g_tap_us = vecmin(g_tap_gate) * 1e6
let g_group_us = vecmin(g_group_gate) * 1e6
let g_min_us = g_tap_us
if g_group_us lt g_min_us
  let g_min_us = g_group_us
end
print g_tap_us
print g_group_us
let r_max_kohm = 1e-3 / vecmin(g_path)
let below_top_tap = v(tap) le 15.5 / 32 * v(vdda)
let r_taps_kohm = vecmax(below_top_tap / g_path) * 1e-3
print g_min_us
print r_max_kohm
print r_taps_kohm
.endc

.end
