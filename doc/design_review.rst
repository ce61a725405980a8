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
