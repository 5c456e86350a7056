#!/usr/bin/env python3
"""Generates lin_staircase.dat, a synthetic sweep with known defects (rerun to rewrite it)."""

from pathlib import Path

import numpy as np

LSB = 1.5625e-6
IREF = 10e-6
NAMES = ("v-code", "i(vout)", "i(viref)")

# Step errors in LSB by code. The 0.5 LSB error sits on the carry into segment 3, code 300 is
# missing, code 700 steps back, and codes 701 to 720 take 0.1 LSB each so the endpoints stay put.
DEFECTS = {192: 0.5, 300: -1.0, 700: -1.5} | {code: 0.1 for code in range(701, 721)}


def staircase(errors=None, gain=1.0, bow=0.0, offset=0.0):
    """Return code, output and reference currents of a 1024-code sweep.

    errors maps a code to its step error in LSB, gain scales the output against the
    reference, bow adds a parabolic INL of that many LSB at mid-scale, and offset adds that many LSB
    to every code, as leakage into out does.
    """
    code = np.arange(1024.0)
    step = np.ones(1023)
    for k, error in (errors or {}).items():
        step[k - 1] += error
    ideal = np.concatenate(([0.0], np.cumsum(step)))
    bent = ideal + bow * 4 * code * (1023 - code) / 1023**2 + offset
    reference = IREF * (1 + 0.001 * (code - 1023) / 1023)
    return code, gain * LSB * bent, reference


def write(path, names, columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    np.savetxt(path, np.column_stack(columns), fmt="% .8e", header=" ".join(names), comments="")


if __name__ == "__main__":
    write(Path(__file__).with_name("lin_staircase.dat"), NAMES, staircase(DEFECTS))
