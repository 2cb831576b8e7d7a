# Whalock logic constraints (ns, pF)
current_design whalock_logic

set clk_period 20.0
create_clock -name ref_clk -period $clk_period [get_ports ref_clk]
set_clock_uncertainty 0.1 [get_clocks ref_clk]

# 5% on cell and net delays, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set detectors      [get_ports {fast inwin early pairwin}]
set host_inputs    [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*]}]
set analog_outputs [get_ports {band[*] gain[*] n[*] bias_en pump_en preset park out_en}]
set trim_outputs   [get_ports {trim[*]}]
set host_outputs   [get_ports {reg_rdata[*] lock cal_fail band_fail state[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port delays count from the edge at the ref_clk port, not from the tree's mean arrival. The
# detectors and the blocks that the outputs drive are clocked by the same ref_buffer output,
# ahead of the logic's own tree.

# The detectors decide once a frame, after the trimmed reference edge has left trim_delay
# (0.85 ns after ref_clk at ss_hot with the trim at code 31). We give them a quarter period,
# and the falling-edge flops that sample them keep the other 5 ns.
set_input_delay -clock ref_clk -max 5.0 $detectors
set_input_delay -clock ref_clk -min 0.0 $detectors

# Every output must settle at its block 5 ns before the next reference edge, where the next
# comparison and launch happen. For park and pump_en, launched on the falling edge, that
# leaves 5 ns.
set_output_delay -clock ref_clk -max 5.0 [concat $analog_outputs $trim_outputs]
set_output_delay -clock ref_clk -min 0.0 $analog_outputs

# A new trim code must not reach trim_delay while the reference edge of the same clock edge is
# still inside it, or that frame's comparison sees a mix of two codes. The edge leaves it 0.52 ns
# after ref_clk at ff_cold and 0.85 ns at ss_hot (code 31, flow/ports.toml), so trim holds for 1 ns.
set_output_delay -clock ref_clk -min -1.0 $trim_outputs

# Register port, on ref_clk at the host. rst_n asserts asynchronously, but the logic has no
# reset synchroniser, so the host must release it on ref_clk like the other register inputs.
set_input_delay -clock ref_clk -max 6.0 $host_inputs
set_input_delay -clock ref_clk -min 0.5 $host_inputs
set_output_delay -clock ref_clk -max 6.0 $host_outputs
set_output_delay -clock ref_clk -min 0.0 $host_outputs
