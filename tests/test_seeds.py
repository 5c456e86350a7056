import numpy as np
import pytest

from rakmono import seeds
from rakmono.sweep import DataError

# per-seed values of a small run, three seeds at each corner in each range
VALUES = {
    "seeds_dnl": {"tt": [0.2, 0.6, 0.4], "ss_cold": [0.9, 0.3, 0.1]},
    "seeds_monotonic": {"tt": [0.8, 0.4, 0.6], "ss_cold": [0.005, 0.7, 0.9]},
    "seeds_inl": {"tt": [0.5, 1.2, 0.7], "ss_cold": [0.6, 0.6, 0.9]},
    "seeds_fullscale": {"tt": [1.0, -3.0, 2.0], "ss_cold": [4.5, -1.0, 0.5]},
    "seeds_dnl_range1": {"tt": [0.3, 0.55, 0.85], "ss_cold": [0.45, 0.2, 0.7]},
    "seeds_monotonic_range1": {"tt": [0.5, 0.009, 0.7], "ss_cold": [0.3, 0.9, 0.6]},
    "seeds_inl_range1": {"tt": [0.8, 1.5, 0.4], "ss_cold": [1.1, 0.2, 1.3]},
    "seeds_fullscale_range1": {"tt": [-4.2, 3.9, 1.0], "ss_cold": [2.0, -0.5, 3.0]},
}


def write(path, values=VALUES, replace=None):
    lines = ["row,where,value,unit,netlist"]
    for row, corners in values.items():
        place = " range=1" if row.endswith("_range1") else ""
        for corner, numbers in corners.items():
            lines += [f"{row},{corner}{place} sample {index},{value},LSB,schematic"
                      for index, value in enumerate(numbers, 1)]
    text = "\n".join(lines) + "\n"
    if replace:
        assert replace[0] in text
        text = text.replace(*replace)
    path.write_text(text)
    return path


def entry(table, figure, corner, rng=0):
    return next(item for item in table if item["figure"] == figure and item["corner"] == corner
                and item["range"] == rng)


def test_known_statistics(tmp_path):
    table = seeds.statistics(seeds.read_values(write(tmp_path / "values.csv"), least=3))
    assert len(table) == 2 * 4 * 2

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


def test_known_statistics_in_range_1(tmp_path):
    """Range 1's rows give range 1's entries, each different from range 0's, so a swap of ranges shows."""
    table = seeds.statistics(seeds.read_values(write(tmp_path / "values.csv"), least=3))

    dnl = entry(table, "max_dnl_lsb", "tt", 1)
    assert dnl["mean"] == pytest.approx(0.5666666667)
    assert dnl["worst"] == pytest.approx(0.85)
    assert dnl["shares"] == {"dnl": pytest.approx(2 / 3), "dnl_stretch": pytest.approx(1 / 3)}
    assert entry(table, "max_dnl_lsb", "ss_cold", 1)["shares"] == {"dnl": 1.0, "dnl_stretch": pytest.approx(2 / 3)}

    assert entry(table, "min_step_lsb", "tt", 1)["worst"] == pytest.approx(0.009)
    assert entry(table, "min_step_lsb", "ss_cold", 1)["worst"] == pytest.approx(0.3)
    assert entry(table, "min_step_lsb", "tt", 1)["shares"]["monotonic"] == pytest.approx(2 / 3)
    assert entry(table, "fullscale_error_pct", "tt", 1)["worst"] == pytest.approx(-4.2)
    assert entry(table, "fullscale_error_pct", "ss_cold", 1)["worst"] == pytest.approx(3.0)
    assert entry(table, "fullscale_error_pct", "tt", 1)["shares"]["fullscale"] == pytest.approx(2 / 3)
    assert entry(table, "inl_lsb", "tt", 1)["worst"] == pytest.approx(1.5)
    assert entry(table, "inl_lsb", "ss_cold", 1)["shares"]["model_inl (stretch)"] == pytest.approx(1 / 3)


def test_range_from_the_place():
    assert seeds.read_place("tt sample 12") == ("tt", 0)
    assert seeds.read_place("ss_cold range=1 sample 3") == ("ss_cold", 1)
    assert seeds.read_place("ss_cold range=1.0 sample 3") == ("ss_cold", 1)
    assert seeds.read_place("tt range=0 sample 3") == ("tt", 0)


def test_too_few_seeds_fail(tmp_path):
    with pytest.raises(DataError, match="expected at least 300"):
        seeds.read_values(write(tmp_path / "values.csv"), least=300)


def test_missing_range_fails(tmp_path):
    values = {row: corners for row, corners in VALUES.items() if row != "seeds_inl_range1"}
    with pytest.raises(DataError, match="row seeds_inl_range1 has 0 seeds at tt"):
        seeds.read_values(write(tmp_path / "values.csv", values), least=3)


@pytest.mark.parametrize("replace, message", [
    (("0.6,LSB", "nan,LSB"), "not finite"),
    (("0.6,LSB", "0.6x,LSB"), "not a number"),
    (("tt sample 2", "tt"), "is not 'CORNER sample N'"),
    (("tt sample 2", "tt sample two"), "is not 'CORNER sample N'"),
    (("row,where,value", "line,place,number"), "no row, where and value"),
    (("tt range=1 sample 2", "tt range=2 sample 2"), "expected range=0 or range=1"),
    (("tt range=1 sample 2", "tt vdd=1 sample 2"), "expected range=0 or range=1"),
    (("seeds_dnl_range1,tt range=1 sample 2", "seeds_dnl_range1,tt sample 2"),
     "row seeds_dnl_range1 is run in range 0, expected range 1"),
    (("seeds_dnl,tt sample 2", "seeds_dnl,tt range=1 sample 2"), "row seeds_dnl is run in range 1, expected range 0"),
])
def test_garbled_values_fail(tmp_path, replace, message):
    with pytest.raises(DataError, match=message):
        seeds.read_values(write(tmp_path / "values.csv", replace=replace), least=3)


def test_command_prints_both_ranges(tmp_path, cli):
    result = cli("seeds", write(tmp_path / "values.csv"), "--least", "3")
    assert result.returncode == 0, result.stderr
    assert "range 0, max_dnl_lsb at ss_cold, 3 seeds: mean 0.4333, sigma 0.4163, worst 0.9," in result.stdout
    assert "range 1, fullscale_error_pct at tt, 3 seeds: mean 0.2333, sigma 4.104, worst -4.2, meeting fullscale 66.7 %" \
        in result.stdout


def test_missing_values_fail(tmp_path, cli):
    result = cli("seeds", tmp_path / "nofile.csv")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
