"""Bench waveform measurements"""

import math
import os
import sys


class MeasureError(Exception):
    pass


def read_columns(path, names):
    # read an ngspice wrdata file written with wr_singlescale and wr_vecnames
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = [name.lower() for name in lines[0]]
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = header.index(name.lower())
    data = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric")
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds nan or inf")
        for name, index in columns.items():
            data[name].append(values[index])
    return data


def crossings(time, values, level=0.0):
    # interpolated crossing times of level, each with its direction (+1 rising)
    found = []
    for k in range(1, len(time)):
        before = values[k - 1] - level
        after = values[k] - level
        if before < 0.0 <= after or before >= 0.0 > after:
            share = before / (before - after)
            found.append((time[k - 1] + share * (time[k] - time[k - 1]), 1 if after >= 0.0 else -1))
    return found


def value_at(time, values, when):
    # linear interpolation inside the record
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0.0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (when - time[low]) / span


def edge_deviation(clean, rippled, least=4):
    # peak-to-peak movement of paired edges, in ps, over all edges and by direction
    if len(clean) < least:
        raise MeasureError(f"only {len(clean)} edges in the clean run")
    if len(clean) != len(rippled):
        raise MeasureError(f"{len(clean)} clean edges against {len(rippled)} with ripple")
    shifts = {1: [], -1: []}
    for (clean_time, clean_way), (ripple_time, ripple_way) in zip(clean, rippled):
        if clean_way != ripple_way:
            raise MeasureError(f"edges at {clean_time:g} s do not pair")
        shifts[clean_way].append(ripple_time - clean_time)
    every = shifts[1] + shifts[-1]
    if not shifts[1] or not shifts[-1]:
        raise MeasureError("the runs lack rising or falling edges")

    def spread(values):
        return (max(values) - min(values)) * 1e12

    return {"edge_pp_ps": spread(every), "rise_pp_ps": spread(shifts[1]), "fall_pp_ps": spread(shifts[-1]),
            "edges": len(every)}


def held_swings(data, guard=0.2e-9):
    # swing of every latch that holds, read just before each clock crossing
    time = data["time"]
    clock = [p - n for p, n in zip(data["ckp"], data["ckn"])]
    edges = [edge_time for edge_time, _ in crossings(time, clock)]
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} clock edges in the record")

    # skip the phase before the first edge, which holds only the operating point's state
    reads = [edge_time - guard for edge_time in edges[1:]]
    reads.append(time[-1])
    held = []
    tracking_or = []
    for when in reads:
        sample = {name: value_at(time, data[name], when) for name in data if name != "time"}
        if sample["ckp"] > sample["ckn"]:
            held += [abs(sample[name]) for name in ("m1", "m2", "m3")]
        else:
            held += [abs(sample[name]) for name in ("s1", "s2", "s3")]
            if sample["s2"] < 0 and sample["s3"] < 0:
                tracking_or.append(abs(sample["m1"]))
            if sample["s2"] > 0 and sample["mb"] < sample["vdd"] - 0.2:
                tracking_or.append(abs(sample["m3"]))
    if not held:
        raise MeasureError("no clock phase to read")
    figures = {"min_mv": min(held) * 1e3, "max_mv": max(held) * 1e3, "reads": len(reads)}
    if tracking_or:
        figures["or_track_min_mv"] = min(tracking_or) * 1e3
    return figures


def enable_figures(data, ratio=8, tolerance=0.25, least=8, settle=0.01):
    # time from EN's rise to the first B0 period of the run of exact periods that ends the record
    time = data["time"]
    enable_level = [v - 0.5 * s for v, s in zip(data["en"], data["vdd"])]
    rises = [when for when, way in crossings(time, enable_level) if way > 0]
    if not rises:
        raise MeasureError("EN never rises")
    start = rises[0]
    b0_level = [v - 0.5 * s for v, s in zip(data["b0"], data["vdd"])]
    edges = [when for when, way in crossings(time, b0_level) if way > 0 and when > start]
    if len(edges) < least + 1:
        raise MeasureError(f"only {len(edges)} B0 rising edges after EN rises")
    period = value_at(time, data["input_period"], start)
    exact = [abs((later - earlier) / period - ratio) <= tolerance for earlier, later in zip(edges, edges[1:])]

    # count back from the end over the exact periods
    settled = len(exact)
    while settled > 0 and exact[settled - 1]:
        settled -= 1
    if len(exact) - settled < least:
        raise MeasureError(f"only {len(exact) - settled} exact B0 periods end the record")

    # VBN within settle of its last value
    final = data["vbn"][-1]
    far = [when for when, level in zip(time, data["vbn"]) if abs(level - final) > settle * final]
    vbn_time = (far[-1] if far else start) - start
    return {"enable_time_ns": (edges[settled] - start) * 1e9, "exact_periods": len(exact) - settled,
            "periods": len(exact), "vbn_settle_ns": vbn_time * 1e9}


SWING_COLUMNS = ["time", "ckp", "ckn", "vdd", "mb", "m1", "m2", "m3", "s1", "s2", "s3"]
ENABLE_COLUMNS = ["time", "b0", "vdd", "vbn", "en", "input_period"]
RIPPLE_COLUMNS = ["time", "b0_clean", "out_clean", "vdd_clean", "b0_ripple", "out_ripple", "vdd_ripple"]


def ripple_figures(data, start):
    # converter output edges at half the instantaneous supply, after start
    def edges(output, supply):
        level = [v - 0.5 * s for v, s in zip(data[output], data[supply])]
        return [edge for edge in crossings(data["time"], level) if edge[0] >= start]

    # OUT moves once in 16 B0 periods, so a record holds only a few of its edges
    b0 = edge_deviation(edges("b0_clean", "vdd_clean"), edges("b0_ripple", "vdd_ripple"))
    out = edge_deviation(edges("out_clean", "vdd_clean"), edges("out_ripple", "vdd_ripple"), least=3)
    figures = {"edge_pp_ps": max(b0["edge_pp_ps"], out["edge_pp_ps"])}
    for name, part in (("b0", b0), ("out", out)):
        for key, value in part.items():
            figures[key.replace("_ps", f"_{name}_ps") if key.endswith("_ps") else f"{key}_{name}"] = value
    return figures


def main(argv):
    if len(argv) < 2 or argv[1] not in ("swing", "ripple", "enable"):
        print("usage: measure.py swing|ripple|enable [folder]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[1] == "swing":
            print("measure: reading held latch swings", file=sys.stderr)
            figures = held_swings(read_columns(os.path.join(folder, "swing.txt"), SWING_COLUMNS))
        elif argv[1] == "enable":
            print("measure: reading B0's periods after EN rises", file=sys.stderr)
            figures = enable_figures(read_columns(os.path.join(folder, "enable.txt"), ENABLE_COLUMNS))
        else:
            print("measure: pairing B0 and OUT edges", file=sys.stderr)
            figures = ripple_figures(read_columns(os.path.join(folder, "ripple.txt"), RIPPLE_COLUMNS), 5e-9)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
