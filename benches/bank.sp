* Whalock band capacitor bank: the capacitance each bit switches onto its ring node
* One bank alone, its node held at mid-rail by a source with a 1 V AC part. Each run turns one bit on,
* and C = Im(I) / (2 pi f) at 600 MHz, the middle of the window; a bit's weight is its run's C less the
* all-off run's. The band search needs binary weights, so the figure is the largest deviation of a
* bit from its binary share (1, 2, 4 or 8 fifteenths) of the four bits' sum.

vsup vdd 0 {vdd}
vnode node 0 dc {vdd/2} ac 1
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
xbank node b0 b1 b2 b3 vdd 0 cap_bank

.csparam bit_on = {vdd}

.control
set noaskquit
let w = 2 * 3.14159265358979 * 600e6
ac lin 1 600e6 600e6
let c_off = -imag(i(vnode)) / w
alter vb0 dc = $&bit_on
ac lin 1 600e6 600e6
let c_b0 = -imag(i(vnode)) / w - ac1.c_off
alter vb0 dc = 0
alter vb1 dc = $&bit_on
ac lin 1 600e6 600e6
let c_b1 = -imag(i(vnode)) / w - ac1.c_off
alter vb1 dc = 0
alter vb2 dc = $&bit_on
ac lin 1 600e6 600e6
let c_b2 = -imag(i(vnode)) / w - ac1.c_off
alter vb2 dc = 0
alter vb3 dc = $&bit_on
ac lin 1 600e6 600e6
let c_b3 = -imag(i(vnode)) / w - ac1.c_off
let unit = (ac2.c_b0 + ac3.c_b1 + ac4.c_b2 + c_b3) / 15
let e0 = 100 * abs(ac2.c_b0 / unit - 1)
let e1 = 100 * abs(ac3.c_b1 / (2 * unit) - 1)
let e2 = 100 * abs(ac4.c_b2 / (4 * unit) - 1)
let e3 = 100 * abs(c_b3 / (8 * unit) - 1)
let worst = max(max(real(e0), real(e1)), max(real(e2), real(e3)))
let c_off_ff = real(ac1.c_off) * 1e15
let unit_ff = real(unit) * 1e15
let weight0 = real(ac2.c_b0 / unit)
let weight1 = real(ac3.c_b1 / unit)
let weight2 = real(ac4.c_b2 / unit)
let weight3 = real(c_b3 / unit)
let weight_error_pct = worst
print c_off_ff unit_ff weight0 weight1 weight2 weight3 weight_error_pct
.endc
.end
