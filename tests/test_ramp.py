import numpy as np
import pytest

LSB = 1.5625e-6
CODES = np.arange(479, 544)
EDGES = np.concatenate(([0.1e-6], 1.2e-6 + 50e-9 * np.arange(64)))
SPAN = 1.7e-3


def clock_wave(time, edges, high=25e-9, ramp=0.2e-9):
    corners = np.concatenate([[edge - ramp / 2, edge + ramp / 2, edge + high - ramp / 2, edge + high + ramp / 2]
                              for edge in edges])
    levels = np.tile([0.0, 1.8, 1.8, 0.0], len(edges))
    return np.interp(time, corners, levels)


def ramp_files(tmp_path, errors=None, edges=EDGES):
    """Write ramp.dat and static.dat where code k lands errors[k] LSB off its static value."""
    static = CODES * LSB
    target = static.copy()
    for code, error in (errors or {}).items():
        target[code - 479] += error * LSB
    target = np.pad(target, (0, max(len(edges) - len(target), 0)), mode="edge")

    # time grid, dense after each edge and at every corner
    end = edges[-1] + 100e-9
    after = np.geomspace(1e-12, 50e-9, 200)
    pulse = np.array([0, 0.01e-9, 10e-9, 10.01e-9])
    corners = [edges[1] - 100.1e-9, edges[1] - 100e-9, edges[-1] + 70e-9, edges[-1] + 70.1e-9]
    time = np.concatenate([np.linspace(0, end, 500), *[edge + after for edge in edges],
                           *[edge + pulse for edge in edges[1:]], corners,
                           edges - 0.1e-9, edges + 0.1e-9, edges + 24.9e-9, edges + 25.1e-9])
    time = np.unique(time[time <= end])

    # output settles on each code with 2 ns
    index = np.searchsorted(edges, time, side="left") - 1
    previous = np.concatenate(([target[0]], target[:-1]))
    since = time - edges[np.maximum(index, 0)]
    output = np.where(index < 0, target[0],
                      target[index] + (previous[index] - target[index]) * np.exp(-since / 2e-9))

    # overhead is 120 uA while the ramp runs, 40 uA more for 10 ns after each of its edges,
    # and 300 uA outside, so its time average over the ramp is 128 uA
    overhead = np.interp(time, corners, [300e-6, 120e-6, 120e-6, 300e-6])
    for edge in edges[1:]:
        overhead += np.interp(time, edge + pulse, [0, 40e-6, 40e-6, 0])
    dump = SPAN - output
    supply = output + dump + overhead

    ramp = tmp_path / "ramp.dat"
    columns = (time, output, supply, dump, clock_wave(time, edges))
    header = "time i(vout) i(vvdd) i(vdump) v(xdac.clk)"
    np.savetxt(ramp, np.column_stack(columns), fmt="% .8e", header=header, comments="")
    static_path = tmp_path / "static.dat"
    np.savetxt(static_path, np.column_stack((CODES, static)), fmt="% .8e", header="v-code i(vout)", comments="")
    return ramp, static_path


def test_code_landing_low(cli, tmp_path):
    run = cli("ramp", *ramp_files(tmp_path, {500: -1.5}))
    assert run.returncode == 0, run.stderr
    assert run.figures["max_land_error_lsb"] == pytest.approx(1.5, abs=1e-3)
    assert run.figures["worst_land_code"] == 500
    assert run.figures["min_step_lsb"] == pytest.approx(-0.5, abs=1e-3)
    assert run.figures["worst_step_code"] == 500


@pytest.mark.parametrize("errors, code", [
    ({490: 0.8, 530: -1.2}, 530),
    ({490: -1.2, 530: 0.8}, 490),
])
def test_worst_landing_in_either_order(cli, tmp_path, errors, code):
    run = cli("ramp", *ramp_files(tmp_path, errors))
    assert run.figures["max_land_error_lsb"] == pytest.approx(1.2, abs=1e-3)
    assert run.figures["worst_land_code"] == code
    assert run.figures["min_step_lsb"] == pytest.approx(-0.2, abs=1e-3)
    assert run.figures["worst_step_code"] == code


def test_clean_ramp_and_overhead(cli, tmp_path):
    run = cli("ramp", *ramp_files(tmp_path))
    assert run.figures["min_step_lsb"] == pytest.approx(1.0, abs=1e-3)
    assert run.figures["max_land_error_lsb"] == pytest.approx(0, abs=1e-3)
    assert run.figures["overhead_ua"] == pytest.approx(128.0, abs=0.01)


@pytest.mark.parametrize("edges", [
    EDGES[:-1],
    np.append(EDGES, EDGES[-1] + 50e-9),
    np.concatenate((EDGES[:30], EDGES[30:] + 1e-9)),
    np.concatenate(([0.5e-6], EDGES[1:])),
])
def test_wrong_clock_fails(cli, tmp_path, edges):
    run = cli("ramp", *ramp_files(tmp_path, edges=edges))
    assert run.returncode != 0
    assert "error:" in run.stderr


@pytest.mark.parametrize("damage", [
    lambda ramp, static: ramp.write_text("".join(ramp.read_text().splitlines(keepends=True)[:-200])),
    lambda ramp, static: ramp.write_text(ramp.read_text().replace("e-04", "e-0x", 1)),
    lambda ramp, static: ramp.write_text(ramp.read_text().replace(" i(vdump)", "", 1)),
    lambda ramp, static: static.write_text(static.read_text().replace("4.80000000e+02", "4.81000000e+02")),
    lambda ramp, static: static.write_text("".join(static.read_text().splitlines(keepends=True)[:-1])),
    lambda ramp, static: static.write_text(static.read_text().replace("7.50000000e-04", "nan")),
])
def test_broken_file_fails(cli, tmp_path, damage):
    files = ramp_files(tmp_path)
    damage(*files)
    run = cli("ramp", *files)
    assert run.returncode != 0
    assert "error:" in run.stderr
