* pump_stage: cross-coupled doubler

* The PMOS switch gates come from two cross-coupled level shifters on OUT, so
* each gate swings from GL to OUT instead of following the opposite flying
* node. The lower stage takes GL = VSS and its inputs from the clock driver's
* gate phases. The upper stage takes GL = VDD and its inputs from the lower
* stage's shifter outputs, which swing 0 to V1. A conducting PMOS then sees
* a gate drive of 2 VDD (lower) or V1 (upper) rather than VDD, so every
* transfer runs to completion at ss_cold.
* With GL = VDD in the upper stage no gate-source or gate-drain pair exceeds
* VOUT - VDD (3.9 V with VOUT at its 5.9 V open-circuit level at ff_hot).
* The shifter pull-downs sit under cascodes gated by IN, which keeps their
* drains below IN and so their gate-drain voltage below 5 V.
* The gate phases sit inside the capacitor phases, so a PMOS gate is back at
* OUT before its flying node falls.
.subckt pump_stage IN OUT PHA PHB GA GB FA FB INA INAB INB INBB HA HB GL VSS

* flying capacitors
* 16 x 16 um gives 0.5 pF, sized for a 35 mV step at ff_hot
XCA FA PHA sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCB FB PHB sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* Bottom plate on the driven node: 0.04 fF/um2 over 256 um2 plus fringe
Cbot_PHA PHA VSS 13f
Cbot_PHB PHB VSS 13f

* NMOS switches, p-well on IN
* W=5 gives about 1 kohm at VGS = 1.62 V, well under 25 ns / 0.5 pF
XNA FA FB IN IN sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNB FB FA IN IN sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS switches, n-well on OUT
* W=10 gives under 1 kohm with the boosted gate drive
XPA OUT GA FA OUT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB OUT GB FB OUT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* level shifter for GA
* Small cross-coupled pull-ups so the W=3 pull-downs win at ss_cold
XLPA GA HA OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPHA HA GA OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLCA GA IN CA GL sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLCHA HA IN CHA GL sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLNA CA INA GL GL sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLNHA CHA INAB GL GL sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* level shifter for GB
XLPB GB HB OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPHB HB GB OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLCB GB IN CB GL sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLCHB HB IN CHB GL sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLNB CB INB GL GL sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLNHB CHB INBB GL GL sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* well junctions
* The switch p-well (on IN) and the shifter p-well (on GL) sit in one deep
* n-well on OUT. The PMOS n-well on OUT merges with that deep n-well, so one
* deep-n-well diode to substrate carries the whole 30 x 22 um region.
XDSW IN OUT sky130_fd_pr__model__parasitic__diode_pw2dn area=72 perim=36
XDLS GL OUT sky130_fd_pr__model__parasitic__diode_pw2dn area=84 perim=40
XDNW VSS OUT sky130_fd_pr__model__parasitic__diode_ps2dn area=660 perim=104

* wire loads
Cwire_FA FA VSS 5f
Cwire_FB FB VSS 5f
Cwire_GA GA VSS 3f
Cwire_GB GB VSS 3f
Cwire_HA HA VSS 2f
Cwire_HB HB VSS 2f
Cwire_CA CA VSS 0.5f
Cwire_CB CB VSS 0.5f
Cwire_CHA CHA VSS 0.5f
Cwire_CHB CHB VSS 0.5f
Cwire_OUT OUT VSS 5f
.ends pump_stage
