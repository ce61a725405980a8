Off-current of each lv device kind per micrometre of width
* nmos drains at vdd and pmos drains at 0, every gate off; each device is 1 um wide
vd d 0 {vdd}
vsp sp 0 {vdd}

* NMOS
xn013 dn013 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vn013 d dn013 0
xn018 dn018 0 0 0 sg13_lv_nmos w=1u l=0.18u ng=1
vn018 d dn018 0
xn030 dn030 0 0 0 sg13_lv_nmos w=1u l=0.3u ng=1
vn030 d dn030 0
xn050 dn050 0 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
vn050 d dn050 0
xn100 dn100 0 0 0 sg13_lv_nmos w=1u l=1u ng=1
vn100 d dn100 0
xn013s dn013s 0 ns 0 sg13_lv_nmos w=1u l=0.13u ng=1
xn013t ns 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vn013s d dn013s 0

* PMOS
xp013 dp013 sp sp sp sg13_lv_pmos w=1u l=0.13u ng=1
vp013 dp013 0 0
xp018 dp018 sp sp sp sg13_lv_pmos w=1u l=0.18u ng=1
vp018 dp018 0 0
xp030 dp030 sp sp sp sg13_lv_pmos w=1u l=0.3u ng=1
vp030 dp030 0 0
xp050 dp050 sp sp sp sg13_lv_pmos w=1u l=0.5u ng=1
vp050 dp050 0 0
xp100 dp100 sp sp sp sg13_lv_pmos w=1u l=1u ng=1
vp100 dp100 0 0
xp200 dp200 sp sp sp sg13_lv_pmos w=1u l=2u ng=1
vp200 dp200 0 0

.control
* One thread a run: ngspice by default runs two, for 1.6 times the CPU and a fifth less wall time.
set num_threads=1
op
let ioff_n013_na = i(vn013)*1e9
let ioff_n018_na = i(vn018)*1e9
let ioff_n030_na = i(vn030)*1e9
let ioff_n050_na = i(vn050)*1e9
let ioff_n100_na = i(vn100)*1e9
let ioff_n013_stack_na = i(vn013s)*1e9
let ioff_p013_na = i(vp013)*1e9
let ioff_p018_na = i(vp018)*1e9
let ioff_p030_na = i(vp030)*1e9
let ioff_p050_na = i(vp050)*1e9
let ioff_p100_na = i(vp100)*1e9
let ioff_p200_na = i(vp200)*1e9
print ioff_n013_na ioff_n018_na ioff_n030_na ioff_n050_na ioff_n100_na ioff_n013_stack_na
print ioff_p013_na ioff_p018_na ioff_p030_na ioff_p050_na ioff_p100_na ioff_p200_na
.endc
.end
