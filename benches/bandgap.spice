* Bandgap output model for the benches

* The bandgap drives R_r from 1.2 V into a 0 V ammeter at RREF_N, and a
* pfet_01v8_lvt mirror from its own supply copies that current, times scale, out
* of OUT. The copy has the compliance of a real output: where the macro
* blocks IREF, OUT rises to SUPPLY and the copy falls to nothing. The bench
* reads what enters IREF through a 0 V source of its own.
.subckt bandgap RREF_P RREF_N OUT SUPPLY scale=1
Vbg RREF_P 0 1.2
Vam RREF_N 0 0
Fcopy diode 0 Vam {scale}

* copy mirror
* lvt devices in weak inversion keep the diode's drop near 0.5 V, close to
* what the copy sees with IREF near 1 V. With a 1.62 V supply at tt, what
* leaves OUT is within 0.5% of R_r's current for OUT from 0.9 to 1.2 V, 1%
* at 1.3 V and 2% at 1.4 V. A plain pfet_01v8 pair of 20/20 dropped 1.2 V
* and gave 1.4% too little at 1.03 V.
*
* Over 40 mismatch samples at tt the copy's ratio spreads by 1.2% (sigma),
* which the trip point's mismatch run takes in as a spread of the
* bandgap's output. Ten such devices in series a side cut that to 0.14%,
* but after each enable their inner nodes discharged through OUT for
* hundreds of nanoseconds, and the reference read 30 to 70% high at the
* comparator's release (trip_point at tt, ss_cold and ff_hot).
*
* The copy's gate is driven from the diode through a buffer, because a
* step of OUT from the supply at enable couples through the copy's overlap
* into a gate that only the diode holds. Without the buffer a step from
* 1.62 to 1.03 V left the copy 4.7% high 300 ns later (tt).
Xdiode diode diode SUPPLY SUPPLY sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
Ebuffer gate 0 diode 0 1
Xcopy OUT gate SUPPLY SUPPLY sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* output resistance and capacitance
Rshunt OUT 0 1G
Cshunt OUT 0 50f
.ends bandgap
