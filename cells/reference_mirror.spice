* Reference mirror

.subckt reference_mirror IREF OUT VSS

* Each side is two L=16 devices in series (W*L = 42 um2, gm/Id under 5 at
* 1 uA) because the kit's nfet_01v8 stops at L=20.
XMdiode1 IREF IREF diode_mid VSS sky130_fd_pr__nfet_01v8 w=1.3 l=16 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMdiode2 diode_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=16 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMout1 OUT IREF out_mid VSS sky130_fd_pr__nfet_01v8 w=1.3 l=16 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMout2 out_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=16 ad=0.377 as=0.377 pd=3.18 ps=3.18

.ends reference_mirror
