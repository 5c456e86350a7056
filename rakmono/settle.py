"""Settling of the output through the register, code 511 to 512 and back."""

import argparse
import math
import sys

import numpy as np

from rakmono.sweep import DataError, figure, mean_over, read_transient, rising_edges

CODES = (0, 1023, 511, 512, 511)
HOLD = 1e-6
HELD_BEFORE_EDGE = 1e-9
TAIL_AFTER = 1e-6
GLITCH_WINDOW = 25e-9
GLITCH_POINTS = 20


def settle_time(time, current, edge, end, final, band):
    """Return the time from edge to the last instant in (edge, end] where |current - final| > band."""
    inside = (time > edge) & (time <= end)
    times = time[inside]
    error = current[inside] - final
    outside = np.flatnonzero(np.abs(error) > band)
    if not outside.size:
        return 0.0

    last = outside[-1]
    if last == len(times) - 1:
        return times[last] - edge

    # crossing of the bound on the side the waveform left from
    bound = math.copysign(band, error[last])
    fraction = (error[last] - bound) / (error[last] - error[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last]) - edge


def glitch_charge(time, current, edge, final):
    """Return the net charge of (current - final) over the 25 ns after the clock edge, in coulombs.

    edge is the clock pin's 50 % crossing, and final the held 512 taken 1 ns before the next edge. The
    signed error is integrated by trapezoids through the simulator's own time points, so a dip and an
    overshoot cancel in proportion to their areas.
    """
    inside = np.count_nonzero((time > edge) & (time < edge + GLITCH_WINDOW))
    if inside < GLITCH_POINTS:
        raise DataError(f"{inside} time points in the {GLITCH_WINDOW * 1e9:g} ns after the 511 to 512 edge,"
                        f" expected at least {GLITCH_POINTS}")
    return mean_over(time, current - final, edge, edge + GLITCH_WINDOW) * GLITCH_WINDOW


def measure(time, current, clock):
    """Return the settle figures, with nan and a reason where a step did not happen."""
    edges = rising_edges(time, clock)
    if len(edges) != len(CODES):
        raise DataError(f"clock has {len(edges)} rising edges, expected {len(CODES)}")
    holds = np.diff(np.append(edges, time[-1]))
    if holds.min() < HOLD:
        index = int(np.argmin(holds))
        raise DataError(f"edge {index + 1} is held {holds[index] * 1e9:.1f} ns, expected at least 1 us")

    # held value of each code
    instants = np.append(edges[1:] - HELD_BEFORE_EDGE, time[-1])
    held = np.interp(instants, time, current)

    result = {"rise_lsb": math.nan, "fall_lsb": math.nan, "settle_ns": math.nan,
              "fall_settle_ns": math.nan, "drop_tail_lsb": math.nan, "glitch_pc": math.nan, "notes": []}
    lsb = (held[1] - held[0]) / 1023
    if lsb <= 0:
        result["notes"].append("code 1023 does not read above code 0, so there is no LSB")
        return result

    # what is left of the 1023 to 511 drop 1 us after it, against the held 511
    after_drop = np.interp(edges[2] + TAIL_AFTER, time, current)
    result["drop_tail_lsb"] = abs(after_drop - held[2]) / lsb

    result["rise_lsb"] = (held[3] - held[2]) / lsb
    result["fall_lsb"] = (held[3] - held[4]) / lsb
    if result["rise_lsb"] > 0.5:
        rise = settle_time(time, current, edges[3], instants[3], held[3], lsb)
        result["settle_ns"] = rise * 1e9
        result["glitch_pc"] = abs(glitch_charge(time, current, edges[3], held[3])) * 1e12
    else:
        result["notes"].append("code 512 does not read above code 511, so the register did not step up")
    if result["fall_lsb"] > 0.5:
        fall = settle_time(time, current, edges[4], instants[4], held[4], lsb)
        result["fall_settle_ns"] = fall * 1e9
    else:
        result["notes"].append("code 511 does not read below code 512, so the register did not step down")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("settle", help="wrdata file: time, output current, clock voltage")
    args = parser.parse_args(argv)

    try:
        time, current, clock = read_transient(args.settle, 3)
        result = measure(time, current, clock)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for note in result["notes"]:
        print(note)
    for name in ("rise_lsb", "fall_lsb", "settle_ns", "fall_settle_ns", "drop_tail_lsb", "glitch_pc"):
        figure(name, result[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
