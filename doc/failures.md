# Design failures

Each entry is a design failure met while building the loop, with its cause and the fix. Figures are from schematic simulations at tt unless a corner is named.

## Oscillator

**Ring starved far too hard.** The first csinv had 4/2 um starve devices mirrored 1:1 from the bias, which gave only 120 to 540 MHz with a large short-circuit share. The starve devices went to 32/16 um and the vtoi diodes were scaled down to match.

**dummy_mux output did not follow ring_mux output.** With the data devices next to the output in both mux branches, d0 fell up to 43 ps away from r0 depending on the level of the idle ref input, because the idle branch's internal node hung on the output. The ref branch now has its enable devices next to the output, and r0 and d0 agree within 1 ps.

**ring_mux too slow.** Enables next to the output in both branches put their channel charge on the output and slowed the mux to about 210 ps. Only the ref branch keeps that order.

**vtoi saturated above 1.0 V.** One diode chain could not stack a PMOS and an NMOS diode at about 1.1 V each in 1.8 V. A wide low-Vgs PMOS diode and separate half-current branches for vbn and vbp fixed the headroom.

**Switched-off bank still slows the ring.** The floating MIM plates behind the off switches cost about 15% of band 0's speed. The unit was cut to a 1.05 um MIM with a 0.42 um switch. This is only partly resolved.

**Bias slow to settle after en rises.** The start-up kick capacitors lost to the parking devices, and the mirror ratios of 1:38 and 1:64 into about 200 fF of kick and gate capacitance gave a 12.5 ns pole. The kick capacitors are gone and the vbn and vbp diodes now carry 4x and 8x the input branch, which brought the settling after a vctrl step to 2.1 to 3.1 ns over the corners (osc bench). That is still over the 2 ns the plan asks for, because the remaining pole is the starve gates' load over the diodes' gm.

**Kf falls to zero at vctrl = 1.2 V.** The ring approached its unstarved ceiling while the vtoi current rose linearly. The inverters went to 3/0.15 um and 12/0.35 um and the starve devices to 20 and 40 um, so band 0 runs 1075 MHz unstarved at ss_hot against 815 MHz at the top of the window, and Kf at 1.2 V is now 0.35 to 0.62 /V. A floor current through a second res_high_po keeps the ring running where the input device is near cut-off.

**Bands did not reach 750 MHz at ss_hot and overlapped 1.5% there.** Every band tuned only 12% at ss_hot. With the faster ring following its current and a binary bank of 1.5 um MIM units, every band tunes 60% or more at every corner and the least overlap is 47% (ss_hot).

**A switched off ring-path finger had no model at ff_cold.** An nf = 2 mux enable of 2 um at L = 0.15 um gave "Pclm is not positive" at ff_cold. The ring path uses mult = 2 in its place.

**Loop gain spreads 5.5 times over the corners.** With icp mirrored from the vtoi, g follows the vtoi's transconductance, which moves 1.5 times between corners, and the loop capacitor moves another 1.3 times. g spans 0.13 at ss_hot to 0.72 at ff_cold against 0.18 to 0.44. Three attempts, each run with the osc bench on the schematic:
1. Kick capacitors out, icp at 0.42 of the vtoi current, 2x bias branches: g 0.241 to 0.455 at tt, 0.131 to 0.272 at ss_hot, 0.37 to 0.66 at ff_cold (bands 0 and 15).
2. 4x and 8x bias branches (the design kept): 0.243 to 0.434 at tt, 0.132 to 0.264 at ss_hot, 0.426 to 0.722 at ff_cold. A wider input device and a larger floor current, tried on the vtoi alone, left the ff/ss slope ratio at 1.5.
3. An expansive V-to-I (R1 at L = 2, input device 3/1) whose slope rises over the window: 0.19 to 0.31 at ss_hot and 0.51 to 0.73 at ff_cold on three bands, no better at ff_cold, not adopted.
The row is listed in signoff/pending with bandwidth.

**Loop gain falls three times inside a band.** The pump calibration takes out the spread of g between corners and bands at the lock point, but not its spread over vctrl inside a band, which must stay within about 1.8 for g to stay within 0.18 to 0.44 over the window. The osc bench prints that spread as g_spread_max, the worst ratio of the greatest to the least icp Kf over the tuning points in a band that N = 10 to 15 lock in. With icp mirrored from the vtoi current it was 2.93 at tt, 2.69 at ss_hot and 4.42 at ff_cold (osc bench, extracted ring, vtoi of fd5b344 under the bench of 79a9a64). Kf falls about nine times from 0.6 to 1.2 V, because above about 0.9 V the inverter devices rather than the starve devices set the ring's current, while the vtoi current rises only three times. Because Kf has nearly the same shape in every band and at every corner, icp now follows a curve of its own, and the ring, its bias and every other osc figure stay as they were (bias_settling 3.14, 3.90 and 2.56 ns, ring power 2.94 mW at 600 MHz at tt). We did not try an expansive V-to-I again: it would also reshape the ring's tuning, with less of it between 0.6 and 0.65 V for drift_margin and less current where bias_settling is measured. Three designs, each run with the osc bench at every corner (extracted ring, figures as g_spread_max):
1. icp from a regular-Vt nfet on vbn (W = 2, L = 0.3) in place of the lvt mirror: 1.58 at tt, 1.73 at ss_hot and 2.26 at ff_cold. Its current rises faster than the ring current at the bottom of the window but hardly faster at the top. Not adopted.
2. A small lvt mirror of the ring current (M9, W = 0.42, L = 0.6) for the bottom of the window, and a thick-oxide nfet on vctrl (M15, W = 1.1, L = 0.5, off with en through M16) whose square-law current starts near 0.8 V: 1.36, 1.29 and 1.74. A DC search over mixes of the lvt mirror, the regular-Vt device and the thick-oxide device found no use for the regular-Vt one.
3. (kept) As 2 with M15 at W = 1.2: 1.33 at tt (band 2), 1.27 at ss_hot (band 2) and 1.65 at ff_cold (band 9), run of 0cf725d. icp runs 4.8 to 39.0 uA at tt, 4.1 to 30.6 uA at ss_hot and 6.2 to 52.7 uA at ff_cold (was 10.7 to 32.7, 9.5 to 26.6 and 13.3 to 42.0).

The worst band at ff_cold is set by the ring, not by icp. There, band 9 flattens sharply between 1.1 and 1.2 V while band 4 does not, so no single icp curve holds both. The bench's first tuning points (0.6, 0.65, 0.9, 1.05 and 1.2 V) read band 9 at 1.31 in design 2, so the tuning runs now add 1.15 V, which only g_spread reads. That adds 17% to the simulated time of the tuning runs, and their CPU time rose by 6 to 62 s a corner (4 to 23%) between runs of the same design. A tuning run of one band in 50 mV steps, made outside the bench with the design kept, gives 1.37 (tt, band 3), 1.34 (ss_hot, band 2), 1.79 (ff_cold, band 9) and 1.71 (ff_cold, band 4). Band 9's frequencies are those of the old design, so only a change in the ring can take out its last step. At the reset gain code g now runs 0.142 to 0.249 at tt, 0.081 to 0.137 at ss_hot and 0.256 to 0.483 at ff_cold over the window in every band (0.18 to 0.46, 0.10 to 0.26 and 0.32 to 0.77 before), so the calibration must raise the pump current at tt and ss_hot.

**Bias settling after a vctrl step over 2 ns.** Three attempts (osc bench, schematic): mirrors at 1:6 into 2x branches gave 4.0 ns at ss_hot; the kick capacitors back with a 4x vbp branch gave 5.5 ns at tt; 4x vbn and 8x vbp branches without kick capacitors give 2.5 ns at tt, 3.1 ns at ss_hot and 2.1 ns at ff_cold (kept). A 12x vbp branch reached 2.2 ns at tt for about four times the branch current. The pole is the starve gates (about 0.85 pF on vbp) over the diode's gm, near 250 MHz, still more than a decade above the loop bandwidth. Listed in signoff/pending.

**Timestep too small at tstop.** A PULSE with a 1 s width on en stopped ngspice exactly at tstop. en is now a DC level in the tuning runs.

## Charge pump and PFD

**PFD pulses of 250 to 300 ps.** The reset path (NOR or NAND, inverter, NAND) had slow stages driven by weak nodes. Reset is now taken from the internal nodes through one OAI21 with en, which brought the pulses to 138 ps.

**+3 fC of net charge at equal edges.** upb derived from up made the up switch break before make, so the floating source dumped its charge into vctrl. upb now leads up and dn leads dnb, which left -0.24 fC.

**Dump follower 175 mV low at 1.2 V.** A regular-Vt PMOS mirror diode pushed the input device into triode. An lvt mirror keeps the dump node within 14 mV of vctrl.

**False DC point in the preset divider.** At ss and -40 C the pump bench's DC sweep settled with the node between the preset switch and its resistor at -158 V and 11.8 mA through an off pump. That node had one switch junction, facing one way, and the resistor, so nothing held it inside the rails. Moving the switches to the vctrl side alone only mirrored the fault (+166 V at tt). The preset switches are now transmission gates on the vctrl side of the resistors, so each node has an n and a p junction, and row pump_mismatch_cold runs the pump bench at -40 C at every corner.

**Preset pull-up leaked nanoamps into vctrl in standby.** With preset low, the PFET at the top of the preset divider (4/0.15 um, regular Vt) was off with about 1.1 V across it, and its subthreshold current had no path but the divider resistor into vctrl. The leak bench measured 3.65 nA at ss_hot (3.2 mV/us on 1.16 pF) and 159 nA at ff, 125 C and 1.89 V, which allowed a refresh interval of 1.6 us and 0.04 us against the REFRESH reset value of 41 us, shorter than any REFRESH code. That PFET is now high Vt (it is the transmission gate's PFET after the false DC point above), and the worst leak left is 0.27 mV/us at the fast-hot crossing (leak bench).

**PFD pair settled outside the lock window.** The loop locked with the PFD pair at +40 ps at tt, +19 ps at ss_hot and +42 ps at ff_cold, and lock_window holds only about -24 to +28 ps, so in transistor runs at tt lock never rose and a standby request never parked, and the model shows the same (cold lock times out in PULL). At the loop's pump currents of 10 to 25 uA a comparison at zero skew left -0.2 to -0.5 fC on vctrl, most of it from the end of each pulse. The down pair breaks before it makes there (dn leads dnb), and in that gap down_drain, which has only a few fF, falls by about 0.2 V, so M11 keeps drawing from vctrl and the down pulse is stretched. Dummy switches on vctrl and an ideal dump follower left the error unchanged. An 11 fF MIM capacitor on down_drain brings the balance point within 5 ps at tt, but leaves -13 ps at ss_hot and +15 ps at ff_cold (10 uA), because the stretch it cancels moves with the corner while its own charge does not. Attempts (pump bench balance deck, schematic, 10 uA): 3 x 3 and 4 x 4 um capacitors overshot at tt (worst -16.8 and -33.7 ps); the 2.2 x 2.2 um capacitor with the up switches widened to 3 um moved nothing by more than 0.5 ps; make-before-break at both ends of both switch pairs gave -48.5 ps at tt and -52.6 ps at ss_hot; make-before-break for the down pair alone took out the stretch alike at tt and ss_hot but overshot by about 50 ps and raised the charge-to-skew gain by 45%. The pump bench prints the balance point (row pump_zero, +/-8 ps), listed in signoff/pending.

**Balance point with the gain legs.** With the pump at (2 + code)/5 of twice icp, code 0 at the lowest icp of the window (vtoi at vctrl = 0.6 V: 10.7, 9.5 and 13.3 uA) still misses pump_zero: +9.4, +6.8 and +28.4 ps at tt, -2.0, +1.2 and +33.0 ps at ss_hot, and +20.2, +14.8 and +15.9 ps at ff_cold, at vctrl 0.65, 0.9 and 1.15 V (pump bench on 20ef302, schematic). The legs hang roughly eight times the old drain capacitance on up_drain and down_drain, and dump sits a few mV off vctrl (-4 to -5 mV at 1.15 V, +8 mV at 0.65 V at tt), because the follower supplies the up/down difference through about 100 uS. Every pulse carries that charge onto vctrl. With dump replaced by an ideal copy of vctrl, the same deck with one pump read +8.2 ps at 1.15 V at tt instead of +30.5 ps. The PFD's reset overlap was left as drawn, since at code 0 the up/down mismatch is under 3% and 133 ps of overlap (tt) accounts for about 4 ps of the error. We tried three designs (one-pump balance deck, schematic, tt, code 0, 10.7 uA icp; the follower and ideal-dump runs still enabled the pump at 6 ns):

1. Legs straight onto the steered drains, with x1 at 2.5 times icp: worst +21.8 ps at 1.15 V (pump bench). A follower with four times the tail current and a wider pair still left dump 2.8 mV low (+22.8 ps), and longer follower devices 7.8 mV low (+38.6 ps).
2. A cascode on each side (pfet 40/0.5 um and nfet 20/0.5 um, biased from narrow diodes), so that each steered node sees one device: +43.2, +9.3 and -29.6 ps. The small steered nodes let the switches stretch the pulse ends, and the stretch follows the body effect of each switch, the pfet's at low vctrl and the nfet's at high vctrl.
3. The cascodes with 10 um pfet steering switches on their own well and 6 um lvt nfet switches: +128 and -201 ps at 0.65 and 1.15 V, from the gate coupling of the wider switches.

That pump (x1 at twice icp) was drawn first. The balance deck now enables the pump from the operating point, as it stays through a lock. With the enable at 6 ns as before, the legs and the several pF of mirror gates on icp were still settling inside the measured periods, and in the cascode design dump moved by 20 mV there.

A second round replaced the follower and tried whole pumps for each leg. The figures below are from the same one-pump balance deck with the design's netlist (schematic, code 0 and the vtoi icp at vctrl = 0.6 V unless a code is named), at vctrl 0.65, 0.9 and 1.15 V.

4. A two-stage follower: the five-transistor stage drives the gate of a 16/1 um lvt PFET, which feeds dump against a four-unit sink from nbias, with 12 x 12 um of Miller capacitance. The output device runs at the current density of the mirror diode, so the first stage has no systematic offset. Dump now sits within 0.8 mV of vctrl at every corner, and that uncovered the error that the old follower's offset had been cancelling at low vctrl: +43.5, +11.1 and +9.3 ps at tt, +47.8, +9.9 and +2.5 ps at ss_hot, +55.2, +22.7 and +6.6 ps at ff_cold. The error at 0.65 V follows the width of the nfet vctrl switch (channel charge on vctrl as dn falls, largest at low vctrl), not that of the PFET switches (4 um PFETs moved nothing).
5. Each leg a whole pump with its own steering pair and down_drain capacitor sized with its units, its switch gates passed from the PFD through transmission gates, and a disabled leg's vctrl switch held off and dump switch held on, with the two-stage follower. With switches of 1 um (PFETs), 1.5 um (nfet to vctrl) and 1 um (nfet to dump) a unit, code 0 read -12.0 and -30.3 ps at 0.9 and 1.15 V at tt, and each leg pulled the balance point further negative (-31.0, -45.6 and -71.2 ps at codes 1, 2 and 3 at 0.9 V). Four times wider transmission gates brought code 3 to -27.7 ps, and driving the leg switches straight from the PFD made it -58.7 ps. Twice the switch widths gave +102 and -65 ps at 0.65 and 1.15 V. The best sizes (PFETs 0.5 um and the nfet vctrl switch 0.75 um a unit, C2 doubled) read +10.8 and -8.8 ps at tt and +17.5 and -9.8 ps at ss_hot, but -17.6 and -62.0 ps at ff_cold, and codes 3 and 15 read -34.2 and +12.2 ps at 0.9 V at tt. Capacitors on the up drains or a larger C2 moved ff_cold by under 5 ps. The small steered nodes make every leg's balance depend on its switch sizes, so this was not kept. Note that an nfet_01v8 of 6 um at L = 0.15 um fails the kit's model check in two finger layouts (nf = 2 at ff_cold and nf = 3 at tt, bin 16), while nf = 1 runs.
6. The drawn legs with the two-stage follower and 1.5 um nfet switches on vctrl and dump: +21.4, +9.9 and +12.5 ps at tt and +25.2, +10.6 and +11.4 ps at ff_cold. A 0.75 um dummy nfet on vctrl driven by dnb made no difference (+23.0, +9.2 and +11.8 ps at tt).
7. As the drawn pump below, with 0.75 um nfet switches: +13.7, +11.2 and +9.6 ps at tt, +21.9, +14.6 and +1.2 ps at ss_hot, and +16.2, +7.6 and +10.1 ps at ff_cold. That is within 2 ps of the 1 um switches, which keep more headroom for code 15 at 1.2 V, so it was not kept.

The drawn pump is now design 4 with 1 um nfet switches on vctrl and dump. The pump bench on 517849a (schematic, code 0 at the lowest icp) reads +14.7, +10.5 and +9.8 ps at tt, +21.1, +13.4 and -1.4 ps at ss_hot, and +18.5, +7.7 and +12.4 ps at ff_cold, with the worst up/down mismatch at 2.2 to 2.3% (3.7% at ss and -40 C, pump_dc). The model fit's pulse run (code 3, vctrl = 0.61 V, tt) reads +19.9 ps instead of +30.9 ps, and +0.5 ps at vctrl = 1.15 V. The balance point no longer grows at the low codes (ps, code 0 from the pump bench, codes 3 and 15 from the one-pump balance deck):

| Corner | Code | 0.65 V | 0.9 V | 1.15 V |
|---|---|---|---|---|
| tt | 0 | +14.7 | +10.5 | +9.8 |
| tt | 3 | +14.6 | +9.1 | +3.6 |
| tt | 15 | +14.0 | +9.5 | +5.0 |
| ss_hot | 0 | +21.1 | +13.4 | -1.4 |
| ss_hot | 3 | +19.9 | +10.2 | 0.0 |
| ss_hot | 15 | +18.5 | +11.7 | +5.3 |
| ff_cold | 0 | +18.5 | +7.7 | +12.4 |
| ff_cold | 3 | +15.7 | +7.7 | +4.7 |
| ff_cold | 15 | +13.2 | +8.5 | +5.9 |

With an ideal icp of half and twice the vtoi's 10.7 uA at tt (the same deck, code 0), the balance point reads +16.2, +12.8 and +25.3 ps and +15.5, +9.7 and +5.2 ps. What is left is a nearly constant +10 ps at tt and the nfet switch charge at low vctrl, which per-leg switches would scale with the current, once each leg's switch charge can be balanced against its own drain capacitance.

## Counter, select and last_gate

**Thermometer counter too costly.** A 14-stage thermometer counter took 60% of the select bench's time and needed a 230 ps clock tree. It became a 4-bit ripple down-counter with a saturating tc flip-flop.

**First select switched late and broke the mux path.** A ratioed SR latch sensing the ring through an inverter took 290 ps and switched sel before selb, so r0 kinked and the ring stalled at a quarter-period error. A C-element with ring on its stack gates, with selb switching first, fixed both.

**tc fell 500 ps after sel rose.** The reset pull-up in tspc_dffr was 0.42 um; it is now 0.84 um.

**Slow side of the injection window.** Between about T/3 and T/2 of slow error the select finished switching about 19 ps after ref rose, and the remaining high pulse on r0 was too short for the ring to carry, so the natural edge was lost. The select now arms on the early reference and the ring mux and PFD see the reference through ref_delay (261 ps at tt), so the switch always settles while both mux inputs are low. Arming on the early reference alone stalled at N = 15 a quarter period slow, because refd was still high when the ring fell, so the arm also needs refd low. One case remains at ff_cold: the first frame from park at N = 12 and T/3 slow injects a 344 ps pulse that the 539 MHz ring does not carry. A fixed delay cannot cover a ring whose shortest carried pulse is a fraction of its period, so a ref_delay that tracks the ring is the next step.

**Counter lost its preload at N = 10.** tspc_dffs held x and qb low in set but left y discharged when its clock was high, so the set was lost at the release and tc rose one clock after it instead of nine. The set now drives y high through a small pmos from an inverted set.

**ref_gate cost 177 devices.** Its clear delay was four trim_delay copies. Six minimum inverters at L = 0.6 um give the same timing (1138 ps against 1156 ps at tt) with 40 devices in all.

### Capture range and PFD hold

A transistor wake at ss_hot with the ring 2% slow missed every second injection, and the PFD then held down for whole frames until vctrl collapsed (design review, D20). We found two causes.

The first was a race in the select. The early reference disarmed it through a 0.84 um pull-up on armb, which took 185 ps at ss_hot, while a set took 288 ps from the ring's fall to sel, against a ref_delay of 481 ps. A ring that fell near the early edge left selp half way up, and sel then rose as late as 601 ps after the ring's fall, 169 ps after the reference reached the mux, and only to 1.43 V (ss_hot, N = 15, the ring 253 ps late). Such a frame preloads the counter without a clean injection, which gives frames of the wrong length and a PFD edge without its partner. The select injected a ring up to about 130 ps late cleanly there, and between that and about 250 ps it switched late or only part way. These figures come from a short deck of the select bench's circuit at a fixed band and vctrl (schematic, ring leaves extracted).

The second is the ring itself. A late ring that is still injected leaves r0 a high pulse of about T/2 less its lateness, and the ring loses a pulse shorter than about two of its stages, so it stalls with the mux on the reference. Pulses of 257 ps were lost at tt (N = 12, band 6) and of about 330 ps at ff_cold (N = 12, band 14). At ss_hot (N = 15, band 0) 242 ps was lost and 307 ps passed. At a given N the ring's stage is the same at every corner, but a chain of gates is 1.7 times slower at ss_hot than at ff_cold, so no fixed ref_delay both keeps rings out of the stall at ff_cold and injects 400 ps late at ss_hot. We tried four minimum inverters (308, 234 and 185 ps at ss_hot, tt and ff_cold): the ring was injected up to about 360 ps late at ss_hot, but stalled at tt and ff_cold, and both showed up in the select bench as count errors and runts.

The fix has three parts:

1. select_latch: a 12 um armb device and the 5.5 um ring device in the set stack, a 4 um feedback pmos that holds the set once seln has fallen, and an 18/10 um sel driver with selb a stage ahead. The disarm pull-up is 10 um (armb is up 93 ps after the early edge at ss_hot), and the reset stack 2.5/8 um. The ring node keeps its 8 um of gate. From the ring's fall to sel takes 260, 236 and 207 ps at ss_hot, tt and ff_cold (decision_ps).
2. The reference reaches the mux through two copies of a ring stage, each with its own band bank, and then ref_delay, now two inverters. From the early reference to the mux this takes 355, 337 and 329 ps at N = 15 and 418, 396 and 404 ps at N = 12, at ss_hot, tt and ff_cold, so the shortest pulse that an injection can leave follows the ring's stage. The old chain measured 481, 368 and 285 ps in a short deck with the same loads. With a minimum first inverter in ref_delay the path was about 60 ps longer at ss_hot and the capture range 302, 322 and 298 ps at N = 15 (run of 7f89695).
3. ref_gate's clear pulse, about 1 ns after each launch, now also holds the PFD in reset, just as ref_gate and last_gate re-arm. An edge that a garbled frame leaves without its partner cannot pair with the next frame's edge, so each frame starts with both outputs off. In a run with a missed injection the longest PFD output was read as 2.872, 2.524 and 2.266 ns (pfd_longest_on_ns), against one reference period. Those figures were the PFD's dn output as the operating point leaves it, high from time zero until ref_gate's clear after the first launch, and the same in every run. The post step now leaves out a pulse that rose before the first launch and ended, and keeps one that never ends. Read again from the select bench's waveforms of 4a634a0 (ring leaves extracted, run outside CI), the longest hold after a miss is 1.210, 1.060 and 0.972 ns at ss_hot, tt and ff_cold, and the clean-clone CI run of c61c67c gives the same.

The select bench (schematic, ring leaves extracted, run of 24fa440) now captures 346, 335 and 319 ps at N = 15 and 417, 395 and 426 ps at N = 12, at ss_hot, tt and ff_cold, with no count error, runt or gate error. That is below the 480 ps of row capture_range, and at N = 15 below the 400 ps that a 2% error gives. At N = 15 a ring 400 ps late leaves a pulse of about a fifth of its period, which is the shortest the ring carries, so the select alone cannot reach 480 ps there. Late rings now miss cleanly, and the PFD compares every missed frame's first reference edge with its natural edge. At phase 0 the first frame from park still misses at ss_hot and N = 15, because the launch from park lands about 300 ps late.

**Capture bisection read a dropped pulse as injected.** With ring_mux's reference sink doubled the injected edge leaves r0 about 120 ps sooner after refd, so a ring at a given lateness behind refd leaves r0 a shorter pulse. At ff_cold with N = 12 the capture search's first trial (446 ps late) raised sel, but the ring dropped the 352 ps pulse and sel stayed up. The deck took a raised sel for an injection and bisected upward, so none of its five trials was injected and the post step failed the whole select bench at that corner (clean-clone CI run of 3398ee0). A trial now counts as injected only when sel is also back down at the end of the run, and the search then found 413 ps at N = 12 and 322 ps at N = 15 there.

## Detectors and trim

**eldet stuck armed at ff_cold.** A 0.42/1 um keeper held the arm node against the disarm stack. The keeper is now L = 4 um.

**lock_window offset and lopsided window.** The metastability filter loaded one grant of each arbiter (23 ps offset), and unequal slews between flip-flop and delay-chain outputs made the window 15 ps lopsided. A mirror filter and identical final stages on every arbiter input fixed both.

**lock_window capture latch and reset.** The clocked inverter lost to its keeper, and a short reset pulse left a frame uncleared at ff_cold, so a missed injection read fast. A stronger pull-up, keepers at L = 1 um, a 1.68 um reset PFET and a longer pulse fixed them.

**trim_delay non-linear.** The first bank hung on a falling node through NMOS switches and only acted below vdd - Vt, giving steps of 3.5 to 6 ps. The bank moved to a rising node, with four inverters in the path, and each bank got its own switch driver, which also removed a 13 ps step at the 15 to 16 carry.

**lock_window's window moved by 10 ps under mismatch.** Its edges came from the difference of short chains of 0.42 and 0.84 um devices, so mismatch sample 12 read an fb 10 ps early as neither fast nor in window, which stopped the eldet bench. The timing path is now three times wider and its arbiters twice, which keeps the fast point within 5 ps over 20 samples. The window's half-width fell from about 33 to 25 ps with the faster edges.

**Eldet bench spent its time parsing.** Every alterparam needed a reset, which re-read the kit models (about 2.5 s each time), so a sample took 172 CPU seconds. The searches now move the PWL edges with alter and never reset, and a sample takes 28 to 45 CPU seconds.

**trim_delay steps depend on history.** A switched-off load node floats, so stepping the code in one transient gave steps of 2.1 and 7.8 ps around code 16 against 3.8 and 5.8 ps from fresh operating points. Holding the off nodes low made code 16 come out below code 15, so it was undone. This is still open; the bench measures each code from its own operating point.

**eldet stayed armed at ss and -40 C.** In the crossing run the disarm stack (two 0.84 um PFETs in series) lifted armn only to about 1.15 V against the keeper before a and b rose again, so the detector was still armed for the next falls and one outside the window overwrote early. A longer keeper (L = 8 um) did not help. The four disarm PFETs are now 1.68 um, and armn reaches 1.69 V in time (offset 1.41 ps at ss_cold, sample 1).

**lock_window capture lost to its keepers at ss and -40 C.** At ss_cold, mismatch sample 2, the frame whose reference edge finds no fb kept fast, inwin and pairwin from the frame before, so a missed injection read fast. The reset pulse was wide enough. The clocked inverter must lift z0 through two series PMOS against a 0.42/1 um keeper NMOS, and at 1.71 V and -40 C the output inverter trips near 1 V, so z0 stalled at 0.94 V and fell back when the pulse ended. The six capture keepers went from L = 1 to L = 2 um, and z0 now reaches 1.38 V. A wider pull-up also passed at 1.71 V but moved fast_flip by 2 ps and lost the pair-window bracket at 1.62 V, so it was not kept.

**eldet's null below code 0 at ss_hot.** With the trim held at its ends at lock (loop bench's trim-held runs, extracted ring, 4470f8d, outside CI), eldet read early in 8 of 8 settled frames at code 0 at ss_hot at N = 12 and 15, so the trim search ended on code 0 with cal_fail there, while its null sat near 15 (N = 12) and 11 (N = 15) at ff_cold. Those runs held the gain at code 3, where g is about 0.09 at ss_hot, so the ss_hot and tt runs had not settled; the trim-held runs now take the model's gain code. The cause was ring_mux's reference branch. Its injected edge reached r0 110 to 130 ps later than the ring branch passes a natural edge at tt and ff_cold, but only 74 ps later at ss_hot, and four inverters on the PFD's reference side (160, 210 and 128 ps at tt, ss_hot and ff_cold) took it out. A gate delay cannot follow that offset over the corners, so the null moved by about 20 codes. The injected edge also reached clk_out about 40 ps later than a natural edge with the same mid-rail crossing at r0, so eldet's null was not where e[k] is zero, and the model, which took e[k] for the pair, put the ss_hot null at code 5. We tried these, each in an open-loop core of 4470f8d at the lock voltage with the pump off (extracted ring, the named devices edited in its netlist, outside CI), giving the reference branch's lead over the ring branch at tt and ss_hot, N = 12:

1. refd from the second ring-stage copy, with ref_delay moved ahead of it, so the injected edge has the ring's slope: 126 and 98 ps, worse.
2. The branch's data devices next to out, as in the ring branch: with the nfets alone 98 and 63 ps, and the ring ran 0.65% slower while ref was high, because the inner node then hangs on r0; with both pairs the ring missed its injections.
3. The nfet enable doubled: 122 and 56 ps (schematic). The nfet data device doubled: 103 and 58 ps. Enable, data device and sink doubled: -28 and -44 ps.
4. A starved stage with its own band bank in place of the four inverters. It was stopped before its runs ended, for item 5, so it has no figure.
5. The branch's own sink (M12) doubled: -3 and +15 ps, and -10 ps at ff_cold (+14, +29 and +3 ps at N = 15), with e[k] within 3 ps of the pair at tt and ff_cold and about 25 ps above it at ss_hot.

The sink is now twice the ring branch's, the PFD's reference side has two inverters, and the feedback copy of trim_delay is held at code 30. The trim-held runs put eldet's null at 17.2 and 18.8 (tt), 18.9 and 20.0 (ss_hot) and 13.2 and 15.1 (ff_cold) at N = 12 and 15 (loop bench's trim-held runs on the design of 3398ee0, extracted ring, outside CI), and the fit now measures the gap between e[k] and the pair in its core run (injection_gap_ps: 3.5, 21.7 and -1.9 ps, model bench in the clean-clone CI run of 16fa57e), so the model's null is 16, 19 and 11. At ss_hot eldet's null leaves e[k] about 25 ps long (31 ps at N = 15), so the settled last cycle there is that much over the mean.

## Lock window and the fitted windows

**inwin narrower than the pump's balance point.** inwin's edges came from late copies of ref and fb only two stages longer than the prompt copies, which put them at about ±25 ps at tt, -33 / +31 ps at ss_hot and ±20 ps at ff_cold (eldet bench, nominal, schematic lock_window, f53fbfd). The loop settles where a comparison leaves no charge, and the pump balances the PFD pair at +23.3, +15.2 and +26.9 ps at tt, ss_hot and ff_cold at the reset gain code (the fit's pulse run in the clean-clone CI run of bd92965). At code 0 and the lowest icp the pump bench reads +22.3, -59.8 and +31.8 ps. So at ff_cold a locked loop sat outside inwin, and PULL and the lock flag took it for unlocked. Each late copy now has two more stages of the same 2.52 / 1.26 um inverters, and the prompt copies, fast's arbiter and the detector pair are unchanged. The window must hold the worse of those balance points with margin at every corner, while fast still tells the sign of the skew. The table gives the nominal figures after the change (eldet bench with no mismatch sample, `signoff sim signoff/whalock.toml eldet --corner tt,ss_hot,ff_cold --samples 0`, schematic lock_window of ed2d8fb).

| corner | inwin early | inwin late | fast's flip | pairwin half-width | margin at code 3 | margin at code 0, lowest icp |
|---|---|---|---|---|---|---|
| tt | -79.7 ps | +78.6 ps | -0.9 ps | 33.9 ps | 55 ps | 56 ps |
| ss_hot | -101.8 ps | +101.8 ps | -1.0 ps | 46.9 ps | 87 ps | 42 ps |
| ff_cold | -62.2 ps | +62.2 ps | -1.0 ps | 28.4 ps | 35 ps | 30 ps |

Over the 20 mismatch samples at tt the late edge reads 71.3 to 83.1 ps, the early edge 75.1 to 83.0 ps, fast's flip -4.5 to +3.9 ps and pairwin's half-width 31.7 to 40.3 ps (eldet bench, `signoff sim signoff/whalock.toml eldet --corner tt`), and every sample passes its missed-injection check. The eldet bench now searches the edges from 20 to 150 ps. We checked that the capture still waits for the arbiters. It comes 0.67, 0.87 and 0.51 ns after ref at tt, ss_hot and ff_cold, and with fb 7 to 16 ps inside or outside either edge the captured inwin matched the arbiter at every corner.

**The model judged the detectors on typical windows.** It took inwin as 30 ps either side of fast's flip, fast's flip at zero and pairwin at 50 ps at every corner, so its cold lock and relock at ff_cold were true of the model only. The fit now runs a short lock window deck beside its other block decks (25 to 26 CPU seconds at ff_cold and 15 at ss_hot) and measures fast's flip, both inwin edges and pairwin's half-width, and Plant.step judges fast, inwin and pairwin with them. Parameters.typical() keeps the old values. The model bench at ff_cold with the extracted ring (`signoff sim signoff/whalock.toml model --corner ff_cold`, 31c9eff) fitted inwin at -62.8 / +62.8 ps, fast's flip at -1.03 ps and pairwin at 30.2 ps, with the balance point 35.9 ps inside inwin. Every N from 10 to 15 cold-locked, in 286 to 300 cycles (6.00 us, against 6.14 us in the clean-clone CI run of bd92965), with gain code 4 at every N (3 and 4 before) and g from 0.264 to 0.373. The settling run of the RTL around that fit, as the loop bench makes it, relocked in 17 and 18 cycles after the 2% wakes at N = 15 (18 before). At ss_hot the model bench (d616ec4) fitted inwin at ±102.1 ps, fast's flip at -0.96 ps and pairwin at 48.6 ps (balance point 86.9 ps inside). The RTL around that fit, with the model of 31c9eff, cold-locked every N in 322 to 359 cycles (7.18 us, 7.4 us before) at gain code 15 and relocked in 19 cycles (19 before).

**The model missed injections at the wrong lateness and pumped a frame late.** A ring missed its injection in the model only when it was more than half its own period late (about 830 ps at 600 MHz), while the select captures a ring only up to about T/2 less ref_delay. The PFD's up pulse of the missed frame was also carried into the next frame. The model now takes the capture range as capture_s (0.48 ns by default, the select's target) and judges it on d0 - r0, the lateness of the ring's own edge at the mux that the detector pair sees. The tuning table's lateness is not used for this, because with the path offsets fitted at ss_hot a ring reaches the mux about 230 ps later than the table alone puts it. A ring later than capture_s is not injected and runs on to the next reference edge. ref_gate passes the missed frame's reference edge, so the PFD compares it with the late Nth ring edge in that frame, and the pulse is never longer than a period because the PFD is cleared at the frame's end. In the free-running cycle that follows there is no comparison, and the lock window holds what it captured in the missed frame. The fit does not measure capture_s. Its fitted value should come from the select bench's phase sweep at the corner, as the latest ring that is still injected cleanly at N = 15, where the period is shortest. With the default the 2% wakes at ff_cold and ss_hot miss no injection. With capture_s at 0.35 ns the slow wake at ss_hot misses its first frame, pumps up through it and relocks in 20 cycles instead of 19, with e[k] moving toward lock in every frame after the miss (settling run of the RTL around that ss_hot fit). Note that the band search leaves the ring up to one band step slow at the search voltage, which can be past the capture range, so PULL can begin with every second injection missed and the pump acting on half of the frames. On the typical plant at N = 12 the ring starts 3.5% slow in band 6, and with the pump's pulse charge cut to 0.12 of its table (g = 0.05 at the reset code) PULL now times out once and steps to band 5.

## Charge pump and vtoi

**Pump up source out of headroom at 1.2 V.** At ss_hot the up source gave 40.6 against 45.7 uA (11.7% mismatch). The icp diode, the up source and the down reference went from W = 20 to W = 40 um at L = 2 um, which brought the worst mismatch over the window to 6.4%.

## Buffers

**ref_buffer duty cycle.** Lengthening the first stage to 0.3 um pulled its trip point down 130 mV (54.8% duty). It went back to 0.15 um, with the trip point set by the NMOS width.

## Loop and benches

**Loop started 50 mV off its preset vctrl.** With `uic`, every internal node of the pump and bias started at 0 V and the charge sharing moved vctrl by about 50 mV in the first reference cycle, which spoilt the 2% error of the wake runs. The loop runs now start from an operating point with vctrl held by `.ic`.

**Wake error not what was asked.** Even with an operating point, vctrl moved by about +20 mV in the first nanosecond as the logic left reset, so a wake run set to 2% slow woke about 1% slow. The untrimmed run at N = 15 now measures that drift at the waking edge, and the wake runs start from their target less the drift.

**Tuning window too short at ss_hot.** The loop bench's core frequency runs lasted 16 ns, which held fewer than six cycles of the 380 MHz ring at ss_hot, so the bench stopped with "ring did not run". The runs now last 24 ns and need five rising edges after the launch. The osc bench had the same fault at ss_hot and now runs 10 ns longer.

**Tuning runs that never started.** With the reference held high and the select state taken from the operating point, the select could sit on the reference with the ring low and never see both inputs high again. The tuning runs now park the select on a low reference and launch the ring with one rising reference edge.

**Slow wake at N = 15 ran vctrl to the rail.** With the ring 2% slow at the waking edge (natural edge about 400 ps late at 750 MHz), the select switched after the reference had risen in the first frames, the ring carried a runt and missed injections, and the PFD took the launching reference edge of a missed frame as a comparison. From then on every natural edge only cleared the previous UP and the next reference edge set it again, so vctrl went to 1.77 V and stayed there with a 3.1 ns last cycle (first sign-off run, wake_slow_n15 at tt). The PFD's reference input now comes through ref_gate, a flip-flop that passes only the first trimmed reference edge of each frame and is cleared about 1.2 ns after each launch, so a missed injection can no longer pair the wrong edges. ref_gate's flip-flop adds about 110 ps to the reference side, and trim_delay's own delay (204 ps at code 0) was already more than the path mismatch needs, so the trim code had been sitting at 4 to 6 and would now have run out of range (-180 ps of last-cycle error at code 16). The feedback now passes a copy of trim_delay held at code 0, so both PFD inputs see a trim_delay and a flip-flop, and the typical code moves back towards the middle of the range. lock_window watches the same pair (refg and the delayed last) as the PFD.

**Period excess measured over settling frames.** The loop bench took period_excess_ps over every period at the end of the run with the right count, which still held the settling frames, and printed 112.8 ps at tt. It now takes the locked periods (last-cycle error within 50 ps) for the trimmed run and the last eight settled periods for the untrimmed run, which gives 22.0 and 9.7 ps on the same waveforms.

**eldet bisection stopped near the balance point.** Four of the first 20 mismatch samples stopped with "timestep too small" when the two input edges were within about a picosecond, because the arbiter's Newton iterations did not converge at the default abstol and vntol. The offset deck now uses abstol = 100 pA and vntol = 10 uV, far below the arbiter's currents, and all four samples then converged. Two other samples (12 and 15) still stop in the bench's lock_window check, which is listed in signoff/pending.

**Bench named select.py shadowed Python's select module.** Run as a script, it broke subprocess. Every bench now runs as a module (`python -m benches.NAME`) from the repository root.

**False operating point from device bypass.** With ngspice's bypass on, gmin stepping accepted a point that is not a solution: every gate near mid-rail, kit buffers included, 341 mA for the whole core at ff_cold and 324 mA at tt in a loop deck. The vtoi, the first suspect, has a single DC state. No bench uses bypass now (the loop deck's operating point draws 0.16 mA at tt), at a cost of about 30% more CPU time in the loop runs, and every bench prints its operating point's supply current.

**osc drift deck hung at ff_cold.** Under the sign-off's ngspice set-up (its .spiceinit sets ngbehavior=hsa), the drift deck's plain operating point at ff_cold failed gmin and source stepping and went on in ngspice's transient operating point for over 17 CPU-minutes, in two sign-off runs. The ring's only DC solution is its mid-rail balance, which the stepping could not reach. A .nodeset on the ring nodes, equal to the transients' .ic, makes source stepping converge (2.29 mA); a 1 Tohm shunt on every node or more stepping did not.

**Wake runs never parked.** A loop run started from the typical model's vctrl was 885 ps off at the launch and had not four frames in window when the standby write came, so it never parked before the reference step. The codes and vctrl now come from the model fitted at the corner, and the bench checks that the loop is parked at the reference step and at the wake, and prints no relock figure otherwise.

**Model's trim code rested on an assumed offset.** The model took the last-cycle error at trim code 0 from the first loop (90 ps), so the trimmed run would have started at a code the part does not reach. The fit now measures it on the open-loop core with the pump off, as e[k] + p[k] over three frames.

**Co-simulated logic missed a reset held from time zero.** The Icarus side sets every input to 0 before it starts listening, so rst_n held low from t = 0 produced no reset. The benches start rst_n high and pull it low after 1 ns.

**Bench windows at the crossings.** At ss and -40 C the ring tunes about 1.3 /V near 0.9 V, against the 0.3 /V that the select bench's first vctrl guess assumed, so the guess fell to 0.6 V and a 350 MHz ring gave too few edges. The calibration now takes one secant step when the first trial lands more than 5% off. The osc bench's tuning plateaus and the eldet bench's mux-skew runs were sized for ss_hot and ff_cold, and slow and cold (and ff with resistors and capacitors high) ran slower than those bounds, so those cases got their own factors and the runs in CI keep their length.

**osc bias deck hung at ff_cold in the fault copy.** The bias deck took its operating point with the bias off, where every ring node floats on leakage, so no stepping converged at ff_cold or tt and ngspice fell back on its transient operating point. That finished in the clean copy and ran on for over 8 CPU-minutes in the cap-bank fault copy, whose capacitors differ. The ring .nodeset could not help, because its rail values are far from the leakage balance. The deck now starts with the bias on and the ring parked, and turns the bias off and on again inside the transient.

**Last time step of the bias deck.** With its stop on the 20 ps step grid (26 or 29 ns), ngspice's last step came down to 1e-23 s from rounding and the run failed with "timestep too small" at every corner. The stop now lies half a step off the grid.

**kf at the tuning table's ends.** kf at 1.2 V comes from the parabola through 0.9, 1.15 and 1.2 V, so a frequency change of 0.03% at 1.15 or 1.2 V moves it by about 2.5%. Shortening those tuning runs by a third moved bandwidth_mhz at tt from 1.743 to 1.697 MHz, so they keep their length.

**Model missed three static terms.** The fitted loop gain agreed with the transistors (Kf, Icp and C within a few percent in a pump pulse run and frame-to-frame in locked_n12), but the model took the PFD path offset, the pump's balance point and the launch from park as zero. The path offset alone made the model see a 504 ps step from a 2% start where the transistors saw about 255 ps, and the model settled at +2 ps where the transistors settle at -28 ps, which gave model_error_pct of 62 to 77%. The three terms are now fitted from block runs at the corner (a pump pulse run and a two-level core run that wakes as the logic does).

**A woken ring runs slower than the tuning table.** A ring woken 60 ns before its launch runs 0.45% slower than one biased from the operating point (tt) for more than 160 ns, so the fit reads the loop's speed from a wake-like core run.

**Transistor wake runs never parked.** make loop-wake at tt never reached a real standby entry. At N = 15 the model's lock voltage of that time left the ring 1.2% slow after a bias kick 3 mV larger than the fitted one, and the ring missed every second or third injection without pulling in. At N = 12 the loop settled with e[k] within 25 ps, but the dummy mux's edge fell 75 to 80 ps after the injected edge, outside pairwin, so the logic never raised lock and never parked. This is still open (signoff/pending).

**Decks rerun by hand gave other answers.** signoff starts ngspice with its own start-up file (ngbehavior=hsa), which the kit's models need. A leak deck run by hand without it put 1.4 nA through a pump switch where the same deck under signoff gave 12 pA, and an eldet sample that fails under signoff passed by hand. Decks copied out of a run folder are rerun with that folder's start-up file.

**Ring period followed the level of ref (D9).** ring_mux's idle reference branch shared the ring branch's current source and sink. With refd low, M7 hung ref_p on top, and with refd high, M10 hung ref_n on bottom, so the ring ran 14.7 ps a period slower (0.9%) while ref was high and one clk_out edge moved by about 16 ps when ref fell. That gave a reference spur of -30 dBc at tt. The reference branch now has its own source and sink (copies of M1 and M6), and dummy_mux's idle branch sits on the rails. A further 1.5 to 2 ps a period came from select_latch, whose reset stack had the ring device above the hold device, so its source floated while ref was low. The ring device now sits next to vss. An open-loop core with vctrl from an ideal source showed the pattern with the pump off, so neither the pump nor vctrl carried it.

**Operating point lost vctrl's .ic.** With the new ring_mux, untrimmed_n12 at tt failed every stepping and went on with vctrl at 0.59 V instead of 0.673 V, so the ring missed every other injection. The logic leaves park low at time zero and the ring's only DC solution is mid-rail. The loop runs now put one edge in flight on the ring nodes in the .ic, as the osc bench does, and the operating point converges at once.

**Period excess measured over the frame that enters lock.** period_excess_ps took every period of the locked span, which starts with the frame that enters the 50 ps window and still carries its step response (e of 35 to 50 ps at g near 0.3). Once the trim code was right, that frame alone gave 37 to 41 ps at tt and ss_hot while the settled frames ran within 3 ps of the mean at tt. The row now takes the last eight frames, the same span as the spur and TIE, and the locked-span figure is printed beside it (period_excess_locked_ps).

**Loop bench's plant would not load in cocotb.** With the fit over bands 0 to 8, the plant was a subclass defined in the loop bench, and the bench runs as `python -m benches.loop`, so pickle stored it as `__main__.TunedBands`. The cocotb process could not load it, every cold lock failed at every corner, and the bench stopped before its transistor runs. The class now lives in whalock/model.py, and a unit test checks the module a pickled copy names.

**Model agreement over 20%: the attempts.** Each compared the model fitted at the corner with locked_n12 on the schematic. (1) Pump balance and path offset, the path offset from the old core run biased from the operating point: 26.4% at tt (against the sign-off transistor run of 8d3bb50 at its codes). (2) The core run woken as the logic does, at one vctrl level: the last-cycle offset read at p = 227 ps came out 82 ps and left the settled e 42 ps low (14.9% at tt), and the model's cold lock failed at N = 12. (3) Two vctrl levels and the launch advance, the offsets read on the line through both levels at the balance point: 19.7% at tt, 13.6% at ss_hot and 33.3% at ff_cold. (4) Offsets from the level nearest the balance point (used until b8f0cce): 15.3% at tt and 11.9% at ss_hot in loop bench runs before the ring_mux repair, and 49.6 / 25.8 / 26.2% in the sign-off run of 51e3b5d after it. At ff_cold the transistor response rings while the injection's latency drifts over the first frames, which the model does not carry. Listed in signoff/pending. (5) The offset read at the loop's own lock point on the line through both levels (see the trim code at ff_cold above): 8.9 / 43.6 / 22.5% at tt / ss_hot / ff_cold (runs loop_tt, loop_ss and loop_ff of b8f0cce). (6) Four core levels, the offset read between the two that bracket the lock point (kept): 9.1 / 35.0 / 13.4% (runs l2_tt, l2_ss_hot of 2ad29db and l3_ff_cold of 408ae12), still over 20% at ss_hot.

**Reference spur above -45 dBc: the attempts.** All on the schematic at tt. (1) ring_mux's reference branch on its own source and sink: the free-running ring's period no longer follows ref (open-loop core, 1674.9 / 1674.0 / 1673.7 ps with ref high, low, high, against 1673.9 / 1659.1 / 1672.7 before). (2) A twin of select_latch's ring device switched by the inverted reference, to keep r4's load constant: 1693.0 / 1691.2 / 1691.8 ps, slower and no flatter, rejected. (3) select_latch's reset stack reordered with the ring device next to vss (kept with 1): the loop run gave -49.9 dBc at tt on that branch, and -43.0 / -42.9 / -44.3 dBc at tt / ss_hot / ff_cold in the sign-off run of 51e3b5d, after the pump's balance capacitor and the model's new trim codes. A smaller reference source in ring_mux was also tried and rejected, because it moved the injected edge 68 ps early and the trim code out of range at the fast corner. What is left is about +3 ps after the injection, -2 ps at ref's fall and -4 ps in the last natural period while the select arms. With the drawn ring the loop runs read -51.6 / -50.4 / -40.2 dBc (sign-off run of d14e516, sign-off's own extraction). On the same drawing simulated as its merged extraction (runs loop_tt, loop_ss_hot and loop_ff_cold of 6ff6610) they read -50.8 / -48.2 / -45.3 dBc, and the row is met at every corner. At ff_cold the fit's core run put the last-cycle offset 4.8 ps later (47.5 against 42.7 ps), so the loop starts at trim code 7 instead of 5, and period_excess read 21.0 against 29.9 ps. No circuit changed between the two, and the margin at ff_cold is 0.3 dB: the figure moves by several dB with one trim code, so it is not a robust pass. The same drawing after the fit's trim fix below, with the loop starting at the code that the trim loop converges to and e[k] within 10 ps at every corner, reads -45.8 / -44.4 / -44.6 dBc (runs loop_tt, loop_ss and loop_ff of b8f0cce). The earlier -51 dBc at tt came with e[k] at +3.7 ps, which partly cancelled the pattern inside the frame, so that figure was not the trimmed part's. With the four-level core run below the loop starts at codes 14 / 3 / 9 and reads -54.9 / -48.2 / -47.4 dBc, so the row is met again, with 2.4 dB to spare at ff_cold; the figure still moves by a few dB with the trim code and with the extraction's order.


**Trim code at ff_cold from the wrong point of the core run.** The fit took the last-cycle offset from the core run's second vctrl level, which at ff_cold overshot to p = -76 ps while the loop settles near p = +50 ps at trim code 0, and e + p there read 36 ps against about 50 ps near lock. The loop then started at trim code 4, settled with e[k] at +33 ps, and the clean-clone CI of 57ab6ee failed period_excess at ff_cold with 31.1 ps (and the reference spur at -39 dBc). Another sign-off run of the same design had read 47.5 ps there and started at code 7. The offset now comes from the straight line through both levels at the loop's own lock point, where the PFD pair balances at the trimmed reference and the trim loop leaves e[k] at the mux skew less the eldet offset, so p = (e + p) - residual and the pump's balance point drops out. The trim codes moved from 15 / 5 / 4 to 16 / 6 / 10 at tt / ss_hot / ff_cold, and period_excess read 2.2 / 11.6 / 9.2 ps (runs loop_tt, loop_ss and loop_ff of b8f0cce). Two levels far apart still read the offset off a curve that bends: at tt e + p ran 45, 75, 84 and 73 ps at p = 285, 208, 116 and 0 ps. The core run now steps vctrl through four levels about 100 ps a frame apart, and the offset comes from the two levels that bracket the lock point. That gave trim codes 14 / 3 / 9, period_excess 8.4 / 22.8 / 14.8 ps and the reference spur at -54.9 / -48.2 / -47.4 dBc (runs l2_tt and l2_ss_hot of 2ad29db, with the extraction in the sorted order described below, and l3_ff_cold of 408ae12). The longer core run adds about 4 minutes to the loop at ff_cold.


**Same design, other figures.** Magic writes the extracted capacitors in a different order on every run, and ngspice's answer moves with the order of a netlist: the free ring's period at ff_cold moved by about 0.1%, the fit's core run read the last-cycle offset 12 ps apart, and the loop at ff_cold started at trim code 10 in one run of b8f0cce and code 7 in the clean-clone CI run of 029c722 (period_excess 9.2 and 24.3 ps). Writing the merged extraction in a sorted order made the runs repeat, but in that order the loop deck's operating point at ff_cold failed gmin and source stepping and fell back on ngspice's transient operating point again and again, for over 20 CPU-minutes. The merged extraction keeps Magic's order, and the spread stays (signoff/pending). With the four-level core run, period_excess at ff_cold read 14.8, 25.3, 19.8 and 30.5 ps in four runs of the same design (run l3_ff_cold of 408ae12 and the clean-clone CI runs of 65e0436, 6fb1a79 and 74dd6b7), and the reference spur -47.4, -41.6, -46.5 and -39.6 dBc, so both rows stay listed until the loop's figures stop depending on the netlist's order. The cause was the time step: the core run and the loop ran 50 steps a ring cycle (33 ps at N = 12), and there the free ring's period itself moved with the step (p at the core run's first level read 168, 143, 133 and 126 ps at 33, 22, 17 and 11 ps steps, in those runs) and the Newton answers at each coarse step moved with the order of the matrix. Three shuffles of the same extracted netlist at ff_cold (the fit's core-run deck of the clean-clone CI run of 99cd19b, extracted ring, run outside signoff with each order and step) read e + p at the core run's second level as 65.7, 57.2 and 55.7 ps at 33 ps steps, 66.1 ps in all three at 17 ps, and 67.9 to 68.0 at 11 ps (the 17 ps run cost 1.17 times the CPU time of the 33 ps run; a tighter truncation-error tolerance, trtol = 1 at 33 ps, cost 1.22 times and still shifted p by 27 ps). The core run and the loop runs now take 100 steps a ring cycle. Two runs of `make loop CORNER=ff LAYOUT=1` (extracted ring) from two fresh clones of 5956b1b, each with its own order from Magic, then both started at trim code 12, ended on it, and read period_excess 3.18 and 6.37 ps, model agreement 18.5 and 16.9% and the reference spur -41.3 and -41.7 dBc, their frames' e[k] within 2.3 ps of each other; the spur at ff_cold is now missed in every run, by the pattern inside the frame (shortest period 15.4 ps under the mean). whalock.pex now writes every extraction in one sorted order, with the capacitors renumbered, and two runs of `make layout-gds` give the same netlists byte for byte although Magic's own output differs (tests/test_pex.py checks a reordered extraction). In that order the loop deck's operating point at ff_cold failed gmin and source stepping again and fell back on the transient operating point round after round (23 CPU-minutes in the clean-clone CI run of b98b7d0 before it was stopped), as the earlier sorted order had. Of eight option sets tried on that deck, gmin = 1e-9 or 1e-8 S converged by source stepping and rshunt = 1e10 ohm (a DC path from every node, which the dynamic nodes of the flops lack) by dynamic gmin stepping at once; gmin 1e-11, more stepping points, higher iteration limits and noopiter did not. The loop deck at the fast process now takes gmin = 1e-10 S with rshunt = 1e10 ohm. It starts from another operating point there: its supply current read 0.497 mA in the clean-clone CI run of d3c31f3 against 0.227 mA before (row loop_operating_point, at most 5 mA, which guards against the false state with every gate near mid-rail), and the loop then read period_excess 5.68 ps, model agreement 17.8% and the reference spur -41.8 dBc at ff_cold, within 2.5 ps, 0.9% and 0.5 dB of the two runs in Magic's orders.
**CI over its budget with the gain calibration.** The clean-clone CI of a45d175 took 2687 s and 281.8 CPU-minutes against 45 minutes and 150. Each command bench prints its own CPU time, and in that run the loop bench took 3131, 2017 and 2593 s at tt, ss_hot and ff_cold (its fit 909, 882 and 1077 s, the rest its transistor runs), the model bench 1040, 954 and 1208 s, the osc bench 1100 s over the three corners, the 20 eldet samples 1045 s, the flow 501 s and the pump bench 428 s. The deck benches, each run alone at tt through `signoff sim`, took 368 s (select), 156 s (noise), 67 s (pump_dc), 35 s (ring), 34 s (counter), 30 s (buffers) and 3 s (bank). What we tried:

1. The model and loop benches fitted the same blocks at every corner, so they now share one fit (whalock.fit.shared_measure_corner). The first of the two to ask runs it for N = 10 to 15 and the other reads the result from build/fit/, under a key of everything the fit reads. signoff names the bench in the netlist's first comment line, so the key leaves comment lines out. Runs model_tt and loop_tt of 8fc4e4e printed the same figures as the CI run of 7a67c9f, and the CI run of bd92965 ran three fits instead of six.
2. The gain-leg pump was suspected of raising the loop runs' cost from about 45 to about 75 CPU seconds a running reference cycle. The first 260 ns of locked_n12 at tt took 450 CPU seconds with the pump as built and 440 with the pump of bdec335, before the two-stage dump follower, so the pump is not the cause.
3. The same run costs what the machine's load makes it. locked_n12 at tt took 1001 CPU seconds with two other simulations running, 1327 in the CI run of a45d175 and 1542 with nine others (loop_tt of 8fc4e4e), and the fit at tt took 1039 s in that CI run and 1348 s in model_tt. The other command benches (osc, pump, eldet, leak and flow) now run at nice 10, so that the fit and the loop runs, which set CI's wall time, take the cores first. A pool of slots for their ngspice processes was tried and dropped, because signoff already holds its runs to the cores and a run waiting on a slot kept one of them idle.
4. Device bypass took about 30% off a loop run but is not used (False operating point from device bypass, above). Switched on only after the first time step, through stop and resume, it ended the run with "Too many iterations without convergence".

The clean-clone CI of bd92965 took 2551 s and 240.8 CPU-minutes. Its loop runs took 82 CPU-minutes (locked_n12 1476, 1133 and 1313 s, untrimmed_n12 997 s) and its three fits 56 (1018, 1049 and 1273 s), so those two alone come near the budget. A loop run costs about 30 CPU seconds a reference cycle before its launch and 44 after it (locked_n12 at tt, nearly alone), at 3.3 Newton iterations a time step, with three quarters of the time in the devices' model evaluation. Nine of locked_n12's 25.5 cycles come before the launch: the register writes, the restore and the wake. Meeting 150 CPU-minutes would take fewer or shorter transistor loop runs than the specification's rows now use, so the row ci_budget stays listed.

A fifth round timed every large bench with ngspice's own counts of time points and Newton iterations beside its CPU time, because the same deck cost 157 to 250 CPU seconds from one run to the next with the machine's load, while a repeated deck wrote the same waveform file byte for byte. Five changes were kept, each with every printed figure equal or within what its search resolves. Their figures come from runs of each bench outside CI, on 4a634a0 and with the change, with the ring's leaves extracted and the other blocks on their schematics:

1. The loop runs write the charged restore on the first edge after reset and BAND, GAIN and TRIM on the three edges after it, while the ring is still parked, so the ring launches at cycle 6 instead of 9. locked_n12 at tt took 124,669 Newton iterations instead of 135,301 and untrimmed_n12 87,428 instead of 97,652, and e[k] of every frame moved by at most 1.6 ps at tt and ff_cold.
2. At the fast process the loop deck's operating point goes straight to source stepping, where both gmin steppings had failed first: 1,596 iterations instead of 5,634, with the same waveform file.
3. The loop and core-run decks keep only their probed vectors in memory. Eight copies of a 200 ns locked_n12 at tt, run at once, took 158 CPU seconds each against 169.
4. The fit takes its gain currents from one pump pair stepped through the codes (2.0 against 12.2 CPU seconds), and its trim runs stop at 1.2 ns (10,016 time points against 24,416). Its core run now starts once its own band is tuned, which shortens the fit's wall time but not its CPU.
5. The eldet bench searches the early window edge around the late edge's mirror and stops its window runs at 1.25 ns at tt and ff, about 10% of a sample, and every bisection now fails when one of its ends never moved. The pump bench's current sweep takes the default sparse solver, where every point converges by gmin stepping (2,032 iterations against 15,364 at tt).

What did not help, each run outside CI on 4a634a0: a coarser step in the select bench's sweep and trials (capture range 335 to 351 ps), in the fit's pulse run (pump_zero moved by 0.4 ps) and in its step deck (bias_tau moved by 0.01 to 0.03 ns), shorter tuning runs in the fit and the osc bench (frequencies moved by up to 1,000 ppm), a core run without lock_window or with it cut to the devices near its inputs (p moved by 140 ps, or the trim and gain codes flipped), ideal sources for the core's constant controls (p moved by 0.5 ps, and about 1 ps flips the trim code), and untrimmed_n12 started at the model's settling point for code 16 (the figure moved by 5 ps for one frame less). The fast-cold decks take half again as many Newton iterations a time point as tt, mostly for the operating point before every analysis: at -40 C the nodes that only off devices hold sit mid-rail on the simulator's own gmin (an off 1 um nfet passes 1.91 pA, almost all of it gmin, where its channel leaks under 0.03 pA), plain Newton and dynamic gmin stepping fail, and true gmin stepping takes 2,100 to 2,800 iterations an analysis (select deck). Of the options tried there, only the larger gmin of the loop deck converged faster (17% fewer iterations on the select deck), and it moved the narrowest pulse by 14 ps, because at -40 C it is about a hundred times the real leakage, so it stays on the loop and core decks only, where it is needed to converge at all.

The clean-clone CI of c61c67c then took 979 s and 101.5 CPU-minutes on the machine that ran it. Its three fits took 432, 412 and 602 CPU seconds (the fit at ff_cold ran in the loop bench), the loop's transistor runs 846, 614 and 560 (locked_n12 488, 607 and 554, untrimmed_n12 351), the osc bench 421 over the corners, the 20 eldet samples 491 and the flow 282. Against the run of bd92965 most of the drop is the machine, not the benches: the counts above put the benches' own saving near 10% of the loop runs and 5% of the fits. So the row ci_budget stays listed for a machine of this kind that runs 2.5 times slower.

**The lock flag never rose with a 2% slow start.** With locked_n12 started 2% slow at every corner, the flag never rose at tt within 20 frames and rose at ss_hot only on the twentieth (runs l14_tt and l14_ss_hot of 4db535b, extracted ring). The slow ring missed its first injections, frames 1, 3 and 5 at tt and 1 and 3 at ss_hot (the capture range at N = 12 is 395 ps at tt and 417 ps at ss_hot, and the launch from park lands late), so the pull-in began about six frames late: e[k] came within 50 ps at frame 10 at tt and 9 at ss_hot, then settled to 5 ps and 1 ps. pairwin's half-width at tt is 34 ps, and the flag then needs eight frames running, so at tt it would rise near frame 21. The pairwin, inwin and fast outputs followed the mux pair and the PFD pair as designed in a debug copy of that run at tt (d0 - r0 of 348, 181 and 198 ps at frames 5 to 7, with pairwin low throughout). The same slow start on the design before the select repair also missed frames 1 and 3 at ss_hot and then locked (run pre_loop_ss of ec60cc5). locked_n12 now starts 2% slow for 24 frames at ss_hot, where the runaway of the review was seen, and 2% fast for 16 frames at tt and ff_cold, so both signs of the step run on transistors and the critical path of CI, the loop at ff_cold, keeps its length. The loop runs now record pairwin, inwin and fast.

**The fit's core run failed its operating point at ff_cold.** With the two ring stages in the reference path, which float while the bias is off, the core run's operating point at ff_cold failed gmin and source stepping (run l14_ff_cold of 4db535b). It now takes the same gmin = 1e-10 S and rshunt = 1e10 ohm as the loop runs at the fast process, and the same deck then converged.

**Noise bench without a figure at ff_cold.** In the clean-clone CI run of 1be116e the noise bench's post step stopped at ff_cold, because probe0.txt held a value that is not a number. Cause, found by reading the files of a rerun (run n_ff of 158ba35) and an operating point of the same deck: the operating point itself is sound (the gmin messages come from the transient runs' start and the small-signal points converge), but two nfets of the select load, xm17 and xm25 of select_latch, sit at exactly zero drain voltage at ff_cold, and ngspice gives their channel noise part (.id) as not a number and leaves it out of the device's total. Neither device enters the budget, which sums the probe's devices and the vtoi bias. Fix: the noise reader marks a device with a part that is not a number as not a number, and only a group that sums such a device fails; a frequency or a column that names no device that is not a number still fails the file (tests in the noise tests). The rerun's post then gave jitter_ps = 1.825 at ff_cold (schematic, estimate).

## Layout

**Generator guard rings overlapped.** Magic refuses layers that abut or partly overlap between subcells, and the kit generator's guard rings of neighbouring devices did both. The rings are now 0.55 um apart, with one nwell drawn over every pfet of a cell.

**Vias 5 nm short.** via.1a and via2.1a failed where a via's centre lay on half the 5 nm grid, so each edge rounded inward. Vias and wires now snap their centres to the grid first.

**Edits piled up on the old drawing.** Running the script again loaded the previous run's .mag of each cell, so a bank change that cut a connection left LVS unchanged. layout/ring.tcl now deletes its old .mag, .ext and GDS before it draws.

**Metal 3 pads under the minimum area.** The metal 3 pads of isolated via stacks broke met3.6 (0.24 um2). Stacks up to metal 4 get a 0.5 um square pad.

**Alternate gate contacts on short fingered nfets.** The generator puts the gate contacts of an L = 0.15 um nfet with fingers on alternate sides, because the poly pitch leaves no room for a contact row. ring_mux M9's two gates are joined with metal 1 around the device.

**capm.11 in the bank.** Metal 3 must keep 1.34 um from a MIM it does not surround, and the bank's vss link to the row rail could not inside the bank. It runs in the gap before the bank.

**vss shorted to b2 in the assembly.** The assembly's LVS against ring.spice found the bank's gate tracks running under a stage's vss via stacks. The tracks moved 1 um down, and the assembly's LVS is now part of make layout.

**Bank-weight fault no longer seen once drawn.** With cap_bank's layout key, the bank bench simulates the extracted bank, so a patch to the schematic alone changed nothing there and failed LVS instead. The fault now swaps bits 2 and 3 in the schematic and the layout alike.

**Drawn ring 24% slow.** The first drawing of the ring ran band 0 at 616 MHz at ss_hot (osc bench, extracted leaves) against 811.6 MHz on the schematic and the 750 MHz the range needs. One cell extracted at a time, the bank cost 17.7%, csinv 6.6% and the two muxes 3.8%. The bank's off-state load was 17.3 fF against 5.6 fF on the schematic (bank bench, tt), because the MIM model carries no bottom plate (about 0.375 fF on each 1.5 um unit) and the fifteen units' plate drops and drain bars added 4.5 fF more. Four layout attempts (a node riser, merged bottom plates, a shorter node bar, csinv's gates joined on metal 3) reached 616 at best, and the best layout of those sizes was estimated at 680 MHz. The circuit changed instead. The data pfets on the ring nodes (csinv M2 and the muxes' M3 and M7) went from W = 12 to 6 um, which takes about a fifth of each node's load away (ring bench on the schematic, 803.8 to 991.6 MHz at ss_hot), and the bank became one MIM and one switch a bit, whose off-state load is 10.1 fF (tt). Band 0 now runs 810.4 MHz at ss_hot extracted (osc bench), and the ring's own configuration reads 800.2 MHz.

**Bank weights off at ff_cold.** With MIM sides sized to exact binary weights in the kit model, bank_weights read 11.2% at ff_cold. With a bit off, its plate side sits in series with its MIM, so each weight is short by a share that is larger for the small bits, and the model's perimeter term moves from 0.03 fF/um at cap_low to 0.35 at cap_high, which squares of different sides cannot follow. The sides of bits 1 to 3 are scaled by the weights measured on the extracted bank at tt, which centres the corner spread at about 6.4% either way.

**Metal 1 spacing at the switches and guard rings.** The gate loop of the two-finger bank switches came within 0.14 um of the source via pads (met1.2) and now runs 0.95 um from the device centre. The generator's guard-ring metal 1 stops 25 nm inside the ring's outer edge, so wires onto a ring bar now overlap it by 0.15 um.

**Relock lost at ss_hot with the resized ring.** With the data pfets at 6 um, the extracted ring at ss_hot locked N = 15 in band 0 at 1.055 V, where its tuning has flattened (kf 0.21 /V at 1.2 V, g 0.077 at the top of the window, model bench), and the settling wake at N = 15 never came back into lock within its 30 cycles (loop bench, make loop CORNER=ss LAYOUT=1). The bench stopped there with no figures, because the relock search raised. It now prints one cycle more than the run as a failing lower bound and goes on. The flat top is not the data pfets (8 and 10 um flatten it as much on the schematic) nor the starve devices alone (20% wider gave 5%), so the ring's bias was raised instead: vtoi's vbn and vbp diodes and the icp and vbp mirrors all shrink by 1.2, which gives the starve devices 1.2 times the current at the same vctrl and leaves icp as it was (ring bench on the schematic at ss_hot, 925 to 963 MHz at 1.0 V).

**Trim code fell off the bottom of its range.** After the vtoi change the fitted model at ss_hot never cold-locked: the last-cycle error at trim code 0 moved from +38 to -14 ps (model bench), so the trim search ended at code 0 pointing outward and set cal_fail at every N. At tt the trim code the model chose moved from 14 to 7 (loop bench). The feedback's copy of trim_delay is now held at code 8 instead of 0, which moves the code that zeroes the error up by eight codes at every corner, because it is the same cell.

**Gain calibration skipped at ss_hot.** With the gain-leg pump the PFD pair balances about +20 ps (the fit's pulse run, code 3) where the single-mirror pump balanced at -13 ps at ss_hot, and the trim null moves with it: the fitted model's trim search ended at code 1 for every N at ss_hot (13 at tt, 11 at ff_cold; model bench at 20fb0c5, runs i_model_tt and i_model_ss_hot). A null less than 4 codes from an end leaves no room for the calibration's step, so GAIN kept the reset code there and g stayed at 0.067 to 0.098 over the window, against 0.18. The feedback copy of trim_delay is now held at code 16 instead of 8, which moves the null up by eight codes at every corner.

**Calibrated g above the window at tt.** With the calibration working at every corner, the model bench put g at the lock points at 0.39 to 0.41 at tt (codes 10 and 11), above the 0.37 at which early should flip within four frames, and the band's icp Kf rises a further 1.1 times toward 0.6 V, so g_max read 0.449 against 0.44 (clean-clone CI run of 7a67c9f; 0.381 at ss_hot and 0.373 at ff_cold). The count is made on the fitted plant, whose bias pole and pulse slope delay eldet's flip against the sampled loop's (1 - g)^k, so a count of 4 there means a larger small-signal g than the formula gives. Keeping the highest code that counts 5 frames or more instead of 4 would move every corner down by one to two codes; it was not run.

**Gain step shortened to 10 codes.** Each gain trial now starts from c + 10 instead of c + 12 (c - 10 above a null of 21), so the swing is 14 codes and a count of 4 frames bounds g at 0.34 in the sampled loop instead of 0.37. On the fitted plant the codes fell by more than those 8%: from 10 and 11 to 7 (N = 10 to 14) and 8 (N = 15) at tt, and from 4 to 3 for N = 10 to 12 at ff_cold, while ss_hot stayed on code 15. By the formula the kept codes at tt flip after 3.4 to 3.6 frames, where the logic counted 4, so the flip's delay on that plant is not a fixed frame. g at the lock points is now 0.294 to 0.306 at tt, 0.266 to 0.313 at ss_hot and 0.280 to 0.330 at ff_cold, over every N's band 0.226 to 0.347, 0.254 to 0.381 and 0.227 to 0.354, the worst bandwidth 2.046, 2.353 and 2.056 MHz, and cold lock 6.46, 7.40 and 6.14 us (model bench at 1aab471, runs model_tt, model_ss_hot and model_ff_cold, fitted to the schematic with the extracted ring). Relock from the settling runs of the RTL around the fitted model reads 18 cycles at tt and at ff_cold (loop bench at 1aab471, runs loop_tt and loop_ff_cold), and the transistor runs at the new codes read locked_n12 in 12 and 11 cycles, period_excess 8.49 and 22.12 ps, model agreement 7.1 and 6.9% and the reference spur -53.0 and -43.7 dBc. ss_hot's codes did not move, so its loop bench was not run again.

**Relock at ss_hot over 30 cycles with the drawn ring: the attempts.** Each ran the loop bench at ss_hot on the extracted leaves, the relock coming from the settling wakes of the RTL around the fitted model (two-run form). Before the drawing, the schematic ring relocked in 27 cycles there (sign-off run of 51e3b5d). (1) Data pfets at 6 um and one MIM a bit: N = 15 locked at 1.055 V, where g is 0.077, and neither wake relocked within its 30 cycles. (2) vtoi's diodes 1.2 times smaller, so the ring runs 1.2 times the current: N = 15 locks at 0.926 V, and still neither wake relocked (the trim range was re-centred in the same run, above). (3) icp 1.25 times larger: the fast wake relocks in 28 cycles, the slow one (reference 2% faster while parked, so the ring must run up into the flat top of band 0) still does not within 30. The same change brought period_excess at ss_hot from 32.0 back to 19.0 ps and the spur from -45.1 to -50.4 dBc. Listed in signoff/pending.

**Every run twice as costly with the drawn ring.** The clean-clone CI of d14e516 took 3426 s and 330 CPU-minutes against the 200 allowed: the model bench took 1256 to 1550 CPU seconds a corner against 650 to 749 on the schematic. Magic writes every finger of a transistor as a device of its own, so csinv extracted as 18 devices against 4 in its schematic, ring_mux as 52 against 12, and the ring as a whole about four times its schematic's devices, each evaluated at every time step. One 7.5 ns tuning run of band 0 at tt took 6.7 CPU seconds on that extraction and 3.4 with the parallel fingers merged. make layout now writes the same flat extraction with its parallel fingers merged into one device of m = n (whalock/pex.py; drain and source areas summed and shared out, mult = n so that the kit's mismatch is that of n fingers), and both configurations simulate it through `extracted`. Run here on the same machine at tt, the osc bench took 294 CPU seconds against 431 on sign-off's own extraction, with the same range, overlap and drift figures, and the ring bench read 1104.1, 794.7 and 1515.6 MHz against 1104.1, 794.3 and 1515.7 in the sign-off run of d14e516. A first version extracted the cells hierarchically and read 5% more capacitance on dummy_mux (92.4 against 87.5 fF) and 2.7 MHz less at ss_hot; it now flattens each cell first, as sign-off does.

**Operating point of the whole part at ff_cold.** With the drawn ring, every gmin and source stepping of locked_n12's operating point at ff_cold failed, and ngspice went on in its transient operating point, which took about ten minutes a round and three rounds as the co-simulated logic settled (loop bench at ff_cold, two runs stopped after 26 and 28 minutes). The deck had the same .ic as before. With gmin raised from 1e-12 to 1e-10 S, source stepping converges and a 2 ns run of the same deck took 97 CPU seconds. The loop deck sets that gmin at the fast process only, because the other processes converge as they are, and 0.2 nA a device at 1.89 V is nothing to the loop.

## Logic

**lock stayed high for one cycle after a change of N.** The restart to START left the lock flop set for a cycle. Lock is now cleared whenever the next state is not TRACK.

**A restore found the old standby first.** The cocotb restore case returned at the first STANDBY, which is the stale one before the pull-in. The case now waits for PULL and then STANDBY.

**Cold start 40% slow over the 212-cycle budget.** The ring needs vctrl near 1.2 V in band 0, so the pull-in takes longer than the budget's 20 cycles and lock came after 213 cycles. The case now holds lock to the specification's 10 us and checks that the search picks band 0.

**Missing cocotb module passed as a clean run.** The runner raises SystemExit, not an exception, when a test module is missing. The closed-loop runner now catches it and fails the bench.

**trim could change under its own reference edge.** A new trim code leaves on the same rising edge whose reference edge is still inside trim_delay (until 0.52 ns after ref_clk at ff_cold and 0.85 ns at ss_hot, code 31, reference edge bench), and the first SDC let trim change any time after the edge, so a frame could be compared with a mix of two codes. The SDC now holds trim for 1 ns after ref_clk, and the flow puts a delay cell on each trim bit (hold slack 0.078 ns at the fast library). The co-simulated logic of the transistor benches still changes trim 300 ps after ref_clk.

**First flow run stopped on drivers without parasitics.** The flow's SPEF leaves out nets that reach no load (unused half-adder outputs, an unused tie output and the clock tree's dummy loads), and the bench counted all 18 such drivers as missing parasitics. The timing script now lists the drivers whose net has no load, and the bench sets only those aside.

**vctrl ran off at each wake with the gain legs.** With the multiplier's legs and the two-stage dump follower, locked_n12 on transistors never locked at tt: e[k] grew from +287 ps at the launch to +2992 ps and came back only after 15 frames, and at ff_cold it reached +1229 ps (loop runs i_loop_tt and i_loop_ff_cold of 20fb0c5, schematic pump, extracted ring). vctrl rose by 0.11 V while the ring was already fast. The icp node carried the gates of M2, every up leg and M8, about 860 um2 at L = 2 um, charged by the 5 uA that the new vtoi sinks at the bottom of the window, so icp and nbias took about 250 ns to settle after bias_en, against the 60 ns that the wake allows before the pump starts. Meanwhile the follower's output stage, whose sink hangs on nbias, held dump near vdd, and every pulse then shared the steered nodes' charge at dump's voltage onto vctrl. A deck of vtoi, pump and loop capacitor woken as the logic does, with equal edges at the PFD, showed dump at 1.73 V 170 ns after the pump's enable and vctrl 0.11 V up (tt, code 8). vtoi's icp devices are now four times wider, so icp is four times larger, and the pump's mirrors are at L = 1 um: the pfet unit is 5/1 um (20/2 before), the input diode is ten units, so x1 is half of icp, and nbias's diode runs at four times its old current. The icp node then carries about 175 um2 of gate on four times the current, icp settles within 60 ns, nbias within 60 ns and dump within 20 ns of the pump's enable, and vctrl moves by less than 1 mV (same deck). Two other sizings were run on the pump bench: the same pfet units at half the width (x1 the same, twice the overdrive) read pump_mismatch 10.5% at tt and 11.8% at ss_hot at code 15, and the input diode at five units (x1 at 46 uA at 0.9 V, tt, the plan's base current) read 13.7% at ss_hot, both against 10%. The kept sizing reads 5.8, 4.9 and 6.1% (pump bench at tt, ss_hot and ff_cold), with x1 at 24 uA at 0.9 V at tt, about half of the plan's base current, and pump_zero +22.3, -59.8 and +31.8 ps at code 0 and the lowest icp.

**Router stuck on two violations after the GAIN state.** With the gain calibration the synthesized logic grew from 735 cells and 94 flops to 956 and 111, and the die from 148.5 to 165.4 um square at the same 30% utilization. The power grid then had a met4 strap on the core's right edge, whose via pads reach about 1 um past it, and the met3 pin of trim[1] on that edge sat 0.025 um from one of them. The detailed router held two Metal Spacing violations (trim[1] against VDD) from its fourth pass through its twenty-first, and the flow bench timed out at 20 minutes on one core. A 2 um core margin still left three (trim[0], trim[1] and trim[3]). flow/config.mk now sets CORE_MARGIN to 3 um, and the router ends with none (python -m benches.flow on one core, in a copy of b52f61e with that setting).

## Lock flag and output gating

**Lock never rose at ff_cold, and a part without lock clocked the converter through its search (D11, D19).** TRACK counted a frame in window only when inwin and pairwin were both high. The pump balances the PFD pair where its switching charge and up/down mismatch leave it, and in the transistor loop's locked_n12 run at ff_cold that point was +14.7 ps with inwin about 22 ps wide (doc/design_review.rst, D11), so the lock flag never rose although e[k] was locked. After 256 cycles without lock the sequencer went back to START, and because out_en was high in every running state without standby, clk_out carried the preset and the band search. In WAKE out_en was already high while park was, so clk_out also passed one reference pulse a cycle from the parked ring. TRACK now judges a frame on pairwin alone (the mux pair within 50 ps in a frame where the select switched to the reference), and inwin serves PULL only. out_en is high in TRACK without standby and nowhere else. It rises on the edge that enters TRACK, which after a wake is the edge that launches the ring, and falls on the edge that leaves TRACK for START, STANDBY or OFF.

The logic bench checks both in cocotb around the typical model (`signoff sim signoff/whalock.toml logic --corner tt` at cedde22, 21 cases and no failures). With the pump's balance moved to +45 ps, outside the model's 30 ps inwin, lock rises 13 cycles after the launch of a charged restore and stays up for the next 300 cycles, where with the old window it had not risen 40 cycles after the launch. A ring slowed out of its band after lock restarts 260 cycles later and runs START, BAND, PULL, TRIM and GAIN with clk_out closed, and a wake with the reference 2% faster opens clk_out on the launching edge. Note that PULL still needs 8 consecutive inwin. With the same +45 ps balance a cold start timed out three times in PULL and ended with band_fail and no lock (closed_loop.cold_lock at N = 12 on the same commit), so inwin must be wide enough for the pump's worst balance point.
