from pathlib import Path

import numpy as np
import pytest

from lin_generate import DEFECTS, NAMES, staircase, write
from rakmono.sweep import read_sweep

STAIRCASE = Path(__file__).parent / "cases" / "lin_staircase.dat"


def sweep(tmp_path, **options):
    path = tmp_path / "sweep.dat"
    write(path, NAMES, staircase(**options))
    return path


def test_committed_staircase_matches_generator():
    for stored, fresh in zip(read_sweep(STAIRCASE, 3, 0, 1023), staircase(DEFECTS)):
        assert np.allclose(stored, fresh, rtol=1e-8, atol=0)


def test_staircase_defects_found_at_their_codes(cli):
    run = cli("linearity", STAIRCASE)
    assert run.returncode == 0, run.stderr
    expected = {
        "min_step_lsb": -0.5, "max_dnl_lsb": 1.5, "worst_dnl_code": 700, "max_inl_lsb": 2.0,
        "worst_inl_code": 700, "max_carry_dnl_lsb": 0.5, "zero_scale_lsb": 0.0, "negative_steps": 1,
        "fullscale_error_pct": 0.0, "iref_ua": 10.0, "lsb_na": 1562.5,
    }
    for name, value in expected.items():
        assert run.figures[name] == pytest.approx(value, abs=1e-4), name
    assert "code 300: step +0.000 LSB, dnl -1.000 LSB" in run.stdout
    assert "code 700: step -0.500 LSB, dnl -1.500 LSB" in run.stdout
    assert "carry 192: dnl +0.500 LSB" in run.stdout
    assert "carry 704: dnl +0.100 LSB" in run.stdout


@pytest.mark.parametrize("gain, error, lsb", [(1.02, 2.0, 1593.75), (0.98, -2.0, 1531.25)])
def test_fullscale_error_sign_and_size(cli, tmp_path, gain, error, lsb):
    run = cli("linearity", sweep(tmp_path, gain=gain))
    assert run.figures["fullscale_error_pct"] == pytest.approx(error, abs=1e-4)
    assert run.figures["lsb_na"] == pytest.approx(lsb, abs=1e-3)
    assert run.figures["max_dnl_lsb"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("gain, range_, error", [(0.5, 1, 0.0), (1.0, 1, 100.0), (0.51, 1, 2.0), (0.5, 0, -50.0)])
def test_fullscale_error_by_range(cli, tmp_path, gain, range_, error):
    # range 1 holds code 1023 to half of range 0's gain over the reference
    run = cli("linearity", sweep(tmp_path, gain=gain), "--range", str(range_))
    assert run.returncode == 0, run.stderr
    assert run.figures["fullscale_error_pct"] == pytest.approx(error, abs=1e-4)


@pytest.mark.parametrize("offset", [0.7, -0.4])
def test_zero_scale_is_code_zero_over_lsb(cli, tmp_path, offset):
    run = cli("linearity", sweep(tmp_path, offset=offset))
    assert run.figures["zero_scale_lsb"] == pytest.approx(abs(offset), abs=1e-6)
    assert run.figures["max_dnl_lsb"] == pytest.approx(0, abs=1e-6)


def test_unknown_range_fails(cli, tmp_path):
    run = cli("linearity", sweep(tmp_path), "--range", "2")
    assert run.returncode != 0


@pytest.mark.parametrize("bow", [3.0, -3.0])
def test_inl_bow(cli, tmp_path, bow):
    run = cli("linearity", sweep(tmp_path, bow=bow))
    assert run.figures["max_inl_lsb"] == pytest.approx(3.0, abs=1e-3)
    assert run.figures["worst_inl_code"] in (511, 512)
    assert run.figures["max_dnl_lsb"] == pytest.approx(12 / 1023, abs=1e-4)


@pytest.mark.parametrize("errors, code", [
    ({100: 0.6, 500: 0.3, 900: -0.9}, 900),
    ({100: -0.9, 500: 0.3, 900: 0.6}, 100),
])
def test_worst_dnl_in_either_order(cli, tmp_path, errors, code):
    run = cli("linearity", sweep(tmp_path, errors=errors))
    assert run.figures["max_dnl_lsb"] == pytest.approx(0.9, abs=1e-4)
    assert run.figures["worst_dnl_code"] == code


@pytest.mark.parametrize("errors, code", [
    ({100: 0.4, 101: -0.4, 600: -0.7, 601: 0.7}, 600),
    ({100: -0.7, 101: 0.7, 600: 0.4, 601: -0.4}, 100),
])
def test_worst_inl_in_either_order(cli, tmp_path, errors, code):
    run = cli("linearity", sweep(tmp_path, errors=errors))
    assert run.figures["max_inl_lsb"] == pytest.approx(0.7, abs=1e-4)
    assert run.figures["worst_inl_code"] == code


def replace_value(text, row, column, value):
    lines = text.splitlines(keepends=True)
    fields = lines[row].split()
    fields[column] = value
    lines[row] = " ".join(fields) + "\n"
    return "".join(lines)


BROKEN = {
    "garbled": lambda text: replace_value(text, 400, 1, "6.2x500000e-04"),
    "nan": lambda text: replace_value(text, 400, 1, "nan"),
    "inf": lambda text: replace_value(text, 400, 2, "-inf"),
    "truncated mid-row": lambda text: text[: len(text) * 3 // 5],
    "cut inside the last number": lambda text: text[:-3],
    "truncated at a row": lambda text: "".join(text.splitlines(keepends=True)[:-1]),
    "short row": lambda text: replace_value(text, 400, 2, ""),
    "long row": lambda text: replace_value(text, 400, 2, "1e-6 2e-6"),
    "short header": lambda text: text.replace("i(viref)", "", 1),
    "no header": lambda text: text.split("\n", 1)[1],
    "codes out of order": lambda text: replace_value(text, 401, 0, "4.01000000e+02"),
    "empty": lambda text: "",
    "falling output": lambda text: text.replace(" 0.00000000e+00  0.00000000e+00", " 0.00000000e+00  1.00000000e+00", 1),
}


@pytest.mark.parametrize("kind", BROKEN)
def test_broken_file_fails(cli, tmp_path, kind):
    path = tmp_path / "sweep.dat"
    path.write_text(BROKEN[kind](STAIRCASE.read_text()))
    run = cli("linearity", path)
    assert run.returncode != 0
    assert "error:" in run.stderr
    assert not run.figures


def test_missing_file_fails(cli, tmp_path):
    run = cli("linearity", tmp_path / "absent.dat")
    assert run.returncode != 0
    assert "cannot read" in run.stderr
