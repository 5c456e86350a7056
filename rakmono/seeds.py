"""Statistics of the model's many-seed run in both ranges: distributions and the share of seeds that meet each row."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from rakmono.sweep import DataError

largest = np.max
smallest = np.min
farthest = lambda seeds: seeds[np.argmax(np.abs(seeds))]

# figure: its row in the study, its worst seed, and the specification's rows that a seed is held to
FIGURES = {
    "max_dnl_lsb": ("seeds_dnl", largest, [("dnl", None, 0.8), ("dnl_stretch", None, 0.5)]),
    "min_step_lsb": ("seeds_monotonic", smallest, [("monotonic", 0.01, None)]),
    "inl_lsb": ("seeds_inl", largest, [("model_inl (stretch)", None, 1.0)]),
    "fullscale_error_pct": ("seeds_fullscale", farthest, [("fullscale", -4.0, 4.0)]),
}
CORNERS = ("tt", "ss_cold")
RANGES = (0, 1)


def row_name(row, rng):
    """Return the study's row of a figure in range rng, whose name ends in _range1 in range 1."""
    return f"{row}_range1" if rng else row


def read_place(where):
    """Return the corner and range of a values.csv place, 'CORNER sample N' or 'CORNER range=R sample N'."""
    words = where.split()
    if len(words) not in (3, 4) or words[-2] != "sample" or not words[-1].isdigit():
        raise ValueError(f"where {where!r} is not 'CORNER sample N' or 'CORNER range=R sample N'")
    if len(words) == 3:
        return words[0], 0
    name, _, value = words[1].partition("=")
    try:
        number = float(value)
    except ValueError:
        number = None
    if name != "range" or number not in (0, 1):
        raise ValueError(f"where {where!r} sets {words[1]!r}, expected range=0 or range=1")
    return words[0], int(number)


def read_values(path, least):
    """Return {(row, corner): array of per-seed values} from signoff's values.csv, both ranges' rows."""
    try:
        with open(path, newline="") as file:
            records = list(csv.DictReader(file))
    except OSError as error:
        raise DataError(f"{path}: cannot read: {error.strerror}") from None
    if not records or not {"row", "where", "value"} <= set(records[0]):
        raise DataError(f"{path}: no row, where and value columns")

    ranges = {row_name(row, rng): rng for row, _, _ in FIGURES.values() for rng in RANGES}
    values = {}
    for number, record in enumerate(records, 2):
        try:
            corner, rng = read_place(record["where"])
        except ValueError as error:
            raise DataError(f"{path}: line {number}: {error}") from None

        # a row's seeds must come from its own range, or the two ranges' figures would mix
        if record["row"] in ranges and rng != ranges[record["row"]]:
            raise DataError(f"{path}: line {number}: row {record['row']} is run in range {rng}, "
                            f"expected range {ranges[record['row']]}")
        try:
            value = float(record["value"])
        except ValueError:
            raise DataError(f"{path}: line {number}: value {record['value']!r} is not a number") from None
        if not np.isfinite(value):
            raise DataError(f"{path}: line {number}: value {record['value']} is not finite")
        values.setdefault((record["row"], corner), []).append(value)

    for row in ranges:
        for corner in CORNERS:
            count = len(values.get((row, corner), []))
            if count < least:
                raise DataError(f"{path}: row {row} has {count} seeds at {corner}, expected at least {least}")
    return {key: np.array(seeds) for key, seeds in values.items()}


def statistics(values):
    """Return a list of dicts, one per range, figure and corner: mean, sigma, worst and the shares that meet."""
    table = []
    for rng in RANGES:
        for name, (row, worst, limits) in FIGURES.items():
            for corner in CORNERS:
                seeds = values[(row_name(row, rng), corner)]
                shares = {}
                for label, least, most in limits:
                    meets = np.ones(seeds.size, dtype=bool)
                    if least is not None:
                        meets &= seeds >= least
                    if most is not None:
                        meets &= seeds <= most
                    shares[label] = meets.mean()
                table.append({"range": rng, "figure": name, "corner": corner, "seeds": seeds.size,
                              "mean": seeds.mean(), "sigma": seeds.std(ddof=1), "worst": worst(seeds),
                              "shares": shares})
    return table


def plot(values, path):
    """Draw the largest |DNL| and endpoint INL of both ranges into path (doc/model_seeds.png, made by make seeds)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(RANGES), 2, figsize=(7, 4.8))
    panels = [("seeds_dnl", "model's largest |DNL| (LSB)", 0.5), ("seeds_inl", "model's endpoint INL (LSB)", 1.0)]
    for column, (name, label, stretch) in enumerate(panels):
        # both ranges on one scale, so that their spreads compare at a glance
        every = [values[(row_name(name, rng), corner)] for rng in RANGES for corner in CORNERS]
        bins = np.linspace(0, max(max(seeds.max() for seeds in every), stretch) * 1.05, 30)
        for rng in RANGES:
            axis = axes[rng, column]
            axis.axvline(stretch, color="grey", linestyle="--", linewidth=0.8)
            for corner in CORNERS:
                axis.hist(values[(row_name(name, rng), corner)], bins=bins, histtype="step", label=corner)
            axis.set_title(f"range {rng}", fontsize=9)
            axis.set_xlabel(label)
            axis.set_ylabel("seeds")
    axes[0, 0].legend(frameon=False)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of the many-seed run")
    parser.add_argument("--least", type=int, default=300, help="fewest seeds a corner must have in each range")
    parser.add_argument("--plot", help="histogram PNG to write")
    args = parser.parse_args(argv)
    try:
        values = read_values(args.values, args.least)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("from the Verilog-A model over fixed seeds:")
    for entry in statistics(values):
        shares = ", ".join(f"{label} {share * 100:.1f} %" for label, share in entry["shares"].items())
        print(f"range {entry['range']}, {entry['figure']} at {entry['corner']}, {entry['seeds']} seeds: "
              f"mean {entry['mean']:.4g}, sigma {entry['sigma']:.4g}, worst {entry['worst']:.4g}, meeting {shares}")
    if args.plot:
        plot(values, Path(args.plot))
    return 0


if __name__ == "__main__":
    sys.exit(main())
