# brafi_logic timing (ps, fF)
source /opt/signoff/sdc.tcl

# clocks
# CK1 and CK2 come from one source, with their rising edges together at the ports. CK1 comes first because
# the flow hands the first period in this file to synthesis.
create_clock -name CK1 -period 1000 [get_ports clk1_i]
create_clock -name CK2 -period 500 [get_ports clk2_i]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# A q_o line carries the 2.0 fF route to its retimer and about 0.5 fF of the retimer's gates.
set ck1_inputs [get_ports {rst_i reg_wr_i reg_addr_i* reg_wdata_i* cmp_i rx_vld_i rx_word_i*}]
set ck1_outputs [get_ports {reg_rdata_o* zt_o* lt_o* pre_o* main_o* post_o* ztm_o cal_* cmp_ck_o ldac_o* state_o* done_o}]
set lines [get_ports {q_o*}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $ck1_inputs
set_load 1.0 $ck1_outputs
set_load 2.5 $lines

# budget the CK1 ports
# The budgets count from the mean arrival of CK1 at the registers, once the tree is built. rst_i also
# resets ser32's CK2 flops at the CK2 edge halfway through the CK1 cycle, behind CK1's longer tree, and
# it binds the input budget: at 300 ps it missed that edge by 46 ps at the slow corner.
set ck1 [at_mean_arrival CK1]
set_input_delay {*}$ck1 -max 200 $ck1_inputs
set_input_delay {*}$ck1 -min 0 $ck1_inputs
set_output_delay {*}$ck1 -max 200 $ck1_outputs
set_output_delay {*}$ck1 -min 0 $ck1_outputs

# hold the q_o lines to rt2's window
# The retimers are clocked from CK2's port, so these delays refer to the ideal CK2 edge and the tree's
# insertion delay counts against the window. The window is the intersection of the four corners' windows on
# the transistors, about the CK2 rising edge R after the falling edge that launches a line: early -171.2
# (ss_hot), late +115.7 (ss_cold). Setup is checked at R, so -max = -late = -115.7. Hold is checked at
# R - 500, so -min = -(500 + early) = -328.8, and a line may change from R - 171.2 on.
set window_early -171.2
set window_late 115.7
set_output_delay -clock CK2 -max [expr {-$window_late}] $lines
set_output_delay -clock CK2 -min [expr {-(500 + $window_early)}] $lines
