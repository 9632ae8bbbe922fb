"""Pair capacitances of the extracted 4/5 core"""

import re
import sys

DEFAULT_NETLIST = "build/signoff/core45/netlists/core45.spice"

OUTPUTS = ["m1", "q1", "m2", "q2", "m3", "q3"]
# OR latch inputs A and B, as cells/core45.spice wires them
OR_INPUTS = [("xf1m", "q2p", "q3p"), ("xf3m", "q2n", "mb")]
RAILS = {"vdd", "vss", "0", "gnd"}
LOAD_MODEL = "res_high_po"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class NetlistError(Exception):
    pass


def progress(message):
    print(f"pair_caps: {message}", file=sys.stderr, flush=True)


def spice_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    # Join continuation lines, keeping the first line's number for messages
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def read_netlist(path):
    """Return each net's total capacitance in F and the ends of every load segment."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{path} is not text, so it is no extracted netlist") from None

    totals = {}
    segments = []
    for number, line in logical_lines(text):
        if not line or line[0] in "*.$":
            continue
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "c":
            if len(fields) < 4:
                raise NetlistError(f"{path}:{number}: capacitor without two nets and a value: {line}")
            first, second = fields[1].lower(), fields[2].lower()
            try:
                value = spice_value(fields[3])
            except ValueError:
                raise NetlistError(f"{path}:{number}: unreadable capacitance {fields[3]!r}") from None
            if first == second:
                continue
            # A coupling capacitor loads both of its nets
            totals[first] = totals.get(first, 0.0) + value
            totals[second] = totals.get(second, 0.0) + value
        elif kind == "x" and any(LOAD_MODEL in field.lower() for field in fields[3:5]):
            segments.append((fields[1].lower(), fields[2].lower()))

    if not totals:
        raise NetlistError(f"{path}: no capacitors found, so it is no extracted netlist")
    return totals, segments


def middle_joint(output, segments):
    # The load segment on an output leads to its unit's middle joint
    ends = {b if a == output else a for a, b in segments if output in (a, b)} - RAILS
    if len(ends) != 1:
        raise NetlistError(f"the load on {output} has {len(ends)} middle joints, not one")
    return ends.pop()


def pair_rows(segments):
    """List each pair as its name, plus net, minus net and a note."""
    rows = [(name, f"{name}p", f"{name}n", "") for name in OUTPUTS]
    for name in OUTPUTS:
        plus, minus = middle_joint(f"{name}p", segments), middle_joint(f"{name}n", segments)
        rows.append((f"{name} mid", plus, minus, ""))
    rows.append(("clock", "ckp", "ckn", ""))
    for latch, first, second in OR_INPUTS:
        rows.append((f"{latch} A/B", first, second, "whole nets"))
    return rows


def table(totals, rows):
    header = f"{'pair':<18}{'plus':<18}{'minus':<18}{'plus fF':>9}{'minus fF':>10}{'diff fF':>9}{'diff %':>8}  note"
    lines = [header]
    for name, plus, minus, note in rows:
        for net in (plus, minus):
            if net not in totals:
                raise NetlistError(f"net {net} of pair {name} has no capacitance in the netlist")
        high, low = totals[plus] * 1e15, totals[minus] * 1e15
        difference = high - low
        # Percent of the pair's mean
        percent = 200.0 * difference / (high + low) if high + low else 0.0
        lines.append(f"{name:<18}{plus:<18}{minus:<18}{high:9.2f}{low:10.2f}{difference:9.2f}{percent:8.1f}  {note}".rstrip())
    return "\n".join(lines)


def main(argv):
    path = argv[1] if len(argv) > 1 else DEFAULT_NETLIST
    try:
        progress(f"reading {path}")
        totals, segments = read_netlist(path)
        progress(f"{len(totals)} nets with capacitance, {len(segments)} load segments")
        rows = pair_rows(segments)
        progress(f"comparing {len(rows)} pairs")
        print(table(totals, rows))
    except NetlistError as error:
        progress(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
