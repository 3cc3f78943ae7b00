output_clamp: current drawn from VOUT against its voltage

* supplies
VVDD VDD 0 {vdd}
VEN EN 0 {vdd}
VOUTSRC VOUT 0 3

* clamp alone
XDUT VOUT EN VDD 0 output_clamp

.control
dc VOUTSRC 3 5.5 0.01
let iclamp = -i(VOUTSRC)
meas dc leak_a find iclamp at=3.53
meas dc sink_4v5_a find iclamp at=4.5
meas dc sink_4v6_a find iclamp at=4.6
let leak_3v53_na = leak_a*1e9
let sink_4v5_ua = sink_4v5_a*1e6
let sink_4v6_ua = sink_4v6_a*1e6
print leak_3v53_na sink_4v5_ua sink_4v6_ua
.endc
.end
