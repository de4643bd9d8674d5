#!/usr/bin/env python3
"""Draw the datasheet's tuning curves and lock transient from a sign-off run's spec folder."""

import argparse
import csv
import math
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        sys.exit(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        sys.exit(f"{where}: '{text}' is not finite")
    return value


def read_band_fit(path):
    vctrl = None
    bands = {}
    with open(path) as file:
        for line_number, line in enumerate(file, start=1):
            words = line.split()
            where = f"{path}:{line_number}"
            if words and words[0] == "fout_vctrl_v":
                vctrl = [number(word, where) for word in words[1:]]
            elif words and words[0] == "fout_mhz":
                if vctrl is None or len(words) != len(vctrl) + 2:
                    sys.exit(f"{where}: band row before the vctrl row or of the wrong length")
                bands[int(words[1])] = [2e-3 * number(word, where) for word in words[2:]]
    if vctrl is None or sorted(bands) != list(range(64)):
        sys.exit(f"{path}: not a table of 64 bands")
    return vctrl, bands


def read_band_ends(path):
    points = []
    with open(path) as file:
        for line_number, line in enumerate(file, start=1):
            words = line.split()
            if not words or words[0] == "window":
                continue
            if len(words) != 3:
                sys.exit(f"{path}:{line_number}: expected band, vctrl and frequency")
            where = f"{path}:{line_number}"
            points.append((number(words[1], where), number(words[2], where)))
    if len(points) != 128:
        sys.exit(f"{path}: {len(points)} points, expected both ends of 64 bands")
    return points


def read_waves(path):
    with open(path) as file:
        names = file.readline().split()
        if not names or names[0] != "time":
            sys.exit(f"{path}: no header starting with time")
        columns = [index for index, name in enumerate(names) if name.endswith("vctrl)")]
        if len(columns) != 1:
            sys.exit(f"{path}: no single vctrl column")
        time, vctrl = [], []
        for line_number, line in enumerate(file, start=2):
            words = line.split()
            if len(words) != len(names):
                sys.exit(f"{path}:{line_number}: {len(words)} values, expected {len(names)}")
            where = f"{path}:{line_number}"
            time.append(1e6 * number(words[0], where))
            vctrl.append(number(words[columns[0]], where))
    return time, vctrl


def read_trajectory(path):
    with open(path) as file:
        rows = list(csv.DictReader(file))
    if not rows or "t_ref_s" not in rows[0] or "error_ps" not in rows[0]:
        sys.exit(f"{path}: no t_ref_s and error_ps columns")
    time = [1e6 * number(row["t_ref_s"], path) for row in rows]
    error = [number(row["error_ps"], path) for row in rows]
    return time, error


def tuning(spec, png, label):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.4), dpi=90, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        vctrl, bands = read_band_fit(os.path.join(spec, "model", corner, "bands.params"))
        for band in range(64):
            axis.plot(vctrl, bands[band], color=COLOURS[corner], linewidth=0.5)
        ends = read_band_ends(os.path.join(spec, "vco_bands", corner, "vco_bands.txt"))
        axis.plot([point[0] for point in ends], [point[1] for point in ends], ".", color="black", markersize=2)
        for limit in (7.32, 7.68):
            axis.axhline(limit, color="0.4", linewidth=0.8, linestyle="--")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("oscillator frequency (GHz)", fontsize=8)
    figure.suptitle(textwrap.fill(f"64 bands, lines from the model bench's band fit, dots from vco_bands, {label}", 120),
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def lock(spec, png, label):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.6), dpi=90, sharex=True)
    for corner in CORNERS:
        folder = os.path.join(spec, "loop_settle", corner)
        time, vctrl = read_waves(os.path.join(folder, "waves.dat"))
        top.plot(time, [1e3 * (value - vctrl[0]) for value in vctrl], color=COLOURS[corner], linewidth=0.6,
                 label=f"{corner} ({1e3 * vctrl[0]:.0f} mV at the start)")
        time, error = read_trajectory(os.path.join(folder, "settle_trajectory.csv"))
        bottom.plot(time, error, ".-", color=COLOURS[corner], linewidth=0.6, markersize=2, label=corner)
    for limit in (-10, 10):
        bottom.axhline(limit, color="0.4", linewidth=0.8, linestyle="--")
    top.set_ylabel("vctrl change (mV)", fontsize=8)
    bottom.set_ylabel("phase error at the PFD (ps)", fontsize=8)
    bottom.set_xlabel("time (us)", fontsize=8)
    for axis in (top, bottom):
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="upper right")
    top.set_title(textwrap.fill(f"loop_settle from 200 ps off lock, behavioural oscillator and dividers, {label}", 95),
                  fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="spec folder of a sign-off run of signoff/datapathclock.toml")
    parser.add_argument("out", help="folder for the pictures")
    parser.add_argument("--label", required=True, help="the run, as the pictures name it")
    args = parser.parse_args()

    tuning(args.spec, os.path.join(args.out, "tuning.png"), args.label)
    lock(args.spec, os.path.join(args.out, "lock.png"), args.label)


if __name__ == "__main__":
    main()
