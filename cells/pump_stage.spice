* pump_stage: cross-coupled doubler

* The PMOS switch gates come from two cross-coupled level shifters on OUT, so
* each gate swings from GL to OUT instead of following the opposite flying
* node. The lower stage takes GL = VSS, the upper stage GL = VDD, and both
* take the clock driver's gate phases. A conducting PMOS then sees at least
* OUT - GL of gate drive, so every transfer runs to completion at ss_cold,
* while no gate-source or gate-drain pair of the upper stage exceeds
* VOUT - VDD (3.9 V with VOUT at its 5.9 V open-circuit level at ff_hot).
* The gate phases sit inside the capacitor phases, so a PMOS gate is back at
* OUT before its flying node falls.
.subckt pump_stage IN OUT PHA PHB GA GB FA FB INA INAB INB INBB HA HB GL VSS wpu=0.42 lpu=1

* flying capacitors
* 17.5 x 17.5 um gives 0.61 pF. Start-up at sf_cold and at ss with low RC
* sets the lower bound, the ripple at ss_cold and fs_hot the upper: 0.72 pF
* gave 127 mV of ripple at ss_cold, 5 uA.
XCA FA PHA sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XCB FB PHB sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
* Bottom plate on the driven node: 0.04 fF/um2 over 306 um2 plus fringe
Cbot_PHA PHA VSS 14f
Cbot_PHB PHB VSS 14f
Cbot_PHA_gate PHA VSS 4f
Cbot_PHB_gate PHB VSS 4f

* NMOS switches, p-well on IN
* W=5 gives about 1 kohm at VGS = 1.3 V, well under 25 ns / 0.5 pF
XNA FA NGA IN IN sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNB FB NGB IN IN sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS gate bootstrap
* The NMOS gates swing from IN to IN + 0.8 VDD on their own unloaded
* doubler. Taken from the opposite flying node instead, a gate falls to OUT
* during each transfer, which leaves no drive while OUT is still near IN at
* start-up.
XCGA NGA PHB sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 160 fF against about 25 fF of gate and wire
XCGB NGB PHA sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XNGA NGA NGB IN IN sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only restores the gate charge
XNGB NGB NGA IN IN sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS switches, n-well on OUT
* Every gate edge is charged from OUT, so the switch is kept small. W=4
* gives about 2.5 kohm with the boosted gate drive, 1.5 ns against 0.61 pF.
XPA OUT GA FA OUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB OUT GB FB OUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* shifter input bootstrap
* The pull-down gates swing from GL to GL + 0.85 VDD on kicked nodes, so the
* upper stage, whose pull-downs stand on VDD, is driven as hard as the lower.
XCKA KA INA sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF against about 12 fF of gate and wire
XCKAB KAB INAB sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCKB KB INB sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCKBB KBB INBB sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRKA KA KAB GL GL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ restores the low level only
XRKAB KAB KA GL GL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRKB KB KBB GL GL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRKBB KBB KB GL GL sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* level shifter for GA
* The pull-ups are set per stage, weak enough that a W=6 pull-down with
* 1.4 V of drive wins at sf_cold and strong enough to turn the switch off
* within the 4 ns between the gate phase and the capacitor phase. Each flip
* draws its crowbar current from OUT, so a stronger pull-up lowers the
* open-circuit level.
* Without cascodes no gate-drain pair exceeds OUT - GL, under 4 V.
XLPA GA HA OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w={wpu} l={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*wpu+0.58} ps={2*wpu+0.58}
XLPHA HA GA OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w={wpu} l={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*wpu+0.58} ps={2*wpu+0.58}
XLNA GA KA GL GL sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLNHA HA KAB GL GL sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* level shifter for GB
XLPB GB HB OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w={wpu} l={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*wpu+0.58} ps={2*wpu+0.58}
XLPHB HB GB OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w={wpu} l={lpu} ad={0.29*wpu} as={0.29*wpu} pd={2*wpu+0.58} ps={2*wpu+0.58}
XLNB GB KB GL GL sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLNHB HB KBB GL GL sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* well junctions
* The switch p-well (on IN) and the shifter p-well (on GL) sit in one deep
* n-well on OUT. The PMOS n-well on OUT merges with that deep n-well, so one
* deep-n-well diode to substrate carries the whole 30 x 22 um region.
* The two p-well junctions are their capacitance alone (the kit's pw2dn
* model at -1 V for 72 and 84 um2), because every kit junction model of
* this kind stalls ngspice's transient once it is forward biased, as both
* are while OUT is still below them at start-up. The PMOS drain junctions
* on OUT still carry that forward current.
Cjunction_IN IN OUT 30f
Cjunction_GL GL OUT 33f
XDNW VSS OUT sky130_fd_pr__model__parasitic__diode_ps2dn area=660 perim=104

* wire loads
Cwire_FA FA VSS 5f
Cwire_FB FB VSS 5f
Cwire_NGA NGA VSS 3f
Cwire_NGB NGB VSS 3f
Cwire_GA GA VSS 3f
Cwire_GB GB VSS 3f
Cwire_HA HA VSS 2f
Cwire_HB HB VSS 2f
Cwire_KA KA VSS 1f
Cwire_KAB KAB VSS 1f
Cwire_KB KB VSS 1f
Cwire_KBB KBB VSS 1f
Cbot_INA INA VSS 2f
Cbot_INAB INAB VSS 2f
Cbot_INB INB VSS 2f
Cbot_INBB INBB VSS 2f
Cwire_OUT OUT VSS 5f
.ends pump_stage
