import argparse
import statistics
import sys
import tomllib
from pathlib import Path

from aketrack import values as values_file

STEPS = (4, 5, 6, 8)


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


def read_values(path):
    try:
        entries = values_file.read(path)
    except values_file.ValuesError as error:
        raise StatsError(str(error)) from None
    table = {}
    for entry in entries:
        table.setdefault((entry["row"], entry["where"]), []).append(entry["value"])
    return table


def values(table, row, where):
    found = table.get((row, where))
    if not found:
        raise StatsError(f"no {row} value at {where}")
    return found


def per_corner(table, corners):
    rows = []
    for corner in corners:
        cells = values(table, "cell_current", corner)
        noise = values(table, "cell_current_noise", corner)
        median = statistics.median(cells)
        tracking = [values(table, f"tracking_k{k}", corner)[0] / k for k in STEPS]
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
    samples = sorted({where for row, where in table if row == "cell_current_mc" and where.startswith(f"{corner} sample ")})
    if not samples:
        raise StatsError(f"no cell_current_mc samples at {corner}")
    cells = [v for where in samples for v in values(table, "cell_current_mc", where)]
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
    parser = argparse.ArgumentParser(description="cell and tracking current figures from signoff's values.csv")
    parser.add_argument("--values", required=True)
    parser.add_argument("--limits", default="signoff/sram16.limits.toml", help="file that names the corners")
    args = parser.parse_args(argv)
    try:
        table = read_values(args.values)
        rows = per_corner(table, corners_of(args.limits))
        spread = mismatch(table)
    except StatsError as error:
        print(f"cell_stats: {error}", file=sys.stderr)
        return 1
    print(report(rows, spread))
    return 0


if __name__ == "__main__":
    sys.exit(main())
