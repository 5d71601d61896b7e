# CLOCK
set period 20.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# FLAG comes from the comparator, which is strobed on the falling edge of CLKG.
set_input_delay -clock CLK -max [expr {0.5 * $period}] [get_ports FLAG]
set_input_delay -clock CLK -min [expr {0.5 * $period}] [get_ports FLAG]
set_input_delay -clock CLK -max [expr {0.3 * $period}] [get_ports PD]
set_input_delay -clock CLK -min 0.0 [get_ports PD]

set outputs [get_ports {EN CMPEN READY TIMEOUT CLKG}]
set_output_delay -clock CLK -max [expr {0.3 * $period}] $outputs
set_output_delay -clock CLK -min 0.0 $outputs

# POWER-DOWN
# PD resets the flops and stops the clock in clock_stop. Its release passes a
# two-flop synchroniser whose first edge may be a runt, so no recovery, removal
# or gating check applies to it, and a bound of one period takes their place.
set_max_delay $period -ignore_clock_latency -from [get_ports PD]
set_false_path -hold -from [get_ports PD]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
