* Whalock charge pump currents over the control window

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
xhigh high 0 0 vdd vdd logic_high sky130_fd_sc_hd__buf_2
xlow low 0 0 vdd vdd logic_low sky130_fd_sc_hd__buf_2

* Up only and down only at gain codes 0, 3 and 15, and up at code 15 with the pump disabled,
* each into vctrl held by vc. Each pump has its own vtoi on vc, so icp follows vctrl as in the loop.
vc vc 0 0.9
xbias_up0 vc logic_high vbp_up0 vbn_up0 icp_up0 vdd 0 vtoi
vm_up0 vc vctrl_up0 0
xpump_up0 logic_high logic_low logic_low logic_high icp_up0 logic_high logic_low logic_low logic_low logic_low logic_low vctrl_up0 vdd 0 charge_pump
xbias_dn0 vc logic_high vbp_dn0 vbn_dn0 icp_dn0 vdd 0 vtoi
vm_dn0 vc vctrl_dn0 0
xpump_dn0 logic_low logic_high logic_high logic_low icp_dn0 logic_high logic_low logic_low logic_low logic_low logic_low vctrl_dn0 vdd 0 charge_pump
xbias_up3 vc logic_high vbp_up3 vbn_up3 icp_up3 vdd 0 vtoi
vm_up3 vc vctrl_up3 0
xpump_up3 logic_high logic_low logic_low logic_high icp_up3 logic_high logic_low logic_high logic_high logic_low logic_low vctrl_up3 vdd 0 charge_pump
xbias_dn3 vc logic_high vbp_dn3 vbn_dn3 icp_dn3 vdd 0 vtoi
vm_dn3 vc vctrl_dn3 0
xpump_dn3 logic_low logic_high logic_high logic_low icp_dn3 logic_high logic_low logic_high logic_high logic_low logic_low vctrl_dn3 vdd 0 charge_pump
xbias_up15 vc logic_high vbp_up15 vbn_up15 icp_up15 vdd 0 vtoi
vm_up15 vc vctrl_up15 0
xpump_up15 logic_high logic_low logic_low logic_high icp_up15 logic_high logic_low logic_high logic_high logic_high logic_high vctrl_up15 vdd 0 charge_pump
xbias_dn15 vc logic_high vbp_dn15 vbn_dn15 icp_dn15 vdd 0 vtoi
vm_dn15 vc vctrl_dn15 0
xpump_dn15 logic_low logic_high logic_high logic_low icp_dn15 logic_high logic_low logic_high logic_high logic_high logic_high vctrl_dn15 vdd 0 charge_pump
xbias_off vc logic_high vbp_off vbn_off icp_off vdd 0 vtoi
vm_off vc vctrl_off 0
xpump_off logic_high logic_low logic_low logic_high icp_off logic_low logic_low logic_high logic_high logic_high logic_high vctrl_off vdd 0 charge_pump

.option method=trap klu

.control
set num_threads=1

dc vc 0.6 1.2 0.1
let up0 = -i(vm_up0) * 1e6
let dn0 = i(vm_dn0) * 1e6
let mismatch_pct_c0 = vecmax(200 * abs(up0 - dn0) / abs(up0 + dn0))
let up3 = -i(vm_up3) * 1e6
let dn3 = i(vm_dn3) * 1e6
let mismatch_pct_c3 = vecmax(200 * abs(up3 - dn3) / abs(up3 + dn3))
let up15 = -i(vm_up15) * 1e6
let dn15 = i(vm_dn15) * 1e6
let mismatch_pct_c15 = vecmax(200 * abs(up15 - dn15) / abs(up15 + dn15))
let up_ua_v0p6 = up3[0]
let dn_ua_v0p6 = dn3[0]
let up_ua_v0p9 = up3[3]
let dn_ua_v0p9 = dn3[3]
let up_ua_v1p2 = up3[6]
let dn_ua_v1p2 = dn3[6]

* A current of the wrong sign makes its code's mismatch 200% or more.
let mismatch_max_pct = mismatch_pct_c0
if mismatch_pct_c3 > mismatch_max_pct
  let mismatch_max_pct = mismatch_pct_c3
end
if mismatch_pct_c15 > mismatch_max_pct
  let mismatch_max_pct = mismatch_pct_c15
end
let off_na = vecmax(abs(i(vm_off))) * 1e9
let icp_v = v(icp_up3)[3]
print up_ua_v0p6 dn_ua_v0p6 up_ua_v0p9 dn_ua_v0p9 up_ua_v1p2 dn_ua_v1p2
print mismatch_pct_c0 mismatch_pct_c3 mismatch_pct_c15 mismatch_max_pct off_na icp_v
.endc
.end
