# Lomtrim

Lomtrim is a power-up eFuse reader for the trim bank of a SerDes lane, built from sg13_lv devices
on IHP SG13G2. At power-good it calibrates VREF on two replica fuses and reads eight data fuses into
a ten-bit serial word, well inside 2 us. It works from 1.08 to 1.32 V and from -40 to 105 C.

Each fuse hangs from vdda through a weak PMOS that carries 20 uA, mirrored from the chip's 10 uA
bias current, so an intact fuse (rsil, 150 to 300 ohm) sits a few millivolts above vssa and a blown
one (rhigh, 15 to 30 kohm) a few hundred. A strong PMOS in parallel carries the current while the
node settles and is then released. The fuse node and VREF are sampled through transmission gates
onto a cross-coupled latch sense amplifier, and the results load in parallel into a two-phase
dynamic shift register of clocked inverters. This is the abnormal-leakage sensor of Kanda et al.,
"Abnormal leakage current suppression scheme for low standby current SRAM" (title in translation),
section "Circuit configuration and operation", with the cell supply line replaced by a fuse.

VREF comes from a 16-tap rppd ladder of 15 kohm over the lower half of the supply, through a
two-level mux. A SystemVerilog controller runs a 4-bit binary search of the ladder against each
replica (200 ohm and 20 kohm) and sets VREF at the mid code, so every threshold tracks the fuse
material, the sense current and the supply. Each decision takes five clock cycles, with the
sampling gates open for 40 ns, so that the ten latch nodes draw their charge from the ladder and
the sampled VREF settles within 2 mV of its tap at every code.

## Block diagram

```
 ibias ─┤ bias ├─ pbias ──────────────┬──────────────┬─── ... (10 slices)
                                      │              │
 fuse[k] ─────────────────────── sense_slice[k]   sense_slice[ri], [rb] ── replica fuses inside
                                  │ vref   │ q[k]          │ q_ri, q_rb ──► controller
 ladder ─ vref_mux ◄─ code, over ─┘        ▼
                                  shift_stage[k] ──► ... ──► sout
 clk ─► phase_gen ◄─ shift_en, pg    phi1/phi2 ▲
 clk, pg ─► controller ─► ctrl_buf ─► bias_en, settle, code, over, sample, rst_b, fire, load, shift_en, clr_b
                       └─► sen, valid, cal_fail
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | Analog supply, 1.08 to 1.32 V |
| vddd, vssd | supply | Logic supply of the controller and of sout's level shifter, 1.08 to 1.32 V, above or below vdda |
| clk | input | Clock at the vddd level, 4 to 50 MHz. It may keep running while powered down |
| pg | input | Power-good at the vddd level, asynchronous, active high. Low powers everything down |
| margin, margin_high | input | Read mode at the vddd level, taken at power-up: margin low reads normally, margin high raises VREF with margin_high high (margin-high) and lowers it with margin_high low (margin-low) |
| ibias | input | 10 uA (8.5 to 11.5 uA) sunk by the chip's bias generator, which stays on while pg is low. The pin sits at 0.28 to 0.61 V over the corners |
| fuse0 to fuse7 | analog | Top of each data fuse. The fuse array returns to vssa |
| sout | output | Serial word on vddd, through a level shifter: d0 first, then d1 to d7, ri (expected 0) and rb (expected 1). Low outside the word |
| sen | output | High for exactly ten rising edges of clk, on each of which the trim bank samples sout |
| valid | output | Rises after the tenth bit and stays high until pg falls |
| cal_fail | output | Fewer than two codes between the replicas, rb above the overrange tap, or the replicas read back wrong |

## Margin modes

The reader is also the tester's screen after programming. In margin-high VREF is raised, so a blown
fuse must lie further above it to read 1, and in margin-low it is lowered, so an intact fuse must
lie further below it to read 0. Both come from the same calibration as a normal read: the code
moves from the mid code by `max(1, floor((c_rb - c_ri - 1) / 4))`, a quarter of the replica span,
which keeps the raised threshold under the low end of the blown spread and moves VREF by at least
40 mV at the three corners. The mode pins are taken at the fourth clk edge after pg rises
and held until pg falls, and no mode lengthens the read. On the extracted core the thresholds are
10.25, 13.97 and 6.53 kohm at tt (normal, margin-high, margin-low, as fuse resistance at the
corner), and every word reads right in every mode at every corner (datasheet, Margin modes).

Every output is on vddd. clk, pg, the controller's outputs into the analog buffers and the replicas'
answers into the controller cross between the supplies unshifted, which holds for any two supplies
in the range (rows read_vddd_low and read_vddd_high).

## Results

Every figure in the table is from the CI run of `make test` on a clean clone of 2026-12-24. Every
analog block is drawn in Magic and signed off extracted in a configuration of its own, and every
whole-circuit run simulates the extracted core: each block's extracted netlist, with the wire loads
between the blocks taken from the floorplan of the drawn cells. The chip model takes its
parameters from block simulations of the same netlists at each corner, the logic bench runs the
controller's RTL against the model, and the flow rows come from the routed controller. Every
configuration ends in SIGNOFF PASS. The datasheet (doc/datasheet.rst) has every row with its
margin and worst corner, the conditions, the supply domains, the bias and clock ranges, the corner
crossings, the ripple sweep and the model's yield run.

| Row | Limit | Result | Bench, worst corner |
|---|---|---|---|
| Every bit reads correctly | 0 errors | 0 | read, every corner |
| Inverse pattern | 0 errors | 0 | read_inverse, tt |
| 80 mV p-p ripple on vdda and vssa | 0 errors | 0 (47.8 mV of window) | ripple, every corner and six phases; window at fast, 240 degrees |
| 150 mV p-p ripple (stretch) | 0 errors | 0 in 8 of 9 runs (77.9 mV of window) | ripple, every corner at 0, 60 and 120 degrees; window at fast, 0 degrees; the run at slow, 60 degrees, stopped in the simulator |
| Power-good to valid | 2000 ns | 1435 ns | read, every corner |
| Mean analog current, blank bank | 450 uA | 278.8 uA | blank, tt |
| Powered-down analog current | 200 nA | 157.3 nA | standby, fast |
| Powered-down logic current (reported) | none | 3940 nA | standby, fast, synthesised controller |
| Latch offset sigma, untrimmed, extracted slice | 8 mV | 2.29 mV (3.36 mV at the rb level, slow) | offset, tt, 30 samples |
| Sense window | 40 mV | 90.0 mV | window, fast |
| Model code against transistors | 1 code | 0 | model, every corner |
| Margin modes: every bit right, weak blown and damaged intact fuses read as their mode decides | 0 errors | 0 | margin, every corner, three modes |
| Margin modes: those fuses from both thresholds that they lie between | 20 mV | 20.2 mV | margin, fast |
| Model code against transistors in every mode | 0 codes | 0 | model, every corner |
| Logic bench mode cases | 0 failures | 0 | logic, Icarus |
| Controller reset, no unknown output | 0 | 0 | reset, Icarus |
| Logic bench around the chip model | 0 failures | 0 | logic, Icarus, three corners' parameters |
| Controller in the stock OpenROAD flow: routing and antenna violations | 0 | 0 | flow |
| Controller's worst setup and hold slack, 5% derate | 0 ns | 4.179 and 0.123 ns | flow, slow and fast |

The model read 10,000 parts a corner with no bit error (`make yield`, run before the core was
drawn, on parameters from the extracted slice and bias and the schematic blocks). What is not met
is listed in `signoff/pending`, which `make test` prints: the CI time (40.5 and 47.2 minutes in two
runs against an aim of 30), the stretch row window_slip in the supply sweep of `make crossings` (19.3 mV at 1.23 V,
fast), the run of the stretch row read_ripple_150 at slow, 60 degrees, which stops in ngspice
with a time step too small, and the CPU of a whole read at fast, 36% less than before the drawn
core where the review of the finished reader asked for half. None of the four gates CI. The list
also names what is not built yet: the core drawn as one cell and Lomtrim-32, whose locked limits
are in signoff/. In margin-high a good 15 kohm fuse can read 0 where rb lies just above its
code's tap and the latch offsets add up to 3 sigma, so a good part can fail the screen (datasheet,
Known limits). Outside CI, `make ripple-sweep` on the
extracted core read every word right at twelve phases, but at 150 mV p-p and 210 degrees the
window fell to 37.9 mV, under the 40 mV that the window row holds without ripple (datasheet,
Ripple). `make crossings` on the extracted core met every row at nine crossings of the
specification's ranges but the stretch row window_slip in its supply sweep.

## Use

The project needs the sign-off tool `signoff`, which is installed on the build machine. It runs
every bench of `signoff/lomtrim.toml` at the corners of the specification and holds each figure to
its row. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. While
rows of the specification stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

Two commands do all the set-up and work, from a clone with the kit in `$PDK_ROOT/ihp-sg13g2`:

- `make read` builds the netlists and the controller and runs one power-up read of the test pattern
  on transistors at typical. It prints the word as the trim bank receives it (d0 first, as bits),
  the calibration codes, the sense window and the time from power-good to valid.
- `make test` builds everything, runs the controller's testbench in Icarus on the RTL and on the
  synthesised netlist, and then `signoff run` on signoff/lomtrim.toml (the whole reader on the
  extracted core, kind models) and on the configuration of each drawn block (sense_slice, bias,
  ladder, vref_mux, phase_gen, shift_stage, ctrl_buf, rail_gate, level_shift, kind analog, each with
  DRC, LVS, the extracted netlist and the block's own row), and prints `signoff/pending`. CI runs
  `.ci/run`, which installs what the build uses and calls `make test`.

Outside CI, `make crossings` runs each block's shortest bench and one whole read at the crossings
of the specification's ranges (with the margin bench in each mode), `make ripple-sweep` runs twelve ripple phases at the fast corner,
`make yield` reads 10,000 parts a corner on the chip model, `make floorplan` places the drawn cells
as the core is floorplanned and writes the wire loads between them (spice/lomtrim_wires.spice), and
`make plots` runs the model bench,
the offset bench and one read with its waveforms and draws the datasheet's plots in doc/plots with
gnuplot (Debian package gnuplot-nox). `make schematic-plot` exports the sense slice's schematic
for the datasheet with xschem and rsvg-convert (Debian package librsvg2-bin). Their results are in
the datasheet. After `make test`,
`make electrical-table` writes the datasheet's table of every row from the run's spec tables. `make flow`
takes the controller through the stock OpenROAD flow as the bench flow does, and leaves the run in
build/flow.

## Files

| Folder | Contents |
|---|---|
| xschem | Leaf cells: bias, sense_slice, ladder, vref_mux, phase_gen, shift_stage, ctrl_buf, rail_gate, level_shift |
| layout | Magic Tcl scripts of every drawn cell on their shared shapes, the floorplan of the core and the layout pictures' script |
| spice | Levels above the leaf cells, the core's wire loads from the floorplan, and the controller's co-simulation wrapper with its bridges |
| rtl | Controller, its d_cosim wrapper, the reset test and the testbench |
| flow | The controller's OpenROAD flow: configuration, SDC, run script and its timing and check sessions |
| logic | Synthesis of the controller onto the kit's standard cells, and the script that writes the gate netlist as SPICE |
| model | Real-number chip model, its one-read and yield testbenches, the logic bench |
| benches | ngspice decks, one per bench of the sign-off configuration |
| signoff | Sign-off configurations, the locked limits and the pending list |
| crossings | Configuration of the corner crossings, used by `make crossings` |
| tests | Planted faults (tests/faults) and the decks that test the project's own measurements (tests/cases) |
| doc | Datasheet, design review, design failures, the plots with their generator, and the generator of the datasheet's electrical table |
