"""Static linearity of the 1024-code sweep: DNL, INL and full-scale error."""

import argparse
import sys

import numpy as np

from rakmono.sweep import DataError, figure, read_sweep

CODES = 1024
SEGMENT = 64
FULLSCALE_GAIN = 159.84375


def measure(current, reference, gain=FULLSCALE_GAIN):
    """Return the linearity figures of a sweep's output and reference currents.

    gain is the code-1023 current over the reference current: 159.84375 in range 0, half of it in range 1.
    """
    top = CODES - 1
    lsb = (current[top] - current[0]) / top
    if lsb <= 0:
        raise DataError("code-1023 current does not exceed code-0 current, so there is no LSB")
    if reference[top] <= 0:
        raise DataError(f"reference current at code 1023 is {reference[top]:g} A, expected positive")

    codes = np.arange(CODES)
    step = np.diff(current) / lsb
    dnl = step - 1
    inl = (current - current[0]) / lsb - codes
    carries = np.arange(SEGMENT, CODES, SEGMENT)

    return {
        "lsb": lsb,
        "step": step,
        "dnl": dnl,
        "carries": carries,
        "min_step_lsb": step.min(),
        "max_dnl_lsb": np.abs(dnl).max(),
        "worst_dnl_code": int(np.argmax(np.abs(dnl))) + 1,
        "max_inl_lsb": np.abs(inl).max(),
        "worst_inl_code": int(np.argmax(np.abs(inl))),
        "max_carry_dnl_lsb": np.abs(dnl[carries - 1]).max(),
        "zero_scale_lsb": abs(current[0]) / lsb,
        "negative_steps": int(np.count_nonzero(step < 0)),
        "fullscale_error_pct": (current[top] / (gain * reference[top]) - 1) * 100,
        "iref_ua": reference[top] * 1e6,
        "lsb_na": lsb * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", help="wrdata file: code, output current, reference current")
    parser.add_argument("--range", type=float, choices=(0, 1), default=0,
                        help="full-scale range of the sweep, 0 or 1 (signoff passes 1.0)")
    args = parser.parse_args(argv)

    try:
        _, current, reference = read_sweep(args.sweep, 3, 0, CODES - 1)
        result = measure(current, reference, FULLSCALE_GAIN / (1 + args.range))
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # codes out of line
    step, dnl = result["step"], result["dnl"]
    for code in range(1, CODES):
        if step[code - 1] < 0 or abs(dnl[code - 1]) > 0.5:
            print(f"code {code}: step {step[code - 1]:+.3f} LSB, dnl {dnl[code - 1]:+.3f} LSB")

    for code in result["carries"]:
        print(f"carry {code}: dnl {dnl[code - 1]:+.3f} LSB")

    for name in ("min_step_lsb", "max_dnl_lsb", "worst_dnl_code", "max_inl_lsb", "worst_inl_code",
                 "max_carry_dnl_lsb", "zero_scale_lsb", "negative_steps", "fullscale_error_pct", "iref_ua", "lsb_na"):
        figure(name, result[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
