* Whalock noise: the ring's impulse sensitivity at 600 MHz and device noise at the bias points of its cycle

.include $ROOT/spice/ring.spice
.include $ROOT/spice/select.spice

* supplies, the ring on its own
vring vdd_ring 0 {vdd}
vlogic vdd 0 {vdd}

* logic levels through the kit buffer; sel and selb open the ring for the small-signal runs
vsel_in sel_in 0 0
vselb_in selb_in 0 {vdd}
vref_in ref_in 0 {vdd}
vhigh_in high_in 0 {vdd}
vlow_in low_in 0 0
vb0_in b0_in 0 0
vb1_in b1_in 0 0
vb2_in b2_in 0 0
vb3_in b3_in 0 0
xbuf_sel sel_in 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbuf_selb selb_in 0 0 vdd vdd selb sky130_fd_sc_hd__buf_2
xbuf_ref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbuf_high high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xbuf_low low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbuf_path_high high_in 0 0 vdd vdd path_high sky130_fd_sc_hd__buf_2
xbuf_path_low low_in 0 0 vdd vdd path_low sky130_fd_sc_hd__buf_2
xbuf_b0 b0_in 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf_b1 b1_in 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf_b2 b2_in 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf_b3 b3_in 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2

* vctrl from a source on the loop capacitor. The pump is idle in the transient runs; its inputs
* turn both sources on for .noise, as in the PFD's reset overlap, or one at a time for its current.
vvctrl vctrl 0 dc 0.65 ac 1
xloop vctrl 0 loop_cap
vup_in up_in 0 0
vupb_in upb_in 0 {vdd}
vdn_in dn_in 0 0
vdnb_in dnb_in 0 {vdd}
xbuf_up up_in 0 0 vdd vdd pump_up sky130_fd_sc_hd__buf_2
xbuf_upb upb_in 0 0 vdd vdd pump_upb sky130_fd_sc_hd__buf_2
xbuf_dn dn_in 0 0 vdd vdd pump_dn sky130_fd_sc_hd__buf_2
xbuf_dnb dnb_in 0 0 vdd vdd pump_dnb sky130_fd_sc_hd__buf_2
xpump pump_up pump_upb pump_dn pump_dnb icp high low high high low low pump_out vdd 0 charge_pump
vpump_sense pump_out vctrl 0
hpump pump_current 0 vpump_sense 1

xring ref sel selb vctrl high b0 b1 b2 b3 r0 r1 r2 r3 r4 d0 icp vbp vbn vdd_ring 0 ring

* next stages as the model fit loads the ring: the counter's clock input, select, last_gate,
* eldet, and a select_inv for out_buffer's first stage
xcount r4 count_clock vdd 0 select_inv
xselect low ref ref r4 low sel_load selb_load win_load vdd 0 select
xlast r4 low last vdd 0 last_gate
xeldet r0 d0 low early vdd 0 eldet
xout r2 out_stage vdd 0 select_inv

* Charge kicks into r2 for the impulse sensitivity, alternately positive and negative so that
* their shifts do not pile up into a drift. They stay at zero until the kick run sets them.
ikick_up 0 r2 pulse(0 0 5n 5p 5p 10p 4n)
ikick_down r2 0 pulse(0 0 7n 5p 5p 10p 4n)

* A copy of csinv on the ring's own bias lines, its input and output held at a bias point of the
* cycle. hprobe turns the current into the held output into a voltage for .noise.
vprobe_in probe_in 0 dc 0 ac 1
xprobe probe_in probe_out vbp vbn vdd_ring 0 csinv
vprobe_sense probe_out probe_hold 0
vprobe_hold probe_hold 0 0.9
hprobe probe_current 0 vprobe_sense 1

* PFD with one edge on both inputs, for the width of its reset overlap. It is enabled only after
* the operating point, whose latches otherwise need gmin stepping at every analysis at ff_cold.
vpfd_in pfd_in 0 pulse(0 {vdd} 2n 50p 50p 10n 20n)
vpfd_en_in pfd_en_in 0 pwl(0 0 1n 0 1.05n {vdd})
xbuf_pfd pfd_in 0 0 vdd vdd pfd_edge sky130_fd_sc_hd__buf_2
xbuf_pfd_en pfd_en_in 0 0 vdd vdd pfd_en sky130_fd_sc_hd__buf_2
xpfd pfd_edge pfd_edge pfd_en up upb dn dnb vdd 0 pfd

* Reference path: ref_buffer from a crystal-like sine, and trim_delay at code 16 from a sharp edge
* and then a slow ramp up and down. Each gate's switching point is read where the slow input
* crosses it both ways, and the source's DC value holds the gate there for .noise.
vsine sine 0 dc 0.9 ac 1 sin({vdd / 2} 0.9 50e6 0 0 -90)
xrefbuf sine refb ref_clk vdd 0 ref_buffer
cref_clk ref_clk 0 20f
xrefdelay refb refd vdd 0 ref_delay
vtrim_in trim_in 0 dc 0.9 ac 1 pwl(0 0 4n 0 4.06n {vdd} 10n {vdd} 10.06n 0 14n 0 28n {vdd} 42n 0)
xtrim trim_in trim_out path_low path_low path_low path_low path_high vdd 0 trim_delay
xtrim_load trim_out trim_load vdd 0 select_inv

* The ring's only DC solution is mid-rail, where the plain operating point at ff_cold needs gmin
* stepping, so the transient runs start it with one edge in flight. The same levels are the opened
* ring's operating point for the small-signal runs.
.ic v(r0)=0 v(r1)={vdd} v(r2)=0 v(r3)={vdd} v(r4)=0 v(d0)={vdd}
.nodeset v(r0)=0 v(r1)={vdd} v(r2)=0 v(r3)={vdd} v(r4)=0 v(d0)={vdd}
.option reltol=1e-3

.csparam vdd_v = {vdd}
.csparam half = {vdd/2}


.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Vectors live in the plot of the analysis that made them, so every value that outlives an
* analysis is made here, in the constants plot, before the first one.
let target_hz = 600e6
let band = 0
let weight = 8
let trial = 0
let value = 0
let tune_v = vector(3)
let tune_hz = vector(3)
let lock_v = 0
let lock_kf = 0
let slope = 0
let curve = 0
let phases = 10
let bias_in = vector(10)
let bias_out = vector(10)
let kick_charge = 2e-15
let kick_current = kick_charge / 15e-12
let kick_second = 0
let kick_repeat = 0
let kick_every = 1.15 / target_hz
let kick_first = 5e-9
let kicks = 20
let stop = 0
let buffer_trip = 0
let trim_trip = 0
let phase_zero_s = 0
let phase_next_s = 0
let icp_up_a = 0
let icp_down_a = 0
let capacitance_f = 0

* band search at 0.65 V as the logic runs it: a bit stays set where the ring is fast without it
alter vvctrl dc = 0.65
dowhile const.weight >= 1
  let const.trial = const.band + const.weight - 1
  let const.value = vdd_v * (floor(const.trial / 8) - 2 * floor(const.trial / 16))
  alter vb3_in dc = $&const.value
  let const.value = vdd_v * (floor(const.trial / 4) - 2 * floor(const.trial / 8))
  alter vb2_in dc = $&const.value
  let const.value = vdd_v * (floor(const.trial / 2) - 2 * floor(const.trial / 4))
  alter vb1_in dc = $&const.value
  let const.value = vdd_v * (const.trial - 2 * floor(const.trial / 2))
  alter vb0_in dc = $&const.value
  tran 40p 5n 0 40p
  meas tran first when v(r4)=$&half rise=1
  meas tran second when v(r4)=$&half rise=2
  if 1 / (second - first) > const.target_hz
    let const.band = const.band + const.weight
  end
  let const.weight = floor(const.weight / 2)
  destroy
end
let const.value = vdd_v * (floor(const.band / 8) - 2 * floor(const.band / 16))
alter vb3_in dc = $&const.value
let const.value = vdd_v * (floor(const.band / 4) - 2 * floor(const.band / 8))
alter vb2_in dc = $&const.value
let const.value = vdd_v * (floor(const.band / 2) - 2 * floor(const.band / 4))
alter vb1_in dc = $&const.value
let const.value = vdd_v * (const.band - 2 * floor(const.band / 2))
alter vb0_in dc = $&const.value

* tuning of the kept band at the bottom, middle and top of the window
let const.tune_v[0] = 0.65
let const.tune_v[1] = 0.9
let const.tune_v[2] = 1.2
foreach point 0 1 2
  let const.value = const.tune_v[$point]
  alter vvctrl dc = $&const.value
  tran 30p 5.5n 0 30p
  meas tran first when v(r4)=$&half rise=1
  meas tran third when v(r4)=$&half rise=3
  let const.tune_hz[$point] = 2 / (third - first)
  destroy
end

* lock point and fractional tuning gain on the parabola through the three points
let slope = (tune_hz[1] - tune_hz[0]) / (tune_v[1] - tune_v[0])
let curve = ((tune_hz[2] - tune_hz[1]) / (tune_v[2] - tune_v[1]) - slope) / (tune_v[2] - tune_v[0])
let slope = slope - curve * (tune_v[0] + tune_v[1])
let value = tune_hz[0] - slope * tune_v[0] - curve * tune_v[0] * tune_v[0] - target_hz
if abs(curve) < 1e-3 * abs(slope)
  let lock_v = -value / slope
else
  let lock_v = (sqrt(slope * slope - 4 * curve * value) - slope) / (2 * curve)
end
let lock_kf = (slope + 2 * curve * lock_v) / target_hz

* Kick run at the lock point: 20 kicks of 2 fC, 1.15 ring cycles apart, so that their phases step
* by 0.15 of a cycle and neighbouring phases have opposite signs, after an unkicked cycle for the
* bias points.
alter vvctrl dc = $&const.lock_v
let const.kick_second = kick_first + kick_every
let const.kick_repeat = 2 * kick_every
alter @ikick_up[pulse] = [ 0 $&const.kick_current $&const.kick_first 5p 5p 10p $&const.kick_repeat ]
alter @ikick_down[pulse] = [ 0 $&const.kick_current $&const.kick_second 5p 5p 10p $&const.kick_repeat ]
* the pulse sources would kick again at the end, so the run stops just before that
let const.stop = kick_first + kicks * kick_every - 20e-12
tran 12p $&const.stop 0 12p
wrdata kicks.txt v(r0) v(r1) v(r2) v(r3) v(r4)
wrdata edges.txt v(sine) v(xrefbuf.stage1) v(trim_in) v(xtrim.y) v(up) v(dn)

* bias points over the unkicked cycle from a rising edge of r2
meas tran phase_zero when v(r2)=$&half rise=1 td=1.5n
meas tran phase_next when v(r2)=$&half rise=2 td=1.5n
foreach k 0 1 2 3 4 5 6 7 8 9
  let const.value = phase_zero + $k * (phase_next - phase_zero) / const.phases
  meas tran bias_r1 find v(r1) at=$&const.value
  meas tran bias_r2 find v(r2) at=$&const.value
  let const.bias_in[$k] = bias_r1
  let const.bias_out[$k] = bias_r2
end
let const.phase_zero_s = phase_zero
let const.phase_next_s = phase_next

* Switching points. The first stage lags a slow input by tens of millivolts, one way on the rise
* and the other on the fall, so the two crossings are averaged.
meas tran buffer_fall when v(xrefbuf.stage1)=$&half fall=1
meas tran buffer_rise when v(xrefbuf.stage1)=$&half rise=1
meas tran buffer_up find v(sine) at=buffer_fall
meas tran buffer_down find v(sine) at=buffer_rise
meas tran trim_fall when v(xtrim.y)=$&half fall=2
meas tran trim_rise when v(xtrim.y)=$&half rise=2
meas tran trim_up find v(trim_in) at=trim_fall
meas tran trim_down find v(trim_in) at=trim_rise
let const.buffer_trip = (buffer_up + buffer_down) / 2
let const.trim_trip = (trim_up + trim_down) / 2
destroy

* small-signal runs with the ring opened on the held reference
alter vsel_in dc = $&vdd_v
alter vselb_in dc = 0
ac lin 1 1meg 1meg
let const.capacitance_f = abs(imag(i(vvctrl))) / (2 * pi * 1e6)
alter vup_in dc = $&vdd_v
alter vupb_in dc = 0
op
let const.icp_up_a = i(vpump_sense)
alter vup_in dc = 0
alter vupb_in dc = $&vdd_v
alter vdn_in dc = $&vdd_v
alter vdnb_in dc = 0
op
let const.icp_down_a = -i(vpump_sense)
alter vup_in dc = $&vdd_v
alter vupb_in dc = 0
noise v(pump_current) vvctrl dec 2 1e3 1e9
setplot previous
wrdata pump.txt onoise_spectrum

foreach k 0 1 2 3 4 5 6 7 8 9
  let const.value = const.bias_in[$k]
  alter vprobe_in dc = $&const.value
  let const.value = const.bias_out[$k]
  alter vprobe_hold dc = $&const.value
  noise v(probe_current) vprobe_in dec 2 1e3 1e9 1
  setplot previous
  wrdata probe{$k}.txt all
end

* input noise of ref_buffer and trim_delay at their switching points
alter vsine dc = $&const.buffer_trip
noise v(xrefbuf.stage1) vsine dec 2 1e3 1e9
setplot previous
wrdata buffer.txt inoise_spectrum onoise_spectrum
alter vtrim_in dc = $&const.trim_trip
noise v(xtrim.y) vtrim_in dec 2 1e3 1e9
setplot previous
wrdata trim.txt inoise_spectrum onoise_spectrum

setplot const
let tune_v0 = tune_v[0]
let tune_v1 = tune_v[1]
let tune_v2 = tune_v[2]
let tune_hz0 = tune_hz[0]
let tune_hz1 = tune_hz[1]
let tune_hz2 = tune_hz[2]
print band lock_v lock_kf icp_up_a icp_down_a capacitance_f
wrdata scalars.txt band lock_v lock_kf tune_v0 tune_v1 tune_v2 tune_hz0 tune_hz1 tune_hz2 icp_up_a icp_down_a capacitance_f kick_charge kick_first kick_every kicks phase_zero_s phase_next_s phases buffer_trip trim_trip
.endc
.end
