clamp_threshold: output clamp current against VOUT, slow ramp and step

* Gear integration, because trapezoidal ringing on the level shifter's
* nodes after EN falls reads as microamps of VOUT current.
.option method=gear

* supplies
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VREF RREF_P 0 1.2

* enable, 1 ns edges through 1 kohm
VENSRC ENSRC 0 pwl(0 0 2u 0 2.001u {vdd} 18.1u {vdd} 18.101u 0)
REN ENSRC EN 1k

* VOUT source
* VOUT rises from 0 V with EN low and rests at 3.5 V on both sides of the
* enable, so that the divider's share of the current can be told from the
* leakage. It rests again at 4.3 V, where the displacement current of the
* divider's capacitance is gone, crosses the threshold at 0.1 V/us and falls
* back to 4.3 V. The comparator's lag at 0.1 V/us puts the threshold about
* 30 mV above its static value at ss_cold, the slowest corner. The step to
* 5.0 V follows at 16.6 us, and VOUT rests at 4.3 V after EN falls. 100 ohm
* keeps VOUT on the source while the shunt sinks hundreds of microamps.
VOUTSRC OUTSRC 0 pwl(0 0 0.8u 3.5 4u 3.5 6u 4.3 6.6u 4.3 12.6u 4.9 13.35u 5.2 15.6u 4.3 16.6u 4.3
+ 16.601u 5.0 17.6u 5.0 17.7u 4.3 19.6u 4.3)
ROUT OUTSRC VOUT 100
CLOAD VOUT 0 20p

* clamp, its VOUT current read through a 0 V source
VSENSE VOUT VCLAMP 0
XDUT VCLAMP EN RREF_P VDD VSS SG SG output_clamp

.save v(OUTSRC) v(VOUT) v(EN) i(VSENSE) i(VVDD) i(VREF)

.control
* A 5 ns step limit reads the response within 1 ns of a 2 ns limit (104.1
* against 104.9 ns at ss_cold) in half the time.
tran 5n 19.6u
set wr_singlescale
set wr_vecnames
let source = v(OUTSRC)
let vout = v(VOUT)
let en = v(EN)
let iclamp = i(VSENSE)
let ivdd = -i(VVDD)
let iref = -i(VREF)
wrdata clamp_threshold.txt source vout en iclamp ivdd iref
.endc
.end
