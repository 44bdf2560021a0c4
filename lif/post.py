import argparse
import os
import sys
from pathlib import Path

from lif import spikes

SPIKE_COLUMNS = ["time", "v(spike)", "v(vdd)"]


def _events(folder, name, stop, args):
    path = folder / name
    trace = spikes.read_trace(path, SPIKE_COLUMNS)
    spikes.check_span(trace["time"], stop, path)
    return trace, spikes.find_events(trace["time"], trace["v(spike)"], trace["v(vdd)"], args.supply)


def _print(name, value, scale=1.0):
    if value is not None:
        print(f"{name} = {value * scale:.6g}")


def spike(folder, args):
    trace, events = _events(folder, "spike.txt", args.stop, args)
    first = spikes.first_regular(events)
    _print("first_us", first, 1e6)
    _print("swing_pct", spikes.smallest_swing(events))
    print(f"events = {len(events)}")
    print(f"malformed = {spikes.malformed(events)}")


def rate(folder, args):
    _, events = _events(folder, "rate.txt", args.stop, args)
    _print("f_khz", spikes.rate(events, after=args.after), 1e-3)
    print(f"malformed = {spikes.malformed(events)}")


def transfer(folder, args):
    currents, rates = [], []
    malformed = 0
    for current in args.currents:
        _, events = _events(folder, f"transfer_{current:g}n.txt", args.stop[len(currents)], args)
        value = spikes.rate(events, after=args.after[len(currents)])
        malformed += spikes.malformed(events)
        _print(f"f_{current:g}n_khz", value, 1e-3)
        currents.append(current)
        rates.append(value)
    print(f"malformed = {malformed}")
    if any(value is None for value in rates):
        return
    _print("dev_pct", spikes.linearity_pct(currents, rates))


def shift(folder, args, names):
    values = []
    malformed = 0
    for name in names:
        _, events = _events(folder, f"{name}.txt", args.stop, args)
        malformed += spikes.malformed(events)
        values.append(spikes.rate(events, after=args.after))
        _print(f"f_{name}_khz", values[-1], 1e-3)
    print(f"malformed = {malformed}")
    _print("shift_pct", spikes.shift_pct(*values))


def vstep(folder, args):
    _, events = _events(folder, "vstep.txt", args.stop, args)
    low = spikes.rate(events, after=args.after, before=args.step)
    high = spikes.rate(events, after=args.step + args.settle)
    _print("f_low_khz", low, 1e-3)
    _print("f_high_khz", high, 1e-3)
    print(f"malformed = {spikes.malformed(events)}")
    _print("shift_pct", spikes.shift_pct(low, high))


def nofire(folder, args):
    path = folder / "nofire.txt"
    trace = spikes.read_trace(path, SPIKE_COLUMNS + ["v(xdut.mem)"])
    spikes.check_span(trace["time"], args.stop, path)
    events = spikes.find_events(trace["time"], trace["v(spike)"], trace["v(vdd)"], args.supply)
    settled = trace["time"] >= args.after
    print(f"spikes = {len(events)}")
    print(f"malformed = {spikes.malformed(events)}")
    _print("vmem_max_mv", float(trace["v(xdut.mem)"][settled].max()), 1e3)


def power(folder, args):
    path = folder / "power.txt"
    trace = spikes.read_trace(path, SPIKE_COLUMNS + ["i(vidd)"])
    spikes.check_span(trace["time"], args.stop, path)
    events = spikes.find_events(trace["time"], trace["v(spike)"], trace["v(vdd)"], args.supply)
    current = spikes.mean_over_periods(trace["time"], trace["i(vidd)"], events, after=args.after)
    _print("idd_ua", current, 1e6)
    print(f"malformed = {spikes.malformed(events)}")


def powerup(folder, args):
    widths_all = []
    events_all = malformed_all = false_all = 0
    for case, stop in zip(args.cases, args.stop):
        path = folder / f"powerup_{case}.txt"
        trace = spikes.read_trace(path, SPIKE_COLUMNS)
        spikes.check_span(trace["time"], stop, path)
        events = spikes.find_events(trace["time"], trace["v(spike)"], trace["v(vdd)"], args.supply,
                                    ready_share=args.ready)
        widths = [event.width for event in events if event.width is not None]
        bad = spikes.malformed(events)
        print(f"{case}_events = {len(events)}")
        print(f"{case}_malformed = {bad}")
        if widths:
            _print(f"{case}_narrowest_us", min(widths), 1e6)
            _print(f"{case}_widest_us", max(widths), 1e6)
        events_all += len(events)
        malformed_all += bad
        if case in args.quiet:
            false_all += len(events)
        else:
            widths_all += widths

    print(f"events = {events_all}")
    print(f"malformed = {malformed_all}")
    print(f"false_events = {false_all}")
    if widths_all:
        _print("narrowest_us", min(widths_all), 1e6)
        _print("widest_us", max(widths_all), 1e6)


def _times(text):
    return [float(value) * 1e-6 for value in text.split(",")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lif.post")
    parser.add_argument("bench", choices=["spike", "rate", "transfer", "ripple", "vstep", "nofire", "power", "powerup"])
    parser.add_argument("--stop-us", required=True, help="simulated time of each run, us (a list for transfer)")
    parser.add_argument("--after-us", default="0", help="rates and means only after this time, us")
    parser.add_argument("--currents", default="", help="transfer inputs, nA")
    parser.add_argument("--cases", default="", help="powerup: runs, each read from powerup_CASE.txt")
    parser.add_argument("--quiet", default="", help="powerup: cases in which any event is a false one")
    parser.add_argument("--ready", type=float, default=spikes.SUPPLY_READY,
                        help="count events once VDD has reached this share of the supply")
    parser.add_argument("--step-us", default="0", help="vstep: time of the supply step, us")
    parser.add_argument("--settle-us", default="0", help="vstep: settling after the step, us")
    parser.add_argument("--supply", type=float, default=os.environ.get("SIGNOFF_VDD"),
                        help="supply the run starts at, V (default: the corner's)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")
    folder = Path(args.dir)

    args.stop = _times(args.stop_us)
    args.after = _times(args.after_us)
    args.step = _times(args.step_us)[0]
    args.settle = _times(args.settle_us)[0]
    if args.bench == "transfer":
        args.currents = [float(value) for value in args.currents.split(",")]
        count = len(args.currents)
        args.stop = args.stop * count if len(args.stop) == 1 else args.stop
        args.after = args.after * count if len(args.after) == 1 else args.after
        if len(args.stop) != count or len(args.after) != count:
            parser.error("give one stop and one after time, or one for each current")
    elif args.bench == "powerup":
        args.cases = [case for case in args.cases.split(",") if case]
        count = len(args.cases)
        if not count:
            parser.error("powerup needs --cases")
        args.quiet = [case for case in args.quiet.split(",") if case]
        if not set(args.quiet) <= set(args.cases):
            parser.error("every --quiet case must be one of --cases")
        args.stop = args.stop * count if len(args.stop) == 1 else args.stop
        if len(args.stop) != count:
            parser.error("give one stop time, or one for each case")
    else:
        args.stop, args.after = args.stop[0], args.after[0]

    try:
        if args.bench == "ripple":
            shift(folder, args, ["clean", "ripple"])
        else:
            globals()[args.bench](folder, args)
    except spikes.TraceError as error:
        print(f"lif.post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
