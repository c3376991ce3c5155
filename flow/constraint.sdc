# ---------------------------------------------------------------------------
# constraint.sdc    ilitrip_ctrl clock, port budgets and derates
# ---------------------------------------------------------------------------
set clk_period 66666.667

# ---------------------------------------------------------------- clock
# 15 kHz from the board through the front end's buf_2. Registers on both
# edges are timed against this one clock, and the XOR pulses (sample_top,
# strobe) need no exception, because only one flip-flop of each pair moves at
# any edge.
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------- port groups
set board_inputs [get_ports {rst_n test test_ch por_sel[*] bor_sel[*] debounce[*] trim[*]}]
set front_end_outputs [get_ports {sample sample_top cmp_en strobe dac[*] mux_sel trim_q[*]}]
set soc_outputs [get_ports {soft_rst_n cnt_en eoc vc_bat_mux out[*] data_en}]

# ---------------------------------------------------------------- drivers and loads
# front-end outputs each drive a buf_2 over about 50 um of metal, SoC outputs
# a gate and a longer wire
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $board_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports cmp]
set_load 0.005 $front_end_outputs
set_load 0.010 $soc_outputs

# ---------------------------------------------------------------- port budgets
# Delays count from the mean clock arrival at the registers once the tree is
# built. The straps and the trim are static and rst_n is asynchronous, so all
# of them get half a period. cmp settles within 1 us of the falling edge that
# raises strobe. Every output must settle by 1 us after the falling edge that
# follows its launch, so a pulse that starts at that edge (strobe, sample_top)
# leaves the comparator and the top plate all but 1 us of the phase.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max [expr {0.5 * $clk_period}] $board_inputs
set_input_delay {*}$outside -min 0 $board_inputs
set_input_delay {*}$outside -max [expr {0.5 * $clk_period + 1000}] [get_ports cmp]
set_input_delay {*}$outside -min 0 [get_ports cmp]

set_output_delay {*}$outside -max [expr {0.5 * $clk_period - 1000}] [concat $front_end_outputs $soc_outputs]
set_output_delay {*}$outside -min 0 [concat $front_end_outputs $soc_outputs]
