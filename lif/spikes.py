from dataclasses import dataclass
from pathlib import Path

import numpy as np

EVENT_LEVEL = 0.2          # excursion above this share of VDD is an event
HIGH_LEVEL = 0.9
LOW_LEVEL = 0.1
MIN_WIDTH = 50e-9
MAX_WIDTH = 2e-6
SUPPLY_READY = 0.9         # events count once VDD has reached this share of its final value
MIN_ROWS = 10


class TraceError(RuntimeError):
    """A trace that is missing, empty, truncated or garbled."""


@dataclass
class Event:
    rise: float            # 50% crossing on the way up
    fall: float | None     # 50% crossing on the way down, None if it never fell
    peak: float            # highest level, share of VDD
    base: float            # lowest level before the event, share of VDD
    formed: bool           # through 90% up, through 10% down, 50 ns to 2 us wide

    @property
    def width(self):
        return None if self.fall is None else self.fall - self.rise

    @property
    def swing_pct(self):
        return 100.0 * (self.peak - self.base)


# TRACE FILES

def read_trace(path, names):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no trace")
    lines = path.read_text().splitlines()
    if not lines:
        raise TraceError(f"{path}: empty trace")

    header = lines[0].split()
    columns = {}
    for name in names:
        if name not in header:
            raise TraceError(f"{path}: no column {name!r} in header {header}")
        columns[name] = header.index(name)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise TraceError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TraceError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(rows) < MIN_ROWS:
        raise TraceError(f"{path}: only {len(rows)} rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise TraceError(f"{path}: a value is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise TraceError(f"{path}: time runs backwards")
    return {name: table[:, column] for name, column in columns.items()}


def check_span(time, stop, path="trace"):
    """A run cut short by the simulator leaves a trace that ends early."""
    if time[-1] < stop * (1 - 1e-6):
        raise TraceError(f"{path}: ends at {time[-1]:.6g} s, expected {stop:.6g} s")


# EVENTS

def _crossing(time, value, index, level):
    """Time where value crosses level between samples index-1 and index."""
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def supply_ready_time(time, vdd, supply=None, share=SUPPLY_READY):
    final = vdd[-1] if supply is None else supply
    ready = np.nonzero(vdd >= share * final)[0]
    if final <= 0 or ready.size == 0:
        raise TraceError("supply never came up")
    return time[ready[0]]


def find_events(time, spike, vdd, supply=None, ready_share=SUPPLY_READY):
    """Every excursion of SPIKE above 20% of VDD once the supply is up (90% of supply, or of its last value)."""
    ready = supply_ready_time(time, vdd, supply, ready_share)
    keep = time >= ready
    time, share = time[keep], spike[keep] / vdd[keep]

    events = []
    index = 0
    count = len(time)
    low_since = 0
    while index < count:
        if share[index] <= EVENT_LEVEL:
            index += 1
            continue

        start = index
        base = float(np.min(share[low_since:start + 1]))
        while index < count and share[index] > EVENT_LEVEL:
            index += 1
        stop = index                                   # first sample back at or below 20%, or end
        peak = float(np.max(share[start:stop]))

        rise = _rise_at_half(time, share, start, stop)
        fell = stop < count
        fall = _fall_at_half(time, share, start, stop) if fell else None
        after = share[stop:_next_event(share, stop)] if fell else share[:0]
        reached_low = after.size > 0 and float(np.min(after)) <= LOW_LEVEL
        opened_high = start == 0                        # already high when the supply came up

        formed = (not opened_high and fell and peak >= HIGH_LEVEL and reached_low
                  and MIN_WIDTH <= fall - rise <= MAX_WIDTH)
        events.append(Event(rise, fall, peak, base, formed))
        low_since = stop

    # A pulse cut short by the end of the run is not judged. One that has been high for longer
    # than the widest legal spike is stuck, and stays in as a malformed event.
    if events and events[-1].fall is None and events[-1].rise > time[-1] - MAX_WIDTH:
        if not (len(events) == 1 and share[0] > EVENT_LEVEL):
            events.pop()
    return events


def _rise_at_half(time, share, start, stop):
    for index in range(max(start, 1), stop):
        if share[index] >= 0.5 > share[index - 1]:
            return _crossing(time, share, index, 0.5)
    return time[start]


def _fall_at_half(time, share, start, stop):
    for index in range(stop, start, -1):
        if share[index] < 0.5 <= share[index - 1]:
            return _crossing(time, share, index, 0.5)
    return time[stop]


def _next_event(share, stop):
    above = np.nonzero(share[stop:] > EVENT_LEVEL)[0]
    return stop + above[0] if above.size else len(share)


def malformed(events):
    return sum(1 for event in events if not event.formed)


# FIGURES

def rate(events, after=0.0, before=float("inf"), periods=5):
    """Mean rate in Hz over every event that rises in the window, or None below five periods."""
    rises = [event.rise for event in events if after <= event.rise < before]
    if len(rises) < periods + 1:
        return None
    return (len(rises) - 1) / (rises[-1] - rises[0])


def first_regular(events, count=5, tolerance=0.10):
    """Rise time of the first of five consecutive events whose periods agree within 10%."""
    rises = [event.rise for event in events]
    for first in range(len(rises) - count + 1):
        periods = np.diff(rises[first:first + count])
        if periods.max() - periods.min() <= tolerance * periods.min():
            return rises[first]
    return None


def smallest_swing(events, count=5):
    if len(events) < count:
        return None
    return min(event.swing_pct for event in events)


def mean_over_periods(time, value, events, after=0.0):
    """Mean of value between the first and last rising edges after the given time."""
    rises = [event.rise for event in events if event.rise >= after]
    if len(rises) < 2:
        return None
    start, stop = rises[0], rises[-1]
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, value)
    return float(np.trapezoid(level, grid) / (stop - start))


def linearity_pct(currents, rates):
    """Largest deviation from the least-squares line, share of the rate at the largest current."""
    currents = np.asarray(currents, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if currents.size < 3 or currents.size != rates.size:
        raise ValueError("linearity needs at least three points, one rate per current")
    slope, offset = np.polyfit(currents, rates, 1)
    deviation = np.abs(rates - (slope * currents + offset))
    return 100.0 * float(deviation.max()) / float(rates[np.argmax(currents)])


def shift_pct(reference, other):
    if reference is None or other is None or reference <= 0:
        return None
    return 100.0 * abs(other - reference) / reference


def worst_corner(figures, low=None, high=None):
    """Corner whose figure has the least margin to a bound, and that margin as a share of the bound."""
    if not figures:
        raise ValueError("no figures")
    if low is None and high is None:
        raise ValueError("no bound")
    margins = {}
    for corner, value in figures.items():
        candidates = []
        if low is not None:
            candidates.append((value - low) / abs(low))
        if high is not None:
            candidates.append((high - value) / abs(high))
        margins[corner] = min(candidates)
    corner = min(sorted(margins), key=margins.get)
    return corner, margins[corner]
