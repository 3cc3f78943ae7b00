bias_startup: bias current from enable to 90% of final

* supplies, one ammeter per block
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VDDB VDD VDD_BIAS 0
VDDC VDD VDD_CMP 0
VENSRC ENSRC 0 pwl(0 0 100n 0 101n {vdd})
REN ENSRC EN 1k

* reference and input, 100 nA below the trip
IREFSRC 0 REFSRC 1u
RREFSH REFSRC 0 1G
CREFSH REFSRC 0 50f
VIREF REFSRC IREF 0
ISIG 0 SIG 0.9u
RSIGSH SIG 0 100Meg
VIN SIG IN 0
CIN IN 0 30f

* bias cell with the comparator as its load
Xmirror IREF IN VSS reference_mirror
Xbias VN VP VCN VCP BIAS_OK EN VDD_BIAS VSS comparator_bias
Xcomparator IN TRIP VN VP VCN VCP EN BIAS_OK VDD_CMP VSS comparator
CTRIP TRIP 0 10f

.tran 0.5n 2u
.save v(EN) v(BIAS_OK) v(xbias.vr) i(VDDB) i(VDDC)

* read the multiplier current as the drop on its degeneration resistor
.meas tran t_en when v(EN)='vdd/2' rise=1
.meas tran vr_final avg v(xbias.vr) from=1.5u to=2u
.meas tran t_90 when v(xbias.vr)='0.9*vr_final' cross=last
.meas tran settle_ns param='(t_90-t_en)*1e9'

* check BIAS_OK against the current it saw
.meas tran t_ok when v(BIAS_OK)='vdd/2' rise=1
.meas tran vr_at_ok find v(xbias.vr) when v(BIAS_OK)='vdd/2' rise=1
.meas tran bias_ok_ns param='(t_ok-t_en)*1e9'
.meas tran bias_ok_pct param='100*vr_at_ok/vr_final'

* supply of the core when settled
.meas tran bias_ua avg i(VDDB) from=1.5u to=2u
.meas tran comparator_ua avg i(VDDC) from=1.5u to=2u
.meas tran bias_supply_ua param='bias_ua*1e6'
.meas tran comparator_supply_ua param='comparator_ua*1e6'
