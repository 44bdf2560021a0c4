import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

MODELS = "libs.tech/combined/continuous/models_resistors.spice"
SHEETS = {"nom": "parameters_res_nom.spice", "high": "parameters_res_high.spice", "low": "parameters_res_low.spice"}
SHEET_PARAMETER = "sw_sky130_fd_pr__res_xhigh_po_rs"
CORNER_FACTOR = 1.0        # the corner headers that signoff writes set corner_factor=1

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BODY = re.compile(
    r"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{\s*(?P<base>" + NUMBER + r")\s*(?P<sign>[-+])\s*(?P<scale>" + NUMBER
    + r")\s*\*\s*" + SHEET_PARAMETER + r"\s*\}\s+tc2\s*=\s*(?P<tc2>" + NUMBER + r")\s+tnom\s*=\s*(?P<tnom>" + NUMBER + r")\s*$",
    re.MULTILINE)
SHEET = re.compile(
    r"^\.param\s+" + SHEET_PARAMETER + r"\s*=\s*\{\s*(?P<nominal>" + NUMBER + r")\s*\+\s*corner_factor\s*\*\s*(?P<step>"
    + NUMBER + r")\s*\}", re.MULTILINE)
FIGURE = r"^\s*{}\s*=\s*(\S+)\s*$"


class CardError(RuntimeError):
    """A model card or a figure that cannot be read."""


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise CardError(f"{path}: not found")
    return path.read_text(errors="replace")


def body_coefficients(models_text):
    """tc1 = base + scale R_sheet, tc2 and tnom of the body of res_xhigh_po."""
    matches = list(BODY.finditer(models_text))
    if len(matches) != 1:
        raise CardError(f"expected one resbody card of res_xhigh_po, found {len(matches)}")
    match = matches[0]
    scale = float(match["scale"]) * (-1 if match["sign"] == "-" else 1)
    return float(match["base"]), scale, float(match["tc2"]), float(match["tnom"])


def sheet_resistance(parameters_text):
    matches = list(SHEET.finditer(parameters_text))
    if len(matches) != 1:
        raise CardError(f"expected one {SHEET_PARAMETER}, found {len(matches)}")
    return float(matches[0]["nominal"]) + CORNER_FACTOR * float(matches[0]["step"])


def resistance_ratio(coefficients, sheet, temp):
    """Resistance in silicon over the simulated one, which is the card's value at tnom."""
    base, scale, tc2, tnom = coefficients
    tc1 = base + scale * sheet
    delta = temp - tnom
    return 1.0 + tc1 * delta + tc2 * delta ** 2


def corrected_rate(rate, ratio, dead=0.0):
    """Rate once V_TH, and so the integration time, scales by ratio. The dead time does not."""
    if rate <= 0:
        raise CardError("the rate must be positive")
    return 1.0 / (ratio * (1.0 / rate - dead) + dead)


def read_figure(path, name):
    """The last 'name = number' line of a log."""
    matches = re.findall(FIGURE.format(re.escape(name)), _read(path), re.MULTILINE)
    if not matches:
        raise CardError(f"{path}: no {name}")
    try:
        return float(matches[-1])
    except ValueError:
        raise CardError(f"{path}: {name} is not a number") from None


def samples(folder, name):
    """The figure of each mismatch sample by corner, from the run folders CORNER_sample_N that
    signoff sim leaves for a bench, each with the post script's log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CardError(f"{folder}: no run folder")
    found = {}
    for run in sorted(folder.iterdir(), key=lambda path: path.name):
        match = re.fullmatch(r"(?P<corner>.+)_sample_(?P<index>\d+)", run.name)
        if not match or not run.is_dir():
            continue
        found.setdefault(match["corner"], {})[int(match["index"])] = read_figure(run / "post.log", name)
    if not found:
        raise CardError(f"{folder}: no sample folders")
    return {corner: [values[index] for index in sorted(values)] for corner, values in found.items()}


def window(rates, ratio=1.0, dead=0.0):
    """Mean, sigma and the mean less and plus three sigma of the corrected rates."""
    if len(rates) < 2:
        raise CardError("a window needs at least two samples")
    corrected = [corrected_rate(rate, ratio, dead) for rate in rates]
    mean = sum(corrected) / len(corrected)
    sigma = math.sqrt(sum((rate - mean) ** 2 for rate in corrected) / (len(corrected) - 1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def corners(limits_path):
    with open(limits_path, "rb") as handle:
        table = tomllib.load(handle)
    found = [(corner["name"], corner.get("res", "nom"), float(corner["temp"])) for corner in table.get("corner", [])]
    if not found:
        raise CardError(f"{limits_path}: no corners")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lif.tempco")
    parser.add_argument("--pdk", default=os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A"))
    parser.add_argument("--limits", default="signoff/lif.limits.toml")
    parser.add_argument("--rates", help="folder of the spiking logs of each corner, whose rate at 20 nA is corrected too")
    parser.add_argument("--samples", help="run folder of a mismatch run of the rate bench (spec/rate), whose window is given too")
    parser.add_argument("--figure", default="f_khz", help="figure of each sample, in kHz")
    parser.add_argument("--dead-us", type=float, default=0.0, help="dead time kept out of the correction of the samples")
    args = parser.parse_args(argv)

    try:
        pdk = Path(args.pdk)
        coefficients = body_coefficients(_read(pdk / MODELS))
        sheets = {name: sheet_resistance(_read(pdk / Path(MODELS).parent / file)) for name, file in SHEETS.items()}
        base, scale, tc2, tnom = coefficients
        print(f"tc1_base = {base:g}")
        print(f"tc1_per_ohm = {scale:g}")
        print(f"tc2 = {tc2:g}")
        print(f"tnom_c = {tnom:g}")

        cases = [(f"nom_{temp:g}c", "nom", temp) for temp in (0.0, 27.0, 70.0)] + corners(args.limits)
        sampled = samples(args.samples, args.figure) if args.samples else {}
        for name, sheet_name, temp in cases:
            if sheet_name not in sheets:
                raise CardError(f"{name}: no sheet resistance for res = {sheet_name!r}")
            sheet = sheets[sheet_name]
            ratio = resistance_ratio(coefficients, sheet, temp)
            print(f"{name}_sheet_ohm = {sheet:g}")
            print(f"{name}_tc1 = {base + scale * sheet:.6g}")
            print(f"{name}_r_ratio = {ratio:.5f}")
            print(f"{name}_rate_factor = {1.0 / ratio:.5f}")
            if args.rates and not name.startswith("nom_"):
                rate = read_figure(Path(args.rates) / f"spiking.{name}.post", "f_20n_khz") * 1e3
                dead = read_figure(Path(args.rates) / f"spiking.{name}.log", "t_dead_20n_us") * 1e-6
                print(f"{name}_f_sim_khz = {rate * 1e-3:.5g}")
                print(f"{name}_f_silicon_khz = {corrected_rate(rate, ratio, dead) * 1e-3:.5g}")
            if args.samples:
                found = sampled.pop(name, None)
                if found is None:
                    continue
                dead = args.dead_us * 1e-3
                for label, factor in (("sim", 1.0), ("silicon", ratio)):
                    mean, sigma, low, high = window(found, factor, dead)
                    print(f"{name}_{label}_samples = {len(found)}")
                    print(f"{name}_{label}_mean_khz = {mean:.5g}")
                    print(f"{name}_{label}_sigma_pct = {100 * sigma / mean:.4g}")
                    print(f"{name}_{label}_low_3sigma_khz = {low:.5g}")
                    print(f"{name}_{label}_high_3sigma_khz = {high:.5g}")
                    print(f"{name}_{label}_lowest_khz = {min(corrected_rate(rate, factor, dead) for rate in found):.5g}")
                    print(f"{name}_{label}_highest_khz = {max(corrected_rate(rate, factor, dead) for rate in found):.5g}")
        if sampled:
            raise CardError(f"{args.samples}: samples at corners with no card: {', '.join(sorted(sampled))}")
    except (CardError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"lif.tempco: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
