* korlin-boost start-up from 0 V and re-enable with VOUT charged
.include ../cells/korlin_boost.spice
* The re-enable gap sweep (make reenable-gaps) gave re-enable overshoots
* within 2 mV of each other from 0.1 to 10 us, highest at 10 us, and no
* re-enable left the 3% band. 1 us keeps every run 9 us shorter.
.param gap=1u

* supply
VDD vdd 0 {vdd}

* clock and enable, 1 ns edges through 1 kohm
Vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
Rclk clk_src clk 1k
* EN falls at 12 us and stays low for gap before the re-enable
Ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd} 12u {vdd} 12.001u 0 {12u+gap} 0 {12.001u+gap} {vdd})
Ren en_src en 1k

* bandgap reference model
Vbg rref_p 0 1.2
Vam rref_n 0 0
Fref 0 iref Vam 1
Rshunt iref 0 1G
Cshunt iref 0 50f

* pump and its loads
Xdut vdd 0 en clk iref rref_p rref_n vout trip korlin_boost
Cload vout 0 20p
Ctrip trip 0 10f
.ic v(vout)=0

.save v(vout) v(trip) v(en) v(xdut.in)
.control
* run 6 us past the re-enable, read from the EN source, for two TRIP cycles there
let stop = @Ven[pwl][10] + 6u
set stop = "$&stop"
tran 1n $stop
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let trip = v(trip)
let en = v(en)
let vin = v(xdut.in)
wrdata startup.txt vout trip en vin
.endc
.end
