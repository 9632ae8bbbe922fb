#!/usr/bin/env python3
"""Spread of a bench's figures over its mismatch samples"""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$")
SAMPLE = re.compile(r"^(?P<group>.+)_sample_(?P<number>\d+)$")


def read_figures(folder):
    # Take each "name = number" line of the run and of its post script, the last one winning
    figures = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise SystemExit(f"spread: {path}: unreadable number in {line.strip()!r}")
    return figures


def group_runs(bench_folder):
    groups = {}
    for folder in sorted(bench_folder.iterdir()):
        if not folder.is_dir():
            continue
        match = SAMPLE.match(folder.name)
        if not match:
            continue
        figures = read_figures(folder)
        if not figures:
            raise SystemExit(f"spread: {folder}: no figures in run.log or post.log")
        groups.setdefault(match.group("group"), []).append((int(match.group("number")), figures))
    return groups


def summary(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return mean, sigma


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a bench's run folder, for example build/signoff/prescaler/spec/swing")
    parser.add_argument("figures", nargs="+", help="figures to summarise, for example min_mv max_mv")
    args = parser.parse_args()

    bench_folder = Path(args.folder)
    if not bench_folder.is_dir():
        sys.exit(f"spread: no folder {bench_folder}")
    groups = group_runs(bench_folder)
    if not groups:
        sys.exit(f"spread: no mismatch samples under {bench_folder}")

    print(f"spread: {bench_folder}, {len(groups)} groups of samples")
    print(f"{'group':34} {'figure':18} {'n':>3} {'lowest':>9} {'sample':>6} {'highest':>9} {'sample':>6} {'mean':>9} {'sigma':>7}")
    missing = []
    for group, runs in sorted(groups.items()):
        for figure in args.figures:
            present = [(number, figures[figure]) for number, figures in runs if figure in figures]
            absent = [number for number, figures in runs if figure not in figures]
            if absent:
                missing.append(f"{group} {figure}: samples {absent}")
            if not present:
                continue
            values = [value for _, value in present]
            low = min(present, key=lambda item: item[1])
            high = max(present, key=lambda item: item[1])
            mean, sigma = summary(values)
            print(f"{group:34} {figure:18} {len(values):3d} {low[1]:9.4g} {low[0]:6d} {high[1]:9.4g} {high[0]:6d} {mean:9.4g} {sigma:7.3g}")
    if missing:
        for line in missing:
            print(f"spread: missing {line}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
