#==========================================================================
# constraint.sdc   50 MHz controller and its macro interface
#==========================================================================
current_design cavrix_enroll

#--------------------------------------------------------------------------
# Clocks
#--------------------------------------------------------------------------
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# The macro's CLK is the gated system clock
create_generated_clock -name mclk -combinational -source [get_ports clk] [get_ports m_clk]

# The slow tick clocks only the sleep timer; the clock domain synchronises it
create_clock -name tick -period 1000.0 [get_ports tick]
set_clock_groups -asynchronous -group {clk mclk} -group {tick}

#--------------------------------------------------------------------------
# Derate
#--------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

#--------------------------------------------------------------------------
# System side
#--------------------------------------------------------------------------
set system_in  [get_ports {rst_n start step_start step_tb[*]}]
set system_out [get_ports {busy done fail tb_chosen[*] kept[*] fingerprint[*] mask[*]}]
set_input_delay  4.0 -clock clk $system_in
set_output_delay 4.0 -clock clk $system_out

#--------------------------------------------------------------------------
# Macro side
#--------------------------------------------------------------------------
# Inputs captured at the macro's CLK fall: setup 2 ns, hold 1 ns
set macro_in [get_ports {m_sleep m_bleed m_re m_we m_a[*] m_d[*]}]
set_output_delay -max  2.0 -clock mclk -clock_fall $macro_in
set_output_delay -min -1.0 -clock mclk -clock_fall $macro_in

# Q valid 3 ns after the rise that ends a read; it holds past 0.3 ns
set_input_delay -max 3.0 -clock mclk [get_ports {m_q[*]}]
set_input_delay -min 0.3 -clock mclk [get_ports {m_q[*]}]

set_load 0.01 [all_outputs]
