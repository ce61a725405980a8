* Whole-circuit harness: supplies with ripple, clock, power-good, bias sink and the reader.
* The including deck sets the fuses (fuse0..fuse7 to vssa), the expected word e0..e7 and tstop.
.include ../spice/lomtrim.spice
.param tclk=20n tedge=100p tpg=35.3n tpg_off=1 clk_pulses=1e6
.param ripple_mvpp=0 ripple_phase=0 tstep=0.5n decode_word=1
* Data fuses that the sense window counts, every one unless a deck leaves its own fuse out.
.param spread0=1 spread1=1 spread2=1 spread3=1 spread4=1 spread5=1 spread6=1 spread7=1
.param vddd={vdd} ibias_ua=10 margin_mode=0

* SUPPLIES
* Ripple sits on vdda and vssa in antiphase, each with ripple_mvpp peak to peak.
vsup_a vdda_src 0 sin({vdd} {ripple_mvpp*0.5e-3} 100meg 0 0 {ripple_phase})
rsup_a vdda_src vdda 0.5
vsup_g vssa_src 0 sin(0 {-ripple_mvpp*0.5e-3} 100meg 0 0 {ripple_phase})
rsup_g vssa_src vssa 0.5
vsup_d vddd 0 {vddd}

* CLOCK AND POWER-GOOD
* Both come from the logic domain, so they swing to vddd.
vclk clk_src 0 pulse(0 {vddd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk} {clk_pulses})
rclk clk_src clk 50
vpg pg_src 0 pwl(0 0 {tpg} 0 {tpg+tedge} {vddd} {tpg_off} {vddd} {tpg_off+tedge} 0)
rpg pg_src pg 1k

* MARGIN MODE
* Static pins at the vddd level: margin_mode 0 reads normally, 1 raises VREF, 2 lowers it.
vmargin margin_src 0 {margin_mode > 0 ? vddd : 0}
rmargin margin_src margin 1k
vmargin_high margin_high_src 0 {margin_mode == 1 ? vddd : 0}
rmargin_high margin_high_src margin_high 1k

* BIAS GENERATOR (outside the IP)
* The chip's 10 uA sink, a mirror that keeps running while pg is low. Its reference current
* comes from a supply of its own, so vdda and vddd carry only the reader's own current.
vsup_ref vref_sup 0 {vddd}
iref vref_sup nref {ibias_ua*1u}
xref_diode nref nref vssa vssa sg13_lv_nmos w=4u l=8u ng=1
xref_sink ibias nref vssa vssa sg13_lv_nmos w=4u l=8u ng=1
* READER
* A deck that re-reads its circuit with alterparam and reset must leave the reader out
* (reader=0) there, because the co-simulated controller cannot be loaded twice in one run.
.param reader=1
.if (reader == 1)
xdut vdda vssa vddd 0 clk pg margin margin_high ibias fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7
+ sout sen valid cal_fail lomtrim
.endif

* PINS
* Trim bank input and wiring on each output.
csout sout 0 10f
csen sen 0 10f
cvalid valid 0 10f
ccal cal_fail 0 10f

* SOLVER
* A whole-circuit run spends its time in the transistor models, once for every Newton iteration.
* Each deck sets one thread, and KLU factors the matrix: a read at fast on the extracted core took
* 107 CPU-s where the Sparse solver with ngspice's default two threads took 169. The step limit
* stays at 0.5 ns: at 1, 2 and 5 ns with KLU, and at 5 ns with Sparse, the 150 mV ripple run at
* slow, 60 degrees, stops with a time step too small on a clock edge of the shift.
* cshunt puts 10 aF from every node to ground. Without it two 150 mV ripple runs at slow stopped
* with a time step too small while a latch fired; with it they ran through with the same word,
* but the run at 60 degrees then stopped in the shift, which signoff/pending lists.
.param tmax=0.5n
.option klu cshunt=1e-17
.tran {tstep} {tstop} 0 {tmax}
.csparam tclk={tclk} tedge={tedge} vhalf={vdd/2} vdhalf={vddd/2} tstop={tstop} decode_word={decode_word}
.csparam e0={e0} e1={e1} e2={e2} e3={e3} e4={e4} e5={e5} e6={e6} e7={e7}
.csparam spread0={spread0} spread1={spread1} spread2={spread2} spread3={spread3}
.csparam spread4={spread4} spread5={spread5} spread6={spread6} spread7={spread7}
