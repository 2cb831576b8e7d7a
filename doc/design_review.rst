Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and saw only the specification and the plan. They worked concrete cases through it by hand and reported only faults they could show. The plan was then fixed. A second reading of the fixed plan raised five more cases (S1 to S5 below), which were checked against the first transistor loop.

Each row gives the failing case, its severity, the fix, and the run that covers it. "Pending" names the part of the design that will bring the covering run; every pending item is also listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Cold start at ss_hot, N = 12: the first trial band runs near 360 MHz and a "feedback before reference" bit that pairs the Nth edge with the injecting edge reads fast, so the search climbs to the slowest band and never locks.
     - high
     - The event-driven select makes a ring slower than half a period miss one reference edge cleanly. lock_window arms at each launch and decides fast only against the first reference edge after it; a reference edge that finds the count unfinished decides slow. The model's plant includes the missed injection.
     - The model's plant misses the injection of a ring more than half a period slow and gives the PFD one comparison (tests/test_model.py). The logic bench's cold start 40% slow picks band 0 and locks. The transistor runs of START and BAND from reset at tt and ss_hot are not built yet.
   * - R2
     - Wake at -2% with N = 15: a fixed-delay select returns the mux inside a level difference, a 150 ps runt enters the ring and the counter counts N + 1.
     - high
     - The select switches to the reference on NOR(ref, ring) after terminal count and back on AND(ref, ring); the last_gate window stays open until the natural edge has passed.
     - The select bench at every corner (phases from -0.4 to +0.5 of a ring period at 600 and 750 MHz, rows select_count, select_runts and select_gate) and the loop bench's wake runs at N = 15 of both signs at tt. One case fails at ff_cold (see S4).
   * - R3
     - dummy_mux.out lighter than ring_mux.out, so the dummy leads by about 110 ps, the trim nulls the detector there and leaves the last cycle about 100 ps short.
     - high
     - dummy_mux.out carries the ring mux's exact load: a csinv input, a cap_bank on the same band code and an eldet input. The loop bench prints the signed e[k] and the shortest period.
     - The eldet bench's mux_skew_ps at bands 0, 8 and 15 with both muxes and their real loads, and the signed e[k] of every loop run. The trimmed run at ff_cold with N = 10 is not built.
   * - R4
     - tt, N = 15: a band search at mid-window keeps a band that needs vctrl near 0.51 V, outside the window, and PULL times out forever.
     - high
     - vctrl is preset to 0.65 V during the search, which keeps the fastest band that is not fast there; a PULL timeout steps the band one code and the third sets band_fail.
     - The logic bench's case with the target just outside the chosen band, and the model bench's cold lock with the RTL around the fitted plant for N = 10 to 15 at every corner.
   * - R5
     - Wake at N = 15, -2%, ss_hot: the counter and select lose their dynamic state in standby and the ring restarts at an arbitrary phase, so relock takes 33 cycles or more.
     - high
     - STANDBY parks sel on the reference and holds the counter at its preload statically. On waking the bias comes up first, park is released on a falling reference edge so the next rising edge launches the ring, and the pump is enabled from the first comparison after that launch.
     - The loop bench's wake runs: locked, parked from TRACK, the reference stepped 2% while parked, woken, with the count printed for every reference period; on transistors by make loop-wake, and as the settling run of the logic around the fitted model in CI (two-run form). The select bench starts every phase from park.
   * - R6
     - Icp Tref / C was 1.0 V, so g was 0.30 rather than 0.28, the floor g gave 1.49 MHz, and the Kf allowance let g reach 0.6 at ff_cold.
     - medium
     - g itself is budgeted within 0.18 to 0.44. The mirror of the vtoi current did not hold it (D12), so the logic now calibrates a multiplier on the pump current.
     - The model bench at every corner judges g at the calibrated code at each N's lock point and over its band's window (rows loop_gain_low and loop_gain_high, and bandwidth; see D12).
   * - R7
     - The per-corner simulation times added to 31 minutes on two cores before the logic, the flow and the extracted run.
     - medium
     - Measure the transistor cost on the first loop, start every transistor run in the state it needs, run two decks at a time, and use the two-run form for any corner over 30 minutes.
     - cpu_s_per_cycle of every loop run, and the wall time and CPU minutes that .ci/run prints.
   * - R8
     - model_error_pct divided by the 400 ps peak of a 2% step, so a model could misjudge g by 1.6 times and still pass.
     - medium
     - The figure is the worse of the fitted-g difference and the largest error difference over the peak.
     - tests/test_model.py: synthetic decays at g = 0.28 against 0.22 fail the 20% limit in both orders, equal g passes, and a missing or garbled response fails.
   * - R9
     - A cold start that ends with cal_fail still reports lock, because inwin watches the PFD's inputs, which the analog loop nulls whatever the trim.
     - medium
     - The logic asserts lock only once the trim has finished without cal_fail.
     - The logic bench's case where calibration cannot succeed (lock stays low, cal_fail set), and the Icarus testbench's cold start with early held high.
   * - R10
     - The kit's pfet_01v8_lvt models start at L = 0.35 um, so a ring PMOS at 0.3 um does not simulate.
     - low
     - pfet_01v8_lvt at L = 0.35 um in the ring and mux.
     - The osc bench at tt.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Cold start at N = 12 with the ring 8% slow: the 12th edge comes after T/2, injection is missed and the next reference edge relaunches the ring. That edge also sets UP with no feedback edge for about 20 ns, vctrl jumps by about 0.9 V, and from then on each natural edge clears the previous UP while the reference sets it again, so the PFD never slips back and PULL times out.
     - high
     - Hold the PFD in reset after a missed injection, and at enable or wake, until the launching edge has passed pfd.ref; model the PFD's state; add this start to the transistor runs.
     - Fixed. The case held at tt: in the first sign-off run the slow wake at N = 15 (2% slow, natural edge about 400 ps late) missed injections in its first frames, the PFD paired the wrong edges and vctrl ran to 1.77 V and stayed there. The PFD's reference input now comes through ref_gate, which passes only the first trimmed reference edge after each launch and is cleared about 1.2 ns after it, so a missed frame gives the PFD one reference edge and one natural edge. The same wake then recovered from two disturbed frames and locked 17 cycles after waking (loop bench wake_slow_n15 at tt). An 8% slow wake at N = 12 (band 6, vctrl 0.60 V) was also run before the fix: one mis-paired comparison pumped vctrl from 0.655 to 1.44 V, and the loop slipped back within about 10 cycles. The model's PFD state comes with the model.
   * - S2
     - The search keeps the fastest band that is not fast at 0.65 V, so a part can lock near 0.65 V with only about 1.5% of tuning left above the 0.6 V end, while temperature and supply drift can move the ring by several percent after lock or during standby.
     - high
     - Make every band tune by one band step plus the full temperature and supply drift both ways, move the search voltage to suit, rescale Icp/C to keep g, and add a drift run with the band held.
     - The osc bench's drift_margin_pct at every corner (row drift_margin, 8.6% or more in the osc runs on the schematic) with the band-held drift for 20 C and the 5% supply tolerance.
   * - S3
     - vctrl is held only as charge on 1 pF in standby, which has no maximum length. 100 pA of leakage at 125 C moves it 0.1 V/ms and uses up the 2% budget of the wake in 0.7 ms, so a long standby breaks the 30-cycle wake.
     - high
     - Refresh vctrl in standby with short timed relocks, or restore it from a stored code, and start a relock run from the worst leaked voltage.
     - The logic refreshes vctrl in standby (REFRESH register, a short wake with out_en low that ends on four consecutive frames in window or a 64-cycle timeout), covered by the Icarus testbench and the logic bench's refresh case. The leak bench measures vctrl's standby leakage at every corner at 125 C (row standby_refresh, extracted ring), which takes ff_cold to the fast-hot crossing: the preset pull-up leaked 159 nA there and is now a high-Vt gate, and the worst leak left is 0.27 mV/us, so 1% of drift takes 175 us against the 41 us reset interval (clean-clone CI run of 57ab6ee). The relock from one interval's leakage runs on the typical model in the same bench (19 cycles). The transistor wake from a real standby entry by make loop-wake has not reached a parked loop yet (signoff/pending).
   * - S4
     - Cold start with the ring about 3.6% slow: the ring input falls only about 140 ps before ref rises, the select is allowed 267 ps, so sel can move after ref has risen and a runt enters the ring.
     - high
     - Let the select decide through an arbiter on an early copy of ref, and delay the reference to ring_mux and the PFD by more than the select's worst-case delay.
     - The select now arms on the early reference (refb) and the ring mux and PFD path see refd through ref_delay. The select bench sweeps the slow side from T/3 to T/2 at every corner. tt and ss_hot are clean; at ff_cold the first frame from park at N = 12 and T/3 slow (ring at 539 MHz) still injects a 344 ps pulse that dies in the ring, listed in signoff/pending.
   * - S5
     - lock_window compares ref_t with last, the pair the PFD nulls. With a stale or overridden trim code the PFD still pulls the pair together and lock is reported with a last-cycle error of up to 128 ps.
     - medium
     - In TRACK, decide lock and loss of lock from a 50 ps window on the detector's pair (ring_mux.out and dummy_mux.out with matched loads); keep the PFD pair for PULL; check the flag against e[k].
     - lock_window's pairwin (eldet bench, pair cases at every corner and over 20 mismatch samples), TRACK's window of inwin and pairwin in the logic (Icarus testbench, logic bench case with the plant 5% slow), and lock_flag_errors of every loop run, which counts frames with the flag high while e[k] is out of window.

Review of the first loop
------------------------

The first transistor loop was read as a designer reads one, and two of its cases were simulated to confirm them. Figures below come from ``signoff sim`` runs on the schematics unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ff_cold the whole core settles in a false operating point with every gate near mid-rail, kit buffers included, drawing 341 mA, and the core's tuning starts from it.
     - high
     - The cause is ngspice's device bypass, which lets gmin stepping accept a point that is not a solution (88.6 mA at ss_hot on the osc bench's own netlist, with a buffer giving 0.81 V from a 0 V input). No bench uses bypass now, and the ring transients start from ``.ic``. The vtoi has a single DC state and its kick capacitors are gone.
     - The osc bench's op_supply_ma (row operating_point, at most 5 mA: 1.37, 1.18 and 2.14 mA at tt, ss_hot and ff_cold) and the loop bench's op_supply_ma of every run (row loop_operating_point: 0.14, 0.09 and 0.23 mA), clean-clone CI run of 57ab6ee with the extracted ring. With the extraction in sorted order the loop deck at the fast process shunts every node with 1e10 ohm so that its operating point converges by gmin stepping, and it reads 0.14, 0.09 and 0.50 mA (clean-clone CI run of d3c31f3).
   * - D2
     - The counter alone at N = 10 with the preload at count 4: tspc_dffs loses its set when its clock is high during the preload, and tc rises one clock after the release instead of nine.
     - high
     - The set also drives y high through a small pmos from an inverted set.
     - The counter bench at every N from 10 to 15 and every corner, from the static preload and from the loop's preload released with the clock high and low (row counter_count, 0 errors).
   * - D3
     - The loop bench forced its trim code through the override, so eldet, the TRIM search and TRACK's steps never acted on transistors.
     - high
     - The codes now come from the model fitted at the corner, whose last-cycle error at trim code 0 is measured on the open-loop core. Every run restores them without the override, so TRACK trims on transistors; only the untrimmed run holds code 16 by the override.
     - locked_n12 at every corner prints the code it ends on. The trim search itself on transistors (a cold start) is not run, because a cold start takes about 200 cycles.
   * - D4
     - The wake runs went from OFF to STANDBY and woke with the ring never run.
     - high
     - The wake runs lock, enter standby from TRACK, see the reference stepped 2% while parked, and wake. Entering standby waits for that frame's PFD pulse to end: pump_en falls on the falling edge after the STANDBY edge, park a cycle later and bias_en after that.
     - The settling run of the logic around the fitted model in CI at every corner, and the Icarus testbench's edge checks. The loop bench's wake runs on transistors (make loop-wake, outside CI, printing standby_vctrl_step_mv and parked_cycles) were run once at tt before the pump's balance point was moved into the lock window, and the loop never parked there, so no transistor wake is recorded yet (signoff/pending).
   * - D5
     - Codes restored with the overrides are frozen, so a restored band 5 where band 9 is needed restarts for ever and the trim never tracks.
     - high
     - A restore bit in CONTROL marks written codes valid; the overrides are for test only.
     - The Icarus testbench's restore cases and the logic bench's restore case.
   * - D6
     - A DIVIDE write keeps the old codes valid, and the wake then takes 463 cycles.
     - medium
     - A write that changes N clears the valid codes, and a running loop starts again.
     - The Icarus testbench and the logic bench's change-of-N case.
   * - D7
     - A trim crossing between codes 0 and 1 sets cal_fail and restarts for ever.
     - medium
     - An end code gets one more trial, and cal_fail is set only if that trial also points outward.
     - The Icarus testbench at codes 0 and 31 and the logic bench's code-0 case.
   * - D8
     - The first loop's CI took 56 to 63 minutes and about 240 CPU-minutes, with one corner's loop.
     - medium
     - ref_gate's clear delay is six inverters (177 to 40 devices). The loop runs start from a charged restore at the model's codes, all at once, and the two-run form stands in for the loop at every corner. The osc, eldet and pump benches were shortened. With the drawn ring every transistor run cost about twice as much, so the drawn leaves are now simulated as Magic's extraction with the parallel fingers of each device merged, the fit tunes whole only the bands that the dividers settle in, and every bench but the loop runs one ngspice process at a time.
     - cpu_s_per_cycle of every loop run, and the wall time and CPU minutes printed by ``.ci/run``: 1392 s and 115.1 CPU-minutes in the clean-clone CI run of 57ab6ee, 1438 s and 135.3 in that of 6fb1a79 with the flow, the noise bench and the four-level core run, and 1509 s and 148.2 in that of d3c31f3 with the core run and the loop runs at 100 time steps a ring cycle (3426 s and 330.2 in that of d14e516, before these cuts).
   * - D9
     - Inside each frame the periods after the reference edge, after its falling edge and before the injection differ, which gives 20 to 24 ps of TIE and a reference spur of about -38 dBc.
     - high
     - The level of ref loaded the ring: ring_mux's idle reference branch shared the ring branch's source and sink (about 95% of the pattern), and select_latch's reset stack left the ring device's source floating while ref was low. The reference branch now has its own source and sink, dummy_mux's idle branch sits on the rails, and the latch's ring device sits next to vss. An open-loop core with vctrl from an ideal source and the pump off showed the pattern before the fix and not after.
     - spur_dbc, tie_pp_ps and shortest_deficit_ps of every loop run, with the project's row reference_spur at -45 dBc: -43.0, -42.9 and -44.3 dBc at tt, ss_hot and ff_cold after the repair (-30 before, schematic, sign-off run of 51e3b5d), and -51.6, -50.4 and -40.2 dBc with the drawn ring (extracted, sign-off run of d14e516). With the loop started at the trim code that the trim loop converges to, read from a four-level core run, the extracted ring reads -53.9, -47.9 and -46.5 dBc (clean-clone CI run of 6fb1a79), but -41.6 dBc at ff_cold in that of 65e0436, because the figure at ff_cold moved with the order of Magic's extraction at 50 time steps a ring cycle. At 100 steps, with the extraction written in one sorted order, the runs repeat and read -49.4, -46.5 and -41.8 dBc (clean-clone CI run of d3c31f3): the row is missed at ff_cold, by a shortest period 15.5 ps under the mean, and stays listed in signoff/pending.
   * - D10
     - The wake response grows for two frames and overshoots 7 to 10%, because the bias settles in about 12.5 ns.
     - medium
     - The vtoi now settles in 2.1 to 3.1 ns after a vctrl step (osc bench, row bias_settling, still over 2 ns), and the model carries the bias pole and the wake transient, fitted at each corner. The model also carries three terms it lacked, each fitted from a block run at the corner: the PFD path offset, the pump's balance point and the advance of the launch from park. Without them the model fitted at tt saw a 2% step of 504 ps where locked_n12 on the schematic saw about 255 ps (loop bench, sign-off run of 8d3bb50). model_error_pct of the loop bench at every corner covers it (sign-off run of 51e3b5d: 49.6, 25.8 and 26.2%; with the extracted ring and the offset read at the loop's own lock point, 9.1, 35.0 and 20.1% with the offset read between the two core levels that bracket the lock point, clean-clone CI run of 6fb1a79; 7.5, 20.3 and 17.8% at 100 time steps a ring cycle, clean-clone CI run of d3c31f3, still over 20 at ss_hot and listed).
     - model_error_pct of the loop bench at every corner, and tests/test_model.py (a slow bias makes the fast wake grow and then overshoot).

Review of the second revision
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Locked at N = 15 with the ring drifting 2 to 2.3% slow, the select never switches and the detector pair reads in window, so lock stays high over two-period frames.
     - high
     - lock_window gives pairwin, high only in a frame where the select switched to the reference and ring_mux.out and dummy_mux.out fell within the window. TRACK needs inwin and pairwin.
     - The eldet bench's pair cases, the logic bench's case with the plant 5% slow after lock (lock low within 5 cycles), and lock_flag_errors of the loop runs.
   * - R12
     - At Kf = 0.2 /V a band tunes 12.8% while the step between bands 0 and 1 is 12.3%, leaving 0.4% overlap at ss_hot.
     - high
     - The ring's devices are faster and its frequency follows the vtoi current over the whole window, so every band tunes 37% or more at every corner (37% at ss_hot with the extracted ring, clean-clone CI run of 57ab6ee), with a binary bank of 1.5 um MIM units.
     - The osc bench's overlap_min_pct, tuning_min_pct, band_step_min_pct and drift_margin_pct at every corner.
   * - R13
     - Leakage is largest at the fast process and 125 C, and a refresh of two or three comparisons leaves 2.2 to 3% of error.
     - medium
     - Each refresh ends on four consecutive frames in window, and the interval is a register.
     - The Icarus testbench and the logic bench's refresh case. The leak bench sets the interval: at the fast-hot crossing 1% of drift takes 175 us, so the 41 us reset value leaves 0.23% (row standby_refresh, clean-clone CI run of 57ab6ee).
   * - R14
     - Codes restored after power-up with vctrl at 0 V, then a wake into TRACK with the pump pushing up for whole frames.
     - medium
     - A ready flag marks vctrl as charged. A standby without it pulls in on the PFD pair, with the output gated, before a wake may use it.
     - The logic bench's restore case with the model's vctrl at 0 V.
   * - R15
     - Four runs of 32 to 40 cycles at 34 CPU seconds a cycle do not fit three corners in CI.
     - medium
     - The two-run form at every corner: the transistor runs at N = 12 start at once from a charged restore, and the wakes come from the settling run around the fitted model. A transistor wake run cost about 30 CPU-minutes at tt, so it runs by make loop-wake outside CI. The bench prints what each run cost.
     - cpu_s_per_cycle and parked_cycles of every loop run, and the CI wall time and CPU minutes.

Review of the whole loop over corners
-------------------------------------

After the layout, the flow, the noise bench and the datasheet, the whole loop was read again with its netlists, logic, benches and recorded figures side by side with the plan. Rows D11, D13, D14 and D17 to D20 are taken up by later work and are listed in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D11
     - At ff_cold the pump balances the PFD pair at +14.7 ps while inwin is about 22 ps wide, so the lock flag never rises, and after 256 cycles the logic restarts with out_en high.
     - high
     - Pending: TRACK judged on pairwin alone, inwin wide enough for the pump's worst balance point, out_en low outside WAKE and TRACK, and the windows fitted at each corner.
     - Pending (case_window_transistors). lock_flag_errors of every loop run is printed.
   * - D12
     - icp mirrored from the vtoi cancels only vctrl's position in g. R1, the MIM and the ring's flattening above 0.9 V leave g at 0.08 to 0.76 over the corners and bands.
     - high
     - The pump current is a 4-bit multiplier of twice icp, (2 + code)/5 through binary legs, and the logic's GAIN state sets the code after the trim search from the frames a trim step from c + 10 to c - 4 takes to flip eldet, keeping g between 0.22 and 0.34 at the lock point. vtoi now gives icp from a small mirror of the ring current plus a thick-oxide device on vctrl that adds current where the ring's tuning flattens, so icp Kf spreads at most 1.23, 1.16 and 1.64 at tt, ss_hot and ff_cold (clean-clone CI run of 7a67c9f) times over the window inside a band (osc bench, g_spread_max).
     - The model bench at every corner: g at the calibrated code at every N's lock point and over the whole window of its band (rows loop_gain_low, loop_gain_high and bandwidth): g of 0.226 to 0.348, 0.255 to 0.382 and 0.222 to 0.349 at tt, ss_hot and ff_cold, and the bandwidth within 1.5 to 5 MHz at every corner, worst 2.048, 2.357 and 2.012 MHz (clean-clone CI run of c61c67c). With the trim step from c + 12 the calibration left g at 0.449 at tt (clean-clone CI run of 7a67c9f). Relock reads 18, 19 and 18 cycles. Before the calibration g spread from 0.08 to 0.76 and the bandwidth read 1.188, 0.674 and 13.97 MHz. The logic bench's cases at both ends of the multiplier, one that cannot succeed and a restore of the gain code, and the Icarus testbench's gain cases.
   * - D13
     - Relock at ss_hot rests on a model that settles faster than the transistors there, and no transistor wake from a real standby is recorded.
     - high
     - Partly: the model takes the pump's charge per picosecond of skew from the fit's pulse run, and a tuning table at seven control voltages (0.75 and 1.05 V added where the bands bend). Pending: the transistor wakes at every corner.
     - model_error_pct of locked_n12 at every corner (17.7, 26.7 and 8.0% at tt, ss_hot and ff_cold, clean-clone CI run of c61c67c, still over 20% at ss_hot and listed). Pending (loop_wake_transistors).
   * - D14
     - At ss_hot only 10 of locked_n12's 16 frames are locked, so period_excess is read on the step response's tail.
     - medium
     - Pending: settled frames judged, and one run at the worst mux_skew sample.
     - Pending.
   * - D15
     - The pump runs at 10 to 25 uA, so its balance point reads +14.7 ps at ff_cold and -13.1 ps at ss_hot against 8 ps.
     - medium
     - The pump now runs at half of icp times its gain code, with the loop capacitor doubled and icp four times larger, so the pump runs at 24 uA at x1 and vctrl = 0.9 V at tt and up to 3.4 times that, against 10 to 25 uA before. The multiplier's legs on the steered nodes first moved the balance point to +33 ps. A two-stage dump follower and 1 um nfet steering switches brought it to +15 to +21 ps, and the shorter mirrors that let icp settle within the wake took it to +22.3, -59.8 and +31.8 ps at code 0 and the lowest icp (clean-clone CI runs of 7a67c9f and bd92965). Twice the x1 current read better balance points but broke pump_mismatch at ss_hot. The designs are recorded in doc/failures.md, and the row stays unmet and listed.
     - The pump bench at every corner (row pump_zero, judged at code 0 with icp at the bottom of the window), and the fit's pulse run at the loop's own vctrl at code 3 (pump_zero_ps of the model bench).
   * - D16
     - The osc bench takes Kf from a one-sided difference and C from loop_cap alone, while the fit takes parabolic slopes and the whole vctrl node, so at tt the osc bench's g_min read 0.181 where the model implied 0.139.
     - medium
     - whalock/gain.py is the one definition of Kf (parabolic slopes on a Hermite curve), g and the multiplier. The loop_gain rows moved to the model bench, which judges g with the fitted C of the whole vctrl node, the pulse slope and the calibrated code. The osc bench prints g_spread_max from the same Kf, and the noise bench takes its g from the same function at both ends of the calibration's window.
     - tests/test_gain.py (known answers), the model bench's g rows, and the noise bench's g.
   * - D17
     - The jitter estimate leaves out ref_delay, the mux's reference branch, out_buffer, ref_gate and the PFD's gates, and takes the supply as ideal.
     - medium
     - Pending.
     - Pending (noise_sources_left_out).
   * - D18
     - A wake run's reference step can come before the loop has parked.
     - high
     - Pending: each wake run steps the reference only after the park is seen.
     - Pending (loop_wake_transistors).
   * - D19
     - clk_out carries reference pulses while the ring is parked in WAKE, and the first frame after a launch can miss its injection.
     - high
     - Pending: out_en rises with the launch.
     - Pending.
   * - D20
     - A ring 2% slow at ss_hot misses every second injection and the PFD then pumps down for whole frames until vctrl collapses.
     - high
     - Partly: ref_gate's clear pulse holds the PFD in reset at each launch, so no output lasts past a frame, and the reference reaches the mux through two ring-stage copies so that a late ring misses cleanly. Pending: a capture range wider than the largest specified error.
     - Row pfd_hold of the select bench, counted from the first launch: the longest output after a missed injection lasts 1.060, 1.210 and 0.972 ns at tt, ss_hot and ff_cold (clean-clone CI run of c61c67c, ring leaves extracted). Row capture_range is pending (319 ps at ff_cold in the same run).

Review of the calibrated loop
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D21
     - At N = 15 the flag never rose, so standby never parked.
     - high
     - Pending at ss_hot and ff_cold.
     - make loop-wake at tt, 6c2232d: parked, flag 20 cycles after the wake (loop_wake_transistors).
   * - D22
     - eldet's null lay below code 0 at ss_hot, so TRIM ended in cal_fail.
     - high
     - ring_mux's reference sink doubled, two skew inverters, feedback copy at code 30.
     - Row trim_null_room at ss_hot, and make trim-null.
