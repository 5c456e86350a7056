"""Tests of the gate netlist converter against the kit's own cell pin order."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Connections of tests/cases/gatenet_small.v, pin by pin
SMALL_INSTANCES = {
    "X_3_": ("sky130_fd_sc_hd__nand2_1", {"A": "d_1", "B": "d_0", "Y": "_0_"}),
    "Xu_inv_0__cell": ("sky130_fd_sc_hd__inv_1", {"A": "_0_", "Y": "_1_"}),
    "X_4_": ("sky130_fd_sc_hd__dfrbp_1",
             {"CLK": "clk", "D": "_1_", "RESET_B": "rst_n", "Q": "q_1", "Q_N": "q_n"}),
    "X_5_": ("sky130_fd_sc_hd__dfrtp_1", {"CLK": "clk", "D": "vss", "RESET_B": "vdd", "Q": "q_0"}),
    "X_6_": ("sky130_fd_sc_hd__conb_1", {"HI": "open__6__HI", "LO": "low"}),
    "X_7_": ("sky130_fd_sc_hd__a21oi_1", {"A1": "low", "A2": "d_1", "B1": "_0_", "Y": "_2_"}),
}
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


@pytest.fixture(scope="module")
def kit_spice():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the kit"
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    assert path.is_file(), f"kit SPICE file missing: {path}"
    return path


def subckt_pins(path, cell):
    """Pins of one cell as its .subckt line and continuations give them."""
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            pins = words[2:]
            for follow in lines[number + 1:]:
                if not follow.startswith("+"):
                    break
                pins += follow[1:].split()
            return pins
    raise AssertionError(f"{cell} not in {path}")


def run(case, output):
    return subprocess.run([sys.executable, "-m", "rakmono.gatenet", str(case), str(output)],
                          cwd=ROOT, capture_output=True, text=True)


def variant(folder, name, old, new):
    """The small netlist with one line changed, written under the case's own name."""
    text = (CASES / "gatenet_small.v").read_text()
    assert text.count(old) == 1, old
    path = folder / name
    path.write_text(text.replace(old, new))
    return path


def test_small_netlist_pin_by_pin(tmp_path, kit_spice):
    output = tmp_path / "small.spice"
    result = run(CASES / "gatenet_small.v", output)
    assert result.returncode == 0, result.stderr
    lines = [line for line in output.read_text().splitlines() if line and not line.startswith("*")]

    assert lines[0].split() == [".subckt", "gatenet_small", "vdd", "vss", "clk", "rst_n", "d_1", "d_0",
                                "q_1", "q_0", "q_n", "tie_high", "copy"]
    assert lines[-1] == ".ends gatenet_small"

    instances = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("X")}
    assert set(instances) == set(SMALL_INSTANCES)
    for name, (cell, pins) in SMALL_INSTANCES.items():
        nodes = instances[name]
        assert nodes[-1] == cell
        order = subckt_pins(kit_spice, cell)
        assert len(nodes) - 1 == len(order), name
        for pin, node in zip(order, nodes[:-1], strict=True):
            assert node == {**SUPPLY, **pins}[pin], f"{name} pin {pin}"

    # Port aliases stay apart through 0 V sources
    links = sorted(line.split()[1:] for line in lines if line.startswith("V"))
    assert links == [["copy", "q_0", "0"], ["tie_high", "vdd", "0"]]


@pytest.mark.parametrize("case, old, new, message", [
    ("gatenet_unknown_cell.v", "  sky130_fd_sc_hd__nand2_1 _3_ (", "  nokit_nand2_1 _3_ (",
     "unknown cell 'nokit_nand2_1'"),
    ("gatenet_absent_cell.v", "  sky130_fd_sc_hd__nand2_1 _3_ (", "  sky130_fd_sc_hd__nokit_1 _3_ (",
     "'sky130_fd_sc_hd__nokit_1' is not defined in the kit"),
    ("gatenet_garbled.v", "    .A(d[1]),", "    .A(d[1]) %% .C(d[0]),", "gatenet_garbled.v:27: cannot parse"),
    ("gatenet_expression.v", "  assign both = _0_;", "  assign both = _0_ & d[0];",
     "gatenet_expression.v:23: cannot parse"),
    ("gatenet_missing_pin.v", "    .B(d[0]),\n", "", "pin B of 'sky130_fd_sc_hd__nand2_1' is not connected"),
    ("gatenet_unknown_pin.v", "    .Y(_1_)", "    .Z(_1_)", "has no pin Z"),
])
def test_bad_netlist_fails(tmp_path, kit_spice, case, old, new, message):
    output = tmp_path / "bad.spice"
    result = run(variant(tmp_path, case, old, new), output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_kit_file_fails(tmp_path):
    output = tmp_path / "small.spice"
    result = subprocess.run([sys.executable, "-m", "rakmono.gatenet", str(CASES / "gatenet_small.v"),
                             str(output), "--kit-spice", str(tmp_path / "nokit.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read kit SPICE file" in result.stderr
    assert not output.exists()
