"""Register-driven ramp of codes 480 to 543 at 20 MHz against the static sweep."""

import argparse
import sys

import numpy as np

from rakmono.sweep import DataError, figure, mean_over, read_sweep, read_transient, rising_edges

FIRST = 479
LAST = 543
PERIOD = 50e-9
HOLD = 1e-6
LAND_BEFORE_EDGE = 0.5e-9


def measure(time, output, supply, dump, clock, static):
    """Return the ramp figures from the transient columns and the static currents of 479..543."""
    edges = rising_edges(time, clock)
    count = LAST - FIRST + 1
    if len(edges) != count:
        raise DataError(f"clock has {len(edges)} rising edges, expected {count}")
    if edges[1] - edges[0] < HOLD:
        raise DataError(f"edge 1 is held {(edges[1] - edges[0]) * 1e9:.1f} ns, expected at least 1 us")
    spacing = np.diff(edges[1:])
    off = np.flatnonzero(np.abs(spacing - PERIOD) > 0.01 * PERIOD)
    if off.size:
        edge = off[0] + 2
        raise DataError(f"edges {edge} to {edge + 1} are {spacing[off[0]] * 1e9:.2f} ns apart, expected 50 ns")
    stop = edges[-1] + PERIOD
    if time[-1] < stop - 1e-12:
        raise DataError(f"transient ends {(stop - time[-1]) * 1e9:.1f} ns before code 543 lands")

    # landed value of each code
    instants = np.append(edges[1:], stop) - LAND_BEFORE_EDGE
    landed = np.interp(instants, time, output)

    lsb = (static[-1] - static[0]) / (count - 1)
    if lsb <= 0:
        raise DataError("static code-543 current does not exceed code-479 current, so there is no LSB")
    step = np.diff(landed) / lsb
    error = np.abs(landed - static) / lsb
    overhead = mean_over(time, supply - output - dump, edges[1], stop)

    return {
        "min_step_lsb": step.min(),
        "worst_step_code": FIRST + 1 + int(np.argmin(step)),
        "max_land_error_lsb": error.max(),
        "worst_land_code": FIRST + int(np.argmax(error)),
        "overhead_ua": overhead * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ramp", help="wrdata file: time, output, supply and dump currents, clock voltage")
    parser.add_argument("static", help="wrdata file: code, output current for codes 479 to 543")
    args = parser.parse_args(argv)

    try:
        time, output, supply, dump, clock = read_transient(args.ramp, 5)
        _, static = read_sweep(args.static, 2, FIRST, LAST)
        result = measure(time, output, supply, dump, clock, static)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in ("min_step_lsb", "worst_step_code", "max_land_error_lsb", "worst_land_code", "overhead_ua"):
        figure(name, result[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
