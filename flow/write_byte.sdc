# Clocks, crossings and ports of the byte's logic (top write_byte), read by the ORFS flow
# (flow/config.mk) and by the flow bench's timing at each corner. Times in ps, loads in fF, the units
# of the ASAP7 Liberty.

set core_period 1333.333
set div2_period 666.667
set lanes 8

# clk_core at 750 MHz, one 16-bit word a lane a cycle
create_clock -name clk_core -period $core_period [get_ports clk_core]

# each lane's clk_div2 at 1.5 GHz: the lane's interpolated ph0 divided by two in clock_divider, whose
# output stage switches its load in about 15 ps
for {set lane 0} {$lane < $lanes} {incr lane} {
    create_clock -name clk_div2_$lane -period $div2_period [get_ports "clk_div2\[$lane\]"]
    set_input_transition 15 [get_ports "clk_div2\[$lane\]"]
}

# 5 % on every cell and net delay, clock paths included, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Crossings. No path runs between two lanes' clk_div2: each lane's read side has its own clock.
#
# clk_core to each clk_div2: the FIFO's two entries, read without a synchroniser. The read of an
# entry stays inside the two-word window while clk_div2 lags the core edge by 0 to 2 ns at the ports;
# the release phase sits in the middle (1 ns) and a sweep or a temperature ramp moves it by up to
# 1.5 turns of 333 ps, so an entry has 500 ps from its write to its earliest read and its last read
# comes 500 ps before its overwrite. The window is at the ports, so the clock trees' latencies count
# in both bounds.
set_max_delay 500 -from [get_clocks clk_core] -to [get_clocks clk_div2_*]
set_min_delay -500 -from [get_clocks clk_core] -to [get_clocks clk_div2_*]

# the asynchronous resets of the clk_div2 flip-flops. A lane's read side is released by its pi_rst bit
# falling, while that bit still holds its ring stopped, so clk_div2 has no edge, and the read side
# then waits for two edges of its release synchroniser before it moves. The release must reach every
# flip-flop of the read side within one clk_div2 period, so the side is whole before the
# synchroniser lets it move; it has no removal relation.
set div2_resets [all_registers -async_pins -clock [get_clocks clk_div2_*]]
set_max_delay -ignore_clock_latency $div2_period -to $div2_resets
set_false_path -hold -to $div2_resets
# rst_n releases none of them: a reset sets every pi_rst bit, which stays set after rst_n rises
# until the band search releases the rings, so rst_n's rise never passes the read side's reset
# gate; and the band search's prescaler, which rst_n alone resets, starts while lane 0's ring is
# held stopped by its pi_rst bit and may start at any count.
set_false_path -from [get_ports rst_n] -to $div2_resets

# lane 0's clk_div2 to clk_core: bit 3 of the band search's prescaler, one bit that toggles every 8
# clk_div2 cycles, into a two-flop synchroniser. It must reach the first stage within one clk_div2
# period, so that each toggle is taken by the next core edge or the one after; it has no hold
# relation to clk_core.
set_max_delay -ignore_clock_latency $div2_period -from [get_clocks clk_div2_0] -to [get_clocks clk_core]
set_false_path -hold -from [get_clocks clk_div2_0] -to [get_clocks clk_core]

# Ports. The byte's outside registers are kit flip-flops (DFFHQNx1_ASAP7_75t_R). The values are that
# cell's Liberty figures: clock to QN 120 ps at the slow corner (116 ps at 20 ps clock slew and
# 5.8 fF), 35 ps at the fast one (34 ps at 0.7 fF and 37 ps at 1.4 fF, 5 ps clock slew); setup at
# most 25 ps and hold at most 30 ps at either corner for slews up to 40 ps.
set kit_dff DFFHQNx1_ASAP7_75t_R
set clock_to_q_max 120
set clock_to_q_min 35
set dff_setup 25
set dff_hold 30
set dff_d_load 0.53

set controller_inputs [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_write wr_data[*] wr_valid retrack_gnt sampled[*]}]
set controller_outputs [get_ports {reg_rdata[*] wr_ready retrack_req}]
set analog_outputs [get_ports {dq_code[*] dqs_code[*] band[*] inj_block pi_idle pi_rst[*] zq_pu[*] zq_pd[*] zq_clk zq_pd_phase ffe[*]}]
set asynchronous_inputs [get_ports {zq_up pi_polarity_fault[*]}]

set_driving_cell -lib_cell $kit_dff -pin QN [concat $controller_inputs $asynchronous_inputs]

# The controller's registers hang on the same clk_core tree as the byte's, so their clock edge is
# taken where it reaches a register of the byte: the first flip-flop of the ZQ comparator's
# synchroniser, a leaf of the tree like any other. Before the tree is built this is the port's edge.
set core_reference [get_pins -quiet {zq.up_meta*/CLK}]
if {[llength $core_reference] != 1} {
    error "no single clock pin of the ZQ synchroniser's first flip-flop (zq.up_meta) to time the controller's ports from"
}

# the controller's register bus, write port, retrack grant and reset release, and the sampled words
# returned on clk_core: each launched by a clk_core register beside the byte
set_input_delay -max $clock_to_q_max -clock clk_core -reference_pin $core_reference $controller_inputs
set_input_delay -min $clock_to_q_min -clock clk_core -reference_pin $core_reference $controller_inputs

# read data, write ready and the retrack request, taken by clk_core registers of the controller
set_output_delay -max $dff_setup -clock clk_core -reference_pin $core_reference $controller_outputs
set_output_delay -min [expr {-$dff_hold}] -clock clk_core -reference_pin $core_reference $controller_outputs
set_load $dff_d_load $controller_outputs

# dq_word leaves on its lane's clk_div2 into the lane's eight output flip-flops before ser2to1, kit
# flip-flops that clock_divider clocks directly on the same clk_div2
for {set lane 0} {$lane < $lanes} {incr lane} {
    set word [get_ports "dq_word\[[expr {8 * $lane + 7}]\] dq_word\[[expr {8 * $lane + 6}]\]
        dq_word\[[expr {8 * $lane + 5}]\] dq_word\[[expr {8 * $lane + 4}]\] dq_word\[[expr {8 * $lane + 3}]\]
        dq_word\[[expr {8 * $lane + 2}]\] dq_word\[[expr {8 * $lane + 1}]\] dq_word\[[expr {8 * $lane}]\]"]
    set_output_delay -max $dff_setup -clock clk_div2_$lane $word
    set_output_delay -min [expr {-$dff_hold}] -clock clk_div2_$lane $word
    set_load $dff_d_load $word
}

# codes, resets and controls of the analog blocks: each is static, sampled at no fixed phase (the
# Gray-coded quadrant bits on the ring's ph0) or held for core cycles before it is used (the DAC
# taps for the settle count, zq_clk and the ZQ codes for the comparator's decision, every pi_rst bit
# for 8 cycles), so each must settle within the core cycle after its register
set_output_delay -max 0 -clock clk_core $analog_outputs
set_output_delay -min 0 -clock clk_core $analog_outputs
set_load $dff_d_load $analog_outputs

# the ZQ comparator's decision and the interpolators' wrong-polarity flags come at no fixed phase,
# each into a two-flop synchroniser on clk_core: each must reach the first stage within a core
# period, and has no hold relation
set_max_delay -ignore_clock_latency $core_period -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
