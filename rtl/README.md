# Whalock control logic

The logic is a small sequencer (whalock_logic) with its register block (whalock_regs), clocked by the 50 MHz reference clock ref_clk and reset asynchronously by rst_n. Every reference cycle is one frame of the ring, so the detectors give one decision a cycle and all counts below are in reference cycles. The detector inputs (fast, inwin, early) are registered on the falling edge of ref_clk, by which time they have been held for half a cycle. park also changes on the falling edge, so the rising reference edge that follows a release launches the ring. Every other output is a flop on the rising edge, and nothing combinational reaches the analog side.

## Ports

| port | dir | meaning |
|---|---|---|
| ref_clk, rst_n | in | 50 MHz clock, asynchronous active-low reset |
| fast, inwin, early | in | detector decisions |
| reg_we, reg_addr[2:0], reg_wdata[7:0] | in | register write, sampled on the rising edge |
| reg_rdata[7:0] | out | read data for reg_addr (combinational) |
| band[3:0] | out | capacitor bank code, 0 is the fastest band |
| trim[4:0] | out | trim delay code, 16 after reset |
| n[3:0] | out | divide ratio N |
| bias_en, pump_en, preset, park | out | analog controls |
| lock, cal_fail, band_fail, state[2:0] | out | status |

## Registers

| address | name | bits | reset |
|---|---|---|---|
| 0 | CONTROL | 0 enable, 1 standby | 0 |
| 1 | DIVIDE | 3:0 N | 12 |
| 2 | BAND | 4 override, 3:0 band | 0x08 |
| 3 | TRIM | 5 override, 4:0 trim | 0x10 |
| 4 | STATUS (read only) | 0 lock, 1 cal_fail, 2 band_fail, 5:3 state | 0 |

A write to DIVIDE below 10 stores 10, because the counter has no shorter preload. Each code has a single register that both the port and the sequencer write, and reading BAND or TRIM returns the code in use. A write loads the code at once, and with the override set the sequencer leaves the code alone and skips its search. To restore a part, we read BAND and TRIM after a good calibration and later write them back with both overrides set. The codes then count as valid, so enabling with standby = 1 goes straight from OFF to STANDBY.

## Sequence

| state | code | bias_en | pump_en | preset | park | leaves for |
|---|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | 0 | 1 | START on enable, or STANDBY with standby = 1 and valid codes |
| START | 1 | 1 | 0 | 1 | 1 for 2 cycles, then 0 | BAND after 16 cycles (PULL with the band override) |
| BAND | 2 | 1 | 0 | 1 | 0 | PULL after 4 x 5 cycles |
| PULL | 3 | 1 | 1 | 0 | 0 | TRIM after 8 consecutive inwin or the third timeout (TRACK with the trim override) |
| TRIM | 4 | 1 | 1 | 0 | 0 | TRACK after 5 x 28 cycles |
| TRACK | 5 | 1 | 1 | 0 | 0 | STANDBY on standby, START after 256 cycles without lock |
| STANDBY | 6 | 0 | 0 | 0 | 1 | WAKE when standby = 0 |
| WAKE | 7 | 1 | 0 | 0 | 1 for 2 cycles, then 0 | TRACK |

Clearing enable returns every state to OFF on the next rising edge. The codes are kept in OFF and STANDBY.

The band search holds vctrl at the preset with the pump off and looks for the fastest band whose ring is not fast. Each trial waits 2 cycles and then takes a majority of 3 fast decisions. We search the complement of the code (first trial 7), so an all-fast ring ends on band 15 and an all-slow ring on band 0. In PULL a window of 64 cycles without 8 consecutive inwin is a timeout. The first two timeouts step the band by one code, slower when at least 2 of the last 3 decisions were fast and faster otherwise. The third sets band_fail and moves on.

The trim search starts at 16. Each trial waits 20 cycles for the loop to settle and then clears its bit when at least 5 of 8 early decisions are set, so a tie keeps the bit. The result is the highest code that is not early. Ending on code 0 or 31 means the crossing lies outside the range, so cal_fail is set and that end code is kept.

In TRACK, lock rises after 8 consecutive inwin when neither cal_fail nor band_fail is set, and falls after 4 consecutive misses. Every 32 cycles the early decisions are counted, and 24 or more lower the trim by one while 8 or fewer raise it. After 256 cycles in TRACK without lock the part recalibrates from START, which clears cal_fail and band_fail. The fail flags therefore describe the latest calibration.

A cold start takes 16 + 20 + 28 + 140 + 8 = 212 cycles when the pull-in needs 20 cycles.

## Wake timing

WAKE raises bias_en on a rising edge with park still high. Park is released on the falling edge 2.5 cycles later, and pump_en rises on the next rising edge, the one that launches the ring. The first comparison the pump sees is then the first one after the launch. Note that this only holds when pump_en arrives at the PFD after the launching edge on ref_t. The clock-to-output delay of the logic plus its buf_2 must exceed the trim delay at its longest code, or the PFD takes the launch edge without a ring edge and pumps up for a whole frame. The same race applies when pump_en rises on entry to PULL.

## Co-simulation

whalock/cosim.py wraps the compiled logic for ngspice in `.subckt whalock_logic_cosim`, using d_cosim with Icarus (ivlng). Inputs pass through adc_bridge at vdd/2, and outputs leave through dac_bridge with 100 ps edges after a 300 ps clock-to-output delay. reg_rdata stays inside the subcircuit.

```python
from whalock import cosim
program = cosim.compile_logic()  # build/rtl/whalock_logic.vvp, as make rtl
deck_text = cosim.logic_subckt(program, vdd)
```

The subcircuit ports are `cosim.subckt_ports()`:

```
ref_clk rst_n fast inwin early reg_we reg_addr0 reg_addr1 reg_addr2
reg_wdata0 ... reg_wdata7 band0 ... band3 trim0 ... trim4 n0 ... n3
bias_en pump_en preset park lock cal_fail band_fail state0 state1 state2 vdd vss
```

The VPI shim sets every input to 0 before the flops are waiting, so a reset held low from t = 0 is not seen until the first clock edge. A bench should start rst_n high and pull it low after about 1 ns, and the reset values then appear about 0.4 ns later. Holding rst_n low over a full ref_clk cycle also works, but the outputs stay unknown until those edges. Until the first output event every output sits at 0 V, including in the operating point, so park is low there.

## Verification

rtl/whalock_logic_tb.sv drives the logic with a behavioural ring and detectors. It checks the reset values, a cold start to lock within 212 cycles, trim tracking, lock loss and recovery, the STANDBY and WAKE edges, a calibration with early stuck high (cal_fail, no lock, restart after 256 cycles), a pull-in that times out (band_fail) and a wake from restored codes. tests/test_cosim.py runs the logic in ngspice and checks the reset values, a DIVIDE write, and the enable sequence through the register port.

```
.venv/bin/python -m pytest -q tests/test_logic.py tests/test_cosim.py
```
