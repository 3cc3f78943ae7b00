clamp_stability: output clamp shunt loop, opened at the shunt's gate, VOUT on 20 pF fed a constant current

* supplies, enabled
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VENSRC ENSRC 0 {vdd}
REN ENSRC EN 1k
VREF RREF_P 0 1.2

* pump's current into VOUT and the multiplexer's gates
* The shunt sinks what the pump delivers in a FAULT burst, so VOUT settles at
* the clamp's level with the loop closed through the probe's 0 V source.
ILOAD 0 VOUT 5u
CLOAD VOUT 0 20p

* Without a guess the operating point at 50 uA can fall to VOUT below 0 V.
.nodeset v(VOUT)=4.6

* clamp, opened between its gate driver and the shunt
XDUT VOUT EN RREF_P VDD VSS SG SHG output_clamp

* loop probe
* The series source and the shunt current are injected in turn, and the loop
* gain is formed from both runs, so that the loading of SG by SHG is kept.
VPROBE SG SHG 0 ac 0
IPROBE 0 SG 0 ac 0

.control
* margin at each load current
foreach load 5 20 50
  let current = $load * 1e-6
  alter ILOAD dc=$&current
  op
  let level = v(VOUT)
  echo "vout_{$load}ua_v = $&level"
  alter VPROBE acmag=1
  alter IPROBE acmag=0
  ac dec 20 10 1G
  set series = $curplot
  alter VPROBE acmag=0
  alter IPROBE acmag=1
  ac dec 20 10 1G
  let loop = -1/(1-1/(2*({$series}.i(VPROBE)*v(SG)-{$series}.v(SG)*i(VPROBE))+{$series}.v(SG)+i(VPROBE)))
  let gain_db = db(loop)
  let phase_deg = 180/pi*cph(loop)
  meas ac unity when gain_db=0 fall=1
  meas ac phase find phase_deg at=unity
  meas ac dc_gain find gain_db at=10
  let margin = 180 + phase
  let unity_mhz = unity/1e6
  echo "margin_{$load}ua_deg = $&margin"
  echo "unity_{$load}ua_mhz = $&unity_mhz"
  echo "dc_gain_{$load}ua_db = $&dc_gain"
end
.endc
.end
