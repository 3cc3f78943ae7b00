comparator_delay: TRIP delay for a step of twice the overdrive about the trip current
.include bandgap.spice

* supplies
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VENSRC ENSRC 0 pwl(0 0 100n 0 101n {vdd})
REN ENSRC EN 1k

* reference from the bandgap model on a supply of its own, read as it enters IREF
VBGS BGS 0 {vdd}
XBANDGAP RREF_P RREF_N BGO BGS bandgap
RREF RREF_P RREF_N 1.2Meg
VIREF BGO IREF 0

* input from a 100 Mohm source
* The search ramp runs with search=1. The step then runs about the trip
* current that the search found, -100 to +100 nA at 2 us and back at 3 us.
* The datasheet's curve sweeps the overdrive.
.param search=1 itrip=1u overdrive=100n
ISEARCH 0 SIG pwl(0 {search*0.8u} 0.5u {search*0.8u} 4.5u {search*1.2u} 8.5u {search*0.8u})
ISTEP 0 SIG pwl(0 {(1-search)*(itrip-overdrive)} 2u {(1-search)*(itrip-overdrive)} 2.001u {(1-search)*(itrip+overdrive)}
+ 3u {(1-search)*(itrip+overdrive)} 3.001u {(1-search)*(itrip-overdrive)})
RSIGSH SIG 0 100Meg
VIN SIG IN 0
CIN IN 0 30f

* core blocks
Xmirror IREF IN EN BIAS_OK VDD VSS reference_mirror
Xbias VN VP VCN VCP BIAS_OK EN VDD VSS comparator_bias
Xcomparator IN TRIP VN VP VCN VCP EN BIAS_OK VDD VSS AMP AMP comparator
CTRIP TRIP 0 10f

.save v(TRIP) v(SIG) v(VDD) i(VIN)

.control
* search the trip current on a slow ramp both ways
tran 2n 8.5u
meas tran supply find v(VDD) at=0.4u
let half = supply/2
set half = "$&half"
meas tran search_rise find i(VIN) when v(TRIP)=$half rise=1 from=0.5u
meas tran search_fall find i(VIN) when v(TRIP)=$half fall=1 from=4.5u
meas tran shunt_rise find v(SIG) when v(TRIP)=$half rise=1 from=0.5u
meas tran shunt_fall find v(SIG) when v(TRIP)=$half fall=1 from=4.5u
let trip = (search_rise + search_fall + (shunt_rise + shunt_fall)/100e6)/2
let trip_na = trip*1e9
print trip_na
set trip = "$&trip"

* step about it
alterparam search=0
alterparam itrip=$trip
reset
tran 0.2n 4u
meas tran t_rise when v(TRIP)=$half rise=1 from=2u
meas tran t_fall when v(TRIP)=$half fall=1 from=3u
let delay_rise_ns = (t_rise - 2.0005u)*1e9
let delay_fall_ns = (t_fall - 3.0005u)*1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)
print delay_rise_ns delay_fall_ns delay_ns
.endc
