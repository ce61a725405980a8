Lomtrim datasheet
=================

Lomtrim reads eight data fuses and two replica fuses at power-up and shifts them out as a ten-bit
serial word for the trim bank of a SerDes lane. It calibrates its reference on the two replicas at
every power-up, so its thresholds follow the fuse material, the sense current, the supply and the
temperature, and it needs no trim of its own. It runs from an analog supply of 1.08 to 1.32 V and a
logic supply for the controller, takes the chip's 50 MHz clock, power-good and a 10 uA bias sink,
and delivers a valid word 72 clock cycles (1435 ns) after power-good. It is built from sg13_lv
devices of IHP SG13G2 and works from -40 to 105 C.

Each figure names the run that made it and says whether it comes from the extracted layout, the
schematic or the chip model. Unless a figure names another run, it is from the CI run of ``make
test`` on a clean clone (``signoff run`` on signoff/lomtrim.toml and on the configuration of each
drawn block). Every analog block is drawn in Magic and signed off extracted, and every
whole-circuit run simulates the extracted core: the extracted netlist of each block, with the wire
loads between the blocks taken from the floorplan of the drawn cells. "Extracted" below means
this. The chip model takes its parameters from block simulations of the same netlists at each
corner. Figures of earlier runs, made before the core was drawn, say so.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdda, vssa
     - supply
     - Analog supply, 1.08 to 1.32 V. Every transistor-level block sits on it
   * - vddd, vssd
     - supply
     - Logic supply of the controller and of the output side of the level shifter, 1.08 to 1.32 V,
       above or below vdda
   * - clk
     - input
     - Clock at the vddd level, 50 MHz and down to 4 MHz. It may keep running while pg is low
   * - pg
     - input
     - Power-good at the vddd level, asynchronous, active high. Low powers everything down and
       resets the controller
   * - margin, margin_high
     - input
     - Read mode at the vddd level, taken at power-up: margin low reads normally, margin high with
       margin_high high raises VREF (margin-high), with margin_high low lowers it (margin-low)
   * - ibias
     - input
     - 10 uA (8.5 to 11.5 uA) sunk by the chip's bias generator, which may stay on while pg is low. The pin sits at
       0.28 to 0.61 V over the corners, and with pg low it is tied to vssa, so the sink's current
       never flows from vdda
   * - fuse0 to fuse7
     - analog
     - Top of each data fuse. The fuses return to vssa and are the kit's rsil (intact) and rhigh
       (blown), as the replicas inside
   * - sout
     - output
     - Serial word, d0 first, then d1 to d7, ri (expected 0) and rb (expected 1). Low outside the word
   * - sen
     - output
     - High for exactly ten rising edges of clk, on each of which the trim bank samples sout
   * - valid
     - output
     - Rises after the tenth bit and stays high until pg falls
   * - cal_fail
     - output
     - Fewer than two codes between the replicas, rb above the overrange tap, or the replicas read
       back wrong at the load

Every output is on vddd: sen, valid and cal_fail leave the controller, and sout leaves the shift
chain through a level shifter. A data fuse is read as 1 (blown) when its node lies
above the calibrated VREF. The fuses must be the kit's rsil and rhigh within the specification's
spreads (0.75 to 1.5 times the replicas' 200 ohm and 20 kohm) for the windows below to hold. The
fuses of the test benches are 1 um wide: 20.55 um (150 ohm), 27.83 um (200 ohm) and 42.40 um
(300 ohm) of rsil, and 10.04 um (15 kohm), 13.42 um (20 kohm) and 20.19 um (30 kohm) of rhigh, at
27 C on typical resistors.

Operation
---------

At power-good the controller synchronises pg, turns on the bias, the ladder header and the strong
PMOS of every slice, and then releases the strong devices so that each fuse node settles on its
20 uA weak pair. Four decisions against the intact replica and four against the blown replica find
``c_ri`` and ``c_rb``, the largest codes whose taps lie below each replica's node. One more decision
checks rb against the overrange tap at 24/32 of the supply. VREF is then set to
``floor((c_ri + c_rb) / 2)``, or to a margin mode's code (see Margin modes), and all ten slices
decide together. Bias, ladder and sense devices turn
off, the latches hold their results, and q of every slice loads into its shift stage, so sout
carries d0 before the first sen edge.

Timing from power-good, counted in rising clk edges after pg rises. The times are for a 50 MHz
clk whose first rising edge comes 14.7 ns after pg, as in the benches:

.. list-table::
   :header-rows: 1

   * - Edge
     - Time after pg (ns)
     - Event
   * - 1, 2
     - 15, 35
     - pg passes the two-flop synchroniser, everything analog is off
   * - 3
     - 55
     - bias_en and settle rise: bias, ladder header and strong devices on
   * - 7
     - 135
     - settle falls, the fuse nodes settle on their weak pairs
   * - 11 to 60
     - 215 to 1195
     - ten decisions of five cycles: four on ri, four on rb, overrange, read
   * - 61
     - 1215
     - bias, ladder and sense devices off, q loads into the shift chain, sen rises
   * - 62 to 71
     - 1235 to 1415
     - the ten edges on which the trim bank samples sout (d0 first)
   * - 72
     - 1435
     - valid rises (1435 ns measured on transistors at every corner)

.. figure:: plots/power_up_read.png

   One power-up read of the test pattern at tt, from ``make plots`` (``signoff sim
   doc/plots/plots.toml read_waves --corner tt``, 2026-12-23, before the core was drawn, extracted slice and bias). The
   upper panel holds the controller's outputs, the lower one vref, the blown replica and three
   data fuse nodes. vref walks through the ri search (codes 8, 4, 2, 1), the rb search, the
   overrange point and the read code 5.

Each decision takes five clk cycles:

.. list-table::
   :header-rows: 1

   * - Edge
     - Action
   * - falling N0
     - q of the previous decision is captured by one flop, the latch reset is asserted (rst_b falls), fire falls
   * - rising P1
     - next trial code
   * - falling N1
     - latch reset released
   * - rising P2
     - sample rises
   * - rising P4
     - sample falls, after 40 ns open and 60 ns after the code edge
   * - falling N4
     - fire rises
   * - falling N5
     - q captured, 20 ns after fire (this is N0 of the next decision)

Outside the word, the chain clear holds both nodes of every shift stage and sout at vssa, and in
power-down every analog block is off with its nodes at a rail. Every controller output is low in
power-down, so a logic supply below vdda leaves no buffer partly on (the latch reset and the chain
clear leave the controller active low as rst_b and clr_b). A fall of pg at any point of a read
takes every output low at once, and the next rise of pg starts a whole new read. A clock that
stops holds the read where it is, and it goes on when the clock restarts (logic bench), but the
shift chain is dynamic and must not stop while sen is high.

Margin modes
------------

A production screen reads each programmed bank against a moved reference, so that a fuse that
only just reads right is caught before it drifts. In margin-high every blown fuse must lie further
above VREF to read 1, and in margin-low every intact fuse further below it to read 0. Both modes
come from the same calibration on the replicas as a normal read, so their thresholds track the
fuse material, the sense current and the supply in the same way.

.. list-table::
   :header-rows: 1

   * - margin
     - margin_high
     - Mode
     - Read code
   * - 0
     - either
     - normal
     - ``mid = floor((c_ri + c_rb) / 2)``
   * - 1
     - 1
     - margin-high
     - ``mid + step``
   * - 1
     - 0
     - margin-low
     - ``max(mid - step, c_ri + 1)``

Here ``step = max(1, floor((c_rb - c_ri - 1) / 4))`` codes. A replica window under two codes sets
cal_fail and reads at ``mid`` in every mode. The read-back check of the replicas holds in every
mode, so cal_fail also rises when a replica itself fails the moved threshold.

We chose the step from the tap pitch and the spreads. ``c_rb - c_ri`` is the blown replica's level
in tap pitches (vdda/32, 33.75 to 41.25 mV). The blown spread ends at 0.75 of the replica, and with
this step the raised threshold stays at least 0.375 pitch under that end for every c_rb from 5 to
15, wherever rb lies within its code, before any latch offset (see Known limits). The step also moves VREF by 40 mV or more at the three
corners (two codes of 37.5 mV at tt, three of 33.75 mV at slow, one of 41.25 mV at fast), so that
a fuse between the normal and a margin threshold can lie 20 mV from both. That holds at the three
corners only: where c_rb is 8 or less below 1.28 V the step is one code of under 40 mV (33.75 mV
at two of the crossings below). The lowered threshold moves by the same number of codes but stays
above c_ri, whose tap lies under the intact replica, so that ri still reads back 0. With a replica
window of two or three codes this leaves margin-low at the mid code.

The pins pass a two-flop synchroniser from the first rising clk edge after pg rises, and the mode
is taken at the fourth edge and held until pg falls. They must be stable from the rise of pg to
that edge. A change while pg is high takes effect at the next power-up (logic bench). No mode
adds a cycle: valid rises 72 edges after pg in every mode, 1435 ns at 50 MHz (row
margin_valid_time at slow on transistors).

Thresholds at the three corners, from the margin bench (benches/margin.sp, extracted core, runs
``signoff sim signoff/lomtrim.toml margin`` at each corner in the three modes, 2026-12-24). The
threshold is the sampled VREF of the read, given as the fuse resistance whose node would sit on it
at the corner (VREF over the weak fuse's current) and as the nominal rhigh resistance at 27 C on
typical resistors, the terms in which the fuse spreads are stated. The windows are the smallest
distances from VREF of the data fuses at the two ends of the blown and of the intact spread.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - Code
     - VREF (mV)
     - Threshold (kohm)
     - Nominal (kohm)
     - Window, blown (mV)
     - Window, intact (mV)
   * - tt
     - normal
     - 5
     - 204.0
     - 10.25
     - 10.25
     - 94.3
     - 197.8
   * - tt
     - margin-high
     - 7
     - 278.0
     - 13.97
     - 13.97
     - 20.3
     - 271.9
   * - tt
     - margin-low
     - 3
     - 129.9
     - 6.53
     - 6.52
     - 168.4
     - 123.8
   * - slow
     - normal
     - 7
     - 250.3
     - 13.06
     - 9.00
     - 165.5
     - 245.0
   * - slow
     - margin-high
     - 10
     - 350.4
     - 18.28
     - 12.60
     - 65.5
     - 345.0
   * - slow
     - margin-low
     - 4
     - 150.3
     - 7.84
     - 5.40
     - 265.6
     - 144.9
   * - fast
     - normal
     - 2
     - 102.1
     - 5.00
     - 7.95
     - 90.0
     - 95.3
   * - fast
     - margin-high
     - 3
     - 142.8
     - 6.99
     - 11.11
     - 49.4
     - 136.0
   * - fast
     - margin-low
     - 1
     - 61.5
     - 3.01
     - 4.78
     - 130.7
     - 54.7

In every mode at every corner the whole word read right with cal_fail low. The margin-high window
to the blown spread's low end is 20.3 mV at tt, half of the 40 mV that the window row holds in a
normal read. That is the cost of a two-code step at tt: one code (37.5 mV) would leave no room
for a fuse 20 mV from both thresholds.

The margin bench's pattern holds both ends of both spreads, a weak blown fuse (d2) halfway between
the normal and the raised threshold, and a damaged intact fuse (d5) halfway between the lowered
and the normal one. Both are rhigh at a fraction of the blown replica, so that they follow the
corner as the replica does. The thresholds move with the codes of each corner, so each corner has
fractions of its own:

.. list-table::
   :header-rows: 1

   * - Corner
     - Weak blown fuse (of rb, nominal)
     - Damaged intact fuse (of rb, nominal)
     - Smallest distance to a threshold (mV)
   * - tt
     - 0.61, 12.2 kohm
     - 0.42, 8.4 kohm
     - 35.2
   * - slow
     - 0.54, 10.8 kohm
     - 0.36, 7.2 kohm
     - 49.9
   * - fast
     - 0.4765, 9.53 kohm
     - 0.3172, 6.34 kohm
     - 20.2

The weak fuse reads 1 in a normal read and 0 in margin-high, and the damaged fuse 0 in a normal
read and 1 in margin-low, at every corner (rows margin_reads, margin_between and margin_calibrates
of each corner). At fast the two thresholds of each pair lie 40.7 mV apart, so a fuse between them
can lie at most 20.3 mV from both, and the row's 20 mV leaves no more than that. The distance to
the normal threshold in a margin run is taken from the settled tap at the run's mid code, which
lies within 0.05 mV of the sampled VREF of the normal run.

Nine whole reads cover the mode rows: the margin bench in the three modes at each corner, each with
the word decoded as the trim bank does. The model bench runs the whole circuit's calibration on
transistors in each mode beside the model, and the model's read code equals the transistors' in
every mode at every corner (row model_mode_code). The co-simulated controller reads at codes 7 and
3 in the two margin modes for replicas at 4 and 400 mV (rows cosim_margin_high and
cosim_margin_low), and the controller's testbench checks every mode on the RTL and on the
synthesised netlist.

Thresholds at the nine crossings of ``make crossings`` (crossings/lomtrim_crossings.toml, the
margin bench in the three modes with the typical corner's fuses between the thresholds, extracted
core, run of 2026-12-24). That run came before the mode synchroniser was changed to start on
pg_meta and before the margin deck's tighter tolerances, and was not repeated: neither change
moves a read code where c_ri is 0 and the replica window is five codes or more, as at every
crossing here. Each cell gives the read code, then the threshold as the fuse resistance
at the crossing and as nominal rhigh, in kohm. The windows are those of margin-high to the blown
spread's low end and of margin-low to the intact spread's high end.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Normal
     - Margin-high
     - Margin-low
     - Window, margin-high blown (mV)
     - Window, margin-low intact (mV)
   * - ss, 1.08 V, 105 C, wcs
     - 5: 9.98, 9.60
     - 7: 13.60, 13.08
     - 3: 6.36, 6.12
     - 36.3
     - 108.6
   * - ff, 1.08 V, 105 C, bcs
     - 3: 5.90, 9.39
     - 4: 7.57, 12.05
     - 2: 4.22, 6.72
     - 36.3
     - 76.8
   * - ff, 1.32 V, -40 C, bcs
     - 4: 8.93, 10.19
     - 5: 10.92, 12.45
     - 3: 6.95, 7.93
     - 45.6
     - 138.7
   * - ss, 1.08 V, -40 C, bcs
     - 4: 7.80, 8.89
     - 6: 11.26, 12.84
     - 2: 4.33, 4.94
     - 36.0
     - 79.2
   * - ff, 1.32 V, 105 C, wcs
     - 4: 9.02, 8.68
     - 6: 13.03, 12.53
     - 2: 5.02, 4.83
     - 52.1
     - 93.5
   * - sf, 1.08 V, -40 C
     - 6: 11.15, 9.58
     - 8: 14.58, 12.53
     - 4: 7.72, 6.64
     - 55.4
     - 145.5
   * - fs, 1.08 V, -40 C
     - 6: 11.12, 9.55
     - 9: 16.25, 13.96
     - 3: 5.99, 5.15
     - 23.0
     - 112.0
   * - sf, 1.08 V, 105 C
     - 4: 7.78, 9.33
     - 6: 11.23, 13.46
     - 2: 4.33, 5.19
     - 24.5
     - 76.0
   * - fs, 1.08 V, 105 C
     - 4: 7.83, 9.39
     - 5: 9.57, 11.48
     - 3: 6.10, 7.31
     - 55.8
     - 109.2

Every data fuse at the ends of both spreads read right in every mode at every crossing, with
cal_fail low and valid at 1435 ns. The smallest margin-high window is 23.0 mV (fs, 1.08 V,
-40 C), where c_rb reaches 13 and the step three codes. The bench's weak blown fuse, set for tt,
lay above the raised threshold at ff, 1.08 V, 105 C (by 1.9 mV) and at fs, 1.08 V, 105 C (by
11.5 mV), and read 1 in margin-high there, as a fuse above that threshold must. These are the two
bit errors of the run, and neither is a fuse inside the spreads. The fuses between the thresholds
carry fractions of their own at each locked corner for that reason.

Supply domains
--------------

The analog blocks sit on vdda and vssa, the controller on vddd and vssd. The substrate is tied to
vssa alone. vddd may lie anywhere from 1.08 to 1.32 V whatever vdda is, so the two supplies may
differ by up to 0.24 V in either direction.

.. list-table::
   :header-rows: 1

   * - Signal
     - From, to
     - Crossing
   * - sout
     - shift stage 0 (vdda) to the pin (vddd)
     - Level shifter: inverter on vdda, minimum-length NMOS pull-downs against a cross-coupled
       PMOS pair on vddd, output inverter on vddd. The pull-downs win with 1.08 V on their gates
       against 1.32 V on the PMOS
   * - sen, valid, cal_fail
     - controller (vddd) to the pins
     - none
   * - clk, pg
     - pins (vddd) to the controller and the phase generator's first gate (vdda)
     - Unshifted
   * - bias_en to clr_b
     - controller (vddd) to the control buffers (vdda)
     - Unshifted. Every controller output is low in power-down
   * - q_ri, q_rb
     - replica slices (vdda) to the controller (vddd)
     - Unshifted

An unshifted crossing drives a static CMOS gate. With its input high 0.24 V below the gate's
supply the PMOS sees 0.24 V of gate drive, which slows the gate and draws a little current while
the input is high, and with its input above the supply the PMOS is off harder. Neither changes a
logic level. In power-down every crossing input is low, except a running clk, which meets the
phase generator's first gate with the other input of that gate low. The whole reader reads the
test pattern with vddd at 1.08 V under vdda at 1.32 V at fast (rows read_vddd_low,
read_vddd_low_valid, read_vddd_low_calibrates) and with vddd at 1.32 V over vdda at 1.08 V at slow
(rows read_vddd_high and the same two), with clk and pg at the vddd level and sout judged against
vddd, as every read bench does. The level shifter's own row holds its delay with vddd at either
end at every corner, and the standby rows hold with vddd under vdda.

Bias current range
------------------

Every row holds for an ibias of 8.5 to 11.5 uA. The windows run at both ends of that range at every
corner (rows window_ibias and window_ibias_calibrates), and the other rows at 10 uA. The sense
current scales the fuse nodes but not the ladder, so ibias moves the blown replica's node across
the taps and c_rb with it. With x the replica's node in tap pitches above vssa, the window of a
blown data fuse at the low end of its spread is 0.75 x - (floor(c_rb / 2) + 0.5) pitches. At fast
x runs from 5.1 to 7.0 pitches over the stated range (c_rb 4 to 6), where the window is at least
1.35 pitches, 56 mV. Below about 7.4 uA at fast the replica comes down to 4.5 pitches and the
window to 0.875 pitch (36 mV), which is why the range stops at 8.5 uA. At tt and slow the replica
lies at least 9 pitches above vssa over the range, where the window is at least 2.3 pitches. The
weak pairs
of the ten slices carry twice ibias within 5.1% at every corner (row weak_current of the bias
block's configuration, worst at slow).

Clock range
-----------

The reader is specified from 4 to 50 MHz. At 50 MHz a read takes 1435 ns. The controller closes
timing at 50 MHz in the stock flow, and the analog sequence was built for it. Below, the shift
chain sets the limit: its master and slave nodes hold their charge for half a clock period, and at
fast a slave node at 0 charges through its load gate toward its slice's q. Ten extracted stages
at fast delivered the word with tclk up to 950 ns and lost it at 960 ns, so 4 MHz (250 ns) leaves a
factor of 3.8 in hold time. The row lowest_clock of the shift stage's configuration holds the word
at 4 MHz at every corner. The sampled latch nodes float for half a cycle between sample and fire,
which a slower clock lengthens too, so one whole read ran at 4 MHz at fast outside CI: the word and
cal_fail came out right with c_rb 5, code 2 and a window of 90.1 mV, and valid rose 17.84 us after
power-good (``signoff sim`` of a copy of the read deck with tclk 250 ns and tstop 19 us, extracted core,
2026-12-23).

``make read`` runs one read on transistors at tt and prints the word as the trim bank receives
it, with the calibration codes and the time to valid.

Electrical characteristics
--------------------------

Every row runs at the three corners below unless it names fewer, and mismatch rows run fixed
seeds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdda
     - Temperature
     - Resistors, capacitors, bipolars
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - 105 C
     - bcs

The table holds every row of every configuration with its worst value over the corners and
conditions that it runs. "met on the schematic" is the sign-off tool's wording for a run in which
some cells have no layout. On the whole reader it stands only beside the standby rows, whose deck
also holds the synthesised controller's standard-cell netlists for logic_leakage; their analog
current is the extracted core's, as the Source column says. Margins are in the row's unit, and
stretch rows gate nothing. doc/electrical_table.tcl (``make electrical-table``) generated the
table from the spec tables that ``signoff run`` left in the CI run on a clean clone of 2026-12-24,
which ended in SIGNOFF PASS for every configuration.

.. include:: electrical_table.rst

Calibration and the chip model
------------------------------

.. figure:: plots/fuse_node.png

   Fuse node against fuse resistance at the three corners, with the calibrated VREF of each
   (dashed) and the fuses of the test pattern and the replicas (points), from the model bench's
   block simulations in ``make plots`` (2026-12-23). The node solves V = R I(V) on the weak pair's
   simulated current, as in the chip model.

.. figure:: plots/vref_code.png

   Sampled vref of every code with ten extracted slices on the bus, and the blown replica's node
   (dashed), from the same runs. At slow the replica lies above tap 15.

Calibration at the corners (bench read on the extracted core, and the model bench beside it, in
the CI run on a clean clone of 2026-12-23):

.. list-table::
   :header-rows: 1

   * - Corner
     - c_ri
     - c_rb
     - VREF code
     - Window (mV)
     - Window one code up (mV)
     - Mean current (uA)
     - Model: c_rb, code, window (mV)
   * - tt, 1.2 V, 27 C
     - 0
     - 10
     - 5
     - 94.3
     - 57.2
     - 276.1
     - 10, 5, 94.35
   * - slow, 1.08 V, -40 C, wcs
     - 0
     - 15
     - 7
     - 165.3
     - 132.0
     - 244.7
     - 15, 7, 165.58
   * - fast, 1.32 V, 105 C, bcs
     - 0
     - 5
     - 2
     - 90.0
     - 49.3
     - 307.4
     - 5, 2, 90.09

The window is the smallest distance of a data fuse node from vref, on its right side, 0.2 ns before
the read sample closes. The mean current of the read runs covers the test pattern, where the blank
bank (278.8 uA at tt) is the row's case. With mismatch on the whole circuit (10 fixed-seed samples
at tt, rows window_mismatch and window_mismatch_decisions) every slice decided right and the
smallest window was 89.7 mV. cal_fail stayed low on every good part that CI reads.

At slow the blown replica's node (552 mV) lies above the top tap (518 mV), so the rb search
returns 15 whatever rb does (design review finding R4-7). The read costs nothing by it (read code
7, window 165 mV), and the overrange decision at 802 mV still tells an open rb from a good one.
The chip model gives the same saturated search.

The chip model (model/lomtrim_core_model.sv, run with the controller's own RTL in
model/lomtrim_chip.sv) describes the core by its equations:

- Each fuse node solves V = R I(V), where I(V) is the weak pair's current into the node against
  its voltage, with the bias running. While settle is high the strong device's current adds to
  it. After the release the node moves to its weak level with the time constant R C_node.
- The mux puts the sampled vref of the selected code, or of the overrange point, on the bus.
  Under ripple that level scales with the instantaneous vdda - vssa, and vssa moves every node.
- When sample falls both nodes are held, and when fire rises each latch decides
  q = (v_fuse - v_vref > offset). q returns to 0 when fire or rst_b falls.
- The shift chain loads q while load is high and shifts towards stage 0 in each clk-low half
  while shift_en is high. clr_b low clears it.

The bench model makes every parameter at the corner from the project's netlists through the
sign-off tool's header and cells, then reads the test pattern on the model, and runs the whole
circuit's calibration on transistors (the deck of the window bench) for the code to compare:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - I(V), weak pair alone and with the strong device
     - bias and one extracted slice, the fuse pin swept from 0 to vdd in 20 mV steps
   * - C_node
     - a second slice on 20 kohm of rhigh, released at 100 ns. The time to 10% of the step gives
       R C_node, and the fuse's voltage over its current gives R
   * - R of every fuse
     - each fuse of the core and of the test pattern, as drawn there, at 20 uA
   * - tap and sampled vref of every code and the overrange point
     - ladder, mux and ten extracted slices on the bus, stepped through a running search (the
       circuit of the ladder bench), vref read when sample closes
   * - latch offset mean and sigma
     - offset bench at the blown replica's level, once without mismatch for the mean and with 8
       fixed mismatch seeds for the sigma

In the CI run the model's read code equals the transistors' at every corner (row model_code), and
its window is within 0.3 mV of theirs. The row model_window holds the model's window to the
specification's 40 mV, and the planted fault tests/faults/replica_length.patch (the blown replica
drawn at the 30 kohm length) makes it fail: the model then calibrates at c_rb 15 and code 7 at tt
and its window falls to 19.7 mV. One read of the model takes 0.04 s in Icarus.

Latch offset
------------

.. figure:: plots/offset_histogram.png

   Input-referred offset of the extracted slice at vref 0.25 V, tt, 30 fixed mismatch seeds, from
   ``make plots`` (``signoff sim signoff/lomtrim.toml offset --corner tt --samples 30``,
   2026-12-23).

The drawn slice's own configuration holds the offset at the lowest decision level (vref 0.1 V) and
at the blown replica's level (402, 559 and 259 mV at tt, slow and fast) to 6 mV sigma:

.. list-table::
   :header-rows: 1

   * - Extracted slice, 30 samples
     - tt
     - slow
     - fast
   * - offset_low, vref 0.1 V (mV sigma)
     - 2.31
     - 2.16
     - 2.99
   * - offset_rb, rb level (mV sigma)
     - 2.45
     - 3.36
     - 2.78
   * - latch_offset, vref 0.25 V (mV sigma)
     - 2.29
     - not run
     - not run

The locked row latch_offset samples the typical corner only. At the nine crossings (``make
crossings``) its sigma at 0.25 V was 2.11 to 2.78 mV. The nominal offsets (no mismatch) lie between
-0.25 and -2.75 mV at the three levels and corners. Their sign is that of the sampling NMOS's
injected charge, which the low-impedance fuse side takes more of than the vref side. The model
bench's 8 samples at the rb level gave 2.52, 4.38 and 2.30 mV sigma at tt, slow and fast (``make
yield``), which the yield run uses.

Block figures
-------------

In the CI run on a clean clone of 2026-12-23, on the extracted blocks: one slice makes no wrong
decision against vref from 60 to 900 mV at any corner and leaks 5.97 nA at fast. The weakest mux
gate conducts 90 uS at slow. With ten drawn slices firing on the bus, the sampled vref lies within
0.37, 0.53 and 0.64 mV of its settled tap at tt, slow and fast (row vref_settling, worst over every
code and the overrange tap), and moves by at most 0.16, 0.23 and 0.50 mV with the previous code
(row vref_history). Ladder and mux leak 18.1 nA at fast. The shift chain delivers its word at every
corner with a phase gap of 1.91 ns at fast and 3.46 ns at slow. A broken replica (rb open, rb
shorted, ri open) raises cal_fail at every corner. The slice is 479 um2 and the bias block 39 um2.

Ripple
------

Ripple of 100 MHz sits on vdda and vssa in antiphase. The ripple bench clocks at 48.5 MHz, so the
read decision sees the ripple phase opposite to the last rb decision. The locked phases 0, 60 and
120 degrees run at 80 and 150 mV, and their opposite polarities (180, 240 and 300 degrees) as
project rows. The fuse node follows vssa through its fuse, and vref follows its tap through two mux
gates within the ripple period, so what remains is the share of the supply difference that each
tap carries, which calibration tracks at low frequency but not at 100 MHz.

``make ripple-sweep`` runs twelve phases at the fast corner, where the window is smallest, at 80
and 150 mV p-p, on the extracted core (2026-12-23). Every word was right, with cal_fail low.

.. list-table::
   :header-rows: 1

   * - Phase (degrees)
     - Window at 80 mV (mV)
     - c_rb at 80 mV
     - Window at 150 mV (mV)
     - c_rb at 150 mV
   * - 0
     - 86.0
     - 5
     - 77.9
     - 5
   * - 30
     - 91.9
     - 5
     - 88.8
     - 5
   * - 60
     - 90.1
     - 5
     - 90.2
     - 5
   * - 90
     - 86.7
     - 5
     - 83.8
     - 5
   * - 120
     - 84.1
     - 5
     - 79.0
     - 5
   * - 150
     - 83.1
     - 5
     - 77.1
     - 5
   * - 180
     - 83.9
     - 5
     - 78.6
     - 5
   * - 210
     - 86.4
     - 5
     - 37.9
     - 6
   * - 240
     - 47.8
     - 6
     - 46.4
     - 6
   * - 270
     - 52.7
     - 6
     - 55.8
     - 6
   * - 300
     - 56.8
     - 6
     - 63.3
     - 6
   * - 330
     - 82.7
     - 5
     - 67.0
     - 6

At fast the blown replica sits 10 to 12 mV under tap 6, so ripple in the rb decisions can move
c_rb from 5 to 6 and the read code from 2 to 3. The window then falls to 47.8 mV at 80 mV
(240 degrees). At 150 mV, a stretch condition, it falls to 37.9 mV at 210 degrees, under the
40 mV of the window row, which holds without ripple; every bit still read right there. On the
schematic netlists the same sweep had left 45.7 mV at 150 mV, and before the reference path was
rebuilt, 80 mV left 25.9 mV and 150 mV left 6.5 mV (fast, 60 degrees).

Corner crossings
----------------

The locked corners leave out some crossings of the specification's ranges. ``make crossings`` runs
each block's shortest bench and one whole read at them, through crossings/lomtrim_crossings.toml,
which adds these corners to the project's configuration. The figures below are from its run on the
extracted core on 2026-12-23. Every row was met but the stretch row window_slip in the supply
sweep below. The first run on the extracted core, before the
overrange gate's PMOS was widened, missed vref_settling at ss, 1.08 V, 105 C, wcs (2.08 mV) and
lost the read at fs, 1.08 V, -40 C with vddd at 1.32 V to a time step too small; both are in the
design failures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Read (c_rb, code, window mV)
     - vref settling, history (mV)
     - Offset sigma (mV)
     - Non-overlap (ns)
     - Weakest gate (uS)
   * - ss, 1.08 V, 105 C, wcs
     - 10, 5, 102.6
     - 1.47, 0.18
     - 2.18
     - 3.97
     - 117
   * - ff, 1.08 V, 105 C, bcs
     - 6, 3, 69.3
     - 1.13, 0.82
     - 2.48
     - 2.60
     - 184
   * - ff, 1.32 V, -40 C, bcs
     - 8, 4, 86.4
     - 0.13, 0.17
     - 2.40
     - 1.60
     - 395
   * - ss, 1.08 V, -40 C, bcs
     - 9, 4, 102.5
     - 0.35, 0.20
     - 2.11
     - 3.38
     - 90
   * - ff, 1.32 V, 105 C, wcs
     - 9, 4, 133.7
     - 0.83, 0.66
     - 2.78
     - 1.96
     - 412
   * - sf, 1.08 V, -40 C
     - 12, 6, 122.0
     - 0.26, 0.20
     - 2.14
     - 2.77
     - 135
   * - fs, 1.08 V, -40 C
     - 13, 6, 122.9
     - 0.33, 0.22
     - 2.19
     - 2.83
     - 137
   * - sf, 1.08 V, 105 C
     - 9, 4, 90.8
     - 0.98, 0.48
     - 2.33
     - 3.15
     - 151
   * - fs, 1.08 V, 105 C
     - 8, 4, 89.0
     - 0.79, 0.31
     - 2.36
     - 3.27
     - 149

Every read, with vddd at 1.08 V, at vdda and at 1.32 V, gave the right word with cal_fail low and
valid at 1435 ns. The slice reads every fuse against vref from 60 to 900 mV at each crossing, leaks
at most 5.97 nA (ff, 1.32 V, 105 C, wcs), and ladder and mux leak at most 18.1 nA there. The
offset is the untrimmed sigma of 30 samples at 0.25 V. The first run of the crossings, on
schematic netlists before the ladder bench fired its latches and before the sampling PMOS grew to
1u, missed vref_settling at ss, -40 C, bcs (7.3 mV) and fs, -40 C (7.2 mV), on the first, cold
step of the bench. Both are in the design failures.

The window over the supply at ff, 105 C, bcs (DR-11), from the same target, at ibias 10 uA and at
both ends of its range:

.. list-table::
   :header-rows: 1

   * - vdda (V)
     - 1.08
     - 1.11
     - 1.14
     - 1.17
     - 1.20
     - 1.23
     - 1.26
     - 1.29
     - 1.32
   * - Window (mV)
     - 69.3
     - 67.2
     - 64.9
     - 62.4
     - 59.9
     - 57.3
     - 90.7
     - 91.7
     - 90.0
   * - c_rb
     - 6
     - 6
     - 6
     - 6
     - 6
     - 6
     - 5
     - 5
     - 5
   * - Window at 8.5 uA (mV)
     - 76.5
     - 74.9
     - 73.2
     - 71.5
     - 69.8
     - 68.0
     - 66.2
     - 64.4
     - 62.6
   * - Window at 11.5 uA (mV)
     - 93.3
     - 92.5
     - 90.9
     - 88.8
     - 86.5
     - 84.1
     - 81.6
     - 79.1
     - 76.5

Below 1.26 V the blown replica lies above tap 6 and c_rb is 6, and the window is smallest at
1.23 V (57.3 mV), where the plan's analysis put it at 53 mV. The stretch row window_slip, against
the tap one code above, reads 19.3 mV there, and 21.9 mV at 8.5 uA and 1.32 V. Every run of the
sweep read the right word with cal_fail low.

Yield
-----

``make yield`` reads 10,000 parts at each corner on the chip model, in one Icarus run a corner
(model/yield_tb.sv), after the model bench has made the corner's parameters. Each part draws every
data fuse intact or blown with equal odds and its resistance uniformly from 0.75 to 1.5 times the
replica of its material at that corner, every latch offset (replicas included) from a normal
distribution with the bench's mean and sigma at the blown replica's level, and 80 mV p-p of
100 MHz ripple on vdda and vssa in antiphase at a random phase, with the polarity changing from
one part to the next. The seed is fixed (1). The window is the smallest distance of a data fuse
node from the held vref, and the margin the same less the fuse's own latch offset. From ``make
yield`` on 2026-12-23, before the core was drawn (parameters from the extracted slice and bias and
the schematic blocks):

.. list-table::
   :header-rows: 1

   * - Corner
     - Parts
     - Bit errors
     - Words wrong
     - cal_fail raised
     - Smallest window (mV)
     - Smallest margin (mV)
   * - tt
     - 10,000
     - 0
     - 0
     - 0
     - 90.03
     - 87.18
   * - slow
     - 10,000
     - 0
     - 0
     - 0
     - 146.99
     - 141.54
   * - fast
     - 10,000
     - 0
     - 0
     - 0
     - 51.49
     - 49.89

No part failed. At fast the smallest window (51.5 mV) comes from parts whose rb decisions see the
ripple push c_rb from 5 to 6. One read of the model at each of the twelve phases of the ripple
sweep (fast, 80 mV, offsets at their mean, read_tb.sv with the parameters of this run) gives c_rb 6
and windows of 56.6 to 57.8 mV at 240 to 300 degrees, and c_rb 5 with 83.7 to 92.5 mV elsewhere.
The transistors of the same time (schematic netlists) gave c_rb 6 at 270 and 300 degrees with
53.0 and 57.7 mV; the extracted core gives c_rb 6 at 240 to 300 degrees with 47.8 to 56.8 mV,
which this model run, made before the core was drawn, was not set against. The model takes the
ripple as a change of the ladder's span at the instant that sample closes and leaves out its
effect on the sense current and on the latch, so it follows the code shift but not the last few
millivolts. A run of 10,000 parts takes about 200 s of one core.

Standby current
---------------

In power-down at fast the analog blocks draw 157.3 nA (limit 200 nA), from vdda and, for sout's
level shifter, from vddd, and the controller draws 3940 nA from vddd. The controller's supply is
measured apart.

The standby bench reads the current as the charge drawn from vdda and the level shifter's vddd
over five clk cycles, so every
charge that the running clock moves in and out of vdda returns within the window and only the
charge that is used up remains. Its windows sit before a read (pg rises at 1 us), 3 us after pg
falls with clk still running, and with clk stopped. The figure is the largest of the three. In the
CI run on a clean clone of 2026-12-23, on the extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (nA)
     - After (nA)
     - clk stopped (nA)
   * - tt, 1.2 V, 27 C
     - 5.79
     - 6.86
     - 6.56
   * - slow, 1.08 V, -40 C
     - 0.89
     - 2.27
     - 2.08
   * - fast, 1.32 V, 105 C
     - 153.0
     - 157.3
     - 153.9

The figure is 157.3 nA at fast. A power-down operating point with clk low (``signoff sim``, before
the sampling PMOS grew to 1u) gave 4.2, 0.7 and 147.5 nA, so the windows before a read lie a few nA
above it, which is the clock's own charge in the phase generator and the tail of the mid-rail
start. After a read the current falls only slowly back, because the middle node of the ladder
header, the switched code rail and the stack nodes of the buffers (pushed below vssa when their
inputs fall) decay by leakage alone. Three microseconds after pg falls the after window still reads
1.1 to 4.3 nA above the before window, so the figure is slightly pessimistic.

The measurement is checked by the row standby_readback: 2.3 mm of rhigh from vdda to vssa draws
about 100 nA at slow while the reader stays powered down, and the bench reads it back 0.91 nA high
in the CI run, within the row's 2 nA. That difference is the reader's own current (0.88 nA in the
same window without the load), so the measurement itself is good to a few hundredths of a nA.

With vddd at 1.08 V under vdda at 1.32 V (row standby_unequal_supplies, fast) all three windows
read as with equal supplies (156.7 nA in the CI run), since every controller output is low in
power-down. A high output at 1.08 V would leave the PMOS of its ctrl_buf partly on, 320 nA per
buffer at fast against 3.3 nA with the input low.

The controller's own leakage is reported on its synthesised netlist (stretch row logic_leakage).
Yosys maps rtl/lomtrim_ctrl.sv onto the kit's standard cells with the typical Liberty, which gives
319 cells of 25 kinds, 51 of them flops, with 3192 transistors. logic/spice.tcl writes that netlist
as SPICE on the kit's standard-cell netlists. After the transient, the standby bench re-reads the
deck with the synthesised controller in place of the reader and takes an operating point, so the
transistors never slow the transient. The controller has a supply source of its own at vddd, with pg
low through 1 kohm, clk stopped low through 50 ohm, q_ri and q_rb low through 1.5 kohm and the
margin pins low through 1 kohm. The figure is the current of that source. From the CI run on a
clean clone of 2026-12-24, on the kit's standard-cell schematics with no wiring:

.. list-table::
   :header-rows: 1

   * - Corner
     - i_logic_na (nA)
   * - tt, 1.2 V, 27 C
     - 46.0
   * - slow, 1.08 V, -40 C
     - 4.60
   * - fast, 1.32 V, 105 C
     - 3940

With vddd at 1.08 V the controller draws 3276 nA at fast. The margin modes' synchroniser, mode
register and read-code arithmetic took the controller from 241 to 319 cells and its leakage at
fast from 3183 nA (CI run of 2026-12-23). The 1 Tohm shunt adds 1.7 to 2.1 nA to
every figure (operating points with 1 and 10 Tohm), which is half of the slow one. The kit's cells are
built from minimum-length devices throughout, and at fast the controller draws 25 times the current
of the analog blocks.

Leakage budget
--------------

The budget rests on bench leakage, which prints the off-current per micrometre of each lv device
kind. At ff, 1.32 V, 105 C (CI run):

.. list-table::
   :header-rows: 1

   * - Device, L
     - Off-current (nA/um)
   * - NMOS 0.13 um
     - 3.74
   * - NMOS 0.5 um
     - 25.4
   * - NMOS 1 um
     - 22.6
   * - two stacked NMOS 0.13 um
     - 0.81
   * - PMOS 0.13 um
     - 8.16
   * - PMOS 0.5 um
     - 0.74
   * - PMOS 2 um
     - 0.26

Long lv NMOS leak more than minimum ones in this kit, so every NMOS that is off across the supply
in power-down is minimum length or stacked, and every such PMOS is 0.5 um or longer.

A power-down operating point at the fast corner, one supply source for each instance, split the
first 331 nA of the core (before the switched rail). The code and over buffers drew 188 nA, the gate
leakage of the mux gates that they held at vdda. With their rail switched off the core drew
145 nA at that operating point, split as below. The split predates the present reference path:
the stacked ladder header now leaks 8 nA where the single one leaked 12 nA, and ladder and mux
together leak 18.1 nA at fast (row ladder_off_current, CI run).

.. list-table::
   :header-rows: 1

   * - Blocks
     - nA at ff, 1.32 V, 105 C
   * - ten slices
     - 55
   * - ctrl_buf (nine on vdda)
     - 33
   * - phase_gen
     - 19
   * - shift chain (ten stages)
     - 17
   * - ladder header
     - 12
   * - vref_mux
     - 5
   * - rail_gate and the five switched buffers
     - 5
   * - bias
     - 1.5

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - bias
     - Diode PMOS unit 4u/2u to ibias through a stacked enable pair. Off: pbias pulled to vdda, ibias tied to vssa
   * - sense_slice
     - Weak pair (two 4u/2u units), strong PMOS 1u/0.5u, sampling gates (NMOS 0.3u/0.5u, PMOS 1u/0.5u), reset NMOS, latch (PMOS 2u/0.5u on one head, NMOS 2u/1u with a foot for each side), q buffer and a matched dummy buffer on n2. Drawn in Magic (layout/sense_slice.tcl), 479 um2, cross-quad latch pairs with shorted dummies
   * - ladder
     - 32 rppd units of 470 ohm (4u x 7u), half units at the ends and around the overrange tap, 15 kohm in all, behind two stacked PMOS headers of 160u/0.5u
   * - vref_mux
     - Two levels: 16 tap gates (NMOS 4u/0.5u, PMOS 2u/0.5u) into four groups, four group gates (NMOS 8u/0.5u, PMOS 4u/0.5u) and an overrange gate (NMOS and PMOS 8u/0.5u) onto vref, and a NOR predecoder on the switched rail
   * - phase_gen
     - clk gated by shift_en and pg, cross-coupled NAND pair with delay pairs into 2u x 2u MIM loads
   * - shift_stage
     - Master and slave clocked inverters, load gate into the slave node, clear NMOS on both nodes
   * - ctrl_buf
     - Two inverters (PMOS 2u/0.5u, stacked NMOS 1u/0.13u) giving each control signal and its complement
   * - rail_gate
     - PMOS header 4u/0.5u for the code and over buffers and the mux predecoder, off in power-down
   * - level_shift
     - sout to vddd: inverter on vdda, stacked 1u/0.13u NMOS pull-downs against a cross-coupled
       0.5u/0.5u PMOS pair on vddd, output inverter on vddd

The fuses are the kit's rsil and rhigh, 1 um wide, sized for their nominal values at 27 C on
typical resistors: 20.55 um (150 ohm), 27.83 um (200 ohm) and 42.40 um (300 ohm) of rsil, and
10.04 um (15 kohm), 13.42 um (20 kohm) and 20.19 um (30 kohm) of rhigh.

Every leaf cell is an xschem schematic with its devices wired, supplies at the top and bottom and
signals from left to right, and each netlists to the same devices and nets that its layout is
checked against.

.. figure:: plots/sense_slice_schematic.png

   The sense slice (xschem/sense_slice.sch), exported by ``make schematic-plot``. The fuse node and
   vref enter at the left, the sampling gates and the latch reset feed the cross-coupled latch,
   and q leaves through its buffer at the right, with a matched dummy buffer on n2.

Layout
------

Every block is drawn by a short Magic script in layout/ on the shared shapes of layout/shapes.tcl
(``make layout``), clean in the kit's DRC deck and matched by LVS, and each has a configuration
of kind analog with one row of its own, judged on its extracted netlist with its next stage as
load at the three corners.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Matching and placement
     - Own row (configuration signoff/CELL.toml)
   * - sense_slice
     - 479
     - Cross-quad latch pairs with shorted dummies, equal wiring of n1 and n2
     - latch_offset, offset_low, offset_rb
   * - bias
     - 39
     - Diode unit of the weak pairs' size
     - weak_current: weak pair against twice ibias, within 10%
   * - ladder
     - 2401
     - One row of 40 equal rppd units, the chain between a dummy at each end, every tap taken
       alike; wire resistance extracted
     - tap_steps: every step within 2% of the mean step in 30 mismatch samples
   * - vref_mux
     - 917
     - Tap gates in tap order, four groups wired as shifted copies, group gates in two 4 um
       fingers around the vref contact, the overrange PMOS in two fingers as well
     - vref_step_settling: sampled vref within 2 mV of its tap after the largest steps
   * - phase_gen
     - 143
     - The phi2 path drawn once and mirrored for phi1, cross-over routes of equal length
     - nonoverlap_drawn: at least 0.75 ns between the phases, ten drawn stages as load
   * - shift_stage
     - 269
     - 26 um wide, the slice pitch, tracks and rails through the cell so stages abut, phi2 lines
       shielded
     - lowest_clock: the word at 4 MHz
   * - ctrl_buf
     - 32
     -
     - buffer_delay: sample into ten slices within 3 ns
   * - rail_gate
     - 19
     - Two fingers
     - rail_recovery: switched rail within 12 mV of vdda when sample opens
   * - level_shift
     - 81
     - vdda and vddd wells apart
     - shift_delay: within 3 ns with vddd at either end of the range

The core is placed as in the figure (layout/floorplan.tcl, ``make floorplan``): the ten slices in
one row at a 26 um pitch with each shift stage under its slice, the mux over the left end of the
slice row with the ladder over it, the bias block and the phase generator at the left ends of their
rows, and the buffers, the rail gate and the level shifter in a block to the left. It spans
294 x 113 um. The script takes each cell's size from its GDS, runs each net between the cells from
its driver to its last load, and writes the wire loads of spice/lomtrim_wires.spice at the kit's
0.173 fF/um (the signal wire figure of the kit's OpenROAD platform, neighbours included), which the
core includes. The 57 nets carry 806 fF in all: 49 to 56 fF on each control line along the slice
row, 51 fF on bias_en_b to the ladder header, 46 fF on pbias, 41 fF on the vref bus, 16 to 21 fF
on each code line, 10 to 11 fF on load, load_b and clr up to stage 0 and 0.4 fF on each phase line
(the shift row's tracks run through the abutted stages and are extracted with them, and the phase
generator sits next to stage 0), and 3 fF on each tap and each q.

.. figure:: plots/core_floorplan.png

   The drawn cells as the core is floorplanned (``make floorplan``, 2026-12-23).

.. figure:: plots/sense_slice_layout.png

   The drawn sense slice (layout/sense_slice.tcl), 479 um2, from ``make plots``.

Controller implementation
-------------------------

The controller (rtl/lomtrim_ctrl.sv) goes through the kit's stock OpenROAD-flow-scripts flow on
the platform ihp-sg13g2, from Yosys to the routed and filled layout and its GDS, by flow/run.tcl
(the bench flow, or ``make flow``). The script then counts the routed design's DRC violations (the
detailed router's checker on the final database, fill cells included) and antenna violations, and
times it in OpenSTA with the slow (sg13g2_stdcell_slow_1p08V_125C) and the fast
(sg13g2_stdcell_fast_1p32V_m40C) Liberty, one corner to a session, on the flow's extracted
parasitics with derates of 0.95 early and 1.05 late. The table is from the bench flow in the CI
run on a clean clone of 2026-12-24, on the controller with its margin modes, with the other
benches running beside it. The clock figures and the paragraph under the table are from ``signoff
sim signoff/lomtrim.toml flow --corner tt`` on 2026-12-23, before the margin modes, alone on the
machine, and were not measured again.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - Cells after synthesis (typical Liberty)
     - 466, of which 51 flip-flops; 6,590 um2
   * - Cells after routing, without fill
     - 503 (ten clock buffers, nine clock inverters, 57 buffers of the port and timing repair);
       6,824 um2
   * - Core, die
     - 18,099 um2, 172.2 x 172.2 um
   * - Utilisation of the core
     - 38%
   * - Routing DRC and antenna violations (row flow_violations)
     - 0 and 0
   * - Worst setup slack, slow and fast (row flow_setup_slack)
     - 4.179 ns and 4.545 ns
   * - Worst hold slack, slow and fast (row flow_hold_slack)
     - 0.367 ns and 0.123 ns
   * - Clock latency and skew at slow (2026-12-23)
     - 0.39 to 0.44 ns, 0.05 ns
   * - Time of the run, 2 threads
     - 238 s wall, 230 s CPU

The flow's own final timing agreed within 6 ps (4.173 ns setup and 0.117 ns hold). The worst
setup paths run from the code flops to their ports, checked against the next falling edge, and
the worst hold paths from the output flops to their ports at fast. Between registers the least
setup slack at slow is 7.81 ns, on the half-cycle paths into fire and rst_b, and the latest
full-cycle path (into code[3]) arrives 11.7 ns after its edge.

Constraints (flow/lomtrim_ctrl.sdc). clk has a period of 20 ns, with 0.2 ns of uncertainty for
setup and 0.05 ns for hold. The port budgets count from the clock's mean arrival at the registers
(``at_mean_arrival`` of the sign-off tool's sdc.tcl), since q_ri and q_rb answer controller outputs
launched by the same tree. q_ri and q_rb are captured on the falling edge: they arrive at most
10 ns after a falling edge (fire's flop, its ctrl_buf and the latch decision in half a period) and
may change right after one (rst_b falls on the edge that captures q). Every output must settle
5 ns before the next edge of either polarity, since the sequence orders its outputs by half
cycles, and drives 20 fF, the input gates of a ctrl_buf (1.26 um2 at 15 fF/um2) with margin.
pg has a false path: its release is taken by the two-flop synchroniser, and every other flop
but the first of the margin synchroniser sees its reset value at D until pg_sync rises. The
margin pins are static, but they feed D, so they keep a budget of half the period (a false path
left the synchroniser's D pins unconstrained, which the flow's timing check refuses).

The RTL has four falling-edge flops (q_ri_seen, q_rb_seen, rst_b, fire) and the kit has no such
cell. Yosys maps each to sg13g2_dfrbpq_1 behind an inverter of clk, and the flow's clock tree
step gives each of the four its own copy of the inverter after the leaf buffers. OpenSTA times
them on the inverted clock, so q_ri and q_rb are captured at the falling edges (10 and 30 ns in
the reports), with the inverter in the capture clock path. The hold repair put a delay cell
(sg13g2_dlygate4sd3_1) on q_ri and on q_rb, where q may change right after the capturing edge
and the inverted clock comes 25 ps (fast) to 50 ps (slow) after the rest, and one between
pg_meta and pg_sync, which was inside the hold margin of 0.1 ns.

ORFS variables that differ from the stock ones (flow/config.mk):

- CORE_UTILIZATION = 35: the flow needs a core size; 35% gives a core of about 110 um, more than
  the 100 um that the platform's core ring wants.
- CORNERS = slow fast, with the platform's SLOW_LIB_FILES and FAST_LIB_FILES: the stock flow
  repairs at one corner only.
- HOLD_SLACK_MARGIN = 0.1: hold is repaired with 0.1 ns to spare, against the final timing's
  small differences from the flow's.
- CTS_CLUSTER_SIZE = 8: Liberty's fanout limit of 8 binds the leaves of the clock tree too.
- CTS_BUF_DISTANCE = 100: the root of the tree needs a buffer distance under the same limit;
  50 to 200 um has served on this kit.
- SKIP_CTS_REPAIR_TIMING = 1 with POST_CTS_TCL = flow/post_cts.tcl: the SDC is read again once
  the tree is built, so that the port budgets count from its mean arrival, and setup and hold
  are repaired then.
- MAKE_TRACKS = flow/make_tracks.tcl: tracks on the cells' grid, 0.48 um across and 0.42 um up on
  Metal1 to Metal5, where the platform's miss it.
- FASTROUTE_TCL = flow/fastroute.tcl: a global routing layer adjustment of 0.3 in place of 0.05,
  which leaves the detailed router room on those tracks.
- FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2: the platform's list has decap cells, which break
  rule M1.b.

The run script also sets WORK_HOME to the run folder, NUM_CORES to 2, the tools to those on PATH
(OPENROAD_EXE, OPENSTA_EXE, YOSYS_EXE; the installed flow has none of its own) and TMPDIR to
/tmp, where Yosys's abc can hang under a long TMPDIR.

Left out: the parasitics are the flow's single extraction with the platform's OpenRCX rules, at
both corners, with no RC corner of their own. The flow's ``make lvs`` fails as installed and is
not run, and neither is the kit's KLayout DRC deck on the GDS, so the violations are those of the
router's checker and the antenna check. The input and output budgets are the project's estimates;
no bench measures the latch's decision time against them.

Logic bench
~~~~~~~~~~~

The bench logic (model/logic_tb.sv, ``make -s -C model logic``) runs the controller's RTL in
Icarus against the real-number model of the core, with the parameter files of tests/cases for tt,
slow and fast. It acts as the trim bank and takes the codes from the trial code held at each
falling edge of sample. We compute the expected codes in the bench from the file's sampled vref
table and each replica's node on the weak pair. A code is the largest whose sampled vref plus the
latch offset lies below the node, and the read code is that of the mode (see Margin modes).

Every read checks the word, sen at exactly ten rising edges, valid from the 72nd rising edge after
pg rises until pg falls, both searches' trial codes, the overrange and read decisions, and
cal_fail. The cases are:

- at every corner, the test pattern and its inverse, four words that put both ends of both
  spreads on every slice, the four words with every data fuse at one end, and the test pattern
  with every latch offset at +3 and -3 sigma (all alike, and data against replicas)
- at every corner, ri open (1 Gohm) and shorted, rb open and shorted, rb at the intact replica's
  value, ri at the blown replica's value, rb above the overrange tap and 30 mV under it, codes 3
  and 4 and codes 0 and 1 (cal_fail), codes 0 and 2 and codes 3 and 5 (no cal_fail), and ri
  opening or rb shorting after the overrange decision, which only the read-back at the load sees
- at tt, pg falling in settle, in each search, at the overrange and read decisions, at the load,
  mid-shift and after valid (once more with cal_fail high), in each clock phase, with every
  output low 1 ns later and a read right after it
- at tt, clk held low and held high for 1.2 us in the rb search, with fire high and mid-shift,
  with no output changing while it is held
- at every corner in margin-high and in margin-low, the test pattern and its inverse, the four
  words of spread ends, the offsets of data against replicas at 3 sigma both ways, codes 0 and 2
  and codes 3 and 5 (no cal_fail) and codes 3 and 4 (cal_fail, read at the mid code)
- at every corner in each of the three modes, a weak blown fuse halfway between the normal and
  the raised threshold and a damaged intact fuse halfway between the lowered and the normal one
- at tt, the mode pins changed with pg high in settle, in the rb search, at the read decision and
  mid-shift, for each change of mode, with the read held in the mode taken at power-up
- at tt, pg falling in each margin mode in the ri search, at the read decision, mid-shift and
  after valid, in each clock phase, with a read in the same mode right after it

.. list-table::
   :header-rows: 1

   * - Run
     - Cases
     - Checks
     - Failures
     - Time
   * - ``make -s -C model logic``, 2026-12-24, model with the
       parameter files of tests/cases
     - 245
     - 4,325
     - 0
     - 7 s wall

A shorted ri reads like a good part, as its node and a good ri's both lie under tap 0. At tt the
blown replica sits 7 mV above tap 10, so a latch offset of +3 sigma on rb gives c_rb 9 and the
read code 4, with every word still right. The planted fault tests/faults/overrange_replica.patch
takes the overrange decision from ri and fails 8 checks (rb open and rb above the overrange tap at
every corner, and the two pg falls with cal_fail high). The mode cases' failures are counted apart
(figure mode_failures, row logic_modes), and the planted fault tests/faults/margin_pins.patch,
which takes the two mode pins in swapped order, fails 45 of their checks: every margin-low read
runs as a normal one.

Planted faults
--------------

Each fault is a patch that the sign-off tool's fault check applies to a copy of the project, and
the named row must then fail. Every one did in the CI run.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - tests/faults/predecode_copy.patch
     - the predecoder gate for code 01 takes code1_b, as a copy of the gate for 11 would
     - mux_decode (bench ladder)
   * - tests/faults/replica_length.patch
     - the blown replica is drawn at the 30 kohm length instead of 20 kohm, which moves the
       model's c_rb, code and window
     - model_window (bench model)
   * - tests/faults/overrange_replica.patch
     - the controller's overrange check takes ri's answer in place of rb's
     - logic_bench (bench logic)
   * - tests/faults/margin_pins.patch
     - the controller's mode synchroniser takes the margin pins in swapped order, so margin-low
       reads as a normal read
     - logic_modes (bench logic)
   * - tests/faults/latch_drain_contact.patch
     - the latch drains of the drawn slice lose their contacts
     - lvs (drawn slice's configuration)

Simulation set-up
-----------------

All runs use Gear integration with reltol 1e-3, and the whole-circuit benches a 5 ns step limit
and the KLU solver (benches/harness.inc). Every run
has a 1 Tohm shunt on every node (ngspice's rshunt), without which the operating point at the slow
corner did not converge in some runs. The shunt draws
about 1 pA for each node at the supply, which adds 0.3 nA to the standby current at every corner
(operating points with 1 and 10 Tohm). The co-simulated controller cannot be restarted inside a
deck, so each condition is a run of its own.

CPU time
--------

A whole-circuit run spends most of its time evaluating the PSP models, once for every Newton
iteration (82% in matrix load in a profile of a read at tt), and the factoring takes most of the
rest. The co-simulated controller, the saved vectors and the measurement code take under 1%.
Because the bridges are XSPICE devices, ngspice cuts trtol from 7 to 1 for the whole circuit, and
the benches set it back to 7.

Unless a deck sets num_threads, ngspice runs the device models on two OpenMP threads, and every
deck but the co-simulation bench did so until the second CI run of 2026-12-23: a run
took 1.6 to 2 times the CPU of one thread for at most a fifth less wall time, and the eight runs
at once of ``signoff run`` shared eight cores among sixteen threads. Every deck now sets one
thread, and the whole-circuit runs factor with KLU in place of the Sparse solver. Paired reads of
the extracted core, two runs at once on the otherwise idle machine, each the read deck that
``signoff run`` wrote in an earlier CI run of the same day with only the settings changed, timed
by ``/usr/bin/time`` (CPU is user plus system time of all threads):

.. list-table::
   :header-rows: 1

   * - Setting, corner
     - Wall (s)
     - CPU (s)
   * - Sparse, two threads, fast
     - 85.6
     - 169.0
   * - KLU, one thread, fast
     - 107.6
     - 107.5
   * - Sparse, two threads, slow
     - 109.5
     - 216.6
   * - KLU, one thread, slow
     - 114.6
     - 114.4

Both settings gave the same codes, word, cal_fail, valid time and window (89.994 mV at fast,
165.29 mV at slow). A read costs 36% less CPU at fast and 47% less at slow, short of half at fast.
A step limit of 5 ns cut a read at fast to 82 CPU-s, but it stopped the 150 mV ripple run at slow,
60 degrees, with a time step too small on a clock edge of the shift, with either solver, and so did
1 and 2 ns with KLU; the limit stays at 0.5 ns. The whole-circuit runs also put 10 aF from every
node to ground (``cshunt``), since two 150 mV ripple runs at slow had stopped in the same way while
a latch fired; the paired reads above ran without it, and the slow ripple reads with it took 107
and 109 CPU-s. It did not keep the 150 mV run at slow, 60 degrees, from stopping in the last CI
run, which signoff/pending lists. Trapezoidal integration and a relative tolerance of 2e-3 each
stopped several whole-circuit runs in CI in the same way, a charge tolerance of 1e-13 C
moved c_rb at tt, and trtol 12 stopped the co-simulation with a time reversal, so none of them is
used. The 150 mV opposite-phase ripple row, a stretch row of the project's, left CI for
``make ripple-sweep``, and the replica fault aims at a row of the model bench at tt alone
(model_window_typical), so it reruns one corner where it ran three.

The margin modes added nine whole reads (the margin bench, 1,045 s summed and 125 s at the
longest in the CI run on a clean clone of 2026-12-24) and two more calibrations on transistors
to each run of the model bench (1,146 s summed over its three corners against 826 s), and that CI
run took 40.5 minutes. A second CI run on a clean clone of the same design, after only the logic
bench's cases were regrouped, took 47.2 minutes. The table below is from the run before them.

CPU of each bench in the CI run of ``make test`` on a clean clone of 2026-12-23, which took 32.1
minutes on eight cores. ``signoff run`` runs eight decks at once, each one ngspice process on one
thread; the model bench is a script that runs its decks one after another, and the flow is the
stock OpenROAD flow. Each figure is a run's time from its command to the last line of its log on
the busy machine, summed over the bench's runs; with one thread a run and eight runs on eight
cores, that stands for its CPU (the flow's own threads aside). The ten configurations took
12,501 s between them, 9,601 of them in signoff/lomtrim.toml, whose spec check took 1,213 s and
whose faults 270 s; sense_slice's 210 offset runs took 326 s, the other eight configurations, with
their DRC, LVS and extraction, 153 s together, and the build and the controller's testbenches the
remaining 157 s.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Run time, summed (s)
     - Longest run (s)
   * - lomtrim
     - blank
     - 1
     - 103
     - 103
   * - lomtrim
     - calfail
     - 9
     - 921
     - 106
   * - lomtrim
     - conductance
     - 3
     - 1
     - 0
   * - lomtrim
     - cosim
     - 3
     - 31
     - 10
   * - lomtrim
     - flow
     - 1
     - 83
     - 83
   * - lomtrim
     - ladder
     - 3
     - 202
     - 68
   * - lomtrim
     - leakage
     - 3
     - 1
     - 0
   * - lomtrim
     - logic
     - 1
     - 3
     - 3
   * - lomtrim
     - model
     - 3
     - 826
     - 285
   * - lomtrim
     - offset
     - 30
     - 400
     - 17
   * - lomtrim
     - offset_inverted
     - 1
     - 0
     - 0
   * - lomtrim
     - offset_known
     - 1
     - 0
     - 0
   * - lomtrim
     - read
     - 5
     - 542
     - 117
   * - lomtrim
     - read_inverse
     - 1
     - 113
     - 113
   * - lomtrim
     - reset
     - 1
     - 0
     - 0
   * - lomtrim
     - ripple
     - 27
     - 3085
     - 132
   * - lomtrim
     - shift
     - 3
     - 20
     - 7
   * - lomtrim
     - slice
     - 3
     - 89
     - 31
   * - lomtrim
     - standby
     - 4
     - 1226
     - 324
   * - lomtrim
     - standby_readback
     - 1
     - 49
     - 49
   * - lomtrim
     - window
     - 19
     - 1632
     - 93
   * - lomtrim
     - fault overrange_replica
     - 1
     - 4
     - 4
   * - lomtrim
     - fault replica_length
     - 1
     - 270
     - 270
   * - sense_slice
     - offset
     - 210
     - 2554
     - 16
   * - sense_slice
     - fault latch_drain_contact
     - 1
     - 1
     - 1
   * - bias
     - bias_mirror
     - 3
     - 12
     - 4
   * - ladder
     - steps
     - 90
     - 107
     - 2
   * - vref_mux
     - vref_mux
     - 3
     - 60
     - 21
   * - vref_mux
     - fault predecode_copy
     - 1
     - 1
     - 1
   * - phase_gen
     - phases
     - 3
     - 39
     - 13
   * - shift_stage
     - shift
     - 3
     - 27
     - 10
   * - ctrl_buf
     - ctrl_buf
     - 3
     - 57
     - 19
   * - rail_gate
     - rail_gate
     - 3
     - 35
     - 12
   * - level_shift
     - level_shift
     - 6
     - 6
     - 2

The first CI run of the same day on the drawn core, with two threads a run and the 5 ns step
limit, took 31.4 minutes and lost the 150 mV ripple run at slow, 60 degrees; a later one with one
thread and the 0.5 ns limit took 33.9 minutes. The runs differ in more than one setting, and these
figures were not split between them. CI stays above the specification's aim of 30 minutes, and
ci_time stays in signoff/pending with its figure.

Known limits
------------

- At slow (ss, 1.08 V, -40 C, wcs) the blown replica's node (about 552 mV) lies above the top tap
  (about 519 mV), so the rb search returns 15 whatever rb does. This follows from the ladder's range
  over the lower half of the supply. The read costs nothing by it (read code 7, window 165 mV), and
  the overrange decision still tells an open rb from a good one. The chip model reproduces it.
- At fast the blown replica sits 10 to 12 mV under tap 6, so latch offset or supply ripple in the
  rb decisions can move c_rb from 5 to 6. The read code then moves from 2 to 3 and the window falls
  from about 90 to about 50 mV. The stretch row window_slip reports the window against the tap one
  code above the read code at each corner.
- A replica that is partly open (say 40 kohm) raises vref without reaching the overrange tap, and
  blown data fuses near 15 kohm can then read intact at the fast corner. Two replicas cannot tell
  this apart.
- At tt the blown replica sits 7 mV above tap 10, so a latch offset of +3 sigma on rb gives c_rb 9
  and the read code 4 (logic bench). Every word stays right.
- The controller on vddd leaks 3.9 uA at fast in power-down (46.0 nA at tt), 25 times the analog
  blocks, because the kit's standard cells are minimum-length devices. Where the chip's standby
  budget cannot take it, vddd should come from a switched logic domain that is off while pg is
  low. The reader needs no state across power-down.
- Margin-high places the raised threshold at least 0.375 pitch (12.7 to 15.5 mV) under the low
  end of the blown spread only where rb lies just above its code's tap, which an ibias inside its
  range can bring about at every c_rb. There a latch offset of 3 sigma on the data slice against
  3 sigma on rb reads a 15 kohm blown fuse as 0 in margin-high, so a good part fails the screen
  (chip model at tt with the sense current at 9.6 uA, and at slow at 8.5 to 8.65 uA). The rows
  run at 10 uA, where the window is 20.3 mV at tt. A step with room for that offset leaves one
  code at tt, where no fuse could then lie 20 mV from both thresholds, and the step follows the
  rows (design review, margin modes).
- The chip model leaves out the effect of ripple on the sense current and on the latch, and takes
  one latch offset distribution for every level.
- The controller's flow times the routed design on one extraction of nominal parasitics at both
  corners, and its DRC is the router's own check, not the kit's KLayout deck.
