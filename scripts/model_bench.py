#!/usr/bin/env python3
"""Model bench: block decks, the model's fit, and both cores' highest toggle frequency"""

import math
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import MeasureError, crossings, read_columns, value_at  # noqa: E402

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

CLOCK_AMPLITUDE = 0.3
BENCH_FREQUENCY = 2.5e9
SECOND_SHARE = 0.75
CODE_STEP = 4
VDD_STEP = 0.05
SEARCH = {"search_low": 2e9, "search_high": 12e9, "search_steps": 7}
FIT_ROUNDS = 4
SPLIT_STEPS = 5

# latches of the core by kind, as the delay deck writes them, and whether each is a master
LATCHES = {"m1": ("or", True), "q1": ("latch", False), "m2": ("latch", True),
           "q2": ("q2", False), "m3": ("or", True), "q3": ("latch", False)}
KINDS = ["or", "latch", "q2", "toggle"]
DELAY_COLUMNS = ["time", "ckd", "ckp", "m1", "q1", "m2", "q2", "m3", "q3", "b0d", "b0", "idd"]
BIAS_COLUMNS = ["v-sweep", "replica_mv", "latch_mv", "latch_ma", "bias_ma", "buffer_ma", "supply_ma",
                "offset_mv", "clock_drop"]


RUNNING = []


class BenchError(Exception):
    pass


def say(text):
    print(f"model bench: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


class Corner:
    def __init__(self):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(key)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; run through signoff")
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = os.environ["SIGNOFF_DIR"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ.get("SIGNOFF_CORNER", "corner")
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write(SPICE_INIT.format(root=ROOT))

    def deck(self, source, name, values):
        # the deck's title, then the corner and cells, then its text with the given .param values
        with open(os.path.join(ROOT, source)) as handle:
            lines = handle.read().splitlines()
        body = []
        for line in lines[1:]:
            if line.startswith(".param "):
                for key, value in values.items():
                    line = re.sub(rf"\b{key}=[^ ]+", f"{key}={value:.9g}", line)
            if line.startswith(".include ") and not line.split()[1].startswith("/"):
                line = ".include " + os.path.join(ROOT, line.split()[1])
            body.append(line)
        path = os.path.join(self.folder, name + ".sp")
        with open(path, "w") as handle:
            handle.write("\n".join([lines[0], f".include {self.header}", f".include {self.netlist}"] + body) + "\n")
        return path

    def start(self, path):
        log = open(path[:-3] + ".log", "w")
        process = subprocess.Popen(["ngspice", "-b", path], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        RUNNING.append(process)
        return process

    def finish(self, process, path, marker, allowed=()):
        # a deck passes when ngspice exits cleanly, prints its marker and reports no error
        process.wait()
        with open(path[:-3] + ".log") as handle:
            text = handle.read()
        errors = [line for line in text.splitlines() if line.startswith("Error")
                  and not any(pattern in line for pattern in allowed)]
        if process.returncode != 0 or marker not in text or errors:
            raise BenchError(f"{os.path.basename(path)} failed (exit {process.returncode}): "
                             + (errors[0] if errors else "no result line"))
        return text

    def run(self, source, name, values, marker, allowed=()):
        path = self.deck(source, name, values)
        return self.finish(self.start(path), path, marker, allowed)


def printed(text, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
    if not found:
        raise BenchError(f"no {name} in the output")
    return float(found[-1])


# trim code, swing and currents from the code sweep
def read_bias(corner):
    data = read_columns(os.path.join(corner.folder, "bias_sweep"), BIAS_COLUMNS)
    replica = data["replica_mv"]
    if len(replica) != 32:
        raise BenchError(f"code sweep has {len(replica)} points, not 32")
    peak = max(range(32), key=lambda code: replica[code])
    code = min(range(peak + 1), key=lambda code: abs(replica[code] - 400.0))
    low, high = max(code - 1, 0), min(code + 1, 31)
    result = {"code": code, "replica_mv": replica[code], "swing_mv": data["latch_mv"][code],
              "swing_per_code": (data["latch_mv"][high] - data["latch_mv"][low]) / (high - low) / 1000.0,
              "tail_ma": data["latch_ma"][code],
              "tail_ma_per_code": (data["latch_ma"][high] - data["latch_ma"][low]) / (high - low),
              "bias_ma": data["bias_ma"][code], "buffer_ma": data["buffer_ma"][code],
              "clock_offset": data["offset_mv"][code] / 1000.0, "clock_drop": data["clock_drop"][code]}
    if not 300.0 < result["swing_mv"] < 600.0:
        raise BenchError(f"latch swing {result['swing_mv']:.1f} mV at code {code} is not a full swing")
    return result


# input buffer's gain and pole into the core
def read_gain(corner):
    data = read_columns(os.path.join(corner.folder, "bias_ac"), ["frequency", "gain"])
    gain = data["gain"][0]
    for k in range(1, len(data["frequency"])):
        if data["gain"][k] < gain / math.sqrt(2.0):
            before, after = data["gain"][k - 1], data["gain"][k]
            share = (before - gain / math.sqrt(2.0)) / (before - after)
            pole = math.exp(math.log(data["frequency"][k - 1]) + share
                            * (math.log(data["frequency"][k]) - math.log(data["frequency"][k - 1])))
            return gain, pole
    raise BenchError("the input buffer's gain never falls 3 dB")


def steering(sweep, share):
    # least-squares fit of share = (1 + tanh(x / v)) / 2 over its middle, v in volts
    pairs = [(x, math.atanh(2.0 * s - 1.0)) for x, s in zip(sweep, share) if 0.05 < s < 0.95 and abs(x) > 1e-6]
    if len(pairs) < 4:
        raise BenchError("too few points in a pair's steering sweep")
    return sum(x * x for x, _ in pairs) / sum(x * y for x, y in pairs)


def read_steering(corner, swing):
    data = read_columns(os.path.join(corner.folder, "bias_steer"),
                        ["v-sweep", "clock_share", "data_share", "hold_share", "or_share"])
    sweep = data["v-sweep"]
    # the OR's steering with both inputs low, 0.2 V under VMID, where it is weakest
    both_low = value_at(sweep, data["or_share"], -0.2)
    result = {"clock_steer": steering(sweep, data["clock_share"]),
              "data_steer": steering(sweep, data["data_share"]),
              "hold_gain": swing / steering(sweep, data["hold_share"]),
              "or_steer": 0.2 / math.atanh(1.0 - 2.0 * both_low)}
    for key, value in result.items():
        if not 0.01 < value < 10.0:
            raise BenchError(f"{key} fit to {value}")
    return result


def latch_delays(data, start):
    # every output crossing after start, against the clock crossing that last opened its latch
    time = data["time"]
    clock = crossings(time, data["ckd"])
    delays = {}
    for name, (kind, master) in LATCHES.items():
        opening = [when for when, way in clock if way == (-1 if master else 1)]
        for when, _ in crossings(time, data[name]):
            before = [edge for edge in opening if edge < when]
            if when > start and before:
                delays.setdefault(kind, []).append(when - before[-1])
    q2_falls = [when for when, way in crossings(time, data["q2"]) if way < 0]
    for when, _ in crossings(time, data["b0d"]):
        before = [edge for edge in q2_falls if edge < when]
        if when > start and before:
            delays.setdefault("toggle", []).append(when - before[-1])
    converter = []
    cmos = crossings(time, data["b0"], level=0.5 * max(data["b0"]))
    cml = [when for when, _ in crossings(time, data["b0d"])]
    for when, _ in cmos:
        before = [edge for edge in cml if edge < when]
        if when > start and before:
            converter.append(when - before[-1])
    delays["conv"] = converter
    for kind in KINDS + ["conv"]:
        if len(delays.get(kind, [])) < 4:
            raise BenchError(f"fewer than 4 {kind} delays in the delay run")
    result = {kind: 1e12 * sum(values) / len(values) for kind, values in delays.items()}
    return result


def check_division(data, frequency):
    # three Q2 periods of 4 input periods with M low, then of 5 with M high
    period = 1.0 / frequency
    rises = [when for when, way in crossings(data["time"], data["q2"]) if way > 0]
    for start, ratio in ((6 * period, 4), (28 * period, 5)):
        after = [when for when in rises if when > start]
        if len(after) < 4 or abs((after[3] - after[0]) / (3 * period) - ratio) > 0.25:
            raise BenchError(f"the drawn core does not divide by {ratio} at {frequency / 1e9:g} GHz in the delay run")


def read_delays(corner, second_frequency):
    points = []
    for point in range(6):
        data = read_columns(os.path.join(corner.folder, f"delay_{point}"), DELAY_COLUMNS)
        check_division(data, second_frequency if point == 5 else BENCH_FREQUENCY)
        points.append((latch_delays(data, 3e-9), data))
    base, data = points[0]
    fit = {}
    for kind in KINDS + ["conv"]:
        fit[kind] = base[kind]
        fit[kind + "_second"] = points[5][0][kind]
        fit[kind + "_per_code"] = (points[2][0][kind] - points[1][0][kind]) / (2 * CODE_STEP * base[kind])
        fit[kind + "_per_volt"] = (points[4][0][kind] - points[3][0][kind]) / (2 * VDD_STEP * base[kind])
    settled = [k for k, when in enumerate(data["time"]) if when > 3e-9]
    amplitude = (max(data["ckd"][k] for k in settled) - min(data["ckd"][k] for k in settled)) / 4.0
    ratio = min(amplitude / CLOCK_AMPLITUDE, 0.999)
    fit["clock_pole_hz"] = BENCH_FREQUENCY / math.sqrt(1.0 / ratio ** 2 - 1.0)
    fit["clock_amplitude_core"] = amplitude
    fit["core_ma"] = 1000.0 * sum(data["idd"][k] for k in settled) / len(settled)
    return fit


def model_delays(model, parameters, second, name):
    # the model's delay of each kind at the bench frequency and at the second one
    result = {kind: [] for kind in KINDS}
    for frequency, suffix in ((BENCH_FREQUENCY, "a"), (second, "b")):
        values = dict(parameters)
        values["bench_frequency"] = frequency
        text = model.run(values, "delay", f"model_delay_{name}{suffix}")
        for kind in KINDS:
            modelled = printed(text, f"model_delay_{kind}_ps")
            if modelled <= 0.0:
                raise BenchError(f"model delay of {kind} is {modelled} ps")
            result[kind].append(modelled)
    return result


def fit_time_constants(model, parameters, delays, split, name):
    # scale each kind's time constant until the model's delay at the bench frequency matches
    for kind in KINDS:
        parameters[f"clock_lag_{kind}"] = max(1.0, split[kind] * delays[kind])
        parameters[f"tau_{kind}"] = (1.0 - split[kind]) * delays[kind] / math.log(2.0)
    for round_number in range(FIT_ROUNDS):
        text = model.run(parameters, "delay", f"model_delay_{name}_{round_number}")
        errors = []
        for kind in KINDS:
            modelled = printed(text, f"model_delay_{kind}_ps")
            if modelled <= 0.0:
                raise BenchError(f"model delay of {kind} is {modelled} ps")
            parameters[f"tau_{kind}"] *= delays[kind] / modelled
            errors.append(abs(modelled / delays[kind] - 1.0) * 100.0)
    say(f"fit: worst delay error {max(errors):.2f}% before the last round")


class Model:
    def __init__(self, corner, bench="core45_bench"):
        self.corner = corner
        self.binary = os.path.join(corner.folder, bench + ".vvp")
        command = ["iverilog", "-g2012", "-o", self.binary,
                   os.path.join(ROOT, "model/prescaler_model.sv"), os.path.join(ROOT, f"model/{bench}.sv")]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError("iverilog failed: " + result.stderr.strip())

    def run(self, parameters, task, name):
        arguments = [f"+{key}={value:.9g}" for key, value in parameters.items()]
        with open(os.path.join(self.corner.folder, name + ".args"), "w") as handle:
            handle.write("\n".join(arguments) + "\n")
        result = subprocess.run(["vvp", "-n", self.binary, f"+task={task}"] + arguments,
                                capture_output=True, text=True, cwd=self.corner.folder)
        with open(os.path.join(self.corner.folder, name + ".log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0 or "$finish called" not in result.stdout:
            raise BenchError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-300:]}")
        return result.stdout


def trim(corner):
    # code sweep: replica and latch swing, currents, clock level, buffer gain
    say("code sweep of bias, input buffer and one latch")
    corner.run("benches/model_bias.sp", "bias", {"code": 13}, "model_bias done")
    bias = read_bias(corner)
    say(f"trim code {bias['code']}, replica {bias['replica_mv']:.1f} mV, latch {bias['swing_mv']:.1f} mV")
    corner.run("benches/model_bias.sp", "bias", {"code": bias["code"]}, "model_bias done")
    return read_bias(corner)


def main(swing_only=False):
    corner = Corner()
    say(f"corner {corner.name}, {corner.vdd} V")
    bias = trim(corner)

    # the model's calibrated swing alone, for the short bench model_swing
    if swing_only:
        figure("trim_code", bias["code"])
        figure("swing_mv", bias["swing_mv"])
        figure("replica_mv", bias["replica_mv"])
        return

    corner.run("benches/model_buffer.sp", "buffer", {"code": bias["code"]}, "model_buffer done")
    gain, pole = read_gain(corner)
    steer = read_steering(corner, bias["swing_mv"] / 1000.0)
    say("steering (V): " + ", ".join(f"{key} {value:.4f}" for key, value in steer.items()))

    # latch delays in the drawn core and its highest toggle frequency, side by side
    say("latch delays in the drawn core, and the transistor core's frequency search")
    values = {"code": bias["code"], "ckamp": CLOCK_AMPLITUDE, "fin": BENCH_FREQUENCY, "fsecond": BENCH_FREQUENCY,
              "dcode": CODE_STEP, "dvdd": VDD_STEP, "from_point": 0, "to_point": 4}
    delay_path = corner.deck("benches/model_delay.sp", "delay", values)
    fmax_path = corner.deck("benches/model_fmax.sp", "fmax",
                            {"code": bias["code"], "ckamp": CLOCK_AMPLITUDE, "flow": SEARCH["search_low"],
                             "fhigh": SEARCH["search_high"], "steps": SEARCH["search_steps"]})
    delay_run = corner.start(delay_path)
    fmax_run = corner.start(fmax_path)
    corner.finish(delay_run, delay_path, "model_delay done")

    # the faster clock for the fit, a share of the rate that the OR latch's delay alone would allow
    data = read_columns(os.path.join(corner.folder, "delay_0"), DELAY_COLUMNS)
    check_division(data, BENCH_FREQUENCY)
    second = SECOND_SHARE / (2e-12 * latch_delays(data, 3e-9)["or"])
    say(f"latch delays at the faster clock, {second / 1e9:.3f} GHz")
    values.update({"fsecond": second, "from_point": 5, "to_point": 5})
    corner.run("benches/model_delay.sp", "delay_second", values, "model_delay done")
    delays = read_delays(corner, second)
    say("delays (ps): " + ", ".join(f"{kind} {delays[kind]:.1f}" for kind in KINDS + ["conv"]))

    # fit the model's time constants until its delays match the transistors'
    parameters = {"step": 1.0, "code": bias["code"], "vdd": corner.vdd, "swing": bias["swing_mv"] / 1000.0,
                  "swing_per_code": bias["swing_per_code"], "tail_ma": bias["tail_ma"],
                  "tail_ma_per_code": bias["tail_ma_per_code"], "bias_ma": bias["bias_ma"],
                  "inbuf_ma": bias["buffer_ma"],
                  "inbuf_gain": gain, "inbuf_pole_hz": pole, "clock_offset": bias["clock_offset"],
                  "clock_amplitude": CLOCK_AMPLITUDE, "clock_pole_hz": delays["clock_pole_hz"],
                  "bench_frequency": BENCH_FREQUENCY, "delay_conv": delays["conv"],
                  "delay_conv_per_volt": delays["conv_per_volt"], "tau_mode": 2.0 * delays["latch"]}
    parameters.update(steer)
    for kind in KINDS:
        parameters[f"tau_{kind}"] = 0.6 * delays[kind] / math.log(2.0)
        parameters[f"clock_lag_{kind}"] = 0.3 * delays[kind]
        parameters[f"tau_{kind}_per_code"] = delays[kind + "_per_code"]
        parameters[f"tau_{kind}_per_volt"] = delays[kind + "_per_volt"]
    model = Model(corner)
    low = {kind: 0.0 for kind in KINDS}
    high = {kind: 0.9 for kind in KINDS}
    for search_step in range(SPLIT_STEPS):
        # each kind's share of its delay given to the clock pair's lag, bisected on the delays at the faster clock
        split = {kind: 0.5 * (low[kind] + high[kind]) for kind in KINDS}
        fit_time_constants(model, parameters, delays, split, f"split{search_step}")
        modelled = model_delays(model, parameters, second, f"split{search_step}")
        say(f"step {search_step}: model delays at {second / 1e9:.3f} GHz "
            + ", ".join(f"{kind} {modelled[kind][1]:.1f}" for kind in KINDS)
            + " ps against " + ", ".join(f"{delays[kind + '_second']:.1f}" for kind in KINDS))
        for kind in KINDS:
            if modelled[kind][1] < delays[kind + "_second"]:
                high[kind] = split[kind]
            else:
                low[kind] = split[kind]
    split = {kind: 0.5 * (low[kind] + high[kind]) for kind in KINDS}
    fit_time_constants(model, parameters, delays, split, "split_final")
    say("fit: " + ", ".join(f"{kind} tau {parameters[f'tau_{kind}']:.1f} ps lag {parameters[f'clock_lag_{kind}']:.1f} ps"
                            for kind in KINDS))

    # the model's highest toggle frequency, searched as the transistors' is
    search = dict(parameters)
    search.update(SEARCH)
    text = model.run(search, "fmax", "model_fmax")
    model_fmax = printed(text, "model_fmax_ghz")
    text = corner.finish(fmax_run, fmax_path, "transistor_fmax_ghz", allowed=("out of interval",))
    transistor_fmax = printed(text, "transistor_fmax_ghz")
    if transistor_fmax <= SEARCH["search_low"] / 1e9:
        raise BenchError("the transistor core found no working frequency above the search's low end")
    with open(os.path.join(corner.folder, "parameters.txt"), "w") as handle:
        handle.write("".join(f"+{key}={value:.9g}\n" for key, value in parameters.items()))

    # the whole model at this corner: both moduli, supply current and the least input at 2.5 GHz
    whole = Model(corner, "prescaler_bench")
    values = dict(parameters)
    values["step"] = 5.0
    text = whole.run(values, "divide", "model_divide")
    ratio_high, ratio_low = printed(text, "ratio_high"), printed(text, "ratio_low")
    model_idd = printed(text, "idd_ma")
    values.update({"frequencies": 1, "frequency0": BENCH_FREQUENCY})
    text = whole.run(values, "sensitivity", "model_sensitivity")
    least_input = printed(text, f"least_input_vpp {BENCH_FREQUENCY:.4e}")

    # figures
    figure("trim_code", bias["code"])
    figure("swing_mv", bias["swing_mv"])
    figure("replica_mv", bias["replica_mv"])
    for kind in KINDS:
        figure(f"delay_{kind}_ps", delays[kind])
    figure("delay_conv_ps", delays["conv"])
    figure("inbuf_gain", gain)
    figure("inbuf_pole_ghz", pole / 1e9)
    figure("clock_offset_mv", bias["clock_offset"] * 1000.0)
    figure("core_idd_ma", delays["core_ma"])
    figure("model_ratio_high", ratio_high)
    figure("model_ratio_low", ratio_low)
    figure("model_idd_ma", model_idd)
    figure("model_least_input_mvpp", 1000.0 * least_input)
    figure("transistor_fmax_ghz", transistor_fmax)
    figure("model_fmax_ghz", model_fmax)
    figure("fmax_error_pct", 100.0 * abs(model_fmax - transistor_fmax) / transistor_fmax)


if __name__ == "__main__":
    try:
        main(swing_only=sys.argv[1:] == ["swing"])
    except (BenchError, MeasureError, OSError, subprocess.CalledProcessError) as error:
        # stop the simulations still running, then fail
        for process in RUNNING:
            if process.poll() is None:
                process.kill()
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
