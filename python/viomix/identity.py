import math
import re
import sys
from pathlib import Path

from viomix.gain import Parser

THERMAL_VOLTAGE = 0.025852  # kT/q at 27 C
DEVICE_LINE = re.compile(r"^\s*device\s+(.*)$")
AREA_LINE = re.compile(r"^\s*area\s+(.*)$")


def areas(path):
    """Area of every bipolar that ngspice's 'show q : area' printed, by instance path.

    The path drops the q. prefix, an enclosing xdut. and the kit's inner device name, which
    ngspice cuts short, so that a device has one key in viomix_top and in its blocks.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    found = {}
    devices = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = DEVICE_LINE.match(line)
        if match:
            devices = match.group(1).split()
            continue
        match = AREA_LINE.match(line)
        if match and devices is not None:
            values = match.group(1).split()
            if len(values) != len(devices):
                raise ValueError(f"{path}: line {number} has {len(values)} areas for "
                                 f"{len(devices)} devices")
            for device, value in zip(devices, values):
                key = re.sub(r"^q\.(xdut\.)?", "", device.lower())
                key = key.rsplit(".", 1)[0]
                if key in found:
                    raise ValueError(f"{path}: device {key} appears twice")
                found[key] = float(value)
            devices = None
    if not found:
        raise ValueError(f"{path}: no 'show q : area' table")
    return found


def vbe_differences(first, second, prefix="xcore."):
    """VBE difference at a fixed current, first less second, of every device under prefix."""
    one, other = areas(first), areas(second)
    keys = sorted(key for key in one if key.startswith(prefix))
    if not keys:
        raise ValueError(f"{first}: no device under {prefix}")
    missing = [key for key in keys if key not in other]
    extra = sorted(key for key in other if key.startswith(prefix) and key not in one)
    if missing or extra:
        raise ValueError(f"the runs hold different devices: {' '.join(missing + extra)}")
    return [(key, THERMAL_VOLTAGE * math.log(other[key] / one[key])) for key in keys]


def main(argv=None):
    parser = Parser(prog="python3 -m viomix.identity",
                    description="Compare the mismatch draws of two runs at one seed, device by "
                                "device, as VBE at a fixed current.")
    parser.add_argument("first", help="ngspice log with 'show q : area'")
    parser.add_argument("second", help="another such log")
    parser.add_argument("--prefix", default="xcore.", help="instance path to compare (default: xcore.)")
    arguments = parser.parse_args(argv)
    try:
        differences = vbe_differences(arguments.first, arguments.second, arguments.prefix)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, difference in differences:
        print(f"{key}  {1e6 * difference:+.3f} uV")
    worst = max(abs(difference) for _, difference in differences)
    print(f"devices = {len(differences)}")
    print(f"vbe_difference_max_uv = {1e6 * worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
