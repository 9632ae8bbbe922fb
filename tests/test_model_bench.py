"""Tests of the model bench's measurements"""

import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402


class Folder:
    def __init__(self, path):
        self.folder = str(path)


def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def square(when, period, delay):
    # +-0.4 V square of the given period, switching at delay and half a period later, with 4 ps edges
    phase = (when - delay) % period
    edge = 4e-12
    if phase < edge:
        return -0.4 + 0.8 * phase / edge
    if phase < period / 2:
        return 0.4
    if phase < period / 2 + edge:
        return 0.4 - 0.8 * (phase - period / 2) / edge
    return -0.4


def core_record(delays, steps=4000, periods=20, frequency=2.5e9):
    # clock sine, every latch output a square at a quarter of the clock rate, each late by its own delay
    period = 1.0 / frequency
    rows = []
    for k in range(steps + 1):
        when = k * periods * period / steps
        clock = 0.6 * math.sin(2 * math.pi * frequency * when)
        row = [when, clock, 1.0]
        for name in ("m1", "q1", "m2", "q2", "m3", "q3"):
            master = model_bench.LATCHES[name][1]
            opening = 0.5 * period if master else 0.0
            row.append(square(when, 4 * period, opening + delays[name]))
        row.append(square(when, 8 * period, 0.5 * period + 2 * period + delays["b0d"]))
        row.append(1.8 if row[-1] > 0 else 0.0)
        row.append(0.005)
        rows.append(row)
    return rows


def read_record(tmp_path, rows):
    path = tmp_path / "record"
    write(path, model_bench.DELAY_COLUMNS, rows)
    return model_bench.read_columns(str(path), model_bench.DELAY_COLUMNS)


# latch delays
def test_delays_of_each_kind(tmp_path):
    delays = {"m1": 70e-12, "q1": 50e-12, "m2": 50e-12, "q2": 60e-12, "m3": 70e-12, "q3": 50e-12, "b0d": 90e-12}
    found = model_bench.latch_delays(read_record(tmp_path, core_record(delays)), 1e-9)
    assert found["or"] == pytest.approx(72.0, abs=1.0)
    assert found["latch"] == pytest.approx(52.0, abs=1.0)
    assert found["q2"] == pytest.approx(62.0, abs=1.0)


def test_delays_keep_each_kind_apart(tmp_path):
    # a slow plain latch and a fast OR latch, then the other way round
    first = {"m1": 40e-12, "q1": 80e-12, "m2": 80e-12, "q2": 60e-12, "m3": 40e-12, "q3": 80e-12, "b0d": 90e-12}
    second = {"m1": 80e-12, "q1": 40e-12, "m2": 40e-12, "q2": 60e-12, "m3": 80e-12, "q3": 40e-12, "b0d": 90e-12}
    slow_plain = model_bench.latch_delays(read_record(tmp_path, core_record(first)), 1e-9)
    slow_or = model_bench.latch_delays(read_record(tmp_path, core_record(second)), 1e-9)
    assert slow_plain["latch"] > slow_plain["or"] + 30.0
    assert slow_or["or"] > slow_or["latch"] + 30.0


def test_delays_need_crossings(tmp_path):
    rows = core_record({name: 50e-12 for name in ("m1", "q1", "m2", "q2", "m3", "q3", "b0d")})
    for row in rows:
        row[3] = 0.4
        row[7] = 0.4
    with pytest.raises(model_bench.BenchError):
        model_bench.latch_delays(read_record(tmp_path, rows), 1e-9)


# division check
def test_division_check_fails_on_a_wrong_ratio(tmp_path):
    rows = core_record({name: 50e-12 for name in ("m1", "q1", "m2", "q2", "m3", "q3", "b0d")}, periods=60)
    with pytest.raises(model_bench.BenchError):
        model_bench.check_division(read_record(tmp_path, rows), 2.5e9)


# steering fit
def test_steering_finds_its_voltage():
    sweep = [k * 0.01 for k in range(-40, 41)]
    for voltage in (0.08, 0.2):
        share = [0.5 * (1.0 + math.tanh(x / voltage)) for x in sweep]
        assert model_bench.steering(sweep, share) == pytest.approx(voltage, rel=1e-6)


def test_steering_needs_a_transition():
    sweep = [k * 0.01 for k in range(-40, 41)]
    with pytest.raises(model_bench.BenchError):
        model_bench.steering(sweep, [1.0 for _ in sweep])


# trim code from the code sweep
def bias_rows(replica):
    return [[code, replica[code], 400.0 + 8.0 * (code - 12), 0.4, 1.5, 2.0, 9.0, 200.0, 0.6] for code in range(32)]


def test_trim_code_is_the_nearest_on_the_rising_side(tmp_path):
    for offset, expected in ((-3.0, 13), (3.0, 12)):
        replica = [300.0 + 8.0 * code + offset for code in range(32)]
        write(tmp_path / "bias_sweep", model_bench.BIAS_COLUMNS, bias_rows(replica))
        result = model_bench.read_bias(Folder(tmp_path))
        assert result["code"] == expected
        assert result["swing_per_code"] == pytest.approx(0.008)


def test_trim_code_ignores_the_falling_side(tmp_path):
    # 397 mV on the rising side at code 12, exactly 400 mV past the peak at code 22
    replica = [301.0 + 8.0 * code if code <= 15 else 421.0 - 3.0 * (code - 15) for code in range(32)]
    write(tmp_path / "bias_sweep", model_bench.BIAS_COLUMNS, bias_rows(replica))
    assert model_bench.read_bias(Folder(tmp_path))["code"] == 12


def test_missing_or_short_sweep_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.read_bias(Folder(tmp_path))
    write(tmp_path / "bias_sweep", model_bench.BIAS_COLUMNS, bias_rows([300.0 + 8.0 * c for c in range(32)])[:20])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_bias(Folder(tmp_path))
