Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete
cases by hand and ran no simulation. The table keeps each fault they could show, what we changed,
and the run that now covers it. A second set of cases, read from the plan and the specification
later, is in the second table. Cases found while building are at the end.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Load into the stage and then shift ten times inside a ten-edge sen window: the trim bank
       gets d1 to rb and the serial input, and d0 is lost.
     - serious
     - q loads straight into the slave node, so sout = d0 before the first sen edge. Nine shifts
       fall in the clk-low halves between the ten edges.
     - Benches read and shift decode sout at the rising clk edges while sen is high. d0 of the test
       pattern is 1 and the serial input of the chain is tied low.
   * - DR-2
     - An open blown replica pulls its node to vdda. The search returns 15, VREF sits at a quarter
       of the supply, blown fuses under about 26 kohm read intact and cal_fail stays low.
     - serious
     - One more decision of rb against an overrange tap at 24/32 of the supply. Above it, cal_fail
       rises.
     - Bench calfail: rb open, rb shorted and ri open in one run, each of which must raise cal_fail
       (row calfail_cases, every corner). The controller testbench covers the same three cases.
   * - DR-3
     - With pg low the enable switch opens, the chip keeps sinking 10 uA, the ibias pin falls below
       vssa and the 10 uA is drawn from vdda in reverse.
     - serious
     - The bias block ties the ibias pin to vssa through an NMOS while it is off.
     - Bench standby, with the chip's sink as a transistor mirror that keeps running.
   * - DR-4
     - At ff, 1.32 V, 105 C the buffers on vdda alone leak about 170 nA.
     - serious
     - Every gate that is static in power-down is built for leakage. The budget rests on the
       off-current per micrometre simulated for each device kind (bench leakage, see the leakage
       notes in the datasheet). That run showed that long-channel lv NMOS leak more than minimum ones,
       so the static NMOS are minimum length or stacked and the static PMOS are 0.5 um or longer.
     - Bench standby (row standby_current) and bench leakage.
   * - DR-5
     - At 5 CPU-minutes a run, the whole-circuit runs alone exceed the CI time.
     - serious
     - Whole-circuit runs stop shortly after valid, the offset bisection runs inside one ngspice run,
       and the CPU time of each bench is recorded.
     - CPU times from the CI log, recorded in the datasheet.
   * - DR-6
     - At ss, 1.08 V, -40 C short-channel transmission gates pass nothing between about 0.45 and
       0.6 V, so trials of the top taps keep the old node levels and the search returns 15.
     - serious
     - Long-channel sampling and mux gates, sized from an on-conductance sweep at that corner.
     - Bench conductance (row gate_conductance, every corner).
   * - DR-7
     - fire on a falling edge and capture on the next rising edge leave no time for the latch at
       the slow corner, and a metastable q can reach the code register and cal_fail differently.
     - moderate
     - q is captured 20 ns after fire by one flop per q input, and only that flop feeds the logic.
     - Benches window and read at the slow corner; the controller testbench.
   * - DR-8
     - After the shift both phases rest low and every chain node floats while pg stays high.
     - moderate
     - Both nodes of every stage are cleared whenever neither load nor shift is active, sout is held
       low outside the word, and the latch nodes are held at vssa in power-down.
     - Bench standby starts the dynamic nodes at mid-rail.
   * - DR-9
     - A clock that keeps running in power-down toggles the phase generator's gates.
     - moderate
     - clk enters gates that are held by shift_en and pg.
     - Bench standby, with clk running and with clk stopped.
   * - DR-10
     - Ten latch nodes at a rail join the vref bus at sample, and the error left after 20 ns
       depends on how many slices read 0.
     - moderate
     - n1 and n2 are reset to vssa before every sample, and vref has 40 ns to settle.
     - Bench window, with all ten slices on the bus; bench ladder, with ten slices on the bus
       (row vref_history). The part that depends on the previous code is 3.9 mV at tt and 6.6 mV at
       slow, over the 2 mV of that row, so the fix is incomplete and the row is pending.
   * - DR-11
     - With taps at (k + 1)/32 the worst window is 45 mV, and 31 mV with a 3 sigma latch offset.
     - moderate
     - Taps at (k + 0.5)/32.
     - Bench window at the three corners; bench ladder checks every tap.
   * - DR-12
     - The analog blocks stay on until done, so the mean current is 323 uA, not 271 uA.
     - minor
     - Bias, ladder and sense devices turn off after the read decision. The latches hold q for the
       load.
     - Bench blank (row mean_current).

Residual risk, not designed out: a partly open replica (say 40 kohm) raises VREF without reaching
the overrange tap, and blown data fuses near 15 kohm can then read intact at the fast corner. The
specification provides two replicas only.

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The ripple bench is phase-locked to the clock. Decisions fall a whole number of ripple periods
       apart, so calibration and read see the same ripple phase and calibration absorbs the error
       that real, unlocked ripple would cause.
     - serious
     - The ripple bench clocks at 48.5 MHz (20.625 ns), so the read decision falls 16.5 ripple
       periods after the last rb decision. Each locked phase is run in both polarities and the worse
       word counts. valid_time keeps 50 MHz.
     - Bench ripple (rows read_ripple and read_ripple_150).

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B-1
     - The plan sets the next trial code on the falling edge that captures q. Only the capture flop
       may see q (DR-7), so the code register would use the previous decision's result.
     - serious
     - A decision takes four cycles. q is captured on a falling edge, the next code is set on the
       following rising edge, and sample opens one cycle later. Power-good to valid is 62 cycles
       (1240 ns at 50 MHz).
     - Controller testbench (cycle counts) and bench read (row valid_time).

Review of the four-cycle decision
---------------------------------

B-1 changes the sequence, so it was reviewed in the same way: a reviewer who had no part in it
read the requirements, the plan and the change, and worked cases through the RTL, the shift
stage, the phase generator and the benches. Sequence races, ripple phase, mean current,
power-down, valid time, metastability of q, the load edge and the tenth sen edge were checked and
found sound. Two faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The whole-circuit benches sampled sen and sout at n times tclk, which are the falling clk
       edges of the harness clock. Shifts happen after the falling edge, so the bench decoded d0,
       d0, d1 to d8 from a correct circuit (shown in Icarus with the RTL and a behavioural chain).
     - serious
     - The decode samples at the rising edges, tclk/2 plus half an edge after each period start.
     - Benches read, read_inverse and ripple.
   * - R3-2
     - The plan's CPU budget counts 26 whole-circuit runs of 1.1 us. The benches now simulate about
       84 us in all, about 200 CPU-minutes with the other benches.
     - minor
     - Whole-circuit runs stop about 40 ns after valid, and the CPU time of every bench is recorded
       from CI.
     - CPU times in the datasheet.

Review of the first circuit
---------------------------

A reviewer who had no part in the design read the landed netlists, benches and waveforms, ran two
block benches, and checked the findings on a slow-corner read with the reference and latch nodes
saved. Each finding has a table of its own. The figures named in them are from the CI run on a
clean clone, with the extracted slice and bias block, unless the table says otherwise.

R4-1
~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - No row checked that cal_fail stays low on a good part. An overrange tap drawn at 17/32 would
       raise cal_fail on every good part at slow, where rb sits at 551 mV, and still pass every row.
   * - Severity
     - serious
   * - Fix
     - Rows on cal_failed, at most 0, on every bench that reads a good part and at every corner it
       runs: read_calibrates, read_inverse_calibrates, blank_calibrates, window_calibrates,
       window_mismatch_calibrates and ripple_calibrates (80 mV, both polarities). The window run
       stops after the read decision, so its figure covers the overrange and code-distance checks.
   * - Covered by
     - Those rows in CI, every one 0.

R4-2
~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - When sample opened, the ten n2 nodes, reset to vssa, pulled the bus down by 123 mV at code 15
       (slow), and at sample close vref was still 21 mV low at code 15, 12 mV at code 12, 1 mV at
       the read code 7 and 37 mV on the overrange tap. The search and the read sample different
       codes, so calibration cannot absorb it. At fast rb sits 10 to 12 mV below tap 6, and a small
       error moves c_rb from 5 to 6 and cuts the window from 89 to about 48 mV.
   * - Severity
     - serious
   * - Fix
     - The charge comes from the ladder taps, whose Thevenin resistance is set by the ladder
       current, so the ladder went from 60 to 15 kohm (80 uA at tt) behind a stacked 2 x 160u/0.5u
       header that leaks 8 nA at fast. The five-level tree became two levels with a predecoder on
       the switched rail, and a decision takes five cycles, so sample is open for 40 ns. Each step
       was simulated on the ladder bench with ten slices (the record is in the design failures).
       A shared latch foot joined n1 and n2 through the NMOS pair while they sampled, and at fast
       its leakage moved vref by up to 1.8 mV with the data. The two sides now have feet of their
       own. Near the overrange tap only the sampling PMOS conducts, and it now is 1u wide (see the
       design failures). The ladder bench fires the latches in every step, as a decision does. The
       stretch row window_slip reports the window against the settled tap one code above the read
       code.
   * - Covered by
     - Rows vref_settling and vref_history (bench ladder, at most 2 mV each, every corner):
       settling error 0.42, 1.06 and 0.55 mV and history 0.16, 0.23 and 0.49 mV at tt, slow and
       fast, and at most 1.87 mV at the nine crossings. Stretch row window_slip (bench window):
       56.7, 131.4 and 49.0 mV at tt, slow and fast.

R4-3
~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - The offset was measured at 0.25 V only. At 0.55 V, where the rb decisions fall at slow and the
       NMOS pair takes over, 30 samples gave 7.21 mV sigma on the schematic. The bisection never
       checked its ends, so an inverted or stuck latch gave a sigma near zero.
   * - Severity
     - moderate
   * - Fix
     - The latch NMOS went from 1u/0.5u to 2u/1u (3.7 mV sigma at 0.55 V, slow, schematic). The
       bench first checks that q is 0 with the fuse side 64 mV below the reference and 1 with it
       64 mV above, and prints offset_mv only then. Level 1 of the bench finds the blown replica's
       node at the corner (402, 559 and 259 mV at tt, slow and fast) and bisects there.
   * - Covered by
     - Rows offset_low (vref 0.1 V) and offset_rb (the rb level), 30 samples at every corner on the
       extracted slice, at most 6 mV, in the slice's own configuration: 2.31, 2.16 and 2.99 mV and
       2.45, 3.36 and 2.78 mV at tt, slow and fast. latch_offset on the extracted slice: 2.30 mV.
       The measurement itself has two short tests in CI on behavioural comparators: one that trips
       5 mV above vref must read +5 mV within 0.5 mV (row offset_measure_known, -0.25 mV), and an
       inverted one must fail the end check (row offset_measure_inverted).

R4-4
~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - Ripple was not common mode between the fuse node and vref: at fast, 80 mV of ripple left
       25.9 mV of window (60 degrees) and 150 mV left 6.5 mV, and the 60 degree grid could miss a
       worse phase.
   * - Severity
     - moderate
   * - Fix
     - The bus now sees the tap through two gates and a quarter of the old ladder resistance, so it
       follows the ladder within the ripple period instead of lagging it. The ladder spans vdda to
       vssa by design, so the share of the supply difference that each tap carries remains, and
       calibration tracks it at low frequency. The opposite polarity at 150 mV is a stretch row,
       and ``make ripple-sweep`` runs twelve phases at fast, 80 and 150 mV, outside CI.
   * - Covered by
     - Rows read_ripple, read_ripple_opposite, read_ripple_150 and read_ripple_150_opposite, every
       word right. The smallest window in CI was 82.2 mV at 80 mV and 45.7 mV at 150 mV (fast,
       240 degrees, where c_rb moved to 6). The sweep of twelve phases, in the datasheet, gave
       53.0 mV at 80 mV (270 degrees).

R4-5
~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - rst and clr sat high at the vddd level in power-down, into ctrl_buf PMOS on vdda. One
       ctrl_buf at fast draws 320 nA with its input at 1.08 V and vdda at 1.32 V.
   * - Severity
     - moderate
   * - Fix
     - Every controller output is low in power-down. The latch reset and the chain clear leave the
       controller active low (rst_b, clr_b) and ctrl_buf inverts them in the core. The bench's
       controller bridge now drives the vddd level.
   * - Covered by
     - Row standby_unequal_supplies (vddd 1.08 V, vdda 1.32 V, fast): 157.7 nA, the same as with
       equal supplies. The controller testbench checks every output in power-down.

R4-6
~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - The standby figure carried about 20 nA of error and read negative at tt and slow, which
       as_printed hid.
   * - Severity
     - moderate
   * - Fix
     - meas avg integrated the supply current by the trapezoidal rule while ngspice gives each
       capacitive current by Gear's rule, so part of the charge of every clk edge stayed in the
       average. A current-controlled source now copies the current onto a 1 nF capacitor and each
       window reads the charge at its ends. The after window moved to 3 us after pg falls, past
       the leakage-limited tail of the isolated nodes. as_printed is off the bench.
   * - Covered by
     - Row standby_readback: a copy of the bench with 2.3 mm of rhigh from vdda to vssa (about
       100 nA at slow) reads back 0.91 nA high, within the 2 nA of the row. That is the reader's own
       current in the window (0.88 nA without the load).

R4-7
~~~~

.. list-table::
   :widths: 20 80

   * - Failing case
     - At slow the rb node (551 mV) lies above the top tap (523 mV), so the search returns 15
       whatever rb does.
   * - Severity
     - minor
   * - Fix
     - None in the circuit. It follows from the specification's ladder range and costs the read
       nothing (read code 7, window 165 mV). The overrange decision still tells an open rb from a
       good one. The datasheet states it, and the chip model reproduces it.
   * - Covered by
     - Bench read at slow (c_rb 15), and bench model at slow, where the model's search also returns
       15 (rb at 552 mV against a top tap of 518 mV, code 7, row model_code).

Review of the five-cycle decision and the new reference path
------------------------------------------------------------

The fixes of R4-2 to R4-5 change the architecture (a five-cycle decision, a 15 kohm ladder behind
a stacked header, a two-level mux with its predecoder on the switched rail, split latch feet,
active-low reset and clear, and the charge-based standby bench), so they were reviewed in the same
way. A reviewer who had no part in them read the requirements, the plan and the change, ran the
block benches and decks of their own with ten firing slices, real buffers and the switched rail,
and swept pg falling at every cycle in Icarus. Sequence edges, pg falling and restarting, latch
resolution at slow (0.1 mV in 20 ns at 0.1 and 0.55 V), vref settling with real loads (1.32 mV at
slow on the overrange tap), dependence on data and history (0.4 mV), the predecoder's brief overlap
of two taps, the switched rail's dip at a code change (back within 4.3 ns), the header's gate edges,
range, power-down states and the current budgets were checked and found sound. Three faults were
shown.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - CI grows to 68 whole-circuit runs, each about 200 ns longer, and 90 offset runs. Scaled from
       the last CI run's times, about 300 CPU-minutes, 38 to 40 minutes on 8 cores against the aim
       of 30.
     - moderate
     - The bridges had made ngspice cut trtol to 1 for the whole circuit. Restoring 7 takes a third
       of the time points and about 40% of the CPU out of every whole-circuit run with the same
       codes and words (design failures). The offset rows at both levels run once, in the slice's
       own configuration.
     - The CI runs took 25.9 and 28.5 minutes on eight cores, recorded in the datasheet.
   * - R5-2
     - The pending row of vref_history still stood after the row was met, and the sign-off fails a
       pending row under which nothing fails.
     - minor
     - Row removed.
     - signoff run.
   * - R5-3
     - The datasheet and the pending list still described the four-cycle decision, the 60 kohm
       ladder, the tree mux and the old latch.
     - minor
     - Rewritten from the CI run.
     - Datasheet and README.

Review of the finished reader
-----------------------------

With both configurations signed off, a reviewer who had no part in the design read the netlists,
benches, model and controller, reran the window bench at fast and the offset bench at the rb level
at tt, and ran nineteen whole-circuit cases that the benches never ran (random fuses, unlocked
ripple at 80 and 150 mV, crossings, unequal supplies during a read, ibias 15% low and 20% high, a
10 MHz clock). All read the right word with cal_fail low, with the smallest window 62.4 mV (ibias
8.5 uA at fast, c_rb 4). No serious fault was found. The fixes below came with the drawing of every
remaining block, so the rows that cover them run on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6-1
     - sout left from a control buffer on vdda although every output is stated on vddd, clk, pg,
       q_ri and q_rb crossed between the supplies unshifted, and every active bench ran with vddd
       equal to vdda.
     - moderate
     - sout leaves through a level shifter (level_shift, drawn) to vddd. clk and pg reach the
       phase generator at the vddd level and the controller's outputs reach the buffers at the
       vddd level, which is harmless across the supply range: each such gate is a static CMOS
       input whose other device is fully on, and its PMOS sees at most 0.24 V of gate drive when
       the input is high below vdda, which only slows it. q_ri and q_rb enter the controller from
       vdda. The datasheet states the allowed difference (both supplies anywhere in 1.08 to
       1.32 V).
     - Rows read_vddd_low (fast, vddd 1.08 V under vdda 1.32 V) and read_vddd_high (slow, vddd
       1.32 V over vdda 1.08 V), each with its valid time and cal_fail; standby_unequal_supplies;
       the level shifter's own row shift_delay at both supply orders.
   * - R6-2
     - The window depends on ibias through the ladder quantisation: 8.5 uA at fast moves c_rb from
       5 to 4, and no ibias range was stated.
     - moderate
     - The stated range is 8.5 to 11.5 uA. In it the blown replica's node at fast lies between 5.1
       and 7.0 tap pitches above vssa, where the window formula gives at least 1.35 pitches (56 mV),
       so the range needs no design change. Below about 7.4 uA at fast the window could fall to
       0.875 of a pitch (36 mV).
     - Rows window_ibias and window_ibias_calibrates at 8.5 and 11.5 uA at every corner.
   * - R6-3
     - The shift chain is dynamic and no lowest clock frequency was stated.
     - minor
     - Measured on the ten extracted stages at fast: the word arrives with tclk up to 950 ns and
       is lost at 960 ns, where a slave node at 0 charges through its load gate toward d. The
       stated lowest clock is 4 MHz, a factor of 3.8 in hold time.
     - Row lowest_clock of the shift stage's configuration at 4 MHz, at every corner; one whole
       read at 4 MHz at fast outside CI.
   * - R6-4
     - The bias block was drawn but had no configuration or row of its own.
     - minor
     - signoff/bias.toml, with the weak pairs of the ten drawn slices as load.
     - Row weak_current (weak pair current against twice ibias, intact and blown fuse).
   * - R6-5
     - A whole read cost 166 CPU-seconds for 1.52 us at fast, and CI took 31 to 66 minutes.
     - minor
     - The time goes to the transistor models, once for every Newton iteration (82% in matrix
       load). Every deck but one ran ngspice's default two OpenMP threads, which cost 1.6 to 2
       times the CPU of one; every deck now sets one thread, and the whole-circuit runs factor
       with KLU. In paired reads of the drawn core a read took 107 CPU-s at fast and 114 at slow
       against 169 and 217, with the same codes, word, cal_fail and window: 36% and 47% less,
       short of half at fast. A 5 ns step limit would reach half (82 CPU-s at fast) but stopped a
       150 mV ripple run at slow with a time step too small, as did trapezoidal integration and
       reltol 2e-3 on other runs, so the step limit stays at 0.5 ns, and 10 aF on every node
       (cshunt) let two 150 mV ripple runs at slow through that had stopped in the same way,
       though in the last CI run the third (60 degrees) stopped instead, and stays in
       signoff/pending. The halving at fast stays open (read_cpu_half in signoff/pending).
       The 150 mV opposite-phase stretch row left CI for make ripple-sweep, and the replica fault
       aims at a row at one corner (model_window_typical).
     - CPU of each bench in the datasheet, from the CI run.

Every row named in this table ran in the CI run of ``make test`` on a clean clone of 2026-12-23,
which ended in SIGNOFF PASS for signoff/lomtrim.toml and for the configuration of every drawn block.
The whole read at 4 MHz (R6-3) and the paired CPU runs (R6-5) ran outside CI on the same day.

Review of the margin modes
--------------------------

The margin modes change the controller's read code, so a reviewer who had no part in them read
the requirement, the datasheet's section on them, the controller, the margin bench, its rows, the
model bench and the logic bench, and ran copies of the logic bench and the controller's testbench
in Icarus with cases of their own. The read-code arithmetic (no code past c_rb or under c_ri, no
wrap outside a short window), the mode cases of the benches and the planted fault were found
sound.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8-1
     - Just above a c_rb step the raised threshold lies only 0.375 pitch under the blown spread's
       low end. On the chip model at tt with the sense current at 9.6 uA (c_rb 10, code 7, VREF
       278.7 mV), a latch offset of +3 sigma on the data slices and -3 sigma on rb puts the trip
       point at 286.5 mV, above the 15 kohm fuses' 286.3 mV, so they read 0 in margin-high and a
       good part fails the screen; at slow it happens from 8.5 to 8.65 uA.
     - serious
     - None in the rule. A step with room for a 3 sigma offset at every position of rb leaves one
       code (37.5 mV) at tt, where no fuse can lie 20 mV from both thresholds as the margin rows
       require, so the step follows the rows. The limit is stated in the datasheet's known
       limits.
     - Not in CI. The reviewer's copy of the logic bench with the model's sense current scaled.
   * - R8-2
     - The margin synchroniser's first flop was cleared by pg and saw the live pins at D, with
       pg's recovery not timed, so a pg released next to the first clk edge could leave it at 00
       while pg_meta rose: with the pins at 11, pg 0.1 ns before the edge and 0.2 ns of reset
       skew, the read ran as a normal one.
     - moderate
     - Its D is held at 00 until pg_meta is high, so it sees its reset value on the releasing
       edge as every other flop does, and the mode is taken in step 1. The datasheet's stability
       window runs to the fourth edge.
     - By reading the RTL (Icarus has no metastability). Logic bench and the controller's
       testbench on the RTL and the synthesised netlist for the modes themselves.
   * - R8-3
     - The normal read of the margin bench at slow with the committed fractions (0.54, 0.36)
       stopped with a time step too small at 1.447 us and printed no word, cal_fail or valid
       time, while the datasheet quoted its vref and threshold.
     - moderate
     - The margin deck sets abstol 1e-13 A and vntol 1e-7 V, with which the same run went through
       in the same time (design failures). The slow figures come from runs that completed.
     - margin_reads_slow, margin_between_slow, margin_calibrates_slow, margin_valid_time in CI.
   * - R8-4
     - The step reaches 40 mV only at the three corners: at c_rb 8 or less below 1.28 V it is one
       code of under 40 mV (c_rb 6 at ff, 1.08 V, 105 C and c_rb 8 at fs, 1.08 V, 105 C, both
       33.75 mV), so no fuse there can lie 20 mV from both thresholds.
     - moderate
     - The datasheet states that the 20 mV holds at the three corners only, and its crossing
       table gives each crossing's codes.
     - The margin rows at the three corners; make crossings for the crossings.
   * - R8-5
     - With codes 3 and 5, margin-low read at mid - step = 3 = c_ri, whose tap lies under ri, so
       ri read back 1 and cal_fail rose on a part that passes the other modes.
     - minor
     - The lowered code stays at least one above c_ri, which leaves margin-low at the mid code for
       replica windows of two or three codes.
     - Logic bench (codes 3 and 5 in each margin mode) and the controller's testbench (codes 1
       and 3, margin-low).
