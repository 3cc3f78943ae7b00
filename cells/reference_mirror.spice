* Reference mirror

.subckt reference_mirror IREF OUT EN BIAS_OK VDD VSS

* matched pair
* Each side is two L=16 devices in series (W*L = 42 um2, gm/Id under 5 at
* 1 uA) because the kit's nfet_01v8 stops at L=20.
XMdiode1 IREF gate diode_mid VSS sky130_fd_pr__nfet_01v8 w=1.3 l=16 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMdiode2 diode_mid gate diode_src VSS sky130_fd_pr__nfet_01v8 w=1.3 l=16 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMout1 OUT gate out_mid VSS sky130_fd_pr__nfet_01v8 w=1.3 l=16 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMout2 out_mid gate out_src VSS sky130_fd_pr__nfet_01v8 w=1.3 l=16 ad=0.377 as=0.377 pd=3.18 ps=3.18

* enable switches at the sources
* While EN is low the pair carries nothing, and IREF rises to the bandgap's
* supply with the gate behind it. The switches drop under 1 mV at 1 uA.
XMen_d diode_src EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L=4 at VDD for a drop far under the pair's Vgs, L=0.5 for low leakage at 85 C
XMen_o out_src EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as Men_d, so that the two sides see the same drop

* diode connection
* Two res_high_po units (about 90 kohm) instead of a wire. They carry no DC
* current. During the kick they damp the loop, and they discharge IREF from
* the supply into the gate while IREF is still above the buffer's input range.
XRd1 gate rd VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRd2 rd IREF VSS sky130_fd_pr__res_high_po w=0.35 l=45

* enable and kick logic, kick = EN and not BIAS_OK
XMenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=0.25 for low leakage in shutdown
XMenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMk_pa kick_p enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the width for the series pair
XMk_pb kick BIAS_OK kick_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as Mk_pa
XMk_na kick enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMk_nb kick BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMkb_p kickb kick VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as Menp
XMkb_n kickb kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* kick buffer
* A symmetrical OTA in unity gain drives the gate from IREF until BIAS_OK.
* The node that integrates the error is then IREF alone, with only the
* bandgap's output capacitance, instead of the 0.65 pF of the pair's gates.
* An offset of the OTA draws current through the resistor, about 1% of the
* reference for each millivolt, which decays once the kick has ended. With
* the kick's end and its turn-off step the reference is up to 15% off just
* after BIAS_OK, and it settles with a time constant of 110 to 140 ns, so
* the settle timer waits sixteen clocks (trip_point, reference within 0.2%
* at the release at the five corners).
XMb_in1 b_p1 IREF b_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, because the tail node's rise at turn-off couples through it into IREF
XMb_in2 b_p2 gate b_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches Mb_in1
XMb_tail b_tail kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate on kick, about 10 to 14 uA; at L=3 the loop settled too slowly at ss_cold
XMb_d1 b_p1 b_p1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=1 to hold the systematic offset to a few mV
XMb_up gate b_p1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with Mb_d1
XMb_d2 b_p2 b_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Mb_d1
XMb_m2 b_n b_p2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with Mb_d2
XMb_dn b_n b_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 as the PMOS mirrors
XMb_down gate b_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with Mb_dn

* hold the buffer's mirrors off outside the kick
XMb_off1 b_p1 kick VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, no DC current
XMb_off2 b_p2 kick VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, no DC current
XMb_offn b_n kickb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, no DC current

.ends reference_mirror
