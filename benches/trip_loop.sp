trip_loop: comparator clamp loop at the trip, through the sense network, and TRIP on a slow ramp
.include bandgap.spice

* supplies, enabled
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VENSRC ENSRC 0 {vdd}
REN ENSRC EN 1k

* bandgap output from a supply of its own, read as it enters IREF
VBGS BGS 0 {vdd}
XBANDGAP RREF_P RREF_N BGO BGS bandgap
VIREF BGO IREF 0

* output from a source
* VSET holds VOUT at the level that the searches below choose. VRAMP is 0 V
* there, and in the transient it takes VOUT down 60 mV from the trip, then
* up to 60 mV above it and back, at 40 mV/us, about 13 nA/us at IN.
VSET VSET 0 3.3
VRAMP VOUT VSET pwl(0 0 1.5u -60m 2u -60m 5u 60m 5.5u 60m 8.5u -60m 9u -60m)

* sense path, mirror and comparator as the top cell wires them, except that
* BIAS_OK releases the comparator, since no clock runs the settle timer
Xswitch VOUT SNS VCMP EN VDD VSS sense_switch
Xresistor SNS VCMP IN RREF_P RREF_N VSS sense_resistor
Xmirror IREF IN EN BIAS_OK VDD VSS reference_mirror
Xbias VN VP VCN VCP BIAS_OK EN VDD VSS comparator_bias
Xcomparator IN TRIP VN VP VCN VCP EN BIAS_OK VDD VSS AMP FB comparator

* TRIP's loads in the top cell: the clock driver's input inverter, as
* clock_driver_inv draws it, and about 5 fF of the sequencer's input
XTRIPLOAD_N TRIPB TRIP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTRIPLOAD_P TRIPB TRIP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
CTRIPSEQ TRIP VSS 5f

* wire loads of the top cell
Cwire_vout VOUT VSS 10f
Cwire_trip TRIP VSS 5f
Cwire_vn VN VSS 2f
Cwire_vp VP VSS 2f
Cwire_vcn VCN VSS 3f
Cwire_vcp VCP VSS 3f
Cwire_cmp_out AMP VSS 0.5f
Cwire_in_sense IN VSS 3f
Cwire_sns SNS VSS 2f
Cwire_in_mirror IN VSS 2f
Cwire_iref IREF VSS 2f

* loop probe between the amplifier output and the clamp pair's sources
* The series source and the shunt current are injected in turn, and the loop
* gain is formed from both runs, so that the loading of AMP by FB is kept.
* The clamp pair carries all of IN's net current, so i(VPROBE) is minus the
* net current into IN.
VPROBE AMP FB 0 ac 0
IPROBE 0 AMP 0 ac 0

* The res_xhigh_po model can take the operating point to IN above VDD and
* VCMP below VSS, so the amplifier's threshold and the diode level guide it.
.nodeset v(IN)={vdd/2} v(AMP)={vdd/2} v(FB)={vdd/2} v(VCMP)={vdd-0.3} v(SNS)=3.3

.control
* VOUT where the net current into IN is 0, 3 and 10 nA either side
* The net current follows VOUT through R_s, so two operating points give its
* slope, and two corrections take each level to its current. A DC sweep was
* not used, since single points of it fell into a false solution with IN
* above VDD.
alter VSET dc=3.2
op
let net = -i(VPROBE)
set low = "$&net"
alter VSET dc=3.4
op
let net = -i(VPROBE)
let slope = (net - $low)/0.2
set slope = "$&slope"
set points = ( m10 m3 0 p3 p10 )
set targets = ( -10e-9 -3e-9 0 3e-9 10e-9 )
set levels = ( )
set index = 1
foreach point $points
  set target = $targets[$index]
  let level = 3.2 + ($target - $low)/$slope
  set level = "$&level"
  foreach step 1 2
    alter VSET dc=$level
    op
    let level = $level + ($target + i(VPROBE))/$slope
    set level = "$&level"
  end
  alter VSET dc=$level
  op
  let miss = abs(-i(VPROBE) - $target)
  if miss > 0.2e-9
    echo "Error: the net current into IN is $&miss A off its target at VOUT = $level V"
  end
  if v(IN) < 0 | v(IN) > v(VDD)
    echo "Error: IN is outside the supply at VOUT = $level V"
  end
  set levels = ( $levels $level )
  echo "vout_{$point}na_v = $level"
  let next = $index + 1
  set index = "$&next"
end
echo "vout_trip_v = $levels[3]"

* loop gain at each, written for the post to read every unity crossing
set wr_singlescale
set wr_vecnames
set index = 1
foreach point $points
  set level = $levels[$index]
  alter VSET dc=$level
  alter VPROBE acmag=1
  alter IPROBE acmag=0
  ac dec 40 1k 1G
  set series = $curplot
  alter VPROBE acmag=0
  alter IPROBE acmag=1
  ac dec 40 1k 1G
  let loop = -1/(1-1/(2*({$series}.i(VPROBE)*v(AMP)-{$series}.v(AMP)*i(VPROBE))+{$series}.v(AMP)+i(VPROBE)))
  let re = real(loop)
  let im = imag(loop)
  wrdata trip_loop_{$point}.txt re im
  let next = $index + 1
  set index = "$&next"
end

* slow ramp through the trip, from the trip's operating point
alter VSET dc=$levels[3]
tran 1n 9u 0 5n
set wr_singlescale
set wr_vecnames
let vout = v(VOUT)
let trip = v(TRIP)
let out = v(AMP)
wrdata trip_loop_ramp.txt vout trip out
.endc
.end
