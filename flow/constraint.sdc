# Sequencer constraints, 1 kHz CLK from the always-on domain
current_design lithe_seq

set clk_period 1000000

create_clock -name CLK -period $clk_period [get_ports CLK]

# Port drive and load
# Each output drives one level shifter input (a 2 um by 0.45 um sg13_hv_nmos gate) and its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous inputs
# EN, TM and TRIM change at any phase of CLK. EN resets through reset_sync, TM passes two
# synchroniser stages and an agreement check, and TRIM only feeds through, so a change a cycle
# late is harmless. Half a period of input delay still bounds the route from each pin, and the
# hold and removal checks from these pins are false because the arrival phase is arbitrary.
set async_inputs [all_inputs -no_clocks]
set_input_delay -clock CLK [expr {0.5 * $clk_period}] $async_inputs
set_false_path -hold -from $async_inputs

# Outputs to the level shifters
# Nothing downstream is clocked, and each break comes half a period before its make, so the
# outputs need only settle before the next rising edge.
set_output_delay -clock CLK 0 [all_outputs]

# On-chip variation, 5 % on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
