"""Model bench: block runs for the Verilog-A model's parameters, its 1024-code sweep, the transistor sweep, and
the carries 511 to 512 and back and the steps 0 to 1023 and back of the transistors and of the model, in the
range that signoff sets."""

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

# With every out switch idle, out is raised in these steps, to near code 1023's voltage, for their leakage.
LEAKAGE_STEP = 0.1
LEAKAGE_RISE = 0.7

# The block runs leave out device bypass and raise the iteration limit itl1 to 500, because each of their
# points jumps to an unrelated state. With bypass, 134 of the 600 range 0 runs of the many-seed study landed
# on false operating points (tens of mA at out, hundreds into dump) that no device carried. Without it, one
# run still fell back to a transient operating point once gmin and source stepping had failed. With both
# changes all 139 such runs solved every state without stepping, for about 2 s more CPU a run (6 s against 4).
BLOCK_OPTIONS = ".option reltol=1e-6 abstol=1e-13 vntol=1e-9 klu itl1=500"

# The step run goes from code 0 to 1023 and, once that has settled, back to 0: the same swing both
# ways, so that the two time constants differ only by the direction. Each is a 63 % crossing of a
# 1023-LSB step, which reltol 1e-4 resolves: at tt without mismatch, reltol 1e-5 moved the rising one by
# 0.01 ns and the falling one by 0.03 ns, and took 44 s of CPU for this run against 13 s.
STEP_UP_AT = 20e-9
STEP_DOWN_AT = 80e-9
STEP_STOP = 140e-9
STEP_EDGE = 100e-12
STEP_OPTIONS = ".option reltol=1e-4 abstol=1e-11 klu method=gear"
STEP_MAX_STEP = 100e-12
DEFAULT_TIME_CONSTANT = 5e-9

# The carry runs hold 511 from its operating point, step to 512 for 150 ns, then back to 511 for 300 ns,
# the longer hold for the step down, whose tail is the slower where out cascodes are cut off. They judge
# settling to 1 LSB: Gear, since trapezoidal steps ring by 1 to 2 LSB after a carry, reltol 1e-5, and no
# bypass, which froze slow tails in a transient. A largest step of 0.25 ns read the transistors' settle
# times within 0.03 ns of 0.1 ns steps at tt without mismatch (1 ns steps read the rise 0.3 ns short).
CARRY = 512
CARRY_UP_AT = 20e-9
CARRY_DOWN_AT = 170e-9
CARRY_STOP = 470e-9
CARRY_OPTIONS = ".option reltol=1e-5 abstol=1e-12 klu method=gear"
CARRY_MAX_STEP = 0.25e-9
# lines that rise at the carry up and fall at the carry down: a driver input, and the model's top code bit
CARRY_LINE = f"sel_out_{CARRY // 64 - 1}"
CARRY_BIT = f"code_{(CARRY ^ (CARRY - 1)).bit_length() - 1}"

# the output current in a transient is the load diode's drain current, without the 2 pF's
DRAIN_CURRENT = "i(v.xload.vdrain)"


def bench_range():
    """Return the full-scale range of this run: SIGNOFF_RANGE, or 0 where signoff sets none."""
    word = os.environ.get("SIGNOFF_RANGE")
    if word is None:
        return 0
    try:
        value = float(word)
    except ValueError:
        value = None
    if value not in (0, 1):
        raise DataError(f"SIGNOFF_RANGE is {word!r}, expected 0 or 1")
    return int(value)


def circuit(title, drive, rng):
    """Return the transistor netlist with the bench's drive, in range rng.

    The block runs, the step run, the carry run and the transistor sweep all include exactly these
    devices in this order, xdut and then xload, so that a seed gives every device the same mismatch
    draw: the draws follow the order in which devices are instantiated, so a deck that put xload first,
    or added a kit device, would give the model's parameters, its time constants and the transistors'
    carries from a different DAC than the transistor sweep it is held against. Only voltage sources,
    resistors and behavioural drives differ between them, and those draw nothing.
    At tt, seed 1, the block runs' code-1023 state and the sweep's code 1023 gave 1.5894473468 mA both,
    while the block runs with seed 2 gave 1.5996 mA. The bench prints that difference on every run as
    draw_check_na. The range is one more drive, so it changes no draw.
    """
    return "\n".join([f"* {title}", *decks.includes(), f".param range={rng}", *decks.BENCH_SOURCES, drive,
                      ANALOG_PINS, "xload load 0 driver_load", ""])


def state_drive(vdd):
    """Return driver-input sources that follow v(state) through the block runs' states, through 1 kOhm.

    range_n is held through every state from the deck's range, as benches/decoded.spice holds it.
    """
    states = model.block_states()
    levels = [state.pins() for state in states]
    lines = ["vstate state 0 0"]
    for pin in levels[0]:
        points = ", ".join(f"{index}, {vdd * level[pin]:g}" for index, level in enumerate(levels))
        lines += [f"b{pin} s{pin} 0 v = pwl(v(state), {points})", f"r{pin} s{pin} {pin} 1k"]
    lines += ["brange_n srange_n 0 v = ({range} > 0.5) ? 0 : {vdd}", "rrange_n srange_n range_n 1k"]
    return "\n".join(lines)


def blocks_deck(vdd, rng):
    last = len(model.block_states()) - 1
    return circuit("rakmono block runs for the model's parameters", state_drive(vdd), rng) + "\n".join([
        BLOCK_OPTIONS, ".control", "save i(vout) i(vdump) i(viref) v(out)", *decks.SWEEP_MODE,
        f"dc vstate 0 {last} 1",
        "let iout = i(vout)", "let idump = i(vdump)", "let iref = i(viref)",
        "set wr_singlescale", "set wr_vecnames", "wrdata blocks.dat iout idump iref v(out)",
        f"alter vstate = {model.FULLSCALE}",
        f"dc vout 0 {-CONDUCTANCE_STEP} {-CONDUCTANCE_STEP}",
        "let iout = i(vout)", "wrdata conductance.dat iout v(out)",
        f"alter vstate = {model.STATES['idle']}", f"dc vout 0 {LEAKAGE_RISE} {LEAKAGE_STEP}",
        "let iout = i(vout)", "let idump = i(vdump)", "wrdata leakage.dat iout idump v(out)", ".endc", ".end", ""])


def transient(options, stop, max_step, saves, name, osdi=False):
    """Return the options and .control block of a transient that writes time and saves to NAME.dat."""
    load = [f"pre_osdi {OSDI}"] if osdi else []
    return [options, ".control", *load, f"save {' '.join(saves)}", f"tran 100p {stop:.4e} 0 {max_step:.4e}",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat {' '.join(saves)}", ".endc", ".end", ""]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4e} {code}" for time, code in points) + ")"


def step_deck(rng):
    """Code 0 to 1023 and back to 0 at the drivers' inputs, for the rising and falling time constants."""
    points = [(0, 0), (STEP_UP_AT, 0), (STEP_UP_AT + STEP_EDGE, 1023),
              (STEP_DOWN_AT, 1023), (STEP_DOWN_AT + STEP_EDGE, 0)]
    drive = f"vcode code 0 {pwl(points)}\n.include {ROOT / 'benches/decoded.spice'}"
    return circuit("rakmono code 0 to 1023 and back for the model's time constants", drive, rng) + "\n".join(
        transient(STEP_OPTIONS, STEP_STOP, STEP_MAX_STEP, [DRAIN_CURRENT, "v(sel_out_0)"], "step"))


# 511 from the operating point, 512, then 511 again
CARRY_POINTS = [(0, CARRY - 1), (CARRY_UP_AT, CARRY - 1), (CARRY_UP_AT + STEP_EDGE, CARRY),
                (CARRY_DOWN_AT, CARRY), (CARRY_DOWN_AT + STEP_EDGE, CARRY - 1)]


def carry_deck(rng):
    """The transistors' carries up and down, at the drivers' inputs."""
    drive = f"vcode code 0 {pwl(CARRY_POINTS)}\n.include {ROOT / 'benches/decoded.spice'}"
    return circuit(f"rakmono carries {CARRY - 1} to {CARRY} and back", drive, rng) + "\n".join(
        transient(CARRY_OPTIONS, CARRY_STOP, CARRY_MAX_STEP, [DRAIN_CURRENT, f"v({CARRY_LINE})"], "carry"))


def transistor_deck(rng):
    drive = f"vcode code 0 0\n.include {ROOT / 'benches/decoded.spice'}"
    return circuit("rakmono transistor sweep of all 1024 codes", drive, rng) + "\n".join([
        decks.STATIC_OPTIONS, ".control", "save i(vout) i(viref)", *decks.SWEEP_MODE, "dc vcode 0 1023 1",
        "let iout = i(vout)", "let iref = i(viref)", "set wr_singlescale", "set wr_vecnames",
        "wrdata transistor.dat iout iref", ".endc", ".end", ""])


def model_netlist(title, code, card):
    """Return the compiled model into the same load as the transistors, its code bits from v(code)."""
    bits = []
    for bit in range(10):
        test = f"floor((v(code)+0.5)/{2 ** bit}) - 2*floor((v(code)+0.5)/{2 ** (bit + 1)}) > 0.5"
        bits.append(f"bcode_{bit} code_{bit} 0 v = ({test}) ? {{vdd}} : 0")
    pins = " ".join(f"code_{bit}" for bit in range(9, -1, -1))
    return [
        f"* {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {ROOT / 'benches/load.spice'}",
        "vvdd vdd 0 {vdd}", code, *bits, "vdump dump 0 0", "vout out load 0",
        f"nmodel vdd 0 out dump {pins} rakmono_model", "xload load 0 driver_load", card]


def model_deck(card):
    """The compiled model's sweep of all 1024 codes."""
    return "\n".join(model_netlist("rakmono Verilog-A model sweep of all 1024 codes", "vcode code 0 0", card) + [
        decks.STATIC_OPTIONS, ".control", f"pre_osdi {OSDI}", "save i(vout)", "dc vcode 0 1023 1",
        "let iout = i(vout)", "set wr_singlescale", "set wr_vecnames", "wrdata model.dat iout", ".endc", ".end", ""])


def model_step_deck(card):
    """The compiled model's step from 0 to 1023 and back, at the times of the transistors' step run."""
    points = [(0, 0), (STEP_UP_AT, 0), (STEP_UP_AT + STEP_EDGE, 1023),
              (STEP_DOWN_AT, 1023), (STEP_DOWN_AT + STEP_EDGE, 0)]
    lines = model_netlist("rakmono Verilog-A model, code 0 to 1023 and back", f"vcode code 0 {pwl(points)}", card)
    return "\n".join(lines + transient(STEP_OPTIONS, STEP_STOP, STEP_MAX_STEP, [DRAIN_CURRENT, "v(code_9)"],
                                        "model_step", osdi=True))


def model_carry_deck(card):
    """The compiled model's carries up and down, from the codes of the transistors' carry run.

    Its code bits all change as v(code) crosses 511.5, as the decoded drivers' inputs do.
    """
    lines = model_netlist(f"rakmono Verilog-A model, carries {CARRY - 1} to {CARRY} and back",
                          f"vcode code 0 {pwl(CARRY_POINTS)}", card)
    return "\n".join(lines + transient(CARRY_OPTIONS, CARRY_STOP, CARRY_MAX_STEP, [DRAIN_CURRENT, f"v({CARRY_BIT})"],
                                        "model_carry", osdi=True))


def simulate(folder, name, text):
    try:
        decks.simulate(folder, name, text)
    except decks.DeckError as error:
        raise DataError(str(error)) from None

    # a failed operating point silently becomes a transient one, which a transient would start from
    if "transient op" in (folder / f"{name}.log").read_text().lower():
        raise DataError(f"{name}.sp: the operating point failed and ngspice fell back to a transient one")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--static", action="store_true",
                        help="static block runs and the model's sweep only, for many seeds")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # The step and the carries run in the runs without mismatch and on each corner's first seed only. Their
    # figures are printed, not held, and the other seeds' rows are DC, which saves 40 s of CPU a run.
    transients = not args.static and os.environ.get("SIGNOFF_SEED", "") in ("", "1")

    try:
        rng = bench_range()
        gain = linearity.FULLSCALE_GAIN / (1 + rng)
        if not OSDI.is_file():
            raise DataError(f"{OSDI} is missing: run make model")

        # block runs
        simulate(folder, "blocks", blocks_deck(vdd, rng))
        values, reference, fullscale_state = model.parameters(folder / "blocks.dat", folder / "conductance.dat",
                                                              folder / "leakage.dat")

        # a DC sweep depends on neither the time constants nor the glitches, so the many-seed run leaves them out
        rise = fall = DEFAULT_TIME_CONSTANT
        glitches = None
        if transients:
            simulate(folder, "step", step_deck(rng))
            rise, fall = model.time_constants(folder / "step.dat", STEP_UP_AT, STEP_DOWN_AT, STEP_STOP)

        if not args.static:
            # transistor sweep
            simulate(folder, "transistor", transistor_deck(rng))
            _, current, references = read_sweep(folder / "transistor.dat", 3, 0, linearity.CODES - 1)
            measured = linearity.measure(current, references, gain)

        if transients:
            # carries, each within 1 LSB of the transistor sweep's endpoint LSB, and the glitches they give
            simulate(folder, "carry", carry_deck(rng))
            transistor_carry = model.carry_settle_times(folder / "carry.dat", measured["lsb"])
            glitches = model.carry_glitches(folder / "carry.dat", measured["lsb"])

        # The module has no range of its own. Its currents, and the reference they are held against, are
        # those of the block runs in this run's range.
        card = model.model_card("rakmono_model", values, rise, fall, glitches)

        # model sweep
        simulate(folder, "model", model_deck(card))
        _, modelled_current = read_sweep(folder / "model.dat", 2, 0, linearity.CODES - 1)
        modelled = linearity.measure(modelled_current, np.full(linearity.CODES, reference), gain)

        if transients:
            simulate(folder, "model_carry", model_carry_deck(card))
            model_carry = model.carry_settle_times(folder / "model_carry.dat", measured["lsb"])
            simulate(folder, "model_step", model_step_deck(card))
            steps = model.step_comparison(folder / "step.dat", folder / "model_step.dat", measured["lsb"])
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"range {rng}: code 1023 against {gain:.9g} times the reference current")
    for name, value in values.items():
        print(f"parameter {name} = {value:.6e}")
    if glitches:
        edge, threshold = model.switch_edge(glitches["on"]["delay"], glitches["off"]["delay"])
        print(f"parameter switch_edge_time_constant = {edge:.6e}")
        print(f"parameter switch_threshold = {threshold:.6f}")
        for word, glitch in glitches.items():
            print(f"parameter switch_{word}_charge = {glitch['charge']:.6e}")
            print(f"parameter switch_{word}_time_constant = {glitch['time_constant']:.6e}")
            print(f"switch {word} delay from the carry run: {glitch['delay'] * 1e9:.3f} ns")
    print("from the Verilog-A model, with parameters from this run's block runs, step and carries:")
    if transients:
        figure("rise_time_constant_ns", rise * 1e9)
        figure("fall_time_constant_ns", fall * 1e9)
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
    figure("dnl_difference_lsb", np.abs(modelled["dnl"] - measured["dnl"]).max())
    if not transients:
        return 0

    print(f"carries {CARRY - 1} to {CARRY} (rise) and back (fall) at the drivers' inputs, the transistors' and the"
          f" model's drain current, from the input edge to within 1 LSB of the transistor sweep's endpoint LSB"
          f" ({measured['lsb'] * 1e6:.4f} uA) of the value at the end of each hold:")
    for word in ("rise", "fall"):
        for whose, carry in (("the transistors'", transistor_carry), ("the model's", model_carry)):
            if carry[word] > 0.5 * carry[f"{word}_hold"]:
                print(f"note: {whose} {word} took more than half its {carry[f'{word}_hold'] * 1e9:.0f} ns hold,"
                      " so the value it settled to may still be moving")
    for word in ("rise", "fall"):
        figure(f"transistor_{word}_settle_ns", transistor_carry[word] * 1e9)
        figure(f"model_{word}_settle_ns", model_carry[word] * 1e9)
        difference = abs(transistor_carry[word] - model_carry[word])
        figure(f"{word}_settle_difference_ns", difference * 1e9)
        if transistor_carry[word] > 0:
            figure(f"{word}_settle_difference_pct", 100 * difference / transistor_carry[word])
        else:
            print(f"note: the transistors' {word} settles at once, so its difference has no per cent")

    print("steps 0 to 1023 (rise) and back (fall), to within 1 LSB of the value at the end of each hold, and the"
          " largest difference between the transistors' and the model's drain currents until the next edge, in"
          f" per cent of the transistor sweep's code-1023 current ({current[-1] * 1e3:.4f} mA):")
    holds = {"rise": STEP_DOWN_AT - STEP_UP_AT, "fall": STEP_STOP - STEP_DOWN_AT}
    for word in ("rise", "fall"):
        for whose, settle in zip(("the transistors'", "the model's"), steps[word]["settle"]):
            if settle > 0.5 * holds[word]:
                print(f"note: {whose} step {word} took more than half its {holds[word] * 1e9:.0f} ns hold,"
                      " so the value it settled to may still be moving")
    for word in ("rise", "fall"):
        transistor_settle, model_settle = steps[word]["settle"]
        figure(f"transistor_step_{word}_settle_ns", transistor_settle * 1e9)
        figure(f"model_step_{word}_settle_ns", model_settle * 1e9)
        figure(f"step_{word}_difference_pct", 100 * steps[word]["difference"] / current[-1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
