* Comparator bias

.subckt comparator_bias VN VP VCN VCP BIAS_OK EN VDD VSS

* enable inverter
XMenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* beta multiplier, about 0.65 uA a branch
XMb_n1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb_n2 vbp vbn vr VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ K = 8, weak inversion
XMb_p1 vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb_p2 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb1 vr vr1 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRb2 vr1 vr2 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRb3 vr2 vr3 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRb4 vr3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=45

* start-up kick
* st is precharged to VDD while EN is low. After EN rises it pulls vbp down
* until the multiplier's own current discharges st, and then draws nothing.
XMst_pre st EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMst_kick vbp st sx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMst_en sx EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMst_dis st vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* shutdown pulls
XMoff_vbp vbp EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMoff_vbn vbn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMoff_vcp VCP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMoff_vcn VCN enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMoff_vp VP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMoff_vn VN enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMoff_ok okx enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VCP, replica of the amplifier's PMOS half with its input fully on
XMcp_i cpi VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same device as the amplifier input
XMcp_c VCP VCP cpi VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L lowers VCP, which leaves the amplifier input device in saturation
XMcp_s VCP vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the multiplier current, so VCP sits low enough for the three-times input pair

* VCN, replica of the amplifier's NMOS half with its input fully on
XMcn_i cni VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=4 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ same device as the amplifier input
XMcn_c VCN VCN cni VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L raises VCN for the same reason
XMcn_s VCN vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the multiplier current; at 0.65 uA the input NMOS left saturation at fs_hot and E drifted for 500 ns after enable

* amplifier replica, input shorted to output, sets E
* A third of the comparator's amplifier, with its ratios and lengths, so
* that its threshold is E at a third of the current. Its source node is e_n,
* since a node named en would be the port EN in ngspice.
XMe_ip ep e VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe_cp e VCP ep VDD sky130_fd_pr__pfet_01v8 w=0.67 l=0.5 ad=0.194 as=0.194 pd=1.92 ps=1.92
XMe_cn e VCN e_n VSS sky130_fd_pr__nfet_01v8 w=0.67 l=0.5 ad=0.194 as=0.194 pd=1.92 ps=1.92
XMe_in e_n e VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VN and VP, clamp replicas standing on E
* The replicas are 40 times the W/L of Mn and Mp, so the pair carries about
* 1 nA at E and leaves a dead zone of about 200 mV either side.
XMvn_d VN VN e VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
XMvn_s VN vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 35 nA
XMvp_d VP VP e VDD sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 ad=2.44 as=2.44 pd=17.4 ps=17.4 $ lvt, as Mp: pfet_01v8 ran VP into VSS at ss_cold
XMvp_s VP vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 35 nA

* cascode and clamp kick
* While st is high the kick holds VCP and VP low and VCN and VN high, with
* every cascode of the comparator fully on and the clamp pair tying IN to
* the amplifier output. The amplifier and the restoring inverter read IN
* from the first nanoseconds, and IN starts at E rather than at the shutdown
* clamp's 0 V. When st falls the replicas settle from that side, through
* their diodes, in a few tens of nanoseconds. From their shutdown levels
* they slewed on their own sources for 150 to 400 ns. The kick is in series
* with the enable (ksx, kcn), since st is high in shutdown too. The replica
* path from VN through E to VP carries current while the kick lasts.
XMk_cp VCP st ksx VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ moves VCP and its 0.5 pF in a few nanoseconds
XMk_vp VP st ksx VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VP and its 0.5 pF, against the VP diode
XMk_sx ksx EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable for both, wider than the two together; L=0.25 for low off current
XMk_cn VCN stb kcn VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS width for the same speed
XMk_vn VN stb kcn VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMk_vp
XMk_en kcn enb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ enable for both; L=0.25, since at L=0.15 its off current at ff_hot added about 115 nA in shutdown

* bias decoupling
* The comparator's switching couples through the cascode and clamp gates
* into these high-impedance lines and moves E, VN and VP by up to 70 mV.
* The clamp then dragged IN back across the threshold and TRIP chattered at
* 8 MHz. Each line gets about 0.5 pF of gate oxide, inverted at its level.
XCd_vcp VDD VCP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 64 um2, VCP near 0.1 V
XCd_vcn VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 64 um2, VCN near 1 V
XCd_vn VSS VN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 64 um2, VN near 1.5 V
XCd_vp VDD VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 64 um2, VP near 0.7 V

* BIAS_OK detector
* A third branch repeats the degenerated side of the multiplier against a
* 2x PMOS copy. Well below the design point the degenerated device wins and
* okx stays low. The copy trips near half the final current, and the
* settling delay below, which charges from the bias current, does the rest.
* Note that the multiplier overshoots once the kick ends, and BIAS_OK rises
* 78 to 196 ns after EN with the current still at 125 to 192% of its final
* value (bias_startup at the five locked corners). BIAS_OK therefore means
* that the kick is over and the loop has current, not that it has settled.
* The settle timer's sixteen clocks after EN (750 to 800 ns, against a
* settling to 10% within 195 to 253 ns) give the comparator its settled
* bias.
XMok_pa2 okx vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two exact copies of Mb_p2, 2x
XMok_pb2 okx vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a 1.5x device (w=1.5) read 1.0x in one of 40 mismatch samples
XMok_n okx vbn okr VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XRok1 okr okr1 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRok2 okr1 okr2 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRok3 okr2 okr3 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRok4 okr3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=45

* BIAS_OK gate
* The kick current also flows in the PMOS diode, so okx reads high while
* the kick is on. BIAS_OK therefore also waits for st to fall.
XMst_ip stb st VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMst_in stb st VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMok_pa okb okx VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMok_pb okb stb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMok_na okb okx okg VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMok_nb okg stb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* settling delay
* After the kick the amplifier still has to bring IN from 0 V to E through
* the clamp pair, on its own starved current of a few microamps into the
* 200 fF input capacitor. The delay charges okd from a copy of the bias
* current, so it tracks that slew over the corners.
XMdl_s dls vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the multiplier's PMOS, about 0.65 uA
XMdl_sw okd okb dls VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdl_rst okd okb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ empties okd at once when okb rises
XCdl VDD okd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.14 pF, inverted from 0 V to past the inverter threshold; 70 ns after the kick at tt

* output buffer
XMok_p1 okdb okd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMok_n1 okdb okd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMok_p2 BIAS_OK okdb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the comparator's TRIP driver: off in shutdown, L=0.25 for its off current
XMok_n2 BIAS_OK okdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends comparator_bias
