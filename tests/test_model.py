# Model fit and start-up tests

import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT, logic_knots, pwl, time_grid, write_wrdata
from measure import model
from measure.decks import DeckError
from measure.waveform import MeasureError, read_table

CASES = ROOT / "tests" / "cases" / "decks"
VDD = 1.8
C_LOAD = 20e-12
LOAD = 1 / (1 / 3.3e6 + 1 / 7.2e6)
LAW = {"v_open": 4.5, "c_fly_eff": 0.4e-12, "q_max": 1.2e-12, "q_slope": -0.2e-12}
BOOST_LAW = {"v_open": 4.6, "c_fly_eff": 0.7e-12, "q_max": 2.0e-12, "q_slope": -0.25e-12}
REGULATION_LAW = {"v_open": 4.4, "c_fly_eff": 0.25e-12, "q_max": 1.0e-12, "q_slope": 0.0}


def pump_waveform(law=LAW, idle=0.88, stop=4e-6, load=LOAD):
    """An ideal pump held at its idle level until the first transfer, then stepping by the law."""
    edges = np.arange(model.FIRST_EDGE, stop, model.HALF_PERIOD)
    level = idle
    knots = [(0.0, 0.0), (100e-9, 0.0), (150e-9, idle), (model.FIRST_EDGE, idle)]
    for edge in edges[1:]:
        level += model.transfer_law(level, law)
        level -= level / load * model.HALF_PERIOD / C_LOAD
        knots += [(edge - 2e-9, knots[-1][1]), (edge - 1.5e-9, level)]
    knots = [(edge, value) for edge, value in knots if edge < stop] + [(stop, level)]
    grid = np.unique(np.concatenate([[knot[0] for knot in knots], np.linspace(0, stop, 4000)]))
    return grid, pwl(grid, knots)


def test_transfer_fit_recovers_the_law():
    time, vout = pump_waveform()
    levels, steps = model.half_period_steps(time, vout, LOAD)
    law = model.fit_transfer(levels, steps, v_trip=3.3)
    print(law)
    assert law["v_open"] == pytest.approx(4.5, rel=0.005)
    assert law["c_fly_eff"] == pytest.approx(0.4e-12, rel=0.01)
    assert law["q_max"] == pytest.approx(1.2e-12, rel=0.01)
    assert law["q_slope"] == pytest.approx(-0.2e-12, rel=0.03)
    assert model.idle_level(time, vout) == pytest.approx(0.88, abs=1e-6)


def test_transfer_fit_sees_a_halved_flying_capacitor():
    time, vout = pump_waveform(dict(LAW, c_fly_eff=0.2e-12))
    levels, steps = model.half_period_steps(time, vout, LOAD)
    law = model.fit_transfer(levels, steps, v_trip=3.3)
    assert law["c_fly_eff"] == pytest.approx(0.2e-12, rel=0.01)
    assert model.transfer_law(levels, law) == pytest.approx(steps, abs=1e-6)


def write_pump_runs(folder, laws):
    runs = {}
    for mode, law in laws.items():
        time, vout = pump_waveform(law, stop=8e-6)
        runs[mode] = write_wrdata(folder / f"pump_{mode}.txt", {"time": time, "vout": vout})
    return runs


def test_pump_laws_fit_each_mode(tmp_path):
    runs = write_pump_runs(tmp_path, {"boost": BOOST_LAW, "regulation": REGULATION_LAW})
    parameters, extras = model.pump_laws(runs, v_trip=3.3, load=LOAD)
    print(parameters, extras)

    # boost mode, limited by conduction below the split
    assert parameters["v_open_boost"] == pytest.approx(4.6, rel=0.005)
    assert parameters["c_fly_eff_boost"] == pytest.approx(0.7e-12, rel=0.01)
    assert parameters["q_max_boost"] == pytest.approx(2.0e-12, rel=0.01)
    assert parameters["q_slope_boost"] == pytest.approx(-0.25e-12, rel=0.03)

    # regulation mode, a plain exponential whose limit never binds
    assert parameters["v_open"] == pytest.approx(4.4, rel=0.005)
    assert parameters["c_fly_eff"] == pytest.approx(0.25e-12, rel=0.01)
    assert parameters["q_slope"] == 0.0
    assert parameters["q_max"] > 2 * C_LOAD * model.transfer_law(parameters["v_idle"], REGULATION_LAW)

    assert parameters["v_idle"] == pytest.approx(0.88, abs=1e-6)
    assert set(extras) == {"transfer_boost_rms_mv", "transfer_regulation_rms_mv"}
    assert all(value < 0.1 for value in extras.values())


def test_pump_laws_refuse_a_missing_run(tmp_path):
    runs = write_pump_runs(tmp_path, {"boost": BOOST_LAW, "regulation": REGULATION_LAW})
    with pytest.raises(model.ModelError, match="regulation mode is missing"):
        model.pump_laws({"boost": runs["boost"]}, v_trip=3.3, load=LOAD)
    runs["boost"].unlink()
    with pytest.raises(model.ModelError, match="boost mode is missing"):
        model.pump_laws(runs, v_trip=3.3, load=LOAD)


def test_pump_laws_name_the_mode_that_fails(tmp_path):
    runs = write_pump_runs(tmp_path, {"boost": BOOST_LAW, "regulation": dict(REGULATION_LAW, v_open=3.0)})
    with pytest.raises(model.ModelError, match="regulation mode: open-circuit level"):
        model.pump_laws(runs, v_trip=3.3, load=LOAD)


def test_pump_load_reads_the_bench(tmp_path, monkeypatch):
    assert model.spice_number("3.3Meg") == pytest.approx(3.3e6)
    assert model.spice_number("20p") == pytest.approx(20e-12)
    assert model.spice_number("5m") == pytest.approx(5e-3)
    assert model.pump_load() > 0

    # a bench of two loads, then one without the detector
    monkeypatch.setattr(model, "BENCHES", tmp_path)
    bench = tmp_path / "pump_open.sp"
    bench.write_text("pump_open\nCLOAD VOUT 0 {cload}\nRSENSE VOUT 0 2Meg\nRDETECT VOUT VSS 6e6\n.end\n")
    assert model.pump_load() == pytest.approx(1.5e6, rel=1e-9)
    bench.write_text("pump_open\nCLOAD VOUT 0 {cload}\nRSENSE VOUT 0 2Meg\n.end\n")
    with pytest.raises(DeckError, match="RDETECT"):
        model.pump_load()
    bench.write_text("pump_open\nRSENSE VOUT V1 2Meg\nRDETECT VOUT 0 6e6\n.end\n")
    with pytest.raises(model.ModelError, match="RSENSE is not a resistor from VOUT to ground"):
        model.pump_load()


def test_transfer_fit_refuses_a_rising_step():
    levels = np.linspace(0.9, 4.0, 100)
    with pytest.raises(model.ModelError, match="does not fall"):
        model.fit_transfer(levels, 0.01 + 0.002 * levels, v_trip=3.3)


def test_transfer_fit_refuses_a_short_run():
    levels = np.linspace(0.9, 2.0, 40)
    with pytest.raises(model.ModelError, match="five needed"):
        model.fit_transfer(levels, 0.05 - 0.01 * levels, v_trip=3.3)


def test_delay_fit_known_answer():
    overdrives = np.array([30.0, 100.0, 300.0])
    t0, k = model.fit_delay(overdrives, 12.0 + 80.0 / np.sqrt(overdrives))
    assert t0 == pytest.approx(12.0, abs=1e-9)
    assert k == pytest.approx(80.0, rel=1e-9)


def test_delay_fit_refuses_one_overdrive_and_a_rising_delay():
    with pytest.raises(model.ModelError, match="two overdrives"):
        model.fit_delay([100.0, 100.0], [30.0, 30.0])
    with pytest.raises(model.ModelError, match="does not fall"):
        model.fit_delay([30.0, 300.0], [20.0, 40.0])


def comparator_trip(rise_delays_ns, fall_delays_ns, stop=8e-6):
    edges = []
    for index, (rise_delay, fall_delay) in enumerate(zip(rise_delays_ns, fall_delays_ns)):
        rise = 1e-6 + index * model.STEP_SPACING + 0.5e-9
        fall = rise + model.STEP_SPACING / 2
        edges.append((rise + rise_delay * 1e-9, fall + fall_delay * 1e-9))
    knots = logic_knots(edges, VDD, stop)
    grid = time_grid(stop, [knot[0] for knot in knots], count=4000)
    return grid, pwl(grid, knots)


def test_step_delays_average_rise_and_fall():
    time, trip = comparator_trip([40.0, 30.0, 20.0], [60.0, 20.0, 30.0])
    delays = model.step_delays(time, trip, VDD)
    assert delays == pytest.approx([50.0, 25.0, 25.0], abs=0.01)


def test_step_delays_refuse_a_missing_edge():
    time, trip = comparator_trip([40.0, 30.0], [60.0, 20.0])
    with pytest.raises(model.ModelError, match="300 nA"):
        model.step_delays(time, trip, VDD)


def test_bias_wait_known_answer_and_missing_edge():
    time = np.linspace(0, 1.5e-6, 3001)
    enable = np.where(time > 100e-9, VDD, 0.0)
    ready = np.where(time > 325e-9, VDD, 0.0)
    assert model.bias_wait(time, enable, ready, VDD) == pytest.approx(225.0, abs=0.6)
    with pytest.raises(model.ModelError, match="BIAS_OK never rises"):
        model.bias_wait(time, enable, np.zeros_like(time), VDD)


def test_sense_resistance_known_answer():
    time = np.linspace(0, 5.3e-6, 5301)
    vout = pwl(time, [(0, 0), (0.1e-6, 2.7), (1e-6, 2.7), (3e-6, 3.9), (3.1e-6, 3.9), (5.1e-6, 2.7), (5.3e-6, 2.7)])
    current = (vout - 0.3) / 3e6
    table = {"time": time, "vout": vout, "isense": current}
    assert model.sense_resistance(table) == pytest.approx(3e6, rel=1e-6)
    with pytest.raises(model.ModelError, match="does not rise"):
        model.sense_resistance(dict(table, isense=-current))


def startup_table(enable=0.2e-6, settle=2.2e-6, top=3.35, bottom=3.25, period=1e-6, stop=9e-6):
    """A linear ramp from enable, then a sawtooth with a TRIP pulse at each top."""
    starts = np.arange(settle, stop, period)
    knots = [(0.0, 0.0), (enable, 0.0)]
    for start in starts:
        knots += [(start, top), (min(start + 0.9 * period, stop), bottom)]
    knots.append((stop, knots[-1][1]))
    trip_knots = logic_knots([(start, start + 50e-9) for start in starts if start + 50e-9 < stop], VDD, stop)
    enable_knots = logic_knots([(enable, None)], VDD, stop)
    grid = time_grid(stop, [knot[0] for knot in knots + trip_knots + enable_knots])
    table = {"time": grid, "vout": pwl(grid, knots), "trip": pwl(grid, trip_knots), "en": pwl(grid, enable_knots)}
    return table


def test_start_up_known_answer():
    table = startup_table()
    start, final = model.start_up(table, "synthetic")
    entry = 0.2e-6 + 2.0e-6 * (3.30 - 0.03 * 3.30) / 3.35
    assert final == pytest.approx(3.30, abs=1e-3)
    assert start == pytest.approx(entry - 0.2e-6, abs=2e-9)


def test_start_up_refuses_an_unsettled_end(tmp_path):
    table = startup_table()
    late = table["time"] > 8.5e-6
    table["vout"] = np.where(late, 2.0, table["vout"])
    with pytest.raises(MeasureError, match="not settled"):
        model.start_up(table, "synthetic")


def test_garbled_model_waveform_fails(tmp_path):
    path = tmp_path / "model_startup.txt"
    path.write_text("time vout trip en\n" + "1e-9 0.5 0 1\n" * 5 + "2e-9 nan 0 1\n" * 10)
    with pytest.raises(MeasureError):
        read_table(path, ("time", "vout", "trip", "en"))
    with pytest.raises(MeasureError, match="not found"):
        read_table(tmp_path / "missing.txt", ("time", "vout", "trip", "en"))


def test_main_refuses_to_run_outside_signoff(run_module):
    result = run_module("measure.model")
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr
    assert " = " not in result.stdout


def test_model_runs_in_icarus_and_starts(tmp_path):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on the PATH"
    sources = [str(ROOT / source) for source in model.MODEL_SOURCES]
    subprocess.run([iverilog, "-g2012", "-o", str(tmp_path / "tb"), *sources], check=True)
    subprocess.run(["vvp", "-n", str(tmp_path / "tb"), "+stop_ns=9000", "+wave=wave.txt"], cwd=tmp_path,
                   check=True, capture_output=True)
    table = read_table(tmp_path / "wave.txt", ("time", "vout", "trip", "en"))
    start, final = model.start_up(table, "model")
    print(f"default model: start {start * 1e6:.3f} us, final {final:.3f} V")
    assert 1.0e-6 < start < 3.0e-6
    assert 3.2 < final < 3.45


def law_plusargs(law, mode):
    return [f"+{name}={value:g}" for name, value in model.model_names(law, mode).items()]


def test_boost_bank_shortens_the_start(tmp_path):
    sources = [str(ROOT / source) for source in model.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb"), *sources], check=True)

    # run with both laws, then with the regulation law in boost mode too
    regulation = law_plusargs(REGULATION_LAW, "regulation")
    cases = (("boost", regulation + law_plusargs(BOOST_LAW, "boost")),
             ("none", regulation + law_plusargs(REGULATION_LAW, "boost")))
    starts = {}
    for name, plusargs in cases:
        subprocess.run(["vvp", "-n", str(tmp_path / "tb"), "+stop_ns=9000", f"+wave={name}.txt", *plusargs],
                       cwd=tmp_path, check=True, capture_output=True)
        table = read_table(tmp_path / f"{name}.txt", ("time", "vout", "trip", "en"))
        starts[name], final = model.start_up(table, name)
        print(f"{name}: start {starts[name] * 1e6:.3f} us, final {final:.3f} V")
        assert 3.2 < final < 3.45
    assert starts["boost"] < 0.85 * starts["none"]


@pytest.fixture
def signoff_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "cells.spice"))


def test_decks_take_the_kit_from_signoff_and_run_one_thread(signoff_files):
    decks = [model.pump_deck(3.3, "boost"), model.pump_deck(3.3, "regulation"), model.trip_deck(),
             model.comparator_deck(), model.bias_deck(), model.startup_deck()]
    for deck in decks:
        print(deck.splitlines()[0])
        assert ".include /run/header.spice" in deck and f".include {CASES / 'cells.spice'}" in deck
        assert "set num_threads=1" in deck
        assert "../" not in deck and ".meas" not in deck
        assert deck.count(".control") == 1 and deck.count(".tran") == 0


def test_decks_set_the_bench_parameters(signoff_files):
    pump = model.pump_deck(3.3, "boost")
    assert (".param vdd_start=1 t_enable=1e-07 t_boost=1.1e-05 boost_first=1 t_trip=5e-07 trip_first=1 cload=2e-11"
            in pump and ".ic v(VOUT)=0" in pump)
    assert "stop when v(VOUT) > 3.9000" in pump and "tran 1n 1e-05" in pump and "wrdata pump_boost.txt" in pump

    # regulation mode, with BOOST low past the longer stop
    pump = model.pump_deck(3.3, "regulation", stop=16e-6)
    assert "t_boost=1.7e-05 boost_first=0" in pump and "cload=2e-11" in pump and "tran 1n 1.6e-05" in pump
    with pytest.raises(model.ModelError, match="no pump mode"):
        model.pump_deck(3.3, "both")
    assert ".param ramp=2e-06" in model.trip_deck()

    # the comparator's three steps in place of the bench's one
    comparator = model.comparator_deck()
    steps = [line for line in comparator.splitlines() if line.startswith("ISTEP")]
    assert len(steps) == 1 and steps[0].count("{(1-search)") == 16
    assert "overdrive)" not in comparator


def test_startup_deck_keeps_the_top_cell_and_enables_once(signoff_files):
    deck = model.startup_deck(stop=18e-6)
    assert f".include {ROOT / 'cells' / 'korlin_boost.spice'}" in deck
    assert f".include {ROOT / 'build' / 'sequencer' / 'korlin_sequencer_cosim.spice'}" in deck
    assert "set xtrtol=7" in deck
    assert ".param gap=0.1u t_disable=1.9e-05" in deck
    assert "{t_disable+1n+gap} {vdd})" in deck and "tran 1n 1.8e-05" in deck


def test_startup_deck_needs_a_disable_time(signoff_files, monkeypatch, tmp_path):
    text = (model.BENCHES / "startup.sp").read_text()
    bench = re.sub(r" t_disable=\S+", "", text)
    assert bench != text, "the startup bench holds no t_disable to remove"
    (tmp_path / "startup.sp").write_text(bench)
    monkeypatch.setattr(model, "BENCHES", tmp_path)
    with pytest.raises(Exception, match="t_disable"):
        model.startup_deck(stop=18e-6)


def test_decks_refuse_a_missing_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(model.ModelError, match="SIGNOFF_HEADER"):
        model.bias_deck()


def test_decks_refuse_a_missing_netlist(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "missing.spice"))
    with pytest.raises(DeckError, match="not found"):
        model.bias_deck()


def test_only_a_short_run_is_repeated():
    assert model.is_too_short(MeasureError("VOUT has not settled within 3% of final"))
    assert model.is_too_short(model.ModelError("the model run failed (tb_startup: 2 TRIP rise(s) after enable)"))
    assert not model.is_too_short(model.ModelError("the startup run failed (exit 1)"))


def test_speed_up_capacitor_advances_a_fast_trip(tmp_path):
    sources = [str(ROOT / source) for source in model.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb"), *sources], check=True)

    # boost law and comparator of the fs_hot fit, with and without the speed-up capacitor
    fast = ["+v_open_boost=5.8565", "+c_fly_eff_boost=0.48647e-12", "+q_max_boost=5.5627e-12",
            "+q_slope_boost=0", "+v_trip=3.3165", "+r_sense=3.4488e6", "+t0_ns=20.4", "+k_ns=249.6"]
    peaks = {}
    for name, c_speed in (("speed_up", "80e-15"), ("none", "0")):
        subprocess.run(["vvp", "-n", str(tmp_path / "tb"), "+stop_ns=9000", f"+wave={name}.txt",
                        f"+c_speed={c_speed}", *fast], cwd=tmp_path, check=True, capture_output=True)
        table = read_table(tmp_path / f"{name}.txt", ("time", "vout", "trip", "en"))
        rises = np.nonzero(np.diff(table["trip"]) > 0)[0]
        assert len(rises), f"{name}: TRIP never rises"
        peaks[name] = table["vout"][: rises[0] + 20].max()
        print(f"{name}: VOUT {peaks[name]:.3f} V at the first trip")
    assert peaks["speed_up"] < peaks["none"] - 0.05
    assert peaks["speed_up"] < 3.3165 + 0.12
