* ref_gate: the first trimmed reference edge of each frame, for the PFD

.subckt ref_gate ref selb refg vdd vss

* clear pulse about 1 ns after the launch, once the launching edge has passed ref
xdelay  selb clear_start clear_end vdd vss clear_delay
xlate   clear_end clear_endb vdd vss select_inv
xpulse  clear_start clear_endb clearb vdd vss select_nand2
xclear  clearb clear vdd vss select_inv

* a second reference edge in the same frame (a missed injection) finds refg already high
xfirst  vdd ref clear refg refgb vdd vss tspc_dffr
.ends ref_gate
