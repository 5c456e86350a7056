"""Verilog-A model parameters from the block runs, and the model's figures against the transistors'."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from rakmono.settle import settle_time
from rakmono.sweep import DataError, read_columns, read_transient

SOURCES = 16
WEIGHTS = (32, 16, 8, 4, 2, 1)
FINE_BITS = 6

# Every state sends all 16 sources to out or dump, so their sum moves only with the sources' output
# conductance, by at most 1.4e-4 of it in the many-seed runs. A false operating point moves it by far more.
BALANCE = 1e-3

# least number of the leakage sweep's points that span the codes' output voltages
LEAKAGE_POINTS = 3
REACH = 0.8

# Source whose divider state gives the seven branch currents. Every source feeds the same 64 units,
# and the branch shares moved by less than 2e-6 (1e-4 LSB) from source to source when all 16 were
# run at tt, seed 1.
BRANCH_SOURCE = 8


@dataclass(frozen=True)
class State:
    """Levels at the switch drivers' inputs: sources at out, the source on the divider, fine bits at out."""

    name: str
    out: frozenset
    divider: int | None
    bits: int

    def pins(self):
        """Return {driver input: 0 or 1} for every select line and fine bit."""
        levels = {}
        for source in range(SOURCES):
            at_out, at_divider = source in self.out, source == self.divider
            levels[f"sel_out_{source}"] = int(at_out)
            levels[f"sel_div_{source}"] = int(at_divider)
            levels[f"sel_dump_{source}"] = int(not at_out and not at_divider)
        for bit in range(FINE_BITS):
            level = self.bits >> bit & 1
            levels[f"bit_p_{bit}"] = level
            levels[f"bit_n_{bit}"] = 1 - level
        return levels

    def idle(self):
        """Return the number of out switches that are off: every source not at out, the divider's included."""
        return SOURCES - len(self.out)

    def at_dump(self):
        """Return the number of sources at dump."""
        return SOURCES - len(self.out) - (self.divider is not None)


def block_states():
    """Return the block runs' states in the order of their sweep."""
    steered = 2 ** FINE_BITS - 1

    # nothing at out and nothing on the divider, for the leakage of the switches that are off
    states = [State("idle", frozenset(), None, 0)]

    # each source alone at out, nothing on the divider, the others at dump
    for source in range(SOURCES):
        states.append(State(f"alone_{source}", frozenset([source]), None, 0))

    # each source on the divider, its branches at dump and then the six at out
    for source in range(SOURCES):
        states.append(State(f"dumped_{source}", frozenset(), source, 0))
        states.append(State(f"divider_{source}", frozenset(), source, steered))

    # one branch at a time
    for weight in WEIGHTS:
        states.append(State(f"branch_{weight}", frozenset(), BRANCH_SOURCE, weight))

    # code 1023, also swept by the transistor sweep
    states.append(State("fullscale", frozenset(range(SOURCES - 1)), SOURCES - 1, steered))
    return states


STATES = {state.name: index for index, state in enumerate(block_states())}
FULLSCALE = STATES["fullscale"]


def idle_leakage(path, top, total):
    """Return the leakage of one idle out switch into out at 0 V, and its fall per volt of out (A, S).

    path: the idle state (every out switch off) with out raised step by step: its output voltage source,
    output current, dump current and output voltage, one row a step. The line is fitted from the first
    row to the first at or above top, the output voltage at code 1023, so that it spans every code's
    output voltage, or through every row where the sweep stops short of top but past REACH of it. total is the block runs' median out and dump current, which every row must match.
    """
    _, current, dump, voltage = read_columns(path, 4)
    worst = int(np.argmax(np.abs(current + dump - total)))
    if not abs(current[worst] + dump[worst] - total) <= BALANCE * total:
        raise DataError(f"{path}: row {worst + 1} sends {(current[worst] + dump[worst]) * 1e6:.6g} uA to out and"
                        f" dump, the block runs {total * 1e6:.6g} uA, so its operating point is false")
    if np.any(np.diff(voltage) <= 0):
        raise DataError(f"{path}: output voltage does not rise from row to row")
    # The line may reach past the sweep's end by up to a fifth of code 1023's voltage. Raising out further in
    # the idle state lost the operating point near the dump state's a (about 0.75 V at tt and ss_cold), where
    # the leakage is a few pA and the line's end does not matter.
    if voltage[-1] < REACH * top:
        raise DataError(f"{path}: out stops at {voltage[-1]:.3g} V, below {REACH:.0%} of code 1023's {top:.3g} V")
    reached = np.flatnonzero(voltage >= top)
    last = reached[0] + 1 if reached.size else len(voltage)
    if last < LEAKAGE_POINTS:
        raise DataError(f"{path}: {last} rows up to code 1023's {top:.3g} V, expected at least {LEAKAGE_POINTS}")
    slope, intercept = np.polyfit(voltage[:last], current[:last], 1)
    return intercept / SOURCES, -slope / SOURCES


def parameters(blocks, conductance, leakage):
    """Return the model's parameters, the reference current and the code-1023 current from the block runs.

    blocks: state, output current, dump current, reference current and output voltage, one row a state.
    conductance: the fullscale state's output voltage source, output current and output voltage, two rows.
    leakage: the idle state with out raised step by step, as idle_leakage reads it.

    Each idle out switch leaks from its own source into out, by an amount that falls as out rises (in this
    bench's block runs at ff_hot without mismatch, 0.53 uA for all 16 with out at 0.22 V, and 13 nS each).
    The model adds that leakage at its own V(out), so it is taken out of every state at the state's V(out)
    first. Every current at out is then still taken against a state with the
    same switches off, so that what remains of the off switches' leakage cancels as it does between the
    transistor sweep's codes.
    """
    count = len(STATES)
    state, current, dump, reference, voltage = read_columns(blocks, 5, rows=count)
    if np.any(np.abs(state - np.arange(count)) > 1e-6):
        raise DataError(f"{blocks}: state column does not count 0 to {count - 1}")
    _, full, full_voltage = read_columns(conductance, 3, rows=2)
    at = lambda values, name: values[STATES[name]]

    # out and dump together in every state, and code 1023 at both of the conductance run's out voltages
    total = current + dump
    middle = np.median(total)
    worst = int(np.argmax(np.abs(total - middle)))
    if not abs(total[worst] - middle) <= BALANCE * middle:
        raise DataError(f"{blocks}: state {worst} sends {total[worst] * 1e6:.6g} uA to out and dump, the states'"
                        f" median {middle * 1e6:.6g} uA, so its operating point is false")
    far = int(np.argmax(np.abs(full - current[FULLSCALE])))
    if not abs(full[far] - current[FULLSCALE]) <= BALANCE * current[FULLSCALE]:
        raise DataError(f"{conductance}: code 1023 gives {full[far] * 1e6:.6g} uA at {full_voltage[far]:.3g} V,"
                        f" the block runs {current[FULLSCALE] * 1e6:.6g} uA, so an operating point is false")
    fullscale_current = float(current[FULLSCALE])

    # idle switches' leakage out of every state: it comes from the sources at dump and the divider's
    leak_current, leak_conductance = idle_leakage(leakage, at(voltage, "fullscale"), middle)
    leak = lambda volts: leak_current - leak_conductance * volts
    states = block_states()
    current = current - np.array([item.idle() for item in states]) * leak(voltage)
    dump = dump + np.array([item.at_dump() for item in states]) * leak(voltage)

    values = {}
    for weight in WEIGHTS:
        values[f"branch_current_{weight}"] = (at(current, f"branch_{weight}")
                                              - at(current, f"dumped_{BRANCH_SOURCE}"))

    steered, terminating = {}, {}
    for source in range(SOURCES):
        steered[source] = at(current, f"divider_{source}") - at(current, f"dumped_{source}")

        # the terminating unit is the dump current that a source adds on the divider over its output state
        terminating[source] = at(dump, f"divider_{source}") - at(dump, f"alone_{source}")
    values["terminating_current"] = terminating[BRANCH_SOURCE]
    branches = sum(values[f"branch_current_{weight}"] for weight in WEIGHTS)
    share = branches / (branches + values["terminating_current"])

    # Out falls by the step of its series source, and a rising current means a positive conductance. The
    # divider's source loses its own switch's leakage, which the model takes from its steered share.
    span = full_voltage[0] - full_voltage[1]
    if abs(span) < 0.1:
        raise DataError(f"{conductance}: output voltage moved by {span:.3g} V, too little for a conductance")
    sources_only = full - (1 - share) * leak(full_voltage)
    total_conductance = -(sources_only[0] - sources_only[1]) / span

    # fifteen sources are at out at code 1023, and the model counts the divider's conductance with theirs
    conductance = total_conductance / (SOURCES - 1)

    for source in range(SOURCES):
        alone = f"alone_{source}"
        values[f"output_current_{source}"] = (at(current, alone) - at(current, "idle")
                                               + conductance * at(voltage, alone))
    for source in range(SOURCES):
        values[f"divider_current_{source}"] = (steered[source] + terminating[source]
                                                + leak(at(voltage, f"divider_{source}")))
    values["output_conductance"] = conductance

    for name, value in values.items():
        if name == "output_conductance":
            if value < 0:
                raise DataError(f"output conductance came out negative ({value:.3g} S), so out is not a current source")
        elif not value > 0:
            raise DataError(f"{name} came out {value:.4g} A, expected a positive current")
    values["idle_leakage_current"] = leak_current
    values["idle_leakage_conductance"] = leak_conductance

    if np.any(reference <= 0):
        raise DataError(f"{blocks}: reference current not positive in every state")
    order = [name for name in values if name.startswith("output_current")]
    order += [name for name in values if name.startswith("divider_current")]
    order += [name for name in values if name not in order]
    return {name: float(values[name]) for name in order}, float(np.mean(reference)), fullscale_current


def switch_edge(on_delay, off_delay):
    """Return the gate time constant and threshold that turn a switch on after on_delay and off after off_delay.

    A first-order gate from 0 crosses threshold after tau * ln(1 / (1 - threshold)) going up, and from 1
    after tau * ln(1 / threshold) going down, so exp(-on_delay / tau) + exp(-off_delay / tau) = 1, which
    has one root between the two delays over ln 2. A delay of zero against one that is not would need a
    threshold at a rail, so it is raised to a thousandth of the other.
    """
    if on_delay < 0 or off_delay < 0:
        raise DataError(f"switch delays {on_delay:g} and {off_delay:g} s, expected neither negative")
    longer = max(on_delay, off_delay)
    if longer == 0:
        return 0.0, 0.5
    on_delay, off_delay = max(on_delay, 1e-3 * longer), max(off_delay, 1e-3 * longer)
    low, high = min(on_delay, off_delay) / np.log(2), longer / np.log(2)
    for _ in range(100):
        middle = 0.5 * (low + high)
        if np.exp(-on_delay / middle) + np.exp(-off_delay / middle) > 1:
            high = middle
        else:
            low = middle
    tau = 0.5 * (low + high)
    return float(tau), float(np.exp(-off_delay / tau))


def model_card(name, values, rise_time, fall_time, glitches=None):
    """Return the .model line of the compiled Verilog-A module.

    glitches: the carries' excursions as carry_glitches gives them, or None for a module without them.
    """
    words = [f"{key}={value:.9e}" for key, value in values.items()]
    words += [f"rise_time_constant={rise_time:.4e}", f"fall_time_constant={fall_time:.4e}"]
    if glitches:
        edge, threshold = switch_edge(glitches["on"]["delay"], glitches["off"]["delay"])
        words += [f"switch_edge_time_constant={edge:.6e}", f"switch_threshold={threshold:.9f}"]
        for word, glitch in glitches.items():
            words += [f"switch_{word}_{key}={glitch[key]:.6e}" for key in ("charge", "time_constant")]
    return f".model {name} rakmono " + " ".join(words)


def crossings(time, value, level):
    """Return the times at which value rises through level and falls through it, by linear interpolation."""
    above = value > level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])

    def at(index):
        before, after = value[index], value[index + 1]
        return time[index] + (time[index + 1] - time[index]) * (level - before) / (after - before)
    return at(rising), at(falling)


def step_time_constant(path, time, current, line, start, stop, rising):
    """Return the time from the select line's edge after start until out has covered 1 - 1/e of its step.

    The step runs from the output at start to the output at stop, and its select line must cross half its
    largest value once, in the step's direction, between them. The output must move in the step's
    direction by more than half of the larger of its two ends, or the step did not happen. A step between
    codes 0 and 1023 moves by nearly all of it. The output's whole range in the file is no measure,
    because the transistors' step down first spikes to about twice the code-1023 current.
    """
    word = "rise" if rising else "fall"
    half = 0.5 * line.max()
    if half <= 0:
        raise DataError(f"{path}: the select line never goes high")
    inside = (time > start) & (time <= stop)
    ups, downs = crossings(time[inside], line[inside], half)
    edges, others = (ups, downs) if rising else (downs, ups)
    if (np.interp(start, time, line) > half) == rising or edges.size != 1 or others.size:
        raise DataError(f"{path}: the select line does not {word} once between {start:g} and {stop:g} s")
    edge = edges[0]

    first, last = np.interp(start, time, current), np.interp(stop, time, current)
    move = (last - first) if rising else (first - last)
    if move <= 0.5 * max(abs(first), abs(last)):
        raise DataError(f"{path}: output did not {word} over the step at {start:g} s")
    target = first + (1 - np.exp(-1)) * (last - first)
    at_edge = np.interp(edge, time, current)
    if (at_edge >= target) == rising:
        raise DataError(f"{path}: output had covered 63 % of its {word} before the select line's edge")
    after = (time > edge) & (time <= stop)
    ups, downs = crossings(np.append(edge, time[after]), np.append(at_edge, current[after]), target)
    reached = ups if rising else downs
    if reached.size == 0:
        raise DataError(f"{path}: output never reached 63 % of its {word} after the select line's edge")
    return reached[0] - edge


def time_constants(path, rise_at, fall_at, stop):
    """Return the rising and falling time constants of the block runs' step, in seconds.

    path: time, output current and source 0's output select line, which rises with the step up at
    rise_at and falls with the step down at fall_at. Each time constant runs from the select line's edge
    until out has covered 1 - 1/e of its step, from the output at the step's start to the output at the
    next step (or at stop).
    """
    time, current, line = read_transient(path, 3)
    if time[0] >= rise_at or time[-1] < stop:
        raise DataError(f"{path}: run does not cover {rise_at:g} to {stop:g} s")
    rise = step_time_constant(path, time, current, line, rise_at, fall_at, rising=True)
    fall = step_time_constant(path, time, current, line, fall_at, stop, rising=False)
    return rise, fall


# the value a carry settles to is the output this long before the next edge, or at the end of the run
HELD_BEFORE_EDGE = 1e-9


def read_steps(path, lsb):
    """Return the waveform of a run that steps up once and back down once, with its edges and settled values.

    path: time, output current and a line that rises at the drivers' inputs with the step up and falls
    with the step down, once each. The value a step settles to is the output 1 ns before the next edge,
    or at the end of the run. Each step must move the output by more than half an LSB in its direction,
    or it did not happen.
    """
    if not lsb > 0:
        raise DataError(f"LSB is {lsb:g} A, expected positive")
    time, current, line = read_transient(path, 3)
    half = 0.5 * line.max()
    if half <= 0:
        raise DataError(f"{path}: the drivers' input line never goes high")
    ups, downs = crossings(time, line, half)
    if ups.size != 1 or downs.size != 1 or downs[0] < ups[0]:
        raise DataError(f"{path}: the drivers' input line rises {ups.size} and falls {downs.size} times,"
                        " expected once each, rising first")
    up, down = ups[0], downs[0]
    if up - HELD_BEFORE_EDGE < time[0]:
        raise DataError(f"{path}: run starts less than {HELD_BEFORE_EDGE * 1e9:g} ns before the step up")
    if time[-1] - down < 2 * HELD_BEFORE_EDGE:
        raise DataError(f"{path}: run ends within {2 * HELD_BEFORE_EDGE * 1e9:g} ns of the step down")

    before, high, low = np.interp([up - HELD_BEFORE_EDGE, down - HELD_BEFORE_EDGE, time[-1]], time, current)
    rose, fell = (high - before) / lsb, (high - low) / lsb
    if rose <= 0.5:
        raise DataError(f"{path}: output rose by {rose:.3g} LSB at the step up, so it did not step up")
    if fell <= 0.5:
        raise DataError(f"{path}: output fell by {fell:.3g} LSB at the step down, so it did not step down")
    return {"time": time, "current": current, "up": up, "down": down, "high": high, "low": low,
            "ends": {"rise": (up, down - HELD_BEFORE_EDGE, high), "fall": (down, time[-1], low)}}


def carry_settle_times(path, lsb):
    """Return the up and down steps' settle times and their holds, in seconds.

    A step's settle time runs from its edge (the line's 50 % crossing) to the last instant at which the
    output is more than lsb from its settled value, as read_steps reads the file.
    """
    run = read_steps(path, lsb)
    times = {word: settle_time(run["time"], run["current"], *run["ends"][word], lsb) for word in ("rise", "fall")}
    return {**times, "rise_hold": run["down"] - run["up"], "fall_hold": run["time"][-1] - run["down"]}


def excursion(time, current, edge, end, final, lsb):
    """Return the last excursion of a step past lsb as a charge, a delay and a time constant.

    The excursion is the last lobe of (current - final) between edge and end that leaves the lsb band,
    from the zero crossing before it to the one after it (or end). Its time constant is the decay from
    the last instant at half its peak to the last at lsb, the step's settle instant. The exponential with
    that time constant through the settle instant, begun at delay after the edge, holds the lobe's
    charge, so that the model settles when the transistors do. Where that would need a negative delay the
    delay is zero and the charge is the exponential's own. A step that never leaves the band gives none.
    """
    settle = settle_time(time, current, edge, end, final, lsb)
    if settle == 0:
        return {"charge": 0.0, "delay": 0.0, "time_constant": 0.0}
    inside = (time > edge) & (time <= end)
    times = np.concatenate(([edge], time[inside]))
    error = np.concatenate(([np.interp(edge, time, current)], current[inside])) - final

    # the lobe around the last point outside the band, between sign changes
    outside = np.flatnonzero(np.abs(error) > lsb)[-1]
    sign = np.sign(error[outside])
    before = np.flatnonzero(np.sign(error[:outside]) != sign)
    after = np.flatnonzero(np.sign(error[outside:]) != sign)
    first = before[-1] + 1 if before.size else 0
    last = outside + after[0] if after.size else len(times)
    lobe_times, lobe = times[first:last], error[first:last]
    if before.size:
        fraction = error[first - 1] / (error[first - 1] - error[first])
        lobe_times = np.concatenate(([times[first - 1] + fraction * (times[first] - times[first - 1])], lobe_times))
        lobe = np.concatenate(([0.0], lobe))
    charge = abs(np.trapezoid(lobe, lobe_times))
    peak = np.abs(lobe).max()

    # decay from half the peak to the band, or from the peak where half of it is inside the band
    if peak > 2 * lsb:
        start, level = edge + settle_time(time, current, edge, end, final, peak / 2), peak / 2
    else:
        start, level = lobe_times[np.argmax(np.abs(lobe))], peak
    time_constant = (edge + settle - start) / np.log(level / lsb)
    if not time_constant > 0:
        raise DataError(f"excursion of {peak / lsb:.3g} LSB after the edge at {edge:g} s reaches its last LSB"
                        " at its peak, so it has no decay to fit")

    amplitude = lsb * np.exp(settle / time_constant)
    delay = time_constant * np.log(amplitude * time_constant / charge) if charge > 0 else 0.0
    if delay <= 0:
        delay, charge = 0.0, amplitude * time_constant
    return {"charge": float(sign * charge), "delay": float(delay), "time_constant": float(time_constant)}


def carry_glitches(path, lsb):
    """Return the up and down carries' excursions, each as excursion gives it, with the charge signed in
    the step's own direction: an out switch's turning on, then its turning off."""
    run = read_steps(path, lsb)
    glitches = {}
    for word, direction in (("on", "rise"), ("off", "fall")):
        glitch = excursion(run["time"], run["current"], *run["ends"][direction], lsb)
        if direction == "fall":
            glitch["charge"] = -glitch["charge"]
        glitches[word] = glitch
    return glitches


def step_comparison(path, other, lsb):
    """Return both runs' settle times for the step up and the step down, and their largest difference.

    path and other are two runs of the same steps, each as read_steps reads it. The difference is the
    largest |current| between them from each of path's edges to its next edge or its end, through both
    runs' own time points.
    """
    runs = [read_steps(name, lsb) for name in (path, other)]
    result = {}
    for word in ("rise", "fall"):
        start, stop, _ = runs[0]["ends"][word]
        stop = runs[0]["down"] if word == "rise" else stop
        for name, run in zip((path, other), runs):
            if run["time"][0] > start or run["time"][-1] < stop:
                raise DataError(f"{name}: run does not cover {start:g} to {stop:g} s")
        grid = np.union1d(*(run["time"][(run["time"] > start) & (run["time"] <= stop)] for run in runs))
        first, second = (np.interp(grid, run["time"], run["current"]) for run in runs)
        result[word] = {"settle": [settle_time(run["time"], run["current"], *run["ends"][word], lsb) for run in runs],
                        "difference": float(np.abs(first - second).max())}
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks")
    parser.add_argument("conductance")
    parser.add_argument("leakage")
    args = parser.parse_args(argv)
    try:
        values, reference, _ = parameters(args.blocks, args.conductance, args.leakage)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.9e}")
    print(f"reference_current = {reference:.9e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
