# Logic flow

The control logic (rtl/whalock_logic.sv with rtl/whalock_regs.sv) is taken from RTL to a routed block by the kit's stock OpenROAD flow (ORFS under $FLOW_HOME, platform sky130hd). It is one clock domain on ref_clk at 50 MHz. The sequencer, the registers and every output except two are rising-edge flops. The four detector samples and the outputs park and pump_en are falling-edge flops, so the paths from the detector samples into the sequencer have half a period. After synthesis the block holds 956 cells with 111 flops, and it is placed in a die of 169.4 um square at 30% core utilization.

## What is timed

The flow repairs setup and hold at two library corners in one session (CORNERS = slow fast), and the bench then times the routed block at each library alone, with the flow's extracted parasitics (6_final.spef) and a 5% derate on cell and net delays, early and late.

| figure | check | library | limit |
|---|---|---|---|
| setup_slack_ns | setup and recovery | sky130_fd_sc_hd__ss_100C_1v60 | at least 0 (flow_setup) |
| hold_slack_ns | hold and removal | sky130_fd_sc_hd__ff_n40C_1v95 | at least 0 (flow_hold) |
| route_violations | last pass of the detailed router | | 0 (flow_routing) |

The kit has no slow library at 1.71 V and 125 C, so the slow library is the one at 1.60 V and 100 C. The fast library at 1.95 V and -40 C lies beyond the specification's 1.89 V.

The bench also checks that the SDC leaves nothing unconstrained (check_setup) and that every driver with a load has parasitics. The drivers that the SPEF leaves out are unused adder outputs, the unused tie output and the clock tree's dummy loads, whose nets reach no load, and the timing script lists them so that the bench can set them aside.

## Constraints

flow/whalock_logic.sdc is in ns and pF. The port delays count from the edge at the ref_clk port, not from the mean arrival at the logic's registers, because the detectors and the blocks that the outputs drive run on the same ref_buffer output ahead of the logic's own clock tree. Every input is driven by a sky130_fd_sc_hd__buf_2, every output carries 10 fF, and the clock has 0.1 ns of uncertainty.

| ports | direction | max (ns) | min (ns) | reason |
|---|---|---|---|---|
| fast, inwin, early, pairwin | in | 5.0 | 0.0 | decided once a frame after the trimmed reference edge, and sampled on the falling edge |
| band, gain, n, bias_en, preset, out_en, park, pump_en | out | 5.0 | 0.0 | settled 5 ns before the next reference edge |
| trim | out | 5.0 | -1.0 | as above, and unchanged until the reference edge has left trim_delay |
| rst_n, reg_we, reg_addr, reg_wdata | in | 6.0 | 0.5 | host register port on ref_clk |
| reg_rdata, lock, cal_fail, band_fail, state | out | 6.0 | 0.0 | host register port on ref_clk |

The detector inputs get a quarter period. They decide after the trimmed reference edge, which leaves trim_delay at most 0.85 ns after ref_clk (table below). Their own decision time was not measured here, and the budget leaves it more than 4 ns. park and pump_en leave on the falling edge and must settle by the rising edge that launches the ring or starts the next comparison, so 5 ns before it leaves them 5 ns.

The trim code is the one output whose change can hurt a frame. A new code is launched by the same rising edge whose reference edge is still travelling through ref_delay and trim_delay, and if the code reaches trim_delay before that edge has left, the frame's comparison sees a mix of the old and new delays. The output delay of -1.0 ns makes the flow hold trim until 1 ns after the ref_clk edge at the fast library. The reference edge bench measures when the edge leaves trim_delay (schematic, `signoff sim flow/ports.toml reference_edge --corner CORNER`, run at a144295, outside CI).

| corner | refd (ps after ref_clk) | trim_delay out, code 0 (ps) | trim_delay out, code 31 (ps) |
|---|---|---|---|
| tt | 287.3 | 500.1 | 659.2 |
| ss_hot | 376.9 | 668.1 | 849.6 |
| ff_cold | 219.6 | 379.7 | 522.5 |

The 1 ns covers the slowest case with 0.15 ns to spare, and the fast library holds the logic to it although the analog path is then faster too.

rst_n asserts asynchronously, but the logic has no reset synchroniser, so the host must release it on ref_clk like the other register inputs. Its recovery and removal checks at both clock edges are timed with the register port's delays.

## Flow settings

flow/config.mk sets only what differs from the platform.

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| ABC_CLOCK_PERIOD_IN_PS | 20000 | ORFS would pass the SDC's 20 to ABC as ps |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast | repair at both libraries, as the bench times them |
| HOLD_SLACK_MARGIN | 0.1 | the flow's hold target on its estimated parasitics |
| CORE_UTILIZATION | 30 | room for the padding below |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 2, 1 | halves the router's first-pass met1 shorts (486 to 222) and its time |
| CORE_MARGIN | 3 um | keeps the met3 pins on the right edge clear of the via pads of the power strap at the core's edge (doc/failures.md) |
| DETAILED_ROUTE_ARGS | -no_pin_access and the stock arguments | the router reuses the pin access that the global routing step stored |

Pin access costs about 80 CPU seconds on this block, and the stock flow computes it twice. The global routing step keeps the stored access current through its incremental repairs (a trial that resized five cells between -start_incremental and -end_incremental, after which the router ran without error), and in a trial where access was left stale on purpose, by swapping cells outside incremental routing, the router stopped with DRT-0218. The flow's own `make lvs` fails as installed and is not run.

## Results

`signoff sim signoff/whalock.toml flow` gave these figures at e75d936 with the default two cores, with the gain calibration in the logic.

| figure | value | path |
|---|---|---|
| setup_slack_ns | 0.593 | early_q (falling edge) through the early tally and the next state into idle_q, half a period |
| hold_slack_ns | 0.113 | registers.trim[0] to the trim[0] port, against its 1 ns hold |
| route_violations | 0 | five router passes (577, 172, 245, 6, 0) |

Before the gain calibration the same bench gave 2.152 ns of setup slack (fast_q through the tally into registers.trim[1]), 0.078 ns of hold slack and no violations after four passes, at a144295 with one core (WHALOCK_FLOW_CORES=1) and at 7987f91 and 583fd51 with two. The setup slack fell by 1.56 ns. The worst path now runs through the end of the trim search, which chooses between GAIN and TRACK from the code that its last tally gives, and on through the next state into idle_q.

| run | cores | cpu_s | wall_s |
|---|---|---|---|
| signoff sim, e75d936 | 2 | 367.6 | 259.1 |
| signoff sim, a144295 | 1 | 252.2 | 252 |
| signoff sim, 7987f91 | 2 | 187.5 | 137.6 |
| signoff sim, 583fd51 (comments changed in flow/config.mk) | 2 | 260.7 | 191.7 |
| make flow in the worktree, ae7560e | 1 | 213.5 | 212.8 |
| make flow in a fresh clone with only PATH, HOME, PDK_ROOT and FLOW_HOME set, ae7560e | 1 | 212.7 | 212.6 |

The figures are the same in every run of a design, and the CPU time moves with the load on the machine. In the one-core signoff run of a144295, global routing took 83 s (77 s of it pin access) and detailed routing 100 s.

The flow added eight hold delay cells: five on the trim outputs for their 1 ns hold, one on rst_n for removal, and two on register write data.

## Running it

`make flow` runs the bench alone and `make logic` runs it after the logic bench. It needs FLOW_HOME (the ORFS flow folder) and PDK_ROOT, which CI takes from the machine's environment and .ci/run checks before anything else, and it works in build/flow, which it empties first. The flow uses two cores, or WHALOCK_FLOW_CORES. A step that fails stops the bench with the flow's log tail and no figure.

Not run here: the flow's LVS and KLayout DRC, a gate-level simulation of the routed netlist, and signoff's own timing with its calibre extraction. The co-simulated logic in the transistor benches changes its outputs 300 ps after ref_clk, which at tt is while the reference edge is still inside trim_delay, so a trim step in those runs can land on that frame's edge. The routed logic holds trim past the edge.
