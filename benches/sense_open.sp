* korlin-boost with a sense current too small ever to trip, from 0 V
* The reference is doubled to 2 uA, so TRIP would need VOUT near 6.6 V: the
* pump runs unregulated, as with an open sense path. EN stays high for 10 us,
* well past the 6.4 us at which the sequencer's FAULT would stop the pump,
* since the sequencer is not part of the macro yet. The output clamp alone
* must then hold VOUT under the 5 V rating of the gates that it drives.
.include ../cells/korlin_boost.spice

* supply
VDD vdd 0 {vdd}

* clock and enable, 1 ns edges through 1 kohm
Vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
Rclk clk_src clk 1k
Ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
Ren en_src en 1k

* bandgap reference model, at twice its current
Vbg rref_p 0 1.2
Vam rref_n 0 0
Fref 0 iref Vam 2
Rshunt iref 0 1G
Cshunt iref 0 50f

* pump and its loads
Xdut vdd 0 en clk iref rref_p rref_n vout trip korlin_boost
Cload vout 0 20p
Ctrip trip 0 10f
.ic v(vout)=0

.save v(vout) v(trip)
.tran 1n 10.2u
.meas tran vout_max_v max v(vout) from=0.2u to=10.2u
.meas tran vout_fault_v find v(vout) at=6.6u
.meas tran trip_max_v max v(trip) from=0.5u to=10.2u
.end
