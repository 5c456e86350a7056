"""Model bench: block runs for the Verilog-A model's parameters, its 1024-code sweep, and the transistor sweep."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from rakmono import decks, linearity, model
from rakmono.sweep import DataError, figure, read_sweep

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/rakmono.osdi"
ANALOG_PINS = (Path(__file__).with_name("analog_pins.spice")).read_text()

# out is lowered by this much at code 1023 for the output conductance, which keeps it above 0.3 V
CONDUCTANCE_STEP = 0.4

# the settling run steps from code 0 to 1023
STEP_AT = 20e-9
STEP_EDGE = 100e-12
STEP_STOP = 80e-9
DEFAULT_TIME_CONSTANT = 5e-9


def circuit(title, drive):
    """Return the transistor netlist with the bench's drive.

    The block runs, the settling run and the transistor sweep all include exactly these devices in
    this order, xdut and then xload, so that a seed gives every device the same mismatch draw. Only
    voltage sources, resistors and behavioural drives differ between them, and those draw nothing.
    We checked this at tt, seed 1, by hand: the block runs' code-1023 state and the sweep's code
    1023 gave 1.5894473468 mA both, while the block runs with seed 2 gave 1.5996 mA. The bench
    prints that difference on every run as draw_check_na.
    """
    return "\n".join([f"* {title}", *decks.includes(), *decks.BENCH_SOURCES, drive, ANALOG_PINS,
                      "xload load 0 driver_load", ""])


def state_drive(vdd):
    """Return driver-input sources that follow v(state) through the block runs' states, through 1 kOhm."""
    states = model.block_states()
    levels = [state.pins() for state in states]
    lines = ["vstate state 0 0"]
    for pin in levels[0]:
        points = ", ".join(f"{index}, {vdd * level[pin]:g}" for index, level in enumerate(levels))
        lines += [f"b{pin} s{pin} 0 v = pwl(v(state), {points})", f"r{pin} s{pin} {pin} 1k"]
    return "\n".join(lines)


def blocks_deck(vdd):
    last = len(model.block_states()) - 1
    return circuit("rakmono block runs for the model's parameters", state_drive(vdd)) + "\n".join([
        decks.STATIC_OPTIONS, ".control", "save i(vout) i(vdump) i(viref) v(out)", *decks.SWEEP_MODE,
        f"dc vstate 0 {last} 1",
        "let iout = i(vout)", "let idump = i(vdump)", "let iref = i(viref)",
        "set wr_singlescale", "set wr_vecnames", "wrdata blocks.dat iout idump iref v(out)",
        f"alter vstate = {model.FULLSCALE}",
        f"dc vout 0 {-CONDUCTANCE_STEP} {-CONDUCTANCE_STEP}",
        "let iout = i(vout)", "wrdata conductance.dat iout v(out)", ".endc", ".end", ""])


def step_deck():
    """Code 0 to 1023 at the drivers' inputs, for the settling time constant."""
    code = f"vcode code 0 pwl(0 0 {STEP_AT:.4e} 0 {STEP_AT + STEP_EDGE:.4e} 1023)"
    drive = f"{code}\n.include {ROOT / 'benches/decoded.spice'}"
    return circuit("rakmono code 0 to 1023 step for the model's time constant", drive) + "\n".join([
        ".option reltol=1e-4 abstol=1e-11 klu method=gear", ".control", "save i(vout) v(sel_out_0)",
        f"tran 100p {STEP_STOP:.4e}", "let iout = i(vout)", "set wr_singlescale", "set wr_vecnames",
        "wrdata step.dat iout v(sel_out_0)", ".endc", ".end", ""])


def transistor_deck():
    drive = f"vcode code 0 0\n.include {ROOT / 'benches/decoded.spice'}"
    return circuit("rakmono transistor sweep of all 1024 codes", drive) + "\n".join([
        decks.STATIC_OPTIONS, ".control", "save i(vout) i(viref)", *decks.SWEEP_MODE, "dc vcode 0 1023 1",
        "let iout = i(vout)", "let iref = i(viref)", "set wr_singlescale", "set wr_vecnames",
        "wrdata transistor.dat iout iref", ".endc", ".end", ""])


def model_deck(card):
    """The compiled model into the same load, its code bits from v(code)."""
    bits = []
    for bit in range(10):
        test = f"floor((v(code)+0.5)/{2 ** bit}) - 2*floor((v(code)+0.5)/{2 ** (bit + 1)}) > 0.5"
        bits.append(f"bcode_{bit} code_{bit} 0 v = ({test}) ? {{vdd}} : 0")
    pins = " ".join(f"code_{bit}" for bit in range(9, -1, -1))
    return "\n".join([
        "* rakmono Verilog-A model sweep of all 1024 codes",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {ROOT / 'benches/load.spice'}",
        "vvdd vdd 0 {vdd}", "vcode code 0 0", *bits, "vdump dump 0 0", "vout out load 0",
        f"nmodel vdd 0 out dump {pins} rakmono_model", "xload load 0 driver_load", card,
        decks.STATIC_OPTIONS, ".control", f"pre_osdi {OSDI}", "save i(vout)", "dc vcode 0 1023 1",
        "let iout = i(vout)", "set wr_singlescale", "set wr_vecnames", "wrdata model.dat iout", ".endc", ".end", ""])


def simulate(folder, name, text):
    try:
        decks.simulate(folder, name, text)
    except decks.DeckError as error:
        raise DataError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--static", action="store_true",
                        help="static block runs and the model's sweep only, for many seeds")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        if not OSDI.is_file():
            raise DataError(f"{OSDI} is missing: run make model")

        # block runs
        simulate(folder, "blocks", blocks_deck(vdd))
        values, reference, fullscale_state = model.parameters(folder / "blocks.dat", folder / "conductance.dat")

        # a DC sweep does not depend on the time constant, so the many-seed run leaves the step out
        settling = DEFAULT_TIME_CONSTANT
        if not args.static:
            simulate(folder, "step", step_deck())
            settling = model.time_constant(folder / "step.dat", STEP_AT, STEP_STOP)

        # model sweep
        simulate(folder, "model", model_deck(model.model_card("rakmono_model", values, settling)))
        _, current = read_sweep(folder / "model.dat", 2, 0, linearity.CODES - 1)
        modelled = linearity.measure(current, np.full(linearity.CODES, reference))

        # transistor sweep
        if not args.static:
            simulate(folder, "transistor", transistor_deck())
            _, current, references = read_sweep(folder / "transistor.dat", 3, 0, linearity.CODES - 1)
            measured = linearity.measure(current, references)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"parameter {name} = {value:.6e}")
    print("from the Verilog-A model, with parameters from this run's block runs:")
    if not args.static:
        figure("time_constant_ns", settling * 1e9)
    figure("max_dnl_lsb", modelled["max_dnl_lsb"])
    figure("min_step_lsb", modelled["min_step_lsb"])
    figure("inl_lsb", modelled["max_inl_lsb"])
    figure("fullscale_error_pct", modelled["fullscale_error_pct"])
    if args.static:
        return 0

    print("from the transistor sweep at the same corner and seed:")
    figure("transistor_max_dnl_lsb", measured["max_dnl_lsb"])
    figure("transistor_inl_lsb", measured["max_inl_lsb"])
    figure("draw_check_na", abs(fullscale_state - current[-1]) * 1e9)
    print("from the model against the transistor sweep:")
    figure("dnl_agreement_lsb", abs(modelled["max_dnl_lsb"] - measured["max_dnl_lsb"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
