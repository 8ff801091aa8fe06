# dabtap_ctrl constraints, clock clk = clk_div8 at the fastest reference (600 MHz / 8)

# clock
set reference_period 1.6667
create_clock -name clk -period 13.333 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% on every cell and net delay, data and clock alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs stand behind a kit buffer, and outputs drive logic_io's buf_4 (3.7 fF) or buf_1 (2.3 fF)
# and about 5 fF of wire. The host's pins are taken as the same load.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Detector decisions, sampled on clk_div8's falling edge by the three flip-flops at the logic's top.
# The pd bench (row pd_settle_margin) gives, at the logic's pin, the time from pd_q settling to the
# clk_div8 fall that samples it, less the kit flip-flop's setup: 423.1 ps at ss_1v14_125C, with a
# setup of 195.3 ps (setup_fall_ps) and a sample delay of 1232.4 ps from the tap0 rise (`signoff sim
# signoff/dabtap.toml pd --corner ss_1v14_125C`, extracted dly_elem, other cells schematic), so pd_q
# arrives 423.1 + 195.3 = 618.4 ps before the edge. The next decision moves pd_q at the following tap0
# rise, 1666.7 - 1232.4 = 434.3 ps after the clk_div8 fall at ss (1038.5 ps sample delay at
# ff_1v26_m40C leaves 628 ps). pd_msff's clock-to-q (183 ps at ff) is kept as margin. HC and MON are
# the same flip-flop on the same taps and pin set, MON on the replica's tap0 from the same ref_buf, so
# they take PD's figures.
set detector_inputs [get_ports {pd_q hc_q mon_q}]
set_input_delay -clock clk -clock_fall -max [expr {13.333 - 0.6184}] $detector_inputs
set_input_delay -clock clk -clock_fall -min 0.4343 $detector_inputs

# Master code. The decision sampled at the clk_div8 fall compares the edge that entered the master
# about two reference periods before that fall (tap0 leads the fall by less than a period, which the
# pd bench checks, and the line is one period long). A third period is kept for logic_io's buf_4, the
# bank switches and the bank. The fall comes four periods after the rise that moves the code, so cm
# and bm must settle within one reference period of that rise.
set_output_delay -clock clk -max [expr {13.333 - $reference_period}] [get_ports {cm[*] bm[*]}]
set_output_delay -clock clk -min 0 [get_ports {cm[*] bm[*]}]

# Replica code word and upd. The logic moves rd and rbd one clk_div8 cycle before it raises upd,
# rep_retime catches upd on a tap's falling edge, and its latches open on the following high half of
# that tap. The retime bench (rows retime_margin_before and _after) moves the logic's outputs 0.3 ns
# after the reference's falling edge and finds every element's code loaded inside its window with at
# least 181.7 ps before (ff_1v26_m40C) and 241.2 ps after (ss_1v14_125C). Those windows follow the
# taps, so the logic only has to keep the bench's order: the word settled before any latch can open
# (we take no credit for upd's own delay nor the half period, and keep 0.5 ns for the buf_1 and its
# wire), and upd low again before the word moves at the third clk_div8 edge (one period for the tap
# fall that sees it low, one for the latch to close).
set_output_delay -clock clk -max 0.5 [get_ports {rd[*] rbd[*]}]
set_output_delay -clock clk -min 0 [get_ports {rd[*] rbd[*]}]
set_output_delay -clock clk -max [expr {2 * $reference_period}] [get_ports upd]
set_output_delay -clock clk -min 0 [get_ports upd]

# Register port and flags, synchronous to clk_div8. No bench covers the host, so the period is split
# evenly between it and the logic.
set host_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set host_outputs [get_ports {reg_rdata[*] lock lol rep_valid cal_fail}]
set_input_delay -clock clk -max 6.667 $host_inputs
set_input_delay -clock clk -min 0 $host_inputs
set_output_delay -clock clk -max 6.667 $host_outputs
set_output_delay -clock clk -min 0 $host_outputs

# refloss sets its flag asynchronously through a synchroniser, because the clock stops with the
# reference, so it has no timing to clk.
set_false_path -from [get_ports refloss]

# rst_n reaches only the set pins of the two dabtap_sync synchronisers, which release the core's reset
# on clk, and the reset pins of the detector samples, which reload on the next clk fall, before the core
# leaves its reset; its own edges are asynchronous.
set_false_path -from [get_ports rst_n]

# The logic's own clock gates are a latch and an AND gate, on which the timer infers gating checks with
# no setup or hold of their own. We ask for 0.1 ns either side of the clock edge at the AND gate.
set_clock_gating_check -setup 0.1 -hold 0.1
