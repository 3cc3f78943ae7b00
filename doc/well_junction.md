# Forward p-well junctions at start-up

Each pump stage places its NMOS switches in a p-well on IN (72 um2). The p-well sits in a deep n-well on the stage output OUT, and the PMOS n-well on OUT merges with it. One deep n-well diode to the substrate (ps2dn, area 300, perimeter 70) carries the region. The stage has no other p-well, because the level shifters and their p-well on GL were removed when the PMOS gates became kicked nodes. The pump has two banks (Xlower and Xupper with side=12.5, Xlower_boost and Xupper_boost with side=17.5), and every instance carries its own 72 um2 switch p-well. Two switch p-wells therefore sit on VDD over V1, and two sit on V1 over VOUT.

In regulation every p-well is below its deep n-well, so the junctions are reverse biased. cells/pump_stage.spice carries each as its capacitance alone (Cjunction_IN), because the kit's junction model does not converge once it is forward biased. A start from 0 V forward-biases them for a short time. With VDD up and VOUT at 0 V, the upper switch p-wells on V1 see about VDD - 0.6 V of forward bias and the lower ones about 0.6 V. A forward p-well to deep n-well junction is also the emitter-base junction of a vertical PNP whose collector is the p-substrate. Only the base current reaches OUT, and the rest goes to VSS.

## Effect on the start-up

The forward current is a loss. With VOUT on its 20 pF load, the four switch p-wells carry 16 to 175 pC per start, and 15 to 170 pC of it goes into the substrate. Only 0.7 to 8.9 pC reaches V1 and VOUT, which is 1 to 13% of the 66 pC (20 pF at 3.3 V) that a start-up delivers. This base current lifts VOUT to 0.74 to 1.26 V at 200 ns, against 0.71 to 0.87 V from the pump alone.

The substrate charge is 0.23 to 2.6 times the charge that the pump delivers. It is largest at 85 C and 1.98 V (142 pC at tt, 170 pC at fs, where the kit PNP's gain is highest). Nearly all of it comes from the upper switch p-wells and is drawn from V1. The lower ones carry under 2.5 pC, because V1 soon rises past VDD. About 90% of the substrate charge flows within the first 46 to 163 ns. The substrate current peaks at the first instant at 0.40 to 2.79 mA for the two upper p-wells together, highest at ff, 85 C and 1.98 V, and averages 0.22 to 1.29 mA over those first 90%.

The loss comes once per start from 0 V and never in regulation. It does not discharge VOUT, but the share drawn from V1 loads the lower stages. The testbench does not show that load, because it imposes V1. Keeping Cjunction_IN as capacitance therefore leaves the start-up time nearly as it is, while it leaves out a supply pulse of the size above. You should count this charge in any start-up supply figure and place the substrate taps close to the deep n-wells, so that the pulse is collected near the pump.

## Model

The testbench benches/well_junction.sp is a plain ngspice deck that neither CI nor the sign-off configuration runs.

### Junction

The kit's pw2dn card does not converge behind a series resistance. In one-off ngspice-45 decks at tt, with one junction behind its well resistance, .dc found no operating point at -40, 27 or 85 C, and a start-up transient stopped with "timestep too small" after 0.32 us. The card's rs of 900e-12 is divided by the instance area in um2, which leaves a series resistance of about 12 picoohms and an ill-conditioned matrix. A copy of the card with rs set to 0 converges and gives the same current as the plain diode below. The card's knee current ik is scaled by the area as well and has no effect at these currents.

The testbench therefore uses a plain diode with the card's current parameters, which are the same at every corner. Its junction capacitance is left out, because Cjunction_IN already carries it and it moves well under 0.1 pC over a start-up.

| Parameter | Value | Source |
|---|---|---|
| Saturation current per area (is) | 1.4693e-17 A/um2 | js of sky130_fd_pr__model__parasitic__diode_pw2dn in libs.tech/combined/continuous/models_diodes.spice |
| Saturation current per perimeter (jsw) | 7.41e-18 A/um | jsw of the same card |
| Emission coefficient (n) | 1.0791 | n of the same card |
| Band gap (eg), temperature exponent (xti) | 1.17 eV, 3 | eg and xti of the same card |
| Reference temperature (tnom) | 30 C | tref of the same card |
| Switch p-well, each stage of either bank | 72 um2, 36 um | area of Cjunction_IN, taken as 12 x 6 um |

The p-well between its tap and the junction is in series with it. Its sheet resistance is the kit's sw_pw_rs (sky130_fd_pr__res_iso_pw) from libs.tech/combined/continuous/parameters_res_nom.spice and its low and high versions. The p-well is taken as a strip tapped along one 12 um side. Because the junction current leaves the strip through its whole area, a third of the end-to-end resistance is in series, which gives 636 ohm at tt, 467 ohm at ff and 808 ohm at fs.

### Substrate share

The kit has no model of the p-well, deep n-well and substrate transistor. Its gain is estimated from the kit's vertical PNP sky130_fd_pr__pnp_05v5_W3p40L3p40 (libs.tech/combined/continuous/models_bjt.spice), which has a p+ emitter of 3.4 x 3.4 um in an n-well base on the substrate. That is a different structure. Its bf is 18.7 at tt and scales with the n-well sheet resistance, by 0.81 at ff and by 1.84 at fs.

For each junction, a copy of the forward current scaled to the PNP's emitter area drives the PNP's emitter, so the PNP runs at the junction's current density and temperature. Its collector share is taken out of OUT and sunk to VSS, and the rest reaches OUT as base current. A p-well emitter is far lighter doped than a p+ diffusion, and a deep n-well base is deeper than an n-well, so the real gain is expected to be lower. Read the substrate figures as a high estimate and the charge to the outputs as a low one.

### Start-up

Each start-up runs for 4 us from VDD up and VOUT at 0 V, as in the startup testbench. The open-circuit output V_open is 0.95 x 3 VDD, the low end of the open_fraction that the pump_open testbench gives in its boost phase with both banks (0.95 to 0.96 at tt, sf_cold and fs_hot, schematic). The time constant tau is 1.2 us, which fits the rise of VOUT in the startup testbench at sf_cold (schematic), where the start-up takes about 2.2 us. A slower rise keeps the junctions forward biased for longer, so the slow corner gives the larger charge. V1 starts 0.6 V below VDD and rises with the same tau to two thirds of V_open. V1 is imposed in both cases, and both include the two lower switch p-wells on VDD over V1.

| Case | VOUT |
|---|---|
| VOUT on the load | 20 pF, charged by the junctions' base current and by the pump, which is modelled as V_open behind 60 kohm (tau over 20 pF) |
| VOUT imposed | V_open (1 - exp(-t/tau)), whatever the junctions carry |

The imposed case holds the start-up curve against the junctions, so it is an upper bound. In the pump, the junctions' own base current lifts VOUT and ends their forward bias, as the loaded case shows.

Further limits of the estimate:

- The deep n-well's own resistance is left out, so the forward current is high.
- The MOSFET drain junctions are left out. They raise VOUT sooner, which ends the p-well junctions' forward bias sooner.
- If VDD ramps with VOUT at 0 V, the junctions conduct during the ramp with less bias, and a start with VOUT still charged does not forward-bias them.

## Running the testbench

Run `make well-junction`. It runs the deck once for each corner in the table below, prints the figures as each corner ends and writes them to build/well_junction/figures.txt, with each corner's deck and log beside it. The three corners take about 14 s on one core. Each run covers -40, 27 and 85 C at a VDD of 1.62 and 1.98 V.

| Corner | Kit section | P-well sheet resistance (ohm/sq) | Nearest project corner |
|---|---|---|---|
| tt | tt | 3816, nominal | tt |
| ff | ff | 2800, low | ff_hot |
| fs | fs | 4850, high | fs_hot |

To run fewer corners, list them as process:sheet pairs, for example `make well-junction WELL_CORNERS=ff:2800`. You can also run the deck as it stands with `ngspice -b benches/well_junction.sp`, which gives the tt corner. Put `set num_threads=1` and `set ngbehavior=hsa` in your .spiceinit first, as the target does.

## Results

Every figure below comes from `make well-junction` with ngspice-45, run on the pump stage and the two banks of commit c8193ad (no level shifters).

### Forward current at the first instant

The forward sweep holds the cathode at VSS and raises the p-well tap of one junction to VDD - 0.6 V, the bias that each upper switch p-well sees at the first instant. The PNP gain is taken at that junction's current density. The well resistance sets the current, so ff with its low sheet resistance gives the most.

| Corner | Temperature (C) | VDD (V) | Forward bias (V) | Forward current (uA) | To substrate (uA) | PNP gain |
|---|---|---|---|---|---|---|
| tt | -40 | 1.62 | 1.02 | 263 | 235 | 8.6 |
| tt | 27 | 1.62 | 1.02 | 422 | 391 | 12.8 |
| tt | 85 | 1.62 | 1.02 | 566 | 534 | 16.5 |
| tt | -40 | 1.98 | 1.38 | 791 | 698 | 7.5 |
| tt | 27 | 1.98 | 1.38 | 952 | 873 | 11 |
| tt | 85 | 1.98 | 1.38 | 1098 | 1025 | 14.1 |
| ff | -40 | 1.62 | 1.02 | 345 | 301 | 6.9 |
| ff | 27 | 1.62 | 1.02 | 558 | 507 | 10 |
| ff | 85 | 1.62 | 1.02 | 752 | 697 | 12.6 |
| ff | -40 | 1.98 | 1.38 | 1064 | 907 | 5.8 |
| ff | 27 | 1.98 | 1.38 | 1280 | 1142 | 8.3 |
| ff | 85 | 1.98 | 1.38 | 1475 | 1347 | 10.5 |
| fs | -40 | 1.62 | 1.02 | 212 | 200 | 15.8 |
| fs | 27 | 1.62 | 1.02 | 339 | 326 | 23.7 |
| fs | 85 | 1.62 | 1.02 | 455 | 440 | 30.9 |
| fs | -40 | 1.98 | 1.38 | 629 | 587 | 14.1 |
| fs | 27 | 1.98 | 1.38 | 757 | 722 | 20.9 |
| fs | 85 | 1.98 | 1.38 | 873 | 842 | 27.1 |

### Start-up with VOUT on the load

Every figure covers all four switch p-wells. The forward charge enters the p-well taps, the substrate charge is the part that goes to VSS, and the rest reaches V1 and VOUT. The mean substrate current is 90% of the substrate charge divided by the time it took to flow. The peak falls at the first instant and is the same in the imposed case.

| Corner | Temperature (C) | VDD (V) | Forward (pC) | Substrate (pC) | To the outputs (pC) | 90% of substrate charge by (ns) | Mean substrate current (uA) | Peak substrate current (uA) | VOUT at 200 ns (V) | Pump alone (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.62 | 16.3 | 15 | 1.3 | 54 | 247 | 471 | 0.767 | 0.709 |
| tt | 27 | 1.62 | 39.4 | 37.3 | 2.1 | 82 | 411 | 785 | 0.806 | 0.709 |
| tt | 85 | 1.62 | 71.8 | 68.9 | 2.9 | 107 | 582 | 1148 | 0.841 | 0.709 |
| tt | -40 | 1.98 | 62.3 | 56.3 | 6 | 72 | 706 | 1396 | 1.125 | 0.866 |
| tt | 27 | 1.98 | 102.6 | 96 | 6.6 | 97 | 886 | 1749 | 1.158 | 0.866 |
| tt | 85 | 1.98 | 149.2 | 142 | 7.2 | 121 | 1057 | 2131 | 1.188 | 0.866 |
| ff | -40 | 1.62 | 17.2 | 15.4 | 1.8 | 46 | 299 | 602 | 0.784 | 0.709 |
| ff | 27 | 1.62 | 41 | 38.2 | 2.8 | 68 | 502 | 1017 | 0.833 | 0.709 |
| ff | 85 | 1.62 | 74.2 | 70.3 | 3.9 | 89 | 712 | 1484 | 0.879 | 0.709 |
| ff | -40 | 1.98 | 60.2 | 53.1 | 7.1 | 56 | 858 | 1814 | 1.171 | 0.866 |
| ff | 27 | 1.98 | 99.6 | 91.6 | 8 | 76 | 1080 | 2288 | 1.216 | 0.866 |
| ff | 85 | 1.98 | 145.4 | 136.5 | 8.9 | 95 | 1290 | 2785 | 1.259 | 0.866 |
| fs | -40 | 1.62 | 17.1 | 16.4 | 0.7 | 66 | 224 | 399 | 0.741 | 0.709 |
| fs | 27 | 1.62 | 42.1 | 40.9 | 1.2 | 100 | 367 | 654 | 0.762 | 0.709 |
| fs | 85 | 1.62 | 76.9 | 75.4 | 1.5 | 132 | 513 | 954 | 0.782 | 0.709 |
| fs | -40 | 1.98 | 75.6 | 71.6 | 4 | 100 | 646 | 1174 | 1.041 | 0.866 |
| fs | 27 | 1.98 | 122 | 117.8 | 4.2 | 133 | 799 | 1448 | 1.054 | 0.866 |
| fs | 85 | 1.98 | 174.8 | 170.4 | 4.4 | 163 | 943 | 1758 | 1.064 | 0.866 |

### Lower p-wells and the imposed bound

The lower switch p-wells carry the same charge in both cases, because V1 is imposed. Nearly all of it goes to the substrate. The imposed case includes them.

| Corner | Temperature (C) | VDD (V) | Lower p-wells, forward (pC) | VOUT imposed, forward (pC) | VOUT imposed, substrate (pC) |
|---|---|---|---|---|---|
| tt | -40 | 1.62 | 0 | 26.7 | 24.3 |
| tt | 27 | 1.62 | 0.1 | 67.2 | 63.1 |
| tt | 85 | 1.62 | 2.3 | 123 | 117.2 |
| tt | -40 | 1.98 | 0 | 169 | 151.2 |
| tt | 27 | 1.98 | 0.1 | 249.7 | 231.7 |
| tt | 85 | 1.98 | 2 | 339.3 | 320.5 |
| ff | -40 | 1.62 | 0 | 34.1 | 30.2 |
| ff | 27 | 1.62 | 0.1 | 86.6 | 79.8 |
| ff | 85 | 1.62 | 2.5 | 158.9 | 149.2 |
| ff | -40 | 1.98 | 0 | 224.6 | 194.8 |
| ff | 27 | 1.98 | 0.1 | 331.1 | 300.3 |
| ff | 85 | 1.98 | 2.2 | 449 | 416.3 |
| fs | -40 | 1.62 | 0 | 22.1 | 21.1 |
| fs | 27 | 1.62 | 0.1 | 55.1 | 53.4 |
| fs | 85 | 1.62 | 2.2 | 100.8 | 98.5 |
| fs | -40 | 1.98 | 0 | 135.6 | 127.8 |
| fs | 27 | 1.98 | 0.1 | 200.6 | 193.1 |
| fs | 85 | 1.98 | 1.9 | 273.1 | 265.4 |
