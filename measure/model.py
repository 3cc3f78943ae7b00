# Model start-up against the transistors

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.decks import BENCHES, BenchDeck, DeckError, subcircuits
from measure.startup import final_level, start_time
from measure.trip_point import measure as trip_measure
from measure.waveform import MeasureError, logic_edges, read_table, value_at

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = ("model/korlin_boost_model.sv", "model/korlin_boost_harness.sv", "model/tb_startup.sv")

HALF_PERIOD = 25e-9
PUMP_ENABLE = 100e-9
PUMP_RELEASE = 500e-9
IDLE_EDGE = 495.5e-9
FIRST_EDGE = 570.5e-9
C_LOAD = 20e-12
MODES = ("boost", "regulation")
PUMP_LOADS = ("RSENSE", "RDETECT")
ENABLE = 0.2e-6
START_STOP = 9e-6
LONGEST_START_STOP = 36e-6
# A pump that has not passed the trip point by 0.6 V within 10 us misses the
# 4 us start-up row by far, and its law is fitted from the levels it reached.
PUMP_STOP = 10e-6
PUMP_PAST_TRIP = 0.6
SPLIT_BELOW_TRIP = 0.5
LIMITED = 0.95
TRIP_RAMP = 2e-6
OVERDRIVES_NA = (30, 100, 300)
STEP_SPACING = 2e-6
TESTBENCH_TOLERANCE = 5e-9


class ModelError(Exception):
    pass


def signoff_includes():
    """Includes of the kit and the cells from signoff, and the subcircuits that the cells define."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return [f".include {header}", f".include {netlist}"], subcircuits(netlist)


def derived(deck, title, tail):
    includes, supplied = signoff_includes()
    return deck.text(f"* {title}, from benches/{deck.path.name}", includes, supplied, tail)


# decks, each from its bench with the model's own analysis
def pump_deck(v_trip, mode, stop=PUMP_STOP):
    if mode not in MODES:
        raise ModelError(f"no pump mode {mode!r}")
    deck = BenchDeck(BENCHES / "pump_open.sp")

    # Hold VDD from time zero and start VOUT at 0 V, as in the start-up bench.
    # The bench's own load is 2 pF, so the model's 20 pF is set here, and BOOST
    # keeps its first level past the stop so that the run sees one law.
    deck.set_parameters(vdd_start=1, t_enable=f"{PUMP_ENABLE:g}", t_boost=f"{stop + 1e-6:g}",
                        boost_first=int(mode == "boost"), t_trip=f"{PUMP_RELEASE:g}", trip_first=1,
                        cload=f"{C_LOAD:g}")

    # stop once VOUT is well past the trip point, or at the end for a weak pump
    v_stop = v_trip + PUMP_PAST_TRIP
    title = f"korlin-boost pump in {mode} mode, open loop, TRIP high for 400 ns after enable and then low"
    return derived(deck, title, f"""\
.ic v(VOUT)=0
.save v(VOUT)
.control
set num_threads=1
option klu
stop when v(VOUT) > {v_stop:.4f}
tran 1n {stop:g}
set wr_singlescale
set wr_vecnames
let vout = v(VOUT)
wrdata pump_{mode}.txt vout
.endc
.end
""")


def spice_number(text):
    match = re.match(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text)
    if not match:
        raise ModelError(f"{text!r} is not a number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match[1]) * scale.get((match[2] or "").lower(), 1.0)


def pump_load():
    """The resistance that the pump bench's loads put on VOUT, all in parallel."""
    deck = BenchDeck(BENCHES / "pump_open.sp")
    conductance = 0.0
    for name in PUMP_LOADS:
        words = deck.element(name).split()
        if len(words) < 4 or words[1].upper() != "VOUT" or words[2].upper() not in ("0", "VSS"):
            raise ModelError(f"{deck.path.name}: {name} is not a resistor from VOUT to ground")
        conductance += 1 / spice_number(words[3])
    return 1 / conductance


def trip_deck():
    deck = BenchDeck(BENCHES / "trip_point.sp")
    deck.set_parameters(ramp=f"{TRIP_RAMP:g}")
    stop = 1.3e-6 + 2 * TRIP_RAMP
    return derived(deck, "korlin-boost trip point and sense current, VOUT ramped from 2.7 to 3.9 V and back", f"""\
.save v(vout) v(trip) i(Vsense)
.control
set num_threads=1
tran 4n {stop:g}
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let trip = v(trip)
let isense = i(Vsense)
wrdata trip.txt vout trip isense
.endc
.end
""")


def step_source(overdrives_na):
    """PWL of the input about the trip current, one rise and one fall an overdrive."""
    points = [(0.0, -overdrives_na[0])]
    for index, overdrive in enumerate(overdrives_na):
        rise = 1e-6 + index * STEP_SPACING
        fall = rise + STEP_SPACING / 2
        points += [(rise - 0.5e-6, -overdrive), (rise, -overdrive), (rise + 1e-9, overdrive),
                   (fall, overdrive), (fall + 1e-9, -overdrive)]
    return " ".join(f"{time:.4g} {{(1-search)*(itrip+{level * 1e-9:.4g})}}" for time, level in points)


def comparator_deck():
    deck = BenchDeck(BENCHES / "comparator_delay.sp")
    deck.set_parameters(search=1, itrip="1u")

    # one step for each overdrive in place of the bench's single step
    nodes = " ".join(deck.element("ISTEP").split()[1:3])
    deck.replace_element("ISTEP", f"ISTEP {nodes} pwl({step_source(OVERDRIVES_NA)})")
    stop = 1e-6 + len(OVERDRIVES_NA) * STEP_SPACING
    return derived(deck, "korlin-boost comparator delay at several overdrives", f"""\
.save v(TRIP) v(SIG) v(VDD) i(VIN)
.control
set num_threads=1
tran 2n 8.5u
meas tran supply find v(VDD) at=0.4u
let half = supply/2
set half = "$&half"
meas tran search_rise find i(VIN) when v(TRIP)=$half rise=1 from=0.5u
meas tran search_fall find i(VIN) when v(TRIP)=$half fall=1 from=4.5u
meas tran shunt_rise find v(SIG) when v(TRIP)=$half rise=1 from=0.5u
meas tran shunt_fall find v(SIG) when v(TRIP)=$half fall=1 from=4.5u
let trip = (search_rise + search_fall + (shunt_rise + shunt_fall)/100e6)/2
let trip_na = trip*1e9
print trip_na
set trip = "$&trip"
alterparam search=0
alterparam itrip=$trip
reset
tran 0.2n {stop:g}
set wr_singlescale
set wr_vecnames
let trip = v(TRIP)
wrdata comparator.txt trip
.endc
.end
""")


def bias_deck():
    deck = BenchDeck(BENCHES / "bias_startup.sp")
    return derived(deck, "korlin-boost bias start-up, EN to BIAS_OK", """\
.save v(EN) v(BIAS_OK)
.control
set num_threads=1
tran 0.5n 1.5u
set wr_singlescale
set wr_vecnames
let en = v(EN)
let bias_ok = v(BIAS_OK)
wrdata bias.txt en bias_ok
.endc
.end
""")


def startup_deck(stop=START_STOP):
    deck = BenchDeck(BENCHES / "startup.sp")

    # first enable only
    deck.set_parameters(t_disable=f"{stop + 1e-6:g}")
    return derived(deck, "korlin-boost start-up from 0 V, first enable only", f"""\
.save v(vout) v(trip) v(en)
.control
set num_threads=1
set xtrtol=7
option klu
tran 1n {stop:g}
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let trip = v(trip)
let en = v(en)
wrdata startup.txt vout trip en
.endc
.end
""")


# fits
def idle_level(time, vout, edge=IDLE_EDGE):
    """VOUT held by the enabled stages before the first transfer."""
    if time[-1] < edge:
        raise ModelError("the pump run ends before its first transfer")
    return value_at(time, vout, edge - 1e-9)


def half_period_steps(time, vout, load, first_edge=FIRST_EDGE, c_load=C_LOAD):
    """Mean transfer a half-period over each clock period, and the level it is taken at."""
    # Span a whole period, because the two halves can transfer unequal charge, and take the
    # level a quarter of the way in, where the mean step of the charge law falls.
    edges = np.arange(first_edge, time[-1] - HALF_PERIOD, HALF_PERIOD)
    if len(edges) < 4:
        raise ModelError("the pump run is shorter than two clock periods")
    levels = np.interp(edges - 1e-9, time, vout)

    # add back what the load drew in each half-period, at the level that ends it
    drawn = levels / load * HALF_PERIOD / c_load
    steps = (levels[2:] - levels[:-2] + drawn[1:-1] + drawn[2:]) / 2
    return levels[:-2] + steps / 2, steps


def fit_transfer(levels, steps, v_trip, c_load=C_LOAD):
    """Charge law above the split, conduction limit as charge against VOUT below it."""
    split = v_trip - SPLIT_BELOW_TRIP
    upper = levels >= split
    if upper.sum() < 5:
        raise ModelError(f"{int(upper.sum())} half-periods above {split:.3f} V, five needed for the charge law")

    # charge law, step = fraction * (v_open - vout)
    slope, intercept = np.polyfit(levels[upper], steps[upper], 1)
    fraction = -slope
    if not 0 < fraction < 1:
        raise ModelError(f"the step does not fall with VOUT above {split:.3f} V (slope {slope:.4g})")
    v_open = intercept / fraction
    if v_open <= v_trip:
        raise ModelError(f"open-circuit level {v_open:.3f} V is not above the trip point {v_trip:.3f} V")
    c_fly_eff = c_load * fraction / (1 - fraction)

    # conduction limit, charge per half-period, where the steps fall short of the charge law
    # A pump that never falls short gets a limit above its largest step, which never binds.
    ideal = fraction * (v_open - levels)
    lower = (levels < split) & (steps < LIMITED * ideal)
    if lower.sum() < 5:
        return {"v_open": float(v_open), "c_fly_eff": float(c_fly_eff),
                "q_max": float(2 * c_load * fraction * v_open), "q_slope": 0.0}
    q_slope, q_max = np.polyfit(levels[lower], steps[lower] * c_load, 1)

    # keep the limit off the charge law above the split
    # A free line can cross the charge law again below v_open and stall the model near the trip
    # point, so it is refitted through the charge law at the split, no steeper than the law.
    q_split = c_load * fraction * (v_open - split)
    if q_max + q_slope * split < q_split or q_max + q_slope * v_open < 0:
        offsets = levels[lower] - split
        q_slope = float(np.sum(offsets * (steps[lower] * c_load - q_split)) / np.sum(offsets ** 2))
        q_slope = max(q_slope, -q_split / (v_open - split))
        q_max = q_split - q_slope * split
    if q_max + q_slope * split <= 0:
        raise ModelError("the fitted conduction limit is not positive below the split")
    return {"v_open": float(v_open), "c_fly_eff": float(c_fly_eff),
            "q_max": float(q_max), "q_slope": float(q_slope)}


def transfer_law(level, parameters, c_load=C_LOAD):
    """The model's own law, for checking the fit."""
    ideal = (parameters["v_open"] - level) * parameters["c_fly_eff"] / (c_load + parameters["c_fly_eff"])
    limit = (parameters["q_max"] + parameters["q_slope"] * level) / c_load
    return np.minimum(np.maximum(ideal, 0.0), np.maximum(limit, 0.0))


def model_names(law, mode):
    """A fitted law under the names of the model's parameters for its mode."""
    if mode == "regulation":
        return dict(law)
    return {f"{name}_{mode}": value for name, value in law.items()}


def pump_laws(runs, v_trip, load):
    """Both pump laws, the idle level and each law's rms error against its own steps."""
    parameters, extras = {}, {}
    for mode in MODES:
        path = runs.get(mode)
        if path is None or not Path(path).is_file():
            raise ModelError(f"the pump run in {mode} mode is missing")
        table = read_table(path, ("time", "vout"))

        # fit the law and check it against its steps
        try:
            levels, steps = half_period_steps(table["time"], table["vout"], load)
            law = fit_transfer(levels, steps, v_trip)
        except ModelError as error:
            raise ModelError(f"{mode} mode: {error}") from error
        parameters.update(model_names(law, mode))
        misfit = transfer_law(levels, law) - steps
        extras[f"transfer_{mode}_rms_mv"] = float(np.sqrt(np.mean(misfit ** 2))) * 1e3

        # The macro starts in boost mode, so its run gives the idle level.
        if mode == "boost":
            parameters["v_idle"] = idle_level(table["time"], table["vout"])
    return parameters, extras


def fit_delay(overdrives_na, delays_ns):
    """delay = t0 + k / sqrt(overdrive), least squares."""
    overdrives_na = np.asarray(overdrives_na, dtype=float)
    delays_ns = np.asarray(delays_ns, dtype=float)
    if len(overdrives_na) < 2 or len(np.unique(overdrives_na)) < 2:
        raise ModelError("the delay law needs two overdrives or more")
    if np.any(overdrives_na <= 0) or np.any(~np.isfinite(delays_ns)) or np.any(delays_ns <= 0):
        raise ModelError("overdrives and delays must be positive")
    k_ns, t0_ns = np.polyfit(1 / np.sqrt(overdrives_na), delays_ns, 1)
    if k_ns <= 0:
        raise ModelError(f"the delay does not fall with overdrive (k {k_ns:.4g} ns)")
    return float(t0_ns), float(k_ns)


def step_delays(time, trip, supply, overdrives_na=OVERDRIVES_NA):
    """Mean of the rising and falling TRIP delays for each overdrive step."""
    half = supply / 2
    rises = _crossings(time, trip, half, "rise")
    falls = _crossings(time, trip, half, "fall")
    delays = []
    for index, overdrive in enumerate(overdrives_na):
        rise = 1e-6 + index * STEP_SPACING + 0.5e-9
        fall = rise + STEP_SPACING / 2
        after_rise = rises[(rises > rise) & (rises < fall)]
        after_fall = falls[(falls > fall) & (falls < fall + STEP_SPACING / 2)]
        if len(after_rise) == 0 or len(after_fall) == 0:
            raise ModelError(f"no TRIP edge after the {overdrive} nA step")
        delays.append(((after_rise[0] - rise) + (after_fall[0] - fall)) / 2 * 1e9)
    return delays


def _crossings(time, values, level, direction):
    before, after = values[:-1], values[1:]
    if direction == "rise":
        hits = np.nonzero((before < level) & (after >= level))[0]
    else:
        hits = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - before[hits]) / (after[hits] - before[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def bias_wait(time, enable, bias_ok, supply):
    rises = _crossings(time, enable, supply / 2, "rise")
    ready = _crossings(time, bias_ok, supply / 2, "rise")
    if len(rises) == 0:
        raise ModelError("EN never rises in the bias run")
    ready = ready[ready > rises[0]]
    if len(ready) == 0:
        raise ModelError("BIAS_OK never rises in the bias run")
    return float((ready[0] - rises[0]) * 1e9)


def sense_resistance(table, ramp=TRIP_RAMP):
    """The slope of the sense current against VOUT, from the flat top and the flat end."""
    time, vout, current = table["time"], table["vout"], table["isense"]
    top = (time > 1e-6 + ramp + 60e-9) & (time < 1.1e-6 + ramp)
    bottom = (time > 1.1e-6 + 2 * ramp + 100e-9) & (time < 1.3e-6 + 2 * ramp)
    if top.sum() < 3 or bottom.sum() < 3:
        raise ModelError("the trip run is too short to read the sense current at both levels")
    delta_v = vout[top].mean() - vout[bottom].mean()
    delta_i = current[top].mean() - current[bottom].mean()
    if delta_v <= 0 or delta_i <= 0:
        raise ModelError(f"the sense current does not rise with VOUT ({delta_i:.4g} A for {delta_v:.4g} V)")
    return float(delta_v / delta_i)


# start-up, same definition as measure.startup
def start_up(table, label):
    """Start time in seconds and the final level of the first enable, which runs to the end."""
    time = table["time"]
    rises = logic_edges(time, table["en"], "rise")
    if len(rises) == 0:
        raise MeasureError(f"EN never rises in the {label} run")
    segment = (float(rises[0]), float(time[-1]))
    final, _, _ = final_level(table, segment)
    return start_time(table, segment, final, label), final


# runs
class NgspiceRun:
    """One ngspice run of a deck in a folder, started now and read by finish()."""

    def __init__(self, name, text, folder, data_file):
        folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.log = folder / f"{name}.log"
        self.data = folder / data_file
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        if self.data.exists():
            self.data.unlink()
        print(f"model: running {name} in ngspice", flush=True)
        with open(self.log, "w") as handle:
            self.process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)

    def finish(self):
        returncode = self.process.wait()
        text = self.log.read_text(errors="replace")
        errors = [line for line in text.splitlines() if line.lower().startswith("error")]
        if returncode != 0 or errors or not self.data.exists():
            detail = errors[0] if errors else f"exit {returncode}"
            raise ModelError(f"the {self.name} run failed ({detail}); see {self.log}")
        return self.data, text

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def run_ngspice(name, text, folder, data_file):
    return NgspiceRun(name, text, folder, data_file).finish()


def run_model(folder, parameters, stop, enable=ENABLE):
    """Build the model and its testbench in Verilator, run it and read its waveform."""
    build = folder / "model_build"
    if build.exists():
        shutil.rmtree(build)
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "--build-jobs", "1",
               "--top-module", "tb_startup", "-Mdir", str(build), "-o", "tb_startup", *sources]
    print("model: building the model in Verilator", flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"Verilator failed: {result.stderr.strip().splitlines()[-1:]}")

    wave = folder / "model_startup.txt"
    if wave.exists():
        wave.unlink()
    plusargs = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    plusargs += [f"+enable_ns={enable * 1e9:.6g}", f"+stop_ns={stop * 1e9:.6g}", f"+wave={wave.name}"]
    result = subprocess.run([str(build / "tb_startup"), *plusargs], cwd=folder, capture_output=True, text=True)
    (folder / "model_startup.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not wave.exists():
        said = [line for line in result.stdout.splitlines()
                if line.startswith(("tb_startup:", "korlin_boost_harness:"))]
        detail = said[-1] if said else f"exit {result.returncode}"
        raise ModelError(f"the model run failed ({detail})")
    printed = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name.strip()] = float(value)
    if "start_time_us" not in printed:
        raise ModelError("the model testbench printed no start time")
    return read_table(wave, ("time", "vout", "trip", "en")), printed["start_time_us"] * 1e-6


def characterise(folder, vdd):
    """Simulate the blocks and fit the model's parameters."""
    parameters = {"vdd": vdd, "c_load": C_LOAD, "i_load": 0.0}

    # The comparator and bias runs need nothing from the others, so each runs
    # in a folder of its own beside the trip and pump runs.
    comparator = bias = None
    try:
        comparator = NgspiceRun("comparator", comparator_deck(), folder / "comparator", "comparator.txt")
        bias = NgspiceRun("bias", bias_deck(), folder / "bias", "bias.txt")

        # trip point and sense resistance
        data, _ = run_ngspice("trip", trip_deck(), folder, "trip.txt")
        table = read_table(data, ("time", "vout", "trip", "isense"))
        figures, _ = trip_measure(table)
        v_trip = dict(figures)["vout_trip_v"]
        parameters["v_trip"] = v_trip
        parameters["r_sense"] = sense_resistance(table)

        # pump laws, one run a mode
        # The runs follow one another to keep the bench on two cores beside the transistor start-up.
        load = pump_load()
        runs = {}
        for mode in MODES:
            runs[mode], _ = run_ngspice(f"pump_{mode}", pump_deck(v_trip, mode), folder, f"pump_{mode}.txt")
        laws, extras = pump_laws(runs, v_trip, load)
        parameters.update(laws)

        # comparator delay law
        data, _ = comparator.finish()
        table = read_table(data, ("time", "trip"))
        delays = step_delays(table["time"], table["trip"], vdd)
        parameters["t0_ns"], parameters["k_ns"] = fit_delay(OVERDRIVES_NA, delays)

        # bias wait
        data, _ = bias.finish()
        table = read_table(data, ("time", "en", "bias_ok"))
        parameters["t_bias_ns"] = bias_wait(table["time"], table["en"], table["bias_ok"], vdd)
        parameters["settle_edges"] = 16.0
    finally:
        for run in (comparator, bias):
            if run is not None:
                run.stop()

    extras.update({f"delay_{overdrive}na_ns": delay for overdrive, delay in zip(OVERDRIVES_NA, delays)})
    return parameters, extras


def is_too_short(error):
    text = str(error)
    return "has not settled" in text or "TRIP cycle" in text or "TRIP rise" in text


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.model", description="Fit the model from block runs and compare its start-up with the transistors.")
    parser.add_argument("--stop", type=float, default=START_STOP, help="length of both start-up runs (s)")
    arguments = parser.parse_args(argv)

    # find the run folder and the corner
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("measure.model: SIGNOFF_DIR and SIGNOFF_VDD must be set (run it as a signoff command bench)",
              file=sys.stderr)
        return 2
    folder = Path(folder)
    # The transistor start-up needs no fitted parameter, so it runs in a folder
    # of its own beside the block runs, which run one after another here.
    transistor_folder = folder / "transistor"
    stop = arguments.stop
    transistor = None
    try:
        vdd = float(vdd)
        transistor = NgspiceRun("startup", startup_deck(stop), transistor_folder, "startup.txt")
        parameters, extras = characterise(folder, vdd)
        for name, value in parameters.items():
            print(f"note: model parameter {name} = {value:.6g}", flush=True)

        # model and transistors from enable into 20 pF
        # A run too short for the final level is repeated at twice the length, up to the longest.
        while True:
            try:
                model_table, testbench_start = run_model(folder, parameters, stop)
                model_start, model_final = start_up(model_table, "model")
                data, _ = transistor.finish()
                transistor_table = read_table(data, ("time", "vout", "trip", "en"))
                transistor_start, transistor_final = start_up(transistor_table, "transistor")
                break
            except (ModelError, MeasureError) as error:
                if stop * 2 > LONGEST_START_STOP or not is_too_short(error):
                    raise
                print(f"note: {error}; both start-up runs repeated at {stop * 2e6:.3g} us", flush=True)
                stop *= 2
                transistor.stop()
                transistor = NgspiceRun("startup", startup_deck(stop), transistor_folder, "startup.txt")
        if abs(testbench_start - model_start) > TESTBENCH_TOLERANCE:
            raise ModelError(f"the testbench's start time ({testbench_start * 1e6:.4f} us) and this script's "
                             f"({model_start * 1e6:.4f} us) disagree")
        if transistor_start <= 0:
            raise ModelError("the transistor start-up time is zero")
    except (ModelError, MeasureError, DeckError, ValueError) as error:
        print(f"measure.model: {error}", file=sys.stderr)
        return 1
    finally:
        if transistor is not None:
            transistor.stop()

    figures = [
        ("start_error_pct", (model_start - transistor_start) / transistor_start * 100),
        ("start_time_us", model_start * 1e6),
        ("transistor_start_time_us", transistor_start * 1e6),
        ("testbench_start_time_us", testbench_start * 1e6),
        ("vout_final_v", model_final),
        ("transistor_vout_final_v", transistor_final),
        ("v_open_v", parameters["v_open"]),
        ("v_idle_v", parameters["v_idle"]),
        ("c_fly_eff_pf", parameters["c_fly_eff"] * 1e12),
        ("q_max_pc", parameters["q_max"] * 1e12),
        ("q_slope_pc_per_v", parameters["q_slope"] * 1e12),
        ("v_open_boost_v", parameters["v_open_boost"]),
        ("c_fly_eff_boost_pf", parameters["c_fly_eff_boost"] * 1e12),
        ("q_max_boost_pc", parameters["q_max_boost"] * 1e12),
        ("q_slope_boost_pc_per_v", parameters["q_slope_boost"] * 1e12),
        ("v_trip_v", parameters["v_trip"]),
        ("r_sense_mohm", parameters["r_sense"] * 1e-6),
        ("t0_ns", parameters["t0_ns"]),
        ("k_ns", parameters["k_ns"]),
        ("t_bias_ns", parameters["t_bias_ns"]),
    ]
    figures += list(extras.items())
    for name, value in figures:
        if not math.isfinite(value):
            print(f"measure.model: {name} came out as {value}", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
