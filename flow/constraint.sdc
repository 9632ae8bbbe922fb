# SAR calibration logic timing

current_design prescaler_cal

# Define the 50 MHz calibration clock
set period 20.0
create_clock -name cal_clk -period $period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks cal_clk]
set_clock_transition 0.15 [get_clocks cal_clk]

# Time the comparator, reset and enable inputs
# CMP comes from a comparator clocked by CAL_CLK itself, so it is taken as changing right at the
# clock edge for hold.
set_input_delay -max [expr {0.3 * $period}] -clock cal_clk [get_ports {CMP RST_N EN}]
set_input_delay -min 0.0 -clock cal_clk [get_ports {CMP RST_N EN}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CMP RST_N EN}]

# Leave RST_N and EN untimed
# RST_N is released at any phase of CAL_CLK and only clears the synchroniser flops, whose
# recovery and removal are left to the synchronisers. EN changes at any phase and reaches only
# the first flop of its own synchroniser. Both synchronisers' outputs are timed as usual.
set_false_path -from [get_ports {RST_N EN}]

# Drive the DAC switches and the comparator's clock gate
set_output_delay -max [expr {0.3 * $period}] -clock cal_clk [all_outputs]
set_output_delay -min 0.0 -clock cal_clk [all_outputs]

# Load each code bit with its switch gates, with room for the wire to the bias block.
# CODE[4] drives 88 um of pfet gate in the DAC, about 0.15 pF, and each lower bit half of that.
set_load 0.2 [get_ports {CODE[4]}]
set_load 0.1 [get_ports {CODE[3]}]
set_load 0.05 [get_ports {CODE[2]}]
set_load 0.03 [get_ports {CODE[1]}]
set_load 0.02 [get_ports {CODE[0]}]
set_load 0.03 [get_ports CAL]
set_load 0.01 [get_ports DONE]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
