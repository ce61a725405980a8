yosys -import

lassign $argv liberty netlist

read_liberty -lib $liberty
read_verilog -sv rtl/lomtrim_ctrl.sv
synth -top lomtrim_ctrl

# FLOPS
# The kit has no falling-edge flop, so those become rising-edge flops behind a clock inverter.
dfflegalize -cell {$_DFF_PN0_} 01
dfflibmap -liberty $liberty

# GATES
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X

# CHECKS
select -assert-none t:* t:sg13g2_* %d
tee -o [file rootname $netlist].stat stat
write_verilog -noattr -noexpr $netlist
