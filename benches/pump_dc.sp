* Whalock charge pump currents over the control window

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
xhigh high 0 0 vdd vdd logic_high sky130_fd_sc_hd__buf_2
xlow low 0 0 vdd vdd logic_low sky130_fd_sc_hd__buf_2

* Up only, down only, and up with the pump disabled, each into vctrl held by vc. The current
* sources on icp stand in for the vtoi, which sinks the reference from icp in the loop.
vc vc 0 0.9
iref_up icp_up 0 46u
vm_up vc vctrl_up 0
xpump_up logic_high logic_low logic_low logic_high icp_up logic_high logic_low vctrl_up vdd 0 charge_pump
iref_dn icp_dn 0 46u
vm_dn vc vctrl_dn 0
xpump_dn logic_low logic_high logic_high logic_low icp_dn logic_high logic_low vctrl_dn vdd 0 charge_pump
iref_off icp_off 0 46u
vm_off vc vctrl_off 0
xpump_off logic_high logic_low logic_low logic_high icp_off logic_low logic_low vctrl_off vdd 0 charge_pump

.option method=trap klu

.control
set num_threads=1

dc vc 0.6 1.2 0.1
let up = -i(vm_up) * 1e6
let down = i(vm_dn) * 1e6
let up_ua_v0p6 = up[0]
let dn_ua_v0p6 = down[0]
let up_ua_v0p9 = up[3]
let dn_ua_v0p9 = down[3]
let up_ua_v1p2 = up[6]
let dn_ua_v1p2 = down[6]

* Both currents are positive in a working pump, and one of the wrong sign makes the mismatch
* negative or larger than 200%.
let mismatch_max_pct = vecmax(200 * abs(up - down) / (up + down))
let off_na = vecmax(abs(i(vm_off))) * 1e9
let icp_v = v(icp_up)[3]
print up_ua_v0p6 dn_ua_v0p6 up_ua_v0p9 dn_ua_v0p9 up_ua_v1p2 dn_ua_v1p2 mismatch_max_pct off_na icp_v
.endc
.end
