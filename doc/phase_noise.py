#!/usr/bin/env python3
"""Plot the output phase noise of the jitter estimate from the model bench's phase_noise.txt."""

import argparse
import math
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    with open(path) as file:
        names = file.readline().split()
        if not names or names[0] != "offset_hz":
            sys.exit(f"{path}: no header starting with offset_hz")
        columns = {name: [] for name in names}
        for number, line in enumerate(file, start=2):
            values = line.split()
            if len(values) != len(names):
                sys.exit(f"{path}:{number}: {len(values)} values, expected {len(names)}")
            for name, value in zip(names, values):
                number_value = float(value)
                if not math.isfinite(number_value):
                    sys.exit(f"{path}:{number}: {name} is not finite")
                columns[name].append(number_value)
    if len(columns["offset_hz"]) < 2:
        sys.exit(f"{path}: fewer than two rows")
    return columns


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("png")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()

    columns = read_table(args.table)
    offset = columns.pop("offset_hz")
    total = columns.pop("total")

    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=100)
    for name, values in columns.items():
        axes.semilogx(offset, values, linewidth=1, label=name)
    axes.semilogx(offset, total, color="black", linewidth=2, label="sum of these")
    axes.axvspan(10e3, 62.5e6, color="0.92", zorder=0, label="10 kHz to 62.5 MHz")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise at the output (dBc/Hz)")
    axes.set_ylim(min(total) - 50, max(total) + 10)
    axes.set_title(textwrap.fill(args.title, 95), fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
