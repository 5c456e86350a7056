import math

import numpy as np
import pytest

LSB = 1.5625e-6
# clock edges and end of run of a settle deck with 1 us holds; codes 0, 1023, 511, 512, 511
EDGES = np.array([0.5, 1.52, 2.54, 3.56, 4.58]) * 1e-6
END = 5.6e-6
CODES = (0, 1023, 511, 512, 511)
# each code's held value is read 1 ns before the next edge, 1019 ns after its own
HELD_NS = 1019
# 1 LSB times 1 ns, in pC
LSB_NS_PC = LSB * 1e-9 * 1e12

NAMES = ["rise_lsb", "fall_lsb", "settle_ns", "fall_settle_ns", "step_up_settle_ns", "step_down_settle_ns",
         "rise_margin_lsb", "fall_margin_lsb", "carry_margin_lsb", "rise_backward_lsb", "fall_backward_lsb",
         "rise_glitch_pc", "fall_glitch_pc", "vbc_rise_mv", "vbc_fall_mv", "vbc_step_up_mv",
         "vbc_step_down_mv", "drop_tail_lsb"]
CARRY_NAMES = ["settle_ns", "fall_settle_ns", "rise_margin_lsb", "fall_margin_lsb", "carry_margin_lsb",
               "rise_backward_lsb", "fall_backward_lsb", "rise_glitch_pc", "fall_glitch_pc", "vbc_rise_mv",
               "vbc_fall_mv"]


def first_order(start, final, tau_ns):
    """Deviation from the final code in LSB, time after the edge in ns."""
    return lambda t: (start - final) * np.exp(-t / tau_ns)


def flat(t):
    return 0 * t


def bump(height, centre_ns, width_ns=20):
    return lambda t: height * np.exp(-(((t - centre_ns) / width_ns) ** 2))


def added(*parts):
    return lambda t: sum(part(t) for part in parts)


# 0 to 1023 settles with 5 ns, 1023 to 511 with 3 ns
STEP_UP = first_order(0, 1023, 5.0)
STEP_DOWN = first_order(1023, 511, 3.0)
RISE = first_order(511, 512, 2.0)
FALL = first_order(512, 511, 2.0)


def clock_wave(time, edges, high=25e-9, ramp=0.1e-9):
    corners = np.concatenate([[edge - ramp / 2, edge + ramp / 2, edge + high, edge + high + ramp]
                              for edge in edges])
    levels = np.tile([0.0, 1.8, 1.8, 0.0], len(edges))
    return np.interp(time, corners, levels)


def transient(edges, end, currents, deviations, vbc_levels=None, vbc_pulses=None):
    """Time, output current, clock and vbc for held currents and per-edge deviations.

    Current deviations are in LSB and vbc pulses in mV, both functions of the time after the edge in ns;
    vbc_levels are in mV, one per code, and vbc sits at 600 mV without them.
    """
    after = np.geomspace(1e-12, 1.5e-6, 3000)
    time = np.concatenate([np.linspace(0, end, 200), *[edge + after for edge in edges],
                           edges - 0.05e-9, edges, edges + 25e-9, edges + 25.1e-9])
    time = np.unique(time[time <= end])

    vbc_levels = [600.0] * len(edges) if vbc_levels is None else vbc_levels
    vbc_pulses = [flat] * len(edges) if vbc_pulses is None else vbc_pulses
    index = np.searchsorted(edges, time, side="left") - 1
    current = np.full(time.shape, currents[0])
    vbc = np.full(time.shape, vbc_levels[0])
    for edge_index, edge in enumerate(edges):
        mask = index == edge_index
        since_ns = (time[mask] - edge) * 1e9
        current[mask] = currents[edge_index] + LSB * deviations[edge_index](since_ns)
        vbc[mask] = vbc_levels[edge_index] + vbc_pulses[edge_index](since_ns)
    return time, current, clock_wave(time, edges), vbc * 1e-3


def write(path, columns, names="time iout v(clk) vbc"):
    np.savetxt(path, np.column_stack(columns), fmt="% .10e", header=names, comments="")
    return path


def settle_file(tmp_path, rise=RISE, fall=FALL, codes=CODES, step_up=STEP_UP, step_down=STEP_DOWN,
                vbc_levels=None, vbc_pulses=None):
    """Write settle.dat where the functions give the deviation in LSB after each edge."""
    currents = [code * LSB for code in codes]
    deviations = [flat, step_up, step_down, rise, fall]
    columns = transient(EDGES, END, currents, deviations, vbc_levels, vbc_pulses)
    return write(tmp_path / "settle.dat", columns)


def test_first_order_settling(cli, tmp_path):
    # a carry dip of 9 LSB below code 511 decays with 4 ns, so it enters 1 LSB after 4 ln 10 ns
    rise = lambda t: -10 * np.exp(-t / 4)
    fall = lambda t: 5 * np.exp(-t / 3)
    run = cli("settle", settle_file(tmp_path, rise, fall))
    assert run.returncode == 0, run.stderr
    assert list(run.figures) == NAMES
    assert run.figures["settle_ns"] == pytest.approx(4 * math.log(10), abs=0.02)
    assert run.figures["fall_settle_ns"] == pytest.approx(3 * math.log(5), abs=0.02)
    assert run.figures["rise_lsb"] == pytest.approx(1.0, abs=1e-4)
    assert run.figures["fall_lsb"] == pytest.approx(1.0, abs=1e-4)
    assert run.figures["rise_glitch_pc"] == pytest.approx(40 * (1 - math.exp(-6.25)) * LSB_NS_PC, abs=1e-4)
    assert run.figures["fall_glitch_pc"] == pytest.approx(15 * (1 - math.exp(-25 / 3)) * LSB_NS_PC, abs=1e-4)
    # the fall starts 4 LSB above the old 512; the first point after an edge is 1 ps after it, where the
    # jumps have decayed by a part in 4000 and 3000
    assert run.figures["rise_backward_lsb"] == pytest.approx(9, abs=0.01)
    assert run.figures["fall_backward_lsb"] == pytest.approx(4, abs=0.01)


def test_large_steps_settle(cli, tmp_path):
    # 1023 LSB decaying with 5 ns enters 1 LSB after 5 ln 1023 ns, 512 LSB with 3 ns after 3 ln 512 ns
    run = cli("settle", settle_file(tmp_path))
    assert run.returncode == 0, run.stderr
    assert run.figures["step_up_settle_ns"] == pytest.approx(5 * math.log(1023), abs=0.02)
    assert run.figures["step_down_settle_ns"] == pytest.approx(3 * math.log(512), abs=0.02)
    assert run.figures["settle_ns"] == pytest.approx(0, abs=1e-9)
    assert run.figures["fall_settle_ns"] == pytest.approx(0, abs=1e-9)
    # first-order carries: settled from 25 ns on, and never past the old held value
    assert run.figures["rise_margin_lsb"] == pytest.approx(0.5, abs=1e-4)
    assert run.figures["fall_margin_lsb"] == pytest.approx(0.5, abs=1e-4)
    assert run.figures["carry_margin_lsb"] == pytest.approx(0.5, abs=1e-4)
    assert run.figures["rise_backward_lsb"] == pytest.approx(0, abs=1e-9)
    assert run.figures["fall_backward_lsb"] == pytest.approx(0, abs=1e-9)
    assert run.figures["drop_tail_lsb"] == pytest.approx(0, abs=1e-6)
    for name in ("vbc_rise_mv", "vbc_fall_mv", "vbc_step_up_mv", "vbc_step_down_mv"):
        assert run.figures[name] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("early, late, settle_ns", [
    (3.0, -2.0, 16 + math.sqrt(math.log(2))),
    (-2.0, 3.0, 16 + math.sqrt(math.log(3))),
])
def test_last_crossing_in_either_order(cli, tmp_path, early, late, settle_ns):
    def rise(t):
        return early * np.exp(-((t - 6) ** 2)) + late * np.exp(-((t - 16) ** 2))
    run = cli("settle", settle_file(tmp_path, rise, FALL))
    assert run.figures["settle_ns"] == pytest.approx(settle_ns, abs=0.02)
    assert run.figures["fall_settle_ns"] == pytest.approx(0, abs=1e-9)


def test_fall_settle_last_crossing(cli, tmp_path):
    # the same late lobe on the fall: the last exit from 1 LSB of the held 511 is 16 + sqrt(ln 3) ns
    fall = lambda t: -2.0 * np.exp(-((t - 6) ** 2)) + 3.0 * np.exp(-((t - 16) ** 2))
    run = cli("settle", settle_file(tmp_path, RISE, fall))
    assert run.figures["fall_settle_ns"] == pytest.approx(16 + math.sqrt(math.log(3)), abs=0.02)
    assert run.figures["settle_ns"] == pytest.approx(0, abs=1e-9)


def backward_fall(t):
    """512 to 511 that first rises 7 LSB above the old 512 at 5 ns, is back at 512 at 10 ns, then decays."""
    return np.where(t < 10, 1 + 7 * np.sin(np.pi * np.minimum(t, 10) / 10), np.exp(-(t - 10) / 2))


def test_backward_excursion_and_glitch_on_each_carry(cli, tmp_path):
    # the rise dips 3 LSB below the old 511 and decays with 4 ns
    rise = lambda t: -4 * np.exp(-t / 4)
    run = cli("settle", settle_file(tmp_path, rise, backward_fall))
    assert run.returncode == 0, run.stderr
    assert run.figures["fall_backward_lsb"] == pytest.approx(7, abs=1e-3)
    assert run.figures["rise_backward_lsb"] == pytest.approx(3, abs=0.01)
    # the fall is outside 1 LSB of 511 until it is back at 512, at 10 ns
    assert run.figures["fall_settle_ns"] == pytest.approx(10, abs=0.02)
    assert run.figures["settle_ns"] == pytest.approx(4 * math.log(4), abs=0.02)
    # net areas in the 25 ns after each edge: 16 (1 - e^-6.25) and 10 + 140 / pi + 2 (1 - e^-7.5) LSB ns
    rise_area = 16 * (1 - math.exp(-6.25))
    fall_area = 10 + 140 / math.pi + 2 * (1 - math.exp(-7.5))
    assert run.figures["rise_glitch_pc"] == pytest.approx(rise_area * LSB_NS_PC, abs=1e-4)
    assert run.figures["fall_glitch_pc"] == pytest.approx(fall_area * LSB_NS_PC, abs=1e-4)


def test_backward_excursion_of_rise(cli, tmp_path):
    # the rise first dips 6 LSB below the old 511, then overshoots 512 by 2 LSB, which is not backward
    def rise(t):
        dip = np.where(t < 10, -1 - 6 * np.sin(np.pi * np.minimum(t, 10) / 10), -np.exp(-(t - 10) / 2))
        return dip + bump(3, 20, 3)(t)
    run = cli("settle", settle_file(tmp_path, rise, FALL))
    assert run.figures["rise_backward_lsb"] == pytest.approx(6, abs=1e-3)
    assert run.figures["fall_backward_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("rise_dip, fall_bump, rise_margin, fall_margin", [
    (-0.3, 0.4, 0.2, 0.1),
    (-0.45, 0.2, 0.05, 0.3),
])
def test_carry_margin_takes_the_worse_carry(cli, tmp_path, rise_dip, fall_bump, rise_margin, fall_margin):
    # a late lobe toward the old code, 200 ns after the rise and 300 ns after the fall
    rise = added(RISE, bump(rise_dip, 200))
    fall = added(FALL, bump(fall_bump, 300))
    run = cli("settle", settle_file(tmp_path, rise, fall))
    assert run.returncode == 0, run.stderr
    assert run.figures["rise_margin_lsb"] == pytest.approx(rise_margin, abs=2e-3)
    assert run.figures["fall_margin_lsb"] == pytest.approx(fall_margin, abs=2e-3)
    assert run.figures["carry_margin_lsb"] == pytest.approx(min(rise_margin, fall_margin), abs=2e-3)
    # lobes under 1 LSB neither unsettle the carry nor go past the old code
    assert run.figures["settle_ns"] == pytest.approx(0, abs=1e-9)
    assert run.figures["rise_backward_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("carry", ["rise", "fall"])
def test_late_midpoint_crossing_gives_negative_margin(cli, tmp_path, carry):
    # the old code's 1 LSB decays with 100 ns, so the output crosses the midpoint at 100 ln 2 ns and sits
    # e^-0.25 LSB from the new code, 0.279 LSB on the old side, at 25 ns
    slow = {"rise": first_order(511, 512, 100.0), "fall": first_order(512, 511, 100.0)}
    waves = {"rise": RISE, "fall": FALL, carry: slow[carry]}
    run = cli("settle", settle_file(tmp_path, waves["rise"], waves["fall"]))
    assert run.returncode == 0, run.stderr
    other = "fall" if carry == "rise" else "rise"
    assert run.figures[f"{carry}_margin_lsb"] == pytest.approx(0.5 - math.exp(-0.25), abs=1e-3)
    assert run.figures[f"{other}_margin_lsb"] == pytest.approx(0.5, abs=1e-4)
    assert run.figures["carry_margin_lsb"] == pytest.approx(0.5 - math.exp(-0.25), abs=1e-3)


def test_vbc_excursion_on_each_edge(cli, tmp_path):
    # levels per code in mV, and a pulse after each edge; the excursion is from vbc 1 ns before the edge:
    # 0 to 1023: +40, 1023 to 511: 10 - 25 at the edge, 511 to 512: +3, 512 to 511: -6 - 5 at the edge
    levels = [600.0, 600.0, 610.0, 610.0, 604.0]
    pulses = [flat, lambda t: 40 * np.exp(-t / 5), lambda t: -25 * np.exp(-t / 10),
              lambda t: 3 * np.exp(-t / 2), lambda t: -5 * np.exp(-t / 2)]
    run = cli("settle", settle_file(tmp_path, vbc_levels=levels, vbc_pulses=pulses))
    assert run.returncode == 0, run.stderr
    # read at the first point after the edge, 1 ps after it
    assert run.figures["vbc_step_up_mv"] == pytest.approx(40, abs=0.01)
    assert run.figures["vbc_step_down_mv"] == pytest.approx(15, abs=0.01)
    assert run.figures["vbc_rise_mv"] == pytest.approx(3, abs=0.01)
    assert run.figures["vbc_fall_mv"] == pytest.approx(11, abs=0.01)


def test_drop_tail_against_held_511(cli, tmp_path):
    # after 1023 to 511 the output creeps down as 6 LSB * 1 us / (t + 1 us) besides its 3 ns settling
    tail = lambda t: 6 * 1000 / (t + 1000)
    run = cli("settle", settle_file(tmp_path, step_down=added(STEP_DOWN, tail)))
    assert run.returncode == 0, run.stderr
    held = 6 * 1000 / (HELD_NS + 1000)
    assert run.figures["drop_tail_lsb"] == pytest.approx(4 - held, abs=2e-3)


def test_flat_output_prints_nan(cli, tmp_path):
    run = cli("settle", settle_file(tmp_path, flat, flat, codes=(0,) * 5, step_up=flat, step_down=flat))
    assert run.returncode == 0, run.stderr
    assert list(run.figures) == NAMES
    for name in NAMES:
        assert f"{name} = nan" in run.stdout.splitlines()
    assert "no LSB" in run.stdout


def test_register_stuck_at_511_prints_nan(cli, tmp_path):
    run = cli("settle", settle_file(tmp_path, flat, flat, codes=(0, 1023, 511, 511, 511)))
    assert run.returncode == 0, run.stderr
    assert run.figures["rise_lsb"] == pytest.approx(0, abs=1e-4)
    for name in CARRY_NAMES:
        assert math.isnan(run.figures[name]), name
    assert run.figures["step_up_settle_ns"] == pytest.approx(5 * math.log(1023), abs=0.02)
    assert run.figures["step_down_settle_ns"] == pytest.approx(3 * math.log(512), abs=0.02)
    assert "did not step up" in run.stdout
    assert "did not step down" in run.stdout


def test_fall_missing_prints_nan_for_fall_only(cli, tmp_path):
    run = cli("settle", settle_file(tmp_path, RISE, flat, codes=(0, 1023, 511, 512, 512)))
    assert run.returncode == 0, run.stderr
    for name in ("fall_settle_ns", "fall_margin_lsb", "carry_margin_lsb", "fall_backward_lsb",
                 "fall_glitch_pc", "vbc_fall_mv"):
        assert math.isnan(run.figures[name]), name
    assert run.figures["rise_margin_lsb"] == pytest.approx(0.5, abs=1e-4)
    assert "did not step down" in run.stdout
    assert "did not step up" not in run.stdout


def test_no_drop_from_1023_prints_nan(cli, tmp_path):
    run = cli("settle", settle_file(tmp_path, step_down=flat, codes=(0, 1023, 1023, 1024, 1023)))
    assert run.returncode == 0, run.stderr
    for name in ("step_down_settle_ns", "vbc_step_down_mv", "drop_tail_lsb"):
        assert math.isnan(run.figures[name]), name
    assert run.figures["rise_lsb"] == pytest.approx(1.0, abs=1e-4)
    assert run.figures["settle_ns"] == pytest.approx(0, abs=1e-9)
    assert "did not drop from 1023" in run.stdout


@pytest.mark.parametrize("edges, end", [
    (EDGES[:4], END),
    (np.append(EDGES, 5.6e-6), 6.62e-6),
    (EDGES, EDGES[-1] + 0.5e-6),
    (np.array([0.5, 1.52, 2.0, 3.56, 4.58]) * 1e-6, END),
])
def test_wrong_clock_fails(cli, tmp_path, edges, end):
    codes = (0, 1023, 511, 512, 511, 511)[: len(edges)]
    columns = transient(edges, end, [code * LSB for code in codes], [flat] * len(edges))
    run = cli("settle", write(tmp_path / "settle.dat", columns))
    assert run.returncode != 0
    assert "error:" in run.stderr


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:5000],
    lambda lines: lines[:5000] + [lines[5000][:20]],
    lambda lines: lines[:5000] + [" 4.0e-06 nan 0.0 0.6"] + lines[5001:],
    lambda lines: lines[:5000] + [" 4.0e-06 1.2e-0S 0.0 0.6"] + lines[5001:],
    lambda lines: lines[:5000] + [" 4.0e-06 1.2e-06 0.0"] + lines[5001:],
])
def test_broken_file_fails(cli, tmp_path, damage):
    path = settle_file(tmp_path)
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    run = cli("settle", path)
    assert run.returncode != 0
    assert "error:" in run.stderr


def test_three_columns_fail(cli, tmp_path):
    # the file the deck wrote before vbc was added
    time, current, clock, _ = transient(EDGES, END, [code * LSB for code in CODES],
                                        [flat, STEP_UP, STEP_DOWN, RISE, FALL])
    run = cli("settle", write(tmp_path / "settle.dat", (time, current, clock), "time iout v(clk)"))
    assert run.returncode != 0
    assert "header has 3 columns, expected 4" in run.stderr


@pytest.mark.parametrize("carry", [3, 4])
def test_glitch_too_few_points_fails(cli, tmp_path, carry):
    path = settle_file(tmp_path)
    lines = path.read_text().splitlines()
    edge = EDGES[carry]
    kept = [line for line in lines[1:] if not edge < float(line.split()[0]) < edge + 25e-9]
    path.write_text("\n".join(lines[:1] + kept) + "\n")
    run = cli("settle", path)
    assert run.returncode != 0
    assert "time points in the 25 ns after the" in run.stderr
    assert ("511 to 512" if carry == 3 else "512 to 511") in run.stderr


@pytest.mark.parametrize("carry", [3, 4])
def test_margin_too_few_points_fails(cli, tmp_path, carry):
    path = settle_file(tmp_path)
    lines = path.read_text().splitlines()
    start = EDGES[carry] + 26e-9
    stop = EDGES[carry + 1] - 2e-9 if carry + 1 < len(EDGES) else END - 1e-9
    kept = [line for line in lines[1:] if not start < float(line.split()[0]) < stop]
    path.write_text("\n".join(lines[:1] + kept) + "\n")
    run = cli("settle", path)
    assert run.returncode != 0
    assert "margin window" in run.stderr
    assert ("511 to 512" if carry == 3 else "512 to 511") in run.stderr


def test_missing_file_fails(cli, tmp_path):
    run = cli("settle", tmp_path / "absent.dat")
    assert run.returncode != 0
    assert "error:" in run.stderr
