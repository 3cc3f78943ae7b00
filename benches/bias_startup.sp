bias_startup: bias current from enable to 90% of final
.include bandgap.spice

* supplies, one ammeter per block
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VDDB VDD VDD_BIAS 0
VDDC VDD VDD_CMP 0
VENSRC ENSRC 0 pwl(0 0 100n 0 101n {vdd})
REN ENSRC EN 1k

* reference from the bandgap model on a supply of its own, read as it enters IREF
VBGS BGS 0 {vdd}
XBANDGAP RREF_P RREF_N BGO BGS bandgap
RREF RREF_P RREF_N 1.2Meg
VIREF BGO IREF 0

* input, 100 nA below the trip
ISIG 0 SIG 0.9u
RSIGSH SIG 0 100Meg
VIN SIG IN 0
CIN IN 0 30f

* bias cell with the comparator as its load
Xmirror IREF IN EN BIAS_OK VDD VSS reference_mirror
Xbias VN VP VCN VCP BIAS_OK EN VDD_BIAS VSS comparator_bias
Xcomparator IN TRIP VN VP VCN VCP EN BIAS_OK VDD_CMP VSS AMP AMP comparator
CTRIP TRIP 0 10f

.save v(EN) v(BIAS_OK) v(VDD) v(xbias.vr) i(VDDB) i(VDDC)

.control
tran 0.5n 2u

* read the multiplier current as the drop on its degeneration resistor
* Settling is the last time that the current lies outside 10% of its final
* value, so an overshoot of the kick counts too.
meas tran supply find v(VDD) at=50n
let half = supply/2
set half = "$&half"
meas tran t_en when v(EN)=$half rise=1
meas tran vr_final avg v(xbias.vr) from=1.5u to=2u
let outside = abs(v(xbias.vr) - vr_final) gt 0.1*vr_final
let t_out = vecmax(time*outside)
let settle_ns = (t_out - t_en)*1e9

* check BIAS_OK against the current it saw
meas tran t_ok when v(BIAS_OK)=$half rise=1
meas tran vr_at_ok find v(xbias.vr) at=t_ok
let bias_ok_ns = (t_ok - t_en)*1e9
let bias_ok_pct = 100*vr_at_ok/vr_final

* supply of the core when settled
meas tran bias_a avg i(VDDB) from=1.5u to=2u
meas tran comparator_a avg i(VDDC) from=1.5u to=2u
let bias_ua = bias_a*1e6
let comparator_ua = comparator_a*1e6
print settle_ns bias_ok_ns bias_ok_pct bias_ua comparator_ua
.endc
