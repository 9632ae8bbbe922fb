"""Start-up run: the whole prescaler from reset through calibration into division"""

import os
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from calibration import BenchError, read_code, run, value  # noqa: E402

DECK = "benches/startup_calibration.sp"
COLUMNS = ["time", "out", "mc", "clk", "done", "vmid", "vrep", "vdd_pin", "vbn", "cmp", "cal"]


def log(message):
    print(f"startup_calibration: {message}", file=sys.stderr, flush=True)


def read_waves(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = numpy.loadtxt(path, skiprows=1)
    if len(names) != len(COLUMNS) or data.shape[1] != len(COLUMNS):
        raise BenchError(f"{path} has columns {names}")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def rising(time, wave, level):
    # interpolate the times at which a wave rises through a level
    index = numpy.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def kick(waves, edges, name):
    # take the largest peak to peak of VDD minus a node from 1 ns before to 8 ns after a clock edge
    drop = waves["vdd_pin"] - waves[name]
    spans = []
    for edge in edges:
        inside = (waves["time"] >= edge - 1e-9) & (waves["time"] <= edge + 8e-9)
        spans.append(drop[inside].max() - drop[inside].min())
    if not spans:
        raise BenchError(f"no clock edge to read {name} at")
    return max(spans)


def measure(text, waves, vdd, fin):
    figures = {"time_ns": value(text, "time_ns")[0], "sar_code": read_code(text, vdd)}
    t_done = rising(waves["time"], waves["done"], vdd / 2)
    if len(t_done) != 1:
        raise BenchError(f"DONE rose {len(t_done)} times")
    t_done = t_done[0]

    # read the comparator's kick on VMID and VREP at the clock edges where the SAR holds its code (every
    # other edge from the first one with CAL high), against the same windows while dividing after DONE
    t_release = value(text, "t_release")[0]
    clock = rising(waves["time"], waves["clk"], vdd / 2)
    calibrating = numpy.interp(clock - 0.5e-9, waves["time"], waves["cal"]) > vdd / 2
    comparing = clock[calibrating & (clock > t_release) & (clock < t_done - 1e-9)][::2]
    dividing = clock[(clock > t_done + 20e-9) & (clock < waves["time"][-1] - 8e-9)]
    figures["vmid_kick_cal_mv"] = kick(waves, comparing, "vmid") * 1000
    figures["vmid_kick_div_mv"] = kick(waves, dividing, "vmid") * 1000
    figures["vrep_kick_cal_mv"] = kick(waves, comparing, "vrep") * 1000
    figures["vrep_kick_div_mv"] = kick(waves, dividing, "vrep") * 1000
    vmid_min, vmid_max, vmid_mean = value(text, "vmid_div_v")
    figures["vmid_div_mean_v"] = vmid_mean
    figures["vmid_div_pp_mv"] = (vmid_max - vmid_min) * 1000
    figures["idd_ma"] = -value(text, "idd_v")[0] * 1000

    # measure OUT periods in input periods, and MC halfway through each, where the swallow state reads it
    edges = rising(waves["time"], waves["out"], vdd / 2)
    periods = []
    for start, end in zip(edges, edges[1:]):
        mc = numpy.interp((start + end) / 2, waves["time"], waves["mc"]) > vdd / 2
        periods.append((start, (end - start) * fin, mc))
    for number, (start, ratio, mc) in enumerate(periods, start=1):
        log(f"OUT period {number} from {start * 1e9:.2f} ns: {ratio:.2f} input periods, MC {'high' if mc else 'low'}")
    after = [(ratio, mc) for start, ratio, mc in periods if start > t_done]
    figures["out_edges"] = len(edges)
    high = [ratio for ratio, mc in after if mc]
    low = [ratio for ratio, mc in after if not mc]
    if high:
        figures["ratio_high"] = high[0]
    if low:
        figures["ratio_low"] = low[0]
    return figures


def measure_run(text, run_dir, params, vdd):
    fin = float(params.get("fin", 2.5e9))
    return measure(text, read_waves(os.path.join(run_dir, "startup.txt")), vdd, fin)


def main():
    return run(DECK, "the whole prescaler", measure_run, log)


if __name__ == "__main__":
    sys.exit(main())
