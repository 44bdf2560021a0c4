import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lif import spikes

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
RATE_DECK = ROOT / "benches" / "rate.sp"
WRAPPER = ROOT / "model" / "lif_channel.spice"
SWEEP_DECK = ROOT / "model" / "sweep.sp"
OSDI = ROOT / "build" / "model" / "lif_channel.osdi"

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
LOG_ERRORS = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|simulation interrupted|"
                        r"no such vector|singular matrix|could not find|unable to find", re.I | re.M)

# LEAK WINDOWS
# Start, code and MEM level of each 5 us window of benches/model/leak.sp.
LEAK_WINDOWS = [(45e-6 + 5e-6 * index, code, 0.08 if index < 7 else 0.20)
                for index, code in enumerate([0, 1, 0, 2, 0, 4, 0] * 2)]
LEAK_WIDTH = 5e-6
LEAK_LEGS = (1, 2, 4)
IDLE_WINDOW = (120e-6, 130e-6)

# FIRING WINDOWS
# The firing edge is FIRE through 10% of VDD. Each window opens once VTH has settled (7 R_th C_TH at
# ss_cold is 69 us) and closes before the stimulus of its phase changes.
FAST_WINDOW = (70e-6, 88.5e-6)          # 100 nA into MEM, benches/model/inject.sp
SLOW_WINDOW = (70e-6, 108e-6)           # 20 nA into MEM, benches/model/synapse.sp
GAIN_WINDOW = (125e-6, 140e-6)          # 100 nA into IIN
PIN_TIMES = (139.9e-6, 170e-6)          # IIN pin at 100 nA and at 20 nA
RAMP_LOW = 0.02                         # the ramp used for C_m and the gain, from 20 mV to VTH - 20 mV
RAMP_MARGIN = 0.02
SLOPE_SPAN = (1.1e-6, 0.1e-6)           # MEM slope read from 1.1 us to 0.1 us before the firing edge

# MODEL RUNS
RATE_AFTER = 150e-6
RATE_STOP = 400e-6
ONSET_WINDOW = 5e-3
ONSET_STEPS = 14
TRANSFER_CURRENTS = [0.5, 0.7, 1, 1.2, 1.5, 2, 3, 5, 7, 10, 15, 20, 30, 50, 70, 100, 150, 200]


class FitError(RuntimeError):
    """A run that failed, or a trace that cannot give its figure."""


# RUNS

def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


def assemble(template, includes=(), swap=None):
    """A deck from a template: its title, the given includes, then its body with $ROOT and $PDK_ROOT set.

    swap maps a whole line of the body to the lines that take its place."""
    lines = Path(template).read_text().splitlines()
    if not lines:
        raise FitError(f"{template}: empty deck")
    body = []
    for line in lines[1:]:
        if swap and line.strip() in swap:
            body.extend(swap[line.strip()])
        else:
            body.append(line)
    text = "\n".join([lines[0], *(f".include {Path(path).resolve()}" for path in includes), *body]) + "\n"
    text = text.replace("$ROOT", str(ROOT))
    if "$PDK_ROOT" in text:
        text = text.replace("$PDK_ROOT", os.environ.get("PDK_ROOT") or _missing("PDK_ROOT"))
    return text


def _missing(name):
    raise FitError(f"{name} is not set")


def run_ngspice(folder, name, deck, osdi=None):
    """Run one deck in its own folder, and fail on a non-zero exit or an error in the log."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    init = list(SPICE_INIT)
    if osdi:
        osdi = Path(osdi).resolve()
        if not osdi.is_file():
            raise FitError(f"{osdi}: compiled model missing (make model)")
        init.append(f"osdi {osdi}")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    found = LOG_ERRORS.search(text)
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit {result.returncode}"
        raise FitError(f"{folder / 'run.log'}: ngspice failed ({reason})")
    return folder


def read(folder, name, columns, stop):
    path = Path(folder) / name
    try:
        trace = spikes.read_trace(path, ["time", *columns])
        spikes.check_span(trace["time"], stop, path)
    except spikes.TraceError as error:
        raise FitError(str(error)) from None
    return trace


# TRACE MEASUREMENTS

def crossing(time, value, level, start, rising=True):
    """First time after start at which value passes level in the given direction, or None."""
    first = max(int(np.searchsorted(time, start)), 1)
    before, after = value[first - 1:-1] - level, value[first:] - level
    hits = np.nonzero((before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0))[0]
    if not hits.size:
        return None
    index = first - 1 + hits[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def crossings(time, value, level):
    """Every rising passage of level."""
    before, after = value[:-1] - level, value[1:] - level
    index = np.nonzero((before < 0) & (after >= 0))[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window_mean(time, value, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def leak_legs(trace, windows=LEAK_WINDOWS, width=LEAK_WIDTH):
    """Current of legs 1, 2 and 4 at each MEM level, each against the code 0 windows beside it.

    The baseline (the synapse's falling current with no input) is interpolated in 1/t, the way a
    floating diode line discharges, from the second half of the windows before and after."""
    time, current, mem = trace["time"], trace["i(vileak)"], trace["v(xdut.mem)"]
    means = []
    for start, code, level in windows:
        centre = start + 0.75 * width
        means.append((centre, code, level, window_mean(time, current, start + width / 2, start + width),
                      window_mean(time, mem, start + width / 2, start + width)))
    legs = {}
    for index, (centre, code, level, value, held) in enumerate(means):
        if code == 0:
            continue
        if index == 0 or index == len(means) - 1 or means[index - 1][1] or means[index + 1][1]:
            raise FitError(f"leak window at {centre * 1e6:.1f} us has no code 0 window on each side")
        (t0, _, _, b0, _), (t2, _, _, b2, _) = means[index - 1], means[index + 1]
        weight = (1 / centre - 1 / t2) / (1 / t0 - 1 / t2)
        legs.setdefault(code, []).append((held, value - (weight * b0 + (1 - weight) * b2)))
    if sorted(legs) != list(LEAK_LEGS) or any(len(points) != 2 for points in legs.values()):
        raise FitError(f"leak windows give legs {sorted(legs)}, expected each of {LEAK_LEGS} at two levels")
    return legs


def fit_leg(points, ut):
    """I0 and slope of I = I0 (1 + slope V) (1 - exp(-V/UT)) through two (V, I) points."""
    (va, ia), (vb, ib) = sorted(points)
    if not 0 < va < vb:
        raise FitError(f"leak levels {va}, {vb} V are not two rising positive levels")
    ga, gb = ia / -math.expm1(-va / ut), ib / -math.expm1(-vb / ut)
    if ga <= 0 or gb <= 0:
        raise FitError(f"leak of {ia:.3g} A and {ib:.3g} A is not a sink")
    slope = (gb - ga) / (ga * vb - gb * va)
    return ga / (1 + slope * va), slope


def leak_current(params, code, volts, ut):
    total = 0.0
    for bit, leg in enumerate(LEAK_LEGS):
        if code >> bit & 1:
            total = total + params[f"leak{leg}"] * (1 + params[f"slope{leg}"] * volts)
    return total * -np.expm1(-np.asarray(volts) / ut)


def firing(trace, supply, window, vth):
    """The last firing edge inside the window, with its MEM level, slope, crossing, pulse and release."""
    time, mem, fire = trace["time"], trace["v(xdut.mem)"], trace["v(xdut.fire)"]
    spike, threshold = trace["v(spike)"], trace["v(xdut.ith)"]
    edges = crossings(time, fire, 0.1 * supply)
    edges = edges[(edges > window[0]) & (edges < window[1])]
    if not edges.size:
        raise FitError(f"no firing edge between {window[0] * 1e6:g} and {window[1] * 1e6:g} us")
    edge = float(edges[-1])
    early, late = edge - SLOPE_SPAN[0], edge - SLOPE_SPAN[1]
    slope = (np.interp(late, time, mem) - np.interp(early, time, mem)) / (late - early)
    if slope <= 0:
        raise FitError(f"MEM is not rising before the firing edge at {edge * 1e6:.2f} us")
    level = float(np.interp(edge, time, mem))
    cross = crossing(time, mem - threshold, 0.0, edge - 3e-6)

    rise = crossing(time, spike, 0.5 * supply, edge - 50e-9)
    fall = crossing(time, spike, 0.5 * supply, rise, rising=False) if rise else None
    release = None
    if fall:
        # The release is the ramp after the reset extrapolated back to the level MEM was held at,
        # from its passages 10 mV and 20 mV above that level.
        held = float(np.interp(fall, time, mem))
        low = crossing(time, mem, held + 0.01, fall)
        high = crossing(time, mem, held + 0.02, low) if low else None
        if high:
            release = low - (high - low)
    return {"edge": edge, "level": level, "over": level - vth, "slope": float(slope), "cross": cross,
            "rise": rise, "fall": fall, "release": release}


def fit_comparator(points):
    """Static offset and first-stage time constant from (slope, overdrive) at two slopes."""
    if len(points) != 2:
        raise FitError("the comparator is fitted at exactly two slopes")
    (slow, over_slow), (fast, over_fast) = sorted(points)
    if fast <= 1.5 * slow:
        raise FitError(f"slopes {slow:.3g} and {fast:.3g} V/s are too close to separate offset and delay")
    tcmp = (over_fast - over_slow) / (fast - slow)
    if tcmp <= 0:
        raise FitError(f"overdrive does not grow with the MEM slope ({over_slow:.4g} V, {over_fast:.4g} V)")
    return over_slow - slow * tcmp, tcmp


def ramp(trace, current_name, edge, top, low=RAMP_LOW):
    """Time grid, MEM and the named current over the ramp from low to top that ends before edge."""
    time, mem = trace["time"], trace["v(xdut.mem)"]
    starts = crossings(time, mem, low)
    starts = starts[(starts < edge) & (starts > edge - 20e-6)]
    if not starts.size:
        raise FitError(f"no ramp through {low} V before the firing edge at {edge * 1e6:.2f} us")
    start = float(starts[-1])
    stop = crossing(time, mem, top, start)
    if stop is None or stop > edge:
        raise FitError(f"the ramp from {start * 1e6:.2f} us does not reach {top:.3f} V before firing")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, mem), np.interp(grid, time, trace[current_name])


# FIT

def fit(folder, temp_c):
    """Parameters of the model from the three characterisation runs in folder."""
    ut = thermal_voltage(temp_c)
    params = {}

    leak = read(folder / "leak", "leak.txt",
                ["v(vdd)", "v(ibias)", "v(xdut.mem)", "v(xdut.ith)", "v(spike)", "i(vileak)", "i(vidd)"], 130e-6)
    supply = float(leak["v(vdd)"][-1])
    params["vth"] = float(leak["v(xdut.ith)"][-1])
    params["vbias"] = float(leak["v(vdd)"][-1] - leak["v(ibias)"][-1])
    params["idd"] = window_mean(leak["time"], leak["i(vidd)"], *IDLE_WINDOW)
    for leg, points in leak_legs(leak).items():
        params[f"leak{leg}"], params[f"slope{leg}"] = fit_leg(points, ut)
    if float(np.max(leak["v(spike)"])) > 0.2 * supply:
        raise FitError("the leak run fired, so MEM was not held below VTH")

    inject = read(folder / "inject", "inject.txt",
                  ["v(vdd)", "v(xdut.mem)", "v(xdut.ith)", "v(xdut.fire)", "v(spike)", "i(viinj)"], 90e-6)
    fast = firing(inject, supply, FAST_WINDOW, params["vth"])
    if fast["release"] is None or fast["cross"] is None:
        raise FitError("no whole pulse and release after the firing edge at 100 nA")
    top = params["vth"] - RAMP_MARGIN
    grid, mem, current = ramp(inject, "i(viinj)", fast["edge"], top)
    charge = np.trapezoid(current - leak_current(params, 1, mem, ut), grid)
    params["cm"] = float(charge / (mem[-1] - mem[0]))
    params["thold"] = fast["release"] - fast["edge"]

    synapse = read(folder / "synapse", "synapse.txt",
                   ["v(vdd)", "v(iin)", "v(xdut.mem)", "v(xdut.ith)", "v(xdut.fire)", "v(spike)", "i(viinj)",
                    "i(viin)"], 170e-6)
    slow = firing(synapse, supply, SLOW_WINDOW, params["vth"])
    params["vos"], params["tcmp"] = fit_comparator([(fast["slope"], fast["over"]), (slow["slope"], slow["over"])])

    grid, mem, current = ramp(synapse, "i(viin)", firing(synapse, supply, GAIN_WINDOW, params["vth"])["edge"], top)
    delivered = np.trapezoid(current, grid)
    params["gain"] = float((params["cm"] * (mem[-1] - mem[0])
                            + np.trapezoid(leak_current(params, 1, mem, ut), grid)) / delivered)

    pins = [float(np.interp(moment, synapse["time"], synapse["v(iin)"])) for moment in PIN_TIMES]
    currents = [window_mean(synapse["time"], synapse["i(viin)"], moment - 5e-6, moment) for moment in PIN_TIMES]
    params["vin"] = pins[0] + (pins[0] - pins[1]) * math.log(100e-9 / currents[0]) / math.log(currents[0] / currents[1])
    params["vin_slope"] = (pins[0] - pins[1]) / math.log(currents[0] / currents[1])

    checks = {"t_ref": fast["fall"] - fast["rise"], "t_dead": fast["release"] - fast["cross"],
              "cross_to_fire": fast["edge"] - fast["cross"], "slope_fast": fast["slope"],
              "slope_slow": slow["slope"], "over_fast": fast["over"], "over_slow": slow["over"]}
    return params, checks


# MODEL RUNS

def model_card(params, name="lif_fit"):
    values = " ".join(f"{key}={params[key]:.9g}" for key in sorted(MODEL_PARAMETERS))
    return f".model {name} lif_channel {values}\n"


def rate_of(folder, name, after, stop, supply=None, periods=5):
    """Rate in Hz of the whole spikes after the given time; fails on a malformed spike or too few."""
    trace = read(folder, name, ["v(spike)", "v(vdd)"], stop)
    events = spikes.find_events(trace["time"], trace["v(spike)"], trace["v(vdd)"], supply)
    if spikes.malformed(events):
        raise FitError(f"{Path(folder) / name}: {spikes.malformed(events)} malformed spikes")
    value = spikes.rate(events, after=after, periods=periods)
    if value is None:
        raise FitError(f"{Path(folder) / name}: fewer than {periods + 1} spikes after {after * 1e6:g} us")
    return value


def bench(folder, osdi, header, netlist, temp_c, supply):
    """Fit the model on the transistors, then compare both on the rate bench's own deck."""
    folder = Path(folder)
    for name in ("leak", "inject", "synapse"):
        run_ngspice(folder, name, assemble(DECKS / f"{name}.sp", [header, netlist]))
    params, checks = fit(folder, temp_c)
    (folder / "params.json").write_text(json.dumps({"temp": temp_c, "vdd": supply, **params}, indent=1) + "\n")

    cells = ".include $ROOT/cells/lif_channel.spice"
    transistors = run_ngspice(folder, "rate", assemble(RATE_DECK, [header, netlist], {cells: []}))
    measured = rate_of(transistors, "rate.txt", RATE_AFTER, RATE_STOP, supply)

    card = folder / "model_card.spice"
    card.write_text(model_card(params))
    model = run_ngspice(folder, "model", assemble(RATE_DECK, [header], {cells: [f".include {card}", f".include {WRAPPER}"]}),
                        osdi=osdi)
    modelled = rate_of(model, "rate.txt", RATE_AFTER, RATE_STOP, supply)
    return params, checks, measured, modelled


MODEL_PARAMETERS = ["vth", "vos", "tcmp", "gain", "cm", "leak1", "leak2", "leak4", "slope1", "slope2", "slope4",
                    "thold", "idd", "vin", "vin_slope", "vbias"]

# Printed name and scale of each parameter and check.
PRINTED = {"vth": ("vth_mv", 1e3), "vos": ("vos_mv", 1e3), "tcmp": ("tcmp_us", 1e6), "gain": ("gain", 1),
           "cm": ("cm_pf", 1e12), "leak1": ("leak1_na", 1e9), "leak2": ("leak2_na", 1e9),
           "leak4": ("leak4_na", 1e9), "slope1": ("slope1_per_v", 1), "slope2": ("slope2_per_v", 1),
           "slope4": ("slope4_per_v", 1), "thold": ("thold_us", 1e6), "idd": ("idd_idle_ua", 1e6),
           "vin": ("vin_100n_v", 1), "vin_slope": ("vin_slope_mv", 1e3), "vbias": ("vbias_v", 1),
           "t_ref": ("t_ref_us", 1e6), "t_dead": ("t_dead_100n_us", 1e6),
           "cross_to_fire": ("cross_to_fire_100n_us", 1e6), "slope_fast": ("slope_fast_mv_per_us", 1e-3),
           "slope_slow": ("slope_slow_mv_per_us", 1e-3), "over_fast": ("over_fast_mv", 1e3),
           "over_slow": ("over_slow_mv", 1e3)}


# SWEEPS

def sweep_deck(params, folder, runs):
    """One deck of the model alone that runs each (name, iin, code, stop, step) in turn."""
    card = Path(folder) / "model_card.spice"
    card.write_text(model_card(params))
    lines = assemble(SWEEP_DECK, [card, WRAPPER]).splitlines()
    lines[1:1] = [f".temp {params['temp']}", f".param vdd={params['vdd']}",
                  ".option method=gear reltol=1e-4 trtol=1"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    for name, current, code, stop, step in runs:
        lines += [f"alterparam iin={current:.9g}", *(f"alterparam lk{bit}={code >> bit & 1}" for bit in range(3)),
                  "reset", f"tran {step / 5:.4g} {stop:.9g} 0 {step:.4g} uic", f"wrdata {name}.txt v(spike) v(vdd)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def expected_period(params, current, code):
    """Hand estimate of the model's period, used only to size each run; None below the onset."""
    ut = thermal_voltage(params["temp"])
    top = params["vth"] + params["vos"]
    net = params["gain"] * current - float(leak_current(params, code, top, ut))
    if net <= 0:
        return None
    return params["cm"] * top / net + params["thold"]


def onset_static(params, code):
    ut = thermal_voltage(params["temp"])
    return float(leak_current(params, code, params["vth"] + params["vos"], ut)) / params["gain"]


def fires(folder, name, stop, after):
    trace = read(folder, name, ["v(spike)", "v(vdd)"], stop)
    events = spikes.find_events(trace["time"], trace["v(spike)"], trace["v(vdd)"])
    if spikes.malformed(events):
        raise FitError(f"{Path(folder) / name}: {spikes.malformed(events)} malformed spikes")
    return any(event.rise >= after for event in events)


def onsets(params, folder, osdi, codes=range(1, 8), steps=ONSET_STEPS):
    """Least input that gives a spike within ONSET_WINDOW, for each code, by bisection."""
    stop = 10e-6 + ONSET_WINDOW
    low = {code: 0.0 for code in codes}
    high = {code: 2.0 * onset_static(params, code) + 0.5e-9 for code in codes}
    for step in range(steps + 1):
        trial = {code: high[code] if step == 0 else 0.5 * (low[code] + high[code]) for code in codes}
        runs = [(f"onset_{code}", trial[code], code, stop, 1e-6) for code in codes]
        run_ngspice(folder, f"onset_step{step}", sweep_deck(params, Path(folder), runs), osdi=osdi)
        for code in codes:
            fired = fires(Path(folder) / f"onset_step{step}", f"onset_{code}.txt", stop, 0.0)
            if step == 0:
                if not fired:
                    raise FitError(f"code {code}: {trial[code] * 1e9:.3f} nA does not fire, no bracket")
            elif fired:
                high[code] = trial[code]
            else:
                low[code] = trial[code]
    return {code: (high[code], high[code] - low[code]) for code in codes}


def transfer(params, folder, osdi, currents=TRANSFER_CURRENTS, code=1):
    """Model rate in Hz at each input in nA; zero where no spike comes within ONSET_WINDOW."""
    runs = []
    for current in currents:
        period = expected_period(params, current * 1e-9, code)
        length = ONSET_WINDOW if period is None else min(max(6 * period, 50e-6), 100e-3)
        step = 1e-6 if period is None else min(period / 1000, 1e-6)
        runs.append((f"transfer_{current:g}n", current * 1e-9, code, 10e-6 + length, step))
    run_ngspice(folder, "transfer", sweep_deck(params, Path(folder), runs), osdi=osdi)
    rates = {}
    for (name, current, _, stop, _), value in zip(runs, currents):
        trace = read(Path(folder) / "transfer", f"{name}.txt", ["v(spike)", "v(vdd)"], stop)
        events = spikes.find_events(trace["time"], trace["v(spike)"], trace["v(vdd)"])
        if spikes.malformed(events):
            raise FitError(f"{name}: {spikes.malformed(events)} malformed spikes")
        rates[value] = spikes.rate(events, periods=2) if len(events) >= 3 else 0.0
        if rates[value] == 0.0 and events:
            raise FitError(f"{name}: {len(events)} spikes, too few for a rate, so the run was too short")
    return rates


# RECORDS

POINT = re.compile(r"^f_(?P<current>[0-9.]+)n_khz$")


def transistor_points(path):
    """Rates in Hz by input in nA from the post log of a transfer bench run."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no transfer bench log")
    points = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        name, equals, value = (part.strip() for part in line.partition("="))
        try:
            value = float(value)
        except ValueError:
            raise FitError(f"{path}:{number}: not a figure: {line!r}") from None
        if not equals or not name:
            raise FitError(f"{path}:{number}: not a figure: {line!r}")
        match = POINT.match(name)
        if match:
            points[float(match.group("current"))] = value * 1e3
    if not points:
        raise FitError(f"{path}: no f_*_khz figure")
    return points


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def records(corners, build, osdi, transfer_csv, onset_csv, plot_path):
    build = Path(build)
    rows, onset_rows, curves = [], [], {}
    for corner in corners:
        params = json.loads((build / f"fit_{corner}.json").read_text())
        folder = build / f"sweep_{corner}"
        folder.mkdir(parents=True, exist_ok=True)
        rates = transfer(params, folder, osdi)
        points = transistor_points(build / f"transfer_{corner}.log")
        found = onsets(params, folder, osdi)
        curves[corner] = (rates, points, found, params)
        rows += [(corner, "model", current, 1, rate * 1e-3) for current, rate in rates.items()]
        rows += [(corner, "extracted", current, 1, rate * 1e-3) for current, rate in sorted(points.items())]
        onset_rows += [(corner, code, onset * 1e9, step * 1e9, onset_static(params, code) * 1e9)
                       for code, (onset, step) in found.items()]

    origin = f"make model_transfer (lif/model.py) on commit {commit()}"
    Path(transfer_csv).write_text(
        f"# Written by {origin}. Model rates at leak code 1 with the parameters that the model bench fitted at\n"
        "# each corner; extracted rates from the transfer bench on the extracted channel at the same corner.\n"
        "corner,source,iin_na,code,f_khz\n"
        + "".join(f"{corner},{source},{current:g},{code},{rate:.6g}\n" for corner, source, current, code, rate in rows))
    Path(onset_csv).write_text(
        f"# Written by {origin}. Least input that gives a spike within {ONSET_WINDOW * 1e3:g} ms, by\n"
        f"# {ONSET_STEPS} bisection steps on the model (resolution_na is the last bracket), and the static onset\n"
        "# leak(VTH + vos) / gain that a run without end would approach.\n"
        "corner,code,onset_na,resolution_na,static_na\n"
        + "".join(f"{corner},{code},{onset:.6g},{step:.3g},{static:.6g}\n"
                  for corner, code, onset, step, static in onset_rows))
    plot(curves, plot_path, origin)


def plot(curves, path, origin):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    figure, (rate_axis, error_axis, onset_axis) = plt.subplots(1, 3, figsize=(11, 3.8),
                                                               gridspec_kw={"width_ratios": [4, 3, 3]})
    for corner, (rates, points, found, params) in curves.items():
        colour = colours.get(corner, "black")
        firing = [(current, rate) for current, rate in rates.items() if rate > 0]
        rate_axis.plot([current for current, _ in firing], [rate * 1e-3 for _, rate in firing], color=colour,
                       linewidth=1, label=f"{corner}, model")
        rate_axis.plot(list(points), [rate * 1e-3 for rate in points.values()], "o", color=colour, markersize=4,
                       fillstyle="none", label=f"{corner}, extracted")
        shared = [current for current in points if current in rates]
        error_axis.plot(shared, [100 * (rates[current] - points[current]) / points[current] for current in shared],
                        "o-", color=colour, markersize=3, linewidth=1, label=corner)
        codes = list(found)
        onset_axis.plot(codes, [found[code][0] * 1e9 / code for code in codes], "s-", color=colour, markersize=3,
                        linewidth=1, label=f"{corner}, {ONSET_WINDOW * 1e3:g} ms")
        onset_axis.plot(codes, [onset_static(params, code) * 1e9 / code for code in codes], "--", color=colour,
                        linewidth=0.8, label=f"{corner}, static")
    rate_axis.set_xscale("log")
    rate_axis.set_yscale("log")
    rate_axis.set_xlabel("IIN (nA)")
    rate_axis.set_ylabel("rate (kHz)")
    rate_axis.set_title("Transfer, leak code 1", fontsize=9)
    rate_axis.grid(alpha=0.3, which="both")
    rate_axis.legend(fontsize=7, ncol=2)
    error_axis.set_xscale("log")
    error_axis.axhline(0, color="0.5", linewidth=0.8)
    error_axis.set_xlabel("IIN (nA)")
    error_axis.set_ylabel("model - extracted (% of extracted)")
    error_axis.set_title("Model error, leak code 1", fontsize=9)
    error_axis.grid(alpha=0.3, which="both")
    error_axis.legend(fontsize=7)
    onset_axis.set_xlabel("leak code")
    onset_axis.set_ylabel("onset / code (nA)")
    onset_axis.set_title("Firing onset, model", fontsize=9)
    onset_axis.grid(alpha=0.3)
    onset_axis.legend(fontsize=6, ncol=2)
    figure.suptitle("Verilog-A model (lines, parameters from the model bench) against the extracted layout "
                    f"(points, transfer bench), at each corner\n{origin}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# COMMAND LINE

def _bench(args):
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or _missing("SIGNOFF_DIR"))
    header = os.environ.get("SIGNOFF_HEADER") or _missing("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST") or _missing("SIGNOFF_NETLIST")
    temp_c = float(os.environ.get("SIGNOFF_TEMP") or _missing("SIGNOFF_TEMP"))
    supply = float(os.environ.get("SIGNOFF_VDD") or _missing("SIGNOFF_VDD"))
    params, checks, measured, modelled = bench(folder, args.osdi, header, netlist, temp_c, supply)
    print(f"f_transistors_khz = {measured * 1e-3:.6g}")
    print(f"f_model_khz = {modelled * 1e-3:.6g}")
    print(f"rate_err_pct = {100 * abs(modelled - measured) / measured:.4g}")
    for key, value in {**params, **checks}.items():
        name, scale = PRINTED[key]
        print(f"{name} = {value * scale:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lif.model")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("bench", help="fit the model at the signoff corner and compare it at 20 nA")
    command.add_argument("--osdi", default=str(OSDI))
    command.add_argument("--dir", help="run folder (default: SIGNOFF_DIR)")
    command = commands.add_parser("records", help="the model's transfer and onsets at each corner, with plot")
    command.add_argument("--corners", nargs="+", required=True)
    command.add_argument("--build", default=str(ROOT / "build" / "model"),
                         help="folder with fit_CORNER.json and transfer_CORNER.log")
    command.add_argument("--osdi", default=str(OSDI))
    command.add_argument("--transfer-csv", required=True)
    command.add_argument("--onset-csv", required=True)
    command.add_argument("--plot", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            _bench(args)
        else:
            records(args.corners, args.build, args.osdi, args.transfer_csv, args.onset_csv, args.plot)
    except FitError as error:
        print(f"lif.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
