* korlin-boost shutdown current with VOUT precharged
.include ../cells/korlin_boost.spice
.include ../build/sequencer/korlin_sequencer.spice
.include bandgap.spice

* supply
VDD vdd 0 {vdd}

* clock running at the pin, enable held low
Vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
Rclk clk_src clk 1k
Ven en_src 0 0
Ren en_src en 1k

* bandgap output from a supply of its own, read as it enters IREF
Vbgs bgs 0 {vdd}
Xbandgap rref_p rref_n bgo bgs bandgap
Viref bgo iref 0

* pump precharged, no DC load
Xdut vdd 0 en clk iref rref_p rref_n vout trip ready fault korlin_boost
Cload vout 0 20p
Ctrip trip 0 10f
Cready ready 0 10f
Cfault fault 0 10f
.ic v(vout)=3.3
* Operating-point guess for the sense chain, which the shutdown tie holds at
* VSS. Past about 420 V across a 40.6 um res_xhigh_po unit its voltage term turns
* its resistance negative, and with the sequencer's latches in the matrix Newton
* can settle on such a kilovolt solution without this start.
.nodeset v(xdut.sns)=0 v(xdut.in)=0 v(xdut.vcmp)=0

.save i(VDD) i(Viref) v(vout)
* The default sparse solver, not KLU: with KLU the operating point at fs_hot
* landed on the kilovolt solution of the sense chain in spite of the nodeset
* above, and the run read 95.9 uA.
.tran 1n 3u
.meas tran supply_na avg par('(-i(VDD)+i(Viref))*1e9') from=2u to=3u
.meas tran iref_na avg par('i(Viref)*1e9') from=2u to=3u
.meas tran vout_end_v find v(vout) at=3u
.end
