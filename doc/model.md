# Real-number model

model/korlin_boost_model.sv is a real-number SystemVerilog model of the whole macro. The enable sequencer's testbench instantiates it in place of the transistors, and system runs that are too long for ngspice (many loads, bursts of conversions) use it as well. It builds under Verilator 5 (`--binary --timing`) and Icarus 13 (`-g2012`), with a timescale of 1ns/1ps.

The model follows the circuit's own steps. After EN rises, every decision and transfer waits until the bias has settled (`t_bias_ns` after EN) and the settle timer has counted `settle_edges` rising clock edges. Both waits start at EN, as in the settle_timer cell, so the longer one sets the start of pumping. While EN is high, the stages hold VOUT at their idle level `v_idle` even without transfers. On each clock edge, both rising and falling, TRIP is sampled, and the half-period's transfer is passed when EN, PUMP_EN and the settle wait allow it and the sampled TRIP is low. A transfer raises VOUT by

    dV = min( (v_open - VOUT) * c_fly_eff / (c_load + c_fly_eff),  (q_max + q_slope * VOUT) / c_load )

that is, the charge law of a capacitor pump towards its open-circuit level, limited by the charge that the switches conduct in half a period. Between transfers, `i_load` and the sense current `VOUT / r_sense` discharge `c_load`. The sense current flows only while EN is high. The comparator sees the sense current as the output through the sense resistor with its speed-up capacitor `c_speed` across half of it, that is (2 VOUT - V_lag) / `r_sense`, where V_lag follows VOUT through a first-order lag of `c_speed` * `r_sense` / 4 (60 ns at tt). On a fast ramp the comparator therefore sees its trip about the slope times that lag early, and at DC it sees VOUT. TRIP follows the sign of that sensed level V_sense - `v_trip` after a delay of `t0_ns + k_ns / sqrt(overdrive)`, with the overdrive in nA equal to |V_sense - `v_trip`| / `r_sense` * 1e9. The delay is timed from the sign change, and it is evaluated again on every step of `step_ns`, so a decision comes sooner as the overdrive grows. TRIP is held low until the settle wait ends.

The pump has two strengths, and the model has a law for each. The regulation bank (0.31 pF flying capacitors) always runs, and the second bank (0.61 pF) joins it while the sequencer's BOOST output is high, from PUMP_EN until READY. While `boost` is high, a transfer follows the same law with `v_open_boost`, `c_fly_eff_boost`, `q_max_boost` and `q_slope_boost`, which describe both banks together:

    dV = min( (v_open_boost - VOUT) * c_fly_eff_boost / (c_load + c_fly_eff_boost),  (q_max_boost + q_slope_boost * VOUT) / c_load )

While `boost` is low, the regulation bank's law above holds. The model does not make BOOST itself. The harness (model/korlin_boost_harness.sv) drives it as the sequencer does: high from EN until TRIP has been sampled high on two rising clock edges in a row, which is when the sequencer asserts READY, and low again when EN falls. A start-up therefore runs on the boost law up to its first trip, and the regulation after it runs on the regulation law.

## Ports

| Port | Direction | Type | Description |
|---|---|---|---|
| clk | input | logic | the gated clock CLKG, 20 MHz |
| en | input | logic | macro enable |
| pump_en | input | logic | transfers allowed (the sequencer's PUMP_EN) |
| boost | input | logic | both banks run (the sequencer's BOOST) |
| trip | output | logic | comparator decision, high while VOUT is above its trip point |
| vout | output | real | output voltage in volts |

## Parameters

Each parameter is a real read once at time zero with `$value$plusargs` (for example `+c_load=50e-12`). The defaults let the model run with no plusargs. Those of the two pump laws are weaker than the fit at tt, because the fitted open-circuit levels would take VOUT past 5 V when TRIP never comes, and the model has no clamp. The sequencer's testbench runs the model with its defaults and checks in its no-trip case that VOUT stays under 5 V. The fit column holds the parameters fitted in the model bench run at tt under Results.

| Parameter | Unit | Default | Fit at tt | Meaning | Source in the model bench |
|---|---|---|---|---|---|
| vdd | V | 1.8 | 1.8 | supply, for the record only | the run's corner |
| c_load | F | 20e-12 | 20e-12 | load capacitance | 20 pF |
| i_load | A | 0 | 0 | external load current | none |
| v_idle | V | 0.88 | 0.624 | VOUT held by the enabled stages without transfers | pump_boost run, before the first transfer |
| v_open | V | 4.55 | 5.398 | open-circuit level of the regulation law | pump_regulation run, above `v_trip` - 0.5 V |
| c_fly_eff | F | 0.37e-12 | 0.140e-12 | effective flying capacitance of the regulation law | pump_regulation run, above `v_trip` - 0.5 V |
| q_max | C | 1.15e-12 | 0.488e-12 | conduction limit of the regulation law per half-period at 0 V | pump_regulation run, below `v_trip` - 0.5 V |
| q_slope | C/V | -0.18e-12 | -0.0458e-12 | change of the regulation law's conduction limit with VOUT | pump_regulation run, below `v_trip` - 0.5 V |
| v_open_boost | V | 4.55 | 5.317 | open-circuit level of the boost law | pump_boost run, above `v_trip` - 0.5 V |
| c_fly_eff_boost | F | 0.62e-12 | 0.436e-12 | effective flying capacitance of the boost law, both banks | pump_boost run, above `v_trip` - 0.5 V |
| q_max_boost | C | 1.6e-12 | 4.54e-12 | conduction limit of the boost law per half-period at 0 V | pump_boost run, below `v_trip` - 0.5 V |
| q_slope_boost | C/V | -0.18e-12 | 0 | change of the boost law's conduction limit with VOUT | pump_boost run, below `v_trip` - 0.5 V |
| v_trip | V | 3.29 | 3.306 | output at the trip | trip run, mean of both TRIP edges |
| r_sense | ohm | 3.0e6 | 2.99e6 | sense resistance, VOUT over the sense current's slope | trip run, sense current at 2.7 and 3.9 V |
| c_speed | F | 80e-15 | 80e-15 | speed-up capacitor across half of R_s | the sense_resistor cell (XCff) |
| t0_ns | ns | 16 | 15.8 | comparator delay at a large overdrive | comparator run at 30, 100 and 300 nA |
| k_ns | ns | 146 | 146.1 | comparator delay coefficient (ns times the square root of nA) | comparator run at 30, 100 and 300 nA |
| t_bias_ns | ns | 116 | 117.0 | EN to BIAS_OK | bias run |
| settle_edges | | 16 | 16 | rising clock edges of the settle timer | the settle_timer cell |
| step_ns | ns | 0.5 | 0.5 | step of the discharge and of the comparator | fixed |

In the pump_boost run no step fell 5% short of the charge law, so the boost law's conduction limit was set above its largest step, where it never binds (`q_slope_boost` of 0).

## Model bench

The `model` bench of signoff/korlin_boost.toml runs `measure/model.py` once at each corner that its rows ask for (tt). Each of its ngspice runs is derived from a bench deck in benches/ by measure/decks.py, so a change to a bench's circuit, sources or wiring reaches the model with no second edit. The bench's title, comments, analyses, measures and control block are dropped. Its includes of cells that signoff supplies are replaced by the kit and the cells of the run (the four drawn core leaves from their extracted layout, the other cells from their schematics), and any other include, such as the top cell or a file under build/, is kept by its absolute path. The model then sets the bench's own parameters where it needs another time or level, and it appends a control block of its own that runs one thread and writes the waveform that the fits read. The pump and start-up runs solve with KLU, as the whole-pump benches do. A parameter or element that the model names and the bench does not hold stops the run with an error.

| Run | Bench | Set by the model | Length | Fitted |
|---|---|---|---|---|
| trip | trip_point | `ramp` of 2 us, sense current read at Vsense | 5.3 us | `v_trip`, `r_sense` |
| pump_boost | pump_open | VDD steady from time zero (`vdd_start`), VOUT from 0 V into 20 pF (`cload`), EN at 100 ns (`t_enable`), TRIP high until 500 ns and then low (`t_trip`, `trip_first`), BOOST high for the whole run (`boost_first`, `t_boost`) | until VOUT is 0.6 V past `v_trip`, 10 us at most | `v_idle`, `v_open_boost`, `c_fly_eff_boost`, `q_max_boost`, `q_slope_boost` |
| pump_regulation | pump_open | as pump_boost, with BOOST low for the whole run | as pump_boost | `v_open`, `c_fly_eff`, `q_max`, `q_slope` |
| comparator | comparator_delay | the bench's search ramp, then its ISTEP source replaced by steps of 30, 100 and 300 nA about the trip current | 8.5 us and 7 us | `t0_ns`, `k_ns` |
| bias | bias_startup | nothing | 1.5 us | `t_bias_ns` |
| startup | startup | first enable only, see below | 9 us | none, the reference |

The pump_open bench's own load is 2 pF, for its open-circuit measure, so the model sets `cload` to 20 pF in both pump runs. The fit reads the bench's two resistive loads on VOUT (RSENSE and RDETECT) from the bench and adds their current back, so each law describes the pump alone. The model draws the sense current through `r_sense` and carries no current for the clamp's detector. The fit takes the clock's first edge (20 ns) of the bench as fixed, so a change to it must be made in measure/model.py as well. The start-up bench re-enables the macro after a gap. Where it holds a `t_disable` parameter for the fall of EN, the model moves that time past the end of its run. Otherwise the model replaces the bench's Ven source by one that rises at 0.2 us and stays high, on the same nodes.

Each pump run is fitted on its own, in the same way. The transfer is read from VOUT 1 ns before each clock edge, over whole clock periods because the two halves of a period can transfer unequal charge, with the loads' current added back. A line through the steps above `v_trip` - 0.5 V gives the charge law. A line through the steps below that level that fall at least 5% short of the charge law gives the conduction limit. Where such a line would cross the charge law again above the split, it is refitted through the charge law at the split, because a second crossing would stall the model near the trip point. Each law is compared with the steps it came from, and the rms error is printed as `transfer_boost_rms_mv` and `transfer_regulation_rms_mv`. A run that is missing, or a law that cannot be fitted, stops the bench with an error that names the mode. The comparator's delays are the mean of the rising and the falling edge for each step, and a least-squares line against 1/sqrt(overdrive) gives `t0_ns` and `k_ns`.

The model is then built in Verilator and run from enable into 20 pF for the same 9 us as the transistors (model/tb_startup.sv). The clock, the model instance and the waveform file are in model/korlin_boost_harness.sv, which the burst testbench (model/tb_bursts.sv) shares. The testbench prints its own start-up time, and the script measures both waveforms with the code of measure/startup.py: the start-up runs from the EN edge to the last entry of VOUT into 3% of the final value, and the final value is the mean over whole TRIP cycles at the end of the run. A run that is too short for that is repeated at twice the length, up to 36 us. The script prints `start_error_pct` = (model - transistor) / transistor * 100, the model's `start_time_us`, `transistor_start_time_us`, the testbench's own start time and every fitted parameter, and it exits with an error when any run or fit fails. The sign-off reads `start_error_pct` for the model_agreement row (within 10% at tt) and `start_time_us` for the model_start_time row (4 us at most at tt).

Run it at one corner with:

    signoff sim signoff/korlin_boost.toml model --corner tt -j 2

The transistor start-up needs no fitted parameter, and the comparator and bias runs need nothing from the others, so the script starts those three first, each in a folder of its own (transistor/, comparator/ and bias/ in the run folder), and runs the trip run and then the two pump runs beside them, then the model. The pump runs follow each other rather than run together, so that the bench keeps to two cores once the short comparator and bias runs have ended. In the tt run under Results, the bench took 2.7 minutes of wall time after the extraction of the core leaves. The transistor start-up ran for all of it, and the pump_boost and pump_regulation runs took 26 s and 61 s beside it.

## Results

The two-bank pump was run in one model bench run at tt and fs_hot (`signoff sim signoff/korlin_boost.toml model --corner tt,fs_hot`) on the circuit of commit c8193ad, with the routed sequencer in the macro (through d_cosim) driving BOOST, and at ss_cold in another run before the speed-up term was added to the model. The transistor figures are from the macro with the four drawn core leaves from their extracted layout and the other cells from their schematics. The model figures are from the model fitted in the same run. The rows stand at tt only, and the other corners check that the fit holds away from it. The CI run's figures are in the README.

| Corner | Model start-up (us) | Transistor start-up (us) | Error (%) | Model final (V) | Transistor final (V) |
|---|---|---|---|---|---|
| tt | 1.711 | 1.717 | -0.33 | 3.322 | 3.330 |
| ss_cold, no speed-up term | 1.936 | 1.947 | -0.54 | 3.415 | 3.418 |
| fs_hot | 1.436 | 1.440 | -0.32 | 3.340 | 3.353 |

Before the speed-up term, the same fit at fs_hot gave 1.745 us against 1.440 us (+21.1%), because the boost bank's ramp near the trip point (about 2.5 mV/ns) ran past the trip by the comparator's whole delay in the model, while the speed-up capacitor advances the transistors' trip by about as much. See the failure note "Model late at fs_hot: the speed-up capacitor left out".

In the same run the model's TRIP cycles in regulation were 0.78 to 0.80 us long, against 0.92 to 1.05 us for the transistors. The boost law matched the steps of its run to 0.23 mV rms. The regulation law matched its steps above `v_trip` - 0.5 V to 0.14 mV rms, but 4.79 mV rms over the whole run, because the regulation run's steps below about 2.8 V do not follow the form of the law. Those steps are 2 to 15% larger than the charge law gives, except in a dip between 2.26 and 2.37 V, where seven steps fall more than 5% short of it. The conduction limit is fitted to those seven steps and then refitted through the charge law at the split, so the regulation law is limited below about 2.8 V and understates the steps there. The model uses the regulation law only after READY, with VOUT near `v_trip`, where the limit does not bind.

The single-bank pump, before the boost bank was added, gave the figures below. The tt row comes from the `signoff run signoff/korlin_boost.toml` of the CI run on a clean clone of commit 1eebe04, and the ss_cold and fs_hot rows from one `signoff sim signoff/korlin_boost.toml model --corner ss_cold,fs_hot` run of the same commit, all with the routed sequencer in the macro (through d_cosim in the transistor start-up), the referenced output clamp, the mirror's enable and the sixteen-clock settle timer. The transistor figures come from the macro with the extracted core, the model figures from the model fitted in the same run. The rows stand at tt only, and the runs at ss_cold and fs_hot check that the fit holds away from it. They have not been repeated with two banks.

| Corner | Model start-up (us) | Transistor start-up (us) | Error (%) | Model final (V) | Transistor final (V) |
|---|---|---|---|---|---|
| tt | 2.386 | 2.393 | -0.31 | 3.331 | 3.346 |
| ss_cold | 2.886 | 2.946 | -2.03 | 3.420 | 3.425 |
| fs_hot | 1.836 | 1.842 | -0.35 | 3.359 | 3.381 |

With the single-bank pump the model's TRIP cycles in regulation were shorter than those of the transistors (about 1.25 us against 2 us at tt in that CI run). `r_sense` is taken from the slope of the sense current so that the comparator's overdrive is right.

## Planted fault

tests/faults/small_flying_cap.patch draws the flying capacitors of the pump stage 7.5 um square in place of their `side` parameter, 0.11 pF in every bank and stage. The model is refitted from the same weak pump, so the model_agreement row alone would not catch it, and the model_start_time row does. In a model bench run at tt on a patched copy of commit c8193ad (`signoff sim signoff/korlin_boost.toml model --corner tt`, schematic pump), the model started in 4.786 us and the transistors in 4.716 us (+1.49%), with `v_open_boost` at 5.01 V and `c_fly_eff_boost` at 0.118 pF. In the faults check of the CI run named in the README (commit 4b7c733, model with the speed-up term) the model started in 4.811 us and the transistors in 4.716 us (+2.00%).

## Records

Two records run the model outside CI, each with the model fitted at tt in its own signoff run, and each writes a generated page:

    make model-loads     # start-up for loads of 5 to 50 pF, into doc/model_loads.md
    make model-bursts    # 100 conversion bursts, EN 5 us high and 5 us low, into doc/model_bursts.md

You can narrow them, for example `make model-loads LOADS=5,50` or `make model-bursts BURSTS=10`. Both pages keep every failure, and each target exits with an error when a run gave no value.
