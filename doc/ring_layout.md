# Ring layout

The ring's four leaf cells are drawn by one Magic script, `layout/ring.tcl`, from the PDK's own device generators (the MOSFET and MIM generators of sky130A's Magic setup). Every transistor is a generator cell placed by hand. The wiring is straight metal, with source and drain strips joined on metal 2, vertical joins on metal 3 and the longer control routes of the mux on metal 4. `make layout` draws the cells, runs Magic's full DRC, compares each leaf with its schematic in netgen, and writes GDS and extraction output to `build/layout`.

![Assembled ring](ring_layout.png)

The picture shows `whalock_ring`, which places the leaves as `spice/ring.spice` wires them. The ring is folded into two rows. The top row holds the mux, bank 0, stage 1, bank 1 and stage 2. The middle row runs back from bank 2 to bank 4. The dummy mux, its bank and the dummy stage sit in the bottom row. Each bank's node bar crosses the bank on metal 4 at the height of the stage pins, so the bank is the wire from one stage's output to the next stage's input. vbp and vbn run along the rows on metal 5, and the band bits run on metal 2 under the stages. The assembly is checked against `ring.spice` without its bias block and is used only for this picture and for the wire capacitance between cells. Sign-off extracts the leaves.

## Cells

| Cell | Size (um) | Magic DRC (full) | LVS |
|---|---|---|---|
| csinv | 8.60 x 22.47 | 0 errors | match |
| ring_mux | 18.50 x 32.69 | 0 errors | match |
| dummy_mux | 18.50 x 32.69 | 0 errors | match |
| cap_bank | 18.10 x 21.98 | 0 errors | match |
| whalock_ring | 94.75 x 94.95 | 0 errors | match (ring.spice without vtoi) |

A stage is one column, with the starving pfet at the top, then the data pfet, the data nfet and the starving nfet. Wide devices are drawn as fingers, and the schematics give the drawn finger count with the same total width (csinv M1 nf=10, M2 nf=4, M4 nf=5, and likewise in both muxes). The mux places its ring branch and its reference branch side by side and shares the out node between them. The wire-load capacitors of csinv, ring_mux and dummy_mux are gone from the schematics, because extraction now gives the real wiring.

In cap_bank, bit 3's eight units sit above the node bar and bits 2, 1 and 0 below it. Each bit's switches sit beyond its own units, and each switch has its own guard ring, so every `mult` device of the schematic is a device of its own in the layout too.

## Special cases

The MIM units are 1.5 um square, as in the schematic. The generator's own parameter check raises any side below 2 um to 2 um, although Magic's DRC allows 1 um (capm.1), so the script calls the generator's draw procedure directly through `magic::gencell_makecell`. The units keep the generator's geometry.

ring_mux M9 (W = 3 um, L = 0.15 um, nf = 2) is too short for gate contacts on one side, so the generator places them on alternate sides. We join the two with a metal 1 loop around the device's left end.

The bank's vss link to the row rail runs in the gap before the bank. Metal 3 must keep 1.34 um from any capm it does not surround (capm.11), and inside the bank it could not.

## Wire capacitance between cells

Magic extracts the assembly hierarchically, so the top cell's capacitors are those of the wires between cells and of their coupling to the cells. The table gives each net's total from `build/layout/whalock_ring.cap.spice`. Everything inside a leaf is already in the leaf's own extraction.

| Net | Wire capacitance (fF) |
|---|---|
| r0 | 0.75 |
| r1 | 0.85 |
| r2 | 2.47 |
| r3 | 0.85 |
| r4 | 4.74 |
| d0 | 0.73 |
| vbp | 32.11 |
| vbn | 31.42 |

r2 and r4 carry the two turns of the folded ring, and r4 also goes down to the dummy row. vbp and vbn are mostly the wide metal 5 lines.

## Speed

The drawn ring is much slower than its schematic. The osc bench at ss_hot, with csinv, ring_mux, dummy_mux and cap_bank extracted by signoff from their layouts (vtoi and the logic still schematic, no wires between cells), gives f_high_mhz = 616.1 against 811.6 MHz on the schematic. That is below the 750 MHz of range_high, so N = 15 lies above band 0 at that corner.

Most of the loss is in the bank. With every bit off, cap_bank loads its node with 17.3 fF in the bank bench at tt (extracted) against 5.6 fF on the schematic. The MIM units' bottom plates alone add about 0.38 fF each to the substrate, which the capacitor model does not carry, and the switch rows, the plate drops and the node bar add the rest. The bank bench's weight error is 4.96% at tt (extracted), within its 10% limit. In csinv, the in and out wiring adds about 6.8 fF on the two nodes, 1.7 fF of it between the interleaved fingers of the data pfet.

## Faults

`tests/faults/ring_missing_contact.patch` removes the via that joins csinv's pfet drains to its out wire. Netgen and `signoff extract` both report the mismatch, and `make layout` fails. `tests/faults/swapped_cap_bank_weight.patch` swaps b2 and b3 at the bank's switches in the schematic and in the layout alike, so the layout still matches and the bank bench sees the swapped weights.
