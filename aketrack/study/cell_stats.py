import argparse
import statistics
import sys
import tomllib
from pathlib import Path

from aketrack.benches import cells_bench, run_figures

STEPS = tuple(k for k, _ in cells_bench.STEPS)


class StatsError(RuntimeError):
    pass


def corners_of(limits):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StatsError(f"cannot read the corners from {limits}: {error}") from None
    names = [corner.get("name") for corner in data.get("corner", [])]
    if not names or None in names:
        raise StatsError(f"{limits} lists no named corners")
    return names


def read_runs(folder):
    try:
        figures = run_figures.read(folder)
    except run_figures.FiguresError as error:
        raise StatsError(str(error)) from None
    table = {}
    for figure in figures:
        table.setdefault((figure.name, figure.corner, figure.sample), []).append(figure.value)
    return table


def run_name(corner, sample):
    return corner if sample is None else f"{corner} sample {sample}"


def values(table, name, corner, sample=None):
    found = table.get((name, corner, sample))
    if not found:
        raise StatsError(f"no {name} value in the {run_name(corner, sample)} run")
    return found


def single(table, name, corner):
    found = values(table, name, corner)
    if len(found) != 1:
        raise StatsError(f"the {corner} run printed {name} {len(found)} times, not once")
    return found[0]


def per_corner(table, corners):
    rows = []
    for corner in corners:
        cells = values(table, "cell_ua", corner)
        noise = values(table, "cell_noise_ua", corner)
        median = statistics.median(cells)
        tracking = [single(table, f"track_k{k}_ua", corner) / k for k in STEPS]
        rows.append({
            "corner": corner,
            "cell_median": median,
            "cell_least": min(cells),
            "cell_noise_median": statistics.median(noise),
            "tracking_per_cell": tracking,
            "ratio_least": min(tracking) / median,
            "ratio_greatest": max(tracking) / median,
        })
    return rows


def mismatch(table, corner="tt"):
    samples = sorted({sample for _, run_corner, sample in table if run_corner == corner and sample is not None})
    if not samples:
        raise StatsError(f"no mismatch samples at {corner}")
    cells = [v for sample in samples for v in values(table, "cell_ua", corner, sample)]
    if len(cells) < 2:
        raise StatsError(f"one cell current at {corner} gives no sigma")
    median = statistics.median(cells)
    sigma = statistics.stdev(cells)
    return {"samples": len(samples), "cells": len(cells), "median": median, "sigma": sigma,
            "sigma_pct": 100 * sigma / median, "least": min(cells), "least_ratio": min(cells) / median}


def report(rows, spread):
    lines = ["| Corner | Cell median (uA) | Least cell (uA) | Median with 100 mV rise (uA) "
             "| Tracking per cell, k = 4 to 8 (uA) | Tracking per cell over cell median |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        tracking = ", ".join(f"{t:.1f}" for t in row["tracking_per_cell"])
        lines.append(f"| {row['corner']} | {row['cell_median']:.1f} | {row['cell_least']:.1f} "
                     f"| {row['cell_noise_median']:.1f} | {tracking} "
                     f"| {row['ratio_least']:.3f} to {row['ratio_greatest']:.3f} |")
    lines.append("")
    lines.append(f"tt mismatch: {spread['samples']} samples, {spread['cells']} cell currents, "
                 f"median {spread['median']:.1f} uA, sigma {spread['sigma']:.1f} uA ({spread['sigma_pct']:.1f}%), "
                 f"least {spread['least']:.1f} uA ({spread['least_ratio']:.3f} of the median)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="cell and tracking current figures from signoff's cells bench runs")
    parser.add_argument("--runs", default=run_figures.RUNS, help="signoff's folder of cells bench runs")
    parser.add_argument("--limits", default="signoff/sram16.limits.toml", help="file that names the corners")
    args = parser.parse_args(argv)
    try:
        table = read_runs(args.runs)
        rows = per_corner(table, corners_of(args.limits))
        spread = mismatch(table)
    except StatsError as error:
        print(f"cell_stats: {error}", file=sys.stderr)
        return 1
    print(report(rows, spread))
    return 0


if __name__ == "__main__":
    sys.exit(main())
