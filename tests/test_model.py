import importlib.util
import re
import subprocess

import numpy as np
import pytest

from rakmono import model
from rakmono.sweep import DataError, read_columns

from conftest import ROOT

SOURCES = model.SOURCES
REFERENCE = 10e-6

# a DAC with known currents, every one different so that a swapped state or a factor of 2 shows
OUTPUT = 100e-6 * (1 + 0.01 * np.arange(SOURCES))
DIVIDER = OUTPUT * (1 - 2e-4 * np.arange(1, SOURCES + 1) / SOURCES)
DUMPED = OUTPUT * 1.0002
SHARE = {32: 0.50, 16: 0.26, 8: 0.12, 4: 0.065, 2: 0.031, 1: 0.0155}
TERMINATING = 1 - sum(SHARE.values())
CONDUCTANCE = 3e-9

# Leakage into out of a source's idle out switch, taken from that source, falling as out rises, and of a
# fed branch's off out-side pair.
SOURCE_LEAKAGE = 4e-9 * (1 + 0.1 * np.arange(SOURCES))
IDLE_LEAKAGE, IDLE_CONDUCTANCE = 30e-9, 12e-9
BRANCH_LEAKAGE = {weight: 0.5e-9 * weight ** 0.5 for weight in SHARE}


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def leak(source, out_voltage):
    return SOURCE_LEAKAGE[source] + IDLE_LEAKAGE - IDLE_CONDUCTANCE * out_voltage


def currents(state, out_voltage):
    """Output and dump currents of the known DAC in one block-run state."""
    current = sum(OUTPUT[source] - CONDUCTANCE * out_voltage for source in state.out)
    current += sum(leak(source, out_voltage) for source in range(SOURCES) if source not in state.out)
    dump = sum(DUMPED[source] - leak(source, out_voltage) for source in range(SOURCES)
               if source not in state.out and source != state.divider)
    if state.divider is not None:
        fed = DIVIDER[state.divider] - leak(state.divider, out_voltage)
        for weight, share in SHARE.items():
            if state.bits & weight:
                current += share * fed
            else:
                current += BRANCH_LEAKAGE[weight]
                dump += share * fed
        dump += TERMINATING * fed
    return current, dump


def voltage(index, state):
    return 0.3 + 0.1 * len(state.out) / SOURCES + 0.001 * index


# the idle state with out raised, as the bench sweeps it
LEAKAGE_VOLTAGES = 0.3 + 0.05 * np.arange(15)


def write_leakage(path, voltages=LEAKAGE_VOLTAGES, extra=lambda volts: 0 * volts):
    idle = model.block_states()[model.STATES["idle"]]
    rows = [[volts - voltages[0], *np.array(currents(idle, volts)) + [extra(volts), 0], volts] for volts in voltages]
    return write(path, ["v-sweep", "iout", "idump", "v(out)"], rows)


def block_runs(folder):
    """Block-run files of the known DAC, as the bench writes them."""
    rows = []
    for index, state in enumerate(model.block_states()):
        rows.append([index, *currents(state, voltage(index, state)), REFERENCE, voltage(index, state)])
    blocks = write(folder / "blocks.dat", ["v-sweep", "iout", "idump", "iref", "v(out)"], rows)

    # out 0.4 V lower at code 1023
    fullscale = model.block_states()[model.FULLSCALE]
    conductance = write(folder / "conductance.dat", ["v-sweep", "iout", "v(out)"],
                        [[0, currents(fullscale, 0.72)[0], 0.72], [-0.4, currents(fullscale, 0.32)[0], 0.32]])
    return blocks, conductance, write_leakage(folder / "leakage.dat")


def test_parameters_known_answer(tmp_path):
    """Every parameter of the known DAC, each idle switch's leakage taken at the model's own V(out)."""
    values, reference, _ = model.parameters(*block_runs(tmp_path))
    states = model.block_states()
    mean = SOURCE_LEAKAGE.mean()
    assert values["idle_leakage_current"] == pytest.approx(IDLE_LEAKAGE + mean, rel=1e-9)
    assert values["idle_leakage_conductance"] == pytest.approx(IDLE_CONDUCTANCE, rel=1e-6)

    # a source's own leakage against the mean, which the model adds back for every idle switch
    branches = sum(BRANCH_LEAKAGE.values())
    for source in range(SOURCES):
        own = mean - SOURCE_LEAKAGE[source]
        assert values[f"output_current_{source}"] == pytest.approx(OUTPUT[source] + own, rel=1e-9)
        assert values[f"divider_current_{source}"] == pytest.approx(DIVIDER[source] + own - branches, rel=1e-9)

    # the branches at their own states' out voltages
    for weight, share in SHARE.items():
        index = model.STATES[f"branch_{weight}"]
        fed = DIVIDER[model.BRANCH_SOURCE] - leak(model.BRANCH_SOURCE, voltage(index, states[index]))
        assert values[f"branch_current_{weight}"] == pytest.approx(share * fed - BRANCH_LEAKAGE[weight], rel=1e-9)
    index = model.STATES[f"divider_{model.BRANCH_SOURCE}"]
    fed = DIVIDER[model.BRANCH_SOURCE] - leak(model.BRANCH_SOURCE, voltage(index, states[index]))
    assert values["terminating_current"] == pytest.approx(TERMINATING * fed, rel=1e-9)
    assert values["output_conductance"] == pytest.approx(CONDUCTANCE, rel=1e-5)
    assert reference == pytest.approx(REFERENCE)


def test_parameters_leave_leakage_out_of_the_branches(tmp_path):
    """The branch currents do not carry the idle switches' leakage over the out voltages of their states.

    Without the leakage term, branch 32 read its 16 idle switches' leakage at the dumped state's out
    voltage less that at its own, here 16 * 12 nS * 16 mV = 3.1 nA.
    """
    values, _, _ = model.parameters(*block_runs(tmp_path))
    states = model.block_states()
    at_32, dumped = (model.STATES[name] for name in ("branch_32", f"dumped_{model.BRANCH_SOURCE}"))
    fold = SOURCES * IDLE_CONDUCTANCE * (voltage(at_32, states[at_32]) - voltage(dumped, states[dumped]))
    assert fold > 3e-9
    fed = DIVIDER[model.BRANCH_SOURCE] - leak(model.BRANCH_SOURCE, voltage(at_32, states[at_32]))
    assert abs(values["branch_current_32"] - (SHARE[32] * fed - BRANCH_LEAKAGE[32])) < 1e-3 * fold


def test_idle_leakage_known_answer(tmp_path):
    """The line through the sweep up to code 1023's out voltage, per switch, and no further."""
    path = write_leakage(tmp_path / "leakage.dat", extra=lambda volts: np.where(volts > 0.62, 1e-6 * (volts - 0.62), 0))
    total = sum(currents(model.block_states()[0], 0.3))
    current, conductance = model.idle_leakage(path, 0.6, total)
    assert current == pytest.approx(IDLE_LEAKAGE + SOURCE_LEAKAGE.mean(), rel=1e-9)
    assert conductance == pytest.approx(IDLE_CONDUCTANCE, rel=1e-6)

    # past 0.62 V the bend would lower the line's slope by tens of nS
    _, bent = model.idle_leakage(path, 0.8, total)
    assert bent < IDLE_CONDUCTANCE - 10e-9


@pytest.mark.parametrize("voltages, top, message", [
    (LEAKAGE_VOLTAGES, 1.3, r"out stops at 1 V, below 80% of code 1023's 1.3 V"),
    (LEAKAGE_VOLTAGES, 0.33, r"2 rows up to code 1023's 0.33 V, expected at least 3"),
    (LEAKAGE_VOLTAGES[::-1], 0.6, "does not rise"),
])
def test_idle_leakage_needs_the_codes_span(tmp_path, voltages, top, message):
    path = write_leakage(tmp_path / "leakage.dat", voltages)
    with pytest.raises(DataError, match=message):
        model.idle_leakage(path, top, sum(currents(model.block_states()[0], 0.3)))


def test_idle_leakage_line_reaches_past_a_short_sweep(tmp_path):
    path = write_leakage(tmp_path / "leakage.dat")
    total = sum(currents(model.block_states()[0], 0.3))
    current, conductance = model.idle_leakage(path, 1.2, total)
    assert current == pytest.approx(IDLE_LEAKAGE + SOURCE_LEAKAGE.mean(), rel=1e-9)
    assert conductance == pytest.approx(IDLE_CONDUCTANCE, rel=1e-6)


def test_idle_leakage_false_operating_point_fails(tmp_path):
    """A row at 60 mA, as the false operating points read, fails, and so does a row 0.2 % off the total."""
    total = sum(currents(model.block_states()[0], 0.3))
    for extra in (0.06, 2e-3 * total):
        path = write_leakage(tmp_path / "leakage.dat", extra=lambda volts: np.where(abs(volts - 0.55) < 1e-6, extra, 0))
        with pytest.raises(DataError, match=r"row 6 sends .* uA to out and dump, .* operating point is false"):
            model.idle_leakage(path, 0.6, total)


def test_missing_leakage_sweep_fails(tmp_path, cli):
    blocks, conductance, _ = block_runs(tmp_path)
    result = cli("model", blocks, conductance, tmp_path / "nofile.dat")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_states_drive_one_source_each():
    states = model.block_states()
    assert len(states) == model.FULLSCALE + 1
    for state in states:
        pins = state.pins()
        for source in range(SOURCES):
            assert pins[f"sel_out_{source}"] + pins[f"sel_div_{source}"] + pins[f"sel_dump_{source}"] == 1
        assert all(pins[f"bit_p_{bit}"] != pins[f"bit_n_{bit}"] for bit in range(6))
    assert states[model.STATES["alone_3"]].pins()["sel_out_3"] == 1
    assert states[model.STATES["divider_3"]].pins()["sel_div_3"] == 1
    assert states[model.STATES["branch_16"]].pins()["bit_p_4"] == 1


@pytest.mark.parametrize("run, edit, message", [
    (0, lambda text: text.replace("e-04", "x-04", 1), "is not a number"),
    (0, lambda text: "\n".join(text.splitlines()[:-2]) + "\n", "rows, expected"),
    (0, lambda text: text[:-30], "truncated"),
    (0, lambda text: text.replace(" v(out)", ""), "header has"),
    (2, lambda text: text.replace("e-0", "x-0", 1), "is not a number"),
    (2, lambda text: text[:-30], "truncated"),
    (2, lambda text: text.replace(" idump", "", 1), "header has"),
    (2, lambda text: "", "empty file"),
])
def test_garbled_block_runs_fail(tmp_path, run, edit, message):
    # run 0 is the block runs' states, run 2 the idle sweep of out
    runs = block_runs(tmp_path)
    runs[run].write_text(edit(runs[run].read_text()))
    with pytest.raises(DataError, match=message):
        model.parameters(*runs)


def test_missing_block_runs_fail(tmp_path, cli):
    _, conductance, leakage = block_runs(tmp_path)
    result = cli("model", tmp_path / "nofile.dat", conductance, leakage)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def shift_state(blocks, shifts):
    """Move the output current of some states, {state: share of the total}, as a false operating point does."""
    rows = np.loadtxt(blocks, skiprows=1)
    for state, share in shifts.items():
        rows[state, 1] += share * (rows[state, 1] + rows[state, 2])
    write(blocks, ["v-sweep", "iout", "idump", "iref", "v(out)"], rows)


@pytest.mark.parametrize("shifts, state", [
    ({10: 2e-3, 30: -3e-3}, 30),
    ({10: 3e-3, 30: -2e-3}, 10),
    ({model.FULLSCALE: 2e-3}, model.FULLSCALE),
    ({0: 40.0}, 0),
])
def test_false_operating_point_fails(tmp_path, shifts, state):
    """A state whose out and dump currents stray from the others' by twice the tolerance fails, the farther
    of two named."""
    blocks, conductance, leakage = block_runs(tmp_path)
    shift_state(blocks, shifts)
    with pytest.raises(DataError, match=rf"state {state} sends .* uA to out and dump, .* operating point is false"):
        model.parameters(blocks, conductance, leakage)


def test_small_stray_passes(tmp_path):
    blocks, conductance, leakage = block_runs(tmp_path)
    shift_state(blocks, {10: 0.5e-3, 30: -0.5e-3})
    values, _, _ = model.parameters(blocks, conductance, leakage)
    assert values["output_current_0"] == pytest.approx(OUTPUT[0] - SOURCE_LEAKAGE[0] + SOURCE_LEAKAGE.mean(), rel=1e-9)


@pytest.mark.parametrize("row", [0, 1])
def test_false_conductance_point_fails(tmp_path, row):
    """Either point of the conductance run at 60 mA and 1.3 V, as the false operating points read, fails."""
    blocks, conductance, leakage = block_runs(tmp_path)
    rows = np.loadtxt(conductance, skiprows=1)
    rows[row, 1:] = [0.06, 1.3]
    write(conductance, ["v-sweep", "iout", "v(out)"], rows)
    with pytest.raises(DataError, match=r"code 1023 gives 60000 uA at 1.3 V, .* operating point is false"):
        model.parameters(blocks, conductance, leakage)


def test_negative_conductance_fails(tmp_path):
    blocks, conductance, leakage = block_runs(tmp_path)
    write(conductance, ["v-sweep", "iout", "v(out)"], [[0, 1.6e-3, 0.72], [-0.4, 1.6e-3 - 1e-9, 0.32]])
    with pytest.raises(DataError, match="negative"):
        model.parameters(blocks, conductance, leakage)


# the step run: code 0 to 1023 with its select line's edge at RISE_EDGE, back to 0 at FALL_EDGE
STEP_UP_AT, STEP_DOWN_AT, STEP_STOP = 20e-9, 80e-9, 140e-9
RISE_EDGE, FALL_EDGE = 20.05e-9, 80.05e-9
RISE_TAU, FALL_TAU = 6e-9, 2.5e-9
FULLSCALE = 1.6e-3


def ramp(time, edge, width=100e-12):
    """0 to 1 through a linear edge that crosses one half at edge."""
    return np.clip((time - edge) / width + 0.5, 0, 1)


def step_waveform(time, rise_tau=RISE_TAU, fall_tau=FALL_TAU, fall=True):
    up = np.where(time > RISE_EDGE, FULLSCALE * (1 - np.exp(-(time - RISE_EDGE) / rise_tau)), 0.0)
    if not fall:
        return up
    held = FULLSCALE * (1 - np.exp(-(FALL_EDGE - RISE_EDGE) / rise_tau))
    return np.where(time > FALL_EDGE, held * np.exp(-(time - FALL_EDGE) / fall_tau), up)


def step_line(time, fall=True):
    return 1.8 * (ramp(time, RISE_EDGE) - (ramp(time, FALL_EDGE) if fall else 0))


def write_step(path, time, current, line):
    return write(path, ["time", "i(v.xload.vdrain)", "v(sel_out_0)"], np.column_stack([time, current, line]))


def expected_time_constants(time, current):
    """The 63 % crossings of the synthetic steps, solved from their exponentials."""
    start, held, stop = np.interp([STEP_UP_AT, STEP_DOWN_AT, STEP_STOP], time, current)
    rise_target = start + (1 - np.exp(-1)) * (held - start)
    fall_target = held - (1 - np.exp(-1)) * (held - stop)
    fall_start = np.interp(FALL_EDGE, time, current)
    return -RISE_TAU * np.log(1 - rise_target / FULLSCALE), -FALL_TAU * np.log(fall_target / fall_start)


def test_time_constants_known_answer(tmp_path):
    time = np.linspace(0, STEP_STOP, 14001)
    current = step_waveform(time)
    path = write_step(tmp_path / "step.dat", time, current, step_line(time))
    rise, fall = model.time_constants(path, STEP_UP_AT, STEP_DOWN_AT, STEP_STOP)
    expected_rise, expected_fall = expected_time_constants(time, current)

    # a rise and fall swapped, or both taken from one step, would miss by more than a factor of 2
    assert rise == pytest.approx(expected_rise, rel=2e-3)
    assert fall == pytest.approx(expected_fall, rel=2e-3)
    assert rise == pytest.approx(RISE_TAU, rel=0.01)
    assert fall == pytest.approx(FALL_TAU, rel=0.01)


def test_time_constants_through_a_spike(tmp_path):
    """A step down that first spikes above the code-1023 current, as the transistors' did, still counts."""
    time = np.linspace(0, STEP_STOP, 14001)
    current = step_waveform(time)
    delay = time[time > FALL_EDGE] - FALL_EDGE
    current[time > FALL_EDGE] += 3e-3 * np.exp(-delay / 0.3e-9) * (1 - np.exp(-delay / 0.05e-9))
    path = write_step(tmp_path / "step.dat", time, current, step_line(time))
    rise, fall = model.time_constants(path, STEP_UP_AT, STEP_DOWN_AT, STEP_STOP)
    assert rise == pytest.approx(RISE_TAU, rel=0.01)
    assert FALL_TAU < fall < 2 * FALL_TAU


@pytest.mark.parametrize("make, message", [
    (lambda time: (step_waveform(time), step_line(time, fall=False)), "does not fall once"),
    (lambda time: (step_waveform(time), 0 * time), "never goes high"),
    (lambda time: (step_waveform(time), 1.8 * ramp(time, RISE_EDGE) - 1.8 * ramp(time, 50e-9)
                   + 1.8 * ramp(time, 60e-9) - 1.8 * ramp(time, FALL_EDGE)), "does not rise once"),
    (lambda time: (step_waveform(time, fall=False), step_line(time)), "did not fall"),
    (lambda time: (0 * time + 1e-9, step_line(time)), "did not rise"),
])
def test_time_constants_need_both_steps(tmp_path, make, message):
    time = np.linspace(0, STEP_STOP, 14001)
    path = write_step(tmp_path / "step.dat", time, *make(time))
    with pytest.raises(DataError, match=message):
        model.time_constants(path, STEP_UP_AT, STEP_DOWN_AT, STEP_STOP)


def test_time_constants_short_run_fails(tmp_path):
    time = np.linspace(0, 120e-9, 12001)
    path = write_step(tmp_path / "step.dat", time, step_waveform(time), step_line(time))
    with pytest.raises(DataError, match="does not cover"):
        model.time_constants(path, STEP_UP_AT, STEP_DOWN_AT, STEP_STOP)


def replace_field(text, line, field, word):
    lines = text.splitlines()
    fields = lines[line - 1].split()
    fields[field] = word
    lines[line - 1] = " ".join(fields)
    return "\n".join(lines) + "\n"


GARBLE = [
    (lambda text: text.replace("e-04", "x-04", 1), "is not a number"),
    (lambda text: text[:-30], "truncated"),
    (lambda text: text.replace(" i(v.xload.vdrain)", "", 1), "header has"),
    (lambda text: replace_field(text, 3, 1, "nan"), "not a finite number"),
    (lambda text: "", "empty file"),
]


@pytest.mark.parametrize("edit, message", GARBLE)
def test_garbled_step_run_fails(tmp_path, edit, message):
    time = np.linspace(0, STEP_STOP, 14001)
    path = write_step(tmp_path / "step.dat", time, step_waveform(time), step_line(time))
    path.write_text(edit(path.read_text()))
    with pytest.raises(DataError, match=message):
        model.time_constants(path, STEP_UP_AT, STEP_DOWN_AT, STEP_STOP)


def test_missing_step_run_fails(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        model.time_constants(tmp_path / "step.dat", STEP_UP_AT, STEP_DOWN_AT, STEP_STOP)


# the carry run: 511 held, 512 with its drivers' input edge at UP_EDGE, 511 again at DOWN_EDGE
LSB = 1.5625e-6
AT_511 = 0.8e-3
UP_EDGE, DOWN_EDGE, CARRY_STOP = 20.05e-9, 220.05e-9, 420e-9
DIP, DIP_TAU = 300 * LSB, 2e-9
EXCURSION, EXCURSION_TAU = 50 * LSB, 10e-9


def carry_waveform(time, step=1.02 * LSB, back=True):
    """A dip after the step up and a backward excursion after the step down, each decaying exponentially.

    The last instant more than 1 LSB from the final value is tau * ln(amplitude / LSB) after each edge.
    """
    current = np.full_like(time, AT_511)
    up = (time > UP_EDGE) & (time <= DOWN_EDGE)
    current[up] += step - DIP * np.exp(-(time[up] - UP_EDGE) / DIP_TAU)
    down = time > DOWN_EDGE
    current[down] += (0 if back else step) + EXCURSION * np.exp(-(time[down] - DOWN_EDGE) / EXCURSION_TAU)
    return current


def carry_line(time):
    return 1.8 * (ramp(time, UP_EDGE) - ramp(time, DOWN_EDGE))


def write_carry(path, time, current, line):
    return write(path, ["time", "i(v.xload.vdrain)", "v(sel_out_7)"], np.column_stack([time, current, line]))


def test_carry_settle_known_answer(tmp_path):
    time = np.linspace(0, CARRY_STOP, 42001)
    path = write_carry(tmp_path / "carry.dat", time, carry_waveform(time), carry_line(time))
    carry = model.carry_settle_times(path, LSB)

    # 11.4 ns up and 39.1 ns down, so a swap or one carry read twice fails
    assert carry["rise"] == pytest.approx(DIP_TAU * np.log(DIP / LSB), rel=1e-3)
    assert carry["fall"] == pytest.approx(EXCURSION_TAU * np.log(EXCURSION / LSB), rel=1e-3)
    assert carry["rise_hold"] == pytest.approx(DOWN_EDGE - UP_EDGE)
    assert carry["fall_hold"] == pytest.approx(CARRY_STOP - DOWN_EDGE)


def test_carry_settle_of_a_clean_step(tmp_path):
    """A carry with no glitch is within 1 LSB of its final value as soon as it has moved a little."""
    time = np.linspace(0, CARRY_STOP, 42001)
    current = np.where((time > UP_EDGE) & (time <= DOWN_EDGE), AT_511 + 1.2 * LSB, AT_511)
    path = write_carry(tmp_path / "carry.dat", time, current, carry_line(time))
    carry = model.carry_settle_times(path, LSB)
    assert carry["rise"] == pytest.approx(0.0, abs=0.02e-9)
    assert carry["fall"] == pytest.approx(0.0, abs=0.02e-9)


@pytest.mark.parametrize("make, message", [
    (lambda time: (carry_waveform(time, step=0.3 * LSB), carry_line(time)), "did not step up"),
    (lambda time: (carry_waveform(time, back=False), carry_line(time)), "did not step down"),
    (lambda time: (carry_waveform(time), 1.8 * ramp(time, UP_EDGE)), "rises 1 and falls 0 times"),
    (lambda time: (carry_waveform(time), carry_line(time) + 1.8 * ramp(time, 300e-9) - 1.8 * ramp(time, 350e-9)),
     "rises 2 and falls 2 times"),
    (lambda time: (carry_waveform(time), 1.8 - carry_line(time)), "rises 1 and falls 1 times"),
    (lambda time: (carry_waveform(time), 0 * time), "never goes high"),
])
def test_carry_settle_needs_both_steps(tmp_path, make, message):
    time = np.linspace(0, CARRY_STOP, 42001)
    path = write_carry(tmp_path / "carry.dat", time, *make(time))
    with pytest.raises(DataError, match=message):
        model.carry_settle_times(path, LSB)


@pytest.mark.parametrize("edit, message", GARBLE + [
    (lambda text: "\n".join(text.splitlines()[:1] + text.splitlines()[:0:-1]) + "\n", "time runs backward"),
])
def test_garbled_carry_run_fails(tmp_path, edit, message):
    time = np.linspace(0, CARRY_STOP, 42001)
    path = write_carry(tmp_path / "carry.dat", time, carry_waveform(time), carry_line(time))
    path.write_text(edit(path.read_text()))
    with pytest.raises(DataError, match=message):
        model.carry_settle_times(path, LSB)


def test_missing_carry_run_fails(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        model.carry_settle_times(tmp_path / "carry.dat", LSB)


# carry glitches: a fast spike, a swing back until the delay, then the excursion that sets the settle time
GLITCH = {"on": (0.15e-12, 3e-9, 3e-9), "off": (0.25e-12, 7e-9, 2.5e-9)}


def glitch_waveform(time, on=GLITCH["on"], off=GLITCH["off"], lobe=None, spike=150 * LSB):
    """511, 512 from UP_EDGE and 511 again from DOWN_EDGE, each step with a spike in its direction, a swing
    against it until its delay, and then its charge as an exponential in its direction, or as lobe of the
    time since the delay."""
    current = np.where((time > UP_EDGE) & (time <= DOWN_EDGE), AT_511 + 1.02 * LSB, AT_511)
    for edge, (charge, delay, tau), sign, stop in ((UP_EDGE, on, 1, DOWN_EDGE), (DOWN_EDGE, off, -1, np.inf)):
        after = (time > edge) & (time <= stop)
        since = time[after] - edge
        shape = (lobe or (lambda late: charge / tau * np.exp(-late / tau)))(since - delay) * (since > delay)
        swing = spike * np.exp(-since / 0.2e-9) - 40 * LSB * ((since > 0.6e-9) & (since <= delay))
        current[after] += sign * (swing + shape)
    return current


def write_glitch(path, current):
    time = np.linspace(0, CARRY_STOP, 42001)
    return write_carry(path, time, current(time), carry_line(time))


def test_carry_glitches_known_answer(tmp_path):
    """Charge, delay and time constant of each carry's last excursion, the charge in the step's direction."""
    path = write_glitch(tmp_path / "carry.dat", glitch_waveform)
    glitches = model.carry_glitches(path, LSB)
    for word, (charge, delay, tau) in GLITCH.items():
        assert glitches[word]["charge"] == pytest.approx(charge, rel=0.01), word
        assert glitches[word]["delay"] == pytest.approx(delay, rel=0.01), word
        assert glitches[word]["time_constant"] == pytest.approx(tau, rel=1e-3), word

    # the exponential from the delay settles where the transistors' carry does
    settle = model.carry_settle_times(path, LSB)
    for word, direction in (("on", "rise"), ("off", "fall")):
        charge, delay, tau = (glitches[word][key] for key in ("charge", "delay", "time_constant"))
        assert delay + tau * np.log(charge / (tau * LSB)) == pytest.approx(settle[direction], rel=1e-3)


def test_carry_glitch_against_the_step(tmp_path):
    """An excursion against the step's direction gives a negative charge."""
    path = write_glitch(tmp_path / "carry.dat", lambda time: glitch_waveform(time, on=(-0.1e-12, 3e-9, 3e-9)))
    glitches = model.carry_glitches(path, LSB)
    assert glitches["on"]["charge"] == pytest.approx(-0.1e-12, rel=0.01)
    assert glitches["off"]["charge"] == pytest.approx(GLITCH["off"][0], rel=0.01)


def test_carry_glitch_of_a_clean_step(tmp_path):
    time = np.linspace(0, CARRY_STOP, 42001)
    current = np.where((time > UP_EDGE) & (time <= DOWN_EDGE), AT_511 + 1.2 * LSB, AT_511)
    glitches = model.carry_glitches(write_carry(tmp_path / "carry.dat", time, current, carry_line(time)), LSB)
    assert glitches == {word: {"charge": 0.0, "delay": 0.0, "time_constant": 0.0} for word in ("on", "off")}


def test_carry_glitch_barely_past_the_band(tmp_path):
    """An excursion under 2 LSB decays from its peak, since half of it is inside the band."""
    small = (1.6 * LSB * 2e-9, 5e-9, 2e-9)
    path = write_glitch(tmp_path / "carry.dat", lambda time: glitch_waveform(time, on=small))
    glitch = model.carry_glitches(path, LSB)["on"]
    assert glitch["time_constant"] == pytest.approx(2e-9, rel=0.01)
    assert glitch["delay"] == pytest.approx(5e-9, rel=0.01)


def test_carry_glitch_with_more_charge_than_its_decay(tmp_path):
    """A lobe that holds 40 LSB for 1 ns and then decays from 18 LSB has more charge than the exponential
    through its settle instant, which would need a negative delay: the delay is zero and the charge is
    the exponential's."""
    def plateau(late):
        return LSB * np.where(late < 1e-9, 40.0, 18 * np.exp(-(late - 1e-9) / 2e-9))

    path = write_glitch(tmp_path / "carry.dat",
                        lambda time: glitch_waveform(time, off=(0, 0, 1), lobe=plateau, spike=0))
    glitch = model.carry_glitches(path, LSB)["off"]
    settle = model.carry_settle_times(path, LSB)["fall"]
    tau = (settle - 1e-9) / np.log(20)
    assert glitch["delay"] == 0
    assert glitch["time_constant"] == pytest.approx(tau, rel=0.01)
    assert glitch["charge"] == pytest.approx(glitch["time_constant"] * LSB * np.exp(settle / glitch["time_constant"]),
                                             rel=1e-6)
    assert glitch["charge"] < LSB * (40e-9 + 36e-9)


@pytest.mark.parametrize("edit, message", GARBLE)
def test_garbled_carry_run_fails_its_glitches(tmp_path, edit, message):
    path = write_glitch(tmp_path / "carry.dat", glitch_waveform)
    path.write_text(edit(path.read_text()))
    with pytest.raises(DataError, match=message):
        model.carry_glitches(path, LSB)


def test_missing_carry_run_fails_its_glitches(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        model.carry_glitches(tmp_path / "carry.dat", LSB)


@pytest.mark.parametrize("on, off", [(3e-9, 7e-9), (7e-9, 2e-9), (4e-9, 4e-9), (1e-9, 20e-9)])
def test_switch_edge_gives_both_delays(on, off):
    tau, threshold = model.switch_edge(on, off)
    assert tau * np.log(1 / (1 - threshold)) == pytest.approx(on, rel=1e-9)
    assert tau * np.log(1 / threshold) == pytest.approx(off, rel=1e-9)
    if on == off:
        assert threshold == pytest.approx(0.5) and tau == pytest.approx(on / np.log(2))


def test_switch_edge_without_delays():
    assert model.switch_edge(0.0, 0.0) == (0.0, 0.5)

    # one delay of zero becomes a thousandth of the other
    tau, threshold = model.switch_edge(0.0, 5e-9)
    assert tau * np.log(1 / (1 - threshold)) == pytest.approx(5e-12, rel=1e-6)
    assert tau * np.log(1 / threshold) == pytest.approx(5e-9, rel=1e-9)
    with pytest.raises(DataError, match="negative"):
        model.switch_edge(-1e-9, 5e-9)


# the step run's 0 to 1023 and back, as the transistors' and the model's
STEP_FULL = 1023 * LSB


def step_run(path, tail, spike=0.0, start=0.0, stop=STEP_STOP):
    """Steps at RISE_EDGE and FALL_EDGE, each decaying onto its code by tail (amplitude, time constant), the
    step up with a spike of spike for 0.5 ns after its edge."""
    time = np.linspace(start, stop, 14001)
    current = np.where((time > RISE_EDGE) & (time <= FALL_EDGE), STEP_FULL, 0.0)
    amplitude, tau = tail
    for edge, end in ((RISE_EDGE, FALL_EDGE), (FALL_EDGE, np.inf)):
        after = (time > edge) & (time <= end)
        current[after] += amplitude * np.exp(-(time[after] - edge) / tau)
    current[(time > RISE_EDGE) & (time <= RISE_EDGE + 0.5e-9)] += spike
    return write_step(path, time, current, step_line(time))


def test_step_comparison_known_answer(tmp_path):
    transistors = step_run(tmp_path / "step.dat", (-300 * LSB, 6e-9), spike=4 * STEP_FULL)
    modelled = step_run(tmp_path / "model_step.dat", (100 * LSB, 2e-9))
    steps = model.step_comparison(transistors, modelled, LSB)
    for word in ("rise", "fall"):
        assert steps[word]["settle"][0] == pytest.approx(6e-9 * np.log(300), rel=5e-3), word
        assert steps[word]["settle"][1] == pytest.approx(2e-9 * np.log(100), rel=5e-3), word

    # the spike of four times full scale, less the two tails at its end, 300 LSB below and 100 above at the edge
    spike_end = 4 * STEP_FULL - LSB * (300 * np.exp(-0.5 / 6) + 100 * np.exp(-0.5 / 2))
    assert steps["rise"]["difference"] == pytest.approx(spike_end, rel=1e-3)
    assert steps["fall"]["difference"] == pytest.approx(400 * LSB, rel=1e-2)


def test_step_comparison_needs_both_runs(tmp_path):
    transistors = step_run(tmp_path / "step.dat", (-300 * LSB, 6e-9))
    short = step_run(tmp_path / "model_step.dat", (100 * LSB, 2e-9), stop=100e-9)
    with pytest.raises(DataError, match="does not cover"):
        model.step_comparison(transistors, short, LSB)
    with pytest.raises(DataError, match="cannot read"):
        model.step_comparison(transistors, tmp_path / "nofile.dat", LSB)
    short.write_text(short.read_text()[:-30])
    with pytest.raises(DataError, match="truncated"):
        model.step_comparison(transistors, short, LSB)


def compile_model(folder):
    osdi = folder / "rakmono.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/rakmono.va"), "-o", str(osdi)], check=True, capture_output=True)
    return osdi


PINS = " ".join(f"code_{bit}" for bit in range(9, -1, -1))


def test_compiled_model_follows_its_equation(tmp_path):
    """The Verilog-A module at fixed out voltage, code by code, against the equation."""
    osdi = compile_model(tmp_path)
    values, _, _ = model.parameters(*block_runs(tmp_path))
    codes = [0, 1, 2, 40, 63, 64, 65, 511, 512, 1000, 1023]
    out = 0.5

    pins = " ".join(f"code_{bit}" for bit in range(9, -1, -1))
    deck = ["* compiled model at fixed codes", "vvdd vdd 0 1.8", "vout out 0 0.5", "vdump dump 0 0",
            f"nmodel vdd 0 out dump {pins} dac", model.model_card("dac", values, 5e-9, 2e-9)]
    deck += [f"vcode_{bit} code_{bit} 0 0" for bit in range(10)]
    deck += [".control", f"pre_osdi {osdi}", "set numdgt=12"]
    for code in codes:
        deck += [f"alter vcode_{bit} = {1.8 * (code >> bit & 1)}" for bit in range(10)]
        deck += ["op", f"echo code {code}", "print i(vout) i(vdump)"]
    deck += [".endc", ".end"]
    (tmp_path / "model.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True, text=True)
    printed, code = {}, None
    for words in (line.split() for line in result.stdout.splitlines()):
        if words[:1] == ["code"]:
            code = int(words[1])
        elif words[:2] == ["i(vout)", "="]:
            printed[code] = [float(words[2])]
        elif words[:2] == ["i(vdump)", "="]:
            printed[code].append(float(words[2]))
    assert sorted(printed) == codes, result.stdout + result.stderr

    output = np.array([values[f"output_current_{source}"] for source in range(SOURCES)])
    divider = np.array([values[f"divider_current_{source}"] for source in range(SOURCES)])
    branches = np.array([values[f"branch_current_{weight}"] for weight in model.WEIGHTS])
    share = branches / (branches.sum() + values["terminating_current"])
    leak = values["idle_leakage_current"] - values["idle_leakage_conductance"] * out
    assert 16 * leak > 100 * 1e-7 * LSB
    for code in codes:
        segment, fine = divmod(code, 64)
        steered = share[(fine & np.array(model.WEIGHTS)) > 0].sum()

        # sources k to 15 leak into out, the divider's source out of its own current
        leakage = (SOURCES - segment) * leak - steered * leak
        expected = (output[:segment].sum() + divider[segment] * steered + leakage
                    - segment * values["output_conductance"] * out)
        dumped = output[segment + 1:].sum() + divider[segment] * (1 - steered) - leakage
        assert printed[code][0] == pytest.approx(expected, rel=1e-7, abs=1e-12), code
        assert printed[code][1] == pytest.approx(dumped, rel=1e-6, abs=1e-12), code


def run_compiled(folder, osdi, card, out, codes, edges, stop, max_step, name):
    """Run the compiled model into a fixed out voltage, its code bits stepping through codes at edges."""
    deck = [f"* compiled model, {name}", "vvdd vdd 0 1.8", f"vout out 0 {out}", "vdump dump 0 0",
            f"nmodel vdd 0 out dump {PINS} dac", card]
    for bit in range(10):
        levels = [1.8 * (code >> bit & 1) for code in codes]
        points = [f"0 {levels[0]}"]
        for edge, before, after in zip(edges, levels, levels[1:]):
            points += [f"{edge - 5e-12:.6e} {before}", f"{edge + 5e-12:.6e} {after}"]
        deck.append(f"vcode_{bit} code_{bit} 0 pwl({' '.join(points)})")
    deck += [".option reltol=1e-6 abstol=1e-13 method=gear", ".control", f"pre_osdi {osdi}",
             f"tran 10p {stop:g} 0 {max_step:g}", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {name}.dat i(vout)", ".endc", ".end"]
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    return subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)


def test_compiled_model_settles_by_direction(tmp_path):
    """The Verilog-A module at fixed out voltage, stepped up and then down, against its equation.

    tau * d(level)/dt = target - level, with the rising time constant on the way up and the falling one
    on the way down, and out at 0.5 V through each output source's conductance and the idle switches'
    leakage at once. The module has no glitches here.
    """
    osdi = compile_model(tmp_path)
    values, _, _ = model.parameters(*block_runs(tmp_path))
    rise_tau, fall_tau = 5e-9, 2e-9
    codes, edges, stop = (100, 900, 300), (5e-9, 45e-9), 70e-9
    out = 0.5

    card = model.model_card("dac", values, rise_tau, fall_tau)
    result = run_compiled(tmp_path, osdi, card, out, codes, edges, stop, 20e-12, "step")
    time, current = read_columns(tmp_path / "step.dat", 2)

    output = np.array([values[f"output_current_{source}"] for source in range(SOURCES)])
    divider = np.array([values[f"divider_current_{source}"] for source in range(SOURCES)])
    branches = np.array([values[f"branch_current_{weight}"] for weight in model.WEIGHTS])
    share = branches / (branches.sum() + values["terminating_current"])

    def target(code):
        segment, fine = divmod(code, 64)
        return output[:segment].sum() + divider[segment] * share[(fine & np.array(model.WEIGHTS)) > 0].sum()

    def conductance(code):
        """Out's own terms: the sources' conductance, less the idle switches' leakage."""
        segment, fine = divmod(code, 64)
        leak = values["idle_leakage_current"] - values["idle_leakage_conductance"] * out
        steered = share[(fine & np.array(model.WEIGHTS)) > 0].sum()
        return segment * values["output_conductance"] * out - (SOURCES - segment - steered) * leak

    # first-order lag from one target to the next
    start, middle, end = (target(code) for code in codes)
    held = middle + (start - middle) * np.exp(-(edges[1] - edges[0]) / rise_tau)
    checks = []
    for delay in (0.5e-9, 2e-9, 5e-9, 10e-9, 20e-9):
        lag = middle + (start - middle) * np.exp(-delay / rise_tau)
        checks.append((edges[0] + delay, lag - conductance(codes[1])))
    for delay in (0.2e-9, 1e-9, 2e-9, 5e-9, 20e-9):
        lag = end + (held - end) * np.exp(-delay / fall_tau)
        checks.append((edges[1] + delay, lag - conductance(codes[2])))
    checks.append((edges[0] - 1e-9, start - conductance(codes[0])))

    for instant, expected in checks:
        # 1e-4 of the 1.25 mA step is 0.08 LSB
        assert np.interp(instant, time, current) == pytest.approx(expected, abs=1e-4 * (middle - start)), \
            (instant, result.stdout[-2000:] + result.stderr[-2000:])


def test_compiled_model_glitch_follows_its_equation(tmp_path):
    """The Verilog-A module at fixed out voltage through 511, 512, 511 and 1023, with glitches.

    Each out switch that changes state passes its direction's charge as charge / tau * exp(-t / tau),
    from its delay after the code's edge on, so 512 to 511 takes one switch's charge away from out and
    511 to 1023 gives eight switches' at once.
    """
    osdi = compile_model(tmp_path)
    values, _, _ = model.parameters(*block_runs(tmp_path))
    glitches = {word: dict(zip(("charge", "delay", "time_constant"), GLITCH[word])) for word in GLITCH}
    codes, edges, stop = (511, 512, 511, 1023), (5e-9, 45e-9, 85e-9), 125e-9
    out = 0.5

    card = model.model_card("dac", values, 10e-12, 10e-12, glitches)
    result = run_compiled(tmp_path, osdi, card, out, codes, edges, stop, 10e-12, "glitch")
    time, current = read_columns(tmp_path / "glitch.dat", 2)

    for index, edge in enumerate(edges):
        count = codes[index + 1] // 64 - codes[index] // 64
        charge, delay, tau = GLITCH["on" if count > 0 else "off"]
        final = np.interp(edges[index + 1] - 1e-9 if index + 1 < len(edges) else stop, time, current)

        # nothing until the delay, then the count's charge in the step's direction
        assert np.interp(edge + delay - 0.5e-9, time, current) == pytest.approx(final, abs=0.01 * LSB), edge
        for late in (0.3e-9, 1e-9, 3e-9, 6e-9):
            error = np.interp(edge + delay + late, time, current) - final
            assert error == pytest.approx(count * charge / tau * np.exp(-late / tau), rel=0.02), \
                (edge, late, result.stdout[-2000:] + result.stderr[-2000:])


def load_bench():
    """benches/model.py as a module, which shares its name with rakmono.model."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


# the fake sweeps' code-1023 error against the range's gain, in per cent
SWEEP_ERROR_PCT = 1e-2 * np.sin(1023)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The model bench with ngspice replaced by files of a known DAC, and the decks it writes.

    The DAC's sweeps take the range from the block runs' deck, so that range 1 halves every current.
    """
    bench = load_bench()
    osdi = tmp_path / "rakmono.osdi"
    osdi.write_text("")
    monkeypatch.setattr(bench, "OSDI", osdi)
    environment = {"SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": tmp_path / "header.spice",
                   "SIGNOFF_NETLIST": tmp_path / "cells.spice"}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SIGNOFF_RANGE", raising=False)

    codes = np.arange(1024)
    sweep = codes * LSB * (1 + 1e-4 * np.sin(codes))
    step_time = np.linspace(0, bench.STEP_STOP, 14001)
    carry_time = np.linspace(0, bench.CARRY_STOP, 42001)
    written = {}

    def simulate(folder, name, text):
        written[name] = text
        if name == "blocks":
            block_runs(folder)
            sweep[:] /= 1 + int(re.search(r"^\.param range=(\d)$", text, re.M).group(1))
        elif name == "step":
            write_step(folder / "step.dat", step_time, step_waveform(step_time), step_line(step_time))
        elif name == "model":
            write(folder / "model.dat", ["v-sweep", "iout"], np.column_stack([codes, sweep]))
        elif name == "transistor":
            write(folder / "transistor.dat", ["v-sweep", "iout", "iref"],
                  np.column_stack([codes, sweep, np.full(1024, REFERENCE)]))
        elif name == "carry":
            write_carry(folder / "carry.dat", carry_time, glitch_waveform(carry_time), carry_line(carry_time))
        elif name == "model_carry":
            current = np.where(carry_line(carry_time) > 0.9, AT_511 + LSB, AT_511)
            write_carry(folder / "model_carry.dat", carry_time, current, carry_line(carry_time))
        elif name == "model_step":
            write_step(folder / "model_step.dat", step_time, step_waveform(step_time, rise_tau=1e-9, fall_tau=1e-9),
                       step_line(step_time))

    monkeypatch.setattr(bench, "simulate", simulate)
    bench.written = written
    return bench


def test_bench_prints_both_time_constants_and_carries(bench, capsys):
    assert bench.main([]) == 0
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}
    assert list(bench.written) == ["blocks", "step", "transistor", "carry", "model", "model_carry", "model_step"]

    assert figures["rise_time_constant_ns"] == pytest.approx(RISE_TAU * 1e9, rel=0.01)
    assert figures["fall_time_constant_ns"] == pytest.approx(FALL_TAU * 1e9, rel=0.01)
    assert figures["dnl_agreement_lsb"] == 0 and figures["dnl_difference_lsb"] == 0

    # the fake transistors' carries against the fake model's clean steps
    settle = {}
    for word, direction in (("on", "rise"), ("off", "fall")):
        charge, delay, tau = GLITCH[word]
        settle[direction] = (delay + tau * np.log(charge / (tau * LSB))) * 1e9
    for word in ("rise", "fall"):
        assert figures[f"transistor_{word}_settle_ns"] == pytest.approx(settle[word], rel=2e-3)
        assert figures[f"model_{word}_settle_ns"] == pytest.approx(0, abs=0.02)
        assert figures[f"{word}_settle_difference_ns"] == pytest.approx(settle[word], rel=2e-3)
        assert figures[f"{word}_settle_difference_pct"] == pytest.approx(100, rel=2e-3)

    # the model runs with both time constants and the glitches of the transistors' carries
    card = next(line for line in bench.written["model_carry"].splitlines() if line.startswith(".model"))
    parameters = {key: float(value) for key, value in (word.split("=") for word in card.split()[3:])}
    assert parameters["rise_time_constant"] == pytest.approx(RISE_TAU, rel=0.01)
    assert parameters["fall_time_constant"] == pytest.approx(FALL_TAU, rel=0.01)
    for word, (charge, delay, tau) in GLITCH.items():
        assert parameters[f"switch_{word}_charge"] == pytest.approx(charge, rel=0.01)
        assert parameters[f"switch_{word}_time_constant"] == pytest.approx(tau, rel=1e-3)
    edge, threshold = parameters["switch_edge_time_constant"], parameters["switch_threshold"]
    assert edge * np.log(1 / (1 - threshold)) == pytest.approx(GLITCH["on"][1], rel=0.01)
    assert edge * np.log(1 / threshold) == pytest.approx(GLITCH["off"][1], rel=0.01)
    assert card in bench.written["model"] and card in bench.written["model_step"]


def test_bench_prints_no_per_cent_for_a_clean_carry(bench, capsys, monkeypatch):
    """Where the transistors' carry settles at once its difference has no per cent, and the model gets no
    glitch for it."""
    simulate = bench.simulate

    def clean(folder, name, text):
        simulate(folder, name, text)
        if name == "carry":
            time = np.linspace(0, bench.CARRY_STOP, 42001)
            current = np.where(carry_line(time) > 0.9, AT_511 + LSB, AT_511)
            write_carry(folder / "carry.dat", time, current, carry_line(time))

    monkeypatch.setattr(bench, "simulate", clean)
    assert bench.main([]) == 0
    out = capsys.readouterr().out
    assert "note: the transistors' rise settles at once, so its difference has no per cent" in out
    assert "rise_settle_difference_pct" not in out and "fall_settle_difference_pct" not in out
    assert "rise_settle_difference_ns = 0\n" in out
    assert "switch_on_charge=0.000000e+00" in bench.written["model_carry"]


def test_bench_prints_the_large_steps(bench, capsys):
    """Each direction's settle time of the fake transistors' and model's steps, and their largest difference."""
    assert bench.main([]) == 0
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}
    sweep = np.arange(1024) * LSB * (1 + 1e-4 * np.sin(np.arange(1024)))
    lsb = (sweep[-1] - sweep[0]) / 1023

    # the rise settles onto its value 1 ns before the fall's edge, still short of full scale, the fall onto 0
    short = FULLSCALE * np.exp(-(FALL_EDGE - RISE_EDGE - 1e-9) / RISE_TAU)
    rise = RISE_TAU * np.log(FULLSCALE / (lsb + short))
    fall = FALL_TAU * np.log(FULLSCALE * (1 - np.exp(-(FALL_EDGE - RISE_EDGE) / RISE_TAU)) / lsb)
    assert figures["transistor_step_rise_settle_ns"] == pytest.approx(rise * 1e9, rel=1e-3)
    assert figures["transistor_step_fall_settle_ns"] == pytest.approx(fall * 1e9, rel=1e-3)
    assert figures["model_step_rise_settle_ns"] == pytest.approx(np.log(FULLSCALE / lsb), rel=1e-3)

    # the largest difference: where the fake transistors' 6 ns rise lags the model's 1 ns by most
    time = np.linspace(0, 60e-9, 600001)
    gap = FULLSCALE * np.abs(np.exp(-time / RISE_TAU) - np.exp(-time / 1e-9)).max()
    assert figures["step_rise_difference_pct"] == pytest.approx(100 * gap / sweep[-1], rel=1e-3)


def test_bench_transients_read_the_drain_current_with_gear(bench):
    bench.main([])
    for name in ("step", "carry", "model_carry", "model_step"):
        text = bench.written[name]
        assert "wrdata" in text and f"wrdata {name}.dat i(v.xload.vdrain) " in text, name
        assert "method=gear" in text and "bypass" not in text, name
    for name in ("carry", "model_carry"):
        reltol = float(re.search(r"reltol=(\S+)", bench.written[name]).group(1))
        assert reltol <= 1e-5, name
        # the operating point at 511 first: the code starts at 511 and holds it before the step up
        assert re.search(r"pwl\(0\.0000e\+00 511 \S+ 511 \S+ 512 \S+ 512 \S+ 511\)", bench.written[name]), name


def test_bench_transistor_decks_share_devices_in_order(bench):
    """Every transistor deck has the same kit devices in the same order, xdut then xload."""
    bench.main([])
    devices = {}
    for name in ("blocks", "step", "transistor", "carry"):
        lines = bench.written[name].splitlines()
        devices[name] = [line for line in lines if line[:1].lower() == "x" or line.startswith(".param")
                         or line.startswith(".include") and "decoded.spice" not in line]
    assert [line.split()[0] for line in devices["blocks"] if line.startswith("x")] == ["xdut", "xload"]
    for name in ("step", "transistor", "carry"):
        assert devices[name] == devices["blocks"], name


@pytest.mark.parametrize("word, expected", [(None, 0), ("0", 0), ("1", 1), ("1.0", 1), ("0.0", 0)])
def test_bench_range_from_the_environment(monkeypatch, word, expected):
    bench = load_bench()
    if word is None:
        monkeypatch.delenv("SIGNOFF_RANGE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_RANGE", word)
    assert bench.bench_range() == expected


@pytest.mark.parametrize("word", ["2", "-1", "0.5", "", "one", "nan"])
def test_bench_refuses_another_range(bench, capsys, monkeypatch, word):
    monkeypatch.setenv("SIGNOFF_RANGE", word)
    assert bench.main([]) == 1
    assert f"SIGNOFF_RANGE is {word!r}, expected 0 or 1" in capsys.readouterr().err
    assert not bench.written


@pytest.mark.parametrize("word, rng", [(None, 0), ("1", 1), ("0", 0), ("1.0", 1)])
def test_bench_full_scale_against_the_range_gain(bench, capsys, monkeypatch, word, rng):
    """The known DAC halves in range 1, so a range-0 gain there would read -50 % and the reverse +100 %."""
    if word is not None:
        monkeypatch.setenv("SIGNOFF_RANGE", word)
    assert bench.main([]) == 0
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}
    assert figures["fullscale_error_pct"] == pytest.approx(SWEEP_ERROR_PCT, abs=1e-6)
    assert f"range {rng}: code 1023 against {('159.84375', '79.921875')[rng]} times" in out


@pytest.mark.parametrize("rng", [0, 1])
def test_bench_drives_range_in_every_transistor_deck(bench, monkeypatch, rng):
    """Each transistor deck sets the range once and drives range_n from it, as the decoded inputs do."""
    monkeypatch.setenv("SIGNOFF_RANGE", str(rng))
    assert bench.main([]) == 0
    decoded = (ROOT / "benches/decoded.spice").read_text()
    drive = "brange_n srange_n 0 v = ({range} > 0.5) ? 0 : {vdd}"
    assert drive in decoded and "rrange_n srange_n range_n 1k" in decoded
    for name in ("blocks", "step", "transistor", "carry"):
        text = bench.written[name]
        assert re.findall(r"^\.param range=.*$", text, re.M) == [f".param range={rng}"], name
        decoded_included = bool(re.search(r"^\.include \S+/benches/decoded\.spice$", text, re.M))
        assert (drive in text and "rrange_n srange_n range_n 1k" in text) != decoded_included, name
        assert re.search(r"^\+ range_n rakmono_analog$", text, re.M), name


def test_bench_block_runs_without_bypass(bench):
    bench.main([])
    options = [line for line in bench.written["blocks"].splitlines() if line.startswith(".option")]
    assert options and not any("bypass" in line for line in options)
    assert re.search(r"reltol=1e-6 .*abstol=1e-13", options[0])


def test_bench_static_leaves_transients_out(bench, capsys):
    assert bench.main(["--static"]) == 0
    out = capsys.readouterr().out
    assert list(bench.written) == ["blocks", "model"]
    assert "settle" not in out and "time_constant" not in out
    assert "rise_time_constant=5.0000e-09" in bench.written["model"]
    assert "switch_" not in bench.written["model"]


@pytest.mark.parametrize("seed, transients", [("", True), ("1", True), ("2", False), ("4", False)])
def test_bench_runs_transients_on_the_first_seed(bench, capsys, monkeypatch, seed, transients):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert bench.main([]) == 0
    out = capsys.readouterr().out
    steps = ["step", "carry", "model_carry", "model_step"]
    assert all((name in bench.written) == transients for name in steps)
    assert "transistor" in bench.written and "dnl_agreement_lsb = " in out
    assert ("rise_time_constant_ns = " in out) == transients
    assert ("transistor_fall_settle_ns = " in out) == transients


def test_bench_fails_on_a_failed_step(bench, capsys, monkeypatch):
    simulate = bench.simulate

    def broken(folder, name, text):
        simulate(folder, name, text)
        if name == "carry":
            (folder / "carry.dat").write_text("time i(v.xload.vdrain)\n")

    monkeypatch.setattr(bench, "simulate", broken)
    assert bench.main([]) == 1
    assert "header has 2 columns" in capsys.readouterr().err


def test_bench_refuses_a_transient_operating_point(tmp_path, monkeypatch):
    """ngspice falls back to a transient operating point without an error line; the bench stops there."""
    bench = load_bench()

    def simulate(folder, name, text):
        (folder / f"{name}.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")

    monkeypatch.setattr(bench.decks, "simulate", simulate)
    with pytest.raises(DataError, match="operating point failed"):
        bench.simulate(tmp_path, "carry", "")
