# Units are those of the Liberty (ns, pF).
source /opt/signoff/sdc.tcl

# CLOCK
# 50 MHz from the chip. The uncertainty stands for the chip clock's jitter.
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Early and late derates of 5% on every cell and net, as at sign-off.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# clk and pg come from the chip's logic through a buffer of drive 4.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk pg}]
# q_ri and q_rb come from a slice's q inverter (0.5u/0.13u), weaker than any cell of the
# library: 0.5 ns covers its edge into the wire and one flop at the slow corner.
set_input_transition 0.5 [get_ports {q_ri q_rb}]
# Each output drives the first inverter of a ctrl_buf (PMOS 2u/0.5u, two NMOS 1u/0.13u): 1.26 um2
# of gate at 15 fF/um2 (2.24 nm of oxide), about 19 fF. sen, valid and cal_fail are taken alike.
set_load 0.020 [all_outputs]

set outside [at_mean_arrival clk]
set data_outputs [all_outputs]

# REPLICA INPUTS
# q_ri and q_rb come from the replica latches and are captured on the falling clk edge. Late:
# fire rises on a falling edge, and its flop, its ctrl_buf and the latch's decision get half
# the period; q's path to its flop gets the other half. Early: rst_b falls on the same falling
# edge that captures q, so q may change right after that edge (0 leaves the reset flop's
# clock-to-output, its buffer and the latch reset as margin).
set_input_delay {*}$outside -clock_fall -max 10 [get_ports {q_ri q_rb}]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports {q_ri q_rb}]

# OUTPUTS
# The sequence orders its outputs by half cycles (sample falls at a rising edge, fire rises at
# the next falling edge), so each output must settle within half a period of its edge. 5 ns of
# every half period are left to the ctrl_buf and the analog node behind it; an output may
# change right after its own edge.
set_output_delay {*}$outside -max 5 $data_outputs
set_output_delay {*}$outside -min 0 $data_outputs
set_output_delay {*}$outside -clock_fall -max 5 -add_delay $data_outputs
set_output_delay {*}$outside -clock_fall -min 0 -add_delay $data_outputs

# POWER-GOOD
# pg is asynchronous and clears every flop. Its release is taken by the two-flop synchroniser,
# and every other flop sees its reset value at D until pg_meta or pg_sync rises, so no path from
# pg needs a recovery, removal or data check. Its arrival is there only so that every input has
# one.
set_input_delay {*}$outside 0 [get_ports pg]
set_false_path -from [get_ports pg]

# MARGIN MODE
# margin and margin_high are static pins of the logic domain, taken by a two-flop synchroniser
# while the sequence waits for power-good and held in the mode register from then on. They are
# timed as if the chip's logic launched them on clk with half the period, which they need only
# where a tester drives them synchronously. Their first flop takes them only once pg_meta is high.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {margin margin_high}]
set_input_delay {*}$outside -max 10 [get_ports {margin margin_high}]
set_input_delay {*}$outside -min 0 [get_ports {margin margin_high}]
