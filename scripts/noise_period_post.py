# ----------------------------------------------------------------------------
# noise_period_post.py    Output noise by block over the LO period
# ----------------------------------------------------------------------------
import math
import os

import mixmeas
import noise_parts_post

STATES = 32
SOLVED = STATES // 2 + 1


def solved_state(index):
    """Solved state, 0 to 16, that holds the LO voltage of state index of
    the period; state 32-k mirrors state k."""
    if not 0 <= index < STATES:
        raise mixmeas.MeasurementError(f"state {index} is outside the period")
    return index if index < SOLVED else STATES - index


def period_mean(values):
    """Mean noise power over the 32 states of the densities of states 0 to 16."""
    if len(values) != SOLVED:
        raise mixmeas.MeasurementError(f"expected {SOLVED} states, found {len(values)}")
    return sum(values[solved_state(index)] ** 2 for index in range(STATES)) / STATES


def read_state(path):
    """Total, device, block and block flicker densities of one state."""
    total, devices, blocks = noise_parts_post.checked_groups(path)
    flicker = noise_parts_post.group_totals(noise_parts_post.device_flicker(path))
    return total, devices, blocks, flicker


def period_figures(runs):
    """Period-averaged densities of the total, each block, each device and
    each block's flicker part, from read_state of states 0 to 16."""
    devices = set(runs[0][1])
    if any(set(run[1]) != devices for run in runs):
        raise mixmeas.MeasurementError("the states do not list the same devices")
    total = math.sqrt(period_mean([run[0] for run in runs]))
    blocks = {name: math.sqrt(period_mean([run[2][name] for run in runs]))
              for name in runs[0][2]}
    each = {device: math.sqrt(period_mean([run[1][device] for run in runs]))
            for device in sorted(devices)}
    flicker = {name: math.sqrt(period_mean([run[3][name] for run in runs]))
               for name in runs[0][3]}
    return total, blocks, each, flicker


def main():
    folder = mixmeas.run_dir()
    runs = [read_state(os.path.join(folder, f"noise_state_{state}.txt"))
            for state in range(SOLVED)]
    total, blocks, each, flicker = period_figures(runs)

    print(f"note: output noise at the IF pins, mean power over {STATES} static LO states")
    print(f"out_nv = {total * 1e9:.5g}")
    for name, value in blocks.items():
        print(f"out_{name}_nv = {value * 1e9:.4g}")
        print(f"share_{name}_pct = {100 * (value / total) ** 2:.4g}")

    # flicker part of the total and of each block above 1 % of it
    flicker_power = sum(value ** 2 for value in flicker.values())
    print(f"flicker_pct = {100 * flicker_power / total ** 2:.4g}")
    for name, value in blocks.items():
        if value ** 2 >= 0.01 * total ** 2:
            print(f"flicker_{name}_pct = {100 * (flicker[name] / value) ** 2:.4g}")

    # devices above 1 % of the total, by name
    for device, value in each.items():
        if value >= 0.01 * total:
            print(f"dev_{noise_parts_post.short_name(device)}_nv = {value * 1e9:.4g}")


if __name__ == "__main__":
    mixmeas.entry(main, "noise_period_post")
