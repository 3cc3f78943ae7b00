* korlin-boost with a sense current too small ever to trip, from 0 V
* The reference is doubled to 2 uA, so TRIP would need VOUT near 6.6 V: the
* pump runs unregulated, as with an open sense path, until the sequencer
* raises FAULT 128 clocks after PUMP_EN and drops PUMP_EN. The output clamp
* holds VOUT under the 5 V rating of the gates that it drives meanwhile.
.include ../cells/korlin_boost.spice
.include ../build/sequencer/korlin_sequencer_cosim.spice
.include bandgap.spice

* supply
VDD vdd 0 {vdd}

* clock and enable, 1 ns edges through 1 kohm
Vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
Rclk clk_src clk 1k
Ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
Ren en_src en 1k

* bandgap output from a supply of its own, at twice its current
Vbgs bgs 0 {vdd}
Xbandgap rref_p rref_n bgo bgs bandgap scale=2
Viref bgo iref 0

* pump and its loads
Xdut vdd 0 en clk iref rref_p rref_n vout trip ready fault korlin_boost
Cload vout 0 20p
Ctrip trip 0 10f
Cready ready 0 10f
Cfault fault 0 10f
.ic v(vout)=0

.save v(vout) v(trip) v(ready) v(fault) v(xdut.pump_en) v(vdd)
.control
* Keep the default truncation tolerance, which ngspice lowers to 1 for the
* sequencer's d_cosim and bridges and so slows the analog part threefold.
set xtrtol=7
* KLU: in the first 3 us of the startup deck at tt it gave the same
* solution as the default sparse solver to rounding in 63.5 s against 95.2 s
option klu
tran 1n 7u
meas tran supply find v(vdd) at=0.1u
let half = supply/2
set half = "$&half"
meas tran vout_max_v max v(vout) from=0.2u to=7u
meas tran trip_max_v max v(trip) from=0.5u to=7u
meas tran ready_max_v max v(ready) from=0.2u to=7u

* FAULT against PUMP_EN, in clock periods
meas tran pump_en_rise when v(xdut.pump_en)=$half rise=1
meas tran fault_rise when v(fault)=$half rise=1
let fault_clocks = (fault_rise - pump_en_rise)/50e-9
print fault_clocks
meas tran vout_fault_v find v(vout) when v(fault)=$half rise=1
meas tran pump_en_end_v find v(xdut.pump_en) at=7u
meas tran fault_end_v find v(fault) at=7u
.endc
.end
