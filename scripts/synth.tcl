# Apurel logic synthesis

yosys -import

# Take the paths from make
set liberty $env(LIBERTY)
set build $env(BUILD)

# Keep to ordinary logic cells
# The lpflow cells carry their own power-gating pins and the probe cells are
# test structures, so neither belongs in this netlist.
set dont_use {-dont_use *lpflow* -dont_use *probe*}

# Read the kit cells and the RTL
puts "synth: reading RTL"
read_liberty -lib $liberty
read_verilog -sv -DSYNTHESIS {*}$env(SOURCES)
hierarchy -check -top apurel_logic

# Synthesise and flatten
puts "synth: synthesising apurel_logic"
synth -flatten -nofsm -top apurel_logic
opt_clean -purge

# Map flip-flops and logic onto the kit
puts "synth: mapping onto sky130_fd_sc_hd"
dfflibmap {*}$dont_use -liberty $liberty
abc {*}$dont_use -liberty $liberty
opt_clean -purge

# Tie constants and buffer port-to-port connections
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

# Check that only kit cells remain
puts "synth: checking the mapped netlist"
hierarchy -check -top apurel_logic
select -assert-none t:\$*
check -assert

# Report and write the netlist
puts "synth: writing $build/apurel_logic.json"
tee -o $build/apurel_logic.stat stat -liberty $liberty
write_json $build/apurel_logic.json
write_verilog -noattr $build/apurel_logic.v
