* clock_driver: clock gate, half-period gating and phase drivers

* Every pfet_01v8 here is drawn at L=0.25. At L=0.15 the ff corner leaks
* about 57 nA/um at 85 C, against 5 pA/um at L=0.25, and the shutdown
* current would be lost in the phase drivers alone.

* inverter
.subckt clock_driver_inv A Y VDD VSS wn=0.42 wp=0.84 lenn=0.15 lenp=0.25
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={lenn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lenp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clock_driver_inv

* two-input NAND, B next to VSS
.subckt clock_driver_nand2 A B Y VDD VSS
XNA Y A MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends clock_driver_nand2

* three-input NAND, C next to VSS
.subckt clock_driver_nand3 A B C Y VDD VSS
XNA Y A M1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB M1 B M2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNC M2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends clock_driver_nand3

* two-input NOR, B next to VDD
.subckt clock_driver_nor2 A B Y VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA Y A MID VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
XPB MID B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends clock_driver_nor2

* three-input NOR, C next to VDD
.subckt clock_driver_nor3 A B C Y VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA Y A M1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
XPB M1 B M2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
XPC M2 C VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends clock_driver_nor3

* exclusive OR of A and B from both polarities
.subckt clock_driver_xor2 A B AB BB Y VDD VSS
XN1 Y A M1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2 M1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN3 Y AB M2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN4 M2 BB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 M3 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
XP2 M3 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
XP3 Y AB M3 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
XP4 Y BB M3 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends clock_driver_xor2

* transmission gate
.subckt clock_driver_tg A B GN GP VDD VSS
XN A GN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP A GP B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends clock_driver_tg

* toggle flip-flop with reset, toggles on the rising edge of CK while T is high
.subckt clock_driver_tff T TB CK CKB R Q QB VDD VSS

* select Q or QB
XMQ Q D TB T VDD VSS clock_driver_tg
XMQB QB D T TB VDD VSS clock_driver_tg

* master, open while CK is low
XTM D M1 CKB CK VDD VSS clock_driver_tg
XGM M1 R M2 VDD VSS clock_driver_nor2
XIM M2 M3 VDD VSS clock_driver_inv
XTMF M3 M1 CK CKB VDD VSS clock_driver_tg

* slave, open while CK is high
XTS M2 S1 CK CKB VDD VSS clock_driver_tg
XGS S1 R Q VDD VSS clock_driver_nor2
XIS Q S2 VDD VSS clock_driver_inv
XTSF S2 S1 CKB CK VDD VSS clock_driver_tg
XIQ Q QB VDD VSS clock_driver_inv

Cwire_D D VSS 0.5f
Cwire_M1 M1 VSS 0.5f
Cwire_S1 S1 VSS 0.5f
Cwire_Q Q VSS 1f
.ends clock_driver_tff

* slow inverter for the non-overlap delay
.subckt clock_driver_slow A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends clock_driver_slow

* complementary gate phase, both low at each edge
* The active-low output PB kicks the first bank's PMOS gates. It falls
* before P rises and rises after P falls, so the second bank's kick, which
* follows P, sits inside it.
.subckt clock_driver_gate_pair REQB PB P VDD VSS
XREQ REQB REQ VDD VSS clock_driver_inv
XSET REQ PBN SETB VDD VSS clock_driver_nand2
XCLR REQB PN CLRB VDD VSS clock_driver_nand2
XP SETB P VDD VSS clock_driver_inv wn=0.84 wp=1.68
XPB CLRB PB VDD VSS clock_driver_inv wn=0.84 wp=1.68
XPN P PN VDD VSS clock_driver_inv
XPBN PB PBN VDD VSS clock_driver_inv
Cwire_REQ REQ VSS 1f
Cwire_SETB SETB VSS 1f
Cwire_CLRB CLRB VSS 1f
Cwire_PN PN VSS 1f
Cwire_PBN PBN VSS 1f
.ends clock_driver_gate_pair

* phase driver for one bank
.subckt clock_driver_phase A Y VDD VSS
XI1 A B VDD VSS clock_driver_inv wn=2 wp=5
* W=14/34 swings about 1.6 pF (a bank's flying capacitors and NMOS gate
* kicks in both stages) in about 2 ns at ss_cold
XI2 B Y VDD VSS clock_driver_inv wn=14 wp=34
Cwire_B B VSS 1f
.ends clock_driver_phase

* BOOST latch, open while its phase is low
.subckt clock_driver_phase_latch PH D E VDD VSS
XIPH PH PHB VDD VSS clock_driver_inv
XT D L PHB PH VDD VSS clock_driver_tg
XI L EB VDD VSS clock_driver_inv
XIE EB E VDD VSS clock_driver_inv
XTF E L PH PHB VDD VSS clock_driver_tg
Cwire_L L VSS 0.5f
.ends clock_driver_phase_latch

* active-low PMOS kick of the second bank, inside its gate phase
.subckt clock_driver_kick G E K VDD VSS
XNAND G E KB1 VDD VSS clock_driver_nand2
XI1 KB1 KB2 VDD VSS clock_driver_inv
XI2 KB2 K VDD VSS clock_driver_inv wn=0.84 wp=1.68
Cwire_KB1 KB1 VSS 0.5f
.ends clock_driver_kick

.subckt clock_driver CLK EN PUMP_EN TRIP BIAS_OK BOOST CLKG PH1 PH2 K1 K2 PH1X PH2X K1X K2X VDD VSS

* latch-based clock gate
* The latch loads EN only while CLK is low and is built from NOR gates whose
* CLK transistors sit next to the output, so a running CLK toggles nothing
* while EN is low.
XIEN EN ENB VDD VSS clock_driver_inv
XSET CLK ENL ENB SET VDD VSS clock_driver_nor3
XRST CLK EN ENLB RST VDD VSS clock_driver_nor3
XLQ RST ENLB ENL VDD VSS clock_driver_nor2
XLQB SET ENL ENLB VDD VSS clock_driver_nor2
XGATE CLK ENL CLKGB VDD VSS clock_driver_nand2
XCLKG CLKGB CLKG VDD VSS clock_driver_inv wn=0.84 wp=1.68
XCKB CLKG CKB VDD VSS clock_driver_inv wn=0.84 wp=1.68

* transfer enable
XIPE PUMP_EN PEB VDD VSS clock_driver_inv
XITR TRIP TRIPB VDD VSS clock_driver_inv
XEN TRIPB BIAS_OK PUMP_EN TB VDD VSS clock_driver_nand3
XIT TB T VDD VSS clock_driver_inv

* one toggle on each clock edge
XFR T TB CLKG CKB PEB Q1 Q1B VDD VSS clock_driver_tff
XFF T TB CKB CLKG PEB Q2 Q2B VDD VSS clock_driver_tff

* phase state and first-transfer flag
* RUN holds PH2 low after reset until the first transfer, so enabling the
* pump does not itself make a transfer.
XP Q1 Q2 Q1B Q2B P VDD VSS clock_driver_xor2
XRUN PEB RUNB RUN VDD VSS clock_driver_nor2
XRUNB P RUN RUNB VDD VSS clock_driver_nor2
XIP P PB VDD VSS clock_driver_inv
XA1 PB A1 VDD VSS clock_driver_inv
XA2 P RUNB A2 VDD VSS clock_driver_nor2

* non-overlap delay
XD11 A1 D11 VDD VSS clock_driver_slow
XD12 D11 D12 VDD VSS clock_driver_slow
XD13 D12 D13 VDD VSS clock_driver_slow
XD14 D13 D14 VDD VSS clock_driver_slow
XD15 D14 A1DB VDD VSS clock_driver_inv
XD21 A2 D21 VDD VSS clock_driver_slow
XD22 D21 D22 VDD VSS clock_driver_slow
XD23 D22 D23 VDD VSS clock_driver_slow
XD24 D23 D24 VDD VSS clock_driver_slow
XD25 D24 A2DB VDD VSS clock_driver_inv

* capacitor phases, each rising only after the other has fallen
XN1 A1DB PH2 N1 VDD VSS clock_driver_nor2
XN2 A2DB PH1 N2 VDD VSS clock_driver_nor2
XPH1 N1 PH1 VDD VSS clock_driver_phase
XPH2 N2 PH2 VDD VSS clock_driver_phase

* gate phases, inside the capacitor phases
* Each rises after its capacitor phase is up and falls at once with the
* phase state, a delay line ahead of the capacitor phase.
XG1 A1 PH1 G1REQB VDD VSS clock_driver_nand2
XG2 A2 PH2 G2REQB VDD VSS clock_driver_nand2
XG1P G1REQB K1 G1 VDD VSS clock_driver_gate_pair
XG2P G2REQB K2 G2 VDD VSS clock_driver_gate_pair

* second bank, on BOOST
* Each phase takes BOOST through a latch that holds while that phase is
* high, so the second bank joins or leaves between its own transfers and
* never gets a cut phase. Its PMOS kicks follow the inner gate phase.
XB1 PH1 BOOST E1 VDD VSS clock_driver_phase_latch
XB2 PH2 BOOST E2 VDD VSS clock_driver_phase_latch
XN1X N1 E1 N1XB VDD VSS clock_driver_nand2
XN2X N2 E2 N2XB VDD VSS clock_driver_nand2
XI1X N1XB N1X VDD VSS clock_driver_inv
XI2X N2XB N2X VDD VSS clock_driver_inv
XPH1X N1X PH1X VDD VSS clock_driver_phase
XPH2X N2X PH2X VDD VSS clock_driver_phase
XK1X G1 E1 K1X VDD VSS clock_driver_kick
XK2X G2 E2 K2X VDD VSS clock_driver_kick

* wire loads
Cwire_CLKGB CLKGB VSS 1f
Cwire_CLKG CLKG VSS 5f
Cwire_CKB CKB VSS 5f
Cwire_ENL ENL VSS 1f
Cwire_T T VSS 3f
Cwire_TB TB VSS 3f
Cwire_PEB PEB VSS 3f
Cwire_P P VSS 1f
Cwire_A1 A1 VSS 1f
Cwire_A2 A2 VSS 1f
Cwire_PH1 PH1 VSS 20f
Cwire_PH2 PH2 VSS 20f
Cwire_G1 G1 VSS 2f
Cwire_K1 K1 VSS 5f
Cwire_G1REQB G1REQB VSS 1f
Cwire_G2 G2 VSS 2f
Cwire_K2 K2 VSS 5f
Cwire_N1 N1 VSS 1f
Cwire_N2 N2 VSS 1f
Cwire_PH1X PH1X VSS 20f
Cwire_PH2X PH2X VSS 20f
Cwire_K1X K1X VSS 5f
Cwire_K2X K2X VSS 5f
Cwire_G2REQB G2REQB VSS 1f
.ends clock_driver
