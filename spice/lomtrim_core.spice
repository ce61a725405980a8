* Lomtrim analog core: ten sense slices, replica fuses, ladder, mux, shift chain and control buffers
.subckt lomtrim_core vdda vssa vddd vssd ibias clk pg fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 sout q_ri q_rb
+ bias_en_i settle_i code0_i code1_i code2_i code3_i over_i sample_i rst_b_i fire_i load_i shift_en_i clr_b_i

* CONTROL BUFFERS
* The code and over buffers and the mux predecoder sit on a rail that is switched off in
* power-down, so that no mux gate holds the supply across its oxide while the bias is off.
xrail vdda vssa bias_en_b vdda_code rail_gate
xbuf_bias vdda vssa bias_en_i bias_en bias_en_b ctrl_buf
xbuf_settle vdda vssa settle_i settle settle_b ctrl_buf
xbuf_code0 vdda_code vssa code0_i code0 code0_b ctrl_buf
xbuf_code1 vdda_code vssa code1_i code1 code1_b ctrl_buf
xbuf_code2 vdda_code vssa code2_i code2 code2_b ctrl_buf
xbuf_code3 vdda_code vssa code3_i code3 code3_b ctrl_buf
xbuf_over vdda_code vssa over_i over over_b ctrl_buf
xbuf_sample vdda vssa sample_i sample sample_b ctrl_buf
xbuf_rst vdda vssa rst_b_i rst_b rst ctrl_buf
xbuf_fire vdda vssa fire_i fire fire_b ctrl_buf
xbuf_load vdda vssa load_i load load_b ctrl_buf
xbuf_shift vdda vssa shift_en_i shift_en shift_en_b ctrl_buf
xbuf_clr vdda vssa clr_b_i clr_b clr ctrl_buf

* BIAS AND REFERENCE
xbias vdda vssa ibias bias_en bias_en_b pbias bias
xladder vdda vssa bias_en_b t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tov ladder
xmux vdda vssa vdda_code t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tov
+ code0 code1 code2 code3 code0_b code1_b code2_b code3_b over over_b vref vref_mux

* SENSE SLICES
xslice0 vdda vssa pbias fuse0 vref settle_b sample sample_b rst fire fire_b q0 sense_slice
xslice1 vdda vssa pbias fuse1 vref settle_b sample sample_b rst fire fire_b q1 sense_slice
xslice2 vdda vssa pbias fuse2 vref settle_b sample sample_b rst fire fire_b q2 sense_slice
xslice3 vdda vssa pbias fuse3 vref settle_b sample sample_b rst fire fire_b q3 sense_slice
xslice4 vdda vssa pbias fuse4 vref settle_b sample sample_b rst fire fire_b q4 sense_slice
xslice5 vdda vssa pbias fuse5 vref settle_b sample sample_b rst fire fire_b q5 sense_slice
xslice6 vdda vssa pbias fuse6 vref settle_b sample sample_b rst fire fire_b q6 sense_slice
xslice7 vdda vssa pbias fuse7 vref settle_b sample sample_b rst fire fire_b q7 sense_slice
xslice_ri vdda vssa pbias fuse_ri vref settle_b sample sample_b rst fire fire_b q_ri sense_slice
xslice_rb vdda vssa pbias fuse_rb vref settle_b sample sample_b rst fire fire_b q_rb sense_slice

* REPLICA FUSES
* Nominal 200 ohm and 20 kohm at 27 C on typical resistors. They share the data fuses' material,
* so both track the resistor corner and temperature.
xfuse_ri fuse_ri vssa vssa rsil w=1u l=27.83u
xfuse_rb fuse_rb vssa vssa rhigh w=1u l=13.42u

* SHIFT CHAIN
* sout leaves from stage 0 (d0 first), shifted to the logic supply like every other output.
* The serial input of stage 9 is tied low.
xphase vdda vssa clk shift_en pg phi1 phi1_b phi2 phi2_b phase_gen
xstage0 vdda vssa s1 q0 load load_b clr phi1 phi1_b phi2 phi2_b s0 shift_stage
xstage1 vdda vssa s2 q1 load load_b clr phi1 phi1_b phi2 phi2_b s1 shift_stage
xstage2 vdda vssa s3 q2 load load_b clr phi1 phi1_b phi2 phi2_b s2 shift_stage
xstage3 vdda vssa s4 q3 load load_b clr phi1 phi1_b phi2 phi2_b s3 shift_stage
xstage4 vdda vssa s5 q4 load load_b clr phi1 phi1_b phi2 phi2_b s4 shift_stage
xstage5 vdda vssa s6 q5 load load_b clr phi1 phi1_b phi2 phi2_b s5 shift_stage
xstage6 vdda vssa s7 q6 load load_b clr phi1 phi1_b phi2 phi2_b s6 shift_stage
xstage7 vdda vssa s8 q7 load load_b clr phi1 phi1_b phi2 phi2_b s7 shift_stage
xstage8 vdda vssa s9 q_ri load load_b clr phi1 phi1_b phi2 phi2_b s8 shift_stage
xstage9 vdda vssa vssa q_rb load load_b clr phi1 phi1_b phi2 phi2_b s9 shift_stage
xshift_sout vdda vssa vddd vssd s0 sout level_shift

* WIRE LOADS
* Every net between the drawn cells, from the floorplan of the core (layout/floorplan.tcl).
.include lomtrim_wires.spice
.ends lomtrim_core
