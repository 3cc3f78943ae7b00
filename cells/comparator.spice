* Current-steering comparator

.subckt comparator IN TRIP VN VP VCN VCP EN BIAS_OK VDD VSS

* enable inverter
XMenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cascoded inverter amplifier
* The cascodes carry the starving current. With the input devices in triode
* the stack current is set by VCP and VCN, so gm stays low at ff_hot.
XMai_p ap IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short L for its lower |Vt| at 1.62 V
XMac_p out VCP ap VDD sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 4x the bias replica, about 2.6 uA limit
XMac_n out VCN an VSS sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 4x the bias replica
XMai_n an IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-gate clamp pair
XMn IN VN out VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a tenth of its bias replica, a few nA at E
XMp IN VP out VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ a tenth of its bias replica, sources 1.7 uA at ss_cold

* shutdown clamp
XMcl IN enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L for low leakage on IN

* first restoring inverter
* A quarter of the amplifier, the same as the replica that sets E in the bias
* cell, so that its threshold sits in the middle of the clamp's dead zone.
XMri_p rp out VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrc_p rst VCP rp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrc_n rst VCN rn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMri_n rn out VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate the decision with BIAS_OK
XMg_pa tripb rst VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg_pb tripb BIAS_OK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg_na tripb rst gn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg_nb gn BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output driver
XMo_p TRIP tripb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo_n TRIP tripb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
Cwire_out out VSS 1.5f
Cwire_ap ap VSS 0.5f
Cwire_an an VSS 0.5f
Cwire_rst rst VSS 1f
Cwire_tripb tripb VSS 1f
Cwire_in IN VSS 1f

.ends comparator
