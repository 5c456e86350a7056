import subprocess

import numpy as np
import pytest

from rakmono import model
from rakmono.sweep import DataError

from conftest import ROOT

SOURCES = model.SOURCES
REFERENCE = 10e-6

# a DAC with known currents, every one different so that a swapped state or a factor of 2 shows
OUTPUT = 100e-6 * (1 + 0.01 * np.arange(SOURCES))
DIVIDER = 100e-6 * (1 - 0.004 * np.arange(SOURCES))
DUMPED = OUTPUT * 1.002
SHARE = {32: 0.50, 16: 0.26, 8: 0.12, 4: 0.065, 2: 0.031, 1: 0.0155}
TERMINATING = 1 - sum(SHARE.values())
CONDUCTANCE = 3e-9

# leakage into out of a source's off out switch, and of a fed branch's off out-side pair
SOURCE_LEAKAGE = 4e-9 * (1 + 0.1 * np.arange(SOURCES))
BRANCH_LEAKAGE = {weight: 0.5e-9 * weight ** 0.5 for weight in SHARE}


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def currents(state, out_voltage):
    """Output and dump currents of the known DAC in one block-run state."""
    current = sum(OUTPUT[source] - CONDUCTANCE * out_voltage for source in state.out)
    current += sum(SOURCE_LEAKAGE[source] for source in range(SOURCES) if source not in state.out)
    dump = sum(DUMPED[source] for source in range(SOURCES) if source not in state.out and source != state.divider)
    if state.divider is not None:
        fed = DIVIDER[state.divider]
        for weight, share in SHARE.items():
            if state.bits & weight:
                current += share * fed
            else:
                current += BRANCH_LEAKAGE[weight]
                dump += share * fed
        dump += TERMINATING * fed
    return current, dump


def block_runs(folder):
    """Block-run files of the known DAC, as the bench writes them."""
    rows = []
    for index, state in enumerate(model.block_states()):
        voltage = 0.3 + 0.1 * len(state.out) / SOURCES + 0.001 * index
        rows.append([index, *currents(state, voltage), REFERENCE, voltage])
    blocks = write(folder / "blocks.dat", ["v-sweep", "iout", "idump", "iref", "v(out)"], rows)

    # out 0.4 V lower at code 1023
    fullscale = model.block_states()[model.FULLSCALE]
    conductance = write(folder / "conductance.dat", ["v-sweep", "iout", "v(out)"],
                        [[0, currents(fullscale, 0.72)[0], 0.72], [-0.4, currents(fullscale, 0.32)[0], 0.32]])
    return blocks, conductance


def test_parameters_known_answer(tmp_path):
    values, reference, _ = model.parameters(*block_runs(tmp_path))
    leakage = sum(BRANCH_LEAKAGE.values())
    for source in range(SOURCES):
        assert values[f"output_current_{source}"] == pytest.approx(OUTPUT[source] - SOURCE_LEAKAGE[source], rel=1e-9)
        assert values[f"divider_current_{source}"] == pytest.approx(DIVIDER[source] - leakage, rel=1e-9)
    fed = DIVIDER[model.BRANCH_SOURCE]
    for weight, share in SHARE.items():
        assert values[f"branch_current_{weight}"] == pytest.approx(share * fed - BRANCH_LEAKAGE[weight], rel=1e-9)
    assert values["terminating_current"] == pytest.approx(TERMINATING * fed, rel=1e-9)
    assert values["output_conductance"] == pytest.approx(CONDUCTANCE, rel=1e-6)
    assert reference == pytest.approx(REFERENCE)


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


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("e-04", "x-04", 1), "is not a number"),
    (lambda text: "\n".join(text.splitlines()[:-2]) + "\n", "rows, expected"),
    (lambda text: text[:-30], "truncated"),
    (lambda text: text.replace(" v(out)", ""), "header has"),
])
def test_garbled_block_runs_fail(tmp_path, edit, message):
    blocks, conductance = block_runs(tmp_path)
    blocks.write_text(edit(blocks.read_text()))
    with pytest.raises(DataError, match=message):
        model.parameters(blocks, conductance)


def test_missing_block_runs_fail(tmp_path, cli):
    _, conductance = block_runs(tmp_path)
    result = cli("model", tmp_path / "nofile.dat", conductance)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_negative_conductance_fails(tmp_path):
    blocks, conductance = block_runs(tmp_path)
    write(conductance, ["v-sweep", "iout", "v(out)"], [[0, 1.6e-3, 0.72], [-0.4, 1.6e-3 - 1e-9, 0.32]])
    with pytest.raises(DataError, match="negative"):
        model.parameters(blocks, conductance)


def test_time_constant_known_answer(tmp_path):
    time = np.linspace(0, 80e-9, 8001)
    edge = 20.05e-9
    line = np.where(time > edge, 1.8, 0.0)
    current = np.where(time > edge, 1.6e-3 * (1 - np.exp(-(time - edge) / 5e-9)), 0.0)
    path = write(tmp_path / "step.dat", ["time", "iout", "v(sel_out_0)"], np.column_stack([time, current, line]))
    assert model.time_constant(path, 20e-9, 80e-9) == pytest.approx(5e-9, rel=0.01)

    write(path, ["time", "iout", "v(sel_out_0)"], np.column_stack([time, current, 0 * line]))
    with pytest.raises(DataError, match="does not rise"):
        model.time_constant(path, 20e-9, 80e-9)


def test_compiled_model_follows_its_equation(tmp_path):
    """The Verilog-A module at fixed out voltage, code by code, against the equation."""
    osdi = tmp_path / "rakmono.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/rakmono.va"), "-o", str(osdi)], check=True, capture_output=True)
    values, _, _ = model.parameters(*block_runs(tmp_path))
    codes = [0, 1, 2, 40, 63, 64, 65, 511, 512, 1000, 1023]
    out = 0.5

    pins = " ".join(f"code_{bit}" for bit in range(9, -1, -1))
    deck = ["* compiled model at fixed codes", "vvdd vdd 0 1.8", "vout out 0 0.5", "vdump dump 0 0",
            f"nmodel vdd 0 out dump {pins} dac", model.model_card("dac", values, 5e-9)]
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
    for code in codes:
        segment, fine = divmod(code, 64)
        steered = share[(fine & np.array(model.WEIGHTS)) > 0].sum()
        expected = output[:segment].sum() + divider[segment] * steered - segment * values["output_conductance"] * out
        dumped = output[segment + 1:].sum() + divider[segment] * (1 - steered)
        assert printed[code][0] == pytest.approx(expected, rel=1e-7, abs=1e-12), code
        assert printed[code][1] == pytest.approx(dumped, rel=1e-6, abs=1e-12), code
