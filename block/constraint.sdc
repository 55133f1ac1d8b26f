# ----------------------------------------------------------------------------
# constraint.sdc: clock and ports of evs_block
# ----------------------------------------------------------------------------

set clk_period 2.0
create_clock -name ck -period $clk_period [get_ports ck]
set_input_delay  0.2 -clock ck [get_ports d]
set_output_delay 0.2 -clock ck [get_ports {q_div qb_div q_latch}]
