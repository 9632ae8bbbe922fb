#!/usr/bin/env python3
"""Parts of the held swing's spread over the swing bench's mismatch samples"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

SAMPLE = re.compile(r"^(?P<group>.+)_sample_(?P<number>\d+)$")
REPLICA = re.compile(r"^replica_mv = ([-+0-9.eE]+)\s*$", re.M)
LATCHES = {"m": ("m1", "m2", "m3"), "s": ("s1", "s2", "s3")}


def latch_reads(data, guard=0.2e-9):
    # Each latch's held swing at every read, keyed by latch and the sign of its output
    time = data["time"]
    clock = [p - n for p, n in zip(data["ckp"], data["ckn"])]
    edges = [edge_time for edge_time, _ in measure.crossings(time, clock)]
    if len(edges) < 2:
        raise measure.MeasureError(f"{len(edges)} clock edges in the record")
    reads = [edge_time - guard for edge_time in edges[1:]] + [time[-1]]
    held = {}
    for when in reads:
        sample = {name: measure.value_at(time, data[name], when) for name in data if name != "time"}
        names = LATCHES["m"] if sample["ckp"] > sample["ckn"] else LATCHES["s"]
        for name in names:
            side = "+" if sample[name] > 0 else "-"
            held.setdefault((name, side), []).append(abs(sample[name]) * 1e3)
    return held


def read_sample(folder):
    log = folder / "run.log"
    if not log.exists():
        raise measure.MeasureError(f"{log}: no such file")
    found = REPLICA.findall(log.read_text(errors="replace"))
    if not found:
        raise measure.MeasureError(f"{log}: no replica_mv line")
    replica = float(found[-1])
    held = latch_reads(measure.read_columns(str(folder / "swing.txt"), measure.SWING_COLUMNS))
    return replica, held


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / max(len(values) - 1, 1))


def parts(samples):
    # Split every read into replica + common + latch + side, each about its own mean
    replica, common, latch, side, total = [], [], [], [], []
    systematic = {}
    for replica_mv, held in samples:
        by_latch = {}
        for (name, _), values in held.items():
            by_latch.setdefault(name, []).extend(values)
        latch_means = {name: sum(values) / len(values) for name, values in by_latch.items()}
        sample_mean = sum(latch_means.values()) / len(latch_means)
        replica.append(replica_mv)
        common.append(sample_mean - replica_mv)
        latch += [value - sample_mean for value in latch_means.values()]
        for (name, sign), values in held.items():
            side += [value - latch_means[name] for value in values]
            total += values
            systematic.setdefault(name + sign, []).append(sum(values) / len(values) - sample_mean)
    split = {"replica": replica, "common": common, "latch": latch, "side": side, "held": total}
    return split, {key: sum(values) / len(values) for key, values in sorted(systematic.items())}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the swing bench's run folder, for example build/signoff/prescaler/spec/swing")
    args = parser.parse_args()

    bench_folder = Path(args.folder)
    if not bench_folder.is_dir():
        sys.exit(f"swing_parts: no folder {bench_folder}")
    groups = {}
    for folder in sorted(bench_folder.iterdir()):
        match = SAMPLE.match(folder.name)
        if folder.is_dir() and match:
            groups.setdefault(match.group("group"), []).append(folder)
    if not groups:
        sys.exit(f"swing_parts: no mismatch samples under {bench_folder}")

    print(f"swing_parts: {bench_folder}, mean and sigma in mV")
    print(f"{'group':34} {'n':>3} {'replica':>15} {'core - replica':>15} {'latch':>7} {'side':>7} {'held':>15}")
    offsets = {}
    for group, folders in sorted(groups.items()):
        print(f"swing_parts: reading {len(folders)} samples of {group}", file=sys.stderr)
        try:
            split, offsets[group] = parts([read_sample(folder) for folder in folders])
        except measure.MeasureError as error:
            sys.exit(f"swing_parts: {error}")
        cells = []
        for key in ("replica", "common", "latch", "side", "held"):
            values = split[key]
            mean = sum(values) / len(values)
            cells.append(f"{mean:7.1f} {sigma(values):7.2f}" if key in ("replica", "common", "held") else f"{sigma(values):7.2f}")
        print(f"{group:34} {len(folders):3d} " + " ".join(cells))

    # Show each latch and output sign's mean offset from its sample's mean, the systematic part
    keys = sorted({key for table in offsets.values() for key in table})
    print("swing_parts: mean offset of each latch and output sign from the sample's mean, mV")
    print(f"{'group':34} " + " ".join(f"{key:>6}" for key in keys))
    for group, table in sorted(offsets.items()):
        print(f"{group:34} " + " ".join(f"{table[key]:6.1f}" if key in table else f"{'-':>6}" for key in keys))


if __name__ == "__main__":
    main()
