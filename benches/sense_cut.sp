* korlin-boost with R_s cut at SNS, from 0 V
* Written by benches/sense_cut.py from benches/sense_open.sp and
* cells/korlin_boost.spice; edit those and run the script again.
* R_s is opened at SNS and the reference is at 1 uA, so no sense current
* reaches IN and the pump runs unregulated until the sequencer raises FAULT
* 128 clocks after PUMP_EN. The output clamp must hold VOUT under the 5 V
* rating of the gates that it drives meanwhile.
.include ../build/sequencer/korlin_sequencer_cosim.spice
.include bandgap.spice

* top cell with R_s cut at SNS
.subckt korlin_boost_sense_cut VDD VSS EN CLK IREF RREF_P RREF_N VOUT TRIP READY FAULT

* clock path
* EN opens the first clock gate only. PUMP_EN from the sequencer allows the
* transfers and closes the sense switch.
Xclock CLK EN PUMP_EN TRIP BIAS_SETTLED BOOST CLKG PH1 PH2 K1 K2 PH1X PH2X K1X K2X VDD VSS clock_driver

* enable sequencer on the gated clock
* korlin_sequencer is the routed netlist that make sequencer writes to
* build/sequencer/korlin_sequencer.spice, which each whole-pump bench includes.
Xsequencer CLKG EN TRIP PUMP_EN READY FAULT BOOST VDD VSS korlin_sequencer

* pump stages
* The regulation bank (0.31 pF) is sized for the ripple at fs_hot. The
* second bank (0.61 pF) joins it on BOOST, from PUMP_EN until READY.
Xlower VDD V1 PH1 PH2 K1 K2 VSS pump_stage side=12.5 wn=4 wp=4
Xupper V1 VOUT PH1 PH2 K1 K2 VSS pump_stage side=12.5 wn=4 wp=4
Xlower_boost VDD V1 PH1X PH2X K1X K2X VSS pump_stage side=17.5 wn=6 wp=6
Xupper_boost V1 VOUT PH1X PH2X K1X K2X VSS pump_stage side=17.5 wn=6 wp=6

* output clamp, referenced to RREF_P, off in regulation, holds VOUT under 5 V if TRIP never comes
Xclamp VOUT EN RREF_P VDD VSS CLAMP_SG CLAMP_SG output_clamp

* sense path
Xswitch VOUT SNS VCMP PUMP_EN VDD VSS sense_switch
Xresistor SNS_CUT VCMP IN RREF_P RREF_N VSS sense_resistor
Xmirror IREF IN EN BIAS_OK VDD VSS reference_mirror

* comparator and its bias
* Decisions and transfers wait for the settle timer as well as for BIAS_OK.
Xbias VN VP VCN VCP BIAS_OK EN VDD VSS comparator_bias
Xtimer CLKG EN BIAS_OK BIAS_SETTLED VDD VSS settle_timer
Xcomparator IN TRIP VN VP VCN VCP EN BIAS_SETTLED VDD VSS CMP_OUT CMP_OUT comparator

* wire loads between the leaves
Cwire_v1 V1 VSS 10f
Cwire_vout VOUT VSS 10f
Cwire_trip TRIP VSS 5f
Cwire_bias_ok BIAS_OK VSS 2f
Cwire_bias_settled BIAS_SETTLED VSS 5f
Cwire_clkg CLKG VSS 3f
Cwire_vn VN VSS 2f
Cwire_vp VP VSS 2f
Cwire_vcn VCN VSS 3f
Cwire_vcp VCP VSS 3f
Cwire_cmp_out CMP_OUT VSS 0.5f
Cwire_in_sense IN VSS 3f $ about 30 um of metal1 from the resistor array to the comparator input
Cwire_sns SNS VSS 2f $ sense switch to the array
Cwire_in_mirror IN VSS 2f $ mirror output to the comparator input
Cwire_iref IREF VSS 2f
Cwire_ph1 PH1 VSS 10f
Cwire_ph2 PH2 VSS 10f
Cwire_ph1x PH1X VSS 10f
Cwire_ph2x PH2X VSS 10f
Cwire_boost BOOST VSS 5f $ sequencer to the clock driver
Cwire_pump_en PUMP_EN VSS 5f $ sequencer to the clock driver and the sense switch

.ends korlin_boost_sense_cut

* supply
VDD vdd 0 {vdd}

* clock and enable, 1 ns edges through 1 kohm
Vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
Rclk clk_src clk 1k
Ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
Ren en_src en 1k

* bandgap output from a supply of its own
Vbgs bgs 0 {vdd}
Xbandgap rref_p rref_n bgo bgs bandgap
Viref bgo iref 0

* pump and its loads
Xdut vdd 0 en clk iref rref_p rref_n vout trip ready fault korlin_boost_sense_cut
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
