# Constraints of designs/chain.v for the timing proof

create_clock -name clk -period 5 [get_ports CLK]
# an ideal clock ignores set_input_transition
set_clock_transition 0.05 [get_clocks clk]
set_case_analysis 1 [get_ports RESET_B]
