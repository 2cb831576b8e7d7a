* ref_gate: the first trimmed reference edge of each frame, for the PFD

.subckt ref_gate ref selb refg vdd vss

* clear pulse about 1 ns after the launch, once the launching edge has passed ref
xdelay1 selb s1 vdd vdd vdd vdd vdd vdd vss trim_delay
xdelay2 s1   s2 vdd vdd vdd vdd vdd vdd vss trim_delay
xdelay3 s2   s3 vdd vdd vdd vdd vdd vdd vss trim_delay
xdelay4 s3   s4 vss vss vss vss vss vdd vss trim_delay
xlate   s4   s4b vdd vss select_inv
xpulse  s3   s4b clearb vdd vss select_nand2
xclear  clearb clear vdd vss select_inv

* a second reference edge in the same frame (a missed injection) finds refg already high
xfirst  vdd ref clear refg refgb vdd vss tspc_dffr
.ends ref_gate
