import math

import numpy as np
import pytest

from rakmono import rangestep

# edges and end of run as in benches/range_step.py
EDGES = np.array([0.5, 3.0, 14.0]) * 1e-6
END = 25.0e-6
# code 0 and code 1023 of each range, in A
STATICS = {0: (0.2e-6, 1598.6e-6), 1: (0.1e-6, 799.3e-6)}
LSB = {rng: (top - bottom) / 1023 for rng, (bottom, top) in STATICS.items()}


def clock_wave(time, edges, high=25e-9, ramp=0.1e-9):
    corners = np.concatenate([[edge - ramp / 2, edge + ramp / 2, edge + high, edge + high + ramp] for edge in edges])
    return np.interp(time, corners, np.tile([0.0, 1.8, 1.8, 0.0], len(edges)))


def transient(tau_up_us, tau_down_us, offset_lsb=0.0, ranges=(0, 1, 0)):
    """Code 1023 after the first edge, then first-order moves to each range's value after the others."""
    time = np.unique(np.concatenate([np.linspace(0, END, 20001), EDGES + 1e-12]))
    current = np.full(time.shape, STATICS[0][0])
    for index, edge in enumerate(EDGES):
        after = time > edge
        start = current[np.searchsorted(time, edge) - 1]
        final = STATICS[ranges[index]][1] + offset_lsb * LSB[ranges[index]] * (index > 0)
        tau = 0.05e-6 if index == 0 else (tau_up_us if ranges[index] == 1 else tau_down_us) * 1e-6
        current[after] = final + (start - final) * np.exp(-(time[after] - edge) / tau)
    return time, current, clock_wave(time, EDGES)


def write(path, columns, names):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def files(tmp_path, time, current, clock, statics=STATICS):
    write(tmp_path / "transient.dat", (time, current, clock), ("time", "iout", "clk"))
    for rng in (0, 1):
        write(tmp_path / f"static{rng}.dat", ((0.0, 1023.0), statics[rng]), ("code", "iout"))
    return tmp_path / "transient.dat", tmp_path / "static0.dat", tmp_path / "static1.dat"


def expected_settle(start, final, lsb, tau_us):
    return tau_us * math.log(abs(start - final) / lsb)


def test_known_time_constants(cli, tmp_path):
    # range 1 within 1 LSB after tau ln(799 uA / 0.78 uA); range 0 with its own tau and LSB
    time, current, clock = transient(1.0, 0.6)
    run = cli("rangestep", *files(tmp_path, time, current, clock))
    assert run.returncode == 0, run.stderr
    to1 = expected_settle(STATICS[0][1], STATICS[1][1], LSB[1], 1.0)
    assert run.figures["to_range1_settle_us"] == pytest.approx(to1, abs=0.01)
    to0 = expected_settle(STATICS[1][1], STATICS[0][1], LSB[0], 0.6)
    assert run.figures["to_range0_settle_us"] == pytest.approx(to0, abs=0.01)
    error = (STATICS[0][1] - STATICS[1][1]) * math.exp(-10.0) / LSB[1]
    assert run.figures["to_range1_error_lsb"] == pytest.approx(error, rel=1e-3)
    assert run.figures["lsb1_na"] == pytest.approx(LSB[1] * 1e9)


def test_slow_change_and_offset(cli, tmp_path):
    # a 2.5 us time constant misses 10 us going to range 1, and an offset of 2 LSB never settles
    time, current, clock = transient(2.5, 0.6)
    run = cli("rangestep", *files(tmp_path, time, current, clock))
    assert run.figures["to_range1_settle_us"] > 10
    assert run.figures["to_range1_error_lsb"] > 1
    time, current, clock = transient(0.5, 0.5, offset_lsb=2.0)
    run = cli("rangestep", *files(tmp_path, time, current, clock))
    assert run.figures["to_range0_settle_us"] == pytest.approx(25.0 - 14.0, abs=0.01)
    assert run.figures["to_range0_land_lsb"] == pytest.approx(2.0, abs=0.01)


def test_range_that_never_changes(cli, tmp_path):
    # the output stays at range 0's value: the change to range 1 never settles, and the change back is no change
    time, current, clock = transient(1.0, 1.0, ranges=(0, 0, 0))
    run = cli("rangestep", *files(tmp_path, time, current, clock))
    assert run.returncode == 0
    assert run.figures["to_range1_settle_us"] == pytest.approx(11.0, abs=0.01)
    assert "range did not change" in run.stdout
    assert math.isnan(run.figures["to_range0_settle_us"])


def test_measure_orders_both_directions():
    time, current, clock = transient(1.0, 0.2)
    result = rangestep.measure(time, current, clock, {rng: np.array(value) for rng, value in STATICS.items()})
    assert result["to_range1_settle_us"] > result["to_range0_settle_us"]


def test_missing_and_garbled_files(cli, tmp_path):
    time, current, clock = transient(1.0, 0.6)
    paths = files(tmp_path, time, current, clock)
    paths[1].write_text("code iout\n0 1e-6\n")
    run = cli("rangestep", *paths)
    assert run.returncode == 1 and "rows" in run.stderr
    run = cli("rangestep", tmp_path / "nothing.dat", paths[1], paths[2])
    assert run.returncode == 1
    paths = files(tmp_path, time, current, clock)
    text = paths[0].read_text().splitlines()
    paths[0].write_text("\n".join(text[:5] + ["1e-6 garbage 0"] + text[6:]) + "\n")
    run = cli("rangestep", *paths)
    assert run.returncode == 1 and "not a number" in run.stderr


def test_too_few_edges_or_short_window(cli, tmp_path):
    time, current, clock = transient(1.0, 0.6)
    keep = time < 20e-6
    run = cli("rangestep", *files(tmp_path, time[keep], current[keep], clock[keep]))
    assert run.returncode == 1 and "expected at least 10" in run.stderr
    run = cli("rangestep", *files(tmp_path, time, current, np.zeros_like(clock)))
    assert run.returncode == 1 and "rising edges" in run.stderr
