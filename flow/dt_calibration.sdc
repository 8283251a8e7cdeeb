# dt_calibration at 250 MHz

set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The SR latch holds outp and outn across the sampling edge, so they change only once the next
# decision has regenerated. That is 0.2 ns after the edge at the earliest, and within 1 ns at 1 mV
# at every corner.
set decisions [get_ports {outp outn}]
set_input_delay -clock clk -max [expr {0.25 * $clk_period}] $decisions
set_input_delay -clock clk -min [expr {0.05 * $clk_period}] $decisions

# a, cal and done leave on the falling edge and must settle at the unit switches and the clock gate
# a quarter period ahead of the next sampling edge
set controls [get_ports {a[*] cal done resolved}]
set_output_delay -clock clk -max [expr {0.25 * $clk_period}] $controls
set_output_delay -clock clk -min 0.0 $controls

# rst_n is asynchronous and reaches only the reset synchroniser's clear pins. Its release is
# retimed there, so we bound its wire to one period and leave out the removal check.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
