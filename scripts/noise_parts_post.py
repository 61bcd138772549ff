# ----------------------------------------------------------------------------
# noise_parts_post.py    Output noise at 2 MHz grouped by block
# ----------------------------------------------------------------------------
import math
import os
import re

import mixmeas

# device name inside the mixer, first match wins
GROUPS = [
    ("gm", r"\.xgm\.xm\d"),
    ("gm_pin_bias", r"\.xgm\.xr\d"),
    ("quad", r"\.xquad\.xms\d"),
    ("lo_pin_bias", r"\.xquad\.xr\d"),
    ("fold_source", r"\.xfold\.xmf\d"),
    ("cascode", r"\.xfold\.xmc\d"),
    ("trim_sink", r"\.xfold\.xmt\d"),
    ("load", r"\.xfold\.xrl\d"),
    ("sense", r"\.xfold\.xrs\d"),
    ("cmfb", r"\.xcmfb\."),
    ("bias", r"\.xbias\."),
]

DEVICE = re.compile(r"^onoise_(\S+?)\s*=\s*(\S+)$")
SUFFIX = re.compile(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|"
                    r"rjund|rjuns|rsource|rwell|thermal|1overf)$")
FLICKER = re.compile(r"^onoise_(\S+?)_(?:flicker|1overf)\s*=\s*(\S+)$")


def device_totals(path):
    """Output noise density of each device, from ngspice's per-device vectors."""
    if not os.path.isfile(path):
        raise mixmeas.MeasurementError(f"{path}: no such file")
    totals = {}
    total = None
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if line.startswith("onoise_spectrum"):
                total = number(path, line.split("=")[-1])
                continue
            match = DEVICE.match(line)
            if not match or SUFFIX.search(match.group(1)):
                continue
            totals[match.group(1)] = number(path, match.group(2))
    if total is None or not totals:
        raise mixmeas.MeasurementError(f"{path}: no noise figures")
    if not total > 0:
        raise mixmeas.MeasurementError(f"{path}: total noise {total} is not positive")
    return total, totals


def device_flicker(path):
    """Flicker part of each device's output noise density. PSP lists its
    flicker generator twice, so the lines of one device add in power."""
    if not os.path.isfile(path):
        raise mixmeas.MeasurementError(f"{path}: no such file")
    powers = {}
    with open(path) as handle:
        for line in handle:
            match = FLICKER.match(line.strip())
            if match:
                value = number(path, match.group(2))
                powers[match.group(1)] = powers.get(match.group(1), 0.0) + value ** 2
    return {device: math.sqrt(power) for device, power in powers.items()}


def number(path, text):
    try:
        value = float(text)
    except ValueError as error:
        raise mixmeas.MeasurementError(f"{path}: {error}") from error
    if not math.isfinite(value):
        raise mixmeas.MeasurementError(f"{path}: {text.strip()} is not a number")
    return value


def group_totals(totals):
    powers = {name: 0.0 for name, _ in GROUPS}
    powers["other"] = 0.0
    for device, density in totals.items():
        name = next((name for name, pattern in GROUPS if re.search(pattern, device)), "other")
        powers[name] += density ** 2
    return {name: math.sqrt(power) for name, power in powers.items()}


def checked_groups(path):
    """Total, device and block densities of one noise run, refused where
    the blocks do not add up to the total within 5 %."""
    total, totals = device_totals(path)
    grouped = group_totals(totals)
    summed = math.sqrt(sum(value ** 2 for value in grouped.values()))
    if abs(summed - total) > 0.05 * total:
        raise mixmeas.MeasurementError(
            f"{path}: device noise sums to {summed:.3e}, total is {total:.3e}")
    return total, totals, grouped


def short_name(device):
    """xdut.xcore.xgm.xm1 and its model suffix become xgm_xm1."""
    parts = device.split(".")
    if len(parts) >= 4 and parts[0] in ("n", "r") and parts[1] == "xdut":
        parts = parts[3:-1] if parts[0] == "n" else parts[3:]
    return "_".join(parts)


def main():
    folder = mixmeas.run_dir()
    for state in ("steered", "balanced"):
        total, totals, grouped = checked_groups(os.path.join(folder, f"noise_{state}.txt"))
        print(f"out_{state}_nv = {total * 1e9:.4g}")
        for name, value in grouped.items():
            print(f"out_{state}_{name}_nv = {value * 1e9:.4g}")

        # devices above 1 % of the total, by name
        for device, value in sorted(totals.items()):
            if value >= 0.01 * total:
                print(f"dev_{state}_{short_name(device)}_nv = {value * 1e9:.4g}")


if __name__ == "__main__":
    mixmeas.entry(main, "noise_parts_post")
