# korlin-boost

korlin-boost is a regulated, pulse-skipping charge pump for a SKY130 microcontroller. It runs from the 1.62 to 1.98 V core supply and drives the gates of the ADC input multiplexer at 3.3 V, into 20 pF, within 4 us of enable. Two cross-coupled stages of 5 V devices pump from the chip's 20 MHz clock. The output is sensed as a current of about 1 uA through res_xhigh_po into a continuous-time current-steering comparator, which subtracts a 1 uA reference from the chip's bandgap. The comparator is sampled on both clock edges, and each half-period's transfer is passed or skipped.

```
 CLK --> clock_driver --PH1,PH2--> pump_stage (lower) --V1--> pump_stage (upper) --+--> VOUT (20 pF)
 EN  -->  first gate,  <--TRIP, BIAS_OK--+                                          |
          edge sampling,                 |                         output_clamp ----+
          half-period gate,              |                                          |
          non-overlap          comparator_bias --> comparator <--IN--       sense_switch
                                (BIAS_OK)              ^ IN                         | SNS
 IREF (bandgap 1 uA) --> reference_mirror -------------+            sense_resistor: R_s from SNS,
                                                                    R_c from switched VDD, R_r on RREF_P, RREF_N
```

## Results

Every figure below is from the schematic (no block is drawn yet), made by `signoff run signoff/korlin_boost.toml` at the three locked corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low). The shutdown row runs every corner at 85 C. The comparator offset is a 40-sample fixed-seed mismatch run at tt.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
RESULTS_TABLE

The rows of the model and of the sequencer are not built yet. signoff/pending lists them, with every other item that is not met, and CI prints it.

## Getting started

You need the machine's EDA tools on the PATH: `signoff`, the project's sign-off command, ngspice 45 and the SKY130 kit under `PDK_ROOT`, plus `python3` and `make`. The measurements run in a Python environment that the Makefile makes under build/.

Run the whole pump from enable at tt, print its figures and write doc/startup_tt.png:

    make startup

Run the measurement tests, print the open items and then the whole sign-off:

    make test

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

A whole-pump transient is the longest run. CPU_TIMES

![VOUT and TRIP from enable and re-enable at tt](doc/startup_tt.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V core supply and ground |
| EN | input | enable. Low is shutdown: the clock stops at the first gate, the sense path opens and the bias carries no current |
| CLK | input | 20 MHz clock |
| IREF | input | 1 uA reference current from the bandgap, sunk by the macro |
| RREF_P, RREF_N | analog | ends of R_r, the bandgap's reference resistor, matched to the sense resistor |
| VOUT | output | regulated 3.3 V, 20 pF load, 0 to 5 uA |
| TRIP | output | comparator decision: high while VOUT is above its trip point |

## Cells

| Cell | Contents |
|---|---|
| korlin_boost | top cell, wiring and wire loads only |
| pump_stage | cross-coupled doubler of nfet_g5v0d10v5 and pfet_g5v0d10v5 with 0.5 pF MIM flying capacitors, bootstrapped NMOS gates and level-shifted PMOS gates, NMOS in deep n-well on the stage |
| clock_driver | clock gate on EN, TRIP sampled on both edges, glitch-free half-period gate on TRIP, BIAS_OK and PUMP_EN, non-overlapping phases and flying-capacitor drivers |
| sense_switch | high-side pfet_g5v0d10v5 with its VDD-to-VOUT level shifter, and the VDD-side switch of R_c |
| sense_resistor | R_s, R_c and R_r of res_xhigh_po units |
| reference_mirror | 1:1 nfet_01v8 mirror, two L=16 devices in series a side |
| comparator | cascoded inverter amplifier, common-gate clamp pair on VN and VP, shutdown clamp of IN, starved first restoring inverter, BIAS_OK gate and output driver |
| comparator_bias | beta multiplier on res_high_po with a start-up kick, cascode and clamp replicas, decoupling, BIAS_OK detector and settling delay |
| output_clamp | shunt of 5 V devices that is off in regulation and holds VOUT under 5 V if TRIP never comes |

Each cell is one SPICE file in cells/. The benches are plain ngspice decks in benches/, and the waveform measurements are Python in measure/, with their tests in tests/. doc/design_review.rst holds the review of the plan, and doc/ has a short note on each design failure met so far.
