bias_supply: supply current of the comparator bias alone, settled

* supplies
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VENSRC ENSRC 0 pwl(0 0 100n 0 101n {vdd})
REN ENSRC EN 1k

Xbias VN VP VCN VCP BIAS_OK EN VDD VSS comparator_bias

.save v(VDD) v(BIAS_OK) i(VVDD)

.control
tran 0.5n 2u
meas tran supply find v(VDD) at=50n
meas tran bias_ok_v find v(BIAS_OK) at=2u
meas tran supply_a avg i(VVDD) from=1.5u to=2u
let bias_supply_ua = -supply_a*1e6
let bias_ok_level = bias_ok_v/supply
print bias_supply_ua bias_ok_level
.endc
