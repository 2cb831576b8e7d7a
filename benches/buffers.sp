* Whalock reference input buffer and clock output buffer

vref_supply vdd_ref 0 {vdd}
vsupply vdd 0 {vdd}
vstimulus_supply vdd_stimulus 0 {vdd}

* Reference buffer, driven by a crystal-like sine from an off-chip source that starts at its low
* peak. L = 0.37 um gives 1.0 kohm at typical.
vsine source 0 sin({vdd / 2} 0.9 50meg 0 0 -90)
xsource source in 0 sky130_fd_pr__res_high_po_0p35 L=0.37 mult=1 m=1
xref in out clk vdd_ref 0 ref_buffer
cout out 0 30f
cclk clk 0 20f

* Output buffer on a ring-like node with about 100 ps edges. A single inv_1 falls twice as fast as
* it rises, so a second one is driven from the slow rise of the first to even them out.
vpulse drive 0 pulse(0 {vdd} 0.2n 100p 50p 758.33p 1.66667n)
xfirst drive 0 0 vdd_stimulus vdd_stimulus driven sky130_fd_sc_hd__inv_1
cdriven driven 0 22f
xsecond driven 0 0 vdd_stimulus vdd_stimulus ring sky130_fd_sc_hd__inv_1
cring ring 0 3f

* out_en from the logic through the kit buffer, held high until the gating run
ven en_in 0 pulse({vdd} {vdd} 0 100p 100p 1n 2n)
xen en_in 0 0 vdd_stimulus vdd_stimulus en sky130_fd_sc_hd__buf_2

xout ring clk_out en vdd 0 out_buffer
cload clk_out 0 150f

.option method=trap klu reltol=1e-3
.csparam high = {vdd}
.csparam half = {vdd / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The two stimulus inverters skew the duty, so the pulse width is trimmed until the ring node
* itself is at 50%, within 0.1%, in the last whole cycle of a run. The first run holds four cycles
* at 600 MHz, and every later one the twelve that the figures are taken from. These measures only
* steer the trim and go to /dev/null, so that the log holds figures alone.
let period = 1 / 600e6
let width = period / 2 - 75e-12
let cycles = 4
let attempt = 0
save v(ring) v(clk_out) i(vsupply) v(in) v(out) v(clk)
while attempt < 5
  alter @vpulse[pulse] = [ 0 $&high 0.2e-9 100e-12 50e-12 $&width $&period ]
  let stop = cycles * period
  tran 2p $&stop 0 2p
  meas tran last_rise when v(ring)=$&half rise=last > /dev/null
  let start = last_rise - 1.5 * period
  meas tran previous_rise when v(ring)=$&half rise=1 from=$&start > /dev/null
  meas tran fall when v(ring)=$&half fall=1 from=$&previous_rise > /dev/null
  let duty = 100 * (fall - previous_rise) / (last_rise - previous_rise)
  if abs(duty - 50) > 0.1
    let width = width + (50 - duty) / 100 * period
  else
    if cycles = 12
      break
    end
  end
  let cycles = 12
  let attempt = attempt + 1
end
wrdata out.txt v(ring) v(clk_out) i(vsupply)

* out_en is toggled eight times, 6 1/7 cycles apart, so that it meets a 750 MHz ring node at
* stepped phases. The reference buffer's three cycles at 50 MHz are taken from the same run.
let period = 1 / 750e6
let width = width * 600 / 750
alter @vpulse[pulse] = [ 0 $&high 0.2e-9 100e-12 50e-12 $&width $&period ]
let spacing = (6 + 1 / 7) * period
let en_width = spacing - 100e-12
let en_period = 2 * spacing
alter @ven[pulse] = [ 0 $&high 3e-9 100e-12 100e-12 $&en_width $&en_period 4 ]
let stop = 3e-9 + 8 * spacing
tran 2p $&stop 0 2p
wrdata gate.txt v(ring) v(clk_out)
wrdata ref.txt v(in) v(out) v(clk)
.endc
.end
