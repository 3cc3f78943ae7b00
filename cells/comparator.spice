* Current-steering comparator

* The amplifier output (out) and the sources of the clamp pair (fb) are
* separate ports. Every instance ties them together one level up, and the
* clamp_loop testbench opens them with its loop probe, so that the loop it
* measures is exactly this netlist, drawn or not.
.subckt comparator IN TRIP VN VP VCN VCP EN BIAS_OK VDD VSS out fb

* enable inverter
XMenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cascoded inverter amplifier
* The input pair is sized so that E sits near VDD/2 and the current at E
* stays under the cascodes' limit at every corner. Where both halves are
* current-limited at E, the threshold is set by the two limits instead of
* the inverter, and E moves by hundreds of millivolts.
XMai_p ap IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt, pfet_01v8 is nearly off at VDD/2 at ss_cold; W=3 still sources 3 uA with IN 0.17 V under E at sf_cold
XMac_p out VCP ap VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drain on out; at W=1 the lost headroom raised E by 40 mV at fs_hot
XMac_n out VCN an VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMai_n an IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=4 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ keeps the PMOS ratio of 2.4, so E stays near VDD/2

* common-gate clamp pair
XMn IN VN fb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a fortieth of its bias replica, about 1 nA at E
XMp IN VP fb VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.4 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ a fortieth of its bias replica, lvt so that VP stays above VSS at ss_cold

* input capacitor
* The capacitor lowers the amplifier's gm/C_in below the clamp pole
* gm_clamp/C_o at 100 nA, which the clamp loop needs for 45 degrees. With
* the pole fixed by the clamp device's weak-inversion gm, the delay at a
* given margin scales with C_o, so out is kept light and C_in follows the
* amplifier's gm. The bottom plate is on VSS.
XCin IN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF

* shutdown clamp
XMcl IN enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L for low leakage on IN

* first restoring inverter
* It keeps the amplifier's ratio of PMOS to NMOS strength, so that its
* threshold sits near E, at short L, so that it loads out lightly. Its
* threshold mismatch reaches the offset only through the clamp pair's
* current at the switching point, which the long Mn and Mp keep near 1 nA.
* Its cascodes share VCP and VCN with the amplifier's, and rp and rn swing
* by hundreds of millivolts as it switches. Their gate capacitance couples
* that swing into the lines and so into the amplifier's starved current,
* which closes a second loop around out. The cascodes are therefore small.
XMri_p rp out VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ short, to keep out light
XMrc_p rst VCP rp VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ W/L of 5 sets the starved current, on a sixteenth of the gate area of 5.04/1
XMrc_n rst VCN rn VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as Mrc_p
XMri_n rn out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate the decision with BIAS_OK
XMg_pa tripb rst VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg_pb tripb BIAS_OK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg_na tripb rst gn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg_nb gn BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output driver
XMo_p TRIP tripb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ off in shutdown; at L=0.15 it leaked 52 nA at ff_hot, at L=0.25 under 0.1 nA, W=1.5 keeps the drive
XMo_n TRIP tripb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends comparator
