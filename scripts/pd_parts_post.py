# ----------------------------------------------------------------------------
# pd_parts_post.py    Power-down current from vdd by device
# ----------------------------------------------------------------------------
import os

import mixmeas

# the window of pd.sp's own measure
START = 1e-6
STOP = 2e-6

# the devices must account for the supply current within this share
TOLERANCE = 0.03


def read_named_table(path):
    """Columns of a wrdata file written with one scale and a header of
    vector names, as a dict of the names."""
    if not os.path.isfile(path):
        raise mixmeas.MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        names = handle.readline().split()
    if len(names) < 3 or len(set(names)) != len(names):
        raise mixmeas.MeasurementError(f"{path}: expected a header of distinct names")
    table = mixmeas.load_table(path, len(names), skip=1)
    return {name: table[:, index] for index, name in enumerate(names)}


def split(columns):
    """Mean supply current and mean current of each device over the window."""
    if "total" not in columns:
        raise mixmeas.MeasurementError("no column of the supply current")
    time = columns["time"]
    if time[-1] < STOP * (1 - 1e-6):
        raise mixmeas.MeasurementError(f"the run ends at {time[-1]:.4g} s, before {STOP:.4g} s")
    names = [name for name in columns if name not in ("time", "total")]
    selected = mixmeas.select(time, START, STOP, *(columns[name] for name in ["total"] + names))
    means = [mixmeas.time_mean(selected[0], signal) for signal in selected[1:]]
    total = means[0]
    if not total > 0:
        raise mixmeas.MeasurementError(f"supply current {total:.3e} A is not positive")
    devices = dict(zip(names, means[1:]))
    summed = sum(devices.values())
    if abs(summed - total) > TOLERANCE * total:
        raise mixmeas.MeasurementError(
            f"devices draw {summed:.4e} A, the supply {total:.4e} A")
    return total, devices


def main():
    folder = mixmeas.run_dir()
    total, devices = split(read_named_table(os.path.join(folder, "pd_parts.txt")))
    summed = sum(devices.values())

    print(f"i_pd_ua = {total * 1e6:.5g}")
    print(f"parts_ua = {summed * 1e6:.5g}")
    print(f"parts_pct = {100 * summed / total:.5g}")

    # blocks, then devices above 1 % of the supply current, largest first
    for block in sorted({name.split("_")[0] for name in devices}):
        current = sum(value for name, value in devices.items() if name.startswith(block + "_"))
        print(f"block_{block}_na = {current * 1e9:.4g}")
    for name, value in sorted(devices.items(), key=lambda item: -item[1]):
        if value >= 0.01 * total:
            print(f"dev_{name}_na = {value * 1e9:.4g}")


if __name__ == "__main__":
    mixmeas.entry(main, "pd_parts_post")
