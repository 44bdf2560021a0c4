import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lif import post, spikes

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
COLUMNS = ["time", "v(spike)", "v(vdd)"]


def events_of(name):
    trace = spikes.read_trace(CASES / name, COLUMNS)
    return spikes.find_events(trace["time"], trace["v(spike)"], trace["v(vdd)"])


def run_post(folder, *args):
    return subprocess.run([sys.executable, "-m", "lif.post", *args, "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# PULSE TRAINS

def test_known_rate_and_width():
    events = events_of("train_40k.txt")
    assert len(events) == 12
    assert spikes.malformed(events) == 0
    assert spikes.rate(events) == pytest.approx(40e3, rel=1e-3)
    widths = [event.width for event in events]
    assert np.allclose(widths, 202e-9, rtol=0.01)


def test_rate_window():
    events = events_of("train_40k.txt")
    assert spikes.rate(events, after=100e-6) == pytest.approx(40e3, rel=1e-3)
    assert spikes.rate(events, after=200e-6) is None


def test_swapped_edges_are_not_spikes():
    trace = spikes.read_trace(CASES / "train_40k.txt", COLUMNS)
    inverted = trace["v(vdd)"] - trace["v(spike)"]
    events = spikes.find_events(trace["time"], inverted, trace["v(vdd)"])
    assert all(not event.formed for event in events)


def test_glitch_after_each_spike_doubles_the_rate():
    events = events_of("train_glitch.txt")
    assert spikes.malformed(events) == 12
    assert spikes.rate(events) == pytest.approx(80e3, rel=0.05)


def test_short_swing_is_kept():
    events = events_of("train_short_swing.txt")
    assert spikes.smallest_swing(events) == pytest.approx(80.0, abs=0.5)
    assert spikes.malformed(events) == 6


def test_stuck_high_gives_no_spike():
    events = events_of("stuck_high.txt")
    assert len(events) == 1 and not events[0].formed
    assert spikes.rate(events) is None
    assert spikes.first_regular(events) is None
    assert spikes.smallest_swing(events) is None


def test_lone_powerup_edge_gives_no_spike():
    events = events_of("powerup_edge.txt")
    assert len(events) == 1 and not events[0].formed
    assert spikes.first_regular(events) is None


def test_first_of_five_regular_spikes():
    events = events_of("train_settling.txt")
    assert spikes.first_regular(events) == pytest.approx(100e-6 + 1e-9, abs=5e-9)
    assert spikes.first_regular(events_of("train_40k.txt")) == pytest.approx(20e-6 + 1e-9, abs=5e-9)


# FIGURES

def test_linearity_of_a_known_bent_transfer():
    # line through (1, 1), (2, 3), (3, 3) is 1/3 + x, worst deviation 2/3 at x = 2, of a rate of 3
    assert spikes.linearity_pct([1, 2, 3], [1, 3, 3]) == pytest.approx(200 / 9, rel=1e-9)
    assert spikes.linearity_pct([2, 5, 10, 20, 50, 100], [3 * value + 7 for value in (2, 5, 10, 20, 50, 100)]) \
        == pytest.approx(0, abs=1e-9)


def test_linearity_takes_the_rate_at_the_largest_current():
    currents = [100, 50, 20, 10, 5, 2.0]
    rates = [value * (1 - 1e-4 * value) for value in currents]
    assert spikes.linearity_pct(currents, rates) == pytest.approx(
        spikes.linearity_pct(currents[::-1], rates[::-1]), rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_both_orders(order):
    rates = list({"ss_cold": 29.0, "ff_hot": 55.0}.items())[::order]
    assert spikes.worst_corner(dict(rates), low=25, high=60) == ("ff_hot", pytest.approx(5 / 60))
    assert spikes.worst_corner(dict(rates), low=25)[0] == "ss_cold"
    assert spikes.worst_corner(dict(rates), high=60)[0] == "ff_hot"


def test_shift():
    assert spikes.shift_pct(40e3, 41e3) == pytest.approx(2.5)
    assert spikes.shift_pct(41e3, 40e3) == pytest.approx(100 / 41)
    assert spikes.shift_pct(None, 40e3) is None


def test_mean_over_whole_periods():
    time = np.linspace(0, 100e-6, 1001)
    current = 1e-6 + 0.5e-6 * np.sin(2 * np.pi * time / 25e-6)
    train = [spikes.Event(rise, rise + 2e-7, 1.0, 0.0, True) for rise in (10e-6, 35e-6, 60e-6, 85e-6)]
    assert spikes.mean_over_periods(time, current, train) == pytest.approx(1e-6, rel=1e-3)


# POST STEP AND DAMAGED OUTPUT

def test_post_prints_rate(tmp_path):
    shutil.copy(CASES / "train_40k.txt", tmp_path / "rate.txt")
    result = run_post(tmp_path, "rate", "--stop-us", "320", "--after-us", "0")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"f_khz": pytest.approx(40.0, rel=1e-3), "malformed": 0}


def test_post_counts_short_pulses_in_nofire(tmp_path):
    shutil.copy(CASES / "short_pulses.txt", tmp_path / "nofire.txt")
    result = run_post(tmp_path, "nofire", "--stop-us", "5000", "--after-us", "1000")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["spikes"] == 48 and values["malformed"] == 48
    assert values["vmem_max_mv"] == pytest.approx(20.0)


def test_post_quiet_nofire(tmp_path):
    shutil.copy(CASES / "quiet.txt", tmp_path / "nofire.txt")
    result = run_post(tmp_path, "nofire", "--stop-us", "5000", "--after-us", "1000")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"spikes": 0, "malformed": 0, "vmem_max_mv": pytest.approx(20.0)}


def test_post_stuck_high_prints_no_figure(tmp_path):
    shutil.copy(CASES / "stuck_high.txt", tmp_path / "spike.txt")
    result = run_post(tmp_path, "spike", "--stop-us", "320")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert "first_us" not in values and "swing_pct" not in values
    assert values["malformed"] == 1


@pytest.mark.parametrize("case", ["empty.txt", "truncated.txt", "garbled.txt", "cut_short.txt", None])
def test_damaged_output_fails(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "rate.txt")
    result = run_post(tmp_path, "rate", "--stop-us", "320")
    assert result.returncode != 0
    assert "f_khz" not in result.stdout


def test_transfer_missing_run_fails(tmp_path):
    for current in (2, 5, 10, 20, 50):
        shutil.copy(CASES / "train_40k.txt", tmp_path / f"transfer_{current}n.txt")
    result = run_post(tmp_path, "transfer", "--currents", "2,5,10,20,50,100", "--stop-us", "320")
    assert result.returncode != 0
    assert "dev_pct" not in result.stdout


def test_post_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post.main(["rate", "--stop-us", "320"])


# POWER-UP STEP

def powerup_post(folder, cases, *args, stop="40"):
    for name, source in cases.items():
        shutil.copy(CASES / source, folder / f"powerup_{name}.txt")
    return run_post(folder, "powerup", "--cases", ",".join(cases), "--stop-us", stop, *args)


def test_powerup_widths_from_half_supply(tmp_path):
    result = powerup_post(tmp_path, {"fast": "powerup_spikes.txt"}, "--ready", "0.5")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["fast_events"] == 3 and values["events"] == 3
    assert values["malformed"] == 0 and values["false_events"] == 0
    assert values["narrowest_us"] == pytest.approx(0.182, rel=0.01)
    assert values["widest_us"] == pytest.approx(0.222, rel=0.01)


def test_powerup_default_ready_misses_the_ramp(tmp_path):
    result = powerup_post(tmp_path, {"fast": "powerup_spikes.txt"})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["events"] == 2


def test_powerup_quiet_cases_count_false_events(tmp_path):
    cases = {"fast": "powerup_spikes.txt", "slow": "powerup_stuck.txt"}
    result = powerup_post(tmp_path, cases, "--ready", "0.5", "--quiet", "fast")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["false_events"] == 3
    assert values["slow_events"] == 2 and values["events"] == 5
    # the widths of a quiet case stay out of the totals
    assert values["fast_widest_us"] == pytest.approx(0.222, rel=0.01)
    assert values["widest_us"] == pytest.approx(0.182, rel=0.01)


def test_powerup_swapped_edges_are_malformed(tmp_path):
    trace = spikes.read_trace(CASES / "powerup_spikes.txt", COLUMNS)
    rows = zip(trace["time"], trace["v(vdd)"] - trace["v(spike)"], trace["v(vdd)"])
    text = "time v(spike) v(vdd)\n" + "".join(f"{t:.9e} {s:.9e} {v:.9e}\n" for t, s, v in rows)
    (tmp_path / "powerup_fast.txt").write_text(text)
    result = run_post(tmp_path, "powerup", "--cases", "fast", "--stop-us", "40", "--ready", "0.5")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["events"] == 4 and values["malformed"] == 4


def test_powerup_stuck_high_is_malformed_and_a_cut_pulse_is_not_judged(tmp_path):
    cases = {"stuck": "powerup_stuck.txt", "cut": "powerup_cut.txt"}
    result = powerup_post(tmp_path, cases, "--ready", "0.5")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["stuck_events"] == 2 and values["stuck_malformed"] == 1
    assert values["cut_events"] == 1 and values["cut_malformed"] == 0


def test_powerup_lone_edge_is_malformed(tmp_path):
    result = powerup_post(tmp_path, {"edge": "powerup_edge.txt"}, "--ready", "0.5", stop="320")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["edge_events"] == 1 and values["malformed"] == 1


@pytest.mark.parametrize("case", ["empty.txt", "truncated.txt", "garbled.txt", "cut_short.txt", None])
def test_powerup_damaged_output_fails(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "powerup_fast.txt")
    result = run_post(tmp_path, "powerup", "--cases", "fast", "--stop-us", "320")
    assert result.returncode != 0
    assert "malformed" not in result.stdout


def test_powerup_needs_its_cases(tmp_path):
    with pytest.raises(SystemExit):
        post.main(["powerup", "--stop-us", "40", "--dir", str(tmp_path)])
    with pytest.raises(SystemExit):
        post.main(["powerup", "--cases", "fast", "--quiet", "slow", "--stop-us", "40", "--dir", str(tmp_path)])


# PULSES CUT BY THE END OF THE RUN

def test_pulse_cut_by_the_end_of_the_run_is_not_judged():
    events = events_of("train_cut.txt")
    assert len(events) == 12
    assert spikes.malformed(events) == 0
    assert spikes.rate(events) == pytest.approx(40e3, rel=1e-3)


def test_pulse_high_at_the_end_for_longer_than_a_spike_is_malformed():
    events = events_of("train_stuck_end.txt")
    assert len(events) == 13
    assert spikes.malformed(events) == 1
    assert not events[-1].formed and events[-1].fall is None


def test_post_rate_leaves_a_cut_pulse_unjudged(tmp_path):
    shutil.copy(CASES / "train_cut.txt", tmp_path / "rate.txt")
    result = run_post(tmp_path, "rate", "--stop-us", "320.1", "--supply", "1.8")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["malformed"] == 0
    assert values["f_khz"] == pytest.approx(40.0, rel=1e-3)
