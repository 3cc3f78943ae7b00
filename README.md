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
| Output regulated after enable, no load | 3.069 to 3.531 V | 3.297 | 3.243 | 3.345 | met |
| Mean output, 0 and 5 uA load | 3.069 to 3.531 V | 3.297, 3.278 | 3.243, 3.215 | 3.345, 3.336 | met |
| Start-up, enable to within 3% of final | 4 us (stretch 2.5 us) | 2.14 | 2.70 | 1.82 | met, stretch missed at ss_cold |
| Ripple at 5 uA | 150 mV | 59 | 75 | 60 | met |
| Comparator delay, -100 to +100 nA | 60 ns | 38.1 | 57.5 | 32.7 | met on the schematic, not yet on the extracted core |
| Comparator offset, 3 sigma about the mean | -30 to +30 nA | -26.6 to +12.5 | | | met |
| Supply current, enabled, no load | 40 uA | 13.5 | | | met without the sequencer, which is not built |
| Shutdown current at 85 C | 500 nA (stretch 100 nA) | 15 | 3.0 | 111 | met, stretch missed at ff_hot |
| Bias start-up to 90% of final current | 500 ns | 161 | 201 | 130 | met |
| Clamp-loop phase margin, sinking and sourcing | 45 deg | 57.5, 52.9 | 68.0, 66.7 | 50.9, 46.8 | met |
| Highest output, sense current too small to trip (project row) | 5.0 V | 4.04 | 3.45 | 4.37 | met |
| Output at the first trip after enable (project row) | at least 3.069 V | 3.30 | 3.26 | 3.36 | met |
| Model start-up against the transistors | -10 to +10 % | | | | not built |
| Sequencer bench, reset test and flow | 0 failures, 0 unknowns, slack 0 ns, 0 violations | | | | not built |

The rows of the model and of the sequencer are not built yet. signoff/pending lists them, with every other item that is not met, and CI prints it.

The project rows below hold the sense path and the comparator over their range. Their figures are from `signoff sim` runs of one bench at one corner on the schematic, not from a whole `signoff run`. The trip point is the mean VOUT at the two TRIP edges of a slow ramp from 2.7 to 3.9 V and back, with the sense path, mirror and comparator alone. The clamp range steps the net input current from -3.0 to +2.5 uA in 0.25 uA steps and counts the steps outside +-0.1 uA where TRIP has the wrong polarity.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|---|
| Output at the trip | 3.069 to 3.531 V | 3.278 | 3.219 | 3.328 | 3.099 | 3.399 | met |
| Output at the trip, 3 sigma about the mean, 40 mismatch samples | 3.069 to 3.531 V | 3.185 to 3.360 | | | | | met |
| Wrong TRIP polarity, -3.0 to +2.5 uA | 0 steps | 0 | 8 | 0 | 9 | 0 | missed at ss_cold and sf_cold |
| Highest TRIP in the open-sense run | 0.3 V | 0.00007 | 0.00005 | 0.00019 | 1.62 | 0.00016 | missed at sf_cold |

The IN node stayed between 0.62 and 1.16 V at tt over the clamp range sweep (0.27 to 1.15 V at ss_cold, 0.23 to 1.04 V at sf_cold, with the decision reversed at the ends). The failure notes in doc/ describe the three faults found (Comparator decision reversed at a large input current, TRIP pulse at enable with VOUT below its trip point, TRIP stuck high in two mismatch samples at sf_cold).

## Getting started

You need the machine's EDA tools on the PATH: `signoff`, the project's sign-off command, ngspice 45 and the SKY130 kit under `PDK_ROOT`, plus `python3` and `make`. The measurements run in a Python environment that the Makefile makes under build/.

Run the whole pump from enable at tt, print its figures and write doc/startup_tt.png (the committed plot was made this way):

    make startup

Run the measurement tests, print the open items and then the whole sign-off:

    make test

Two sweeps run outside CI and write their pages in doc/. Each run has a scratch configuration of its own under build/, so runs don't share a folder.

    make reenable-gaps    # startup at tt for gaps of 0.1, 0.3, 1, 3 and 10 us, into doc/reenable_gaps.md
    make crossings        # each block's shortest bench at the seven crossings, into doc/crossings.md

You can narrow them while working, for example `make reenable-gaps GAPS=3u JOBS=1` or `make crossings BENCHES=trip_point CROSSINGS=ss_hot JOBS=2`. `JOBS` is the number of simulations at a time (4 by default). The crossings run from a copy of the limits in which the crossings replace the locked corners other than tt. The locked file is never edited. Both pages keep every failure, and each target exits with an error when a run gave no value. The pages committed now come from the narrowed runs that they name.

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

A whole-pump transient is the longest run. The CPU times below were taken with `time` on the decks that `signoff run` wrote, one ngspice thread a run, nine runs side by side on this machine's 8 cores. The open-sense and shutdown decks report their own analysis time in their logs. The whole `signoff run` takes about 5 minutes on 8 cores, 15 whole-pump runs among its 64.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup, 15 us | 101 s | 114 s | 105 s |
| regulation, no load, 12 us | 84 s | 100 s | 88 s |
| regulation, 5 uA, 12 us | 120 s | 146 s | 119 s |
| sense_open, 10.2 us (analysis time) | 144 s | 146 s | 143 s |
| shutdown, at 85 C (analysis time) | 10 s | 10 s | 12 s |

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

Each cell is one SPICE file in cells/. The benches are plain ngspice decks in benches/ (pump_open, the two stages with TRIP forced, and output_clamp, a DC sweep of the clamp, are design benches that no row uses: run them with `signoff sim signoff/korlin_boost.toml BENCH`), and the waveform measurements are Python in measure/, with their tests in tests/. doc/design_review.rst holds the review of the plan, and doc/ has a short note on each design failure met so far.
