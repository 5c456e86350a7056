import math

import numpy as np
import pytest

LSB = 1.5625e-6
# clock edges and end of run as in benches/settle.sp
EDGES = np.array([0.5, 1.5, 4.5, 6.5, 7.5, 8.5, 9.5, 10.5, 11.5, 12.5]) * 1e-6
END = 15.5e-6
CODES = (0, 1023, 511, 512, 511, 31, 32, 31, 1023, 0)
TAGS = ("up_0_1023", "drop_1023_511", "rise_511_512", "fall_512_511", "down_511_31", "rise_31_32", "fall_32_31",
        "up_31_1023", "down_1023_0")
# 1 LSB times 1 ns, in pC
LSB_NS_PC = LSB * 1e-9 * 1e12

CARRY = ["margin_lsb", "backward_lsb", "glitch_pc"]
NAMES = (["rise_lsb", "fall_lsb", "settle_ns", "carry_fall_settle_ns"]
         + [f"{way}_{figure}" for figure in CARRY for way in ("rise", "fall")] + ["vbc_rise_mv", "vbc_fall_mv"]
         + ["div_rise_lsb", "div_fall_lsb", "div_settle_ns", "div_fall_settle_ns"]
         + [f"div_{way}_{figure}" for figure in CARRY for way in ("rise", "fall")]
         + ["vbc_div_rise_mv", "vbc_div_fall_mv", "fall_settle_ns", "carry_margin_lsb",
            "large_up_settle_ns", "large_down_settle_ns", "large_settle_ns", "large_up_tail_lsb",
            "large_down_tail_lsb", "vbc_large_up_mv", "vbc_large_down_mv", "drop_settle_ns", "drop_tail_lsb",
            "vbc_drop_mv"]
         + [f"{figure}_{tag}" for tag in TAGS for figure in ("overshoot_pct", "charge_pc", "peak_fs")]
         + ["overshoot_pct", "step_charge_pc", "peak_fs"])
DIV_NAMES = ["div_settle_ns", "div_fall_settle_ns", "div_rise_margin_lsb", "div_fall_margin_lsb",
             "div_rise_backward_lsb", "div_fall_backward_lsb", "div_rise_glitch_pc", "div_fall_glitch_pc",
             "vbc_div_rise_mv", "vbc_div_fall_mv", "fall_settle_ns", "carry_margin_lsb",
             "overshoot_pct_rise_31_32", "charge_pc_rise_31_32", "peak_fs_rise_31_32",
             "overshoot_pct_fall_32_31", "charge_pc_fall_32_31", "peak_fs_fall_32_31",
             "overshoot_pct", "step_charge_pc", "peak_fs"]


def first_order(start, final, tau_ns):
    """Deviation from the final code in LSB, time after the edge in ns."""
    return lambda t: (start - final) * np.exp(-t / tau_ns)


def flat(t):
    return 0 * t


def bump(height, centre_ns, width_ns=20):
    return lambda t: height * np.exp(-(((t - centre_ns) / width_ns) ** 2))


def added(*parts):
    return lambda t: sum(part(t) for part in parts)


def half_sine(height, start_ns, length_ns):
    return lambda t: height * np.sin(np.pi * np.clip(t - start_ns, 0, length_ns) / length_ns)


# first-order settling of every step, with time constants in ns
TAUS = (5.0, 3.0, 2.0, 2.0, 3.0, 2.0, 2.0, 4.0, 4.0)
CLEAN = {tag: first_order(CODES[index], CODES[index + 1], tau)
         for index, (tag, tau) in enumerate(zip(TAGS, TAUS))}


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
    after = np.geomspace(1e-12, 3e-6, 3000)
    time = np.concatenate([np.linspace(0, end, 200), *[edge + after for edge in edges],
                           edges - 0.05e-9, edges, edges + 25e-9, edges + 25.1e-9])
    time = np.unique(time[time <= end])
    # points closer than the file's 11 digits would be written as one time with two values
    time = time[np.append(True, np.diff(time) > 1e-15)]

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


def settle_file(tmp_path, codes=CODES, vbc_levels=None, vbc_pulses=None, edges=EDGES, end=END, **steps):
    """Write settle.dat where steps, by tag, give the deviation in LSB after each edge; the rest settle cleanly."""
    currents = [code * LSB for code in codes]
    deviations = ([flat] + [steps.get(tag, CLEAN[tag]) for tag in TAGS] + [flat] * len(edges))[: len(edges)]
    columns = transient(edges, end, currents, deviations, vbc_levels, vbc_pulses)
    return write(tmp_path / "settle.dat", columns)


def test_clean_sequence(cli, tmp_path):
    run = cli("settle", settle_file(tmp_path))
    assert run.returncode == 0, run.stderr
    assert list(run.figures) == NAMES

    # 1023 LSB decaying with 5 ns enters 1 LSB after 5 ln 1023 ns, and the rest likewise
    assert run.figures["large_up_settle_ns"] == pytest.approx(5 * math.log(1023), abs=0.02)
    assert run.figures["large_down_settle_ns"] == pytest.approx(4 * math.log(1023), abs=0.02)
    assert run.figures["large_settle_ns"] == pytest.approx(5 * math.log(1023), abs=0.02)
    assert run.figures["drop_settle_ns"] == pytest.approx(3 * math.log(512), abs=0.02)
    for name in ("large_up_tail_lsb", "large_down_tail_lsb", "drop_tail_lsb"):
        assert run.figures[name] == pytest.approx(0, abs=1e-6), name

    # 1 LSB carries decaying from the old code never leave 1 LSB of the new one nor go past the old
    for prefix in ("", "div_"):
        assert run.figures[f"{prefix}rise_lsb"] == pytest.approx(1, abs=1e-4)
        assert run.figures[f"{prefix}fall_lsb"] == pytest.approx(1, abs=1e-4)
        for way in ("rise", "fall"):
            assert run.figures[f"{prefix}{way}_margin_lsb"] == pytest.approx(0.5, abs=1e-4)
            assert run.figures[f"{prefix}{way}_backward_lsb"] == pytest.approx(0, abs=1e-9)
    for name in ("settle_ns", "carry_fall_settle_ns", "div_settle_ns", "div_fall_settle_ns", "fall_settle_ns"):
        assert run.figures[name] == pytest.approx(0, abs=1e-9), name
    assert run.figures["carry_margin_lsb"] == pytest.approx(0.5, abs=1e-4)

    # nothing rises past the larger of old and new, and the peak of each step is that value
    for index, tag in enumerate(TAGS):
        assert run.figures[f"overshoot_pct_{tag}"] == pytest.approx(0, abs=1e-9), tag
        assert run.figures[f"charge_pc_{tag}"] == pytest.approx(0, abs=1e-9), tag
        top = max(CODES[index], CODES[index + 1]) / 1023
        assert run.figures[f"peak_fs_{tag}"] == pytest.approx(top, abs=1e-6), tag
    assert run.figures["overshoot_pct"] == pytest.approx(0, abs=1e-9)
    assert run.figures["step_charge_pc"] == pytest.approx(0, abs=1e-9)
    assert run.figures["peak_fs"] == pytest.approx(1, abs=1e-6)
    for name in NAMES:
        if name.startswith("vbc_"):
            assert run.figures[name] == pytest.approx(0, abs=1e-6), name
    assert run.stdout.count(" = ") == len(NAMES)


@pytest.mark.parametrize("prefix, rise_tag, fall_tag, rise_name, fall_name", [
    ("", "rise_511_512", "fall_512_511", "settle_ns", "carry_fall_settle_ns"),
    ("div_", "rise_31_32", "fall_32_31", "div_settle_ns", "div_fall_settle_ns"),
])
def test_carry_settling_and_glitch(cli, tmp_path, prefix, rise_tag, fall_tag, rise_name, fall_name):
    # a dip of 9 LSB below the old code decays with 4 ns, so it enters 1 LSB after 4 ln 10 ns
    steps = {rise_tag: lambda t: -10 * np.exp(-t / 4), fall_tag: lambda t: 5 * np.exp(-t / 3)}
    run = cli("settle", settle_file(tmp_path, **steps))
    assert run.returncode == 0, run.stderr
    assert run.figures[rise_name] == pytest.approx(4 * math.log(10), abs=0.02)
    assert run.figures[fall_name] == pytest.approx(3 * math.log(5), abs=0.02)
    assert run.figures["fall_settle_ns"] == pytest.approx(3 * math.log(5), abs=0.02)
    rise_area, fall_area = 40 * (1 - math.exp(-6.25)), 15 * (1 - math.exp(-25 / 3))
    assert run.figures[f"{prefix}rise_glitch_pc"] == pytest.approx(rise_area * LSB_NS_PC, abs=1e-4)
    assert run.figures[f"{prefix}fall_glitch_pc"] == pytest.approx(fall_area * LSB_NS_PC, abs=1e-4)
    # read 1 ps after the edge, where the jumps have decayed by a part in 4000 and 3000
    assert run.figures[f"{prefix}rise_backward_lsb"] == pytest.approx(9, abs=0.01)
    assert run.figures[f"{prefix}fall_backward_lsb"] == pytest.approx(4, abs=0.01)
    # the fall is above the old code, 1 LSB over the new one, until 3 ln 5 ns
    assert run.figures[f"charge_pc_{fall_tag}"] == pytest.approx((12 - 3 * math.log(5)) * LSB_NS_PC, abs=1e-5)
    assert run.figures[f"charge_pc_{rise_tag}"] == pytest.approx(0, abs=1e-9)


def test_last_crossing_in_either_order(cli, tmp_path):
    # lobes at 6 and 16 ns: the last exit from 1 LSB is 16 + sqrt(ln 2) or 16 + sqrt(ln 3) ns
    fall = lambda t: -2.0 * np.exp(-((t - 6) ** 2)) + 3.0 * np.exp(-((t - 16) ** 2))
    rise = lambda t: 3.0 * np.exp(-((t - 6) ** 2)) - 2.0 * np.exp(-((t - 16) ** 2))
    run = cli("settle", settle_file(tmp_path, rise_511_512=rise, fall_32_31=fall))
    assert run.returncode == 0, run.stderr
    assert run.figures["settle_ns"] == pytest.approx(16 + math.sqrt(math.log(2)), abs=0.02)
    assert run.figures["div_fall_settle_ns"] == pytest.approx(16 + math.sqrt(math.log(3)), abs=0.02)
    assert run.figures["carry_fall_settle_ns"] == pytest.approx(0, abs=1e-9)
    assert run.figures["fall_settle_ns"] == pytest.approx(16 + math.sqrt(math.log(3)), abs=0.02)


@pytest.mark.parametrize("carry_tau, div_tau", [(3.0, 4.0), (4.0, 3.0)])
def test_slower_fall_sets_fall_settle(cli, tmp_path, carry_tau, div_tau):
    # 12 LSB above the new code decaying with tau enters 1 LSB after tau ln 12 ns
    steps = {"fall_512_511": lambda t: 12 * np.exp(-t / carry_tau),
             "fall_32_31": lambda t: 12 * np.exp(-t / div_tau)}
    run = cli("settle", settle_file(tmp_path, **steps))
    assert run.returncode == 0, run.stderr
    assert run.figures["carry_fall_settle_ns"] == pytest.approx(carry_tau * math.log(12), abs=0.02)
    assert run.figures["div_fall_settle_ns"] == pytest.approx(div_tau * math.log(12), abs=0.02)
    assert run.figures["fall_settle_ns"] == pytest.approx(4 * math.log(12), abs=0.02)


@pytest.mark.parametrize("lobes, margins", [
    ((-0.3, 0.4, -0.2, 0.3), (0.2, 0.1, 0.3, 0.2)),
    ((-0.2, 0.2, -0.45, 0.3), (0.3, 0.3, 0.05, 0.2)),
    ((-0.2, 0.2, -0.3, 0.42), (0.3, 0.3, 0.2, 0.08)),
])
def test_carry_margin_takes_the_worst_of_four(cli, tmp_path, lobes, margins):
    # a late lobe toward the old code, 200 ns after each rise and 300 ns after each fall
    steps = {tag: added(CLEAN[tag], bump(lobe, 200 if "rise" in tag else 300))
             for tag, lobe in zip(("rise_511_512", "fall_512_511", "rise_31_32", "fall_32_31"), lobes)}
    run = cli("settle", settle_file(tmp_path, **steps))
    assert run.returncode == 0, run.stderr
    names = ("rise_margin_lsb", "fall_margin_lsb", "div_rise_margin_lsb", "div_fall_margin_lsb")
    for name, margin in zip(names, margins):
        assert run.figures[name] == pytest.approx(margin, abs=2e-3), name
    assert run.figures["carry_margin_lsb"] == pytest.approx(min(margins), abs=2e-3)
    # lobes under 1 LSB neither unsettle a carry nor go past the old code
    assert run.figures["fall_settle_ns"] == pytest.approx(0, abs=1e-9)
    assert run.figures["div_rise_backward_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("tag", ["rise_31_32", "fall_32_31"])
def test_late_midpoint_crossing_gives_negative_margin(cli, tmp_path, tag):
    # the old code's 1 LSB decays with 100 ns, so at 25 ns the output sits e^-0.25 LSB from the new code,
    # 0.279 LSB on the old side of the midpoint
    old, new = (31, 32) if tag == "rise_31_32" else (32, 31)
    run = cli("settle", settle_file(tmp_path, **{tag: first_order(old, new, 100.0)}))
    assert run.returncode == 0, run.stderr
    way = tag.split("_")[0]
    assert run.figures[f"div_{way}_margin_lsb"] == pytest.approx(0.5 - math.exp(-0.25), abs=1e-3)
    assert run.figures["carry_margin_lsb"] == pytest.approx(0.5 - math.exp(-0.25), abs=1e-3)


def test_backward_excursion_of_divider_fall(cli, tmp_path):
    # 32 to 31 first rises 7 LSB above the old 32 at 5 ns, is back at 32 at 10 ns, then decays with 2 ns
    fall = lambda t: np.where(t < 10, 1 + 7 * np.sin(np.pi * np.minimum(t, 10) / 10), np.exp(-(t - 10) / 2))
    run = cli("settle", settle_file(tmp_path, fall_32_31=fall))
    assert run.returncode == 0, run.stderr
    assert run.figures["div_fall_backward_lsb"] == pytest.approx(7, abs=1e-3)
    assert run.figures["div_fall_settle_ns"] == pytest.approx(10, abs=0.02)
    fall_area = 10 + 140 / math.pi + 2 * (1 - math.exp(-7.5))
    assert run.figures["div_fall_glitch_pc"] == pytest.approx(fall_area * LSB_NS_PC, abs=1e-4)
    # only the half sine lies above the old code
    assert run.figures["charge_pc_fall_32_31"] == pytest.approx(140 / math.pi * LSB_NS_PC, abs=1e-4)
    assert run.figures["overshoot_pct_fall_32_31"] == pytest.approx(7 * 100 / 1023, abs=1e-4)
    assert run.figures["peak_fs_fall_32_31"] == pytest.approx(39 / 1023, abs=1e-6)


@pytest.mark.parametrize("tag, amplitude, tau", [("up_0_1023", -20.0, 500.0), ("down_1023_0", 12.0, 400.0)])
def test_large_step_tail(cli, tmp_path, tag, amplitude, tau):
    # a slow exponential on top of the fast step; its final value is read at the end of the 3 us hold
    hold = 2999 if tag == "up_0_1023" else 3000
    steps = {tag: added(CLEAN[tag], lambda t: amplitude * np.exp(-t / tau))}
    run = cli("settle", settle_file(tmp_path, **steps))
    assert run.returncode == 0, run.stderr

    # held 1023 of edge 2 carries what is left of the tail, and sets the LSB
    left = amplitude * math.exp(-hold / tau)
    lsb = (1023 + left) / 1023 if tag == "up_0_1023" else 1.0
    distance = abs(amplitude * math.exp(-1000 / tau) - left) / lsb
    name = "large_up" if tag == "up_0_1023" else "large_down"
    assert run.figures[f"{name}_tail_lsb"] == pytest.approx(distance, rel=1e-4)
    # the tail leaves 1 LSB of the final value where |amplitude| e^(-t / tau) = LSB + |left|
    settle = tau * math.log(abs(amplitude) / (lsb + abs(left)))
    assert run.figures[f"{name}_settle_ns"] == pytest.approx(settle, abs=0.05)
    assert run.figures["large_settle_ns"] == pytest.approx(settle, abs=0.05)


def test_drop_tail_against_held_511(cli, tmp_path):
    # after 1023 to 511 the output creeps down as 6 LSB * 1 us / (t + 1 us); 511 is held 1999 ns
    tail = lambda t: 6 * 1000 / (t + 1000)
    run = cli("settle", settle_file(tmp_path, drop_1023_511=added(CLEAN["drop_1023_511"], tail)))
    assert run.returncode == 0, run.stderr
    assert run.figures["drop_tail_lsb"] == pytest.approx(3 - 6000 / 2999, abs=2e-3)
    # the tail is above 1 LSB from the held value until 6000 / (t + 1000) = 1 + 6000 / 2999
    assert run.figures["drop_settle_ns"] == pytest.approx(6000 / (1 + 6000 / 2999) - 1000, abs=0.05)


def test_overshoot_on_upward_step(cli, tmp_path):
    # 31 to 1023 ramps to the new code in 10 ns, then rises 40 LSB above it in a 10 ns half sine
    step = added(lambda t: -992 * (1 - np.minimum(t, 10) / 10), half_sine(40, 10, 10))
    run = cli("settle", settle_file(tmp_path, up_31_1023=step))
    assert run.returncode == 0, run.stderr
    assert run.figures["overshoot_pct_up_31_1023"] == pytest.approx(40 / 1023 * 100, abs=1e-3)
    assert run.figures["charge_pc_up_31_1023"] == pytest.approx(800 / math.pi * LSB_NS_PC, abs=1e-5)
    assert run.figures["peak_fs_up_31_1023"] == pytest.approx(1063 / 1023, abs=1e-5)
    assert run.figures["overshoot_pct"] == pytest.approx(40 / 1023 * 100, abs=1e-3)
    assert run.figures["step_charge_pc"] == pytest.approx(800 / math.pi * LSB_NS_PC, abs=1e-5)
    assert run.figures["peak_fs"] == pytest.approx(1063 / 1023, abs=1e-5)


def test_wrong_way_peak_on_downward_step(cli, tmp_path):
    # 1023 to 0 first rises 30 LSB above the old 1023 in a 10 ns half sine, then decays with 2 ns
    step = lambda t: np.where(t < 10, 1023 + half_sine(30, 0, 10)(t), 1023 * np.exp(-(t - 10) / 2))
    # 511 to 31 undershoots the new code by 20 LSB, which is below both codes and does not count
    undershoot = added(CLEAN["down_511_31"], bump(-20, 30, 3))
    run = cli("settle", settle_file(tmp_path, down_1023_0=step, down_511_31=undershoot))
    assert run.returncode == 0, run.stderr
    assert run.figures["overshoot_pct_down_1023_0"] == pytest.approx(30 / 1023 * 100, abs=1e-3)
    assert run.figures["charge_pc_down_1023_0"] == pytest.approx(600 / math.pi * LSB_NS_PC, abs=1e-5)
    assert run.figures["peak_fs_down_1023_0"] == pytest.approx(1053 / 1023, abs=1e-5)
    assert run.figures["large_down_settle_ns"] == pytest.approx(10 + 2 * math.log(1023), abs=0.02)
    assert run.figures["overshoot_pct_down_511_31"] == pytest.approx(0, abs=1e-9)
    assert run.figures["charge_pc_down_511_31"] == pytest.approx(0, abs=1e-9)
    assert run.figures["peak_fs_down_511_31"] == pytest.approx(511 / 1023, abs=1e-6)
    assert run.figures["peak_fs"] == pytest.approx(1053 / 1023, abs=1e-5)


def test_vbc_excursion_on_each_edge(cli, tmp_path):
    # levels per code and a pulse after each edge, in mV; the excursion is from vbc 1 ns before the edge
    levels = [600.0, 600.0, 610.0, 610.0, 604.0, 604.0, 604.0, 598.0, 598.0, 600.0]
    pulses = [flat, lambda t: 40 * np.exp(-t / 5), lambda t: -25 * np.exp(-t / 10), flat, flat, flat,
              lambda t: 3 * np.exp(-t / 2), lambda t: -5 * np.exp(-t / 2), flat, lambda t: -30 * np.exp(-t / 8)]
    run = cli("settle", settle_file(tmp_path, vbc_levels=levels, vbc_pulses=pulses))
    assert run.returncode == 0, run.stderr
    # read at the first point after the edge, 1 ps after it
    expected = {"vbc_large_up_mv": 40, "vbc_drop_mv": 15, "vbc_rise_mv": 0, "vbc_fall_mv": 6,
                "vbc_div_rise_mv": 3, "vbc_div_fall_mv": 11, "vbc_large_down_mv": 28}
    for name, value in expected.items():
        assert run.figures[name] == pytest.approx(value, abs=0.01), name


@pytest.mark.parametrize("codes, missing, notes", [
    ((0, 1023, 511, 512, 511, 31, 31, 31, 1023, 0), DIV_NAMES,
     ["code 32 does not read above code 31 at edge 7, so the register did not step from 31 to 32",
      "code 31 does not read below code 32 at edge 8, so the register did not step from 32 to 31"]),
    ((0, 1023, 511, 512, 511, 31, 32, 32, 1023, 0),
     ["div_fall_settle_ns", "div_fall_margin_lsb", "fall_settle_ns", "carry_margin_lsb",
      "charge_pc_fall_32_31", "overshoot_pct", "step_charge_pc", "peak_fs"], ["did not step from 32 to 31"]),
    ((0, 1023, 1023, 1024, 1023, 31, 32, 31, 1023, 0),
     ["drop_settle_ns", "drop_tail_lsb", "vbc_drop_mv", "peak_fs_drop_1023_511"],
     ["did not step from 1023 to 511"]),
    ((0, 1023, 511, 512, 511, 31, 32, 31, 1023, 1023),
     ["large_down_settle_ns", "large_settle_ns", "large_down_tail_lsb", "vbc_large_down_mv"],
     ["did not step from 1023 to 0"]),
])
def test_step_that_did_not_happen_prints_nan(cli, tmp_path, codes, missing, notes):
    run = cli("settle", settle_file(tmp_path, codes=codes, **{tag: flat for tag in TAGS}))
    assert run.returncode == 0, run.stderr
    assert list(run.figures) == NAMES
    for name in missing:
        assert math.isnan(run.figures[name]), name
    for note in notes:
        assert note in run.stdout
    assert sum("did not step" in line for line in run.stdout.splitlines()) == len(notes)
    # the carry 511/512 still reads
    assert run.figures["rise_margin_lsb"] == pytest.approx(0.5, abs=1e-4)
    assert run.figures["rise_lsb"] == pytest.approx(1, abs=1e-4)


def test_divider_carry_stuck_keeps_its_size(cli, tmp_path):
    codes = (0, 1023, 511, 512, 511, 31, 31, 31, 1023, 0)
    run = cli("settle", settle_file(tmp_path, codes=codes))
    assert run.figures["div_rise_lsb"] == pytest.approx(0, abs=1e-6)
    assert run.figures["div_fall_lsb"] == pytest.approx(0, abs=1e-6)
    assert run.figures["settle_ns"] == pytest.approx(0, abs=1e-9)
    assert run.figures["large_settle_ns"] == pytest.approx(5 * math.log(1023), abs=0.02)


def test_flat_output_prints_nan(cli, tmp_path):
    run = cli("settle", settle_file(tmp_path, codes=(0,) * 10, **{tag: flat for tag in TAGS}))
    assert run.returncode == 0, run.stderr
    assert list(run.figures) == NAMES
    assert all(math.isnan(value) for value in run.figures.values())
    assert "no LSB" in run.stdout


@pytest.mark.parametrize("edges, end, message", [
    (EDGES[:9], END, "9 rising edges, expected 10"),
    (np.append(EDGES, 15.5e-6), 16.5e-6, "11 rising edges, expected 10"),
    (EDGES, 13.0e-6, "edge 10 (code 0) is held 500.0 ns, expected at least 2 us"),
    (np.array([0.5, 1.5, 4.5, 6.5, 7.5, 8.2, 9.5, 10.5, 11.5, 12.5]) * 1e-6, END,
     "edge 5 (code 511) is held 700.0 ns, expected at least 1 us"),
    (np.array([0.5, 1.5, 4.5, 5.5, 7.5, 8.5, 9.5, 10.5, 11.5, 12.5]) * 1e-6, END,
     "edge 3 (code 511) is held 1000.0 ns, expected at least 2 us"),
])
def test_wrong_clock_fails(cli, tmp_path, edges, end, message):
    run = cli("settle", settle_file(tmp_path, codes=(CODES + (0,))[: len(edges)], edges=edges, end=end))
    assert run.returncode == 1
    assert message in run.stderr


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:5000] + [lines[5000][:20]],
    lambda lines: lines[:5000] + [" 4.0e-06 nan 0.0 0.6"] + lines[5001:],
    lambda lines: lines[:5000] + [" 4.0e-06 1.2e-0S 0.0 0.6"] + lines[5001:],
    lambda lines: lines[:5000] + [" 4.0e-06 1.2e-06 0.0"] + lines[5001:],
    lambda lines: lines[:1],
])
def test_broken_file_fails(cli, tmp_path, damage):
    path = settle_file(tmp_path)
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    run = cli("settle", path)
    assert run.returncode == 1
    assert run.stderr.startswith("error:")


def test_truncated_file_fails(cli, tmp_path):
    # cut mid-line with no newline, as a run killed while writing leaves it
    path = settle_file(tmp_path)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    run = cli("settle", path)
    assert run.returncode == 1
    assert "truncated" in run.stderr


def test_short_run_fails(cli, tmp_path):
    # whole lines up to 8 us: the clock has only four edges
    path = settle_file(tmp_path)
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < 8e-6]
    path.write_text("\n".join(lines[:1] + kept) + "\n")
    run = cli("settle", path)
    assert run.returncode == 1
    assert "5 rising edges, expected 10" in run.stderr


def test_three_columns_fail(cli, tmp_path):
    time, current, clock, _ = transient(EDGES, END, [code * LSB for code in CODES],
                                        [flat] + [CLEAN[tag] for tag in TAGS])
    run = cli("settle", write(tmp_path / "settle.dat", (time, current, clock), "time iout v(clk)"))
    assert run.returncode == 1
    assert "header has 3 columns, expected 4" in run.stderr


def thinned(path, start, stop, every=0):
    """Drop the file's points strictly between start and stop, or all but every so many of them.

    The ends are moved in by 1 fs, so a point written at an edge stays.
    """
    lines = path.read_text().splitlines()
    times = [float(line.split()[0]) for line in lines[1:]]
    inside = [index for index, time in enumerate(times) if start + 1e-15 < time < stop - 1e-15]
    dropped = {index for count, index in enumerate(inside) if not every or count % every}
    kept = [line for index, line in enumerate(lines[1:]) if index not in dropped]
    path.write_text("\n".join(lines[:1] + kept) + "\n")
    return path


@pytest.mark.parametrize("index, step", [(3, "511 to 512"), (7, "32 to 31"), (1, "0 to 1023"), (9, "1023 to 0")])
def test_step_window_too_few_points_fails(cli, tmp_path, index, step):
    edge = EDGES[index]
    run = cli("settle", thinned(settle_file(tmp_path), edge, edge + 25e-9))
    assert run.returncode == 1
    assert f"time points in the 25 ns after the {step} edge" in run.stderr


@pytest.mark.parametrize("index, step", [(4, "512 to 511"), (6, "31 to 32")])
def test_margin_too_few_points_fails(cli, tmp_path, index, step):
    run = cli("settle", thinned(settle_file(tmp_path), EDGES[index] + 26e-9, EDGES[index + 1] - 2e-9))
    assert run.returncode == 1
    assert "margin window" in run.stderr
    assert step in run.stderr


def test_peak_too_few_points_fails(cli, tmp_path):
    # about 40 points left over the hold of 511 to 31, 25 of them in its first 25 ns
    path = thinned(settle_file(tmp_path), EDGES[5] + 25e-9, EDGES[6] - 1e-9)
    run = cli("settle", thinned(path, EDGES[5], EDGES[5] + 25e-9, every=100))
    assert run.returncode == 1
    assert "time points in the 511 to 31 edge's hold" in run.stderr


def test_missing_file_fails(cli, tmp_path):
    run = cli("settle", tmp_path / "absent.dat")
    assert run.returncode == 1
    assert "cannot read" in run.stderr
