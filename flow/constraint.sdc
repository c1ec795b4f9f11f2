# Sequencer constraints, 1 kHz CLK and the internal oscillator's OSC on the always-on rail
current_design lithe_seq

set clk_period 1000000

# OSC at its fastest, 1.25 kHz, with the shorter phase of its 45 to 55 % duty high
set osc_period 800000
set osc_high [expr {0.45 * $osc_period}]

create_clock -name CLK -period $clk_period [get_ports CLK]
create_clock -name OSC -period $osc_period -waveform [list 0 $osc_high] [get_ports OSC]

# Clock switch
# Both clocks reach every sequencer flop through the gating of the switch, where only one is
# ever enabled, and the switch's own flops cross between them through synchronisers. No path
# between the two is timed.
set_clock_groups -asynchronous -group CLK -group OSC

# Port drive and load
# Each output drives one level shifter input (a 2 um by 0.45 um sg13_hv_nmos gate) and its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous inputs
# EN, TM, RI, CKSEL and TRIM change at any phase of either clock. EN resets through reset_sync,
# TM and RI pass two synchroniser stages and an agreement check, CKSEL is sampled by the
# switch's first flops, and TRIM only feeds through, so a change a cycle late is harmless. The
# input delay still bounds the route from each pin, and it ends before the falling edge,
# because the switch's flops take CKSEL and EN on that edge. The hold and removal checks from
# these pins are false because the arrival phase is arbitrary.
set async_inputs [all_inputs -no_clocks]
set_input_delay -clock CLK [expr {0.25 * $clk_period}] $async_inputs
set_input_delay -clock OSC [expr {0.5 * $osc_high}] $async_inputs -add_delay
set_false_path -hold -from $async_inputs

# Outputs to the level shifters
# Nothing downstream is clocked, and each break comes half a period before its make, so the
# outputs need only settle before the next rising edge.
set_output_delay -clock CLK 0 [all_outputs]
set_output_delay -clock OSC 0 [all_outputs] -add_delay

# On-chip variation, 5 % on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
