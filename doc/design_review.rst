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
     - Pending: the START and BAND transistor runs from reset (N = 10, 12, 15 at tt and ss_hot) and the model case that starts 40% slow come with the model and the corners.
   * - R2
     - Wake at -2% with N = 15: a fixed-delay select returns the mux inside a level difference, a 150 ps runt enters the ring and the counter counts N + 1.
     - high
     - The select switches to the reference on NOR(ref, ring) after terminal count and back on AND(ref, ring); the last_gate window stays open until the natural edge has passed.
     - The select bench at tt (edges per frame and narrowest pulse, natural edge swept over plus and minus half a period at 600 and 750 MHz) and the loop bench's wake runs at N = 15 of both signs. The ss_hot and ff_cold select runs are pending with the corners.
   * - R3
     - dummy_mux.out lighter than ring_mux.out, so the dummy leads by about 110 ps, the trim nulls the detector there and leaves the last cycle about 100 ps short.
     - high
     - dummy_mux.out carries the ring mux's exact load: a csinv input, a cap_bank on the same band code and an eldet input. The loop bench prints the signed e[k] and the shortest period.
     - The eldet bench's mux_skew_ps at bands 0, 8 and 15 with both muxes and their real loads; the loop bench's e[k]. The trimmed run at ff_cold with N = 10 is pending with the corners.
   * - R4
     - tt, N = 15: a band search at mid-window keeps a band that needs vctrl near 0.51 V, outside the window, and PULL times out forever.
     - high
     - vctrl is preset to 0.65 V during the search, which keeps the fastest band that is not fast there; a PULL timeout steps the band one code and the third sets band_fail.
     - The loop bench chooses its starting band by the same rule from the core's tuning table. The model's cold lock over N = 10 to 15 and the logic-bench case with the target just outside the chosen band are pending with the model and the logic bench.
   * - R5
     - Wake at N = 15, -2%, ss_hot: the counter and select lose their dynamic state in standby and the ring restarts at an arbitrary phase, so relock takes 33 cycles or more.
     - high
     - STANDBY parks sel on the reference and holds the counter at its preload statically. On waking the bias comes up first, park is released on a falling reference edge so the next rising edge launches the ring, and the pump is enabled from the first comparison after that launch.
     - The loop bench's wake runs at plus and minus 2% and N = 15 at tt, with the count printed for every reference period. The ss_hot runs and the block bench that sweeps the wake over reference phases are pending.
   * - R6
     - Icp Tref / C was 1.0 V, so g was 0.30 rather than 0.28, the floor g gave 1.49 MHz, and the Kf allowance let g reach 0.6 at ff_cold.
     - medium
     - g itself is budgeted within 0.18 to 0.44 with Icp Tref / C = 0.93 V, and the pump current is mirrored from the vtoi current.
     - The osc bench prints Kf at 0.6, 0.9 and 1.2 V for every band. g and the bandwidth at the window ends are pending with the model.
   * - R7
     - The per-corner simulation times added to 31 minutes on two cores before the logic, the flow and the extracted run.
     - medium
     - Measure the transistor cost on the first loop, start every transistor run in the state it needs, run two decks at a time, and use the two-run form for any corner over 30 minutes.
     - The CPU seconds of 20 reference cycles at tt, recorded in the README with the run that made them; the CI wall time printed by ``.ci/run``.
   * - R8
     - model_error_pct divided by the 400 ps peak of a 2% step, so a model could misjudge g by 1.6 times and still pass.
     - medium
     - The figure is the worse of the fitted-g difference and the largest error difference over the peak.
     - Pending: the figure and its unit tests come with the model.
   * - R9
     - A cold start that ends with cal_fail still reports lock, because inwin watches the PFD's inputs, which the analog loop nulls whatever the trim.
     - medium
     - The logic asserts lock only once the trim has finished without cal_fail.
     - The Icarus test of the logic's cold start with early held high (calibration cannot succeed) checks that lock stays low. The cocotb case around the model is pending with the logic bench.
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
     - Still open. The loop bench here locks at N = 15 near vctrl = 0.65 V at tt. The drift run and the re-planned bands come with the corners work.
   * - S3
     - vctrl is held only as charge on 1 pF in standby, which has no maximum length. 100 pA of leakage at 125 C moves it 0.1 V/ms and uses up the 2% budget of the wake in 0.7 ms, so a long standby breaks the 30-cycle wake.
     - high
     - Refresh vctrl in standby with short timed relocks, or restore it from a stored code, and start a relock run from the worst leaked voltage.
     - Still open. The wake runs start from a 2% error. The leakage measurement at ss_hot and the refresh come with the corners and logic work.
   * - S4
     - Cold start with the ring about 3.6% slow: the ring input falls only about 140 ps before ref rises, the select is allowed 267 ps, so sel can move after ref has risen and a runt enters the ring.
     - high
     - Let the select decide through an arbiter on an early copy of ref, and delay the reference to ring_mux and the PFD by more than the select's worst-case delay.
     - Confirmed by the select bench at tt: with the natural edge between about T/3 and T/2 late, the select finishes switching about 19 ps after ref rises and r0 carries a runt (N = 15 at p = 442 ps, N = 12 at p = 554 ps). The loop's 2% slow wake at N = 15 lands in that region and shows two disturbed frames (counts 14 and 8) before it locks. Still open and listed; the early-reference arbiter is not built.
   * - S5
     - lock_window compares ref_t with last, the pair the PFD nulls. With a stale or overridden trim code the PFD still pulls the pair together and lock is reported with a last-cycle error of up to 128 ps.
     - medium
     - In TRACK, decide lock and loss of lock from a 50 ps window on the detector's pair (ring_mux.out and dummy_mux.out with matched loads); keep the PFD pair for PULL; check the flag against e[k].
     - Still open. The first loop's lock flag watches the PFD pair. The specification's lock row is judged on e[k] at clk_out by the loop bench, which does not read the flag.
