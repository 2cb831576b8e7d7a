# Ring layout

The ring's four leaf cells are drawn by one Magic script, `layout/ring.tcl`. Every transistor is a cell of the PDK's own MOSFET generator (sky130A's Magic setup), placed by hand, and the bank's MIM capacitors are painted directly. The wiring is straight metal, with source and drain strips joined on metal 2, vertical joins on metal 3 and the longer control routes of the mux on metal 4. `make layout` draws the cells, runs Magic's full DRC, compares each leaf with its schematic in netgen, and writes GDS and extraction output to `build/layout`.

![Assembled ring](ring_layout.png)

The picture shows `whalock_ring`, which places the leaves as `spice/ring.spice` wires them. The ring is folded into two rows. The top row holds the mux, bank 0, stage 1, bank 1 and stage 2. The middle row runs back from bank 2 to bank 4. The dummy mux, its bank and the dummy stage sit in the bottom row. Each bank's node bar crosses the bank on metal 4 at the height of the stage pins, so the bank is the wire from one stage's output to the next stage's input. vbp and vbn run along the rows on metal 5, and the band bits run on metal 2 under the stages. The assembly is checked against `ring.spice` without its bias block and is used only for this picture and for the wire capacitance between cells. Sign-off extracts the leaves.

## Cells

| Cell | Size (um) | Magic DRC (full) | LVS |
|---|---|---|---|
| csinv | 8.60 x 22.47 | 0 errors | match |
| ring_mux | 18.50 x 32.69 | 0 errors | match |
| dummy_mux | 18.50 x 32.69 | 0 errors | match |
| cap_bank | 11.45 x 22.84 | 0 errors | match |
| whalock_ring | 81.45 x 94.95 | 0 errors | match (ring.spice without vtoi) |

A stage is one column, with the starving pfet at the top, then the data pfet, the data nfet and the starving nfet. Wide devices are drawn as fingers, and the schematics give the drawn finger count with the same total width (csinv M1 nf=10, M2 nf=2, M4 nf=5, and likewise in both muxes). The mux places its ring branch and its reference branch side by side and shares the out node between them. The reference branch's own sink is twice the ring branch's (nf=10), so that an injected edge leaves r0 as a natural edge does. The wire-load capacitors of csinv, ring_mux and dummy_mux are gone from the schematics, because extraction now gives the real wiring.

The data pfets (csinv M2, M3 and M7 of both muxes) are W = 6 um, L = 0.35 um, two fingers of 3 um. The next stage's data pfet gate is most of a ring node's fixed load, and at 12 um the drawn ring could not reach 750 MHz at ss_hot. With two fingers the drain on out is the single middle strip.

## Capacitor bank

cap_bank has one MIM capacitor and one switch for each bit. Bit 0 keeps the 1.5 um square unit. The other sides are chosen on the 5 nm grid from the kit model's area and perimeter terms (2.0 fF/um2 and 0.19 fF/um at the typical corner, on a side 25 nm smaller than drawn), and each switch is an nfet_01v8 of 0.42 um times 2^k, so that Ron x C is the same for every bit.

| Bit | MIM side (um) | Model C, tt (fF) | Switch W (um) | Fingers |
|---|---|---|---|---|
| 0 | 1.5 | 5.47 | 0.42 | 1 |
| 1 | 2.145 | 10.60 | 0.84 | 1 |
| 2 | 3.06 | 20.73 | 1.68 | 2 |
| 3 | 4.395 | 41.51 | 3.36 | 2 |

Bits 1 to 3 are a little under 2, 4 and 8 times bit 0 in the model (1.94, 3.79 and 7.59). With a bit off, its plate side (bottom plate, drain and their wiring) sits in series with its MIM, and the weight that the bank bench measures is close to the MIM's capacitance less that plate side, which is a larger share of the small bits. Sized to exact binary model values (2.18, 3.15 and 4.515 um), the extracted bank read weight errors of 4.6% at tt, 1.5% at ss_hot and 11.2% at ff_cold. The sides in the table were then scaled by the weights measured at tt, which centres the spread that the kit's perimeter term adds between its cap_high and cap_low corners.

The node bar runs on metal 4 across the bank at the height of the stage pins. Bit 3's MIM sits above it and bits 2, 1 and 0 sit below it, bottoms in line, and every top plate meets the bar through a short metal 4 stub. With every bit off the ring node sees each plate side in full, so the plate side is kept small. The bottom plate is metal 3 at the minimum surround of 0.14 um (capm.3) and, unlike the generator's MIM, has no via up to metal 4. Each switch sits directly beyond its plate, and its drain goes up to the plate through one via stack and a short metal 3 tab. The sources and the guard rings reach vss through a metal 2 line under the switches, so no vss metal runs along a plate edge. The two-finger switches share their drain strip, which halves the drain junction. Magic's full DRC and the kit's KLayout deck (sky130A_mr.drc with its feol, beol and offgrid parts) both pass on the painted MIMs.

Bank bench (`signoff sim signoff/whalock.toml bank`, one MIM per bit, extracted layout):

| Corner | c_off_ff | unit_ff | weight_error_pct (at most 10) |
|---|---|---|---|
| tt | 10.12 | 4.90 | 0.36 |
| ss_hot | 10.99 | 5.75 | 6.47 |
| ff_cold | 9.50 | 4.12 | 6.41 |

On the schematic the bank reads c_off_ff = 4.39 and a weight error of 3.3% at tt. Of the 10.1 fF extracted at tt, 4.2 fF is the four plate nets to vss, about half of it the edges of the metal 3 plates and the rest the drains and their tabs, and 1.6 fF is the node bar and its stubs. The unit array of before read 17.3 fF.

## Special cases

ring_mux M9 (W = 3 um, L = 0.15 um, nf = 2) and the two-finger bank switches are too short for gate contacts on one side, so the generator places them on alternate sides. We join the two with a metal 1 loop around one end of the device. In the bank switches the loop takes the side where the guard ring has no metal 1, and the ring is tied on the other side.

The bank's vss link to the row rail runs in the gap before the bank. Metal 3 must keep 1.34 um from any capm it does not surround (capm.11), and inside the bank it could not. The same rule sets the 1.48 um between the capm edges of different bits.

## Wire capacitance between cells

Magic extracts the assembly hierarchically, so the top cell's capacitors are those of the wires between cells and of their coupling to the cells. The table gives each net's total from `build/layout/whalock_ring.cap.spice`. Everything inside a leaf is already in the leaf's own extraction.

| Net | Wire capacitance (fF) |
|---|---|
| r0 | 0.47 |
| r1 | 0.55 |
| r2 | 3.42 |
| r3 | 0.55 |
| r4 | 5.57 |
| d0 | 0.46 |
| vbp | 21.40 |
| vbn | 22.22 |

r2 and r4 carry the two turns of the folded ring, and r4 also goes down to the dummy row. The middle row is shorter than the top row by the width of the mux less a bank, and r2 crosses that difference on its way to bank 2. vbp and vbn are mostly the wide metal 5 lines.

## Extracted netlist

Benches simulate `build/layout/CELL.pex.spice`. layout/ring.tcl flattens each leaf and extracts it with every capacitance (cthresh 0, no resistance), as sign-off extracts it, and whalock/pex.py merges the fingers that share all four nets, the model, w and l into one device with m and mult equal to the finger count, their drain and source areas and perimeters summed and shared out evenly. Capacitors are kept as extracted, and the ports take the schematic's order. csinv goes from 18 devices to 4, ring_mux from 52 to 12, dummy_mux from 37 to 10 and cap_bank from 6 transistors to 4. Each cell's capacitance is within 0.3% of sign-off's own extraction (csinv 34.67 against 34.73 fF, ring_mux 107.23 against 106.96, dummy_mux 87.53 against 87.54, cap_bank 19.12 against 19.13). Sign-off takes the netlist through each cell's `extracted` key after matching it to the schematic.

## Speed

Every bench of the sign-off runs the ring with csinv, ring_mux, dummy_mux and cap_bank extracted from their layouts, while vtoi and the logic stay schematic and the wiring between cells stands at the level above (spice/ring.spice, from the table above). The figures below are from the osc bench in the sign-off run of a clean-clone CI of d14e516, after vtoi's diodes were made 1.2 times smaller so that the starve devices carry 1.2 times the current (doc/failures.md). Every osc row of the specification holds at the three corners.

| Figure | ss_hot | tt | ff_cold |
|---|---|---|---|
| f_low_mhz (at most 500) | 211.2 | 273.8 | 366.4 |
| f_high_mhz (at least 750) | 804.1 | 1114.9 | 1524.6 |
| overlap_min_pct (at least 5) | 24.06 | 43.38 | 63.06 |
| drift_margin_pct (at least 4) | 7.21 | 9.44 | 12.96 |
| g_min | 0.103 | 0.181 | 0.324 |
| g_max | 0.261 | 0.460 | 0.771 |
| ring_power_mw | 1.718 | 2.936 | 1.822 |

The ring bench of the drawn block (signoff/whalock_ring.toml, same run) gives f_high_mhz = 794.3 at ss_hot, 1104.1 at tt and 1515.7 at ff_cold, against 750 for drawn_range_high. Before the data pfets and the bank were resized, the osc bench gave 616.1 MHz at ss_hot on the extracted leaves.

Most of what is left is still the bank. Its off-state load is 10.1 fF extracted against 4.4 fF on the schematic at tt, because the MIM model carries no bottom plate to the substrate. In csinv the in and out wiring still couples between the interleaved fingers of the data pfet, now two fingers instead of four.

## Faults

`tests/faults/ring_missing_contact.patch` removes the via that joins csinv's pfet drains to its out wire. Netgen and `signoff extract` both report the mismatch, and `make layout` fails. `tests/faults/swapped_cap_bank_weight.patch` swaps b2 and b3 at the switches of bits 2 and 3 in the schematic and in the layout alike, so the layout still matches and the bank bench reads a weight error of 99.9% at tt.
