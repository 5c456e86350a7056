import math

import numpy as np
import pytest

LSB = 1.5625e-6
EDGES = np.array([1.0, 2.5, 4.0, 5.5, 7.0]) * 1e-6
END = 8.5e-6
CODES = (0, 1023, 511, 512, 511)


def first_order(start, final, tau_ns):
    """Deviation from the final code in LSB, time after the edge in ns."""
    return lambda t: (start - final) * np.exp(-t / tau_ns)


def clock_wave(time, edges, high=20e-9, ramp=0.1e-9):
    corners = np.concatenate([[edge - ramp / 2, edge + ramp / 2, edge + high, edge + high + ramp]
                              for edge in edges])
    levels = np.tile([0.0, 1.8, 1.8, 0.0], len(edges))
    return np.interp(time, corners, levels)


def transient(edges, end, currents, deviations):
    """Time grid, output current and clock for held currents and per-edge deviations in LSB."""
    after = np.geomspace(1e-12, 1.5e-6, 3000)
    time = np.concatenate([np.linspace(0, end, 200), *[edge + after for edge in edges],
                           edges - 0.05e-9, edges, edges + 20e-9, edges + 20.1e-9])
    time = np.unique(time[time <= end])

    index = np.searchsorted(edges, time, side="left") - 1
    current = np.full(time.shape, currents[0])
    for edge_index, edge in enumerate(edges):
        mask = index == edge_index
        since_ns = (time[mask] - edge) * 1e9
        current[mask] = currents[edge_index] + LSB * deviations[edge_index](since_ns)
    return time, current, clock_wave(time, edges)


def settle_file(tmp_path, rise, fall, codes=CODES):
    """Write settle.dat where rise and fall give the deviation after edges 4 and 5."""
    currents = [code * LSB for code in codes]
    deviations = [first_order(start, final, 2.0) for start, final in zip((0,) + codes[:2], codes[:3])]
    deviations += [rise, fall]
    path = tmp_path / "settle.dat"
    columns = transient(EDGES, END, currents, deviations)
    np.savetxt(path, np.column_stack(columns), fmt="% .8e", header="time i(vout) v(xdac.clk)", comments="")
    return path


def test_first_order_settling(cli, tmp_path):
    # a carry dip of 9 LSB below code 511 decays with 4 ns, so it enters 1 LSB after 4 ln 10 ns
    rise = lambda t: -10 * np.exp(-t / 4)
    fall = lambda t: 5 * np.exp(-t / 3)
    run = cli("settle", settle_file(tmp_path, rise, fall))
    assert run.returncode == 0, run.stderr
    assert run.figures["settle_ns"] == pytest.approx(4 * math.log(10), abs=0.02)
    assert run.figures["fall_settle_ns"] == pytest.approx(3 * math.log(5), abs=0.02)
    assert run.figures["rise_lsb"] == pytest.approx(1.0, abs=1e-4)
    assert run.figures["fall_lsb"] == pytest.approx(1.0, abs=1e-4)
    assert run.figures["glitch_pc"] == pytest.approx(40 * (1 - math.exp(-6.25)) * LSB * 1e3, abs=1e-4)


@pytest.mark.parametrize("early, late, settle_ns", [
    (3.0, -2.0, 16 + math.sqrt(math.log(2))),
    (-2.0, 3.0, 16 + math.sqrt(math.log(3))),
])
def test_last_crossing_in_either_order(cli, tmp_path, early, late, settle_ns):
    def rise(t):
        return early * np.exp(-((t - 6) ** 2)) + late * np.exp(-((t - 16) ** 2))
    run = cli("settle", settle_file(tmp_path, rise, first_order(512, 511, 2.0)))
    assert run.figures["settle_ns"] == pytest.approx(settle_ns, abs=0.02)


def test_flat_output_prints_nan(cli, tmp_path):
    flat = lambda t: 0 * t
    run = cli("settle", settle_file(tmp_path, flat, flat, codes=(0,) * 5))
    assert run.returncode == 0, run.stderr
    assert "settle_ns = nan" in run.stdout.splitlines()
    assert "fall_settle_ns = nan" in run.stdout.splitlines()
    assert "no LSB" in run.stdout


def test_register_stuck_at_511_prints_nan(cli, tmp_path):
    flat = lambda t: 0 * t
    run = cli("settle", settle_file(tmp_path, flat, flat, codes=(0, 1023, 511, 511, 511)))
    assert run.figures["rise_lsb"] == pytest.approx(0, abs=1e-4)
    assert math.isnan(run.figures["settle_ns"])
    assert math.isnan(run.figures["fall_settle_ns"])
    assert math.isnan(run.figures["glitch_pc"])
    assert "did not step up" in run.stdout


@pytest.mark.parametrize("edges, end", [
    (EDGES[:4], END),
    (np.append(EDGES, 8.0e-6), 9.5e-6),
    (EDGES, EDGES[-1] + 0.5e-6),
    (np.array([1.0, 2.5, 3.2, 5.5, 7.0]) * 1e-6, END),
])
def test_wrong_clock_fails(cli, tmp_path, edges, end):
    codes = (0, 1023, 511, 512, 511, 511)[: len(edges)]
    path = tmp_path / "settle.dat"
    columns = transient(edges, end, [code * LSB for code in codes], [lambda t: 0 * t] * len(edges))
    np.savetxt(path, np.column_stack(columns), fmt="% .8e", header="time i(vout) v(clk)", comments="")
    run = cli("settle", path)
    assert run.returncode != 0
    assert "error:" in run.stderr


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:5000],
    lambda lines: lines[:5000] + [lines[5000][:20]],
    lambda lines: lines[:5000] + [" 4.0e-06 nan 0.0"] + lines[5001:],
    lambda lines: lines[:5000] + [" 4.0e-06 1.2e-0S 0.0"] + lines[5001:],
])
def test_broken_file_fails(cli, tmp_path, damage):
    path = settle_file(tmp_path, first_order(511, 512, 2.0), first_order(512, 511, 2.0))
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    run = cli("settle", path)
    assert run.returncode != 0
    assert "error:" in run.stderr


def test_drop_tail_against_held_511(cli, tmp_path):
    # after 1023 to 511 the output creeps down as 0.6 LSB * 1 us / (t + 1 us)
    currents = [code * LSB for code in CODES]
    tail = lambda t: 0.6 * 1000 / (t + 1000)
    deviations = [first_order(0, 0, 2.0), first_order(0, 1023, 2.0), tail,
                  first_order(511, 512, 2.0), first_order(512, 511, 2.0)]
    path = tmp_path / "settle.dat"
    columns = transient(EDGES, END, currents, deviations)
    np.savetxt(path, np.column_stack(columns), fmt="% .8e", header="time i(vout) v(xdac.clk)", comments="")
    run = cli("settle", path)
    assert run.returncode == 0, run.stderr
    held = 0.6 * 1000 / (1499 + 1000)
    assert run.figures["drop_tail_lsb"] == pytest.approx(0.3 - held, abs=2e-3)


@pytest.mark.parametrize("dip, overshoot", [(-400, 100), (400, -100)])
def test_glitch_net_area_in_window(cli, tmp_path, dip, overshoot):
    # net area -800 + 354.5 LSB ns in either sign; the lobe at 40 ns lies outside the 25 ns window
    def rise(t):
        return (dip * np.exp(-t / 2) + overshoot * np.exp(-(((t - 10) / 2) ** 2))
                + 300 * np.exp(-(((t - 40) / 2) ** 2)))
    run = cli("settle", settle_file(tmp_path, rise, first_order(512, 511, 2.0)))
    assert run.returncode == 0, run.stderr
    area = abs(2 * dip * (1 - math.exp(-12.5)) + overshoot * 2 * math.sqrt(math.pi))
    assert run.figures["glitch_pc"] == pytest.approx(area * LSB * 1e-9 * 1e12, abs=0.003)


def test_glitch_against_final_value(cli, tmp_path):
    # before the switches move, 511 sits 1 LSB under the final 512 for 5 ns
    rise = lambda t: np.where(t < 5, -1.0, 0.0)
    run = cli("settle", settle_file(tmp_path, rise, first_order(512, 511, 2.0)))
    assert run.figures["glitch_pc"] == pytest.approx(5 * LSB * 1e-9 * 1e12, abs=2e-4)


def test_glitch_too_few_points_fails(cli, tmp_path):
    path = settle_file(tmp_path, first_order(511, 512, 2.0), first_order(512, 511, 2.0))
    lines = path.read_text().splitlines()
    edge = EDGES[3]
    kept = [line for line in lines[1:] if not edge < float(line.split()[0]) < edge + 25e-9]
    path.write_text("\n".join(lines[:1] + kept) + "\n")
    run = cli("settle", path)
    assert run.returncode != 0
    assert "time points" in run.stderr


def test_missing_file_fails(cli, tmp_path):
    run = cli("settle", tmp_path / "absent.dat")
    assert run.returncode != 0
    assert "error:" in run.stderr
