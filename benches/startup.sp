* korlin-boost start-up from 0 V and re-enable with VOUT charged
.include ../cells/korlin_boost.spice
.include ../build/sequencer/korlin_sequencer_cosim.spice
.include bandgap.spice
* The re-enable gap sweep (make reenable-gaps, commit 1eebe04) gave
* re-enable overshoots of 44.6 to 45.0 mV from 0.1 to 10 us at tt, highest
* at 0.1 us, and no re-enable left the 3% band.
.param gap=0.1u t_disable=9u

* supply
VDD vdd 0 {vdd}

* clock and enable, 1 ns edges through 1 kohm
Vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
Rclk clk_src clk 1k
* EN falls at t_disable and stays low for gap before the re-enable
Ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd} {t_disable} {vdd} {t_disable+1n} 0 {t_disable+gap} 0 {t_disable+1n+gap} {vdd})
Ren en_src en 1k

* bandgap output from a supply of its own, read as it enters IREF
Vbgs bgs 0 {vdd}
Xbandgap rref_p rref_n bgo bgs bandgap
Viref bgo iref 0

* pump and its loads
Xdut vdd 0 en clk iref rref_p rref_n vout trip ready fault korlin_boost
Cload vout 0 20p
Ctrip trip 0 10f
Cready ready 0 10f
Cfault fault 0 10f
.ic v(vout)=0

.save v(vout) v(trip) v(en) v(xdut.in) v(ready) v(fault) v(vdd) v(xdut.clkg)
.control
* Keep the default truncation tolerance, which ngspice lowers to 1 for the
* sequencer's d_cosim and bridges and so slows the analog part threefold.
set xtrtol=7
* KLU: in the first 3 us of the startup deck at tt it gave the same
* solution as the default sparse solver to rounding in 63.5 s against 95.2 s
option klu

* run 6 us past the re-enable, read from the EN source, for two TRIP cycles there
let stop = @Ven[pwl][10] + 6u
set stop = "$&stop"
tran 1n $stop
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let trip = v(trip)
let en = v(en)
let vin = v(xdut.in)
wrdata startup.txt vout trip en vin

* READY after the first TRIP of each enable, FAULT never
let reenable = @Ven[pwl][10]
set reenable = "$&reenable"
meas tran supply find v(vdd) at=0.1u
let half = supply/2
set half = "$&half"
meas tran ready_first when v(ready)=$half rise=1
meas tran ready_cleared find v(ready) at=$reenable
meas tran ready_again when v(ready)=$half rise=1 from=$reenable

* The sequencer takes as its first trip a TRIP that its synchroniser
* samples high on two rising edges of CLKG in a row, so a pulse shorter
* than a clock period never counts, and one of 50 to 100 ns counts only in
* some phases. Each delay therefore runs from the first rise of TRIP that is
* high at the next two rising edges of CLKG. The shorter pulses before it
* are counted, and the delay from the very first edge is printed too. With
* no such rise in 20, the delay is not printed and its row fails. A rule of
* 50 ns after the edge took a 75 ns pulse at ff, 1.98 V, -40 C for the
* first trip, which the sequencer rightly let pass.
let period = 50n
let which = 0
foreach start 0 $reenable
  let held = 0
  let k = 1
  while (held = 0) & (k < 20)
    set k = "$&k"
    meas tran edge when v(trip)=$half rise=$k from=$start
    if k = 1
      let first_edge = edge
    end
    set edge_at = "$&edge"
    meas tran sample_a when v(xdut.clkg)=$half rise=1 from=$edge_at
    let sample_b = sample_a + period
    set sample_a = "$&sample_a"
    set sample_b = "$&sample_b"
    meas tran trip_a find v(trip) at=$sample_a
    meas tran trip_b find v(trip) at=$sample_b
    if (trip_a > half) & (trip_b > half)
      let held = 1
    else
      let k = k + 1
    end
  end
  if which = 0
    let held_first = held
    let trip_first = edge
    let trip_edge_first = first_edge
    let short_trips_first = k - 1
  else
    let held_again = held
    let trip_again = edge
    let trip_edge_again = first_edge
    let short_trips_reenable = k - 1
  end
  let which = which + 1
end
if held_first = 1
  let ready_delay_ns = 1e9*(ready_first - trip_first)
  let ready_delay_edge_ns = 1e9*(ready_first - trip_edge_first)
  print ready_delay_ns ready_delay_edge_ns short_trips_first
else
  echo no TRIP after the first enable held for a clock period
end
if held_again = 1
  let ready_delay_reenable_ns = 1e9*(ready_again - trip_again)
  let ready_delay_reenable_edge_ns = 1e9*(ready_again - trip_edge_again)
  print ready_delay_reenable_ns ready_delay_reenable_edge_ns short_trips_reenable
else
  echo no TRIP after the re-enable held for a clock period
end
let ready_at_reenable_v = ready_cleared
print ready_at_reenable_v
meas tran fault_max_v max v(fault)
.endc
.end
