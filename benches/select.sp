* Whalock select: injection on the transistor ring across the phase error, capture range and PFD hold

.include $ROOT/spice/ring.spice
.include $ROOT/spice/counter.spice
.include $ROOT/spice/select.spice
.include $ROOT/spice/ref_gate.spice

* With free = 1 the reference is held high, so the select never injects and the ring runs free.
* With free = 0 the ring starts parked on the reference and is launched on its rise at 1 ns.
.param free = 1

vdd vdd 0 {vdd}

* static logic through kit buffers, where N is 12 or 15, so only its two lower bits change
vhigh_in high_in 0 {vdd}
vlow_in low_in 0 0
xbuf_high high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xbuf_low low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
vn01_in n01_in 0 0
xbuf_n01 n01_in 0 0 vdd vdd n01 sky130_fd_sc_hd__buf_2
vb0_in b0_in 0 0
xbuf_b0 b0_in 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
vb1_in b1_in 0 0
xbuf_b1 b1_in 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
vb2_in b2_in 0 0
xbuf_b2 b2_in 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
vb3_in b3_in 0 0
xbuf_b3 b3_in 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2

* Reference and park, each through a kit buffer. The reference is a first pulse in series with
* a periodic train, so a capture trial can give its first frame a length of its own.
vref_first ref_in ref_train pulse(0 0 1n 60p 60p 10n 1)
vref_in ref_train 0 pulse({free ? vdd : 0} {vdd} 1n 60p 60p 10n 20n)
xbuf_ref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
vpark_in park_in 0 pulse({free ? 0 : vdd} 0 {1n / 3} 60p 60p 1 2)
xbuf_park park_in 0 0 vdd vdd park sky130_fd_sc_hd__buf_2

* fixed control voltage on the loop capacitor
vvctrl vctrl_in 0 0.9
rvctrl vctrl_in vctrl 1k
xloop vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* the pump side of icp, as in charge_pump (switch M1 and diode M2)
vicp vdd icp_top 0
xpump_switch icp_source 0 icp_top vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 m=1
xpump_diode icp icp icp_source vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=50 nf=10 m=1

* the select decides on ref, the mux and the PFD path see refd, as in whalock_core
xtrack1 ref track1 vbp vbn vdd 0 csinv
xbank1 track1 b0 b1 b2 b3 vdd 0 cap_bank
xtrack2 track1 track2 vbp vbn vdd 0 csinv
xbank2 track2 b0 b1 b2 b3 vdd 0 cap_bank
xdelay track2 refd vdd 0 ref_delay
xring refd sel selb vctrl high b0 b1 b2 b3 r0 r1 r2 r3 r4 d0 icp vbp vbn vdd 0 ring
xcount r4 n01 n01 high high sel tc vdd 0 counter
xselect tc ref refd r4 park sel selb win vdd 0 select
xlast r4 win last vdd 0 last_gate

* PFD pair as in whalock_core, with the trim at mid code on the reference side
xtrim refd ref_t low low low low high vdd 0 trim_delay
xskew1 ref_t skew1 vdd 0 select_inv
xskew2 skew1 ref_s vdd 0 select_inv
xgate ref_s selb high refg pfd_en vdd 0 ref_gate
xmatch last lastd low high high high high vdd 0 trim_delay
xpfd refg lastd pfd_en up upb dn dnb vdd 0 pfd

* the charge pump's switch gates on the PFD outputs
xload_up 0 up 0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 m=1
xload_upb 0 upb 0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 m=1
xload_dn vdd dn vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
xload_dnb vdd dnb vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1

* stand-ins for the next stages: lock_window on refg, lastd and selb, eldet on r0 d0 sel,
* out_buffer on r2
xload_lastd lastd 0 0 vdd vdd load_lastd sky130_fd_sc_hd__inv_1
xload_refg refg 0 0 vdd vdd load_refg sky130_fd_sc_hd__inv_1
xload_r0 r0 0 0 vdd vdd load_r0 sky130_fd_sc_hd__inv_1
xload_d0 d0 0 0 vdd vdd load_d0 sky130_fd_sc_hd__inv_1
xload_sel sel 0 0 vdd vdd load_sel sky130_fd_sc_hd__inv_1
xload_selb selb 0 0 vdd vdd load_selb sky130_fd_sc_hd__inv_1
xload_r2 r2 0 0 vdd vdd load_r2 sky130_fd_sc_hd__inv_2

* The free ring starts with one edge in flight, since its only DC solution is mid-rail. The
* parked ring starts as the reference's low level leaves it, with the latch as park sets it.
.param high_start = {free ? 0 : vdd}
.param low_start = {free ? vdd : 0}
.ic v(r0)={high_start} v(r1)={low_start} v(r2)={high_start} v(r3)={low_start} v(r4)={high_start}
+ v(d0)=0 v(xselect.xlatch.selp)={high_start} v(xselect.xlatch.seln)={low_start}

.option method=trap klu reltol=1e-3
.csparam high = {vdd}
.csparam half = {vdd / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every analysis opens a plot of its own, so the calibration keeps its vectors in the const plot
* and takes each run's measures from there. These measures only steer the calibration and go to
* /dev/null, so that the log holds figures alone. A ring period is the mean over the rising edges
* of r4 after the third, of which there must be four or more.
define cycles(span, first) floor(span / first + 0.5)
setplot const

* free-running ring at band 0 and band 15, vctrl = 0.9 V, 50 steps a cycle at 750 MHz
let shortest = 1 / 750e6
let step = shortest / 50
save v(r4)
foreach band 0 15
  let level = high * $band / 15
  alter vb0_in dc = $&level
  alter vb1_in dc = $&level
  alter vb2_in dc = $&level
  alter vb3_in dc = $&level
  * band 15 runs near 4 ns at ss and -40 C, so its run holds ten periods there
  let stop = 10 * shortest
  if $band > 0
    let stop = 40e-9
  end
  tran $&step $&stop 0 $&step
  meas tran edge4 when v(r4)=$&half rise=4 > /dev/null
  meas tran edge5 when v(r4)=$&half rise=5 > /dev/null
  meas tran edge7 when v(r4)=$&half rise=7 > /dev/null
  meas tran edge_last when v(r4)=$&half rise=last > /dev/null
  set run = $curplot
  setplot const
  let span = {$run}.edge_last - {$run}.edge4
  let period_b{$band} = span / cycles(span, {$run}.edge5 - {$run}.edge4)
end

* Each N takes the slowest band whose modelled period is still within its target, the period
* being close to linear in the band code, and vctrl along a guessed tuning slope of 0.3 per volt.
* Where that lands more than 5% off (slow and cold tunes three times steeper), one secant step in
* log frequency from the band's modelled point corrects it. Each case runs twenty target periods.
foreach n 12 15
  let target = $n * 50e6
  let band = floor(15 * (1 / target - period_b0) / (period_b15 - period_b0))
  if band < 0
    let band = 0
  end
  if band > 15
    let band = 15
  end
  let model = period_b0 + band * (period_b15 - period_b0) / 15
  let vctrl = 0.9 + (target * model - 1) / 0.3
  let bit0 = high * (band - 2 * floor(band / 2))
  let bit1 = high * (floor(band / 2) - 2 * floor(band / 4))
  let bit2 = high * (floor(band / 4) - 2 * floor(band / 8))
  let bit3 = high * floor(band / 8)
  alter vb0_in dc = $&bit0
  alter vb1_in dc = $&bit1
  alter vb2_in dc = $&bit2
  alter vb3_in dc = $&bit3
  let stop = 20 / target
  let attempt = 0
  while attempt < 2
    if vctrl > 1.2
      let vctrl = 1.2
    end
    if vctrl < 0.6
      let vctrl = 0.6
    end
    alter vvctrl dc = $&vctrl
    tran $&step $&stop 0 $&step
    meas tran edge4 when v(r4)=$&half rise=4 > /dev/null
    meas tran edge5 when v(r4)=$&half rise=5 > /dev/null
    meas tran edge7 when v(r4)=$&half rise=7 > /dev/null
    meas tran edge_last when v(r4)=$&half rise=last > /dev/null
    set run = $curplot
    setplot const
    let span = {$run}.edge_last - {$run}.edge4
    let period = span / cycles(span, {$run}.edge5 - {$run}.edge4)
    if abs(target * period - 1) <= 0.05
      break
    end
    if attempt > 0
      break
    end
    let slope = (ln(model) - ln(period)) / (vctrl - 0.9)
    if slope <= 0
      echo "Error: the ring does not speed up with vctrl"
      quit 1
    end
    let vctrl = vctrl + ln(target * period) / slope
    let attempt = attempt + 1
  end
  print band vctrl period > select_n{$n}.txt
  let band_n{$n} = band
  let vctrl_n{$n} = vctrl
  let period_n{$n} = period
end

alterparam free = 0
reset
save v(r0) v(r2) v(r4) v(ref) v(refd) v(sel) v(tc) v(refg) v(lastd) v(up) v(dn)
foreach n 12 15
  setplot const
  let level = high * ($n - 12) / 3
  alter vn01_in dc = $&level
  let band = band_n{$n}
  let bit0 = high * (band - 2 * floor(band / 2))
  let bit1 = high * (floor(band / 2) - 2 * floor(band / 4))
  let bit2 = high * (floor(band / 4) - 2 * floor(band / 8))
  let bit3 = high * floor(band / 8)
  alter vb0_in dc = $&bit0
  alter vb1_in dc = $&bit1
  alter vb2_in dc = $&bit2
  alter vb3_in dc = $&bit3
  let vctrl = vctrl_n{$n}
  alter vvctrl dc = $&vctrl
  let step = period_n{$n} / 50

  * Injection at three phases of the ring's natural edge after the reference, in ring periods:
  * -0.4, 0 and 0.5, the last missing every other injection with the narrowest pulse. Each run
  * holds 2.6 reference periods after the launch at 1 ns.
  compose phases values -0.4 0 0.5
  foreach index 0 1 2
    setplot const
    let tref = ($n - phases[$index]) * period_n{$n}
    let width = tref / 2 - 60e-12
    let stop = 1e-9 + 2.6 * tref
    alter @vref_in[pulse] = [ 0 $&high 1e-9 60e-12 60e-12 $&width $&tref ]
    tran $&step $&stop 0 $&step
    wrdata inject_n{$n}_{$index}.txt v(r0) v(r2) v(r4) v(ref) v(refd) v(sel) v(tc) v(refg) v(lastd) v(up) v(dn)
  end

  * Capture range: five steps of bisection on the phase of the second frame, from 0 (injected) to
  * 0.5 ring periods (missed). The first frame is 0.35 periods early, which leaves room for the
  * slow first cycle from park, so the second frame starts from a clean injection. A trial counts
  * as injected when sel is up after the second reference edge and back down by the end, since a
  * ring that drops the injected pulse leaves sel up; the post step judges each one.
  setplot const
  let low = 0
  let high_phase = 0.5
  let first = ($n + 0.35) * period_n{$n}
  let first_width = first / 2 - 60e-12
  foreach trial 0 1 2 3 4
    setplot const
    let phase = (low + high_phase) / 2
    let tref = ($n - phase) * period_n{$n}
    let width = tref / 2 - 60e-12
    let second = 1e-9 + first
    let stop = second + tref + 2.5e-9
    let window = second + 2e-9
    let window_end = stop - 10e-12
    set window_begin = $&window
    set window_end = $&window_end
    alter @vref_first[pulse] = [ 0 $&high 1e-9 60e-12 60e-12 $&first_width 1 ]
    alter @vref_in[pulse] = [ 0 $&high $&second 60e-12 60e-12 $&width $&tref ]
    tran $&step $&stop 0 $&step
    meas tran sel_high max v(sel) from=$window_begin to=$window_end > /dev/null
    meas tran sel_end find v(sel) at=$window_end > /dev/null
    wrdata capture_n{$n}_{$trial}.txt v(r0) v(r2) v(r4) v(ref) v(refd) v(sel) v(tc) v(refg) v(lastd) v(up) v(dn)
    set run = $curplot
    setplot const
    let sel_peak = {$run}.sel_high
    let sel_last = {$run}.sel_end
    if sel_peak > half & sel_last < half
      let low = phase
    else
      let high_phase = phase
    end
  end
  alter @vref_first[pulse] = [ 0 0 1e-9 60e-12 60e-12 10e-9 1 ]
end
.endc
.end
