* pump_stage: cross-coupled doubler

* Both switch gates sit on kicked nodes, so no gate charge is drawn from OUT.
* The PMOS gates are restored to OUT and kicked down by 0.9 VDD from the
* active-low gate phases KA and KB, which sit inside the capacitor phases.
* The NMOS gates are restored to IN and kicked up by 0.8 VDD from the
* opposite capacitor phase. A conducting switch then sees at least 0.9 VDD
* of gate drive plus the gap between its flying node and OUT, whatever OUT
* is at start-up, and no gate pair exceeds VOUT - IN.
.subckt pump_stage IN OUT PHA PHB KA KB VSS side=12.5 wn=4 wp=3

* flying capacitors
* cap_mim_m3_1 of side x side um, 0.31 pF at 12.5 um
XCA FA PHA sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XCB FB PHB sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
* Bottom plate on the driven node: 0.04 fF/um2 plus fringe
Cbot_PHA PHA VSS {0.046f*(side*side+49)}
Cbot_PHB PHB VSS {0.046f*(side*side+49)}
Cbot_KA KA VSS 2.3f
Cbot_KB KB VSS 2.3f

* NMOS switches, p-well on IN
XNA FA NGA IN IN sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB FB NGB IN IN sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}

* NMOS gate bootstrap
* Taken from the opposite flying node instead, a gate would fall to OUT
* during each transfer and leave no drive while OUT is still near IN.
XCGA NGA PHB sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF against about 15 fF of gate and wire
XCGB NGB PHA sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XNGA NGA NGB IN IN sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only restores the gate charge
XNGB NGB NGA IN IN sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS switches, n-well on OUT
XPA OUT GA FA OUT sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB OUT GB FB OUT sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}

* PMOS gate bootstrap
* A ratioed level shifter here drew its gate and crowbar charge from OUT,
* 7.2 uA at sf_cold, which cost 0.74 V of the open-circuit level. The kick
* charge now comes from the gate-phase drivers on VDD.
XCPA GA KA sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF against about 12 fF of gate and wire
XCPB GB KB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XPGA GA GB OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only restores the gate charge
XPGB GB GA OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* well junctions
* The switch p-well on IN sits in a deep n-well on OUT, with which the PMOS
* n-well merges, so one deep-n-well diode to substrate carries the region.
* The p-well junction is its capacitance alone (the kit's pw2dn model at
* -1 V for 72 um2), because every kit junction model of this kind stalls
* ngspice's transient once it is forward biased, as it is while OUT is
* still below IN at start-up.
* At a start from 0 V the two upper switch p-wells (one a bank, V1 over
* VOUT) carry 16 to 173 pC forward, 15 to 169 pC of it into the substrate,
* peaking at 2.8 mA. The two lower ones carry under 2.5 pC. See the page
* "Forward p-well junctions at start-up".
Cjunction_IN IN OUT 30f
XDNW VSS OUT sky130_fd_pr__model__parasitic__diode_ps2dn area=300 perim=70

* wire loads
Cwire_FA FA VSS 5f
Cwire_FB FB VSS 5f
Cwire_NGA NGA VSS 3f
Cwire_NGB NGB VSS 3f
Cwire_GA GA VSS 3f
Cwire_GB GB VSS 3f
Cwire_OUT OUT VSS 5f
.ends pump_stage
