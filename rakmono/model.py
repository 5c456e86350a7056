"""Verilog-A model parameters from the block runs, and the model's figures against the transistors'."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from rakmono.sweep import DataError, read_columns

SOURCES = 16
WEIGHTS = (32, 16, 8, 4, 2, 1)
FINE_BITS = 6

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


def parameters(blocks, conductance):
    """Return the model's parameters, the reference current and the code-1023 current from the block runs.

    blocks: state, output current, dump current, reference current and output voltage, one row a state.
    conductance: the fullscale state's output voltage source, output current and output voltage, two rows.

    Every current at out is taken against a state with the same switches off, so that the leakage of
    off switches into out (65 nA at ff_hot) cancels as it does between the transistor sweep's codes.
    """
    count = len(STATES)
    state, current, dump, reference, voltage = read_columns(blocks, 5, rows=count)
    if np.any(np.abs(state - np.arange(count)) > 1e-6):
        raise DataError(f"{blocks}: state column does not count 0 to {count - 1}")
    _, full, full_voltage = read_columns(conductance, 3, rows=2)
    at = lambda values, name: values[STATES[name]]

    # out falls by the step of its series source; a rising current means a positive conductance
    span = full_voltage[0] - full_voltage[1]
    if abs(span) < 0.1:
        raise DataError(f"{conductance}: output voltage moved by {span:.3g} V, too little for a conductance")
    total_conductance = -(full[0] - full[1]) / span

    steered, terminating = {}, {}
    for source in range(SOURCES):
        steered[source] = at(current, f"divider_{source}") - at(current, f"dumped_{source}")

        # the terminating unit is the dump current that a source adds on the divider over its output state
        terminating[source] = at(dump, f"divider_{source}") - at(dump, f"alone_{source}")

    # fifteen sources are at out at code 1023, and the model counts the divider's conductance with theirs
    conductance = total_conductance / (SOURCES - 1)

    values = {}
    for source in range(SOURCES):
        alone = f"alone_{source}"
        values[f"output_current_{source}"] = (at(current, alone) - at(current, "idle")
                                               + conductance * at(voltage, alone))
    for source in range(SOURCES):
        values[f"divider_current_{source}"] = steered[source] + terminating[source]
    for weight in WEIGHTS:
        values[f"branch_current_{weight}"] = (at(current, f"branch_{weight}")
                                              - at(current, f"dumped_{BRANCH_SOURCE}"))
    values["terminating_current"] = terminating[BRANCH_SOURCE]
    values["output_conductance"] = conductance

    for name, value in values.items():
        if name == "output_conductance":
            if value < 0:
                raise DataError(f"output conductance came out negative ({value:.3g} S), so out is not a current source")
        elif not value > 0:
            raise DataError(f"{name} came out {value:.4g} A, expected a positive current")

    if np.any(reference <= 0):
        raise DataError(f"{blocks}: reference current not positive in every state")
    return values, float(np.mean(reference)), float(current[FULLSCALE])


def model_card(name, values, settling_time):
    """Return the .model line of the compiled Verilog-A module."""
    words = [f"{key}={value:.9e}" for key, value in values.items()] + [f"settling_time_constant={settling_time:.4e}"]
    return f".model {name} rakmono " + " ".join(words)


def time_constant(path, start, stop):
    """Return the time from the drivers' input edge until out has covered 1 - 1/e of its step.

    path: time, output current and source 0's output select line, which rises at the step.
    """
    time, current, line = read_columns(path, 3)
    before = current[time < start]
    if before.size == 0 or time[-1] < stop:
        raise DataError(f"{path}: run does not cover {start:g} to {stop:g} s")
    edge = np.flatnonzero((time > start) & (line > 0.5 * line.max()))
    if edge.size == 0 or line[time < start].max() > 0.5 * line.max():
        raise DataError(f"{path}: the select line does not rise after {start:g} s")
    edge_time = time[edge[0]]

    first, last = before[-1], np.interp(stop, time, current)
    if last - first <= 0:
        raise DataError(f"{path}: output did not rise over the step")
    target = first + (1 - np.exp(-1)) * (last - first)
    after = np.flatnonzero((time > edge_time) & (current >= target))
    if after.size == 0:
        raise DataError(f"{path}: output never reached 63 % of its step")
    return time[after[0]] - edge_time


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks")
    parser.add_argument("conductance")
    args = parser.parse_args(argv)
    try:
        values, reference, _ = parameters(args.blocks, args.conductance)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.9e}")
    print(f"reference_current = {reference:.9e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
