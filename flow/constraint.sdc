# cabimon_ctrl: timing constraints
current_design cabimon_ctrl

# Clock, 32.768 kHz
set clk_period 30517.578
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports: level shifters on both sides
set inputs  [get_ports {RST_N EN CMP}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.01 [all_outputs]

# Input delays
# The shifters and the comparator settle within a fifth of the period. CMP moves only
# after CMPCK's own edge has crossed the shifters and the comparator, hence the 5 ns.
set_input_delay -clock CLK -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock CLK -min 5 $inputs

# Output delays
set_output_delay -clock CLK -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]

# Asynchronous inputs
# RST_N and EN are released through two-flop synchronisers, so only their setup bound stays.
set_false_path -hold -from [get_ports {RST_N EN}]
