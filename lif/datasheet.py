import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from lif import spikes
from lif.post import _print, _times

BOLTZMANN = 1.380649e-23
SPIKE_COLUMNS = ["time", "v(spike)", "v(vdd)", "i(vidd)", "i(viin)"]
NOISE_COLUMNS = ["frequency", "onoise_spectrum"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def _tag(value):
    return f"{value:g}".replace(".", "p")


def read_figures(path, names):
    """Figures that a deck printed as 'name = number', the last of each name."""
    path = Path(path)
    if not path.is_file():
        raise spikes.TraceError(f"{path}: no log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise spikes.TraceError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise spikes.TraceError(f"{path}: no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise spikes.TraceError(f"{path}: {', '.join(bad)} not finite")
    return found


# SUPPLY CURRENT AND RATE OF ONE RUN

def spiking_run(path, stop, after, supply):
    trace = spikes.read_trace(path, SPIKE_COLUMNS)
    spikes.check_span(trace["time"], stop, path)
    events = spikes.find_events(trace["time"], trace["v(spike)"], trace["v(vdd)"], supply)
    rate = spikes.rate(events, after=after)
    current = spikes.mean_over_periods(trace["time"], trace["i(vidd)"], events, after=after)
    level = spikes.mean_over_periods(trace["time"], trace["v(vdd)"], events, after=after)
    delivered = spikes.mean_over_periods(trace["time"], trace["i(viin)"], events, after=after)
    return rate, current, level, delivered, spikes.malformed(events)


def energy_pj(rate, current, level):
    """Energy drawn from VDD per spike, everything included."""
    if rate is None or current is None or not rate > 0:
        return None
    return level * current / rate * 1e12


def marginal_energy_pj(low, high):
    """Energy that one more spike costs: the slope of supply power against rate between two inputs."""
    (rate_low, current_low, level_low), (rate_high, current_high, level_high) = low, high
    if None in (rate_low, current_low, rate_high, current_high) or rate_high == rate_low:
        return None
    power_low = level_low * current_low
    power_high = level_high * current_high
    return (power_high - power_low) / (rate_high - rate_low) * 1e12


def supply(folder, args):
    rates = []
    malformed = 0
    for level in args.levels:
        rate, current, _, delivered, bad = spiking_run(folder / f"supply_{level:.2f}.txt", args.stop, args.after, level)
        malformed += bad
        _print(f"iin_{_tag(level)}_na", delivered, 1e9)
        _print(f"f_{_tag(level)}_khz", rate, 1e-3)
        _print(f"idd_{_tag(level)}_ua", current, 1e6)
        rates.append(rate)
    print(f"malformed = {malformed}")
    if any(rate is None for rate in rates):
        return
    rates = np.array(rates)
    _print("span_pct", 100.0 * (rates.max() - rates.min()) / rates.mean())
    slope, _ = np.polyfit(args.levels, rates, 1)
    _print("slope_pct_per_v", 100.0 * slope / rates.mean())


def spiking(folder, args):
    points = []
    malformed = 0
    for current, stop, after in zip(args.currents, args.stop, args.after):
        rate, idd, level, delivered, bad = spiking_run(folder / f"spiking_{_tag(current)}n.txt", stop, after, args.supply)
        malformed += bad
        _print(f"iin_{_tag(current)}n_na", delivered, 1e9)
        _print(f"f_{_tag(current)}n_khz", rate, 1e-3)
        _print(f"idd_{_tag(current)}n_ua", idd, 1e6)
        _print(f"energy_{_tag(current)}n_pj", energy_pj(rate, idd, level))
        points.append((rate, idd, level))
    print(f"malformed = {malformed}")
    _print("energy_spike_pj", marginal_energy_pj(points[0], points[-1]))


# JITTER ESTIMATE

def read_spectrum(path):
    table = spikes.read_trace(path, NOISE_COLUMNS)
    frequency, density = table["frequency"], table["onoise_spectrum"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise spikes.TraceError(f"{path}: frequencies must rise from above zero")
    if np.any(density < 0):
        raise spikes.TraceError(f"{path}: negative noise density")
    return frequency, density


def integrate(frequency, density_squared):
    """Trapezoid on log frequency, which follows a spectrum given per decade."""
    return float(np.trapezoid(density_squared * frequency, np.log(frequency)))


def integrated_charge_variance(frequency, current_density, period):
    """Variance of a noise current integrated over one window of the given length, in C^2."""
    window = (np.sin(np.pi * frequency * period) / (np.pi * frequency)) ** 2
    return integrate(frequency, current_density ** 2 * window)


def consecutive_difference_variance(frequency, current_density, period):
    """Variance of the difference of the charges of two windows that follow each other."""
    window = (np.sin(np.pi * frequency * period) / (np.pi * frequency)) ** 2
    window *= 4 * np.sin(np.pi * frequency * period) ** 2
    return integrate(frequency, current_density ** 2 * window)


def jitter(folder, args):
    figures = read_figures(folder / "run.log", ["vth_mv", "inet_na", "cmem_pf", "cth_pf"])
    threshold = figures["vth_mv"] * 1e-3
    current = figures["inet_na"] * 1e-9
    capacitance = figures["cmem_pf"] * 1e-12
    filter_capacitance = figures["cth_pf"] * 1e-12
    if not (threshold > 0 and current > 0 and capacitance > 0 and filter_capacitance > 0):
        raise spikes.TraceError(f"{folder / 'run.log'}: VTH, current and capacitances must be positive")
    kelvin = args.temp + 273.15

    period = capacitance * threshold / current
    slope = current / capacitance
    frequency, current_density = read_spectrum(folder / "noise_mem.txt")
    vth_frequency, vth_density = read_spectrum(folder / "noise_vth.txt")

    # The body of res_xhigh_po is noiseless in ngspice, so its kT/C on C_TH is added by hand, and
    # so is the kT/C that the reset switch leaves on C_m.
    charge = integrated_charge_variance(frequency, current_density, period)
    charge_c2c = consecutive_difference_variance(frequency, current_density, period)
    vth_simulated = integrate(vth_frequency, vth_density ** 2)
    vth_resistor = BOLTZMANN * kelvin / filter_capacitance
    reset = BOLTZMANN * kelvin / capacitance

    mem_part = math.sqrt(charge) / current
    vth_part = math.sqrt(vth_simulated + vth_resistor) / slope
    reset_part = math.sqrt(reset) / slope
    total = math.sqrt(mem_part ** 2 + vth_part ** 2 + reset_part ** 2)
    c2c = math.sqrt(charge_c2c / current ** 2 + 2 * (vth_part ** 2 + reset_part ** 2))

    _print("period_us", period, 1e6)
    _print("slope_mv_per_us", slope, 1e-3)
    _print("charge_noise_fc", math.sqrt(charge), 1e15)
    _print("vth_noise_uv", math.sqrt(vth_simulated), 1e6)
    _print("vth_resistor_uv", math.sqrt(vth_resistor), 1e6)
    _print("reset_noise_uv", math.sqrt(reset), 1e6)
    _print("jitter_mem_ns", mem_part, 1e9)
    _print("jitter_vth_ns", vth_part, 1e9)
    _print("jitter_reset_ns", reset_part, 1e9)
    _print("jitter_ns", total, 1e9)
    _print("jitter_pct", total / period, 100.0)
    _print("jitter_c2c_ns", c2c, 1e9)
    _print("lowest_hz", frequency[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lif.datasheet")
    parser.add_argument("bench", choices=["supply", "spiking", "jitter"])
    parser.add_argument("--stop-us", default="0", help="simulated time of each run, us")
    parser.add_argument("--after-us", default="0", help="rates and means only after this time, us")
    parser.add_argument("--levels", default="", help="supply: VDD of each run, V")
    parser.add_argument("--currents", default="", help="spiking: inputs, nA, lowest first")
    parser.add_argument("--supply", type=float, default=os.environ.get("SIGNOFF_VDD"),
                        help="spiking: the run's supply, V (default: the corner's)")
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"),
                        help="jitter: temperature, C (default: the corner's)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")
    folder = Path(args.dir)

    args.stop = _times(args.stop_us)
    args.after = _times(args.after_us)
    if args.bench == "supply":
        args.levels = [float(value) for value in args.levels.split(",") if value]
        if len(args.levels) < 2:
            parser.error("supply needs at least two --levels")
        args.stop, args.after = args.stop[0], args.after[0]
    elif args.bench == "spiking":
        args.currents = [float(value) for value in args.currents.split(",") if value]
        count = len(args.currents)
        if count < 2 or args.currents != sorted(args.currents):
            parser.error("spiking needs two or more --currents, lowest first")
        args.stop = args.stop * count if len(args.stop) == 1 else args.stop
        args.after = args.after * count if len(args.after) == 1 else args.after
        if len(args.stop) != count or len(args.after) != count:
            parser.error("give one stop and one after time, or one for each current")
    elif args.temp is None:
        parser.error("jitter needs --temp or SIGNOFF_TEMP")

    try:
        globals()[args.bench](folder, args)
    except spikes.TraceError as error:
        print(f"lif.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
