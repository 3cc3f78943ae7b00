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

* speed-up capacitor
* Xcff carries most of a VOUT step to the tap at once, which brings the
* response at ss_cold from about 137 to 105 ns. It is kept under the value
* that matches the divider ratio, so the tap never overshoots its final level.
* A 5.1 fF capacitor overshot by 9% of the step at ss_cold. The bottom plate
* is on DTOP, which the switch drives.
Xcff TAP DTOP sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ 3.9 fF

* bias, VDD less a diode over 16 units
* About 0.25 uA at tt, 0.17 uA at ss_cold and 0.35 uA at ff_hot. The tail and
* the driver's sink each copy it once.
Xb_en BTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, under 10 mV of drop
Xb1 BTOP b1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6 $ 16 units for 4.8 Mohm keep the clamp's VDD current under 1 uA
Xb2 b1 b2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xb3 b2 b3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xb4 b3 b4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xb5 b4 b5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xb6 b5 b6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xb7 b6 b7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xb8 b7 b8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xb9 b8 b9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xb10 b9 b10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xb11 b10 b11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xb12 b11 b12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xb13 b12 b13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xb14 b13 b14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xb15 b14 b15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xb16 b15 NB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xb_d1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit; long L for matching and output resistance
Xb_d2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second unit of the diode
Xb_off NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the copies off in shutdown

* comparator, tap against RREF_P
* RREF_P sees the gate of Xin_ref and nothing else.
Xtail1 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, the whole bias current
Xtail2 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xin_tap OUTA TAP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2 for 2.4 mV of Vt sigma, weak inversion
Xin_ref MIR RREF_P TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Xin_tap
Xld_d MIR MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for headroom at 1.62 V and -40 C; 2 um2, since the loads dominate the offset
Xld_o OUTA MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches Xld_d
Xoff_outa OUTA EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the driver off in shutdown

* shunt gate driver
* Xdrv_p has the loads' L and Vt at half their width, so at balance it sources
* a quarter of what the sinks take and SG rises only once the tap is past
* RREF_P. Its lvt leakage (3 nA at fs_hot) stays far under the sinks while
* enabled, and Xdrv_en cuts it in shutdown. At enable SG reaches about 0.19 V
* before the sinks start, which passes under 5 nA.
Xdrv_en DRVS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular Vt, pA off at 85 C
Xdrv_p SG OUTA DRVS VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the load's width, same L
Xdrv_n1 SG NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, the whole bias current
Xdrv_n2 SG NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff_sg SG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the shunt off in shutdown

* shunt
Xshunt VOUT SHG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 180 uA at 5.0 V with SG at 1.62 V, ss_cold; off current under 1 nA at ff_hot

* n-wells to substrate
Xwell_vout VSS VOUT sky130_fd_pr__model__parasitic__diode_pd2nw area=30 perim=22 $ one well holds the divider switch and the shifter loads
Xwell_vdd VSS VDD sky130_fd_pr__model__parasitic__diode_pd2nw area=30 perim=22 $ one well holds the seven thin-oxide PMOS

* wire loads
Cwire_gate GATE VSS 1f
Cwire_lowb LOWB VSS 0.5f
Cwire_enb ENB VSS 1f $ runs to the shifter, the bias and both pull-downs
Cwire_dtop DTOP VSS 1f $ to the resistor row, with Xcff's bottom plate
Cwire_tap TAP VSS 2f $ from the middle of the row to the pair
Cwire_btop BTOP VSS 0.5f
Cwire_nb NB VSS 2f $ to the tail and the driver's sinks
Cwire_tail TAIL VSS 0.5f
Cwire_mir MIR VSS 0.5f
Cwire_outa OUTA VSS 1f
Cwire_drvs DRVS VSS 0.5f
Cwire_sg SG VSS 2f $ to the shunt beside VOUT

.ends output_clamp
