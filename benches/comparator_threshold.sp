comparator_threshold: amplifier threshold of the comparator alone, bias lines at the start-up kick levels

* supplies
VVDD VDD 0 {vdd}
VVSS VSS 0 0

* bias lines as the kick holds them
* The kick takes VCP and VP to VSS and VCN and VN to VDD, with every
* cascode fully on and the clamp pair tying IN to the amplifier output.
* The bench drives them from the supplies, so no bias level is assumed.
VEN EN 0 {vdd}
VOK BIAS_OK 0 0
RVCP VCP VSS 1k
RVP VP VSS 1k
RVCN VCN VDD 1k
RVN VN VDD 1k

Xcomparator IN TRIP VN VP VCN VCP EN BIAS_OK VDD VSS AMP AMP comparator
CTRIP TRIP 0 10f

.save v(IN) v(AMP) v(VDD) i(VVDD)

.control
tran 1n 1u
meas tran supply find v(VDD) at=0.9u
meas tran in_v avg v(IN) from=0.8u to=1u
meas tran amp_v avg v(AMP) from=0.8u to=1u
meas tran supply_a avg i(VVDD) from=0.8u to=1u
let threshold_ratio = in_v/supply
let clamp_mv = (amp_v - in_v)*1e3
let kick_supply_ua = -supply_a*1e6
print threshold_ratio clamp_mv kick_supply_ua
.endc
