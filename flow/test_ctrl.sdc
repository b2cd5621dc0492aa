current_design test_ctrl

# 20 MHz, twice the fastest tester clock
set clk_period 50.0
create_clock -name tck -period $clk_period [get_ports tck]
set_clock_uncertainty -setup 0.5 [get_clocks tck]
set_clock_uncertainty -hold 0.1 [get_clocks tck]

# the tester moves tdi and ten on the falling edge of tck, so they are timed from it
set_input_delay -clock tck -clock_fall -max 10.0 [get_ports {tdi ten}]
set_input_delay -clock tck -clock_fall -min 0.0 [get_ports {tdi ten}]
set_input_transition 1.0 [get_ports {tck tdi ten}]

set_output_delay -clock tck -max 10.0 [get_ports {tdo iq_mode ptat_mode}]
set_output_delay -clock tck -min 0.0 [get_ports {tdo iq_mode ptat_mode}]
set_load 0.05 [get_ports {tdo iq_mode ptat_mode}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
