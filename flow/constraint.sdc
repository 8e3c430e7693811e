# ---------------------------------------------------------------------------
# constraint.sdc    timing of rx_logic, in ps and fF
# ---------------------------------------------------------------------------

current_design rx_logic

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------
# Both clocks come from the transistor divider, clk1g toggling on the rising
# edge of clk2g. Its rise trails clk2g's by the divider's own delay, 20.0 ps
# at ff_cold to 33.3 ps at ss_hot (demux_timing bench, clk1g_delay_ps, four
# corners), held here as a source latency range.

create_clock -name clk2g -period 500  [get_ports clk2g]
create_clock -name clk1g -period 1000 [get_ports clk1g]
set_clock_latency -source -early 20 [get_clocks clk1g]
set_clock_latency -source -late  34 [get_clocks clk1g]

# Uncertainty holds the in-die spread that the latency range leaves out. The
# clock buffer's worst skew over 16 mismatch seeds is 0.85 ps at ss_cold
# (clock_mismatch bench, clock_skew_worst_ps), and clk1g passes through that
# buffer and three divider stages, each taken with the same worst skew.
set_clock_uncertainty -setup 4 [all_clocks]
set_clock_uncertainty -hold  4 [all_clocks]

# divider output stage into the logic's route
set_input_transition 15 [get_ports {clk2g clk1g}]

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
# The demuxes launch d from their retiming stages on the rising edge of
# clk2g0, where clk2g falls at the divider's output, the same point as this
# port's clock edge. The launch is 5.1 ps at ff_cold to 9.2 ps at ss_hot
# after that edge (demux_timing bench, launch_00 to launch_13 and
# q_launch_max_ps), widened to 0 and 35 ps.

set_input_delay -clock clk2g -clock_fall -max 35 [get_ports {d[*]}]
set_input_delay -clock clk2g -clock_fall -min 0 [get_ports {d[*]}]
set_input_transition 15 [get_ports {d[*]}]

# register port, from a host register on clk1g with 30% of the cycle for its route
set_input_delay -clock clk1g -max 300 [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set_input_delay -clock clk1g -min 20  [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y \
    [get_ports {reg_addr[*] reg_write reg_wdata[*] rst_n}]

# Reset release
# rst_n reaches only the two flops of reset_sync, whose first stage may
# resolve late without harm, so its release is not timed. The retimed reset
# to every other register is timed on clk1g as usual.
set_false_path -from [get_ports rst_n]

# The calibration cell's flip has no relation to clk1g and enters through
# the two flops of boost_cal's synchronizer, so its arrival is not timed.
set_false_path -from [get_ports rc_flip]
set_input_transition 15 [get_ports rc_flip]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

# DAC codes settle for 36 cycles before a decision counts, so 200 ps covers the route into the slice
set_output_delay -clock clk1g -max 200 [get_ports {cal trim[*] trim_b[*] thr[*] thr_b[*]}]
set_output_delay -clock clk1g -min 0   [get_ports {cal trim[*] trim_b[*] thr[*] thr_b[*]}]

# The replica's reset and swap and the boost code are timed as the DAC codes.
# The route's delay on rc_rst adds to each counted time, far less than the
# count's 1 ns step.
set_output_delay -clock clk1g -max 200 [get_ports {rc_rst rc_swap boost[*]}]
set_output_delay -clock clk1g -min 0   [get_ports {rc_rst rc_swap boost[*]}]

# word, status and read data go to clk1g registers, with 30% of the cycle for their route and setup
set_output_delay -clock clk1g -max 300 \
    [get_ports {word[*] word_valid done fail fail_step[*] fail_slicer[*] reg_rdata[*]}]
set_output_delay -clock clk1g -min 0 \
    [get_ports {word[*] word_valid done fail fail_step[*] fail_slicer[*] reg_rdata[*]}]

# DAC switch gates or a register input, with their route
set_load 2 [all_outputs]

# cal drives the gain stage's series switches, 9.9 fF at ff_cold, and its route
set_load 12 [get_ports cal]
