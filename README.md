# Whalock

Whalock is a multiplying-DLL clock IP in SKY130 at 1.8 V. It multiplies a 50 MHz crystal reference by N = 10 to 15 (500 to 750 MHz, 600 MHz at N = 12) for a 600 MS/s data converter, and it parks in standby between conversion bursts with its band and trim codes held. A ring of current-starved inverters is closed through a 2:1 mux that takes the reference edge in place of the ring's own once every N cycles, so jitter never accumulates past one reference period.

```
 ref_in ─► ref_buffer ─┬─► refb (early) ─► select (decides)
                       ├─► 2 ring stages ─► ref_delay ─► refd ─┬─► ring_mux.ref
                       │                                       └─► trim_delay[trim] ─► 2 inverters ─► ref_gate ─► refg ─► pfd.ref, lock_window.ref
                       └─► ref_clk ─► logic (50 MHz, co-simulated)
 ring_mux ─► csinv ─► csinv ─► csinv ─► csinv ─┬─► ring_mux.ring    (cap_bank[band] on every node)
    ▲ sel                                      ├─► dummy_mux ─► dummy load ─► eldet.b, lock_window.b
    │                                          ├─► counter (TSPC, ÷N) ─► tc ─► select
    │                                          └─► last_gate ─► trim_delay[30] ─► pfd.fb, lock_window.fb
 ring_mux.out ─► eldet.a, lock_window.a         lock_window ─► fast, inwin, pairwin ─► logic
 pfd ─► charge_pump ─► vctrl (loop_cap) ─► vtoi ─► vbp, vbn ─► ring;  vtoi ─► icp ─► charge_pump x gain[3:0]
 ring node r2 ─► out_buffer (out_en retimed on the ring) ─► clk_out (150 fF)
```

## Results

The ring, ring_mux, dummy_mux and the capacitor banks are drawn (see Layout below), and every bench simulates their extracted netlists with every other block on its schematic (transistors with junction areas). Every figure below comes from the sign-off run of the clean-clone `.ci/run` of commit 16fa57e, which took 1288 s and 94.9 CPU-minutes on the 8-core machine that ran it (pending row ci_budget says why a slower machine of the same kind can still take more than 150). Rows marked model come from the behavioural model fitted at that corner to the extracted ring, and jitter is an estimate from simulated device noise and impulse sensitivity (doc/phase_noise.md). Each cell is the row's worst figure at that corner, over the mismatch samples where the row has them. Every unmet figure is listed in signoff/pending with its attempts, and doc/datasheet.md (`make datasheet`) gives the same figures with their margins.

| row | figure | limit | tt | ss_hot | ff_cold | view, bench | status |
|---|---|---|---|---|---|---|---|
| range_low | osc.f_low_mhz | at most 500 MHz | 273.5 | 210.9 | 366 | transistors, ring leaves extracted, osc | met |
| range_high | osc.f_high_mhz | at least 750 MHz | 1114 | 803 | 1522 | transistors, ring leaves extracted, osc | met |
| band_overlap | osc.overlap_min_pct | at least 5 % | 43.42 | 24.19 | 63.2 | transistors, ring leaves extracted, osc | met |
| lock_typical | loop.locked_cycles | at least 8 cycles | 11 |  |  | transistors, ring leaves extracted, logic co-simulated, loop | met |
| lock_corners | loop.locked_cycles | at least 8 cycles | 11 | 16 | 10 | transistors, ring leaves extracted, logic co-simulated, loop | met |
| relock | loop.relock_cycles | at most 30 cycles | 19 | 22 | 19 | RTL around the fitted model (settling run), loop | met on the model only; the transistor wakes, outside CI, in loop_wake_transistors |
| cold_lock | model.cold_lock_us | at most 10 us | 6.3 | 7.28 | 6.02 | model fitted to transistor block runs, model | met |
| period_excess | loop.period_excess_ps | at most 30 ps | 11.52 | 20.9 | 15.96 | transistors, ring leaves extracted, logic co-simulated, loop | met |
| period_excess_untrimmed | loop.period_excess_untrimmed_ps | at most 30 ps | 12.22 |  |  | transistors, ring leaves extracted, logic co-simulated, loop (untrimmed_n12, tt only) | stretch, printed |
| eldet_offset | eldet.offset_ps | at most 15 ps | 6.3 (20 samples) |  |  | transistors, mismatch samples, eldet | met |
| jitter | noise.jitter_ps | at most 9 ps rms | 1.899 | 1.712 | 1.787 | estimate from device noise and impulse sensitivity, noise | met |
| jitter_stretch | noise.jitter_ps | at most 7 ps rms | 1.899 | 1.712 | 1.787 | estimate from device noise and impulse sensitivity, noise | stretch, met |
| bandwidth | model.bandwidth_mhz | 1.5 to 5 MHz | 2.049 | 2.016 | 2.048 | model fitted to transistor block runs, model | met |
| power | loop.power_mw | at most 10 mW | 2.764 |  |  | transistors, ring leaves extracted, logic co-simulated, loop | met |
| model_agreement | loop.model_error_pct | at most 20 % | 13.1 | 39 | 10.8 | transistors, ring leaves extracted, logic co-simulated, loop | missed, pending |
| logic_bench | logic.failures | at most 0 | 0 |  |  | RTL, logic | met |
| logic_reset | logic.reset_unknowns | at most 0 | 0 |  |  | RTL, logic | met |
| flow_setup | flow.setup_slack_ns | at least 0 ns | 0.722 |  |  | OpenROAD flow of the logic, flow | met |
| flow_hold | flow.hold_slack_ns | at least 0 ns | 0.109 |  |  | OpenROAD flow of the logic, flow | met |
| flow_routing | flow.route_violations | at most 0 | 0 |  |  | OpenROAD flow of the logic, flow | met |
| drift_margin | osc.drift_margin_pct | at least 4 % | 9.12 | 7.07 | 13.14 | transistors, ring leaves extracted, osc | met |
| band_steps | osc.band_step_min_pct | at least 1 % | 4.04 | 4.44 | 3.36 | transistors, ring leaves extracted, osc | met |
| band_tuning | osc.tuning_min_pct | at least 22 % | 56.3 | 37.1 | 73.7 | transistors, ring leaves extracted, osc | met |
| operating_point | osc.op_supply_ma | at most 5 mA | 1.417 | 1.194 | 2.151 | transistors, ring leaves extracted, osc | met |
| bias_settling | osc.vctrl_settle_ns | at most 2 ns | 3.24 | 4.04 | 2.64 | transistors, ring leaves extracted, osc | missed, pending |
| bank_weights | bank.weight_error_pct | at most 10 % | 0.2239 | 6.139 | 6.042 | extracted layout of the bank, bank | met |
| pump_mismatch | pump.mismatch_max_pct | at most 10 % | 5.771 | 4.875 | 6.059 | schematic, pump | met |
| pump_mismatch_cold | pump_dc.mismatch_max_pct | at most 10 % | 6.577 | 7.788 | 6.059 | schematic, -40 C, pump_dc | met |
| pump_zero | pump.pump_zero_worst_ps | -8 to 8 ps | 22.28 | -59.81 | 31.8 | schematic, pump | missed, pending |
| select_count | select.count_errors | at most 0 | 0 | 0 | 0 | transistors, ring leaves extracted, select | met |
| select_runts | select.runt_frames | at most 0 | 0 | 0 | 0 | transistors, ring leaves extracted, select | met |
| select_gate | select.gate_errors | at most 0 | 0 | 0 | 0 | transistors, ring leaves extracted, select | met |
| capture_range | select.capture_range_ps | at least 480 ps | 330 | 363 | 322 | transistors, ring leaves extracted, select | missed, pending |
| pfd_hold | select.pfd_longest_on_ns | at most 20 ns | 1.14 | 1.337 | 1.007 | transistors, ring leaves extracted, select | met |
| counter_count | counter.count_errors | at most 0 | 0 | 0 | 0 | schematic, counter | met |
| out_gate | buffers.gate_short_pulses | at most 0 | 0 | 0 | 0 | schematic, buffers | met |
| loop_gain_low | model.g_min | at least 0.18 | 0.226 | 0.223 | 0.226 | model fitted to transistor block runs, model | met |
| loop_gain_high | model.g_max | at most 0.44 | 0.348 | 0.352 | 0.36 | model fitted to transistor block runs, model | met |
| loop_operating_point | loop.op_supply_ma | at most 5 mA | 0.135 | 0.048 | 0.094 | transistors, ring leaves extracted, logic co-simulated, loop | met |
| reference_spur | loop.spur_dbc | at most -45 dBc | -49.1 | -41.6 | -49.5 | transistors, ring leaves extracted, logic co-simulated, loop | missed, pending |
| lock_flag | loop.lock_flag_cycles | at most 24 cycles | 14 | 18 | never rose | transistors, ring leaves extracted, logic co-simulated, loop | missed, pending |
| lock_flag_errors | loop.lock_flag_errors | at most 0 | 0 | 0 | 0 | transistors, ring leaves extracted, logic co-simulated, loop | met |
| trim_null_room | loop.trim_null_room | at least 4 codes |  | 10.99 |  | transistors, ring leaves extracted, logic co-simulated, loop (trim held at 0 and 31, N = 12 and 15, ss_hot only) | met |
| standby_refresh | leak.refresh_margin | at least 1 | 11.09 | 13.01 | 9.989 | transistors, 125 C, leak | met |
| drawn_range_high | ring.f_high_mhz | at least 750 MHz | 1102 | 793.2 | 1512 | extracted layout of the ring, ring | met |

Up to commit 99cd19b the loop figures at ff_cold moved from run to run of the same design (period_excess 14.8 to 30.5 ps over four runs), because the core run and the loop ran 50 time steps a ring cycle and ngspice's answer at that step moved with the order in which Magic wrote the extracted capacitors. The core run and the loop now take 100 steps a ring cycle and whalock.pex writes every extraction in one sorted order, so a run repeats its figures (doc/failures.md, Same design, other figures). Every transistor figure is noiseless, so none of them is a random-jitter figure; jitter_ps is the noise bench's estimate. The design before the drawing was also run once at four crossings of the specification's ranges, outside CI (doc/crossings.md). The drawn ring has not been run there.

At tt the loop locks 11 reference cycles at the model's codes (band 3, trim 16, gain 7, 2% fast at the start), and the model's cold lock takes 286 to 315 cycles for N = 10 to 15 with the gain calibration (model bench at tt). The gain calibration picks codes 7 and 8 at tt, 12 to 15 at ss_hot and 3 and 4 at ff_cold, and the trim search ends on code 16, 19 and 11 at every N (model bench; neither search runs on transistors, whose runs start at these codes, pending trim_search_transistors), which put g at the lock points at 0.29 to 0.31, 0.27 to 0.30 and 0.28 to 0.34, and over every N's band from 0.6 to 1.2 V at 0.226 to 0.348, 0.223 to 0.352 and 0.226 to 0.360. locked_n12's own 2% response shows g = 0.293, 0.362 and 0.303 against the model's 0.304, 0.287 and 0.288 (g_response_locked_n12, loop bench); at ss_hot its first frames missed their injection, so the comparison starts at frame 5. Relock from standby, from the settling run of the RTL around the fitted model, takes 19, 22 and 19 cycles. The loop runs cost 19.7, 16.2 and 21.3 CPU seconds a running reference cycle at tt, ss_hot and ff_cold (cpu_s_per_cycle, with the pre-launch cycles counted in), so a transistor wake run from a real standby entry, about 38 reference cycles, costs 10 to 14 CPU-minutes (772 and 801 CPU seconds for the two at tt in `make loop-wake` of 6c2232d) and runs only by `make loop-wake`. All of these come from the clean-clone CI run of 16fa57e.

![lock transient](doc/lock_transient.png)

The plot above is locked_n12 at tt with the extracted ring (loop bench, clean-clone CI run of 16fa57e): vctrl on top and the last-cycle error of each reference period below. vctrl is set about 9 mV high by .ic, drops by the bias-on step at the wake (60 ns), and the ring launches 2% fast at 120 ns and comes within 50 ps in its sixth frame.

![tuning curves](doc/tuning_curves.png)

Tuning curves of the 16 bands at the three corners (osc bench, extracted ring, clean-clone CI run of 16fa57e), with the real loads on the ring nodes; the dashed lines mark 500 and 750 MHz. `make plots` (tools/figures.py) writes it from a finished sign-off run.

![phase noise](doc/phase_noise.png)

Phase noise at 600 MHz by source at tt, the noise bench's estimate from the extracted ring's impulse sensitivity and the blocks' device noise (doc/phase_noise.md, run of be70344); `make noise-plot` writes it from the last noise run.

## How the loop works

The ring has five inverting stages, ring_mux and four csinv, current-starved from vtoi and loaded by a 4-bit binary capacitor bank on every node. The counter counts ring cycles from each injection and raises tc after N - 1 of them. The select then arms on the early reference (refb) and moves the mux to the delayed reference (refd) while both mux inputs are low, and back when both are high, so the injected edge never meets a level difference. A late ring that is still injected leaves r0 a high pulse of half a period less its lateness, and the ring drops a pulse shorter than about a quarter of its period. The delay from refb to refd therefore runs through two copies of a ring stage, each with its own band bank, before ref_delay's two inverters, so it follows the ring's stage over corners, bands and vctrl, and a ring later than about a quarter period misses cleanly instead of stalling. That capture range is 319 to 346 ps at N = 15 and 395 to 426 ps at N = 12 over the corners (select bench, extracted ring, run of 24fa440), so a ring 2% slow (400 ps late) misses its first injections at N = 15 and the loop pulls in from the frames that follow (row capture_range, listed). last_gate passes exactly the ring's natural Nth rising edge to the PFD, and ref_gate passes exactly the first trimmed reference edge after each launch, so the PFD sees one edge of each a frame even when the ring misses an injection. ref_gate's clear pulse, about 1 ns after each launch, also holds the PFD in reset, so no PFD output lasts past a frame (row pfd_hold). The feedback also runs through a copy of trim_delay, held at code 30, so both PFD inputs see the same kind of delay and flip-flop. ring_mux's reference branch has a sink twice the ring branch's, so an injected edge leaves r0 as fast as a natural one, and the offset between the PFD's inputs and the mux pair is then made of gates, which scale over the corners as the trim's step does. That keeps eldet's null near the middle of the trim range at every corner (row trim_null_room). The charge pump integrates the error on the MIM loop capacitor (about 2.3 pF on vctrl at tt), and vtoi turns vctrl into ring current. The pump mirrors half of icp at its nominal gain code (about 24 uA at vctrl = 0.9 V at tt) and scales it by (2 + code)/5 through two fixed units and binary legs of 1, 2, 4 and 8 units, switched by the logic's gain code (x0.4 to x3.4). vtoi also sinks the pump's reference current icp: a small mirror of the ring current sets it at the bottom of the window, and a thick-oxide device on vctrl adds a square-law current from about 0.8 V up, where the ring's tuning flattens, so icp Kf, and with it g, moves little over the window inside a band. Because every reference edge resets the ring's phase, the loop is first order in the sampled domain, p[k+1] = (1 - g) p[k] with g = Icp Tref Kf / C. whalock/gain.py holds the one definition of Kf, g and the multiplier that the osc, model, loop and noise benches use.

R1, the MIM and the ring move g about four times between the corners at a fixed pump current, so the logic calibrates it. After the trim search has found the null c, it steps the trim code from c + 10 to c - 4, a phase step that only the PFD sees, and counts the frames until eldet's decision flips, which happens where (1 - g)^k = 4/14. A binary search keeps the highest gain code whose count is still 4 or more, which puts g between 0.22 and 0.34 at the lock point (rtl/README.md, Gain calibration).

The injected edge still differs from the natural edge by the mismatch of the mux paths and the PFD paths, which shows at clk_out as a long or short last cycle. The early/late detector compares ring_mux.out with dummy_mux.out (the same mux, loaded identically, always passing the ring), and the logic trims a switched-load delay on the PFD's reference input until the two coincide. lock_window also gives the logic pairwin, high in a frame where the select switched to the reference and the two mux outputs fell within its half-width (28, 34 and 47 ps at ff_cold, tt and ss_hot), so a ring that misses its injection is never reported as locked. TRACK judges lock on pairwin alone, which is the specification's lock, while the PFD pair's inwin (about 62, 79 and 102 ps either side) serves the pull-in, wide enough for the pump's balance point (both from the eldet bench without mismatch, schematic lock_window of ed2d8fb).

The logic (rtl/) runs on the 50 MHz reference clock: start-up, band search at vctrl = 0.65 V, pull-in, trim search, the loop gain calibration, tracking with lock judged on the mux pair (the specification's lock) and clk_out open only while tracking, and standby with a periodic refresh and a wake that launches the ring on a reference edge. out_en gates clk_out through a flop retimed on the ring, so clk_out starts and stops on whole pulses. Its register map and state table are in rtl/README.md. In standby vctrl is held as charge on the loop capacitor, and the leak bench measures its leakage with every block in its standby state at 125 C: the worst is at the fast process and high supply, where 1% of frequency drift takes 175 us, against the REFRESH reset interval of 41 us (row standby_refresh, leak bench at ff and 125 C with the extracted ring, clean-clone CI run of 57ab6ee). In the benches it is co-simulated inside ngspice through d_cosim and Icarus, and each of its outputs reaches the analog blocks through a kit buffer (sky130_fd_sc_hd__buf_2) at transistor level.

## The model

whalock/model.py is the behavioural loop, one step a reference cycle: the ring's frequency from its band's fitted tuning curve and the bias, which follows vctrl and bias_en with the fitted time constants (the bias pole and the wake transient), the missed injection of a ring more than half its period late, the PFD's state, the pump charge on the loop capacitor, the trim delay of each code, and the detectors with their offsets. whalock/fit.py measures everything it needs at the corner through the corner's models: the tuning of every band at the search voltage and of the bands that the dividers settle in, with a band either side, at seven control voltages, the up and down currents over vctrl, the loop capacitance, the trim delay of every code, the eldet offset and mux skew at the nominal sample, the bias settling after en and after a vctrl step, a pump pulse run that finds the skew at which a comparison leaves no charge (the pump's balance point), and a core run that wakes as the logic does and holds vctrl at four levels, which gives the last-cycle error at trim code 0, the PFD path offset and the advance of the launch from park. Without those three terms the model fitted at tt saw a 2% step of 504 ps where locked_n12 on the schematic saw about 255 ps, and settled at +2 ps where locked_n12 settled at -28 ps (loop bench, sign-off run of 8d3bb50, against the model fitted from the same run's block decks). whalock/closed_loop.py closes the RTL around the fitted plant in cocotb and Icarus.

`make model CORNER=ff` (or ss, tt) runs the model bench: the fit, the cold lock of the RTL around the fitted plant for N = 10 to 15 with the band, trim and gain codes it ends on, and g and the loop bandwidth at the calibrated gain code, at each N's lock point and over the whole vctrl window in that N's band, because without a vctrl monitor the loop can hold lock anywhere in it. The model takes the pump's charge per picosecond of skew from the fit's pulse run (pulse_to_dc_icp) and the measured ratio of every gain code.

## The loop bench

`make loop CORNER=tt` runs benches/loop.py through `signoff sim`. It takes the model fitted at the corner, and from it every run's band, trim and gain codes and vctrl. The model and loop benches share one fit a corner (whalock.fit.shared_measure_corner): the first of the two to ask runs it, for N = 10 to 15, and the other waits and reads the result from build/fit/, under a key of everything the fit reads (the corner's settings, signoff's header and netlist, the SPICE levels and the project's Python). The vctrl levels allow for the step that the floating vctrl takes when the bias comes on (about -18 mV at tt, measured by the fit). Each transistor run then starts from reset with a charged restore (CONTROL = 0x0D, a test-only bit that marks vctrl ready) on the first reference edge, so the logic goes from OFF through STANDBY and WAKE into TRACK and launches the ring at reference cycle 6 with the trim loop running. BAND, GAIN and TRIM are written on the three edges after the restore, while the ring is still parked, so every code is in place two cycles before the launch. At N = 15 DIVIDE is written first, because a change of N clears the restore, and the ring launches at cycle 7. locked_n12 prints the g that its own 2% response shows (g_response_locked_n12, from the frame-to-frame steps of e[k]) beside that of the model's settling run. All runs of a corner start at once, one ngspice process each.

The six transistor wake runs would add about 75 CPU-minutes to the 94.9 of the clean-clone CI run of 16fa57e, so the specification's two-run form stands in at every corner: the wakes and relock come from the settling run of the RTL around the fitted model, and the transistor runs are those at N = 12. `make loop-wake CORNER=tt` adds the transistor wake runs, outside CI. Every figure below names its run.

| run | N | start | used for |
|---|---|---|---|
| locked_n12 (transistors) | 12 | 2% fast at the model's codes, trim loop running | locked_cycles, period_excess_ps (the last eight frames, which are settled), shortest_period_ps, power_mw, spur_dbc, tie_pp_ps, model_error_pct |
| untrimmed_n12 (transistors, tt) | 12 | at lock, trim held at code 16 by the override | period_excess_untrimmed_ps |
| trim00_n12, trim31_n12, trim00_n15, trim31_n15 (transistors, ss_hot) | 12, 15 | at lock, trim held at code 0 or 31 by the override, at the model's gain code | trim_null_room: eldet's votes and the mux pair over the last eight frames, and the null interpolated on the fit's trim table |
| wake_fast_n15, wake_slow_n15 (model settling run) | 15 | locked, standby from TRACK, reference stepped -2% or +2% while parked, woken | relock_cycles (the worse sign) |
| wake_fast_n15, wake_slow_n15 (transistors, make loop-wake) | 15 | as above | relock_cycles, model_error_pct |

eldet's null, read from the loop held at trim codes 0 and 31 at lock at the model's gain code, lies well inside the range where the gain trial has room (codes 4 to 27) at every corner and N (`make trim-null` at each corner, transistors with the ring leaves extracted, runs outside CI on the design of 3398ee0; CI runs N = 12 and 15 at ss_hot):

| N | tt | ss_hot | ff_cold |
|---|---|---|---|
| 10 | 15.3 | 17.5 | 11.1 |
| 11 | 16.5 | 18.4 | 12.5 |
| 12 | 17.2 | 18.9 | 13.2 |
| 13 | 17.9 | 19.3 | 14.2 |
| 14 | 18.5 | 19.7 | 15.0 |
| 15 | 18.8 | 20.0 | 15.1 |

Lock is judged at clk_out: a reference period is locked when it holds exactly N output cycles and |e[k]| is at most 50 ps, where e[k] is the length of the output cycle that holds the injected edge minus the mean of the other N - 1 cycles. The bench prints e[k], the count and the longest period of every frame, the lock flag's errors against e[k], the trim code each run ends on, the operating point's supply current, and the CPU seconds of each run a running reference cycle. The measurement code is whalock/measure.py, with its tests in tests/test_measure.py.

## Block benches

The counter, select, buffers, cold pump (pump_dc), bank, ring and noise benches are plain ngspice decks (benches/*.sp), and signoff supplies their models, corner and cells. Where a figure needs edge counting or a budget, a short Python post step reads what the deck wrote and prints it (benches/counter.py, select.py, buffers.py and noise_post.py, measuring through whalock/measure.py and whalock/noise.py). The osc bench stays a Python command, because the model fit drives the same tuning decks, and so does the pump bench: every single-deck version of it cost more CPU than its four short decks. The eldet, leak, model, loop and logic benches need the model or co-simulation, and the flow bench runs the OpenROAD flow.

## Layout

The ring, ring_mux, dummy_mux and the capacitor banks are drawn in Magic by layout/ring.tcl, from the PDK's own device generators, and doc/ring_layout.md describes the drawing. `make layout` draws the four leaf cells and the assembled ring, runs Magic's full DRC and netgen LVS on each leaf and on the assembly, extracts capacitance, and writes doc/ring_layout.png. GDS and extraction output stay in build/layout.

![ring layout](doc/ring_layout.png)

Every bench of signoff/whalock.toml simulates the drawn leaves extracted: `make layout` (and `make layout-gds`, which the faults run) writes build/layout/CELL.pex.spice, which is Magic's flat capacitance-only extraction of the cell, as sign-off itself extracts it, with the parallel fingers of each transistor merged into one device of m = n fingers (whalock/pex.py). Magic writes every finger as a device of its own, so the drawn ring held about four times the devices of its schematic and every transistor run cost about twice as much; merged, the osc bench at tt printed the same f_low_mhz, f_high_mhz, overlap_min_pct and drift_margin_pct, to their printed digits, as the sign-off run of d14e516 on sign-off's own extraction, in 0.68 of the CPU time. The configurations name that netlist with `extracted`, and sign-off checks that it matches the schematic and holds at least half of Magic's capacitance (each cell's total is within 0.3% of sign-off's own extraction). So every transistor figure in the results above that involves the ring comes from the extracted ring with the other blocks on their schematics. The wiring between the leaves is not in any leaf, so its capacitance from the assembly's extraction stands at the level above, in spice/ring.spice. The drawn block has its own configuration, signoff/whalock_ring.toml (kind analog), with DRC, LVS and extraction of the four leaves and the ring bench (benches/ring.sp), which runs the extracted ring with its next stages as loads and prints f_high_mhz for the row drawn_range_high. Its fault, tests/faults/ring_missing_contact.patch, drops the via between csinv's pfet drains and its output, and LVS must catch it.

## Running it

The project needs the tools named below, all installed on the design machine, a SKY130 PDK under `$PDK_ROOT` and the OpenROAD flow scripts under `$FLOW_HOME`. On a fresh machine two commands set up and run everything:

```
bash .ci/run     # system packages, the Python environment, then make test
make datasheet   # doc/datasheet.md from that sign-off run
```

The other targets run one part at a time. CORNER takes tt, ss or ff (or the corners' own names tt, ss_hot and ff_cold).

| command | what it does |
|---|---|
| `make test` | unit tests, `make layout`, then `signoff run` whole on signoff/whalock_ring.toml and signoff/whalock.toml, then the pending list |
| `make loop CORNER=ss` | the model fitted at the corner, then the loop on transistors with the logic co-simulated |
| `make model CORNER=ff` | the model fitted at the corner, its bandwidth and the cold lock of the RTL around it |
| `make logic` | the Icarus reset test and the cocotb cases of the logic around the model, then `make flow` |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd and its setup, hold and routing figures (doc/logic_flow.md) |
| `make trim-null CORNER=tt` | the loop bench with the trim held at codes 0 and 31 at every N from 10 to 15 (TRIM_NULL_N), outside CI |
| `make loop CORNER=ss LAYOUT=1` | the same with the drawn block: `make layout` first, then the extracted leaves in place (LAYOUT=0, the default, simulates every block's schematic) |
| `make osc`, `make counter`, `make select`, `make pump`, `make eldet`, `make bank`, `make leak` | one block bench at CORNER (the leak bench runs at 125 C, so CORNER=ff is the fast-hot crossing); LAYOUT=1 as for the loop |
| `make noise CORNER=tt` | the noise bench with the drawn leaves extracted, and the jitter estimate (doc/phase_noise.md); `make noise-plot` then writes doc/phase_noise.png |
| `make datasheet` | doc/datasheet.md from the last sign-off run in build/signoff (tools/datasheet.py) |
| `make layout` | the ring's leaves and assembly in Magic, DRC, LVS, extraction and doc/ring_layout.png |
| `make ring` | the drawn ring's own bench at CORNER (LAYOUT=1 for the extracted leaves) |
| `make crossings` | the short block benches at the crossings of benches/crossings.toml, outside CI (doc/crossings.md) |
| `make netlist`, `make rtl` | xschem leaf netlists into build/netlist, and the logic for Icarus |
| `make plots` | the tuning curves and lock transient in doc/ from the last osc and loop runs |

Every make target sets up its own Python environment (.venv, from requirements.txt) on a fresh machine. `bash .ci/run` is what CI runs: it installs the system packages, builds everything from source, calls `make test`, and prints its wall time and CPU minutes. Its clean-clone run of 16fa57e took 1288 s and 94.9 CPU-minutes on the 8-core machine that ran it and ended SIGNOFF OPEN and SIGNOFF PASS (whalock_ring); that of bd92965 took 2551 s and 240.8 CPU-minutes on another machine of the same kind (pending row ci_budget). The model and loop benches share one fit a corner, and the osc, pump, eldet, leak and flow benches run at a lower priority, so that the fit and then the loop's transistor runs take the cores first. The loop bench at ss_hot is the longest single run, about 20 minutes in the run of 16fa57e (the fit, then locked_n12 and the four trim-held runs, two at a time, at 100 time steps a ring cycle).

Tools: ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (libvvp), xschem, Magic 8.3, netgen 1.5, KLayout 0.30 (for the layout picture), OpenROAD and Yosys with the OpenROAD flow scripts, Python 3.11 with numpy, matplotlib, pytest and cocotb 2.1.0, and `signoff`. `signoff` is the project's sign-off command. It runs the benches at every corner of signoff/whalock.limits.toml and judges each figure against the locked limits. The last line of its run is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, with its reason. `signoff run signoff/whalock.toml --release`, the release bars where nothing may be open, was run once on 8ddf376 in the clean clone of the CI run of d3c31f3: it ended SIGNOFF FAIL on the seven specification rows listed in signoff/pending (bandwidth, model_agreement, loop_gain_low, loop_gain_high, bias_settling, pump_zero and reference_spur, with the same figures as that CI run) and on the loop_cap_size fault, which cannot be judged while bandwidth is unmet (pending row fault_model_row). A row shown out of reach would be marked in the locked limits, not in the project's own files, so the release bar stays unmet.
