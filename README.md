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

Every figure comes from `signoff run signoff/korlin_boost.toml` inside `.ci/run` on a clean clone of commit 0eeea5e, which ended SIGNOFF PASS, at the five locked corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ff_hot (1.98 V, 85 C, low), sf_cold (sf, 1.62 V, -40 C, low) and fs_hot (fs, 1.98 V, 85 C, high). "Extracted" means the four drawn leaves from their layout (capacitance only) and the other cells as schematics. Mismatch rows are 40 fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Netlist |
|---|---|---|---|---|---|---|---|
| Output regulated after enable, no load (V) | 3.069 to 3.531 | 3.322 | 3.413 | 3.270 | 3.370 | 3.326 | extracted |
| Mean output, 0 and 5 uA (V) | 3.069 to 3.531 | 3.322, 3.317 | 3.413, 3.396 | 3.270, 3.260 | 3.370, 3.347 | 3.333, 3.321 | extracted |
| Start-up to 3% of final (us) | 4 (stretch 2.5) | 1.717 | 1.946 | 1.565 | 2.171 | 2.467 | extracted |
| Ripple at 5 uA (mV) | 150 | 52.8 | 57.7 | 65.1 | 41.2 | 87.1 | extracted |
| Comparator delay (ns) | 60 | 30.4 | 40.9 | 35.8 | 35.7 | 49.7 | extracted |
| Comparator offset, 3 sigma (nA) | -30 to +30 | -14.5 to +6.3 |  |  |  |  | extracted |
| Supply current, no load, IREF included (uA) | 40 | 24.8 |  |  |  |  | extracted, sequencer as transistors |
| Shutdown at 85 C, IREF included (nA) | 500 (stretch 100) | 4.7 | 2.6 | 20.2 | 6.0 | 25.5 | extracted, sequencer as transistors |
| Bias start-up to 90% (ns) | 500 | 214 | 253 | 195 | 231 | 211 | extracted |
| Clamp-loop margin, 100 nA either side of the trip, sink and source (deg) | 45 | 61.1, 51.8 | 74.0, 67.9 | 54.7, 69.7 | 71.1, 65.7 | 59.2, 78.3 | extracted |
| Clamp-loop margin at the trip, net input 0, 3 and 10 nA (deg) | at least 0 | 30.6, 27.3, 31.3 | 33.8, 24.3, 33.9 | 53.4, 36.6, 33.8 | 27.9, 29.5, 33.4 | 74.4, 49.4, 40.1 | extracted |
| TRIP edges on a slow crossing | 1 | 1 | 1 | 1 | 1 | 1 | extracted |
| Model start-up against the transistors (%) | -10 to +10 | -0.31 |  |  |  |  | model |
| Sequencer failures, unknowns, route violations | 0 | 0, 0, 0 |  |  |  |  | RTL and routed netlist |
| Sequencer setup and hold slack (ns) | 0 | 37.35, 0.098 |  |  |  |  | routed netlist |
| Trip point, slow ramp (V) | 3.069 to 3.531 | 3.304 | 3.402 | 3.252 | 3.365 | 3.308 | extracted |
| Trip point, 3 sigma (V) | 3.069 to 3.531 | 3.167 to 3.457 |  |  |  |  | extracted |
| Reference at the release (%) | -1 to +1 | +0.02 | +0.14 | +0.15 | +0.06 | +0.07 | extracted |
| Open-circuit output over 3 VDD, both banks | at least 0.88 | 0.956 | 0.961 | 0.950 | 0.951 | 0.961 | schematic |
| Highest output, reference doubled (V) | 5.0 | 4.689 | 4.645 | 4.684 | 4.580 | 4.736 | extracted |
| Highest output, R_s cut at SNS (V) | 5.0 |  |  |  |  | 4.740 | extracted |
| Clamp threshold (V) | 4.4 to 4.9 | 4.646 | 4.684 | 4.612 | 4.681 | 4.605 | schematic |
| Clamp threshold, 3 sigma (V) | 4.4 to 4.9 | 4.505 to 4.770 |  |  |  |  | schematic |
| Clamp shunt-loop margin, 5, 20 and 50 uA (deg) | at least 0 | 55.8, 71.5, 80.2 | 59.7, 76.2, 87.5 | 53.5, 68.1, 75.9 | 64.6, 76.0, 85.4 | 51.4, 70.1, 79.0 | schematic |

The clamp rows come from the clamp's own testbenches and the open-circuit row from pump_open. sense_cut runs once, at fs_hot. trip_loop opens the comparator's clamp loop through the sense path and ramps VOUT through the trip at 40 mV/us. The fs_hot start-up is a re-enable begun near the trip (179 mV overshoot).

The same run caught six planted faults (tests/faults/).

The four drawn leaves each pass their own `signoff run signoff/CELL.toml`. doc/datasheet.md is the user guide, doc/design_review.rst keeps the reviews, and each doc/failure_*.rst note describes one design failure.

## Getting started

You need `signoff`, the project's sign-off command, on the PATH, with ngspice 45, SKY130 under `PDK_ROOT`, the OpenROAD flow under `FLOW_HOME`, `python3`, `make` and the klayout module (`$PYTHON_EXE`). The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

Run the whole pump from enable at tt, print its figures and plot VOUT to build/startup_tt.png:

    make startup

Run the measurement tests and the sign-off of every configuration in signoff/, then print signoff/pending:

    make test

Each command first makes what it needs under build/. While designing, run one bench at one corner: `signoff sim signoff/korlin_boost.toml trip_point --corner tt`. Records too long for CI write their pages in doc/: `make crossings`, `make reenable-gaps`, `make open-mismatch`, `make curves`, `make model-loads`, `make model-bursts` and `make well-junction`.

`.ci/run` on a clean clone of commit 0eeea5e with an empty HOME took 40.0 minutes on 8 cores (32.3 for 67021c6, the same circuit), over CI's 30-minute aim.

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
| sense_switch | high-side 5 V switch, level shifter, R_c's supply through an lvt diode |
| sense_resistor | drawn: R_s, R_c (10 units each) and R_r (4) of 300 kohm res_xhigh_po, 80 fF across half of R_s |
| reference_mirror | drawn: 1:1 nfet_01v8 pair in common centroid, enable switches, OTA kick until BIAS_OK |
| comparator | drawn: cascoded inverter amplifier, common-gate clamp pair, restoring inverters; out and fb tied one level up |
| comparator_bias | drawn: beta multiplier with a start-up kick, replicas that set E, VN and VP, BIAS_OK detector |
| output_clamp | divider of VOUT against RREF_P, current-mirror detector, 5 V NMOS shunt |

korlin_boost wires these cells. Benches are ngspice decks in benches/, and measurements are Python in measure/.
