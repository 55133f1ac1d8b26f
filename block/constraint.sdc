# ----------------------------------------------------------------------------
# constraint.sdc: clocks and ports of evs_block
# ----------------------------------------------------------------------------

set clk_period 2.0

# ---- complementary clock pair ----------------------------------------------

create_clock -name ck   -period $clk_period                            [get_ports ck]
create_clock -name ck_n -period $clk_period -waveform [list [expr {$clk_period / 2}] $clk_period] [get_ports ck_n]

# ---- clock select ----------------------------------------------------------

# sel parks the clock pair when high, a static choice; the running clock is
# the mode timed here.
set_case_analysis 0 [get_ports sel]

# ---- divider outputs -------------------------------------------------------

# Each divider's Q and QB toggle on CK falling (falling_edge arcs in the
# Liberty). u_div_tg's CK is ck through a mux and a taper, both inverting,
# so it falls as ck falls, at edges 2, 4 and 6, and the later dividers take
# their CK straight from Q, at the same edges. OpenSTA takes no -invert
# with -edges, hence QB's own list.
create_generated_clock -name div_tg_q       -source [get_pins u_div_tg/CK]      -master_clock ck          -edges {2 4 6} [get_pins u_div_tg/Q]
create_generated_clock -name div_tg_qb      -source [get_pins u_div_tg/CK]      -master_clock ck          -edges {4 6 8} [get_pins u_div_tg/QB]
create_generated_clock -name div_c2mos_q    -source [get_pins u_div_c2mos/CK]   -master_clock div_tg_q    -edges {2 4 6} [get_pins u_div_c2mos/Q]
create_generated_clock -name div_c2mos_qb   -source [get_pins u_div_c2mos/CK]   -master_clock div_tg_q    -edges {4 6 8} [get_pins u_div_c2mos/QB]
create_generated_clock -name div_dynamic_q  -source [get_pins u_div_dynamic/CK] -master_clock div_c2mos_q -edges {2 4 6} [get_pins u_div_dynamic/Q]
create_generated_clock -name div_dynamic_qb -source [get_pins u_div_dynamic/CK] -master_clock div_c2mos_q -edges {4 6 8} [get_pins u_div_dynamic/QB]

# ---- ports -----------------------------------------------------------------

set_input_delay  0.2 -clock ck [get_ports d]
set_output_delay 0.2 -clock ck [get_ports q_latch]

# The divided outputs leave with the clock that launches them, as a
# divided-clock interface is timed: each against its own generated clock.
set_output_delay 0.2 -clock div_dynamic_q  [get_ports q_div]
set_output_delay 0.2 -clock div_dynamic_qb [get_ports qb_div]

# The clock gate passes div_dynamic_q to the flip-flop; EN is set up to
# that clock's rise and q_gated leaves with it.
set_input_delay  0.2 -clock div_dynamic_q  [get_ports en]
set_output_delay 0.2 -clock div_dynamic_q  [get_ports q_gated]
