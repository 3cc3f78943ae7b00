# korlin-boost

korlin-boost is a regulated, pulse-skipping charge pump for a SKY130 microcontroller. It runs from the 1.62 to 1.98 V core supply and drives the ADC input multiplexer's gates at 3.3 V into 20 pF, within 4 us of enable. Two cross-coupled stages of 5 V devices pump from the 20 MHz clock, each with a second bank of flying capacitors that runs from enable until READY. The output is sensed as about 1 uA through res_xhigh_po into a continuous-time current-steering comparator, and each half-period's transfer is passed or skipped on its decision. An enable sequencer of kit logic cells raises READY at the first trip, and raises FAULT and stops the pump if 128 clocks pass without one. An output clamp referenced to the bandgap voltage holds VOUT under 5 V if the sense path fails.

```
 CLK --> clock_driver --PH1,PH2--> pump_stage (lower) --V1--> pump_stage (upper) --+--> VOUT (20 pF)
 EN  -->  first gate, edge sampling,  <--TRIP, BIAS_SETTLED                        |
          half-period gate, non-overlap                      output_clamp ---------+ (divider against RREF_P)
            | CLKG                settle_timer <-- BIAS_OK <-- comparator_bias     |
            v                          | BIAS_SETTLED            |          sense_switch
   korlin_sequencer --PUMP_EN,BOOST    v                         v                 | SNS
   --READY, FAULT--> pins          comparator <--IN-- sense_resistor: R_s, R_c, R_r on RREF_P, RREF_N
                                       ^
 IREF (bandgap 1 uA) --> reference_mirror (off while EN is low, kicked until BIAS_OK)
```

## Results

Every figure comes from `signoff run signoff/korlin_boost.toml` inside `.ci/run` on a clean clone of commit a85ae65, which ended SIGNOFF PASS, at the five locked corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ff_hot (1.98 V, 85 C, low), sf_cold (sf, 1.62 V, -40 C, low) and fs_hot (fs, 1.98 V, 85 C, high). "Extracted" means the four drawn leaves from their layout (capacitance only) and the other cells as schematics. Mismatch rows are 40 fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Netlist |
|---|---|---|---|---|---|---|---|
| Output regulated after enable, no load (V) | 3.069 to 3.531 | 3.331 | 3.418 | 3.282 | 3.373 | 3.353 | extracted |
| Mean output, 0 and 5 uA (V) | 3.069 to 3.531 | 3.330, 3.320 | 3.418, 3.396 | 3.282, 3.275 | 3.372, 3.348 | 3.351, 3.335 | extracted |
| Start-up to 3% of final (us) | 4 (stretch 2.5) | 1.717 | 1.947 | 1.565 | 2.171 | 1.440 | extracted |
| Ripple at 5 uA (mV) | 150 | 60.8 | 55.5 | 53.6 | 41.4 | 87.5 | extracted |
| Comparator delay (ns) | 60 | 33.0 | 47.0 | 37.2 | 41.4 | 51.6 | extracted |
| Comparator offset, 3 sigma (nA) | -30 to +30 | -14.3 to +6.6 |  |  |  |  | extracted |
| Supply current, no load, IREF included (uA) | 40 | 24.5 |  |  |  |  | extracted, sequencer as transistors |
| Shutdown at 85 C, IREF included (nA) | 500 (stretch 100) | 4.7 | 2.6 | 20.2 | 6.0 | 25.5 | extracted, sequencer as transistors |
| Bias start-up to 90% (ns) | 500 | 215 | 253 | 195 | 231 | 212 | extracted |
| Clamp-loop margin, 100 nA either side of the trip, sink and source (deg) | 45 | 60.9, 51.4 | 74.1, 68.1 | 52.8, 68.2 | 71.3, 65.9 | 57.2, 77.6 | extracted |
| Model start-up against the transistors (%) | -10 to +10 | -0.34 |  |  |  |  | model |
| Sequencer failures, unknowns, route violations | 0 | 0, 0, 0 |  |  |  |  | RTL and routed netlist |
| Sequencer setup and hold slack (ns) | 0 | 37.35, 0.098 |  |  |  |  | routed netlist |
| Trip point, slow ramp (V) | 3.069 to 3.531 | 3.306 | 3.403 | 3.254 | 3.367 | 3.317 | extracted |
| Trip point, 3 sigma (V) | 3.069 to 3.531 | 3.192 to 3.437 |  |  |  |  | extracted |
| Reference at the release (%) | -1 to +1 | +0.02 | +0.14 | +0.15 | +0.05 | +0.06 | extracted |
| Open-circuit output over 3 VDD, both banks | at least 0.88 | 0.956 | 0.961 | 0.950 | 0.951 | 0.961 | schematic |
| Highest output, reference doubled (V) | 5.0 | 4.689 | 4.645 | 4.684 | 4.580 | 4.736 | extracted |
| Highest output, R_s cut at SNS (V) | 5.0 |  |  |  |  | 4.740 | extracted |
| Clamp threshold (V) | 4.4 to 4.9 | 4.646 | 4.684 | 4.612 | 4.681 | 4.605 | schematic |
| Clamp threshold, 3 sigma (V) | 4.4 to 4.9 | 4.505 to 4.770 |  |  |  |  | schematic |
| Clamp shunt-loop margin, 5, 20 and 50 uA (deg) | at least 0 | 55.8, 71.5, 80.2 | 59.7, 76.2, 87.5 | 53.5, 68.1, 75.9 | 64.6, 76.0, 85.4 | 51.4, 70.1, 79.0 | schematic |

The clamp rows come from the clamp's own testbenches and the open-circuit row from pump_open. sense_cut runs once, at fs_hot.

The stability of the comparator's clamp loop at the trip fails. At the trip itself the loop is not stable, and TRIP can toggle more than once as VOUT crosses the trip slowly. It stands in signoff/pending until it is mended.

Six planted faults (tests/faults/) were caught in the same run, in the sense path, the pump, the second bank, the clamp's divider, the layout script and the sequencer.

The four drawn leaves each pass their own `signoff run signoff/CELL.toml`. doc/datasheet.md is the user guide, doc/design_review.rst keeps the reviews, and each doc/failure_*.rst note describes one design failure.

## Getting started

You need `signoff`, the project's sign-off command, on the PATH, with ngspice 45, the SKY130 kit under `PDK_ROOT`, the OpenROAD flow under `FLOW_HOME`, `python3`, `make` and the klayout Python module (`$PYTHON_EXE`). The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

Run the whole pump from enable at tt, print its figures and plot VOUT to build/startup_tt.png:

    make startup

Run the measurement tests and the sign-off of every configuration in signoff/, then print signoff/pending:

    make test

Each command first makes what it needs under build/. While designing, run one bench at one corner, for example `signoff sim signoff/korlin_boost.toml trip_point --corner tt`. Records too long for CI write their pages in doc/: `make crossings`, `make reenable-gaps`, `make open-mismatch`, `make curves`, `make model-loads`, `make model-bursts` and `make well-junction`.

`.ci/run` on a clean clone of commit a85ae65 with an empty HOME took 38.3 minutes on this machine's 8 cores, over the 30 minutes that CI aims at.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V core supply and ground |
| EN | input | enable; low is shutdown |
| CLK | input | 20 MHz clock |
| IREF | input | bandgap's 1 uA, sunk while EN is high |
| RREF_P, RREF_N | analog | ends of R_r, the bandgap's reference resistor; RREF_P also sets the clamp |
| VOUT | output | regulated 3.3 V, 20 pF, 0 to 5 uA |
| TRIP | output | comparator decision, high while VOUT is above its trip point |
| READY | output | high from the first trip that lasts a clock period until EN falls |
| FAULT | output | high after 128 clocks without a first trip, with the pump stopped, until EN falls |

## Cells

| Cell | Contents |
|---|---|
| korlin_sequencer | rtl/korlin_sequencer.sv routed on sky130hd by `make sequencer`, 53 kit cells |
| pump_stage | cross-coupled doubler of 5 V devices, kicked switch gates; 0.31 pF regulation bank, 0.61 pF second bank |
| clock_driver | clock gate on EN, TRIP sampled on both edges, non-overlapping phases for both banks |
| settle_timer | 5-bit counter on the gated clock that passes BIAS_OK as BIAS_SETTLED after sixteen edges |
| sense_switch | high-side 5 V switch with its level shifter, R_c's switched supply through an lvt diode |
| sense_resistor | drawn: R_s, R_c (10 units each) and R_r (4) of 300 kohm res_xhigh_po, 80 fF across half of R_s |
| reference_mirror | drawn: 1:1 nfet_01v8 pair in common centroid, enable switches, an OTA kick that buffers IREF onto the gate until BIAS_OK |
| comparator | drawn: cascoded inverter amplifier, common-gate clamp pair, restoring inverters; out and fb tied one level up |
| comparator_bias | drawn: beta multiplier with a start-up kick, replicas that set E, VN and VP, BIAS_OK detector |
| output_clamp | switched 27-unit divider of VOUT against RREF_P, current-mirror detector, 5 V NMOS shunt copying a diode 40 times |

korlin_boost wires these cells. Benches are ngspice decks in benches/, and measurements are Python in measure/.
