# ----------------------------------------------------------------------------
# clockgen_ctrl.sdc  Loop logic constraints, times in ps
# ----------------------------------------------------------------------------

current_design clockgen_ctrl

# ----------------------------------------------------------------------------
# Reference clock
# ----------------------------------------------------------------------------
# 250 MHz from refrx. 20 ps covers the receiver's cycle-to-cycle jitter and
# the clock skew between this block and sync2, which are placed apart.
create_clock -name clk_ref -period 4000 [get_ports clk_ref]
set_clock_uncertainty 20 [get_clocks clk_ref]
set_clock_transition  15 [get_clocks clk_ref]

set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# ----------------------------------------------------------------------------
# Count from the synchroniser
# ----------------------------------------------------------------------------
# count_gray leaves the second flop of sync2 on the rising edge of clk_ref.
# Its clock-to-output is 25, 36 and 19 ps at the typical, slow and fast
# corners (model bench, t_sync_ps). The late figure allows over twice the
# slow one for the wire to this block. The early figure is below the fast
# one, which makes the flow protect the count against this block's own
# clock insertion delay.
set_input_delay -max 80 -clock clk_ref [get_ports {count_gray[*]}]
set_input_delay -min 12 -clock clk_ref [get_ports {count_gray[*]}]

# ----------------------------------------------------------------------------
# Bank codes to the drivers
# ----------------------------------------------------------------------------
# The loop's latency of three reference cycles assumes that a new code acts
# from early in the cycle after the edge that launched it, so every code bit
# must settle within a quarter cycle (1000 ps) of that edge. The skew between
# the bits of one code word matters more, because the bank drivers order a
# carry only while the bits arrive within about 170 ps of each other (closes
# 110 ps and opens 280 ps after a code edge at typical). coarse holds five
# such words, one a ring node (coarse[8i+7:8i] for node i). No SDC bound
# states a skew, so corner_report.tcl measures it over all 40 coarse outputs
# on the routed block. The drivers' inputs hold no state, so the early bound
# only keeps a code from changing ahead of the edge that launched it.
set_output_delay -max 3000 -clock clk_ref [get_ports {coarse[*] fine_therm[*]}]
set_output_delay -min 0    -clock clk_ref [get_ports {coarse[*] fine_therm[*]}]

# ----------------------------------------------------------------------------
# Register port and status
# ----------------------------------------------------------------------------
# The fabric's register port runs on clk_ref, and reg_rdata is a mux on
# reg_addr. A quarter cycle each way for the fabric's own flops and wire
# leaves half a cycle for the read mux.
set_input_delay  -max 1000 -clock clk_ref [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay  -min 0    -clock clk_ref [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_output_delay -max 1000 -clock clk_ref [get_ports {reg_rdata[*] locked cal_fail}]
set_output_delay -min 0    -clock clk_ref [get_ports {reg_rdata[*] locked cal_fail}]

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------
# rst_n clears the logic at once and is released through ctrl_rst_sync, so
# its assertion has no timing to the clock.
set_false_path -from [get_ports rst_n]
