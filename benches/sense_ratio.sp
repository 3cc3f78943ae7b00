sense_ratio: R_s to R_r ratio of the sense resistor array alone

* supplies
VVSS VSS 0 0

* ports at their regulation levels
* SNS sits at the 3.3 V output, IN at the comparator threshold near mid-supply,
* VCMP at the switched supply, and R_r carries the 1.2 V reference.
VSNS SNS 0 3.3
VVCMP VCMP 0 {vdd}
VIN IN 0 {vdd/2}
VRREFP RREF_P 0 1.2
VRREFN RREF_N 0 0

Xresistor SNS VCMP IN RREF_P RREF_N VSS sense_resistor

.control
op
let r_s = (v(SNS) - v(IN)) / (-i(VSNS))
let r_c = (v(VCMP) - v(IN)) / (-i(VVCMP))
let r_r = (v(RREF_P) - v(RREF_N)) / (-i(VRREFP))
let rs_rr_ratio = r_s / r_r
let rc_rs_ratio = r_c / r_s
let r_s_mohm = r_s / 1e6
print rs_rr_ratio rc_rs_ratio r_s_mohm
.endc
