* ref_gate: the first trimmed reference edge of each frame, for the PFD

.subckt ref_gate ref selb pump_en refg pfd_en vdd vss

* clear pulse about 1 ns after the launch, once the launching edge has passed ref
xdelay  selb clear_start clear_end vdd vss clear_delay
xlate   clear_end clear_endb vdd vss select_inv
xpulse  clear_start clear_endb clearb vdd vss select_nand2
xclear  clearb clear vdd vss select_inv

* a second reference edge in the same frame (a missed injection) finds refg already high
xfirst  vdd ref clear refg refgb vdd vss tspc_dffr

* The PFD is held in reset through the same pulse, so every launch starts it from no output.
* An edge left without its partner in a garbled frame would otherwise pair with the next
* frame's edge and hold up or down for a whole frame.
xhold   pump_en clearb pfd_enb vdd vss select_nand2
xenable pfd_enb pfd_en vdd vss select_inv
.ends ref_gate
