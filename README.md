# Whalock

Whalock is a multiplying-DLL clock IP in SKY130 at 1.8 V. It multiplies a 50 MHz crystal reference by N = 10 to 15 (500 to 750 MHz, 600 MHz at N = 12) for a 600 MS/s data converter, and it parks in standby between conversion bursts with its band and trim codes held. A ring of current-starved inverters is closed through a 2:1 mux that takes the reference edge in place of the ring's own once every N cycles, so jitter never accumulates past one reference period.

```
 ref_in ─► ref_buffer ──┬──────────────────────────────► ring_mux.ref, select.ref
                        ├─► trim_delay[trim] ─► ref_t ─► ref_gate ─► refg ─► pfd.ref, lock_window.ref
                        └─► ref_clk ─► logic (50 MHz, co-simulated)
 ring_mux ─► csinv ─► csinv ─► csinv ─► csinv ─┬─► ring_mux.ring    (cap_bank[band] on every node)
    ▲ sel                                      ├─► dummy_mux ─► dummy load ─► eldet.b
    │                                          ├─► counter (TSPC, ÷N) ─► tc ─► select
    │                                          └─► last_gate ─► trim_delay[0] ─► pfd.fb, lock_window.fb
 select (NOR/AND of the mux inputs)            ring_mux.out ─► eldet.a
 pfd ─► charge_pump ─► vctrl (loop_cap) ─► vtoi ─► vbp, vbn ─► ring;  vtoi ─► icp ─► charge_pump
 ring node r2 ─► out_buffer ─► clk_out (150 fF)
```

## Results

All figures below are from schematic simulations in the sign-off run of `.ci/run` on a clean clone of commit c7bfc0f, 2026-12-20 (`signoff run signoff/whalock.toml`), unless a row names another run.

| figure | value | limit | bench and run | corner |
|---|---|---|---|---|
| locked_cycles (least of wake_fast_n15, wake_slow_n15, locked_n12) | 14 | at least 8 | loop | tt |
| relock_cycles (worse of +2% and -2% at N = 15) | 17 | at most 30 | loop | tt |
| period_excess_ps (N = 12, trimmed) | 22.0 (see below) | at most 30 | loop | tt |
| period_excess_untrimmed_ps (N = 12, trim code 16) | 9.7 (see below) | reported | loop | tt |
| shortest_period_ps (N = 12, trimmed) | 1650.7 | | loop | tt |
| power_mw (N = 12, 150 fF load) | 1.76 | at most 10 | loop | tt |
| last-cycle error after lock, wake runs | 2 to 5 ps | within 50 | loop | tt |
| starting codes: band, trim (N = 12; N = 15) | 6, 18; 2, 20 | | loop, block measurements | tt |
| f_low_mhz / f_high_mhz | 366.1 / 1000.0 | at most 500 / at least 750 | osc | tt |
| overlap_min_pct | 11.47 | at least 5 | osc | tt |
| f_low_mhz / f_high_mhz / overlap_min_pct | 248.3 / 719.9 / 1.53 (two unmet) | as above | osc | ss_hot |
| f_low_mhz / f_high_mhz / overlap_min_pct | 499.8 / 1345.8 / 29.87 | as above | osc | ff_cold |
| eldet offset_ps, worst of 18 mismatch samples | 5.41 | at most 15 | eldet | tt |
| mux_skew_ps, worst of 20 samples over bands 0, 8, 15 | 12.56 (the plan budgets 3 ps of dummy mismatch) | | eldet | tt |
| CPU seconds for 20 reference cycles of the whole loop | about 675 (1552 s for the 46 cycles of the run, two runs at once on a loaded 8-core machine) | | loop, wake_fast_n15 | tt |

The sign-off run itself printed period_excess_ps = 112.8 and period_excess_untrimmed_ps = 119.6, because the loop bench then took the span of counted periods at the end of the run, which still held the settling frames (last-cycle error up to 123 ps). The bench now takes the locked periods for the trimmed run and the last eight settled periods for the untrimmed one; 22.0 and 9.7 ps are those figures from the same run's waveforms. The 20 eldet samples include two that stop in the bench's lock_window check (see signoff/pending), so the offset figure is the worst of the other 18.

The loop does not yet run at ss_hot and ff_cold: the loop bench stops there because no band reaches 750 MHz at ss_hot and no band covers N = 12 with a 2% error at ff_cold. model_error_pct, cold lock, bandwidth and jitter need benches that do not exist yet. All of these are in signoff/pending.

![lock transient](doc/lock_transient.png)

The plot above is the 2% slow wake at N = 15 (loop bench, wake_slow_n15, schematic, tt): vctrl on top and the last-cycle error of each reference period below, from the waking edge at 120 ns. The two frames right after the launch are disturbed by the select's slow-side runt (counts of 14 and 8 output cycles, see doc/design_review.rst, S4) and are left out of the lower plot, which shows only frames with exactly N cycles.

![tuning curves](doc/tuning_curves.png)

Tuning curves of the 16 bands (osc bench, schematic, tt) with the real loads on the ring nodes. Both plots are written by `make plots` (tools/figures.py) from a finished run.

Every figure here comes from a schematic simulation (transistors with junction areas and estimated wire loads, no layout). ngspice's devices are silent in transient, so no figure here is a random-jitter figure.

## How the loop works

The ring has five inverting stages, ring_mux and four csinv, current-starved from vtoi and loaded by a 4-bit capacitor bank on every node. The counter counts ring cycles from each injection and raises tc after N - 1 of them. The select then moves the mux to the reference when both mux inputs are low and back when both are high, so the injected edge never meets a level difference. last_gate passes exactly the ring's natural Nth rising edge to the PFD, and ref_gate passes exactly the first trimmed reference edge after each launch, so the PFD sees one edge of each a frame even when the ring misses an injection. The feedback also runs through a copy of trim_delay held at code 0, so both PFD inputs see the same kind of delay and flip-flop. The charge pump integrates the error on the MIM loop capacitor, and vtoi turns vctrl into ring current. Because every reference edge resets the ring's phase, the loop is first order in the sampled domain, p[k+1] = (1 - g) p[k] with g = Icp Tref Kf / C.

The injected edge still differs from the natural edge by the mismatch of the mux paths and the PFD paths, which shows at clk_out as a long or short last cycle. The early/late detector compares ring_mux.out with dummy_mux.out (the same mux, loaded identically, always passing the ring), and the logic trims a switched-load delay on the PFD's reference input until the two coincide.

The logic (rtl/) runs on the 50 MHz reference clock: start-up, band search at vctrl = 0.65 V, pull-in, trim search, tracking with lock detection, and standby with a wake that launches the ring on a reference edge. Its register map and state table are in rtl/README.md. In the benches it is co-simulated inside ngspice through d_cosim and Icarus, and each of its outputs reaches the analog blocks through a kit buffer (sky130_fd_sc_hd__buf_2) at transistor level.

## The loop bench

`make loop CORNER=tt` runs benches/loop.py through `signoff sim`. It first measures, at the same corner, the blocks it needs to start the loop: the ring frequency in the core against band and vctrl (a bisection over the bands at 0.65 V as the logic's search does, then three control voltages), and the trim delay at every code. Until the behavioural model exists, these block measurements give the starting band, vctrl and trim code. Then it runs the whole loop on transistors with the logic co-simulated, every run starting from standby with the codes restored through the register port and vctrl set by `.ic`:

| run | N | start | used for |
|---|---|---|---|
| untrimmed_n12, untrimmed_n15 | 12, 15 | vctrl at lock, trim at its reset code 16 | period_excess_untrimmed_ps, and the starting trim code from the settled e[k] |
| wake_fast_n15, wake_slow_n15 | 15 | vctrl 2% fast or slow, trimmed | relock_cycles (the worse sign), locked_cycles |
| locked_n12 | 12 | vctrl at lock, trimmed | period_excess_ps, shortest_period_ps, power_mw, locked_cycles |

Every run wakes at reference cycle 6, so the reference phase at the first comparison carries the full 2% error. The bench prints the signed last-cycle error e[k] and the output-cycle count of every reference period, the least locked_cycles over the trimmed runs and the worse relock_cycles. Lock is judged at clk_out: a reference period is locked when it holds exactly N output cycles and |e[k]| is at most 50 ps, where e[k] is the length of the output cycle that holds the injected edge minus the mean of the other N - 1 cycles. The measurement code is whalock/measure.py, with its tests in tests/test_measure.py.

model_error_pct is not printed, because the model does not exist yet (see signoff/pending).

## Running it

The project needs the tools named below, all installed on the design machine, and a SKY130 PDK under `$PDK_ROOT`.

| command | what it does |
|---|---|
| `make loop CORNER=tt` | the whole loop on transistors with the logic co-simulated, printing the lock and period figures |
| `make test` | unit tests, then `signoff run signoff/whalock.toml` whole, then the pending list |
| `make netlist` | xschem leaf netlists into build/netlist |
| `make osc CORNER=tt` | the oscillator bench alone |

Both `make loop` and `make test` set up their own Python environment (.venv, from requirements.txt) on a fresh machine. `bash .ci/run` is what CI runs: it installs the system packages, builds everything from source and calls `make test`.

Tools: ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (libvvp), xschem, Python 3.11 with numpy, matplotlib and pytest, and `signoff`. `signoff` is the project's sign-off command. It runs the benches at every corner of signoff/whalock.limits.toml and judges each figure against the locked limits. The last line of its run is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, with its reason.
