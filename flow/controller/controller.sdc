# SAR controller constraints

current_design sar_controller

# Name the period as the stock flow's synthesis reads it
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports CLK]

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drive and load the ports
# The 10 fF stand for the wire to the core and the input of a reference driver.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget the reset at 20% of the period
# RST_N comes from the microcontroller's registers on the same clock.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports RST_N]
set_input_delay -clock clk -min 0 [get_ports RST_N]

# Budget CAL as the reset, from the same registers
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports CAL]
set_input_delay -clock clk -min 0 [get_ports CAL]

# Take COMP from the falling edge
# The comparator fires on the falling edge and the latch holds its decision through the next rising edge.
# The 25 ns are the comparator's 20 ns decision budget and 5 ns for the latch.
set_input_delay -clock clk -clock_fall -max 25 [get_ports COMP]
set_input_delay -clock clk -clock_fall -min 0 [get_ports COMP]

# Switch the array and the comparator enable within 5 ns of the rising edge
# The DAC needs 25 ns of the 31.25 ns half period to settle, and the reference driver about 1 ns.
# COMPARE gates the comparator's clock, which must see it settled long before the falling edge.
set array_outputs [get_ports {SAMPLE COMPARE DRVP[*] DRVN[*]}]
set_output_delay -clock clk -max [expr {$clk_period - 5.0}] $array_outputs
set_output_delay -clock clk -min 0 $array_outputs

# Budget the code, trim and calibration outputs at 20% of the period
# TRIM changes in the rotate cycle, five cycles before the comparator next decides.
set code_outputs [get_ports {CODE[*] VALID SWAP TRIM[*] CAL_DONE CAL_RANGE}]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $code_outputs
set_output_delay -clock clk -min 0 $code_outputs

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
