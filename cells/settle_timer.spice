* settle_timer: holds off BIAS_OK for sixteen gated clock periods after enable

* The reference mirror's gate node settles with a time constant near
* 110 ns after its kick ends with BIAS_OK, and the comparator's bias lines
* take a few hundred nanoseconds more at fs_hot. A decision taken before
* then reads the sense current tens of nanoamps low, and a re-enable with
* VOUT charged pumps blind. The timer counts sixteen rising edges of the
* gated clock from EN (750 to 800 ns at 20 MHz), so the wait is the same at
* every corner, and then passes BIAS_OK through. It stops once done. At
* eight edges the reference was still 2 to 5% high at ss_cold, ff_hot and
* sf_cold when the comparator was released.

* Gates and the toggle flip-flop are those of the clock driver, with every
* pfet_01v8 at L=0.25 for low leakage in shutdown.
.subckt settle_timer_inv A Y VDD VSS wn=0.42 wp=0.84 lenn=0.15 lenp=0.25
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={lenn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lenp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends settle_timer_inv

.subckt settle_timer_nand2 A B Y VDD VSS
XNA Y A MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends settle_timer_nand2

.subckt settle_timer_nor2 A B Y VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA Y A MID VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
XPB MID B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends settle_timer_nor2

.subckt settle_timer_tg A B GN GP VDD VSS
XN A GN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP A GP B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends settle_timer_tg

.subckt settle_timer_tff T TB CK CKB R Q QB VDD VSS

* select Q or QB
XMQ Q D TB T VDD VSS settle_timer_tg
XMQB QB D T TB VDD VSS settle_timer_tg

* master, open while CK is low
XTM D M1 CKB CK VDD VSS settle_timer_tg
XGM M1 R M2 VDD VSS settle_timer_nor2
XIM M2 M3 VDD VSS settle_timer_inv
XTMF M3 M1 CK CKB VDD VSS settle_timer_tg

* slave, open while CK is high
XTS M2 S1 CK CKB VDD VSS settle_timer_tg
XGS S1 R Q VDD VSS settle_timer_nor2
XIS Q S2 VDD VSS settle_timer_inv
XTSF S2 S1 CKB CK VDD VSS settle_timer_tg
XIQ Q QB VDD VSS settle_timer_inv

Cwire_D D VSS 0.5f
Cwire_M1 M1 VSS 0.5f
Cwire_S1 S1 VSS 0.5f
Cwire_Q Q VSS 1f
.ends settle_timer_tff

.subckt settle_timer_nand3 A B C Y VDD VSS
XNA Y A M1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB M1 B M2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNC M2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends settle_timer_nand3

.subckt settle_timer CLKG EN BIAS_OK OK VDD VSS

* enable and clock polarities
* CLKG is low while EN is low, so the counter leaves reset with its clock low.
XIEN EN ENB VDD VSS settle_timer_inv
XICK CLKG CLKGB VDD VSS settle_timer_inv

* synchronous counter, frozen at sixteen
XFF1 RUN Q5 CLKG CLKGB ENB Q1 Q1B VDD VSS settle_timer_tff
XFF2 Q1 Q1B CLKG CLKGB ENB Q2 Q2B VDD VSS settle_timer_tff
XA3 Q1 Q2 T3B VDD VSS settle_timer_nand2
XI3 T3B T3 VDD VSS settle_timer_inv
XFF3 T3 T3B CLKG CLKGB ENB Q3 Q3B VDD VSS settle_timer_tff
XA4 Q1 Q2 Q3 T4B VDD VSS settle_timer_nand3
XI4 T4B T4 VDD VSS settle_timer_inv
XFF4 T4 T4B CLKG CLKGB ENB Q4 Q4B VDD VSS settle_timer_tff
XA5 T4 Q4 T5B VDD VSS settle_timer_nand2
XI5 T5B T5 VDD VSS settle_timer_inv
XFF5 T5 T5B CLKG CLKGB ENB Q5 Q5B VDD VSS settle_timer_tff

* done once Q5 is set, which also stops the count
XRUN Q5 RUN VDD VSS settle_timer_inv

* pass BIAS_OK once done
XOK BIAS_OK Q5 OKB VDD VSS settle_timer_nand2
XOUT OKB OK VDD VSS settle_timer_inv wn=0.84 wp=1.68

* wire loads
Cwire_clkgb CLKGB VSS 1f
Cwire_q1 Q1 VSS 1f
Cwire_q2 Q2 VSS 1f
Cwire_q3 Q3 VSS 1f
Cwire_q4 Q4 VSS 1f
Cwire_q5 Q5 VSS 1f
Cwire_run RUN VSS 1f
Cwire_okb OKB VSS 0.5f
Cwire_ok OK VSS 3f

.ends settle_timer
