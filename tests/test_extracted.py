import subprocess
import sys

import pytest

from rakmono.extracted import merge, number
from rakmono.sweep import DataError

NETLIST = """* core, extracted by Magic
.subckt core vdd vbp n[0] n[1]
X0 n[0] vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=2 pd=14 as=3 ps=15 w=14 l=2
X1 vdd vbp n[0] vdd sky130_fd_pr__pfet_01v8 ad=5 pd=17 as=2 ps=14 w=14 l=2
X2 n[1] vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=2 pd=14 as=3 ps=15 w=14 l=2
X3 n[0] vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=2 pd=14 as=3 ps=15 w=14 l=1
X4 n[0] vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=2 pd=14 as=1.6k ps=15 w=14 l=2
Cw0 n[0] n[1] 1.2e-14
.ends core
"""


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def test_parallel_fingers_become_one_device_with_mult():
    merged = devices(merge(NETLIST.splitlines()))
    assert sorted(merged) == ["X0", "X2", "X3"]
    fields = merged["X0"].split()
    assert fields[1:6] == ["n[0]", "vbp", "vdd", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert "mult=3" in fields and "m=3" in fields
    assert "w=14" in fields and "l=2" in fields


def test_swapped_finger_gives_its_drain_area_to_the_source_side():
    fields = devices(merge(NETLIST.splitlines()))["X0"].split()
    values = dict(field.split("=") for field in fields[6:])
    # drain areas 2, 2 (X1's source side) and 2; source areas 3, 5 (X1's drain side) and 1600
    assert float(values["ad"]) == pytest.approx(2.0)
    assert float(values["as"]) == pytest.approx((3 + 5 + 1600) / 3)
    assert float(values["pd"]) == pytest.approx(14.0)
    assert float(values["ps"]) == pytest.approx((15 + 17 + 15) / 3)


def test_group_listed_source_first_is_written_with_its_source_on_the_bulk_net():
    lines = NETLIST.splitlines()
    lines[2:2] = ["X7 vdd vbp refb vdd sky130_fd_pr__pfet_01v8 ad=3 pd=15 as=2 ps=14 w=14 l=2",
                  "X8 refb vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=2 pd=14 as=5 ps=17 w=14 l=2"]
    fields = devices(merge(lines))["X7"].split()
    assert fields[1:5] == ["refb", "vbp", "vdd", "vdd"]
    values = dict(field.split("=") for field in fields[6:])
    assert float(values["ad"]) == pytest.approx(2.0)
    assert float(values["as"]) == pytest.approx(4.0)
    assert float(values["pd"]) == pytest.approx(14.0)
    assert float(values["ps"]) == pytest.approx(16.0)
    assert "mult=2" in fields


def test_other_drain_or_length_stays_apart():
    merged = devices(merge(NETLIST.splitlines()))
    assert "mult" not in merged["X2"] and "mult" not in merged["X3"]


def test_capacitors_and_ports_pass_unchanged():
    lines = merge(NETLIST.splitlines())
    assert ".subckt core vdd vbp n[0] n[1]" in lines
    assert "Cw0 n[0] n[1] 1.2e-14" in lines
    assert lines[-1] == ".ends core"


@pytest.mark.parametrize("text, value", [("1.6k", 1600.0), ("2.5u", 2.5e-6), ("3meg", 3e6), ("-1e-3", -1e-3)])
def test_number_suffixes(text, value):
    assert number(text) == pytest.approx(value)


@pytest.mark.parametrize("line", [
    "X9 n[0] vbp vdd sky130_fd_pr__pfet_01v8 ad=2 pd=14 as=3 ps=15 w=14 l=2",
    "X9 n[0] vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=2 pd=14 as=3 ps=15 w=14",
    "X9 n[0] vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=2 pd=14 as=3 ps=15 w=14 l=two",
    "X9 n[0] vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=2 pd=14 as=3 ps=15 w=14 l=2 nf=2",
])
def test_garbled_device_fails(line):
    lines = NETLIST.splitlines()
    lines.insert(2, line)
    with pytest.raises(DataError):
        merge(lines)


def test_truncated_netlist_fails():
    with pytest.raises(DataError):
        merge(NETLIST.splitlines()[:-1])


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "rakmono.extracted", str(tmp_path / "none.spice"),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode == 1
    assert "error" in run.stderr
    assert not (tmp_path / "out.spice").exists()
