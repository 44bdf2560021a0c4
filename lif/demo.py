import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from lif import spikes

COLUMNS = ["time", "v(spike)", "v(vdd)", "v(xdut.mem)"]


def plot(trace, output, title, window):
    time = trace["time"] * 1e6
    shown = (time >= window[0]) & (time <= window[1])

    figure, (membrane, spike) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2))
    membrane.plot(time[shown], trace["v(xdut.mem)"][shown] * 1e3, color="tab:blue", linewidth=1)
    membrane.set_ylabel("MEM (mV)")
    membrane.grid(alpha=0.3)
    spike.plot(time[shown], trace["v(spike)"][shown], color="tab:red", linewidth=1)
    spike.plot(time[shown], trace["v(vdd)"][shown], color="0.6", linewidth=0.8, linestyle="--", label="VDD")
    spike.set_ylabel("SPIKE (V)")
    spike.set_xlabel("time (us)")
    spike.legend(loc="upper right", fontsize=8)
    spike.grid(alpha=0.3)
    membrane.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lif.demo")
    parser.add_argument("trace", help="spike.txt of a spike bench run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Power-up at 20 nA, typical corner, extracted layout")
    parser.add_argument("--from-us", type=float, default=0.0)
    parser.add_argument("--to-us", type=float, default=200.0)
    args = parser.parse_args(argv)

    try:
        trace = spikes.read_trace(args.trace, COLUMNS)
    except spikes.TraceError as error:
        print(f"lif.demo: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    plot(trace, args.output, args.title, (args.from_us, args.to_us))
    return 0


if __name__ == "__main__":
    sys.exit(main())
