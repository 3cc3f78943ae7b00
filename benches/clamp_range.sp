clamp_range: TRIP polarity and IN over a staircase of net input current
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

* net input staircase, 1 V of LEVEL per uA, -3.0 to +2.5 uA in 0.25 uA steps
* A transient staircase stands in for a DC sweep because an operating point
* of the self-biased cell can sit at zero current. The input sinks 1 uA, as
* in the pump at enable from 0 V, until the bias has settled at 1.5 us, and
* each step is then held 400 ns.
VLEVEL LEVEL 0 pwl(0 -1 1500n -1 1501n -3 1900n -3 1901n -2.75 2300n -2.75 2301n -2.5 2700n -2.5
+ 2701n -2.25 3100n -2.25 3101n -2 3500n -2 3501n -1.75 3900n -1.75 3901n -1.5 4300n -1.5
+ 4301n -1.25 4700n -1.25 4701n -1 5100n -1 5101n -0.75 5500n -0.75 5501n -0.5 5900n -0.5
+ 5901n -0.25 6300n -0.25 6301n 0 6700n 0 6701n 0.25 7100n 0.25 7101n 0.5 7500n 0.5 7501n 0.75
+ 7900n 0.75 7901n 1 8300n 1 8301n 1.25 8700n 1.25 8701n 1.5 9100n 1.5 9101n 1.75 9500n 1.75
+ 9501n 2 9900n 2 9901n 2.25 10300n 2.25 10301n 2.5 10700n 2.5)

* input current source, the reference plus the staircase, with its shunt
ISIGREF 0 SIG 1u
GSIG 0 SIG LEVEL 0 1u
RSIGSH SIG 0 100Meg
VIN SIG IN 0
CIN IN 0 30f

* core blocks
Xmirror IREF IN EN BIAS_OK VDD VSS reference_mirror
Xbias VN VP VCN VCP BIAS_OK EN VDD VSS comparator_bias
Xcomparator IN TRIP VN VP VCN VCP EN BIAS_OK VDD VSS AMP AMP comparator
CTRIP TRIP 0 10f

.save v(LEVEL) v(TRIP) v(IN) v(VDD) i(VIN) i(VIREF)

.control
tran 1n 10.7u
set wr_singlescale
set wr_vecnames
let level = v(LEVEL)
let inet = i(VIN) - i(VIREF)
let trip = v(TRIP)
let vin = v(IN)
let supply = v(VDD)
wrdata clamp_range.txt level inet trip vin supply
.endc
.end
