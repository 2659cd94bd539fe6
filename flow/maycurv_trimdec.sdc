current_design maycurv_trimdec

# VIRTUAL CLOCK
# TRIM and PD come from registers of the host die and the decoder has no register of its own.
# A 10 ns period (100 MHz) is a fast host bus for a static trim code, so a decoder that settles
# within it leaves margin at any slower bus.
set period 10.0
create_clock -name vclk -period $period

# PORT BUDGETS
# Three tenths of the period go to the host on each side, which leaves 4 ns for the decoder.
set budget [expr {0.3 * $period}]
set_input_delay  -clock vclk -max $budget [all_inputs]
set_input_delay  -clock vclk -min 0.0     [all_inputs]
set_output_delay -clock vclk -max $budget [all_outputs]
set_output_delay -clock vclk -min 0.0     [all_outputs]

# DRIVE AND LOAD
# Each SEL output drives the gate of one tap switch, a 24 um NMOS of 4 fingers, with its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.06 [all_outputs]
