* korlin-boost trip point, VOUT ramped slowly from 2.7 to 3.9 V and back
* The sense path, mirror and comparator are wired as in the top cell, without
* the pump. The ramps of 0.6 V/us are slow against the sense RC (about 30 ns)
* and the comparator delay, and their lag cancels in the mean of both edges.
* At ss_cold ramps three times slower (ramp=6u) moved the mean by 3 mV.
.include bandgap.spice

.param ramp=2u

* supply
VDD vdd 0 {vdd}

* enable, 1 ns edges through 1 kohm
Ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
Ren en_src en 1k

* gated clock, 20 MHz from 10 ns after EN, 1 ns edges through 1 kohm
* CLKG is low while EN is low, so pulses that start after EN stand in for
* the clock driver's first gate. Eighteen pulses, two past the settle
* timer's count, because a free-running clock set a time step at every edge
* of the ramps and took 75% longer.
Vclk clk_src 0 pwl(0 0
+ 210n 0 211n {vdd} 235n {vdd} 236n 0
+ 260n 0 261n {vdd} 285n {vdd} 286n 0
+ 310n 0 311n {vdd} 335n {vdd} 336n 0
+ 360n 0 361n {vdd} 385n {vdd} 386n 0
+ 410n 0 411n {vdd} 435n {vdd} 436n 0
+ 460n 0 461n {vdd} 485n {vdd} 486n 0
+ 510n 0 511n {vdd} 535n {vdd} 536n 0
+ 560n 0 561n {vdd} 585n {vdd} 586n 0
+ 610n 0 611n {vdd} 635n {vdd} 636n 0
+ 660n 0 661n {vdd} 685n {vdd} 686n 0
+ 710n 0 711n {vdd} 735n {vdd} 736n 0
+ 760n 0 761n {vdd} 785n {vdd} 786n 0
+ 810n 0 811n {vdd} 835n {vdd} 836n 0
+ 860n 0 861n {vdd} 885n {vdd} 886n 0
+ 910n 0 911n {vdd} 935n {vdd} 936n 0
+ 960n 0 961n {vdd} 985n {vdd} 986n 0
+ 1010n 0 1011n {vdd} 1035n {vdd} 1036n 0
+ 1060n 0 1061n {vdd} 1085n {vdd} 1086n 0)
Rclk clk_src clkg 1k

* bandgap output from a supply of its own, read as it enters IREF
Vbgs bgs 0 {vdd}
Xbandgap rref_p rref_n bgo bgs bandgap
Viref bgo iref 0

* output from a source through 1 kohm into the 20 pF load
* VOUT starts from 0 V, as in the whole pump, because an operating point
* with VOUT already up and the sense switch off can run the behavioural res_xhigh_po
* out of range in some mismatch samples.
Vsrc vout_src 0 pwl(0 0 0.1u 2.7 1u 2.7 {1u+ramp} 3.9 {1.1u+ramp} 3.9 {1.1u+2*ramp} 2.7 {1.3u+2*ramp} 2.7)
Rsrc vout_src vout 1k
Cload vout 0 20p

* sense path and comparator as in the top cell
* Vsense reads the sense current, which the model bench fits its sense resistance to.
Vsense vout vout_sense 0
Xswitch vout_sense sns vcmp en vdd 0 sense_switch
Xresistor sns vcmp in rref_p rref_n 0 sense_resistor
* Vmirror reads the mirror's output current, whose value at the settle
* timer's release is checked against its final value.
Xmirror iref mirror_out en bias_ok vdd 0 reference_mirror
Vmirror mirror_out in 0
Xbias vn vp vcn vcp bias_ok en vdd 0 comparator_bias
Xtimer clkg en bias_ok bias_settled vdd 0 settle_timer
Xcomparator in trip vn vp vcn vcp en bias_settled vdd 0 cmp_out cmp_out comparator

* wire loads of the top cell
Cwire_vout vout 0 10f
Cwire_trip trip 0 5f
Cwire_bias_ok bias_ok 0 2f
Cwire_bias_settled bias_settled 0 5f
Cwire_clkg clkg 0 3f
Cwire_iref iref 0 2f
Cwire_vn vn 0 2f
Cwire_vp vp 0 2f
Cwire_vcn vcn 0 3f
Cwire_vcp vcp 0 3f
Cwire_cmp_out cmp_out 0 0.5f
Ctrip trip 0 10f

.save v(vout) v(trip) v(bias_settled) i(Vmirror)
.control
* stop 0.2 us after the ramp down, read from the source
let stop = @Vsrc[pwl][12]
set stop = "$&stop"
tran 4n $stop
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let trip = v(trip)
let settled = v(bias_settled)
let mirror = -i(Vmirror)
wrdata trip_point.txt vout trip settled mirror
.endc
.end
