clamp_loop: clamp loop gain, opened between the amplifier and the clamp pair
.include bandgap.spice

* supplies, enabled
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VENSRC ENSRC 0 {vdd}
REN ENSRC EN 1k

* reference from the bandgap model on a supply of its own, read as it enters IREF
VBGS BGS 0 {vdd}
XBANDGAP RREF_P RREF_N BGO BGS bandgap
RREF RREF_P RREF_N 1.2Meg
VIREF BGO IREF 0

* input, set 100 nA either side of the reference by the control section
ISIG 0 SIG 1.1u
RSIGSH SIG 0 1G
VIN SIG IN 0
CIN IN 0 30f

* core blocks, the comparator with its clamp loop open
Xmirror IREF IN EN BIAS_OK VDD VSS reference_mirror
Xbias VN VP VCN VCP BIAS_OK EN VDD VSS comparator_bias
Xcomparator IN TRIP VN VP VCN VCP EN BIAS_OK VDD VSS AMP FB comparator
CTRIP TRIP 0 10f

* loop probe
* The series source and the shunt current are injected in turn, and the
* loop gain is formed from both runs, so that the loading of AMP by FB is kept.
VPROBE AMP FB 0 ac 0
IPROBE 0 AMP 0 ac 0

.control
* sink side, IN 100 nA above the reference
alter ISIG dc=1.1u
alter VPROBE acmag=1
alter IPROBE acmag=0
ac dec 20 1k 10G
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 20 1k 10G
let loop = -1/(1-1/(2*(ac1.i(VPROBE)*ac2.v(AMP)-ac1.v(AMP)*ac2.i(VPROBE))+ac1.v(AMP)+ac2.i(VPROBE)))
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
meas ac f_sink when gain_db=0 fall=1
meas ac phase_sink find phase_deg at=f_sink
meas ac dc_gain_sink_db find gain_db at=1k
let margin_sink_deg = 180 + phase_sink
print margin_sink_deg

* source side, IN 100 nA below the reference
alter ISIG dc=0.9u
alter VPROBE acmag=1
alter IPROBE acmag=0
ac dec 20 1k 10G
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 20 1k 10G
let loop = -1/(1-1/(2*(ac3.i(VPROBE)*ac4.v(AMP)-ac3.v(AMP)*ac4.i(VPROBE))+ac3.v(AMP)+ac4.i(VPROBE)))
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
meas ac f_source when gain_db=0 fall=1
meas ac phase_source find phase_deg at=f_source
meas ac dc_gain_source_db find gain_db at=1k
let margin_source_deg = 180 + phase_source
print margin_source_deg
.endc
