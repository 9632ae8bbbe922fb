#!/usr/bin/env python3
"""Sensitivity sweep of the trimmed input buffer and 4/5 core."""

import argparse
import csv
import pathlib
import re
import resource
import shutil
import subprocess
import sys

FREQUENCIES_GHZ = [0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0, 6.5, 7.0]
AMPLITUDES_VPP = [0.05, 0.07, 0.1, 0.14, 0.2, 0.3, 0.5, 1.0]
CORNER = "tt"
BENCH = "sensitivity_core"
OUT = pathlib.Path("build/sensitivity")
RESULT = pathlib.Path("doc/data/sensitivity_tt.csv")
MODULI = {"m_low": 4, "m_high": 5}
FINISHED = ["trim_code", "clock_amp_v", "q2_rises_m_low", "q2_rises_m_high"]
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.M)


class RunError(Exception):
    pass


def read_run(log):
    # read a finished run's figures, refusing a log that stops short or disagrees with itself
    if not log.exists():
        raise RunError(f"{log} is missing")
    text = log.read_text()
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if errors:
        raise RunError(f"{log} holds an ngspice error: {errors[0]}")
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in FINISHED if name not in figures]
    if missing:
        raise RunError(f"{log} lacks {', '.join(missing)}, so the run did not finish")

    # judge each modulus: with fewer than four Q2 rises the core stopped, and the deck skips its period
    divides = True
    for mode, modulus in MODULI.items():
        ratio = figures.get(f"ratio_{mode}")
        started = figures[f"q2_rises_{mode}"] >= 4
        if started and ratio is None:
            raise RunError(f"{log} counts Q2 rises with {mode} but prints no ratio_{mode}")
        if not started and ratio is not None:
            raise RunError(f"{log} prints ratio_{mode} without four Q2 rises")
        divides = divides and started and abs(ratio - modulus) < 0.05
    figures["divides"] = divides
    return figures


def run_folder(folder, amplitude):
    runs = list((folder / "spec" / BENCH).glob(f"{CORNER}_fin_*_vin_pp_{amplitude}"))
    if len(runs) != 1:
        raise RunError(f"{folder} holds {len(runs)} run folders for {amplitude} Vpp")
    return runs[0]


def finished(folder):
    try:
        for amplitude in AMPLITUDES_VPP:
            read_run(run_folder(folder, amplitude) / "run.log")
    except RunError:
        return False
    return True


def simulate(config, frequency, folder, jobs, schematic):
    # give signoff a folder of its own, with its log beside it
    shutil.rmtree(folder, ignore_errors=True)
    folder.parent.mkdir(parents=True, exist_ok=True)
    amplitudes = ",".join(str(a) for a in AMPLITUDES_VPP)
    command = ["signoff", "sim", config, BENCH, "--corner", CORNER,
               "--at", f"fin={frequency}e9", "--at", f"vin_pp={amplitudes}",
               "-j", str(jobs), "--out", str(folder)]
    if schematic:
        command.append("--schematic")
    log = folder.parent / f"{folder.name}.log"
    with log.open("w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RunError(f"signoff sim exited with {result.returncode} at {frequency} GHz, see {log}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/prescaler.toml")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--schematic", action="store_true", help="simulate the core's schematic, not its extraction")
    parser.add_argument("--resume", action="store_true", help="keep a frequency whose runs all finished in an earlier sweep")
    arguments = parser.parse_args()
    netlist = "schematic" if arguments.schematic else "extracted"
    out = OUT / netlist

    rows = []
    codes = set()
    try:
        for frequency in FREQUENCIES_GHZ:
            # run every amplitude at this frequency
            folder = out / f"f{frequency}"
            kept = arguments.resume and finished(folder)
            print(f"sensitivity: {frequency} GHz, {len(AMPLITUDES_VPP)} amplitudes, {netlist} core"
                  + (", kept from the last sweep" if kept else ""), flush=True)
            start = cpu_seconds()
            if not kept:
                simulate(arguments.config, frequency, folder, arguments.jobs, arguments.schematic)
            minutes = (cpu_seconds() - start) / 60

            # take the least amplitude above which every run divides
            runs = {a: read_run(run_folder(folder, a) / "run.log") for a in AMPLITUDES_VPP}
            codes.update(int(run["trim_code"]) for run in runs.values())
            least = None
            for amplitude in reversed(AMPLITUDES_VPP):
                if not runs[amplitude]["divides"]:
                    break
                least = amplitude
            pattern = " ".join("1" if runs[a]["divides"] else "0" for a in AMPLITUDES_VPP)
            cost = "" if kept else f", {minutes / len(AMPLITUDES_VPP):.2f} CPU min a run"
            print(f"sensitivity: {frequency} GHz least {least} Vpp, divides {pattern}{cost}", flush=True)
            rows.append((frequency, "" if least is None else least, pattern))
            if least is None:
                break
    except RunError as error:
        sys.exit(f"sensitivity: {error}")

    # every run trims alike at one corner without mismatch
    if len(codes) != 1:
        sys.exit(f"sensitivity: the runs trimmed to codes {sorted(codes)}, expected one code")
    code = codes.pop()

    # write the recorded result
    RESULT.parent.mkdir(parents=True, exist_ok=True)
    with RESULT.open("w", newline="") as handle:
        handle.write(f"# generated by scripts/sensitivity_sweep.py: {BENCH} at tt, calibrated (trim code {code}),"
                     f" inbuf, core45 and toggle load\n")
        handle.write(f"# core45 {netlist}\n")
        handle.write("# amplitudes " + " ".join(str(a) for a in AMPLITUDES_VPP) + " Vpp\n")
        writer = csv.writer(handle)
        writer.writerow(["frequency_ghz", "least_vpp", "divides"])
        writer.writerows(rows)
    print(f"sensitivity: wrote {RESULT}")


if __name__ == "__main__":
    main()
