# Apurel logic constraints

current_design apurel_logic

# Clock
set period 50.0
create_clock -name CLK -period $period [get_ports CLK]

# Drive and load at the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget the data ports against CLK
# ACC and WCLK are the gated access and write clocks forwarded to the macro,
# so they carry no output delay. Timing them as data would make the clock
# tree a data path.
set data_inputs [all_inputs -no_clocks]
set data_outputs [get_ports {WEL PA[*] PB[*] RDY ISO CLAMP_EN HDR_OFF}]
set_input_delay -clock CLK -max [expr {0.2 * $period}] $data_inputs
set_input_delay -clock CLK -min 0.5 $data_inputs
set_output_delay -clock CLK -max [expr {0.2 * $period}] $data_outputs
set_output_delay -clock CLK -min 0.5 $data_outputs

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
