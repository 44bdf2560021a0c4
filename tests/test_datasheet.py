import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lif import datasheet, plots, tempco

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23


def run(module, *args):
    return subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def write_train(path, rate, supply, current, stop, width=200e-9, edge=2e-9, ramp=10e-6, start=20e-6, delivered=20e-9):
    """SPIKE pulses at a known rate on a ramped supply, with a constant supply current."""
    points = [(0.0, 0.0), (ramp, 0.0)]
    rise = start
    while rise + width + 2 * edge < stop:
        points += [(rise, 0.0), (rise + edge, 1.0), (rise + edge + width, 1.0), (rise + 2 * edge + width, 0.0)]
        rise += 1.0 / rate
    points.append((stop, 0.0))
    times = np.array(sorted({time for time, _ in points}))
    shares = np.interp(times, [time for time, _ in points], [share for _, share in points])
    vdd = supply * np.minimum(times / ramp, 1.0)
    lines = ["time v(spike) v(vdd) i(vidd) i(viin)"]
    lines += [f"{time:.9e} {share * level:.6e} {level:.6e} {current:.6e} {delivered:.6e}"
              for time, share, level in zip(times, shares, vdd)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_spectrum(path, density, low=1.0, high=1e9, per_decade=50):
    frequency = np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)
    lines = [" frequency         onoise_spectrum"]
    lines += [f" {value:.10e}  {density:.10e}" for value in frequency]
    Path(path).write_text("\n".join(lines) + "\n")


# ENERGY

def test_energy_per_spike_known_answer():
    assert datasheet.energy_pj(40e3, 1e-6, 1.8) == pytest.approx(45.0)
    assert datasheet.energy_pj(None, 1e-6, 1.8) is None


def test_marginal_energy_in_both_orders():
    low, high = (20e3, 0.8e-6, 1.8), (100e3, 1.2e-6, 1.8)
    assert datasheet.marginal_energy_pj(low, high) == pytest.approx(9.0)
    assert datasheet.marginal_energy_pj(high, low) == pytest.approx(9.0)
    assert datasheet.marginal_energy_pj(low, low) is None


def test_spiking_post_reads_two_runs(tmp_path):
    write_train(tmp_path / "spiking_20n.txt", 40e3, 1.8, 0.8e-6, 400e-6)
    write_train(tmp_path / "spiking_100n.txt", 200e3, 1.8, 1.2e-6, 140e-6)
    result = run("lif.datasheet", "spiking", "--currents", "20,100", "--stop-us", "400,140",
                 "--after-us", "150,80", "--supply", "1.8", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["f_20n_khz"] == pytest.approx(40.0, rel=1e-3)
    assert values["f_100n_khz"] == pytest.approx(200.0, rel=1e-3)
    assert values["idd_20n_ua"] == pytest.approx(0.8, rel=1e-6)
    assert values["iin_20n_na"] == pytest.approx(20.0, rel=1e-6)
    assert values["energy_20n_pj"] == pytest.approx(36.0, rel=1e-3)
    assert values["energy_spike_pj"] == pytest.approx(1.8 * 0.4e-6 / 160e3 * 1e12, rel=1e-3)
    assert values["malformed"] == 0


def test_spiking_post_fails_on_a_short_run(tmp_path):
    write_train(tmp_path / "spiking_20n.txt", 40e3, 1.8, 0.8e-6, 300e-6)
    write_train(tmp_path / "spiking_100n.txt", 200e3, 1.8, 1.2e-6, 140e-6)
    result = run("lif.datasheet", "spiking", "--currents", "20,100", "--stop-us", "400,140",
                 "--after-us", "150,80", "--supply", "1.8", "--dir", str(tmp_path))
    assert result.returncode == 1
    assert "ends at" in result.stderr


def test_spiking_needs_currents_lowest_first(tmp_path):
    result = run("lif.datasheet", "spiking", "--currents", "100,20", "--stop-us", "140,400", "--dir", str(tmp_path))
    assert result.returncode == 2


# SUPPLY

def test_supply_post_gives_span_and_slope(tmp_path):
    for level, rate in ((1.62, 39.6e3), (1.80, 40.0e3), (1.98, 40.4e3)):
        write_train(tmp_path / f"supply_{level:.2f}.txt", rate, level, 0.9e-6, 400e-6)
    result = run("lif.datasheet", "supply", "--levels", "1.62,1.80,1.98", "--stop-us", "400",
                 "--after-us", "150", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["f_1p62_khz"] == pytest.approx(39.6, rel=1e-3)
    assert values["f_1p98_khz"] == pytest.approx(40.4, rel=1e-3)
    assert values["span_pct"] == pytest.approx(2.0, rel=0.01)
    assert values["slope_pct_per_v"] == pytest.approx(0.8e3 / 0.36 / 40e3 * 100, rel=0.01)


def test_supply_post_fails_on_a_missing_run(tmp_path):
    write_train(tmp_path / "supply_1.62.txt", 40e3, 1.62, 0.9e-6, 400e-6)
    result = run("lif.datasheet", "supply", "--levels", "1.62,1.80", "--stop-us", "400", "--dir", str(tmp_path))
    assert result.returncode == 1
    assert "no trace" in result.stderr


# JITTER

def test_white_noise_integrated_over_a_window():
    frequency = np.logspace(0, 9, 2000)
    density = np.full_like(frequency, 1e-13)
    period = 25e-6
    variance = datasheet.integrated_charge_variance(frequency, density, period)
    assert variance == pytest.approx(1e-26 * period / 2, rel=0.01)
    difference = datasheet.consecutive_difference_variance(frequency, density, period)
    assert difference == pytest.approx(1e-26 * period, rel=0.01)


def write_noise_folder(folder, current_density=1e-13, vth_density=1e-7, temp=27.0):
    write_spectrum(folder / "noise_mem.txt", current_density)
    write_spectrum(folder / "noise_vth.txt", vth_density, high=1e5)
    (folder / "run.log").write_text("vth_mv = 300\ninet_na = 20\ncmem_pf = 1.6\ncth_pf = 2.5\n")


def test_jitter_known_answer(tmp_path):
    write_noise_folder(tmp_path)
    result = run("lif.datasheet", "jitter", "--temp", "27", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    period = 1.6e-12 * 0.3 / 20e-9
    slope = 20e-9 / 1.6e-12
    kelvin = 300.15
    mem = math.sqrt(1e-26 * period / 2) / 20e-9
    vth = math.sqrt(1e-14 * (1e5 - 1) + BOLTZMANN * kelvin / 2.5e-12) / slope
    reset = math.sqrt(BOLTZMANN * kelvin / 1.6e-12) / slope
    assert values["period_us"] == pytest.approx(24.0)
    assert values["jitter_mem_ns"] == pytest.approx(mem * 1e9, rel=0.01)
    assert values["jitter_vth_ns"] == pytest.approx(vth * 1e9, rel=0.01)
    assert values["jitter_reset_ns"] == pytest.approx(reset * 1e9, rel=1e-4)
    assert values["jitter_ns"] == pytest.approx(math.sqrt(mem ** 2 + vth ** 2 + reset ** 2) * 1e9, rel=0.01)


def test_jitter_fails_without_a_figure(tmp_path):
    write_noise_folder(tmp_path)
    (tmp_path / "run.log").write_text("vth_mv = 300\ninet_na = 20\ncmem_pf = 1.6\n")
    result = run("lif.datasheet", "jitter", "--temp", "27", "--dir", str(tmp_path))
    assert result.returncode == 1
    assert "cth_pf" in result.stderr


def test_jitter_fails_on_a_garbled_spectrum(tmp_path):
    write_noise_folder(tmp_path)
    text = (tmp_path / "noise_mem.txt").read_text().splitlines()
    text[5] = " 1.2e+00  nan?"
    (tmp_path / "noise_mem.txt").write_text("\n".join(text) + "\n")
    result = run("lif.datasheet", "jitter", "--temp", "27", "--dir", str(tmp_path))
    assert result.returncode == 1


def test_jitter_fails_without_a_spectrum(tmp_path):
    write_noise_folder(tmp_path)
    (tmp_path / "noise_vth.txt").unlink()
    result = run("lif.datasheet", "jitter", "--temp", "27", "--dir", str(tmp_path))
    assert result.returncode == 1


# TEMPERATURE COEFFICIENT

CARD = """* made-up card in the form of the kit's
.model resbody r tc1 = {-1.0e-3-1e-6*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2e-6 tnom = 25
.model reshead r tc1 = -4e-4 tc2 = -1e-5 tnom = 25
"""
SHEET = ".param sw_sky130_fd_pr__res_xhigh_po_rs = {1000.0+corner_factor*200.0} + 0\n"


def test_card_coefficients_known_answer():
    coefficients = tempco.body_coefficients(CARD)
    assert coefficients == pytest.approx((-1e-3, -1e-6, 2e-6, 25.0))
    assert tempco.sheet_resistance(SHEET) == pytest.approx(1200.0)
    # tc1 = -2.2e-3 at 1200 Ohm/sq, 50 K above tnom
    assert tempco.resistance_ratio(coefficients, 1200.0, 75.0) == pytest.approx(1 - 0.11 + 0.005)
    assert tempco.resistance_ratio(coefficients, 1200.0, 0.0) == pytest.approx(1 + 0.055 + 0.00125)


def test_rate_correction_keeps_the_dead_time():
    assert tempco.corrected_rate(40e3, 0.9) == pytest.approx(40e3 / 0.9)
    assert tempco.corrected_rate(40e3, 0.9, dead=1e-6) == pytest.approx(1 / (0.9 * 24e-6 + 1e-6))


def test_garbled_card_fails():
    with pytest.raises(tempco.CardError):
        tempco.body_coefficients(CARD.replace("tc2 = 2e-6", "tc2 = x"))
    with pytest.raises(tempco.CardError):
        tempco.sheet_resistance("* nothing here\n")


def test_rates_read_from_the_spiking_logs(tmp_path):
    (tmp_path / "spiking.tt.post").write_text("f_100n_khz = 171\nf_20n_khz = 36.0\n")
    (tmp_path / "spiking.tt.log").write_text("t_dead_20n_us = 0.5\n")
    assert tempco.read_figure(tmp_path / "spiking.tt.post", "f_20n_khz") == pytest.approx(36.0)
    assert tempco.read_figure(tmp_path / "spiking.tt.log", "t_dead_20n_us") == pytest.approx(0.5)
    with pytest.raises(tempco.CardError):
        tempco.read_figure(tmp_path / "spiking.tt.log", "f_20n_khz")
    with pytest.raises(tempco.CardError):
        tempco.read_figure(tmp_path / "spiking.ss_cold.post", "f_20n_khz")


def test_missing_kit_fails(tmp_path):
    result = run("lif.tempco", "--pdk", str(tmp_path / "nokit"))
    assert result.returncode == 1
    assert "not found" in result.stderr


# PLOTS

def test_supply_log_needs_three_rates(tmp_path):
    (tmp_path / "supply.tt.post").write_text("f_1p62_khz = 36.1\nf_1p8_khz = 36.2\n")
    with pytest.raises(plots.LogError):
        plots.read_supply(tmp_path / "supply.tt.post")
    (tmp_path / "supply.tt.post").write_text("f_1p62_khz = 36.1\nf_1p8_khz = 36.2\nf_1p98_khz = 36.3\n")
    assert plots.read_supply(tmp_path / "supply.tt.post")[1] == (1.8, 36.2)


# MISMATCH WINDOW

def test_window_of_known_samples():
    mean, sigma, low, high = tempco.window([10.0, 20.0, 30.0])
    assert (mean, sigma, low, high) == pytest.approx((20.0, 10.0, -10.0, 50.0))
    mean, sigma, low, high = tempco.window([10.0, 20.0, 30.0], ratio=2.0)
    assert (mean, sigma) == pytest.approx((10.0, 5.0))


def test_window_keeps_the_dead_time_out_of_the_correction():
    # 1/f = 0.1 ms, of which 0.02 ms is dead time; doubling R_th doubles the other 0.08 ms only.
    mean, _, _, _ = tempco.window([10.0, 10.0], ratio=2.0, dead=0.02)
    assert mean == pytest.approx(1.0 / 0.18)


def write_sample(folder, name, text):
    run = folder / name
    run.mkdir()
    (run / "post.log").write_text(text)


def test_samples_are_grouped_by_corner(tmp_path):
    write_sample(tmp_path, "ff_hot_sample_2", "f_khz = 50.0\nmalformed = 0\n")
    write_sample(tmp_path, "ss_cold_sample_1", "f_khz = 28.0\n")
    write_sample(tmp_path, "ff_hot_sample_10", "f_khz = 48.0\n")
    write_sample(tmp_path, "ff_hot", "f_khz = 49.0\n")
    assert tempco.samples(tmp_path, "f_khz") == {"ff_hot": [50.0, 48.0], "ss_cold": [28.0]}


def test_garbled_samples_fail(tmp_path):
    with pytest.raises(tempco.CardError):
        tempco.samples(tmp_path / "none", "f_khz")
    with pytest.raises(tempco.CardError, match="no sample folders"):
        tempco.samples(tmp_path, "f_khz")
    write_sample(tmp_path, "ss_cold_sample_1", "f_khz = fast\n")
    with pytest.raises(tempco.CardError):
        tempco.samples(tmp_path, "f_khz")
    (tmp_path / "ss_cold_sample_1" / "post.log").write_text("malformed = 0\n")
    with pytest.raises(tempco.CardError):
        tempco.samples(tmp_path, "f_khz")
    with pytest.raises(tempco.CardError):
        tempco.window([30.0])
