"""Settling of the output through the register: large steps, the drop to 511, and the carries 511/512 and 31/32."""

import argparse
import math
import sys

import numpy as np

from rakmono.sweep import DataError, mean_over, read_transient, report, rising_edges

CODES = (0, 1023, 511, 512, 511, 31, 32, 31, 1023, 0)
# tag of the step at each edge after the first
TAGS = ("up_0_1023", "drop_1023_511", "rise_511_512", "fall_512_511", "down_511_31", "rise_31_32", "fall_32_31",
        "up_31_1023", "down_1023_0")
LARGE_UP, DROP, LARGE_DOWN = 1, 2, 9

HOLD = 1e-6
# Most codes are held for exactly 1 us, and the clock's crossings move by a fraction of a picosecond from edge
# to edge with the time step, so a hold is accepted down to 1 ns short of its length.
HOLD_SLACK = 1e-9
# a tail is read 1 us after its edge, so its edge must be held long enough to give a final value after that
TAIL_AFTER = 1e-6
TAIL_HOLD = 2e-6
HELD_BEFORE_EDGE = 1e-9

GLITCH_WINDOW = 25e-9
GLITCH_POINTS = 20
# the margin is read from 25 ns after the carry's edge to the next; a 10 ns maximum step gives about 97
MARGIN_START = 25e-9
MARGIN_POINTS = 50
PEAK_POINTS = 50

# prefix, rise and fall edge, and the names of their settle times
CARRIES = (("", 3, 4, "settle_ns", "carry_fall_settle_ns"),
           ("div_", 6, 7, "div_settle_ns", "div_fall_settle_ns"))
CARRY_FIGURES = ("{prefix}rise_margin_lsb", "{prefix}fall_margin_lsb", "{prefix}rise_backward_lsb",
                 "{prefix}fall_backward_lsb", "{prefix}rise_glitch_pc", "{prefix}fall_glitch_pc",
                 "vbc_{prefix}rise_mv", "vbc_{prefix}fall_mv")

NAMES = (
    "rise_lsb", "fall_lsb", "settle_ns", "carry_fall_settle_ns",
    *(name.format(prefix="") for name in CARRY_FIGURES),
    "div_rise_lsb", "div_fall_lsb", "div_settle_ns", "div_fall_settle_ns",
    *(name.format(prefix="div_") for name in CARRY_FIGURES),
    "fall_settle_ns", "carry_margin_lsb",
    "large_up_settle_ns", "large_down_settle_ns", "large_settle_ns", "large_up_tail_lsb", "large_down_tail_lsb",
    "vbc_large_up_mv", "vbc_large_down_mv",
    "drop_settle_ns", "drop_tail_lsb", "vbc_drop_mv",
    *(f"{figure}_{tag}" for tag in TAGS for figure in ("overshoot_pct", "charge_pc", "peak_fs")),
    "overshoot_pct", "step_charge_pc", "peak_fs",
)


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


def window_points(time, value, start, stop, points=0, what=""):
    """Return the times and values of the waveform over [start, stop], its ends interpolated.

    With points, a window holding fewer of the simulator's own points than that raises DataError, since
    an extreme or an area read through so few points would be the interpolation's, not the circuit's.
    """
    inside = (time > start) & (time < stop)
    count = np.count_nonzero(inside)
    if count < points:
        raise DataError(f"{count} time points in {what}, expected at least {points}")
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))


def window(time, value, start, stop, points=0, what=""):
    """Return the values of the waveform over [start, stop], as window_points does."""
    return window_points(time, value, start, stop, points, what)[1]


def glitch_charge(time, current, edge, final, step):
    """Return the net charge of (current - final) over the 25 ns after the clock edge, in coulombs.

    edge is the clock pin's 50 % crossing, and final the new code's held value, taken 1 ns before the next
    edge. The signed error is integrated by trapezoids through the simulator's own time points, so a dip
    and an overshoot cancel in proportion to their areas.
    """
    window(time, current, edge, edge + GLITCH_WINDOW, GLITCH_POINTS,
           f"the {GLITCH_WINDOW * 1e9:g} ns after the {step} edge")
    return mean_over(time, current - final, edge, edge + GLITCH_WINDOW) * GLITCH_WINDOW


def area_above(grid, values):
    """Return the integral of max(0, values) along the straight lines between the points."""
    before, after, width = values[:-1], values[1:], np.diff(grid)
    high, low = np.maximum(before, after), np.minimum(before, after)
    whole = np.where(low >= 0, 0.5 * (before + after) * width, 0.0)
    # a segment through zero contributes only its triangle above it
    crossing = (high > 0) & (low < 0)
    span = np.where(crossing, high - low, 1.0)
    part = np.where(crossing, 0.5 * high * high / span * width, 0.0)
    return float(np.sum(whole + part))


def step_charge(time, current, edge, ceiling, step):
    """Return the charge above ceiling over the 25 ns after the edge, in coulombs."""
    grid, samples = window_points(time, current, edge, edge + GLITCH_WINDOW, GLITCH_POINTS,
                                  f"the {GLITCH_WINDOW * 1e9:g} ns after the {step} edge")
    return area_above(grid, samples - ceiling)


def peak(time, current, edge, stop, step):
    """Return the largest current over [edge, stop)."""
    samples = window(time, current, edge, stop, PEAK_POINTS, f"the {step} edge's hold")
    return float(np.max(samples[:-1]))


def carry_margin(time, current, edge, stop, old, new, lsb, step):
    """Return the least distance in LSB by which the current stays on the new code's side of the midpoint.

    The midpoint is that of the old and new held values, and the distance is read from 25 ns after the
    edge to stop; it is negative where the current is on the old code's side.
    """
    samples = window(time, current, edge + MARGIN_START, stop, MARGIN_POINTS,
                     f"the margin window of the {step} edge ({MARGIN_START * 1e9:g} ns after it to the next)")
    side = math.copysign(1.0, new - old)
    return float(np.min(side * (samples - 0.5 * (old + new)))) / lsb


def backward(time, current, edge, stop, old, new, lsb):
    """Return the largest excursion in LSB past the old held value, against the step, from edge to stop."""
    samples = window(time, current, edge, stop)
    side = math.copysign(1.0, new - old)
    return max(0.0, float(np.max(side * (old - samples)))) / lsb


def vbc_excursion(time, vbc, edge, stop):
    """Return vbc's largest |excursion| from its value 1 ns before the edge, over [edge, stop], in volts."""
    before = np.interp(edge - HELD_BEFORE_EDGE, time, vbc)
    return float(np.max(np.abs(window(time, vbc, edge, stop) - before)))


def largest(values):
    """Return the largest value, or nan if any is nan, since max() with a nan depends on the order."""
    return math.nan if any(math.isnan(value) for value in values) else max(values)


def least(values):
    """Return the least value, or nan if any is nan."""
    return math.nan if any(math.isnan(value) for value in values) else min(values)


def check_holds(edges, end):
    """Raise DataError unless there are exactly as many edges as codes, each held long enough."""
    if len(edges) != len(CODES):
        raise DataError(f"clock has {len(edges)} rising edges, expected {len(CODES)}")
    holds = np.diff(np.append(edges, end))
    for index, hold in enumerate(holds):
        needed = TAIL_HOLD if index in (LARGE_UP, DROP, LARGE_DOWN) else HOLD
        if hold < needed - HOLD_SLACK:
            raise DataError(f"edge {index + 1} (code {CODES[index]}) is held {hold * 1e9:.1f} ns, "
                            f"expected at least {needed * 1e6:g} us")


def measure(time, current, clock, vbc):
    """Return the settle figures, with nan and a reason where a step did not happen."""
    edges = rising_edges(time, clock)
    check_holds(edges, time[-1])

    # held value of each code, and where each edge's hold ends
    stops = np.append(edges[1:], time[-1])
    instants = np.append(edges[1:] - HELD_BEFORE_EDGE, time[-1])
    held = np.interp(instants, time, current)

    result = dict.fromkeys(NAMES, math.nan)
    result["notes"] = []
    lsb = (held[1] - held[0]) / 1023
    if lsb <= 0:
        result["notes"].append("code 1023 does not read above code 0, so there is no LSB")
        return result
    full_scale = held[1]

    # which steps moved by more than half an LSB their own way
    stepped = {}
    for index in range(1, len(CODES)):
        old, new = CODES[index - 1], CODES[index]
        size = math.copysign(1.0, new - old) * (held[index] - held[index - 1]) / lsb
        stepped[index] = size > 0.5
        if not stepped[index]:
            way = "above" if new > old else "below"
            result["notes"].append(f"code {new} does not read {way} code {old} at edge {index + 1}, "
                                   f"so the register did not step from {old} to {new}")

    # every step: peak, overshoot past the larger of old and new, charge above it
    for index, tag in enumerate(TAGS, 1):
        if not stepped[index]:
            continue
        step = f"{CODES[index - 1]} to {CODES[index]}"
        edge, ceiling = edges[index], max(held[index - 1], held[index])
        result[f"charge_pc_{tag}"] = step_charge(time, current, edge, ceiling, step) * 1e12
        top = peak(time, current, edge, stops[index], step)
        result[f"peak_fs_{tag}"] = top / full_scale
        result[f"overshoot_pct_{tag}"] = max(0.0, top - ceiling) / full_scale * 100

    # large steps, and the drop to 511 against its 2 us hold
    for name, index in (("large_up", LARGE_UP), ("large_down", LARGE_DOWN), ("drop", DROP)):
        if not stepped[index]:
            continue
        edge = edges[index]
        result[f"{name}_settle_ns"] = settle_time(time, current, edge, instants[index], held[index], lsb) * 1e9
        after = np.interp(edge + TAIL_AFTER, time, current)
        result[f"{name}_tail_lsb"] = abs(after - held[index]) / lsb
        result[f"vbc_{name}_mv"] = vbc_excursion(time, vbc, edge, stops[index]) * 1e3

    # both carries, 511/512 and the divider's own 31/32
    for prefix, rise, fall, rise_settle, fall_settle in CARRIES:
        result[f"{prefix}rise_lsb"] = (held[rise] - held[rise - 1]) / lsb
        result[f"{prefix}fall_lsb"] = (held[fall - 1] - held[fall]) / lsb
        for way, index, settle_name in (("rise", rise, rise_settle), ("fall", fall, fall_settle)):
            if not stepped[index]:
                continue
            step = f"{CODES[index - 1]} to {CODES[index]}"
            edge, stop, old, new = edges[index], stops[index], held[index - 1], held[index]
            result[settle_name] = settle_time(time, current, edge, instants[index], new, lsb) * 1e9
            result[f"{prefix}{way}_margin_lsb"] = carry_margin(time, current, edge, instants[index], old, new,
                                                               lsb, step)
            result[f"{prefix}{way}_backward_lsb"] = backward(time, current, edge, stop, old, new, lsb)
            result[f"{prefix}{way}_glitch_pc"] = abs(glitch_charge(time, current, edge, new, step)) * 1e12
            result[f"vbc_{prefix}{way}_mv"] = vbc_excursion(time, vbc, edge, stop) * 1e3

    # worst of each kind, nan unless every step behind it happened
    result["fall_settle_ns"] = largest([result["carry_fall_settle_ns"], result["div_fall_settle_ns"]])
    margins = [result[f"{prefix}{way}_margin_lsb"] for prefix, *_ in CARRIES for way in ("rise", "fall")]
    result["carry_margin_lsb"] = least(margins)
    result["large_settle_ns"] = largest([result["large_up_settle_ns"], result["large_down_settle_ns"]])
    for name, figure in (("overshoot_pct", "overshoot_pct"), ("step_charge_pc", "charge_pc"),
                         ("peak_fs", "peak_fs")):
        result[name] = largest([result[f"{figure}_{tag}"] for tag in TAGS])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("settle", help="wrdata file: time, output current, clock voltage, vbc voltage")
    args = parser.parse_args(argv)

    try:
        time, current, clock, vbc = read_transient(args.settle, 4)
        result = measure(time, current, clock, vbc)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    report(result, NAMES)
    return 0


if __name__ == "__main__":
    sys.exit(main())
