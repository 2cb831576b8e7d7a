# Crossings

The sign-off corners are tt, ss_hot and ff_cold. The specification's ranges (1.71 to 1.89 V, -40 to 125 C, and resistors and capacitors that move apart from the transistors) also allow the crossings below, so each block's shortest bench was run once at each of them, outside CI. The corners are in benches/crossings.toml, which includes the sign-off configuration and adds only corners, and `make crossings` runs the whole set (`--samples 2` for the eldet bench).

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| ss_passives_low | ss | 1.71 V | 125 C | low |
| ff_passives_high | ff | 1.89 V | -40 C | high |

## Results

Every figure is from the schematic, by `signoff sim benches/crossings.toml BENCH --corner CROSSING`, on the design as committed with these fixes, except where a paragraph below says otherwise.

| bench | row | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| pump | pump_mismatch (%) | 4.71 | 6.24 | 6.39 | 2.89 |
| pump | pump_zero (ps, worst over vctrl at 10 uA) | +17.7 | -15.6 | +6.2 | -4.0 |
| counter | counter_count | 0 | 0 | 0 | 0 |
| buffers | out_gate | 0 | 0 | 0 | 0 |
| select | select_count, select_runts, select_gate | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| eldet | eldet_offset (ps, worse of 2 samples) | 2.08 | 3.26 | 2.25 | 2.33 |
| osc | range_low, range_high (MHz) | 123.1, 960.8 | 362.7, 1034 | 275.7, 854.8 | 202.7, 1292.8 |
| osc | band_overlap (%) | 114.7 | 37.3 | 44.1 | 101.7 |
| osc | drift_margin (%) | 19.4 | 8.2 | 10.4 | 13.8 |
| osc | loop_gain_low, loop_gain_high | 0.188, 0.250 | 0.234, 0.525 | 0.177, 0.366 | 0.319, 0.498 |
| osc | bias_settling (ns) | 2.32 | 2.78 | 2.88 | 2.24 |

The loop-gain, bias-settling and pump_zero misses are the same ones that stand at the sign-off corners and are listed in signoff/pending. The pump rows come from a run after the balance capacitor on down_drain was added. The osc runs at ff_hot_low, ss_passives_low and ff_passives_high were made before the eldet and select changes below, which do not touch the oscillator. Every run in the table except the pump's was made before ring_mux's reference branch got its own source and sink (the frame-pattern repair). That repair adds one gate to each bias line and moved bias_settling at tt from 2.52 to 2.74 ns. At ss_cold the select, eldet and osc benches were run again on the design with that repair: the select rows stay at 0, eldet_offset is 2.08 ps, the osc rows are within 0.5% of the table and bias_settling is 2.54 ns. The other three crossings were not rerun after it. None of the crossings was rerun after ring_mux's reference sink was doubled and the skew chain cut to two inverters.

## What broke, and the fixes

**Pump at ss_cold.** The DC sweep of the pump bench found a false solution with the preset divider's switch-resistor node at -158 V and 11.8 mA through an off pump. The node joined only a resistor and one switch, so its only junction faced one way. The preset switches are now transmission gates on the vctrl side of the resistors, so each node has both an n and a p junction. Row pump_mismatch_cold keeps the case in CI (the pump bench at -40 C at every corner). An off pump still showed a 12.8 uA point at 1.1 V at ff_passives_high in the bench's off-current figure, which no row uses and the leak bench measures properly.

**Select at ss_cold.** The bench's first guess of vctrl assumes a tuning slope of 0.3 /V, but at ss and -40 C the slope near 0.9 V is about 1.3 /V, so the guess fell to 0.6 V where the ring runs at 350 MHz. The calibration now takes one secant step when the first trial lands more than 5% off, and the slow band's free run is 40 ns long. The select passes at every crossing.

**eldet at ss_cold.** The detector stayed armed after its window: the disarm stack (two 0.84 um PFETs in series) pulled armn only to 1.15 V against the keeper before the next rising edge of a and b, so a fall outside the window overwrote early. The disarm devices are now 1.68 um.

**lock_window at ss_cold.** In mismatch sample 2 a missed injection read fast, because the capture latches lost to their keepers at 1.71 V and -40 C (z0 stalled at 0.94 V). The six capture keepers are now L = 2 um. With both fixes the eldet bench passes both samples at every crossing, and at tt and ff_cold its lockwin and pairwin figures are unchanged. The same sizes also pass ss_cold at 1.62 V, below the specified supply.

**osc and eldet run windows.** Slow and cold runs at about half the speed of the bound that sizes the osc bench's tuning plateaus at low vctrl, and ff_passives_high's band 15 was slower than the eldet bench's ring window for ff. Both windows were widened for those cases only, so the runs in CI keep their length.
