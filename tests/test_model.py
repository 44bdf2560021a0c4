import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lif import model, spikes

SUPPLY = 1.8
TEMP = 27
UT = model.thermal_voltage(TEMP)
TRUE = {"vth": 0.300, "vos": -2.0e-3, "tcmp": 0.40e-6, "gain": 1.004, "cm": 1.75e-12,
        "leak1": 0.97e-9, "leak2": 1.95e-9, "leak4": 3.90e-9, "slope1": 0.12, "slope2": 0.10, "slope4": 0.08,
        "thold": 0.23e-6, "idd": 0.71e-6, "vin": 0.60, "vin_slope": 0.050, "vbias": 1.14}
STEP = 5e-9


# SYNTHETIC RUNS
# Each writes the trace of one characterisation deck for a channel that follows the model's own
# equations with the parameters TRUE, so the fit must give them back.

def write(path, columns, table):
    names = ["time", *columns]
    lines = [" ".join(names)] + [" ".join(f"{value:.12g}" for value in row) for row in table]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def leak_run(folder):
    time = np.arange(0, 130e-6 + 1e-12, 20e-9)
    mem = np.zeros_like(time)
    current = -0.8e-9 * 20e-6 / np.maximum(time, 20e-6)          # the synapse's falling baseline
    for start, code, level in model.LEAK_WINDOWS:
        inside = (time > start + 1e-12) & (time <= start + model.LEAK_WIDTH + 1e-12)
        mem[inside] = level
        current[inside] += model.leak_current(TRUE, code, level, UT)
    threshold = TRUE["vth"] * (1 - np.exp(-time / 8e-6))
    columns = ["v(vdd)", "v(ibias)", "v(xdut.mem)", "v(xdut.ith)", "v(spike)", "i(vileak)", "i(vidd)"]
    rows = np.column_stack([time, np.full_like(time, SUPPLY), np.full_like(time, SUPPLY - TRUE["vbias"]), mem,
                            threshold, np.zeros_like(time), current, np.full_like(time, TRUE["idd"])])
    write(folder / "leak" / "leak.txt", columns, rows)


def channel(stop, into_mem, into_pin):
    """MEM, FIRE, SPIKE of the model's equations, with the currents given as functions of time."""
    time = np.arange(0, stop + 1e-12, STEP)
    mem, fire, spike = (np.zeros_like(time) for _ in range(3))
    level, lag, edge = 0.0, -TRUE["vth"], None
    for index, moment in enumerate(time):
        if edge is not None and moment >= edge + TRUE["thold"]:
            edge = None
        if edge is not None:
            lag += ((0.0 - TRUE["vth"]) - lag) / TRUE["tcmp"] * STEP
        else:
            net = into_mem(moment) + TRUE["gain"] * into_pin(moment) - float(model.leak_current(TRUE, 1, level, UT))
            level += net / TRUE["cm"] * STEP
            lag += ((level - TRUE["vth"]) - lag) / TRUE["tcmp"] * STEP
            if lag >= TRUE["vos"] and moment > 12e-6:
                edge = moment
        mem[index] = level
        if edge is not None:
            fire[index] = SUPPLY if moment < edge + 0.1e-6 else 0.0
            spike[index] = SUPPLY if moment >= edge + 30e-9 else 0.0
            if moment >= edge + 40e-9:
                level = mem[index] = 0.0
    return time, mem, fire, spike


def firing_run(folder, name, stop, into_mem, into_pin, columns):
    time, mem, fire, spike = channel(stop, into_mem, into_pin)
    pin = TRUE["vin"] + TRUE["vin_slope"] * np.log(np.maximum([into_pin(t) for t in time], 1e-15) / 100e-9)
    values = {"v(vdd)": np.full_like(time, SUPPLY), "v(xdut.mem)": mem, "v(xdut.ith)": np.full_like(time, TRUE["vth"]),
              "v(xdut.fire)": fire, "v(spike)": spike, "i(viinj)": np.array([into_mem(t) for t in time]),
              "i(viin)": np.array([into_pin(t) for t in time]), "v(iin)": pin}
    write(folder / name / f"{name}.txt", columns, np.column_stack([time, *(values[column] for column in columns)]))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fit")
    leak_run(folder)
    firing_run(folder, "inject", 90e-6, lambda t: 100e-9, lambda t: 0.0,
               ["v(vdd)", "v(xdut.mem)", "v(xdut.ith)", "v(xdut.fire)", "v(spike)", "i(viinj)"])
    firing_run(folder, "synapse", 170e-6, lambda t: 20e-9 if t < 110e-6 else 0.0,
               lambda t: 0.0 if t < 110e-6 else 100e-9 if t < 140e-6 else 20e-9,
               ["v(vdd)", "v(iin)", "v(xdut.mem)", "v(xdut.ith)", "v(xdut.fire)", "v(spike)", "i(viinj)", "i(viin)"])
    return folder


# FIT

def test_fit_gives_back_the_parameters(runs):
    params, checks = model.fit(runs, TEMP)
    for name in ("vth", "vbias", "idd", "leak1", "leak2", "leak4", "vin", "vin_slope"):
        assert params[name] == pytest.approx(TRUE[name], rel=2e-3), name
    for name in ("slope1", "slope2", "slope4"):
        assert params[name] == pytest.approx(TRUE[name], abs=0.01), name
    assert params["cm"] == pytest.approx(TRUE["cm"], rel=3e-3)
    assert params["gain"] == pytest.approx(TRUE["gain"], rel=3e-3)
    assert params["thold"] == pytest.approx(TRUE["thold"], abs=10e-9)
    assert params["tcmp"] == pytest.approx(TRUE["tcmp"], rel=0.03)
    assert params["vos"] == pytest.approx(TRUE["vos"], abs=0.2e-3)
    assert checks["slope_fast"] > 4 * checks["slope_slow"] > 0


def test_truncated_run_fails(runs, tmp_path):
    shutil.copytree(runs, tmp_path / "cut")
    path = tmp_path / "cut" / "inject" / "inject.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(model.FitError, match="ends at"):
        model.fit(tmp_path / "cut", TEMP)


def test_garbled_run_fails(runs, tmp_path):
    shutil.copytree(runs, tmp_path / "bad")
    path = tmp_path / "bad" / "synapse" / "synapse.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(" ", " nan? ", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.FitError):
        model.fit(tmp_path / "bad", TEMP)


def test_missing_run_fails(runs, tmp_path):
    shutil.copytree(runs, tmp_path / "none")
    (tmp_path / "none" / "leak" / "leak.txt").unlink()
    with pytest.raises(model.FitError, match="no trace"):
        model.fit(tmp_path / "none", TEMP)


def test_leak_run_that_fired_fails(runs, tmp_path):
    shutil.copytree(runs, tmp_path / "fired")
    path = tmp_path / "fired" / "leak" / "leak.txt"
    lines = path.read_text().splitlines()
    row = lines[len(lines) // 2].split()
    row[lines[0].split().index("v(spike)")] = "1.8"
    lines[len(lines) // 2] = " ".join(row)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.FitError, match="fired"):
        model.fit(tmp_path / "fired", TEMP)


# PARTS OF THE FIT

def test_leg_fit_in_both_orders():
    points = [(volts, float(model.leak_current({"leak1": 2e-9, "slope1": -0.3}, 1, volts, UT)))
              for volts in (0.08, 0.2)]
    for order in (points, points[::-1]):
        current, slope = model.fit_leg(order, UT)
        assert current == pytest.approx(2e-9, rel=1e-9)
        assert slope == pytest.approx(-0.3, rel=1e-9)


def test_leg_fit_refuses_a_source():
    with pytest.raises(model.FitError, match="sink"):
        model.fit_leg([(0.08, -1e-9), (0.2, 1e-9)], UT)


def test_comparator_fit_in_both_orders():
    points = [(10e3, -2e-3 + 10e3 * 0.4e-6), (60e3, -2e-3 + 60e3 * 0.4e-6)]
    for order in (points, points[::-1]):
        offset, delay = model.fit_comparator(order)
        assert offset == pytest.approx(-2e-3, rel=1e-9)
        assert delay == pytest.approx(0.4e-6, rel=1e-9)


def test_comparator_fit_refuses_close_slopes_and_a_falling_delay():
    with pytest.raises(model.FitError, match="too close"):
        model.fit_comparator([(10e3, 1e-3), (12e3, 2e-3)])
    with pytest.raises(model.FitError, match="does not grow"):
        model.fit_comparator([(10e3, 5e-3), (60e3, 1e-3)])


def test_leak_window_needs_code_zero_on_both_sides():
    windows = [(45e-6, 0, 0.08), (50e-6, 1, 0.08), (55e-6, 2, 0.08), (60e-6, 0, 0.08)]
    time = np.arange(0, 70e-6, 20e-9)
    trace = {"time": time, "i(vileak)": np.zeros_like(time), "v(xdut.mem)": np.full_like(time, 0.08)}
    with pytest.raises(model.FitError, match="code 0"):
        model.leak_legs(trace, windows)


def test_no_firing_edge_fails():
    time = np.arange(0, 100e-6, 10e-9)
    flat = np.zeros_like(time)
    trace = {"time": time, "v(xdut.mem)": flat, "v(xdut.fire)": flat, "v(spike)": flat, "v(xdut.ith)": flat + 0.3}
    with pytest.raises(model.FitError, match="no firing edge"):
        model.firing(trace, SUPPLY, (70e-6, 90e-6), 0.3)


def test_onset_estimate():
    params = {**TRUE, "temp": TEMP, "vdd": SUPPLY}
    level = TRUE["vth"] + TRUE["vos"]
    legs = [TRUE[f"leak{leg}"] * (1 + TRUE[f"slope{leg}"] * level) for leg in (1, 2, 4)]
    factor = -math.expm1(-level / UT) / TRUE["gain"]
    assert model.onset_static(params, 1) == pytest.approx(legs[0] * factor, rel=1e-12)
    assert model.onset_static(params, 6) == pytest.approx((legs[1] + legs[2]) * factor, rel=1e-12)
    assert model.onset_static(params, 7) == pytest.approx(sum(legs) * factor, rel=1e-12)


# THE COMPILED MODEL

def test_model_spikes_at_the_rate_of_its_equations(tmp_path):
    if not model.OSDI.is_file():
        pytest.fail(f"{model.OSDI} is missing: run make model")
    params = {**TRUE, "temp": TEMP, "vdd": SUPPLY}
    runs = [("rate", 20e-9, 1, 150e-6, 20e-9), ("silent", 0.5e-9, 1, 1e-3, 1e-6)]
    model.run_ngspice(tmp_path, "sweep", model.sweep_deck(params, tmp_path, runs), osdi=model.OSDI)

    trace = spikes.read_trace(tmp_path / "sweep" / "rate.txt", ["time", "v(spike)", "v(vdd)"])
    events = spikes.find_events(trace["time"], trace["v(spike)"], trace["v(vdd)"])
    assert spikes.malformed(events) == 0
    assert spikes.smallest_swing(events, count=3) > 97
    width = np.median([event.width for event in events])
    assert width == pytest.approx(TRUE["thold"], abs=15e-9)

    # The period of the equations by Euler steps of 1 ns: ramp from VSS until the lag reaches vos.
    volts, lag, elapsed = 0.0, -TRUE["vth"], 0.0
    while lag < TRUE["vos"]:
        volts += (TRUE["gain"] * 20e-9 - float(model.leak_current(TRUE, 1, volts, UT))) / TRUE["cm"] * 1e-9
        lag += ((volts - TRUE["vth"]) - lag) / TRUE["tcmp"] * 1e-9
        elapsed += 1e-9
    assert spikes.rate(events, periods=3) == pytest.approx(1 / (elapsed + TRUE["thold"]), rel=3e-3)

    quiet = spikes.read_trace(tmp_path / "sweep" / "silent.txt", ["time", "v(spike)", "v(vdd)"])
    assert spikes.find_events(quiet["time"], quiet["v(spike)"], quiet["v(vdd)"]) == []


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(model.FitError, match="ngspice failed"):
        model.run_ngspice(tmp_path, "broken", "broken deck\nR1 a 0 1k\nXmissing a b nosuchcell\n.tran 1n 1u\n.end\n")


def test_missing_model_fails(tmp_path):
    with pytest.raises(model.FitError, match="compiled model missing"):
        model.run_ngspice(tmp_path, "none", "deck\nR1 a 0 1k\n.end\n", osdi=tmp_path / "none.osdi")


# RECORDS

def test_transistor_points_read_the_transfer_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("f_2n_khz = 2.13123\nf_100n_khz = 171.217\nmalformed = 0\ndev_pct = 1.67\n")
    assert model.transistor_points(log) == {2.0: pytest.approx(2131.23), 100.0: pytest.approx(171217.0)}


def test_transistor_points_refuse_a_garbled_or_empty_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("f_2n_khz = 2.13123\nlif.post: trace cut short\n")
    with pytest.raises(model.FitError, match="not a figure"):
        model.transistor_points(log)
    log.write_text("malformed = 0\n")
    with pytest.raises(model.FitError, match="no f_"):
        model.transistor_points(log)
    with pytest.raises(model.FitError, match="no transfer bench log"):
        model.transistor_points(tmp_path / "missing.log")
