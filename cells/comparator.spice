* Current-steering comparator

.subckt comparator IN TRIP VN VP VCN VCP EN BIAS_OK VDD VSS
Xloop IN TRIP VN VP VCN VCP EN BIAS_OK VDD VSS out out comparator_loop
.ends comparator

* comparator with the clamp loop open
* OUT is the amplifier output and FB the sources of the clamp pair. The
* comparator ties them together, and the clamp_loop testbench opens them with
* its loop probe, so that the loop it measures is exactly this netlist.
.subckt comparator_loop IN TRIP VN VP VCN VCP EN BIAS_OK VDD VSS out fb

* enable inverter
XMenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cascoded inverter amplifier
* The input pair is sized for E near VDD/2 and under 3 uA at E at every
* corner, so the cascodes only limit the current away from E and never set
* the threshold. An lvt PMOS is needed because pfet_01v8 is nearly off at
* VDD/2 at ss_cold.
XMai_p ap IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMac_p out VCP ap VDD sky130_fd_pr__pfet_01v8 w=2.52 l=1 ad=0.731 as=0.731 pd=5.6 ps=5.6 $ 6x the VCP replica, about 3.4 uA limit
XMac_n out VCN an VSS sky130_fd_pr__nfet_01v8 w=2.52 l=1 ad=0.731 as=0.731 pd=5.6 ps=5.6 $ 6x the VCN replica
XMai_n an IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* common-gate clamp pair
XMn IN VN fb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a tenth of its bias replica, a few nA at E
XMp IN VP fb VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ a tenth of its bias replica, sources 1.7 uA at ss_cold

* shutdown clamp
XMcl IN enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L for low leakage on IN

* first restoring inverter
* An exact copy of the amplifier and of the replica that sets E in the bias
* cell, so that its threshold sits in the middle of the clamp's dead zone.
XMri_p rp out VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrc_p rst VCP rp VDD sky130_fd_pr__pfet_01v8 w=2.52 l=1 ad=0.731 as=0.731 pd=5.6 ps=5.6
XMrc_n rst VCN rn VSS sky130_fd_pr__nfet_01v8 w=2.52 l=1 ad=0.731 as=0.731 pd=5.6 ps=5.6
XMri_n rn out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate the decision with BIAS_OK
XMg_pa tripb rst VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg_pb tripb BIAS_OK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg_na tripb rst gn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg_nb gn BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output driver
XMo_p TRIP tripb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo_n TRIP tripb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
Cwire_out out VSS 1f
Cwire_fb fb VSS 0.5f
Cwire_ap ap VSS 0.5f
Cwire_an an VSS 0.5f
Cwire_rst rst VSS 1f
Cwire_tripb tripb VSS 1f
Cwire_in IN VSS 1f

.ends comparator_loop
