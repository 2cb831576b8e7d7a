# Whalock

Whalock is a multiplying-DLL clock IP in SKY130 at 1.8 V. It multiplies a 50 MHz crystal reference by N = 10 to 15 (500 to 750 MHz, 600 MHz at N = 12) for a 600 MS/s data converter, and it parks in standby between conversion bursts with its band and trim codes held. A ring of current-starved inverters is closed through a 2:1 mux that takes the reference edge in place of the ring's own once every N cycles, so jitter never accumulates past one reference period.

```
 ref_in ─► ref_buffer ─┬─► refb (early) ─► select (decides)
                       ├─► ref_delay ─► refd ─┬─► ring_mux.ref
                       │                      └─► trim_delay[trim] ─► 4 inverters ─► ref_gate ─► refg ─► pfd.ref, lock_window.ref
                       └─► ref_clk ─► logic (50 MHz, co-simulated)
 ring_mux ─► csinv ─► csinv ─► csinv ─► csinv ─┬─► ring_mux.ring    (cap_bank[band] on every node)
    ▲ sel                                      ├─► dummy_mux ─► dummy load ─► eldet.b, lock_window.b
    │                                          ├─► counter (TSPC, ÷N) ─► tc ─► select
    │                                          └─► last_gate ─► trim_delay[0] ─► pfd.fb, lock_window.fb
 ring_mux.out ─► eldet.a, lock_window.a         lock_window ─► fast, inwin, pairwin ─► logic
 pfd ─► charge_pump ─► vctrl (loop_cap) ─► vtoi ─► vbp, vbn ─► ring;  vtoi ─► icp ─► charge_pump
 ring node r2 ─► out_buffer (out_en retimed on the ring) ─► clk_out (150 fF)
```

## Results

RESULTS_TABLE

## How the loop works

The ring has five inverting stages, ring_mux and four csinv, current-starved from vtoi and loaded by a 4-bit binary capacitor bank on every node. The counter counts ring cycles from each injection and raises tc after N - 1 of them. The select then arms on the early reference (refb) and moves the mux to the delayed reference (refd, through ref_delay) while both mux inputs are low, and back when both are high, so the injected edge never meets a level difference and a ring more than about T/2 - ref_delay late misses cleanly. last_gate passes exactly the ring's natural Nth rising edge to the PFD, and ref_gate passes exactly the first trimmed reference edge after each launch, so the PFD sees one edge of each a frame even when the ring misses an injection. The feedback also runs through a copy of trim_delay held at code 0, so both PFD inputs see the same kind of delay and flip-flop. The charge pump integrates the error on the MIM loop capacitor, and vtoi turns vctrl into ring current. The pump current icp is mirrored from the vtoi current. Because every reference edge resets the ring's phase, the loop is first order in the sampled domain, p[k+1] = (1 - g) p[k] with g = Icp Tref Kf / C.

The injected edge still differs from the natural edge by the mismatch of the mux paths and the PFD paths, which shows at clk_out as a long or short last cycle. The early/late detector compares ring_mux.out with dummy_mux.out (the same mux, loaded identically, always passing the ring), and the logic trims a switched-load delay on the PFD's reference input until the two coincide. lock_window also gives the logic pairwin, high in a frame where the select switched to the reference and the two mux outputs fell within about 50 ps, so a ring that misses its injection is never reported as locked.

The logic (rtl/) runs on the 50 MHz reference clock: start-up, band search at vctrl = 0.65 V, pull-in, trim search, tracking with lock detection on both pairs, and standby with a periodic refresh and a wake that launches the ring on a reference edge. out_en gates clk_out through a flop retimed on the ring, so clk_out starts and stops on whole pulses. Its register map and state table are in rtl/README.md. In the benches it is co-simulated inside ngspice through d_cosim and Icarus, and each of its outputs reaches the analog blocks through a kit buffer (sky130_fd_sc_hd__buf_2) at transistor level.

## The model

whalock/model.py is the behavioural loop, one step a reference cycle: the ring's frequency from its band's fitted tuning curve and the bias, which follows vctrl and bias_en with the fitted time constants (the bias pole and the wake transient), the missed injection of a ring more than half its period late, the PFD's state, the pump charge on the loop capacitor, the trim delay of each code, and the detectors with their offsets. whalock/fit.py measures everything it needs at the corner through the corner's models: the tuning of every band at five control voltages, the up and down currents over vctrl, the loop capacitance, the trim delay of every code, the eldet offset and mux skew at the nominal sample, the bias settling after en and after a vctrl step, and the last-cycle error at trim code 0 on the open-loop core. whalock/closed_loop.py closes the RTL around the fitted plant in cocotb and Icarus.

`make model CORNER=ff` (or ss, tt) runs the model bench: the fit, g at both ends of the window for the band of every N, the loop bandwidth, the cold lock of the RTL around the fitted plant for N = 10 to 15, and the trim code it converges to.

## The loop bench

`make loop CORNER=tt` runs benches/loop.py through `signoff sim`. It first fits the model at the corner, as the model bench does, and takes from it every run's band, trim code and vctrl. The vctrl levels allow for the step that the floating vctrl takes when the bias comes on (about -18 mV at tt, measured by the fit). Each transistor run then starts from a charged restore (CONTROL = 0x0D, a test-only bit that marks vctrl ready), so the logic goes from OFF through STANDBY and WAKE into TRACK and launches the ring at reference cycle 9 with the trim loop running. All runs of a corner start at once, one ngspice process each.

A wake run from a real standby entry costs about 30 CPU-minutes on transistors, so a corner's whole loop takes well over 30 minutes, and the specification's two-run form stands in at every corner: the wakes and relock come from the settling run of the RTL around the fitted model, and the transistor runs are those at N = 12. `make loop-wake CORNER=tt` adds the transistor wake runs, outside CI. Every figure below names its run.

| run | N | start | used for |
|---|---|---|---|
| locked_n12 (transistors) | 12 | 2% fast at the model's codes, trim loop running | locked_cycles, period_excess_ps, shortest_period_ps, power_mw, spur_dbc, tie_pp_ps, model_error_pct |
| untrimmed_n12 (transistors, tt) | 12 | at lock, trim held at code 16 by the override | period_excess_untrimmed_ps |
| wake_fast_n15, wake_slow_n15 (model settling run) | 15 | locked, standby from TRACK, reference stepped -2% or +2% while parked, woken | relock_cycles (the worse sign) |
| wake_fast_n15, wake_slow_n15 (transistors, make loop-wake) | 15 | as above | relock_cycles, model_error_pct |

Lock is judged at clk_out: a reference period is locked when it holds exactly N output cycles and |e[k]| is at most 50 ps, where e[k] is the length of the output cycle that holds the injected edge minus the mean of the other N - 1 cycles. The bench prints e[k], the count and the longest period of every frame, the lock flag's errors against e[k], the trim code each run ends on, the operating point's supply current, and the CPU seconds of each run a running reference cycle. The measurement code is whalock/measure.py, with its tests in tests/test_measure.py.

## Running it

The project needs the tools named below, all installed on the design machine, and a SKY130 PDK under `$PDK_ROOT`. CORNER takes tt, ss or ff (or the corners' own names tt, ss_hot and ff_cold).

| command | what it does |
|---|---|
| `make test` | unit tests, then `signoff run signoff/whalock.toml` whole, then the pending list |
| `make loop CORNER=ss` | the model fitted at the corner, then the loop on transistors with the logic co-simulated |
| `make model CORNER=ff` | the model fitted at the corner, its bandwidth and the cold lock of the RTL around it |
| `make logic` | the Icarus reset test and the cocotb cases of the logic around the model |
| `make osc`, `make counter`, `make select`, `make pump`, `make eldet` | one block bench at CORNER |
| `make netlist`, `make rtl` | xschem leaf netlists into build/netlist, and the logic for Icarus |
| `make plots` | the PNGs in doc/ from the last osc and loop runs |

Every make target sets up its own Python environment (.venv, from requirements.txt) on a fresh machine. `bash .ci/run` is what CI runs: it installs the system packages, builds everything from source, calls `make test`, and prints its wall time and CPU minutes.

Tools: ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (libvvp), xschem, Python 3.11 with numpy, matplotlib, pytest and cocotb 2.1.0, and `signoff`. `signoff` is the project's sign-off command. It runs the benches at every corner of signoff/whalock.limits.toml and judges each figure against the locked limits. The last line of its run is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, with its reason.
