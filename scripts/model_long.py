#!/usr/bin/env python3
"""Long runs of the prescaler model: modulus-control sequences, MC phase, supply ripple, sensitivity"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
OUT = os.path.join(ROOT, "build", "model_long")


def say(text):
    print(f"model long: {text}", flush=True)


def parameters_for(corner, config, given):
    # the model bench's own fit at this corner, unless a parameter file is given
    if given:
        path = given
    else:
        folder = os.path.join(OUT, f"fit_{corner}")
        say(f"fitting the model at {corner} (signoff sim {config} model)")
        result = subprocess.run(["signoff", "sim", config, "model", "--corner", corner, "--out", folder])
        if result.returncode != 0:
            sys.exit(f"model long: the model bench failed at {corner}")
        path = os.path.join(folder, "spec", "model", corner, "parameters.txt")
    with open(path) as handle:
        arguments = [line.strip() for line in handle if line.strip().startswith("+")]
    if not arguments:
        sys.exit(f"model long: no parameters in {path}")
    say(f"parameters from {path}")
    return [argument for argument in arguments if not argument.startswith("+step=")]


def compile_bench():
    binary = os.path.join(OUT, "prescaler_bench.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, "model/prescaler_model.sv", "model/prescaler_bench.sv"],
                   check=True)
    return binary


def run(binary, arguments, name):
    result = subprocess.run(["vvp", "-n", binary] + arguments, capture_output=True, text=True)
    with open(os.path.join(OUT, name + ".log"), "w") as handle:
        handle.write(" ".join(arguments) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "$finish called" not in result.stdout:
        sys.exit(f"model long: run {name} failed, see {OUT}/{name}.log")
    return result.stdout


def value(text, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
    if not found:
        sys.exit(f"model long: no {name} in the output")
    return float(found[-1])


def main():
    global OUT
    parser = argparse.ArgumentParser()
    parser.add_argument("task", choices=["sequence", "phase", "ripple", "sensitivity"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default="signoff/prescaler.toml")
    parser.add_argument("--parameters", default="")
    parser.add_argument("--periods", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default=OUT)
    arguments = parser.parse_args()
    OUT = os.path.abspath(arguments.out)
    os.makedirs(OUT, exist_ok=True)
    model = parameters_for(arguments.corner, arguments.config, arguments.parameters)
    binary = compile_bench()
    tag = f"{arguments.task}_{arguments.corner}"
    failed = False

    # random MC for many OUT periods, every count checked against the MC that its swallow state read
    if arguments.task == "sequence":
        say(f"{arguments.periods} OUT periods of random MC, seed {arguments.seed}")
        text = run(binary, model + ["+task=sequence", "+step=20", f"+periods={arguments.periods}",
                                    f"+seed={arguments.seed}"], tag)
        for line in text.splitlines():
            if line.startswith("sequence") or " = " in line:
                print(line)
        failed = value(text, "wrong_counts") > 0

    # MC falling at every input period of an OUT period, from OUT's rising edge
    if arguments.task == "phase":
        say("MC changed at each of the 129 input periods after OUT rises")
        text = run(binary, model + ["+task=phase", "+step=10"], tag)
        for name in ("late_change_first", "late_change_last", "read_after_out_rise_ps", "wrong_counts"):
            print(f"{name} = {value(text, name):g}")
        failed = value(text, "wrong_counts") > 0

    # OUT's rising edges with square ripple on the supply, against a clean run
    if arguments.task == "ripple":
        clean = run(binary, model + ["+task=edges", "+step=2", "+edges=12"], tag + "_clean")
        reference = [float(edge) for edge in re.findall(r"^edge \d+ = (\S+)$", clean, re.M)]
        print("ripple_mhz amplitude_mvpp out_edge_pp_ps")
        for frequency in (10e6, 30e6, 100e6, 300e6):
            for amplitude in (0.025, 0.05, 0.1):
                name = f"{tag}_{frequency / 1e6:g}mhz_{amplitude * 1000:g}mv"
                text = run(binary, model + ["+task=edges", "+step=2", "+edges=12", f"+ripple_vpp={amplitude}",
                                            f"+ripple_frequency={frequency}"], name)
                edges = [float(edge) for edge in re.findall(r"^edge \d+ = (\S+)$", text, re.M)]
                if len(edges) != len(reference) or not edges:
                    sys.exit(f"model long: {name} gave {len(edges)} edges against {len(reference)}")
                moved = [edge - base for edge, base in zip(edges, reference)]
                print(f"{frequency / 1e6:g} {amplitude * 1000:g} {max(moved) - min(moved):.2f}")

    # least input against frequency
    if arguments.task == "sensitivity":
        frequencies = [0.5e9 * k for k in range(1, 13)]
        options = [f"+frequency{k}={frequency}" for k, frequency in enumerate(frequencies)]
        text = run(binary, model + ["+task=sensitivity", "+step=2", f"+frequencies={len(frequencies)}"] + options,
                   tag)
        print("input_ghz least_input_mvpp")
        for frequency in frequencies:
            print(f"{frequency / 1e9:g} {1000 * value(text, f'least_input_vpp {frequency:.4e}'):.1f}")

    say(f"log in {OUT}/{tag}.log")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
