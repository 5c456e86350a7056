"""Settling of the code-1023 current after a range change, against each range's operating point."""

import argparse
import math
import sys

import numpy as np

from rakmono.settle import settle_time
from rakmono.sweep import DataError, read_columns, read_transient, report, rising_edges

TOP = 1023
# first edge loads code 1023 in range 0, the second changes to range 1, the third back to range 0
RANGES = (0, 1, 0)
LIMIT = 10e-6
HELD_BEFORE_EDGE = 1e-9
NAMES = ("to_range1_settle_us", "to_range0_settle_us", "to_range1_error_lsb", "to_range0_error_lsb",
         "to_range1_land_lsb", "to_range0_land_lsb", "lsb0_na", "lsb1_na")


def read_static(path):
    """Return (code-0 current, code-1023 current) of a two-point DC sweep over codes 0 and 1023."""
    code, current = read_columns(path, 2, rows=2)
    if abs(code[0]) > 1e-6 or abs(code[1] - TOP) > 1e-6:
        raise DataError(f"{path}: codes {code[0]:g} and {code[1]:g}, expected 0 and {TOP}")
    if current[1] <= current[0]:
        raise DataError(f"{path}: code {TOP} does not read above code 0, so there is no LSB")
    return current[0], current[1]


def measure(time, current, clock, statics):
    """Return the figures of both range changes. statics maps each range to its (code 0, code 1023) currents."""
    edges = rising_edges(time, clock)
    if len(edges) != len(RANGES):
        raise DataError(f"clock has {len(edges)} rising edges, expected {len(RANGES)}")
    stops = np.append(edges[1:], time[-1])
    for edge, stop in zip(edges[1:], stops[1:]):
        if stop - edge < LIMIT:
            raise DataError(f"the edge at {edge * 1e6:.3f} us is followed by {(stop - edge) * 1e6:.3f} us, "
                            f"expected at least {LIMIT * 1e6:g}")

    result = dict.fromkeys(NAMES, math.nan)
    result["notes"] = []
    lsb = {rng: (statics[rng][1] - statics[rng][0]) / TOP for rng in statics}
    result["lsb0_na"], result["lsb1_na"] = lsb[0] * 1e9, lsb[1] * 1e9

    for index in (1, 2):
        new, edge, stop = RANGES[index], edges[index], stops[index]
        target = statics[new][1]
        old = np.interp(edge - HELD_BEFORE_EDGE, time, current)

        # the change must move the current by more than half the distance between the ranges' values
        gap = abs(statics[1][1] - statics[0][1])
        if abs(old - target) < 0.5 * gap:
            result["notes"].append(f"before the change to range {new} the output already sat within half "
                                   f"the ranges' difference of range {new}'s value, so range did not change")
            continue
        name = f"to_range{new}"
        result[f"{name}_settle_us"] = settle_time(time, current, edge, stop, target, lsb[new]) * 1e6
        result[f"{name}_error_lsb"] = abs(np.interp(edge + LIMIT, time, current) - target) / lsb[new]
        result[f"{name}_land_lsb"] = abs(np.interp(stop - HELD_BEFORE_EDGE, time, current) - target) / lsb[new]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("transient", help="wrdata file: time, output current, clock voltage")
    parser.add_argument("static0", help="wrdata file: codes 0 and 1023 and their currents in range 0")
    parser.add_argument("static1", help="the same in range 1")
    args = parser.parse_args(argv)

    try:
        time, current, clock = read_transient(args.transient, 3)
        statics = {0: read_static(args.static0), 1: read_static(args.static1)}
        result = measure(time, current, clock, statics)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    report(result, NAMES)
    return 0


if __name__ == "__main__":
    sys.exit(main())
