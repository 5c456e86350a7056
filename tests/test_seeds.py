import numpy as np
import pytest

from rakmono import seeds
from rakmono.sweep import DataError

# per-seed values of a small run, three seeds at each corner
VALUES = {
    "seeds_dnl": {"tt": [0.2, 0.6, 0.4], "ss_cold": [0.9, 0.3, 0.1]},
    "seeds_monotonic": {"tt": [0.8, 0.4, 0.6], "ss_cold": [0.005, 0.7, 0.9]},
    "seeds_inl": {"tt": [0.5, 1.2, 0.7], "ss_cold": [0.6, 0.6, 0.9]},
    "seeds_fullscale": {"tt": [1.0, -3.0, 2.0], "ss_cold": [4.5, -1.0, 0.5]},
}


def write(path, values=VALUES, replace=None):
    lines = ["row,where,value,unit,netlist"]
    for row, corners in values.items():
        for corner, numbers in corners.items():
            lines += [f"{row},{corner} sample {index},{value},LSB,schematic" for index, value in enumerate(numbers, 1)]
    text = "\n".join(lines) + "\n"
    if replace:
        text = text.replace(*replace)
    path.write_text(text)
    return path


def entry(table, figure, corner):
    return next(item for item in table if item["figure"] == figure and item["corner"] == corner)


def test_known_statistics(tmp_path):
    table = seeds.statistics(seeds.read_values(write(tmp_path / "values.csv"), least=3))

    dnl = entry(table, "max_dnl_lsb", "ss_cold")
    assert dnl["mean"] == pytest.approx(13 / 30)
    assert dnl["sigma"] == pytest.approx(np.std([0.9, 0.3, 0.1], ddof=1))
    assert dnl["worst"] == pytest.approx(0.9)
    assert dnl["shares"] == {"dnl": pytest.approx(2 / 3), "dnl_stretch": pytest.approx(2 / 3)}
    assert entry(table, "max_dnl_lsb", "tt")["shares"]["dnl_stretch"] == pytest.approx(2 / 3)

    # worst of a lower bound is the least, of a two-sided one the farthest from zero, in both orders
    assert entry(table, "min_step_lsb", "ss_cold")["worst"] == pytest.approx(0.005)
    assert entry(table, "min_step_lsb", "tt")["worst"] == pytest.approx(0.4)
    assert entry(table, "fullscale_error_pct", "tt")["worst"] == pytest.approx(-3.0)
    assert entry(table, "fullscale_error_pct", "ss_cold")["worst"] == pytest.approx(4.5)
    assert entry(table, "min_step_lsb", "ss_cold")["shares"]["monotonic"] == pytest.approx(2 / 3)
    assert entry(table, "fullscale_error_pct", "ss_cold")["shares"]["fullscale"] == pytest.approx(2 / 3)
    assert entry(table, "inl_lsb", "tt")["shares"]["model_inl (stretch)"] == pytest.approx(2 / 3)


def test_too_few_seeds_fail(tmp_path):
    with pytest.raises(DataError, match="expected at least 300"):
        seeds.read_values(write(tmp_path / "values.csv"), least=300)


@pytest.mark.parametrize("replace, message", [
    (("0.6,LSB", "nan,LSB"), "not finite"),
    (("0.6,LSB", "0.6x,LSB"), "not a number"),
    (("tt sample 2", "tt"), "is not 'CORNER sample N'"),
    (("row,where,value", "line,place,number"), "no row, where and value"),
])
def test_garbled_values_fail(tmp_path, replace, message):
    with pytest.raises(DataError, match=message):
        seeds.read_values(write(tmp_path / "values.csv", replace=replace), least=3)


def test_missing_values_fail(tmp_path, cli):
    result = cli("seeds", tmp_path / "nofile.csv")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
