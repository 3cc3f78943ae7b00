comparator_offset: trip current against the reference, slow ramp both ways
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

* input, 0.7 to 1.3 uA and back over 12 us, from a 100 Mohm source
ISIG 0 SIG pwl(0 0.7u 1u 0.7u 7u 1.3u 13u 0.7u)
RSIGSH SIG 0 100Meg
VIN SIG IN 0
CIN IN 0 30f

* core blocks
Xmirror IREF IN EN BIAS_OK VDD VSS reference_mirror
Xbias VN VP VCN VCP BIAS_OK EN VDD_BIAS VSS comparator_bias
Xcomparator IN TRIP VN VP VCN VCP EN BIAS_OK VDD_CMP VSS AMP AMP comparator
CTRIP TRIP 0 10f

.tran 2n 13u
.save v(TRIP) v(IN) i(VIN) i(VIREF) i(VDDB) i(VDDC) v(AMP)

* read the input and the reference at each TRIP edge
.meas tran in_rise find i(VIN) when v(TRIP)='vdd/2' rise=1 from=1u
.meas tran ref_rise find i(VIREF) when v(TRIP)='vdd/2' rise=1 from=1u
.meas tran in_fall find i(VIN) when v(TRIP)='vdd/2' fall=1 from=7u
.meas tran ref_fall find i(VIREF) when v(TRIP)='vdd/2' fall=1 from=7u

* offset as the mean of both edges
.meas tran offset_rise_na param='(in_rise-ref_rise)*1e9'
.meas tran offset_fall_na param='(in_fall-ref_fall)*1e9'
.meas tran offset_na param='(offset_rise_na+offset_fall_na)/2'
.meas tran hysteresis_na param='offset_rise_na-offset_fall_na'

* supply of the core
.meas tran bias_ua avg i(VDDB) from=12u to=13u
.meas tran comparator_ua avg i(VDDC) from=12u to=13u

