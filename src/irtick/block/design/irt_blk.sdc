# irt_blk timing constraints.  The specification states no clock, IO or limit
# values for the block; these are irtick's own choices, listed with their
# reasons in docs/block.md (a test compares the two).  Plain numbers only, so
# that the test can read them.
current_design irt_blk

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_input_delay 4.0 -clock clk [get_ports start]
set_input_delay 4.0 -clock clk [get_ports rst_n]
set_output_delay 4.0 -clock clk [get_ports {code0 code1 code2 code3 tcode0 tcode1 tcode2 tcode3}]

set_load 0.01 [get_ports {code0 code1 code2 code3 tcode0 tcode1 tcode2 tcode3}]
set_max_transition 1.0 [current_design]
set_max_fanout 10 [current_design]

# No false path: BIAS, a DC level, is no port; its driver irt_rbias has no
# timing arc, so no timed path starts at it.
