import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
RATE = re.compile(r"^\s*f_(\d+p\d+)_khz\s*=\s*(\S+)\s*$", re.MULTILINE)


class LogError(RuntimeError):
    """A supply log that is missing or holds too few rates."""


def read_supply(path, least=3):
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no log")
    points = []
    for tag, value in RATE.findall(path.read_text(errors="replace")):
        try:
            points.append((float(tag.replace("p", ".")), float(value)))
        except ValueError:
            raise LogError(f"{path}: rate at {tag} is not a number: {value!r}") from None
    if len(points) < least:
        raise LogError(f"{path}: {len(points)} rates, expected at least {least}")
    return sorted(points)


def rate_against_supply(logs, output, reference=1.8):
    figure, (rate_axes, shift_axes) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.6))
    for corner, color in CORNERS.items():
        points = read_supply(Path(logs) / f"supply.{corner}.post")
        levels = [level for level, _ in points]
        rates = [rate for _, rate in points]
        base = dict(points).get(reference)
        if base is None:
            raise LogError(f"{corner}: no rate at {reference} V")
        rate_axes.plot(levels, rates, marker="o", markersize=3, color=color, label=corner)
        shift_axes.plot(levels, [100.0 * (rate / base - 1) for rate in rates], marker="o", markersize=3, color=color)

    rate_axes.set_ylabel("rate at 20 nA (kHz)")
    rate_axes.legend(fontsize=8, loc="center right")
    rate_axes.grid(alpha=0.3)
    rate_axes.set_title("Rate against supply, supply bench, extracted layout", fontsize=10)
    shift_axes.set_ylabel(f"change from {reference} V (%)")
    shift_axes.set_xlabel("VDD (V)")
    shift_axes.grid(alpha=0.3)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    plt.close(figure)


def shrink(path, colors=64):
    """Rewrite a PNG with an adaptive palette, in place."""
    from PIL import Image

    with Image.open(path) as image:
        reduced = image.convert("RGB").quantize(colors=colors)
    reduced.save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lif.plots")
    subcommands = parser.add_subparsers(dest="plot", required=True)
    supply = subcommands.add_parser("supply", help="rate against supply from the supply logs")
    supply.add_argument("logs", help="folder of the supply.CORNER.post logs")
    supply.add_argument("output", help="PNG to write")
    palette = subcommands.add_parser("shrink", help="rewrite a PNG with a small palette")
    palette.add_argument("png")
    palette.add_argument("--colors", type=int, default=64)
    args = parser.parse_args(argv)
    try:
        if args.plot == "shrink":
            shrink(args.png, args.colors)
        else:
            rate_against_supply(args.logs, args.output)
    except (LogError, OSError) as error:
        print(f"lif.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
