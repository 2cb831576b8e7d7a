# Phase noise and jitter

Whalock's ring runs free for at most one reference cycle. The mux replaces every Nth ring edge by the clean reference edge, so the ring's time error grows over the N cycles of a frame and is reset at the injection. The loop (charge pump, loop capacitor, vtoi) only trims the ring's period once a frame, with the gain g = Icp Tref Kf / C of `whalock/model.py`. The output jitter is therefore the ring's noise accumulated within a frame, plus what enters through the reference path and the PFD side of the loop.

ngspice's devices are silent in a transient, so no transient run gives a random-jitter figure. The noise bench instead measures the extracted ring's impulse sensitivity function (ISF) with small charge kicks in one transient, takes each block's device noise from `.noise` at the bias points of the cycle, and combines both in a Python budget. The result is the integrated jitter from 10 kHz to 100 MHz at 600 MHz (N = 12). It is an estimate, and the bench labels it so.

## The bench

`benches/noise.sp` is a plain ngspice deck (`make noise CORNER=tt`, or `signoff sim signoff/whalock.toml noise --corner tt`). The drawn cells (csinv, ring_mux, dummy_mux, cap_bank) are their merged extraction from `make layout-gds`, and every other cell is its schematic. Its control block runs these steps at one corner.

1. The band search at 0.65 V, bit by bit as the logic does it, then the kept band's frequency at 0.65, 0.9 and 1.2 V. The lock vctrl for 600 MHz and Kf = (df/dvctrl)/f come from the parabola through those three points.
2. The kick run at the lock vctrl. Twenty kicks of 2 fC go into r2, 1.15 ring cycles apart, so that their phases step by 0.15 of a cycle and cover it at 0.05 spacing. Their signs alternate, and neighbouring phases come from kicks seven apart, which have opposite signs. The run also carries the PFD with equal edges on both inputs (for its reset overlap) and the reference path's gates.
3. With the ring opened on the held reference, an AC run for the capacitance on vctrl, operating points for the pump's up and down currents at the lock vctrl, and `.noise` of the pump with both sources on.
4. `.noise` of a csinv copy on the ring's own bias lines, its input and output held at ten bias points of one unkicked cycle (the voltages of r1 and r2). The current into the held output is the noise that the stage injects into a ring node.
5. `.noise` of ref_buffer and trim_delay with their inputs held at their first stage's switching point.

`benches/noise_post.py` reads what the deck wrote into the run folder and prints the figures. The equations are in `whalock/noise.py`, and every density there is single-sided.

## From kicks to the ring's noise

Every rising and falling edge of the five ring nodes is fitted at once. Each edge train has its own offset and a slow quadratic drift, and a kick shifts every edge that comes more than half a cycle after it. A kick of sign s shifts the edges by s x + c. x is the linear response, and c is the part that does not follow the sign (second order, and the time step's reaction to the pulse). Neighbouring phases carry opposite signs, so c is taken as the median of what alternates between them. The ISF of r2 is then Gamma / q = -2 pi x / (T q), where a kick that delays the edges has a negative Gamma.

At each bias point the probe's noise current is split into its own pfets, its own nfets and the ring's vtoi, and each part is fitted as A / f + B. The ring's fractional frequency noise S_y = white + flicker / f then follows from the ISF, as in A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators" (IEEE Journal of Solid-State Circuits, 1998).

| Part | White | Flicker |
|---|---|---|
| a stage's own devices, independent at each of the 5 nodes | 5 mean(Gamma^2 B) / w0^2 | 5 (mean(Gamma sqrt(A_pfet))^2 + mean(Gamma sqrt(A_nfet))^2) / w0^2 |
| vtoi's bias lines, common to all 5 nodes | 25 mean(Gamma s sqrt(B))^2 / w0^2 | 25 mean(Gamma s sqrt(A))^2 / w0^2 |

Here s is +1 where the stage charges the node and -1 where it discharges it, and w0 is 2 pi times the ring frequency. The bias term adds the nodes in amplitude because the lines are one source and slow against the cycle. It takes vbp and vbn as moving together, which makes it an upper bound.

## Realignment and the loop

The ring's time error at its own edges is S_x = S_y T0^2 / (2 sin(pi f T0))^2. Edge j of frame k leaves the output at x[kN + j] - x[kN] + c[k] j / N, where c[k + 1] = (1 - g) c[k] - g p[k] and p[k] is the PFD's time error. With W the frame pulse of the hold and the loop's ramp, the cycle-averaged output density is

    S_e(f) = S_x(f) |1 + W/N|^2 + |W/N|^2 sum over m = 1 .. N-1 of S_x(f - m f_ref)

which is the realignment high-pass of Ye, Jansson and Galton (IEEE Journal of Solid-State Circuits, 2002) with the aliases of the sampled phase kept. Slow ring noise is removed, and what is left in band is the ring's noise at the reference harmonics, folded down by the sampling. The other sources enter through the same pulse shapes.

| Source | Enters as | Transfer |
|---|---|---|
| reference (crystal) | an error on the injected edge and the PFD's reference edge | hold less loop ramp |
| ref_buffer | the same, because it drives both | hold less loop ramp |
| trim_delay | an error at the PFD only, two copies (reference side and the feedback copy) | loop ramp |
| pump | its charge noise over the reset overlap, as a time error q / Icp at the PFD | loop ramp |

A gate's noise is its first stage's input-referred noise at the switching point. White noise is averaged over the time the stage takes to decide, which is the input's passage through the stage's linear range (vdd / gain / slew) or, for a sharp input, the stage's own 90 to 10% fall. The edge moves by v / slew. The unit tests check each transfer against a time-domain run of the same sequences.

## Assumptions

| Item | Value |
|---|---|
| reference | 50 MHz crystal, -150 dBc/Hz at 10 kHz, -160 dBc/Hz floor, 1/f^3 close in, its floor taken within half the reference rate |
| reference input | 0.9 V sine around vdd/2, as in the buffers bench |
| trim_delay input | a 60 ps edge from a source in place of ref_delay's output |
| ring nodes | all five as r2, driven by csinv (the mux stage on r0 is counted as a csinv) |
| gates | first stage only, because the later stages switch on sharp edges and add little |

Not counted are ref_delay, the two skew inverters, ref_gate, the PFD's own gates, the mux's reference branch, out_buffer and supply noise. None of the noise paths holds an nfet_g5v0d10v5 switch, whose kit model gives negative thermal noise in `.noise` when fully on.

## Results

Estimates of integrated jitter from 10 kHz to 100 MHz at 600 MHz (N = 12), from the extracted ring's simulated sensitivities and `.noise` of the schematic blocks, runs `signoff sim signoff/whalock.toml noise --corner CORNER` of commit be70344. The limit is 9 ps rms at every corner, and the stretch goal 7 ps. The runs use no mismatch samples and cover N = 12 only.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band kept at 0.65 V | 3 | 1 | 8 |
| lock vctrl (V) | 0.653 | 0.727 | 0.684 |
| ring in the kick run (MHz) | 600.6 | 605.5 | 601.1 |
| g | 0.368 | 0.179 | 0.675 |
| ring cycle jitter, free (fs rms) | 525 | 439 | 493 |
| ISF fit residual (fs rms) | 60 | 71 | 11 |
| ring (ps rms) | 1.58 | 1.20 | 1.61 |
| pump (ps rms) | 0.55 | 0.44 | 0.55 |
| trim_delay (ps rms) | 0.02 | 0.02 | 0.03 |
| ref_buffer (ps rms) | 1.03 | 1.09 | 0.94 |
| reference (ps rms) | 0.26 | 0.24 | 0.30 |
| jitter_ps, sum (ps rms) | 1.98 | 1.70 | 1.97 |
| CPU seconds of the run (user and system, one thread) | 44 | 46 | 76 |

![Phase noise by source at tt](phase_noise.png)

The plot is generated by `make noise-plot` (`tools/noise_figure.py`) from the tt run above. The ring's in-band floor between -130 and -122 dBc/Hz is its noise at the reference harmonics, folded down by the realignment, and ref_buffer's flicker rises below 100 kHz because the sine's slow edge turns its input noise into time. The reference's own contribution is its phase noise raised by 20 log N (-128 dBc/Hz at 10 kHz).

The ring's white noise alone gives 1.26 ps of its 1.58 ps at tt. The stages' own devices make 44% (ff_cold) to 86% (ss_hot) of that white noise, and vtoi makes almost all of the ring's flicker through the bias lines, which the realignment and the loop suppress. The lock sits near the bottom of the control window at every corner (0.65 to 0.73 V), where the starved stages carry the least current.
