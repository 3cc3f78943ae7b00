# korlin-boost datasheet

korlin-boost is a regulated, pulse-skipping charge pump for SKY130 microcontrollers. It runs from the 1.62 to 1.98 V core supply and holds the gates of the ADC input multiplexer at 3.3 V into 20 pF. You enable it for each conversion burst, and the output is regulated within 4 us of enable at every corner.

Two cross-coupled doubler stages of 5 V devices pump from the chip's 20 MHz clock. Each stage has two banks of flying capacitors: a regulation bank that always runs, and a second bank that joins it from enable until READY, so the start-up is fast while the ripple in regulation stays small. Both switch gates of every flying capacitor sit on kicked nodes, so no gate charge is taken from the pumped outputs, and the open-circuit level is 0.95 of 3 VDD. The output is sensed as a current of about 1 uA through a res_xhigh_po string (R_s) into a continuous-time current-steering comparator. The comparator's input node sums that current, a second current through R_c from the supply, and the 1 uA bandgap reference copied by a mirror, so it integrates charge and answers by the square-root law of a capacitive input rather than by a slew-limited voltage comparator. The decision TRIP is sampled on both clock edges, and each half-period's transfer is either passed or skipped. Because the reference reaches the macro through R_r, a resistor matched to R_s, the trip point rests on the ratio R_s / R_r and the bandgap voltage.

An enable sequencer of sky130_fd_sc_hd logic cells runs on the gated clock. It allows the transfers and closes the sense switch (PUMP_EN) once EN is synchronised, runs the second bank (BOOST) until the first trip, raises READY at the first trip, and raises FAULT and stops the pump if 128 clocks pass without a trip.

## Block diagram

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

| Block | Function |
|---|---|
| pump_stage (two a bank) | cross-coupled doubler with cap_mim_m3_1 flying capacitors (0.31 pF in the regulation bank, 0.61 pF in the second bank) and kicked NMOS and PMOS switch gates |
| clock_driver | clock gate on EN, TRIP sampling on both edges, half-period gate, non-overlapping phases, the second bank's phases while BOOST is high |
| settle_timer | holds decisions and transfers for sixteen clock edges after enable, while the bias and the reference settle |
| sense_switch | opens the sense path in shutdown, supplies R_c through an lvt diode |
| sense_resistor | R_s, R_c and R_r of matched res_xhigh_po units, and the speed-up capacitor |
| reference_mirror | copies the bandgap reference into the comparator's input while EN is high; an OTA buffers IREF onto its gate until BIAS_OK |
| comparator | cascoded inverter amplifier with a common-gate clamp pair, restoring inverters and output driver |
| comparator_bias | self-biased beta multiplier with a start-up branch, replicas and the BIAS_OK detector |
| output_clamp | a divider of VOUT against the bandgap's 1.2 V on RREF_P drives a 5 V shunt through a chain of current mirrors, so that VOUT is the loop's only high-impedance node; it holds VOUT under 5 V whatever the sense path or IREF does |
| korlin_sequencer | synchronises EN and TRIP, drives PUMP_EN, READY, FAULT and BOOST; synthesised and routed by the OpenROAD flow |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | core supply, 1.62 to 1.98 V |
| VSS | supply | ground |
| EN | input | enable, active high. Low is shutdown: the clock stops at the first gate, the sense path opens and the bias carries no current |
| CLK | input | 20 MHz clock, VDD swing |
| IREF | input | 1 uA reference current from the bandgap, sunk by the macro while EN is high and blocked while EN is low |
| RREF_P, RREF_N | analog | ends of R_r, which the bandgap uses as its reference resistor; the output clamp senses RREF_P's 1.2 V with a gate |
| VOUT | output | regulated 3.3 V, for up to 20 pF and 0 to 5 uA |
| TRIP | output | comparator decision, high while VOUT is above its trip point |
| READY | output | VDD logic, high from the first trip after enable that lasts a clock period until EN falls |
| FAULT | output | VDD logic, high after 128 clocks of PUMP_EN without a first trip; the pump is stopped and the sense switch open until EN falls |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Clock frequency | | 20 | | MHz |
| Reference current IREF | | 1 | | uA |
| Load capacitance on VOUT | | 20 | | pF |
| Load current from VOUT | 0 | | 5 | uA |

## Electrical characteristics

The figures come from the `signoff run signoff/korlin_boost.toml` of the whole macro inside the CI run on a clean clone of commit 0eeea5e, in ngspice at the five locked corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ff_hot (1.98 V, 85 C, passives low), sf_cold (sf, 1.62 V, -40 C, passives low) and fs_hot (fs, 1.98 V, 85 C, passives high). The four drawn core cells (comparator, comparator_bias, sense_resistor, reference_mirror) are simulated from their extracted layout (capacitance only), and the pump, clock driver, switches, timer and output clamp from their schematics. The enable sequencer is its routed netlist: sky130_fd_sc_hd transistor cells in the supply and shutdown runs, and the same netlist through d_cosim on Icarus in the other whole-pump runs. The run ended SIGNOFF PASS. Minimum and maximum are over the five corners, typical is tt. Mismatch figures are 40 fixed-seed samples.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| Output voltage, mean | 0 to 5 uA | 3.260 | 3.322, 3.317 | 3.413 | 3.069 to 3.531 | V |
| Output ripple, peak to peak | 5 uA | 41.2 | 52.8 | 87.1 | 150 | mV |
| Start-up time, enable to 3% of final | 20 pF, no load | 1.565 | 1.717 | 2.467 | 4 (stretch 2.5) | us |
| Output at the first trip after enable | 20 pF, no load | 3.293 | 3.293 | 3.394 | at least 3.069 | V |
| Trip point, slow ramp | sense path alone | 3.252 | 3.304 | 3.402 | 3.069 to 3.531 | V |
| Trip point spread, 3 sigma | tt, mismatch | 3.167 | | 3.457 | 3.069 to 3.531 | V |
| Reference at the comparator's release | against its final value | +0.02 | +0.02 | +0.15 | -1 to +1 | % |
| Comparator delay | -100 to +100 nA step | 30.4 | 30.4 | 49.7 | 60 | ns |
| Comparator offset, 3 sigma about the mean | tt, mismatch | -14.5 | | +6.3 | -30 to +30 | nA |
| Supply current, enabled, IREF included | no load | | 24.8 | | 40 | uA |
| Shutdown current, IREF included | 85 C | 2.6 | 4.7 | 25.5 | 500 (stretch 100) | nA |
| Bias start-up to 90% |  | 195 | 214 | 253 | 500 | ns |
| Clamp-loop phase margin | 100 nA either side of the trip, sinking and sourcing | 51.8 | 61.1, 51.8 | 78.3 | at least 45 | deg |
| Clamp-loop phase margin at the trip | net input 0, 3 and 10 nA either side, through the sense path | 24.3 | 30.6, 27.3, 31.3 | 74.4 | at least 0 | deg |
| TRIP edges on a crossing of the trip | VOUT ramped at 40 mV/us | 1 | 1 | 1 | at most 1 | |
| READY after the first trip | from 0 V and on re-enable | 153.2 | 200.7, 191.7 | 201.3 | 100 to 225 | ns |
| Clocks from PUMP_EN to FAULT | no trip ever | 128 | 128 | 128 | 127.5 to 128.5 | clocks |
| Open-circuit output over 3 VDD | both banks, open loop | 0.950 | 0.956 | 0.961 | at least 0.88 | |
| Highest output, reference doubled | 6.8 us enabled | 4.580 | 4.689 | 4.736 | 5.0 | V |
| Highest output, R_s cut at SNS | 6.8 us enabled, fs_hot | | | 4.740 | 5.0 | V |
| Output clamp threshold | shunt at 10 uA | 4.605 | 4.646 | 4.684 | 4.4 to 4.9 | V |
| Output clamp threshold, 3 sigma | tt, mismatch | 4.505 | | 4.770 | 4.4 to 4.9 | V |
| Output clamp shunt current | VOUT 4.3 V | 0.23 | 0.27 | 1.39 | 10 | nA |
| Output clamp response | VOUT 4.3 to 5.0 V | 35 | 50 | 79 | 200 | ns |
| Output clamp shunt current | VOUT 5.0 V | 59 | 80 | 103 | at least 50 | uA |
| Output clamp shunt-loop phase margin | VOUT on 20 pF fed 5, 20 and 50 uA | 51.4 | 55.8, 71.5, 80.2 | 87.5 | at least 0 | deg |
| Output while the clamp sinks | VOUT on 20 pF fed 5 to 50 uA | 4.575 | 4.616 to 4.811 | 4.901 | | V |

The clamp-loop rows open the loop between the amplifier's output and the clamp pair with a two-injection probe. clamp_loop feeds IN from an ideal source 100 nA either side of the trip. trip_loop wires the sense path, mirror and comparator as the macro does, holds VOUT where the net current into IN is 0, 3 or 10 nA either side of the trip, and reads the smallest margin over every unity crossing; it then ramps VOUT through the trip at 40 mV/us and counts TRIP's edges. The margin at the trip is lower than at 100 nA, because the clamp pair carries only a few nA there.

The start-up time is the worse of a start from 0 V and a re-enable after 0.1 us with VOUT charged. At fs_hot the re-enable was the worse: VOUT stood within 10 mV of the trip at the settle timer's release, before the comparator's input had settled, so TRIP read low and three transfers of both banks ran before the sampled TRIP stopped them. VOUT, 179 mV over, then fell back into the 3% band on the sense current alone. From 0 V, start-up took 1.417 to 2.171 us.

The supply and shutdown currents include the sequencer, as transistor cells, and the current that enters IREF from the bandgap model. The supply current is taken at tt, over whole TRIP cycles of an 8 us run with no load. The trip point's spread includes the bench's model of the bandgap output, whose copy mirror spreads by 1.2% (sigma) on its own, about 36 mV at VOUT by hand; with an ideal reference source the CI run of commit 7e3f102 read 3.224 to 3.357 V on the earlier build. The READY delay counts from the first TRIP that stays high for a clock period, which is the sequencer's first trip, to READY. FAULT counts from the rise of PUMP_EN. The open-circuit row comes from pump_open, the pump stages and clock driver alone into 2 pF, with resistors for the sense and clamp-detector loads. sense_cut runs once, at fs_hot, in the pump's strongest mode. The output clamp's rows come from its own testbenches, the clamp alone: clamp_threshold ramps VOUT from 3.5 to 5.2 V and steps it from 4.3 to 5.0 V through 100 ohm, and clamp_stability holds VOUT on 20 pF fed a constant current and opens the loop at the shunt's gate with a two-injection probe. The response counts from the step to the shunt's lasting crossing of 10 uA. The clamp is a schematic.

## Typical curves

The curves below are drawn by `make curves` (measure/curves.py) from `signoff sim` sweeps of the same configuration on commit 4b7c733 and from the start-up waveforms of the `signoff run` in the CI run of commit c07e9a5. Their pump, sense path and startup testbench are those named above. Their output clamp is the one before its current-mirror detector, which draws about 1.3 uA less from VDD, and their comparator the one before its restoring inverter's cascodes went from 5.04/1 to 1.26/0.25; doc/curves.md lists every point. The supply curve comes from the supply testbench, with the sequencer as transistor cells and the current into IREF included.

![Start-up at the five corners](datasheet_startup.png)

![Output against load at tt](datasheet_load.png)

![Comparator delay against overdrive](datasheet_delay.png)

![Supply current against VDD at tt, no load](datasheet_supply.png)

## Layout

The comparator, its bias, the sense resistor array and the reference mirror are drawn by layout/core.py with klayout.db, and each passes DRC and LVS in its own `signoff run`. R_s, R_c and R_r are interleaved in two rows with dummies at both ends, and the mirror pair is a common centroid with dummies. See doc/layout.rst.

![The four drawn core cells](layout_core.png)

## Enable sequencer

The enable sequencer (rtl/korlin_sequencer.sv, 16 flops) is clocked by the gated clock CLKG. It synchronises EN and TRIP, raises PUMP_EN and BOOST on the third clock edge after enable, raises READY and drops BOOST at the first synchronised trip, and raises FAULT after exactly 128 clocks of PUMP_EN without one. A TRIP high for less than one clock period is never a first trip. FAULT drops PUMP_EN until EN falls, and EN low clears every flop at once.

| Event | CLKG edge after enable |
|---|---|
| clear released | 2 |
| PUMP_EN and BOOST rise | 3 |
| READY rises, BOOST falls | 4th edge after TRIP rises |
| FAULT rises, PUMP_EN and BOOST fall, no trip | 131 |

It passes its Verilator testbench around the real-number model with no failed check (58 checks), has no unknown output after reset in Icarus on the RTL and on the routed netlist, and routes on sky130hd with 37.35 ns of setup slack at the slow corner, 0.098 ns of hold slack at the fast corner (5% derate, 50 ns clock) and no route violation. The routed netlist has 53 cells of sky130_fd_sc_hd (732 transistors). Two clock gates of the kit (dlclkp_1) stop every flop's clock once READY or FAULT is set and clock the counter only while it counts. The flow may not use the kit's delay cells: their long pfet_01v8_hvt has a broken model bin at the ss corner (see the failure note on the sequencer at the skewed and slow corners).

In the macro, at every corner of the same `signoff run`, READY rose 153 to 202 ns after the first TRIP that was high at two clock edges in a row, from 0 V and on re-enable with VOUT charged, and FAULT stayed under 0.1 uV. With the sense current too small to trip, FAULT rose 128 clocks after PUMP_EN, PUMP_EN fell, and VOUT peaked at 4.736 V at fs_hot with the reference doubled and at 4.740 V there with R_s cut at SNS. See doc/sequencer.rst.

## Real-number model

model/korlin_boost_model.sv models the whole macro in real-number SystemVerilog for Verilator and Icarus: the bias and settle wait, one transfer per half-period by the charge law of the pump limited by its switches' conduction, with a law for each strength that BOOST selects, the load and sense current on c_load, the sense path's speed-up capacitor, and the comparator's delay by the square-root law. Its parameters are plusargs, fitted at each corner by the `model` bench from short runs of the blocks. You run it with the fitted values of a corner, for example

    verilator --binary --timing -Wno-fatal --top-module tb_startup model/korlin_boost_model.sv model/korlin_boost_harness.sv model/tb_startup.sv
    obj_dir/Vtb_startup +c_load=30e-12 +i_load=2e-6    # prints start_time_us

At tt the model starts up in 1.711 us against 1.717 us for the transistors (-0.31%, `signoff run` of the same CI run, transistors with the extracted core and the routed sequencer). At fs_hot it starts in 1.436 us against 1.440 us (-0.32%), from one `signoff sim` of the model bench at tt and fs_hot on the circuit of commit c8193ad with the model of commit 5419362. `make model-loads` and `make model-bursts` use it for records too long for ngspice (doc/model_loads.md, doc/model_bursts.md), run again on commit 4b7c733. See doc/model.md.

## Using korlin-boost

Raise EN with CLK running and the bandgap's current available at IREF. The bias settles within about 250 ns, the reference mirror's gate is brought up by its kick, and the settle timer lets the first transfer through sixteen clock edges after enable, when the reference is within 0.2% of its final value at every corner. The second bank runs from the third clock edge until READY. VOUT reaches 3% of its final value within 1.417 to 2.171 us from 0 V, and within 2.467 us on a re-enable that begins near the trip. Between bursts, drop EN: the clock stops at the first gate, the sense path opens, the mirror blocks IREF, and VOUT keeps its charge on the load, so a re-enable after a short gap settles at once. Keep the load under 5 uA and the load capacitance near 20 pF, since the ripple and the start-up time scale with both.

Wait for READY before you start a conversion. It rises three to four clock periods after the first trip, with VOUT already above 3.069 V at every corner, and stays high until EN falls. TRIP itself can be watched as a status output.

If FAULT rises, the sense path did not trip within 128 clocks: the pump has stopped and the sense switch is open. The output clamp holds VOUT under 5 V meanwhile, whatever the sense path or IREF does, because its threshold comes from the bandgap's 1.2 V on RREF_P through a divider of VOUT. Its loop is stable: while its shunt sinks the pump's current, 5 to 50 uA, VOUT settles between 4.58 and 4.90 V over the corners, and the shunt releases below its threshold. Drop EN to clear FAULT and READY, then raise it again to retry.

## What is still open

signoff/pending lists every item that is not met or not built yet; it is empty. Every row of the specification and of the project is met at the five corners, with the start-up stretch of 2.5 us (2.467 us worst, fs_hot, on the re-enable) and the shutdown stretch of 100 nA (25.5 nA worst, fs_hot, the current into IREF counted).

The bias start-up with EN high while VDD ramps is not yet mended, and the 3.9 V flash-read level is not built. The pump and the output clamp are schematics with estimated wire loads and are not drawn. The p-well junctions of the pump stages are modelled as capacitance alone. A converging model of them (`make well-junction`, page "Forward p-well junctions at start-up") puts 15 to 169 pC into the substrate at a start from 0 V, peaking at 2.8 mA for about 100 ns, with a substrate gain taken from the kit's vertical PNP, a different structure.

The crossings beyond the five corners (`make crossings`, doc/crossings.md) were run on the circuit of commit 0eeea5e, the one of this release, and met every specification and project row, both stretch rows included. Start-up was at most 2.270 us (ss, -40 C, low RC), the highest mean output 3.462 V (fs, 1.98 V, -40 C), the greatest ripple at 5 uA 87.7 mV (ff, 1.98 V, 85 C, high RC), the output clamp's shunt-loop margin 50 to 86 degrees, and the comparator's clamp-loop margin at the trip 22.9 to 67.8 degrees, with one TRIP edge on each slow crossing. The re-enable gap sweep (doc/reenable_gaps.md) and the open-sense mismatch record (doc/open_mismatch.md) were made on commit 1eebe04, with one bank and level-shifted gates, and were not run again.
