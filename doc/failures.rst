Design failures
===============

Each failure met while building the reader, with its cause and the fix. The runs named are
schematic simulations with signoff sim at the corner given.

Sense path
----------

- **Bias unit too narrow.** A 2u/2u diode unit needed 0.85 V of source-gate voltage at the slow
  corner and left 0.23 V on pbias for the enable switch and the sink. Cause: too little W/L for
  10 uA. Fix: 4u/2u, which leaves 0.35 V, with pbias still settled before the first decision while
  21 units hang on it.
- **Sampling gates injected too much charge.** With 0.5u/0.5u gates, opening them pulled n1 down
  by about 80 mV, and the fuse side (200 ohm) and the vref side (10 kohm) absorb that charge
  unequally, so the latch showed -7.2 mV of systematic offset at tt and -11.9 mV at fast. Fix:
  0.3u/0.5u gates, -2.75 mV at tt and -4.75 mV at fast.
- **Latch offset at the rb level.** With NMOS 1u/0.5u the latch showed 7.2 mV sigma at 0.55 V
  (slow, 30 samples), where the NMOS pair resolves first, against 3.8 mV at 0.1 V. Fix: NMOS 2u/1u,
  3.7 mV at 0.55 V on the schematic.
- **Drawn slice favoured n2 through its control tracks.** In the first layout the fire track ran
  beside n2's outer cross-coupling track, fire_b crossed the channel over n2's metal 2, and foot1
  returned beside n1's outer track. The extracted slice coupled fire 0.18 fF into n2 against
  0.05 fF into n1, and the feet 0.60 fF into n1 against 0.45 fF into n2. With the same mismatch
  seeds this moved every sample's offset by +2.6 to +6.9 mV, which hid the circuit's own negative
  offset (means of +0.1 to +5.2 mV over 30 samples). Fix: a twin fire track under the lower half
  with the feet below it, fire_b taken down both sides and joined under the feet, and both legs
  of the central crossing strapped in metal 1 and metal 2. Every control net now couples into n1
  and n2 within 6%, and the means lie between -1.1 and -3.9 mV, near the schematic's -0.25 to
  -5.75 mV at nominal.
- **Bench sink mirror too short.** A 1 um long sink let the weak current range from 18.5 to 23 uA
  as the ibias pin moved from 0.29 to 0.59 V across corners. Fix: 8 um long sink devices in every
  bench (19.0 to 20.4 uA).

Reference path
--------------

- **vref does not settle to 2 mV in 40 ns.** When sample opens, the ten latch nodes, reset to vssa,
  take their charge from the bus, and with the NMOS latch pair in inversion (n1 low, n2 at vref)
  that is about 25 fF each. With the 60 kohm ladder and the five-level tree the sampled vref sat up
  to 35 mV (tt), 52 mV (slow) and 41 mV (fast) from its tap, 108 to 136 mV low on the overrange tap,
  and 3.9 mV (tt) and 6.6 mV (slow) of it depended on the previous code. Cause: with a 30 kohm
  ladder the waveforms show the tap node itself pulled down by 140 mV at code 15, so the charge
  comes through the ladder's own Thevenin resistance, which only the ladder current sets, and the
  tree adds five gates in series. We tried, on copies of the ladder bench with ten slices at slow,
  one step at a time:

  - a two-level mux on the 60 kohm ladder, 20 ns of sample: 34 mV at code 15, 94 mV on the
    overrange tap;
  - the same with 40 ns of sample: 12 and 27 mV;
  - a 30 kohm ladder, 40 ns: 2.1 and 4.1 mV;
  - a 15 kohm ladder, 40 ns: 0.3 and 0.8 mV.

  Fix: the 15 kohm ladder (80 uA at tt, within the mean-current budget), the two-level mux and a
  five-cycle decision with sample open for 40 ns. valid moves from 1235 to 1435 ns.
- **Shared latch foot leaked between n1 and n2.** At fast the 15 kohm ladder still left 1.8 mV of
  static error that did not decay during sample. Cause: with one foot for both NMOS of the latch,
  the pair joins n1 and n2 through the foot while they sample, and at 105 C the device whose gate
  sits low leaks tens of nA from the bus into a low fuse node (or from a blown one into the bus), so
  the error follows the data. Fix: a foot for each side, which leaves each source floating behind an
  off device. The error fell to 0.7 mV.
- **Latch head charged from the bus near the overrange tap.** With the drawn slice the sampled
  vref at slow stayed 2.4 mV short on the overrange tap. Cause: with n1 low and n2 near 0.8 V the
  n2-side latch PMOS conducts, so the head node follows n2 and the bus charges it too, about 15 fF
  in the drawn slice against 4 fF in the schematic, and at 0.8 V on a 1.08 V supply only the
  sampling PMOS conducts (0.3u/0.5u, about 140 kohm at slow). Tying the dummies' gates to the rails
  in a copy of the extracted netlist changed nothing (2.3 mV). A 0.6u sampling PMOS gave 1.3 mV and
  a 1u one 1.06 mV at slow and 1.87 mV at ss, 1.08 V, 105 C. Fix: 1u, which also cancels more of
  the NMOS's injected charge (nominal offsets of -0.25 to -2.75 mV extracted, against -0.25 to
  -5.75 mV on the old schematic). The NMOS stays 0.3u, since a 0.6u one doubled the offset.
- **Ladder bench that never fired the latches.** The bench held fire low, so the latch heads sat
  wherever the reset left them, and its first step, code 15 from power-up, found a cold head and
  read 7.3 mV at ss, -40 C, bcs and fs, -40 C in the first run of the crossings. Neither happens in
  a read: the latches fire in every decision and the first high code comes after the ri search.
  Fix: the bench fires the latches in every step and begins with the ri search's codes.
- **Stale slice load in the ladder bench.** The bench first loaded the bus with a stand-in of ten
  2u/2u gates and 20 fF, copied from the plan rather than from the drawn slice (0.3u/0.5u gates,
  latch and buffers). It read 1.2 to 1.3 mV of history, which passed the row and hid the miss above.
  Fix: the bench instantiates ten sense_slice cells.
- **First mux too slow.** 1 um long gates with a PMOS twice the NMOS gave 66 mV of settling error
  and 3 mV of history. Cause: capacitance that adds no conductance at the low taps. Fix: 0.5 um
  gates, NMOS 4u and PMOS 2u.
- **Header leakage depends on the finger width.** The 15 kohm ladder needs four times the header
  width. One 80u/0.5u PMOS leaked 24 nA at ff, 1.32 V, 105 C in 20 um fingers and 46 nA in 5 um
  fingers, and two stacked 160u devices in 10 um fingers still leaked 47 nA. Fix: two stacked
  160u/0.5u devices in 40 um fingers, 8 nA, against 12 nA for the old 20u header.

Standby
-------

- **338 nA powered down at the fast corner.** A power-down operating point with one supply source
  for each instance showed 188 nA in the code and over buffers: they held the gates of the 0.5 um
  mux transmission gates at vdda over channels at vssa, and the gate leakage of that oxide at
  105 C is a few nA per square micrometre. Fix: the five buffers sit on a rail that a 4u/0.5u PMOS
  header (rail_gate) switches off with the bias. The rail then rests at 26 mV and the standby bench
  gives 154 nA at fast.
- **Standby windows before the current had settled.** The after window started about 150 ns after pg
  fell, where the charge drawn gave 17 nA at tt, four times the power-down operating point. Cause:
  the middle node of the ladder header, the switched code rail and the stack nodes of the buffers,
  which their inputs push below vssa as they fall, return only by leakage. The tail falls off over
  microseconds. Fix: the after window starts 3 us after pg falls, where it still reads 1.0 to 3.8 nA
  above the window before the read, and the before window moved to 0.885 us, past the tail of the
  mid-rail start.

Shift chain
-----------

- **Non-overlap of 3.7 ns at tt.** The delay pairs of the phase generator used 1 um long devices
  into MIM loads, which would have left about half of each clk half-period at the slow corner.
  Fix: minimum-length devices into the same loads, 1.4 ns at tt, 2.0 ns at slow and 1.06 ns at fast.

Controller and co-simulation
----------------------------

- **pg low from time zero never reset the co-simulated controller.** The Icarus interface writes 0
  to every input before any Verilog process runs, so a pg held low from the start is no edge, and
  rst and clr stayed low until the first clk edge (for ever with clk stopped). Fix: the d_cosim
  wrapper delays pg by 1 ps.
- **Margin pins left the synchroniser unconstrained.** The first constraints of the margin pins
  gave them a false path, as pg has, and the flow's timing session stopped: check_setup found the
  D pins of the margin synchroniser's first flops unconstrained. Unlike pg, which only clears
  flops, the margin pins feed D. Fix: an input budget of half the period on both pins, with no
  false path (flow/lomtrim_ctrl.sdc).
- **Margin pins taken on the edge that releases pg.** The first synchroniser flop of the margin
  pins was cleared by pg and saw the live pins at D, so a pg released next to a clk edge could
  leave it at its reset value while pg_meta rose, and a margin read then ran as a normal one
  with no flag (found in review, shown in Icarus with 0.2 ns of reset skew). Fix: its D is held
  at 00 until pg_meta is high, as every other flop sees its reset value on that edge, and the
  mode is taken in step 1.
- **Margin-low below the intact replica.** With a replica window of two or three codes and c_ri
  above 0, the lowered code reached c_ri, whose tap lies under ri, so ri read back 1 and
  cal_fail rose on a part that passes the other modes (codes 3 and 5, found in review). Fix:
  the lowered code stays at least one above c_ri.

Benches and simulator
---------------------

- **Margin bench stopped at slow.** The normal read of the margin pattern at slow, with the weak
  and damaged fuses at 0.54 and 0.36 of the blown replica, stopped with a time step too small at
  1.447 us, during the shift, and gave no figure; the same run at 0.52 and 0.35 had gone
  through, and the datasheet first quoted the stopped run's vref. With the same deck, abstol
  1e-13 A and vntol 1e-7 V ran through in the same 115 s, the Sparse solver in 156 s and a
  0.25 ns step limit in 130 s, each with the word right. Fix: the margin deck sets the tighter
  abstol and vntol. The other whole-circuit decks keep the harness's settings, since each change
  of them has moved such stops between runs before.

- **Time step capped by the print step.** ngspice limits its step to the tran print step, so
  ``tran 20p`` gave 74,645 points and a shift bench of 280 ns took 105 s. Fix: a print step of
  0.2 to 0.5 ns, since every source edge is a breakpoint anyway.
- **XSPICE devices tightened the time step of the whole circuit.** Any XSPICE device in a deck
  (here the bridges of the co-simulated controller) makes ngspice lower trtol from 7 to 1 for every
  device. A whole-circuit read at tt then took 2.1 CPU-minutes for 9,418 accepted and 2,246
  rejected time points, three quarters of it in the PSP model code. Fix: ``set xtrtol=7`` before
  each read and calibration run, which restores the analog default. The read takes 6,430 and 655
  points and 1.3 CPU-minutes, with the same codes, word and cal_fail and the windows within
  0.03 mV at every corner and with ripple. The standby bench keeps trtol at 1, because its idle
  currents moved by up to 15 nA.
- **KLU failed the operating point at the slow corner.** With KLU every node went to NaN in the
  transient operating point at ss, 1.08 V, -40 C. Fix: the default sparse solver.
- **reltol 1e-4 doubled the CPU time.** A whole-circuit read took 5.8 CPU-minutes at tt. With
  reltol 1e-3 (Gear kept) it takes about 3, and the calibration codes, window and word at tt agree
  to 0.02 mV.
- **Operating point lost at the slow corner.** Three runs at ss, 1.08 V, -40 C (an open ri replica,
  ripple at 180 degrees and two ripple stretch runs) stopped with "Transient op failed, timestep too
  small". In power-down many nodes hang only on off devices, whose leakage at -40 C is far below
  ngspice's tolerances. Fix: a 1 Tohm shunt on every node (rshunt), under 1 nA in all.
- **The co-simulated controller runs once a deck.** A second run after alterparam and reset found
  "This VVP simulation has already run and can not be reused", so the ripple polarities and the
  broken-replica cases are conditions of their own (ripple_phase plus 180, replica_case), one run
  each.
- **The leakage operating point loaded the co-simulated controller again.** The first standby deck
  with the synthesised controller kept the reader in the operating point after alterparam and reset,
  and the second load of the controller reported "mismatched XSPICE/co-simulator input counts:
  4/0", which voids the run. Fix: the harness leaves the reader out where reader=0, and the standby
  bench then leaves out the reader's mid-rail initial conditions as well.
- **Standby current averaged over the clock edges.** The standby windows averaged i(vsup_a) with
  ``meas avg`` while clk ran, and at tt and slow, where the reader draws a few nA or less, they read
  from -15.6 to +13.5 nA. Cause: ngspice gives each capacitive current by Gear's rule on its own
  steps, while ``meas avg`` integrates the samples with the trapezoidal rule, so part of the charge
  that each clk edge moves in and out of vdda through the phase generator's gates stays in the
  average. With the old timing it was -23 nA at tt, and it changes by several nA from one window to
  the next. With clk stopped both readings agree to 0.01 nA. Fix: a current-controlled source copies
  the supply current onto a 1 nF capacitor, which integrates it by the same rule, and each window
  reads the charge at its ends.
- **meas keeps seven digits.** After a read the charge meter holds about 0.4 nC, and a value read
  by ``meas find`` is rounded to 0.1 fC, which is 1 nA over a 100 ns window. Fix: each window reads
  a copy of the charge less its value at the window's start.
- **Control vectors lost between analyses.** A vector made with ``let`` after an analysis belongs
  to that analysis's plot and is gone after the next one, so the offset bench's search limits read
  as empty and ``alterparam`` failed. Vectors made before the first analysis live in the constant
  plot and keep their values. Fix: the bench makes every vector it carries across runs at the top.
- **Tiny figures taken for a missing prefix.** The ladder bench's settling figures at tt (0.05 mV)
  were refused by the sign-off as if printed without their unit's prefix. Fix: the bench lists them
  in as_printed, as it does its power-down current.
- **Comparison read as a redirect.** In ngspice control code, ``>`` inside ``let`` writes a file.
  Every comparison uses ``gt``.
- **Word decoded on the falling edges.** The harness clock rises at tclk/2 plus n periods, and
  the first decode sampled at n periods, so a correct circuit decoded as d0, d0, d1 to d8. This was
  found by review before the bench ran (R3-1). Fix: sample half a period later.
- **Model parameters matched with case on strings.** The chip model first read its parameter file
  with a ``case`` on the name, which Icarus 13 compares as vectors of different widths, so no line
  matched and the first model run stopped with no sense current curve. Fix: an if-else chain with
  string equality, and an unknown name stops the run.
- **$countones on an expression.** The model's read testbench counted bit errors as
  ``$countones(word ^ expected)``, which Icarus 13 gave as 1 and 3 for two equal words. Fix: the
  testbenches count the differing bits in a loop.
- **Controller image not found from a path with capitals.** The model bench first wrote the
  controller's d_cosim image into its calibration deck by its full path. ngspice lower-cases the
  strings of a .model line, so in a clone whose path held capitals the image could not be opened:
  the calibration at tt and fast stopped with no sample edge, and the one at slow hung until the
  bench's time limit. The bench had passed in a clone with a lower-case path. Fix: the bench
  copies every file that a deck names under the project's root into its run folder under a
  lower-case name, as the sign-off tool does for its own decks.

Drawn core
----------

These were met while drawing the ladder, the mux, the phase generator, the shift stage, the
buffers, the rail gate and the level shifter, and signing each off extracted.

- **Level shifter leaked 44 nA in power-down.** The first level shifter of sout used 1u/0.5u and
  0.5u/0.5u NMOS, and the standby bench read 199.2 nA at fast against 157.7 nA before (limit 200).
  Cause: long lv NMOS leak more than minimum-length ones in this kit (a lone 1u/0.5u NMOS draws
  25 nA off at ff, 105 C, a 0.5u/1u one still 13 nA), and two of them sat off across a supply.
  Fix: every NMOS that is off in power-down is a stack of two 1u/0.13u devices, and the PMOS that
  are off are 0.5u long. The cell now leaks 1.4 nA from vdda and 2.3 nA from vddd at fast, and it
  is faster (0.95 ns worst against 1.23 ns).
- **No EXTBlock in Magic's GDS of the ladder.** Magic computes the marker of the rppd units but
  leaves it out of ``gds write``, so the units would not be resistors. Fix: layout/shapes.tcl
  writes the marker as a small GDS cell of its own and places it read-only over the row
  (gds_marker).
- **Lowest ladder step 1.05% high with wire resistance.** The vssa label sat at the far end of the
  rail, so about 2.5 ohm of rail lay in series with the 235 ohm bottom half unit. Fix: a full-width
  metal 1 drop from that unit to the rail, with the label on it, which brings every step within
  0.22 to 0.31% without mismatch.
- **Drawn mux: implant and metal area.** A substrate tie drawn 0.30 um from the NMOS gates failed
  pSD.j, since Magic grows pSD by 0.03 um in the GDS, and the poly-contact landings in the gate
  channels were under the metal 1 minimum area. Fix: the tie moved up by 0.1 um, and each landing
  got its full area.
- **Mux row judged too early.** 40 ns after a code step vref still lay 23 mV off at slow, even
  with the schematic mux, because the ten slices' reset n2 nodes join the bus 20 ns after the step
  and their kick is still decaying. What the slices hold is vref when sample falls, so the block's
  row reads it there (1.22 mV at slow, limit 2 mV). The first decision of the bench is an unjudged
  one at code 8, as in a running search, since the cold first step read 8 mV off at slow.
- **MIM top plate open in the phase generator.** TopVia1 drawn as a 0.42 um square came out of
  Magic with no cut, since Magic writes that via with a 0.1 um border. Fix: the via and its metal 5
  island are drawn 0.62 um square. The same cell failed Act.c where a 2 um PMOS strip stepped down
  to a 1 um one at a shared contact, and M1.d and M2.b at lone via landings, each mended in place.
- **Overrange tap 2.08 mV short at a crossing.** ``make crossings`` on the extracted core read
  vref 2.08 mV from its tap at ss, 1.08 V, 105 C, wcs (row vref_settling, at most 2 mV), on both
  steps onto the overrange tap; the schematic netlists had given 1.87 mV. At tov (0.75 vdda) the
  NMOS of the overrange gate is off, and its 4u PMOS alone carried the step. Fix: that PMOS is 8u
  in two fingers, which brings the crossing to 1.47 mV (now a tap of code 15) and slow to 0.53 mV
  from 1.11.
- **Switched rail dips at a code step.** With its 10 fF estimate gone, the rail of the code
  buffers and the predecoder dips by 230 to 440 mV for about a nanosecond when every code line
  switches at once (15 to 0). It is back within 0.6 mV 10 ns after the step, when sample opens,
  which the rail gate's own row now holds (rail_recovery).
- **A row with an undrawn cell in its bench fails.** In a configuration of kind analog the sign-off
  tool fails every row whose bench holds a cell with ``layout = ""`` ("has no layout yet; met on
  the schematic"), so a block's own row could pass only once its neighbours were drawn. The
  blocks were signed off in the order that their neighbours landed.
- **Solver settings that changed the answer or stopped runs.** Of the settings tried to cut the CPU
  of a whole read, a charge tolerance of 1e-13 C moved c_rb from 10 to 11 at tt, and a trtol of 12
  stopped the run with a time reversal in the co-simulation's Icarus interface. Trapezoidal
  integration passed every read of the half-drawn core, but with the drawn shift stages the first
  CI run on a clean clone lost eleven whole-circuit runs to a time step too small (read at slow
  during the shift, ripple at tt and slow, window at tt with ibias 11.5 uA). Gear with reltol
  2e-3 then lost five (read, standby and calfail at slow, ripple at tt and slow), where 1e-3 had
  passed the same reads. None of these is used: every run keeps Gear and reltol 1e-3.
- **A longer step limit stopped a ripple run on a shift edge.** With a 5 ns step limit and KLU,
  the next CI run on a clean clone lost the 150 mV ripple run at slow, 60 degrees (a stretch row
  of the specification) to a time step too small at 1.369 us, on a clock edge of the shift, with
  every phase and stage node switching. The same run stopped at the same edge with 5 ns and Sparse,
  and with 1 and 2 ns and KLU, and passed with 0.5 ns and either solver (word right, window
  168.8 mV). Fix: the whole-circuit runs keep KLU with the 0.5 ns step limit. The NaN operating
  point with KLU at slow, above, did not come back in the two CI runs of 2026-12-23 with KLU,
  which both had the 1 Tohm shunt on every node.
- **A crossing read stopped on a shift edge.** In the first ``make crossings`` on the extracted
  core the read at fs, 1.08 V, -40 C with vddd at 1.32 V stopped with a time step too small at
  1.305 us, during the shift, with KLU, with Sparse and with gmin 1e-11. The same deck read the
  word right (window 122.9 mV) with a 0.25 ns step limit, and with trtol left at 1 (no
  ``xtrtol``), at 1.3 and 1.9 times the CPU. After the overrange PMOS grew, the same crossing ran
  through with the usual settings. Nothing in the circuit was changed for it; the shunt
  capacitance of the next item also lets the first deck run through.
- **Two 150 mV ripple runs at slow stopped while a latch fired.** The next CI run on a clean clone,
  with the wider overrange PMOS, lost the 150 mV ripple runs at slow, 0 and 120 degrees (stretch
  row read_ripple_150), to a time step too small at 0.849 us, while the latches of the sixth
  calibration decision regenerated. Sparse ran both through, and so did KLU with ``cshunt=1e-17``
  (10 aF from every node to ground), with windows of 171.2 and 156.6 mV and the right word. The
  whole-circuit runs now set ``cshunt=1e-17``, and the same option also ran through the crossing
  deck above and the 5 ns deck of the ripple run at slow, 60 degrees. It is not a cure: in the CI
  run on a clean clone with it, 0 and 120 degrees ran through but the 150 mV run at slow,
  60 degrees, stopped at 1.159 us, during the shift. Each change of the core or of the solver has
  moved these stops between the 150 mV runs at slow, so the stretch row read_ripple_150 stays in
  signoff/pending for that run. The same deck with Sparse in place of KLU, run outside CI, read
  every bit right (window 168.8 mV); the circuit reads right wherever the run completes.
- **Two threads a run.** The sign-off tool runs eight decks at once on the eight cores, and every
  deck but the co-simulation bench left ngspice at its default of two OpenMP threads, the second
  busy all through the run: a read took 1.6 to 2 times the CPU of one thread. Fix: every deck sets
  ``num_threads=1``, as the co-simulation bench did.
