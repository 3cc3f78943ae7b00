* Output overvoltage clamp

* The stack sets a threshold of about 4.2 V (ff_hot) with only picoamps in
* it. Above that point GATE follows VOUT one for one, so the shunt turns on
* within a few hundred millivolts, a gain that a plain diode stack cannot give
* between 3.53 V and 4.9 V.
.subckt output_clamp VOUT EN VDD VSS

* sense stack, each PMOS in its own well on its source
Xstack1 STACK1 STACK1 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow and long, so the threshold is reached at picoamps
Xstack2 STACK2 STACK2 STACK1 STACK1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as Xstack1, VOUT divides evenly
Xstack3 STACK3 STACK3 STACK2 STACK2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as Xstack1
Xstack4 STACK4 STACK4 STACK3 STACK3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as Xstack1
Xstack5 STACK5 STACK5 STACK4 STACK4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as Xstack1
Xstack6 GATE GATE STACK5 STACK5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ six devices keep 3.53 V under 0.59 V each

* stack wells to substrate
* About 1.7 x 21.3 um each, the device with its tap and well enclosure.
Xwell1 VSS VOUT sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=46
Xwell2 VSS STACK1 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=46
Xwell3 VSS STACK2 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=46
Xwell4 VSS STACK3 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=46
Xwell5 VSS STACK4 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=46
Xwell6 VSS STACK5 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=46

* GATE sink
* The gate is held at VSS, so the sink carries only its off current, which
* sets the threshold and keeps the stack current in picoamps. The threshold
* rests on the ratio of two leakage currents, so it moves with process and
* temperature: it is highest at ss_cold (no conduction below 5.5 V), where
* the pump cannot pass 4.9 V.
Xsink GATE VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wider moves the threshold up, about 0.2 V for 4x at ff_hot

* reset
* Once fired, GATE keeps its charge: the sink removes only picoamps, and the
* stack turns off as VOUT falls. The shunt then empties the 20 pF, which is
* what a fault wants. In shutdown the reset empties GATE, so each enable
* starts with the clamp off.
XMenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one gate
XMenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xreset GATE enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, a twelfth of the sink's width, so its off current hardly moves the threshold

* shunt
Xshunt VOUT GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 150 uA at about 0.7 V of gate at ff_hot, minimum L

* GATE hold capacitor
* The sink cannot remove charge coupled through the shunt's gate-drain
* overlap, so without this device a 0 to 3.3 V start-up ramp leaves GATE
* near 0.8 V and the shunt drawing 70 to 240 uA. With it the kick stays
* near 0.13 V.
Xhold VSS GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 200 um2 of gate against about 12 fF of overlap

* wire loads
Cwire_gate GATE VSS 2f
Cwire_enb enb VSS 1f

.ends output_clamp
