well_junction: switch p-wells forward biased at pump start-up

* kit corner
* make well-junction rewrites the section and the sheet resistance for each
* corner, because a plain deck cannot choose a .lib section by parameter.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param sheet=3816

* start-up
* Both banks open at 0.95 of 3 VDD (open_fraction of pump_open in its boost
* phase), and tau fits the rise of the start-up at sf_cold.
.param tau=1.2u cload=20p open_fraction=0.95
.csparam tau={tau} open_fraction={open_fraction}

* switch p-well geometry
* 12 x 6 um in every stage of either bank, tapped along one 12 um side. With
* the junction spread under the strip, a third of the end-to-end resistance
* is in series with it.
.param area=72 perim=36 rwell={sheet*6/12/3}

* p-well to deep n-well junction
* Saturation currents, emission coefficient and temperature terms are those
* of sky130_fd_pr__model__parasitic__diode_pw2dn. The card itself fails in
* both dc and tran behind a well resistance: ngspice divides its rs of
* 900e-12 by the area in um2, and a series resistance of picoohms leaves the
* matrix ill-conditioned.
.model pw2dn_forward d is=1.4693e-17 jsw=7.41e-18 n=1.0791 eg=1.17 xti=3 tnom=30

* junction with its substrate share
* The kit has no model of the p-well / deep n-well / substrate transistor. Its
* vertical PNP (p+ emitter 3.4 x 3.4 um in n-well on substrate) is run at the
* junction's current density, and its collector share is taken from the
* cathode and sunk to VSS. The PNP's base stays on VSS, so that its own
* junction capacitance carries no current as the cathode moves.
.param emitter_area=11.56
.subckt well_junction ANODE CATHODE VSS area=72 perim=36 rwell=636
VFWD ANODE TAP 0
RWELL TAP PW {rwell}
DJ PW CATHODE pw2dn_forward area={area} pj={perim}
FPROBE VSS EMITTER VFWD {emitter_area/area}
VCOLL COLLECTOR VSS 0
XQ COLLECTOR VSS EMITTER sky130_fd_pr__pnp_05v5_W3p40L3p40
FSUB CATHODE SUB VCOLL {area/emitter_area}
VSUB SUB VSS 0
.ends well_junction

* supplies
VVDD VDD 0 1.8
VVSS VSS 0 0

* forward bias sweep, one junction
VF FWD 0 0
XDC FWD VSS VSS well_junction area={area} perim={perim} rwell={rwell}

* stage outputs at start-up
* V1 starts one diode below VDD and heads for two thirds of the open-circuit
* output.
BV1 V1 0 v = v(VDD) - 0.6 + (2*open_fraction*v(VDD) - v(VDD) + 0.6)*(1 - exp(-time/tau))
BOUT_IMPOSED OUT_IMPOSED 0 v = 3*open_fraction*v(VDD)*(1 - exp(-time/tau))
BPUMP PUMP 0 v = 3*open_fraction*v(VDD)

* lower stages, p-wells on VDD over V1
XLOW VDD V1 VSS well_junction area={area} perim={perim} rwell={rwell}
XLOW_BOOST VDD V1 VSS well_junction area={area} perim={perim} rwell={rwell}

* upper stages, VOUT imposed
XUP_IMPOSED V1 OUT_IMPOSED VSS well_junction area={area} perim={perim} rwell={rwell}
XUP_BOOST_IMPOSED V1 OUT_IMPOSED VSS well_junction area={area} perim={perim} rwell={rwell}

* upper stages, VOUT on the load
* The pump is its open-circuit level behind the resistance that gives tau
* with the load.
RPUMP PUMP OUT {tau/cload}
CLOAD OUT 0 {cload}
XUP_LOADED V1 OUT VSS well_junction area={area} perim={perim} rwell={rwell}
XUP_BOOST_LOADED V1 OUT VSS well_junction area={area} perim={perim} rwell={rwell}

.ic v(OUT)=0

.control
* Run every sweep before the first transient. In ngspice-45 a dc sweep that
* follows a tran in the same session gives the kit PNP a wrong collector share.
foreach vdd 1.62 1.98
  alter VVDD dc = $vdd
  foreach celsius -40 27 85
    set temp = $celsius
    echo "running forward sweep, $celsius C, $vdd V"

    * sweep up to the upper stages' bias at the first instant
    let top = $vdd - 0.6
    dc VF 0 $&top 0.01
    let last = length(v(FWD)) - 1
    let bias = v(FWD)[last]
    let i_fwd = i(v.xdc.vfwd)[last]*1e6
    let sub = i(v.xdc.vsub)[last]*1e6
    let beta = sub/(i_fwd - sub)

    * round for the record
    let bias = floor(bias*100 + 0.5)/100
    let i_fwd = floor(i_fwd + 0.5)
    let sub = floor(sub + 0.5)
    let beta = floor(beta*10 + 0.5)/10
    echo "dc $celsius C $vdd V: bias_v = $&bias i_ua = $&i_fwd sub_ua = $&sub beta = $&beta"
  end
end

foreach vdd 1.62 1.98
  alter VVDD dc = $vdd
  foreach celsius -40 27 85
    set temp = $celsius
    echo "running start-up, $celsius C, $vdd V"

    * run the start-up
    tran 1n 4u 0 2n

    * add up both banks at each stage position
    let fwd_lower = i(v.xlow.vfwd) + i(v.xlow_boost.vfwd)
    let sub_lower = i(v.xlow.vsub) + i(v.xlow_boost.vsub)
    let fwd_imposed = i(v.xup_imposed.vfwd) + i(v.xup_boost_imposed.vfwd)
    let sub_imposed = i(v.xup_imposed.vsub) + i(v.xup_boost_imposed.vsub)
    let fwd_loaded = i(v.xup_loaded.vfwd) + i(v.xup_boost_loaded.vfwd)
    let sub_loaded = i(v.xup_loaded.vsub) + i(v.xup_boost_loaded.vsub)
    let sub_all_imposed = sub_lower + sub_imposed
    let sub_all_loaded = sub_lower + sub_loaded

    * integrate each position over the run
    meas tran q_lower integ fwd_lower from=0 to=4u
    meas tran s_lower integ sub_lower from=0 to=4u
    meas tran q_imposed integ fwd_imposed from=0 to=4u
    meas tran s_imposed integ sub_imposed from=0 to=4u
    meas tran q_loaded integ fwd_loaded from=0 to=4u
    meas tran s_loaded integ sub_loaded from=0 to=4u
    meas tran peak_imposed max sub_all_imposed from=0 to=4u
    meas tran peak_loaded max sub_all_loaded from=0 to=4u
    meas tran vout_loaded find v(OUT) at=200n

    * find when 90% of the substrate charge has flowed, VOUT on the load
    let sub_running = integ(sub_all_loaded)
    let sub_total = sub_running[length(sub_running) - 1]
    meas tran t90 when sub_running=0.9*sub_total

    * round each position and the totals, in pC
    let pc_lower = floor(q_lower*1e13 + 0.5)/10
    let pc_sub_lower = floor(s_lower*1e13 + 0.5)/10
    let pc_imposed = floor(q_imposed*1e13 + 0.5)/10
    let pc_sub_imposed = floor(s_imposed*1e13 + 0.5)/10
    let pc_loaded = floor(q_loaded*1e13 + 0.5)/10
    let pc_sub_loaded = floor(s_loaded*1e13 + 0.5)/10
    let pc_all_imposed = floor((q_lower + q_imposed)*1e13 + 0.5)/10
    let pc_sub_all_imposed = floor((s_lower + s_imposed)*1e13 + 0.5)/10
    let pc_all_loaded = floor((q_lower + q_loaded)*1e13 + 0.5)/10
    let pc_sub_all_loaded = floor((s_lower + s_loaded)*1e13 + 0.5)/10
    let pc_out_loaded = floor((pc_all_loaded - pc_sub_all_loaded)*10 + 0.5)/10

    * average the substrate current over that time and take its peak, in uA
    let mean_loaded = floor(0.9*sub_total/t90*1e6 + 0.5)
    let t90 = floor(t90*1e9 + 0.5)
    let peak_imposed = floor(peak_imposed*1e6 + 0.5)
    let peak_loaded = floor(peak_loaded*1e6 + 0.5)

    * compare VOUT at 200 ns with the pump alone
    let vout_pump = 3*open_fraction*$vdd*(1 - exp(-200n/tau))
    let vout_pump = floor(vout_pump*1000 + 0.5)/1000
    let vout_loaded = floor(vout_loaded*1000 + 0.5)/1000
    echo "start-up lower $celsius C $vdd V: q_pc = $&pc_lower sub_pc = $&pc_sub_lower"
    echo "start-up loaded $celsius C $vdd V: upper_q_pc = $&pc_loaded upper_sub_pc = $&pc_sub_loaded q_pc = $&pc_all_loaded sub_pc = $&pc_sub_all_loaded out_pc = $&pc_out_loaded sub_t90_ns = $&t90 sub_mean_ua = $&mean_loaded sub_peak_ua = $&peak_loaded vout_200n_v = $&vout_loaded pump_alone_v = $&vout_pump"
    echo "start-up imposed $celsius C $vdd V: upper_q_pc = $&pc_imposed upper_sub_pc = $&pc_sub_imposed q_pc = $&pc_all_imposed sub_pc = $&pc_sub_all_imposed sub_peak_ua = $&peak_imposed"
  end
end
.endc

.end
