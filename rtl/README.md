# Whalock control logic

The logic is a small sequencer (whalock_logic) with its register block (whalock_regs), clocked by the 50 MHz reference clock ref_clk and reset asynchronously by rst_n. Every reference cycle is one frame of the ring, so the detectors give one decision a cycle and all counts below are in reference cycles. The detector inputs (fast, inwin, early, pairwin) are registered on the falling edge of ref_clk, by which time they have been held for half a cycle. park and pump_en also change on the falling edge, half a frame away from any comparison. Every other output is a flop on the rising edge, and nothing combinational reaches the analog side.

## Ports

| port | dir | meaning |
|---|---|---|
| ref_clk, rst_n | in | 50 MHz clock, asynchronous active-low reset |
| fast, inwin, early | in | detector decisions |
| pairwin | in | high for a frame in which the select switched to the reference and the ring and dummy mux outputs fell within lock_window's half-width (the specification's 50 ps in the plan; the drawn detector's follows gate delay, see lock_flag in signoff/pending) |
| reg_we, reg_addr[2:0], reg_wdata[7:0] | in | register write, sampled on the rising edge |
| reg_rdata[7:0] | out | read data for reg_addr (combinational) |
| band[3:0] | out | capacitor bank code, 0 is the fastest band |
| trim[4:0] | out | trim delay code, 16 after reset |
| gain[3:0] | out | pump multiplier code, (2 + code) / 5 of the nominal pump current, 3 after reset |
| n[3:0] | out | divide ratio N |
| bias_en, pump_en, preset, park | out | analog controls |
| out_en | out | clock output enable, retimed on the ring inside out_buffer |
| lock, cal_fail, band_fail, state[3:0] | out | status |

## Registers

| address | name | bits | reset |
|---|---|---|---|
| 0 | CONTROL | 0 enable, 1 standby, 2 restore (reads valid), 3 charged (test, reads ready) | 0 |
| 1 | DIVIDE | 3:0 N | 12 |
| 2 | BAND | 4 override, 3:0 band | 0x08 |
| 3 | TRIM | 5 override, 4:0 trim | 0x10 |
| 4 | STATUS (read only) | 0 lock, 1 cal_fail, 2 band_fail, 6:3 state | 0 |
| 5 | REFRESH | 7:0 refresh interval in units of 256 cycles, 0 for none | 0x08 |
| 6 | GAIN | 4 override, 3:0 gain | 0x03 |

A write to DIVIDE below 10 stores 10, because the counter has no shorter preload. Each code has a single register that both the port and the sequencer write, and reading BAND, TRIM or GAIN returns the code in use.

The band, trim and gain codes are valid (CONTROL bit 2 on read) after a calibration that ended without a fail flag, or after a write of CONTROL with the restore bit set. Valid codes let the sequencer skip the band, trim and gain searches, but they stay live: the trim keeps tracking, and a restored band that does not pull in is searched again. A write to DIVIDE that changes N clears the valid flag and returns the gain code to 3, and a running loop then starts again from START. The override bits are for test only. They freeze a code, so the sequencer skips its search and never loads it, and a frozen gain code also stays where it is on a change of N. The charged bit is for test only too: written with restore, it also marks vctrl ready, so a bench that starts vctrl at its lock voltage goes from OFF through STANDBY and WAKE straight into TRACK (CONTROL = 0x0D).

vctrl is ready (CONTROL bit 3 on read) when the loop was parked from TRACK in window and has not been off for longer than a refresh interval since. A restore, a change of N and a new calibration clear it. The two flags are read back from CONTROL, where restore and charged set them, because STATUS has no room beside the four state bits.

To restore a part, we read BAND, TRIM and GAIN after a good calibration and later write them back without the overrides, followed by CONTROL = 0x07 (enable, standby and restore). The part then pulls in with clk_out gated and parks, so the first wake finds a charged loop capacitor. A part restored without its GAIN write runs at the reset gain code 3.

## Sequence

| state | code | bias_en | pump_en | preset | park | out_en | leaves for |
|---|---|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | 0 | 1 | 0 | START on enable, STANDBY with valid codes |
| START | 1 | 1 | 0 | 1 | 1 for 2 cycles, then 0 | 0 | BAND after 16 cycles, PULL with valid codes or the band override |
| BAND | 2 | 1 | 0 | 1 | 0 | 0 | PULL after 4 x 5 cycles |
| PULL | 3 | 1 | 1 | 0 | 0 | 0 | TRIM after 8 consecutive inwin or the third timeout, TRACK with valid codes or the trim override |
| TRIM | 4 | 1 | 1 | 0 | 0 | 0 | GAIN after 5 x 28 cycles, TRACK after 6 x 28 with an end code, with a null less than 4 codes from an end, a fail flag or the gain override |
| GAIN | 8 | 1 | 1 | 0 | 0 | 0 | TRACK after 4 x 23 cycles, or 5 x 23 when the search ends on code 0 |
| TRACK | 5 | 1 | 1 | 0 | 0 | 1 unless standby | STANDBY on standby once in window, START after 256 cycles without lock |
| STANDBY | 6 | 0 | 0 | 0 | 1 | 0 | WAKE on a wake or a refresh, START when vctrl is not ready |
| WAKE | 7 | 1 | 0 | 0 | 1 for 2 cycles, then 0 | 0 | TRACK after 3 cycles, on the edge that launches the ring |

GAIN takes code 8, so the other states keep the codes they had with a three-bit state. Clearing enable returns every state to OFF on the next rising edge. The codes are kept in OFF and STANDBY.

clk_out runs in TRACK only. out_en rises on the rising edge that enters TRACK and falls on the one that leaves it, for STANDBY, for START after 256 cycles without lock or a change of N, and for OFF. A searching ring therefore never clocks the converter, and neither does a parked one, which passes one reference pulse a cycle. In TRACK out_en is also held low while standby is set, which is how a refresh and a pull-in before standby run with clk_out gated. Note that TRACK keeps out_en high while it waits for lock, including the 256 cycles before a restart.

The band search holds vctrl at the preset with the pump off and looks for the fastest band whose ring is not fast. Each trial waits 2 cycles and then takes a majority of 3 fast decisions. We search the complement of the code (first trial 7), so an all-fast ring ends on band 15 and an all-slow ring on band 0. In PULL a window of 64 cycles without 8 consecutive inwin is a timeout. The first two timeouts step the band by one code, slower when at least 2 of the last 3 decisions were fast and faster otherwise. The third sets band_fail and moves on. With valid codes the first timeout clears them and the part starts again with a full search.

Every calibration that runs the searches first returns the gain code to 3 at the end of START, so the band search, the pull-in and the trim search always run at the nominal pump current. The trim search starts at 16. Each trial waits 20 cycles for the loop to settle and then clears its bit when at least 5 of 8 early decisions are set, so a tie keeps the bit. The result is the highest code that is not early. A result of 0 or 31 gets one more trial of 28 cycles on that code, because the search never tries code 0 and the crossing may lie between 0 and 1. cal_fail is set only when that trial points out of range by a clear majority, that is at least 5 early decisions at code 0 or at most 3 at code 31.

## Gain calibration

The loop gain g of p[k+1] = (1 - g) p[k] spreads over the corners and bands far wider than the 0.18 to 0.44 that the loop needs, so GAIN sets the pump multiplier from a measured step response. We step the trim code, which moves only the reference edge at the PFD, from 10 codes above the null c of the trim search to 4 codes below it. The ring's last-cycle error then moves from 10 codes on one side of eldet's crossing to 4 on the other, as (1 - g)^k, and early falls in the frame where 14 (1 - g)^k drops under 4, after k = ln 3.5 / -ln(1 - g) frames (3.8 at g = 0.28, whalock.gain.frames_to_flip). The count depends only on a ratio of trim steps, not on a window width or on the pump's balance point, and it uses the detector that TRACK already relies on.

Each trial loads the far code c + 10 and waits 16 cycles for the loop to settle there, then loads the near code c - 4 and counts, over the next 6 frames, those before the first frame without early. Frame k after the step is decided while the step counter reads k + 1, because eldet's decision reaches the falling-edge flop one cycle after the comparison. A trial therefore takes 16 + 7 = 23 cycles. The search is binary from code 8 down to bit 0 and keeps a bit when its trial still counts at least 4 frames, so the result is the highest code whose g is at or below about 0.34. Because one code step changes the pump current by at most 3/2, the next code up is above 0.34, and the result lies between 0.22 and 0.34, that is at 4 or 5 frames. The far step is 10 codes rather than the 12 we started with, because on the fitted plant the bias pole and the pulse slope delay eldet's flip by about a frame, and a count of 4 after 16 codes left g up to 0.41 at the lock points at tt (doc/failures.md, Loop gain).

| trim null c | far code | near code | flip that ends the count |
|---|---|---|---|
| 4 to 21 | c + 10 | c - 4 | early falls |
| 22 to 27 | c - 10 | c + 4 | early rises |
| 0 to 3, 28 to 31 | no trial | no trial | GAIN is skipped and the gain code stays |

An end code needs a check of its own. A search that clears every bit ends with one more trial on code 0, and cal_fail is set when that trial still counts fewer than 4 frames (g above the window at the smallest multiplier). A search that keeps every bit has just run its trial on code 15, and cal_fail is set when it counted all 6 frames without a flip (g below the window at the largest multiplier). After the last trial the trim returns to c and the sequencer enters TRACK, where lock follows within about 8 frames.

We kept the plan's measurement. The PFD's own decisions give no flip in a first-order decay, and inwin would tie the count to the window width, which moves with the corner (22 ps at ff_cold against 30 ps typical). A trim null less than 4 codes from an end leaves no room for the step on either side. The calibration is then left out rather than run with the near code clamped, because a null at code 0 would leave less than a code of remaining step and more than double the count for the same g. The trim search runs at x1 whatever the corner's g. With the typical model's pulse charge scaled by 0.2, so that g is 0.081 at x1 and N = 12, it still found code 17 as at the typical g, and the gain search ended on code 15 (closed_loop.cold_lock around the model at 41e0d28).

In TRACK a frame is in window when pairwin is high, that is when the mux pair fell within lock_window's half-width in a frame where the select switched to the reference, which stands for the specification's lock. inwin serves PULL only. The pump balances the PFD pair where its switching charge and mismatch leave it, which at ff_cold lay outside inwin, so a window that also asked for inwin never flagged a loop that was locked (doc/failures.md, Lock flag and output gating). PULL still needs 8 consecutive inwin, so inwin must hold the pump's worst balance point. A ring that misses its injection relaunches with the same edges on both mux outputs, and pairwin drops while the PFD pair still looks clean. Lock rises after 8 consecutive frames in window when the codes are valid (or the trim is overridden) and neither fail flag is set, and falls after 4 consecutive misses. Every 32 cycles the early decisions are counted, and 24 or more lower the trim by one while 8 or fewer raise it. After 256 cycles in TRACK without lock the part recalibrates from START with clk_out gated, which clears the valid codes, cal_fail and band_fail. The fail flags therefore describe the latest calibration.

A cold start takes 16 + 20 + 28 + 140 + 92 + 8 = 304 cycles when the pull-in needs 20 cycles, and 23 more when the gain search ends on code 0. The logic bench measured 289, 290 and 297 cycles at N = 10, 12 and 15, and 311 cycles for a ring 40% slow, against the 500 cycles of 10 us (cocotb around whalock.model with its typical parameters, `signoff sim signoff/whalock.toml logic` at 1aab471). The typical model's g at the lock point is 0.51, 0.41 and 0.25 at x1 for N = 10, 12 and 15, and the calibration set codes 1, 1 and 4, where it reads 0.306, 0.243 and 0.300. At N = 12 code 2 (0.325) counted 4 frames with the 16-code swing and counts 3 with the 14-code one.

## Standby and refresh

With standby set, TRACK parks the loop once four consecutive frames are in window, which from lock is the next edge. STANDBY then counts cycles, and every refresh interval it wakes the loop through WAKE into TRACK with out_en low, tracks until four consecutive frames are in window and parks again. A refresh that is still out of window after 64 cycles starts again from START. Clearing standby during a refresh opens out_en at the next edge, and the loop stays in TRACK.

A standby that was not entered from TRACK has no ready vctrl, for example after a restore or after enable was cleared for longer than one interval. STANDBY then goes straight to START, which presets vctrl, skips the band search with valid codes and pulls in on the PFD pair before it parks. Note that a wake during that pull-in goes on to lock from where it is, never from the stale voltage.

The reset value of REFRESH is 8, about 41 us. The interval is set from vctrl's leakage at the fast process, 125 C and 1.89 V, where it must keep the ring within 1% of frequency. The leak bench (benches/leak.py) measures that leakage with the drawn ring extracted and every other block on its schematic (figures below from the clean-clone CI run of 57ab6ee), and reads the reset value from whalock_regs, and its row standby_refresh holds the reset interval under the longest allowed one at every corner at 125 C.

| crossing | worst leak | longest interval | largest code |
|---|---|---|---|
| ff, 125 C, 1.89 V | 0.27 mV/us at 0.9 V | 175 us | 34 |
| tt, 125 C, 1.8 V | 0.10 mV/us at 0.6 V | 175 us | 34 |
| ss, 125 C, 1.71 V | 0.050 mV/us at 0.6 V | 199 us | 38 |

A new code must stay at or below the first row's.

## Timing

The trim and gain codes change on the rising edge, while the comparison that ends the frame may still be pumping. The gain code changes only at the start of a gain trial and on the way into TRACK, each time together with a trim step of 4 to 14 codes, so a pulse that sees two multipliers only disturbs a frame that the loop then settles from.

A wake raises bias_en on a rising edge with park still high. Park is released on the falling edge 2.5 cycles later, and the next rising edge launches the ring, enters TRACK and raises out_en. pump_en rises on the falling edge after the launch, so the first comparison the pump sees is the first one after the launch. Because pump_en comes half a frame after the launching edge, it no longer races the trimmed reference at the PFD. The same holds for the entry to PULL. The table gives the events after the rising edge on which the state becomes WAKE (edge w).

| event | edge | time after edge w |
|---|---|---|
| state WAKE, bias_en high, park and out_en held | rising edge w | 0 |
| park low | falling edge w + 2 | 50 ns |
| ring launched, state TRACK, out_en high | rising edge w + 3 | 60 ns |
| pump_en high | falling edge w + 3 | 70 ns |

out_en is retimed on the ring inside out_buffer, so clk_out opens on a whole pulse of the launched ring, never on a reference pulse that passes the parked one.

Entering standby from TRACK turns the loop off in three steps, so that the PFD pulse of the last comparison ends before the pump is cut. The table gives the events after the rising edge on which the state becomes STANDBY (edge k), at 50 MHz.

| event | edge | time after edge k |
|---|---|---|
| state STANDBY, lock low, out_en low | rising edge k | 0 |
| pump_en low | falling edge k | 10 ns |
| park high | falling edge k + 1 | 30 ns |
| bias_en low | rising edge k + 2 | 40 ns |

The comparison that ends frame k - 1 starts at edge k. Its pulse lasts the phase error plus the PFD reset delay, well under a nanosecond in lock and never more than the 10 ns to the falling edge. The ring runs on for one frame with the pump off and parks in the low half of frame k + 1, and the bias stays up until it has parked. Clearing enable follows the same steps.

## Co-simulation

whalock/cosim.py wraps the compiled logic for ngspice in `.subckt whalock_logic_cosim`, using d_cosim with Icarus (ivlng). Inputs pass through adc_bridge at vdd/2, and outputs leave through dac_bridge with 100 ps edges after a 300 ps clock-to-output delay. reg_rdata stays inside the subcircuit. spice/whalock.spice drives every logic output that reaches the core through a kit sky130_fd_sc_hd__buf_2, out_en included.

```python
from whalock import cosim
program = cosim.compile_logic()  # build/rtl/whalock_logic.vvp, as make rtl
deck_text = cosim.logic_subckt(program, vdd)
```

The subcircuit ports are `cosim.subckt_ports()`:

```
ref_clk rst_n fast inwin early pairwin reg_we reg_addr0 reg_addr1 reg_addr2
reg_wdata0 ... reg_wdata7 band0 ... band3 trim0 ... trim4 gain0 ... gain3 n0 ... n3
bias_en pump_en preset park out_en lock cal_fail band_fail state0 ... state3 vdd vss
```

The VPI shim sets every input to 0 before the flops are waiting, so a reset held low from t = 0 is not seen until the first clock edge. A bench should start rst_n high and pull it low after about 1 ns, and the reset values then appear about 0.4 ns later. Until the first output event every output sits at 0 V, including in the operating point, so park is low there.

## Verification

rtl/whalock_logic_tb.sv drives the logic with a behavioural ring and detectors. It counts the output bits still unknown after each reset (reset_unknowns) and checks a cold start, trim tracking, loss of lock on both pairs and on pairwin alone, lock held and regained with inwin low, the standby entry and wake edges, refresh and a wake during a refresh, the end-code trial at 0 and 31, a restart after 256 cycles without lock, band_fail, restore with a right and a wrong band and with a gain code, the trim and gain overrides, a change of N and a part left off for longer than an interval. Every cycle it checks that out_en is high exactly in TRACK without standby and never while park is high. In GAIN its ring lags the trim code by a loop gain set per case, and the cases cover the search in both step directions and at both ends of the multiplier, with and without cal_fail.

benches/logic_cases.py closes the logic around whalock.model's Plant in cocotb (see whalock/closed_loop.py), one case a test: cold lock at N = 10, 12 and 15 with the calibrated g in window, the gain search ending on code 15 and on code 0 with g in window and with cal_fail where it cannot be, the gain override, a restore of the gain code, a band step on a PULL timeout, a calibration that cannot succeed, a trim crossing at code 0, standby with a refresh and a wake, a restore with vctrl at 0 V, a change of N, enable cleared mid-search, loss of lock with the ring held 5% slow, a cold start 40% slow, a part slowed out of its band that restarts and searches again with clk_out gated until TRACK, a pump that balances the PFD pair 45 ps off centre (outside inwin) with lock still rising on pairwin, and a wake with the reference 2% faster in which clk_out opens with the launch. In these last three every frame with clk_out open must hold exactly N cycles.

The logic bench (benches/logic.py) runs both in Icarus and the logic's outputs through the kit buffers in ngspice after reset. It prints reset_unknowns and failures (failed cocotb cases) with the testbench's own failed checks and its CPU time.

```
signoff sim signoff/whalock.toml logic
.venv/bin/python -m pytest -q tests/test_logic.py tests/test_cosim.py
```

tests/faults/trim_step_sign.patch turns the trim step in TRACK the wrong way, and the logic bench must then report failures.
