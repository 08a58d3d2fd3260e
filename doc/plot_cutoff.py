#!/usr/bin/env python3
"""Cutoff against tuning code at each corner, from the tune runs of a signoff run."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ff_cold", "sf_cold", "fs_cold"]
CODES = 16
SEARCH = re.compile(r"^search_fc\s*=\s*(\S+)")


class RunError(Exception):
    pass


def cutoffs(log):
    """The 16 cutoffs in MHz of the code search, in code order."""
    if not log.is_file():
        raise RunError(f"{log}: no such tune log")
    values = []
    for line in log.read_text().splitlines():
        match = SEARCH.match(line.strip())
        if match:
            try:
                values.append(float(match.group(1)) / 1e6)
            except ValueError:
                raise RunError(f"{log}: unreadable search_fc value {match.group(1)!r}") from None
    if len(values) != CODES:
        raise RunError(f"{log}: {len(values)} search_fc values, expected {CODES}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_dir", type=Path, help="spec folder of a signoff run, e.g. build/signoff/biquad/spec")
    parser.add_argument("png", type=Path)
    args = parser.parse_args(argv)

    try:
        curves = {corner: cutoffs(args.spec_dir / "tune" / corner / "run.log") for corner in CORNERS}
    except RunError as error:
        print(f"plot_cutoff: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, values in curves.items():
        axes.plot(range(CODES), values, marker="o", markersize=3, label=corner)
    axes.axhspan(3.8, 4.2, color="0.85", label="4 MHz +-5 %")
    axes.set_xlabel("tuning code")
    axes.set_ylabel("cutoff (MHz)")
    axes.set_title("Cutoff against code, extracted")
    axes.set_xticks(range(0, CODES, 3))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.png)

    for corner, values in curves.items():
        print(corner, " ".join(f"{value:.2f}" for value in values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
