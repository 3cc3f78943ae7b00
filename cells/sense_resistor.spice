* Sense resistor array

.subckt sense_resistor SNS VCMP IN RREF_P RREF_N VSS

* R_s, R_c and R_r are all 300 kohm units of res_xhigh_po, so the trip point
* depends only on the unit counts. The units are 0.35 um wide rather than
* 0.69 um because the narrow unit has a quarter of the substrate capacitance,
* which keeps the sense delay near 20 ns instead of over 100 ns.

* R_s, 10 units from SNS
Xs1 SNS s1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6 $ 300k unit, 10 in series for 3.0 Mohm
Xs2 s1 s2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xs3 s2 s3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xs4 s3 s4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xs5 s4 s5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xs6 s5 s6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xs7 s6 s7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xs8 s7 s8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xs9 s8 s9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xs10 s9 IN VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6

* speed-up capacitor across the SNS half of R_s
* C across the five R_s units from SNS to s5 puts a zero at 1/(R C), 135 ns
* with 1.5 Mohm, so the comparator sees where VOUT is heading one transfer
* ahead and the burst stops sooner. The other five units stay in series:
* they hold a transfer's step at IN to about 30 nA at most, so that a step
* far below the trip point cannot flip TRIP.
XCff s5 SNS sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ 80 fF; top plate on s5, bottom plate on SNS

* R_c, 10 units from the switched supply diode
Xc1 VCMP c1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6 $ equal to R_s, so VDD cancels from the trip point
Xc2 c1 c2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xc3 c2 c3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xc4 c3 c4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xc5 c4 c5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xc6 c5 c6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xc7 c6 c7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xc8 c7 c8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xc9 c8 c9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xc10 c9 IN VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6

* R_r, 4 units for 1.2 Mohm
Xr1 RREF_P r1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6 $ ratio R_s/R_r = 2.5 sets 3.0 V from 1.2 V, and the supply diode adds about 0.3 V
Xr2 r1 r2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xr3 r2 r3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xr4 r3 RREF_N VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6

* end dummies, shorted to substrate
Xdummy1 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6 $ edge dummies of the interleaved row
Xdummy2 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xdummy3 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6
Xdummy4 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40.6

.ends sense_resistor
