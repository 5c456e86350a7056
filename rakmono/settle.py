"""Settling of the output through the register: the large steps, and the carry 511 to 512 and back."""

import argparse
import math
import sys

import numpy as np

from rakmono.sweep import DataError, mean_over, read_transient, report, rising_edges

CODES = (0, 1023, 511, 512, 511)
HOLD = 1e-6
HELD_BEFORE_EDGE = 1e-9
TAIL_AFTER = 0.5e-6
GLITCH_WINDOW = 25e-9
GLITCH_POINTS = 20
# the margin is read from 25 ns after the carry's edge to the next; a 10 ns maximum step gives about 97
MARGIN_START = 25e-9
MARGIN_POINTS = 50

# edge index of each step, and its name in the error messages
STEP_UP, STEP_DOWN, RISE, FALL = 1, 2, 3, 4
STEPS = {STEP_UP: "0 to 1023", STEP_DOWN: "1023 to 511", RISE: "511 to 512", FALL: "512 to 511"}

NAMES = ("rise_lsb", "fall_lsb", "settle_ns", "fall_settle_ns", "step_up_settle_ns", "step_down_settle_ns",
         "rise_margin_lsb", "fall_margin_lsb", "carry_margin_lsb", "rise_backward_lsb", "fall_backward_lsb",
         "rise_glitch_pc", "fall_glitch_pc", "vbc_rise_mv", "vbc_fall_mv", "vbc_step_up_mv",
         "vbc_step_down_mv", "drop_tail_lsb")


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


def window(time, value, start, stop, points=0, what=""):
    """Return the waveform over [start, stop]: the simulator's points inside, and its values at both ends.

    With points, a window holding fewer of the simulator's own points than that raises DataError, since
    an extreme or an area read through so few points would be the interpolation's, not the circuit's.
    """
    inside = (time > start) & (time < stop)
    count = np.count_nonzero(inside)
    if count < points:
        raise DataError(f"{count} time points in {what}, expected at least {points}")
    return np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))


def glitch_charge(time, current, edge, final, step):
    """Return the net charge of (current - final) over the 25 ns after the clock edge, in coulombs.

    edge is the clock pin's 50 % crossing, and final the new code's held value, taken 1 ns before the next
    edge. The signed error is integrated by trapezoids through the simulator's own time points, so a dip
    and an overshoot cancel in proportion to their areas.
    """
    window(time, current, edge, edge + GLITCH_WINDOW, GLITCH_POINTS,
           f"the {GLITCH_WINDOW * 1e9:g} ns after the {step} edge")
    return mean_over(time, current - final, edge, edge + GLITCH_WINDOW) * GLITCH_WINDOW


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


def measure(time, current, clock, vbc):
    """Return the settle figures, with nan and a reason where a step did not happen."""
    edges = rising_edges(time, clock)
    if len(edges) != len(CODES):
        raise DataError(f"clock has {len(edges)} rising edges, expected {len(CODES)}")
    holds = np.diff(np.append(edges, time[-1]))
    if holds.min() < HOLD:
        index = int(np.argmin(holds))
        raise DataError(f"edge {index + 1} is held {holds[index] * 1e9:.1f} ns, expected at least 1 us")

    # held value of each code, and where each edge's interval ends
    stops = np.append(edges[1:], time[-1])
    instants = np.append(edges[1:] - HELD_BEFORE_EDGE, time[-1])
    held = np.interp(instants, time, current)

    result = dict.fromkeys(NAMES, math.nan)
    result["notes"] = []
    lsb = (held[1] - held[0]) / 1023
    if lsb <= 0:
        result["notes"].append("code 1023 does not read above code 0, so there is no LSB")
        return result

    # 0 to 1023: the LSB itself says it stepped up
    result["step_up_settle_ns"] = settle_time(time, current, edges[STEP_UP], instants[STEP_UP],
                                              held[STEP_UP], lsb) * 1e9
    result["vbc_step_up_mv"] = vbc_excursion(time, vbc, edges[STEP_UP], stops[STEP_UP]) * 1e3

    # 1023 to 511, and what is left of the drop 0.5 us after it, against the held 511
    if (held[1] - held[2]) / lsb > 0.5:
        result["step_down_settle_ns"] = settle_time(time, current, edges[STEP_DOWN], instants[STEP_DOWN],
                                                    held[STEP_DOWN], lsb) * 1e9
        result["vbc_step_down_mv"] = vbc_excursion(time, vbc, edges[STEP_DOWN], stops[STEP_DOWN]) * 1e3
        after_drop = np.interp(edges[STEP_DOWN] + TAIL_AFTER, time, current)
        result["drop_tail_lsb"] = abs(after_drop - held[STEP_DOWN]) / lsb
    else:
        result["notes"].append("code 511 does not read below code 1023, so the register did not drop from 1023")

    # the carry, 511 to 512 and back
    result["rise_lsb"] = (held[3] - held[2]) / lsb
    result["fall_lsb"] = (held[3] - held[4]) / lsb
    carries = (("rise", "settle_ns", RISE, result["rise_lsb"], "code 512 does not read above code 511,"
                " so the register did not step up"),
               ("fall", "fall_settle_ns", FALL, result["fall_lsb"], "code 511 does not read below code 512,"
                " so the register did not step down"))
    for name, settle_name, index, size, note in carries:
        if size <= 0.5:
            result["notes"].append(note)
            continue
        edge, stop, old, new = edges[index], stops[index], held[index - 1], held[index]
        result[settle_name] = settle_time(time, current, edge, instants[index], new, lsb) * 1e9
        result[f"{name}_margin_lsb"] = carry_margin(time, current, edge, instants[index], old, new, lsb,
                                                    STEPS[index])
        result[f"{name}_backward_lsb"] = backward(time, current, edge, stop, old, new, lsb)
        result[f"{name}_glitch_pc"] = abs(glitch_charge(time, current, edge, new, STEPS[index])) * 1e12
        result[f"vbc_{name}_mv"] = vbc_excursion(time, vbc, edge, stop) * 1e3

    # nan unless both carries stepped, since min() with a nan depends on the order
    margins = (result["rise_margin_lsb"], result["fall_margin_lsb"])
    if not any(math.isnan(margin) for margin in margins):
        result["carry_margin_lsb"] = min(margins)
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
