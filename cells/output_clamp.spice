* Output overvoltage clamp

.subckt output_clamp VOUT EN RREF_P VDD VSS SG SHG

* enable inverter
XMenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives gates only; long L trims shutdown leakage
XMenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMenp

* level shifter, VDD to VOUT
Xls_pa GATE LOWB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak load, long L, as in the sense switch
Xls_pb LOWB GATE VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak load, long L
Xls_na GATE EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wins against a 0.42/2 load with VDD at 1.62 V and VOUT charged
Xls_nb LOWB ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the other side

* divider switch
* The switch sits at the VOUT end, so the divider and the tap rest at VSS in
* shutdown and the comparator can be built of thin-oxide devices.
Xsw DTOP GATE VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm on; a 0.42/1 switch bent the divider's current by 0.6 nA at 4.3 V

* divider, 27 units with the tap 7 up, 1.2 V x 27 / 7 = 4.63 V
Xd1 DTOP d1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6 $ 300k unit, as in the sense resistor; 8.1 Mohm draws 0.53 uA at 4.3 V
Xd2 d1 d2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd3 d2 d3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd4 d3 d4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd5 d4 d5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd6 d5 d6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd7 d6 d7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd8 d7 d8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd9 d8 d9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd10 d9 d10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd11 d10 d11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd12 d11 d12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd13 d12 d13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd14 d13 d14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd15 d14 d15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd16 d15 d16 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd17 d16 d17 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd18 d17 d18 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd19 d18 d19 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd20 d19 TAP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd21 TAP d21 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd22 d21 d22 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd23 d22 d23 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd24 d23 d24 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd25 d24 d25 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd26 d25 d26 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xd27 d26 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6

* divider end dummies
Xdummy1 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xdummy2 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6

* tap capacitor
* Xcff cancels the pole that the tap's 1.56 Mohm makes with the pair's gate a
* few MHz above the loop's crossover. The margin at 5 uA, fs_hot, was 20
* degrees without it and 39 degrees with 3.9 fF. The bottom plate is on DTOP,
* which the switch drives.
Xcff TAP DTOP sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF

* bias, VDD less a diode over 4 units
* About 0.9 uA at tt, 0.6 uA at ss_cold and 1.3 uA at ff_hot. The tail copies
* it once and the driver's sink twice.
Xb_en BTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, about 20 mV of drop
Xb1 BTOP b1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6 $ 1.2 Mohm; the tail current sets the shunt's full current
Xb2 b1 b2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xb3 b2 b3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xb4 b3 NB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xb_d1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit; long L for matching and output resistance
Xb_d2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second unit of the diode
Xb_off NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the copies off in shutdown

* detector
* Every node of the loop but VOUT is a diode. The pair's loads are diodes,
* the driver copies the tap side four times against a sink of two tails, and
* the shunt copies the diode on SG, so OUTA and SG have their poles far above
* the crossover of about 1.5 MHz that VOUT's 20 pF sets. At balance the copies
* equal the sink, so the shunt starts as the tap passes RREF_P whatever the
* shunt's threshold. Its full current is the copy ratio times two tails.
* The loads and copies have their bodies on VDD, so while VDDA floats in
* shutdown they are back-biased, which cuts the clamp's shutdown current
* at fs_hot from 13.5 to 8.3 nA.
Xamp_en VDDA ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the PMOS copies' lvt leakage in shutdown; one supply for the loads and copies keeps their ratio
Xtail1 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, the whole bias current
Xtail2 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xin_tap OUTA TAP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2 for 2.4 mV of Vt sigma, weak inversion
Xin_ref MIR RREF_P TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Xin_tap; RREF_P sees this gate and nothing else
Xld_d MIR MIR VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the pair's drains alike
Xld_o OUTA OUTA VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for headroom at 1.62 V and -40 C; L=1 keeps OUTA's five gates small
Xoff_outa OUTA EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum; without it OUTA decays to VSS in shutdown and the copies fire the shunt at enable

* driver
Xdrv_p1 SG OUTA VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four copies of Xld_o
Xdrv_p2 SG OUTA VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrv_p3 SG OUTA VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrv_p4 SG OUTA VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrv_n1 SG NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units, two tails' worth
Xdrv_n2 SG NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrv_n3 SG NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrv_n4 SG NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff_sg SG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the shunt off in shutdown

* shunt, a copy of Xsg_d
* The units are Xsg_d's length and share its width bin of the model, so the
* ratio holds at every corner; a single 0.42 um diode against one wide shunt
* gave 41 at tt and 23 at sf_cold.
Xsg_d SG SG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, so SG's pole stays high at 5 uA
Xshunt1 VOUT SHG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 16 units, a ratio of about 40 for 59 uA at 5.0 V, ss_cold; L=1 for under 2 nA off at ff_hot
Xshunt2 VOUT SHG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xshunt3 VOUT SHG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xshunt4 VOUT SHG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xshunt5 VOUT SHG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xshunt6 VOUT SHG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xshunt7 VOUT SHG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xshunt8 VOUT SHG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xshunt9 VOUT SHG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xshunt10 VOUT SHG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xshunt11 VOUT SHG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xshunt12 VOUT SHG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xshunt13 VOUT SHG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xshunt14 VOUT SHG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xshunt15 VOUT SHG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xshunt16 VOUT SHG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* n-wells to substrate
Xwell_vout VSS VOUT sky130_fd_pr__model__parasitic__diode_pd2nw area=30 perim=22 $ one well holds the divider switch and the shifter loads
Xwell_vdd VSS VDD sky130_fd_pr__model__parasitic__diode_pd2nw area=40 perim=26 $ one well holds the ten thin-oxide PMOS

* wire loads
Cwire_gate GATE VSS 1f
Cwire_lowb LOWB VSS 0.5f
Cwire_enb ENB VSS 1f $ runs to the shifter, the bias and both pull-downs
Cwire_dtop DTOP VSS 1f $ to the resistor row, with Xcff's bottom plate
Cwire_tap TAP VSS 2f $ from the middle of the row to the pair
Cwire_btop BTOP VSS 0.5f
Cwire_nb NB VSS 2f $ to the tail and the driver's sink
Cwire_tail TAIL VSS 0.5f
Cwire_mir MIR VSS 0.5f
Cwire_outa OUTA VSS 1f $ to the load and the four copies
Cwire_vdda VDDA VSS 0.5f
Cwire_sg SG VSS 2f $ to the shunt units beside VOUT

.ends output_clamp
