import argparse
import os
import re
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

MIM = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$", re.IGNORECASE)
CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)
VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


class NetlistError(RuntimeError):
    """A netlist that cannot be read or does not hold what the removal needs."""


def farads(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"not a capacitance: {text!r}")
    try:
        return float(match.group(1)) * SCALE[match.group(2).lower()]
    except ValueError:
        raise NetlistError(f"not a capacitance: {text!r}") from None


def squares(lines):
    """Every MIM device as (top, bottom, w, l), in um."""
    found = []
    for line in lines:
        match = MIM.match(line.strip())
        if not match:
            continue
        sizes = {key.lower(): float(value) for key, value in SIZE.findall(match.group(3))}
        if "w" not in sizes or "l" not in sizes:
            raise NetlistError(f"MIM without w and l: {line.strip()!r}")
        found.append((match.group(1), match.group(2), sizes["w"], sizes["l"]))
    return found


# MAGIC'S COUNT FOR ONE SQUARE
# A lone generated square is extracted as the device plus a capacitor between its own plates,
# which is the count that the removal takes out again.

MEASURE_SCRIPT = """load mimsquare -force
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 square w {w} l {l}
select top cell
extract do local
extract all
ext2spice cthresh 0
ext2spice
quit -noprompt
"""


def measure(w, l, rcfile):
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "measure.tcl"
        script.write_text(MEASURE_SCRIPT.format(w=w, l=l))
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, str(script)], cwd=folder,
                       stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, check=True)
        netlist = Path(folder) / "mimsquare.spice"
        if not netlist.is_file():
            raise NetlistError(f"Magic wrote no netlist for a {w} x {l} um square")
        lines = netlist.read_text().splitlines()
    plates = squares(lines)
    if len(plates) != 1:
        raise NetlistError(f"expected one MIM in the {w} x {l} um square, found {len(plates)}")
    top, bottom = plates[0][:2]
    for line in lines:
        match = CAPACITOR.match(line.strip())
        if match and {match.group(2), match.group(3)} == {top, bottom}:
            return farads(match.group(4))
    raise NetlistError(f"no capacitor between the plates of a {w} x {l} um square")


# REMOVAL

def strip(lines, coupling):
    """Take each square's own plate coupling out of the capacitor between its two nets.

    coupling maps (w, l) to farads. Returns the new lines and the farads removed per net pair.
    """
    removal = defaultdict(float)
    for top, bottom, w, l in squares(lines):
        if (w, l) not in coupling:
            raise NetlistError(f"no plate coupling known for a {w:g} x {l:g} um square")
        removal[frozenset((top, bottom))] += coupling[(w, l)]

    done = set()
    result = []
    for line in lines:
        match = CAPACITOR.match(line.strip())
        pair = frozenset((match.group(2), match.group(3))) if match else None
        if pair is None or pair not in removal:
            result.append(line)
            continue
        if pair in done:
            raise NetlistError(f"two capacitors between {' and '.join(sorted(pair))}")
        left = farads(match.group(4)) - removal[pair]
        if left < 0:
            raise NetlistError(f"{' and '.join(sorted(pair))}: {farads(match.group(4)):.4g} F is less than "
                               f"the {removal[pair]:.4g} F to remove")
        done.add(pair)
        result.append(f"{match.group(1)} {match.group(2)} {match.group(3)} {left:.6g}{match.group(5)}")

    missing = set(removal) - done
    if missing:
        raise NetlistError("no capacitor between " + ", ".join(" and ".join(sorted(pair)) for pair in missing))
    return result, dict(removal)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lif.mimcap")
    parser.add_argument("netlist", help="Magic's extracted netlist")
    parser.add_argument("output")
    parser.add_argument("--rcfile", default=os.path.join(os.environ.get("PDK_ROOT", ""),
                                                         "sky130A/libs.tech/magic/sky130A.magicrc"))
    args = parser.parse_args(argv)

    try:
        path = Path(args.netlist)
        if not path.is_file():
            raise NetlistError(f"{path}: no netlist")
        lines = path.read_text().splitlines()
        sizes = sorted({(w, l) for _, _, w, l in squares(lines)})
        if not sizes:
            raise NetlistError(f"{path}: no MIM device")
        coupling = {size: measure(*size, args.rcfile) for size in sizes}
        result, removal = strip(lines, coupling)
    except (NetlistError, subprocess.CalledProcessError) as error:
        print(f"lif.mimcap: {error}", file=sys.stderr)
        return 1

    for (w, l), value in coupling.items():
        print(f"square {w:g} x {l:g} um: {value * 1e15:.3f} fF between its plates")
    for pair, value in sorted(removal.items(), key=lambda item: sorted(item[0])):
        print(f"removed {value * 1e15:.3f} fF between {' and '.join(sorted(pair))}")
    Path(args.output).write_text("\n".join(result) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
