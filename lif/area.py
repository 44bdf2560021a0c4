import argparse
import re
import sys
from pathlib import Path

# Footprint of one device, in um, around its drawn W and L: contacts, enclosure and spacing.
MOS_MARGIN = (1.0, 1.0)
MIM_MARGIN = (1.5, 1.5)
RES_MARGIN = (1.0, 2.0)

# Wells, guard rings and hand routing roughly double the sum of the device footprints.
ROUTING_FACTOR = 2.0

DEVICES = {
    "sky130_fd_pr__nfet_01v8": MOS_MARGIN,
    "sky130_fd_pr__pfet_01v8": MOS_MARGIN,
    "sky130_fd_pr__cap_mim_m3_1": MIM_MARGIN,
    "sky130_fd_pr__res_xhigh_po": RES_MARGIN,
}


class AreaError(Exception):
    pass


def _value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u)?", text)
    if not match:
        raise AreaError(f"cannot read the size {text!r}")
    return float(match.group(1))


def device_area(line):
    fields = line.split(";")[0].split()
    model = next((field for field in fields if field in DEVICES), None)
    if model is None:
        return None
    sizes = dict(field.split("=", 1) for field in fields if "=" in field)
    if "w" not in sizes or "l" not in sizes:
        raise AreaError(f"no w or l on: {line.strip()}")
    margin_w, margin_l = DEVICES[model]
    return model, (_value(sizes["w"]) + margin_w) * (_value(sizes["l"]) + margin_l)


def cell_area(path):
    totals = {}
    for line in Path(path).read_text().splitlines():
        if not line.upper().startswith("X"):
            continue
        found = device_area(line)
        if found is None:
            continue
        model, area = found
        totals[model] = totals.get(model, 0.0) + area
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lif.area")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    grand = 0.0
    try:
        for path in args.cells:
            totals = cell_area(path)
            if not totals:
                raise AreaError(f"{path}: no kit device found")
            devices = sum(totals.values())
            grand += devices
            print(f"{Path(path).stem}_um2 = {devices:.0f}")
    except (AreaError, OSError) as error:
        print(f"lif.area: {error}", file=sys.stderr)
        return 1
    print(f"devices_um2 = {grand:.0f}")
    print(f"estimate_mm2 = {grand * ROUTING_FACTOR * 1e-6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
