* korlin-boost regulation under load
.include ../cells/korlin_boost.spice
.include ../build/sequencer/korlin_sequencer_cosim.spice
.include bandgap.spice
.param iload=0
* Run longer without a load, whose sawtooth is slowest (about 1.8 us a cycle
* at fs_hot), so that the judged part holds at least two whole TRIP cycles.
.param tstop={iload > 1e-6 ? 8e-6 : 11e-6}

* supply
VDD vdd 0 {vdd}

* clock and enable, 1 ns edges through 1 kohm
Vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
Rclk clk_src clk 1k
Ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
Ren en_src en 1k

* bandgap output from a supply of its own, read as it enters IREF
Vbgs bgs 0 {vdd}
Xbandgap rref_p rref_n bgo bgs bandgap
Viref bgo iref 0

* pump and its loads
Xdut vdd 0 en clk iref rref_p rref_n vout trip ready fault korlin_boost
Cload vout 0 20p
Iload vout 0 {iload}
Ctrip trip 0 10f
Cready ready 0 10f
Cfault fault 0 10f
* Start near the trip points of every corner, so the part after 1.6 us that
* is judged follows a short settling rather than the start-up.
.ic v(vout)=3.25
* Operating-point guess for the sense chain, which the shutdown tie holds at
* VSS. Past about 420 V across a 40.6 um res_xhigh_po unit its voltage term turns
* its resistance negative, and Newton can settle on such a kilovolt solution
* without this start.
.nodeset v(xdut.sns)=0 v(xdut.in)=0 v(xdut.vcmp)=0

.tran 1n {tstop}
.save v(vout) v(trip)
.control
* Keep the default truncation tolerance, which ngspice lowers to 1 for the
* sequencer's d_cosim and bridges and so slows the analog part threefold.
set xtrtol=7
option klu
run
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let trip = v(trip)
wrdata regulation.txt vout trip
.endc
.end
