"""Calibration bench through d_cosim"""

import math
import os
import re
import subprocess
import sys

DECK = "benches/calibration.sp"
SOURCES = ["tb/cosim/prescaler_cal_cosim.sv", "rtl/prescaler_cal.sv"]
TARGET_V = 0.4


class BenchError(Exception):
    pass


def log(message):
    print(f"calibration: {message}", file=sys.stderr, flush=True)


def compile_logic(root, run_dir):
    # compile the SAR and its wrapper into the run folder
    command = ["iverilog", "-g2012", "-s", "prescaler_cal_cosim", "-o", os.path.join(run_dir, "prescaler_cal.vvp")]
    command += [os.path.join(root, source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")


def subcircuits(path):
    with open(path) as handle:
        return {line.split()[1].lower() for line in handle if line.lower().startswith(".subckt")}


def deck_params(root, deck):
    # take the deck's parameters that signoff sets, as --at vref_shift=0.004 does
    params = {}
    with open(os.path.join(root, deck)) as handle:
        for line in handle:
            if line.startswith(".param "):
                for name in re.findall(r"(\w+)=", line):
                    if os.environ.get(f"SIGNOFF_{name.upper()}"):
                        params[name] = os.environ[f"SIGNOFF_{name.upper()}"]
    return params


def write_deck(root, run_dir, deck, header, netlist, params):
    # write the deck's title line, then the corner, the cells and the deck's body with its parameters set
    with open(os.path.join(root, deck)) as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines):
        for name, setting in params.items():
            if line.startswith(".param "):
                line = lines[number] = re.sub(rf"\b{name}=\S+", f"{name}={setting}", line)

    # keep the deck's own levels above the cells, and drop what signoff already gives
    given = subcircuits(netlist)
    for number, line in enumerate(lines):
        if line.lower().startswith(".include"):
            path = os.path.join(root, line.split()[1])
            lines[number] = "" if subcircuits(path) <= given else f".include {path}"

    body = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    path = os.path.join(run_dir, "run.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(body) + "\n")
    return path


def read_log(path):
    # read ngspice's output, and stop on any failure that it reports
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the ngspice log {path}: {error}")
    if not text.strip():
        raise BenchError(f"the ngspice log {path} is empty")

    # accept a failed gmin stepping that a later stepping method completed
    recovered = re.search(r"stepping completed", text, re.IGNORECASE)
    for line in text.splitlines():
        if recovered and re.search(r"stepping failed", line, re.IGNORECASE):
            continue
        if re.search(r"\bfailed\b|^\s*error\b|timestep too small|singular matrix", line, re.IGNORECASE):
            raise BenchError(f"ngspice: {line.strip()} (in {path})")
    return text


def run_ngspice(run_dir, deck):
    # run in the folder that holds the compiled logic, with the start-up file that signoff gives
    path = os.path.join(run_dir, "run.log")
    with open(path, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {path}")
    return read_log(path)


def number(field, what):
    try:
        result = float(field)
    except ValueError:
        raise BenchError(f"{what} reads '{field}', not a number")
    if not math.isfinite(result):
        raise BenchError(f"{what} reads '{field}'")
    return result


def value(text, name, count=None):
    match = re.search(rf"^{name}\s*=(.*)$", text, re.MULTILINE)
    if not match:
        raise BenchError(f"no {name} in the log")
    fields = match.group(1).split()
    if not fields or (count is not None and len(fields) != count):
        raise BenchError(f"{name} has {len(fields)} values in the log, expected {count or 'one or more'}")
    return [number(field, name) for field in fields]


def logic_level(volts, vdd, name):
    if volts < 0.1 * vdd:
        return 0
    if volts > 0.9 * vdd:
        return 1
    raise BenchError(f"{name} at {volts:.3f} V is not at a logic level")


def read_code(text, vdd):
    # read the SAR's CODE pins as a number
    bits = [logic_level(volts, vdd, "CODE") for volts in value(text, "code_v", 5)]
    return int("".join(str(bit) for bit in bits), 2)


def measure(text, vdd):
    time_ns = value(text, "time_ns", 1)[0]
    if time_ns <= 0:
        raise BenchError(f"time_ns is {time_ns:g}, so DONE did not rise after the release of reset")

    # read the SAR's code, with CAL low once it is done
    sar_code = read_code(text, vdd)
    if logic_level(value(text, "cal_v", 1)[0], vdd, "CAL") != 0:
        raise BenchError("CAL is still high after the search")

    # collect the sweep's swing against code
    sweep = {}
    for match in re.finditer(r"^sweep (\d+) (\S+) (\S+)$", text, re.MULTILINE):
        code = int(match.group(1))
        if code in sweep:
            raise BenchError(f"the sweep printed code {code} twice")
        sweep[code] = (number(match.group(2), f"sweep code {code}"), number(match.group(3), f"sweep code {code}"))
    if sorted(sweep) != list(range(32)):
        raise BenchError(f"the sweep printed {len(sweep)} of 32 codes")
    swing = [sweep[code][0] for code in range(32)]

    # find the two codes either side of 400 mV, and the local LSB
    # The swing flattens at the top codes at ss_hot, so only its one crossing of 400 mV is required.
    rising = [code for code in range(31) if swing[code] <= TARGET_V < swing[code + 1]]
    falling = [code for code in range(31) if swing[code] > TARGET_V >= swing[code + 1]]
    if len(rising) != 1 or falling:
        raise BenchError(f"the swing crosses 400 mV at codes {rising} rising and {falling} falling")
    below = rising[0]
    lsb = swing[below + 1] - swing[below]
    distance = [abs(swing[code] - TARGET_V) for code in range(32)]
    nearest = min(range(32), key=lambda code: distance[code])
    other = below + 1 if nearest == below else below
    mean_lsb = (swing[31] - swing[0]) / 31
    # leave out code 0, which follows the jump from the SAR's code far from 400 mV
    settle = max(abs(sweep[code][0] - sweep[code][1]) for code in range(1, 32)) / mean_lsb

    return {
        "time_ns": time_ns,
        "code_error_lsb": abs(sar_code - nearest),
        "sar_code": sar_code,
        "sweep_code": nearest,
        "tie_margin_lsb": (distance[other] - distance[nearest]) / lsb,
        "rounding_loss_lsb": (distance[sar_code] - distance[nearest]) / lsb,
        "swing_at_sar_code_mv": swing[sar_code] * 1000,
        "lsb_mv": lsb * 1000,
        "sweep_settle_lsb": settle,
    }


def run(deck, what, measure_run, log=log):
    # compile the SAR, simulate the deck with it and print the figures that measure_run takes from the run
    root = os.getcwd()
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        params = deck_params(root, deck)
        log(f"compiling the SAR into {run_dir}")
        compile_logic(root, run_dir)
        path = write_deck(root, run_dir, deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], params)
        log(f"running {what} at {os.environ.get('SIGNOFF_CORNER', '?')}")
        text = run_ngspice(run_dir, path)
        figures = measure_run(text, run_dir, params, vdd)
    except (BenchError, OSError, KeyError, ValueError) as error:
        log(f"failed: {error}")
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


def main():
    return run(DECK, "ngspice", lambda text, run_dir, params, vdd: measure(text, vdd))


if __name__ == "__main__":
    sys.exit(main())
