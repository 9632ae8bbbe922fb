"""Tests of the bench measurements"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def square(period, delay, steps=400, cycles=6, low=0.0, high=1.8, edge=50e-12):
    # trapezoidal square wave sampled on a fine grid
    time = [k * period * cycles / steps for k in range(steps + 1)]
    values = []
    for when in time:
        phase = (when - delay) % period
        if phase < edge:
            values.append(low + (high - low) * phase / edge)
        elif phase < period / 2:
            values.append(high)
        elif phase < period / 2 + edge:
            values.append(high - (high - low) * (phase - period / 2) / edge)
        else:
            values.append(low)
    return time, values


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# crossings and interpolation
def test_crossings_find_both_directions():
    time = [0.0, 1.0, 2.0, 3.0]
    found = measure.crossings(time, [-1.0, 1.0, 1.0, -3.0])
    assert found == [(0.5, 1), (2.25, -1)]


def test_value_at_rejects_time_outside_record():
    with pytest.raises(measure.MeasureError):
        measure.value_at([0.0, 1.0], [0.0, 1.0], 2.0)


# ripple edge deviation
def shifted(time, clean, period, delay, shift_rise, shift_fall):
    # move rising edges by shift_rise and falling edges by shift_fall
    rippled = []
    for when in time:
        phase = (when - delay) % period
        shift = shift_rise if phase < period / 4 or phase > 3 * period / 4 else shift_fall
        rippled.append(measure.value_at(time, clean, min(time[-1], max(time[0], when - shift))))
    return rippled


def ripple_data(shift_rise, shift_fall, out_rise=0.0, out_fall=0.0):
    # B0 at 3.2 ns and OUT at 4 times that period, three OUT edges after the start
    period = 3.2e-9
    time, clean = square(period, 1e-9, steps=4000, cycles=8)
    out_period = 4 * period
    out_delay = 7e-9 - out_period / 2
    out_clean = []
    for when in time:
        phase = (when - out_delay) % out_period
        out_clean.append(1.8 if phase < out_period / 2 else 0.0)
    supply = [1.8] * len(time)
    return {"time": time, "b0_clean": clean, "vdd_clean": supply, "vdd_ripple": supply,
            "b0_ripple": shifted(time, clean, period, 1e-9, shift_rise, shift_fall),
            "out_clean": out_clean,
            "out_ripple": shifted(time, out_clean, out_period, out_delay, out_rise, out_fall)}


def test_ripple_known_shift():
    figures = measure.ripple_figures(ripple_data(4e-12, -6e-12), 5e-9)
    assert figures["rise_pp_b0_ps"] == pytest.approx(0.0, abs=0.3)
    assert figures["fall_pp_b0_ps"] == pytest.approx(0.0, abs=0.3)
    assert figures["edge_pp_b0_ps"] == pytest.approx(10.0, abs=0.5)


def test_ripple_catches_factor_of_two():
    small = measure.ripple_figures(ripple_data(5e-12, -5e-12), 5e-9)["edge_pp_b0_ps"]
    large = measure.ripple_figures(ripple_data(10e-12, -10e-12), 5e-9)["edge_pp_b0_ps"]
    assert large == pytest.approx(2 * small, rel=0.1)


def test_ripple_reads_out_beside_b0():
    figures = measure.ripple_figures(ripple_data(2e-12, -2e-12, out_rise=5e-12, out_fall=-7e-12), 5e-9)
    assert figures["edges_out"] == 3
    assert figures["edge_pp_b0_ps"] == pytest.approx(4.0, abs=0.5)
    assert figures["edge_pp_out_ps"] == pytest.approx(12.0, abs=0.5)
    assert figures["edge_pp_ps"] == pytest.approx(figures["edge_pp_out_ps"])


def test_ripple_takes_b0_when_it_is_worse():
    figures = measure.ripple_figures(ripple_data(6e-12, -6e-12, out_rise=1e-12, out_fall=1e-12), 5e-9)
    assert figures["edge_pp_out_ps"] == pytest.approx(0.0, abs=0.5)
    assert figures["edge_pp_ps"] == pytest.approx(figures["edge_pp_b0_ps"])
    assert figures["edge_pp_ps"] == pytest.approx(12.0, abs=0.5)


def test_ripple_needs_three_out_edges():
    data = ripple_data(2e-12, -2e-12)
    late = [when for when in data["time"] if when < 16e-9]
    for name in data:
        data[name] = data[name][:len(late)]
    with pytest.raises(measure.MeasureError):
        measure.ripple_figures(data, 5e-9)


def test_edge_deviation_worst_in_either_order():
    clean = [(1.0e-9, 1), (2.0e-9, -1), (3.0e-9, 1), (4.0e-9, -1)]
    first = [(1.0e-9 + 9e-12, 1), (2.0e-9, -1), (3.0e-9 + 2e-12, 1), (4.0e-9, -1)]
    second = [(1.0e-9 + 2e-12, 1), (2.0e-9, -1), (3.0e-9 + 9e-12, 1), (4.0e-9, -1)]
    assert measure.edge_deviation(clean, first)["rise_pp_ps"] == pytest.approx(7.0)
    assert measure.edge_deviation(clean, second)["rise_pp_ps"] == pytest.approx(7.0)
    assert measure.edge_deviation(clean, first)["edge_pp_ps"] == pytest.approx(9.0)


def test_edge_deviation_rejects_swapped_edge():
    clean = [(1.0e-9, 1), (2.0e-9, -1), (3.0e-9, 1), (4.0e-9, -1)]
    swapped = [(1.0e-9, -1), (2.0e-9, 1), (3.0e-9, 1), (4.0e-9, -1)]
    with pytest.raises(measure.MeasureError):
        measure.edge_deviation(clean, swapped)


def test_edge_deviation_rejects_missing_edge():
    clean = [(1.0e-9, 1), (2.0e-9, -1), (3.0e-9, 1), (4.0e-9, -1), (5.0e-9, 1)]
    with pytest.raises(measure.MeasureError):
        measure.edge_deviation(clean, clean[:-1])


# held swing
def swing_data(masters, slaves, tracking=(0.35, 0.35), start=0.3):
    # an unread start phase, then CKP high and CKN high, with constant latch levels
    time = [k * 0.1e-9 for k in range(61)]
    ckp = [0.75 if when < 2e-9 else 1.35 if when < 4e-9 else 0.75 for when in time]
    ckn = [1.35 if when < 2e-9 else 0.75 if when < 4e-9 else 1.35 for when in time]

    def level(first, second):
        return [start if when < 2e-9 else first if when < 4e-9 else second for when in time]

    return {"time": time, "ckp": ckp, "ckn": ckn, "vdd": [1.8] * len(time), "mb": [1.4] * len(time),
            "m1": level(masters[0], tracking[0]), "m2": level(masters[1], 0.4), "m3": level(masters[2], tracking[1]),
            "s1": level(0.4, slaves[0]), "s2": level(0.4, -slaves[1]), "s3": level(0.4, -slaves[2])}


def test_swing_known_values():
    figures = measure.held_swings(swing_data((0.39, -0.41, 0.40), (0.38, 0.42, 0.40)))
    assert figures["min_mv"] == pytest.approx(380.0)
    assert figures["max_mv"] == pytest.approx(420.0)
    assert figures["or_track_min_mv"] == pytest.approx(350.0)


def test_swing_worst_in_either_order():
    first = measure.held_swings(swing_data((0.36, 0.40, 0.40), (0.40, 0.40, 0.44)))
    second = measure.held_swings(swing_data((0.44, 0.40, 0.40), (0.40, 0.40, 0.36)))
    assert first["min_mv"] == pytest.approx(360.0) and second["min_mv"] == pytest.approx(360.0)
    assert first["max_mv"] == pytest.approx(440.0) and second["max_mv"] == pytest.approx(440.0)


def test_swing_skips_the_phase_before_the_first_edge():
    # the operating point's state before any clock edge is not a held swing
    figures = measure.held_swings(swing_data((0.40, 0.40, 0.40), (0.40, 0.40, 0.40), start=0.2))
    assert figures["min_mv"] == pytest.approx(400.0)


def test_swing_ignores_the_rest_near_the_crossing():
    # the clock rests 12 mV short of its crossing before the first edge, with the latches undecided
    data = swing_data((0.40, 0.40, 0.40), (0.40, 0.40, 0.40), start=0.05)
    for index, when in enumerate(data["time"]):
        if 0.6e-9 <= when < 2e-9:
            data["ckp"][index] = 1.044 + (1e-4 if index % 2 else -1e-4)
            data["ckn"][index] = 1.056
    figures = measure.held_swings(data)
    assert figures["min_mv"] == pytest.approx(400.0)


def test_swing_needs_clock_edges():
    data = swing_data((0.40, 0.40, 0.40), (0.40, 0.40, 0.40))
    data["ckp"] = [1.35] * len(data["time"])
    with pytest.raises(measure.MeasureError):
        measure.held_swings(data)


def test_swing_reads_masters_only_while_they_hold():
    # a master tracking at 0.2 V while the slaves hold must not count
    figures = measure.held_swings(swing_data((0.40, 0.40, 0.40), (0.40, 0.40, 0.40), tracking=(0.2, 0.2)))
    assert figures["min_mv"] == pytest.approx(400.0)
    assert figures["or_track_min_mv"] == pytest.approx(200.0)


# files
def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(tmp_path / "absent.txt"), measure.SWING_COLUMNS)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "swing.txt"
    path.write_text(" ".join(measure.SWING_COLUMNS) + "\n" + "0 1 2\n" + "x " * 11 + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(path), measure.SWING_COLUMNS)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "ripple.txt"
    write(str(path), ["time", "b0_clean"], [[0.0, 1.0, 2.0], [0.0, 1.0, 0.0]])
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(path), measure.RIPPLE_COLUMNS)


def test_command_fails_without_data(tmp_path):
    assert measure.main(["measure.py", "ripple", str(tmp_path)]) == 1


def test_command_prints_figures(tmp_path, capsys):
    data = swing_data((0.39, 0.41, 0.40), (0.38, 0.42, 0.40))
    write(str(tmp_path / "swing.txt"), measure.SWING_COLUMNS, [data[name] for name in measure.SWING_COLUMNS])
    assert measure.main(["measure.py", "swing", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "min_mv = 380" in printed and "max_mv = 420" in printed


# turn-on after EN
def enable_record(settle_periods, enable_at=5e-9, input_period=0.4e-9, late_periods=20, free_ratio=9.3):
    # EN rises at enable_at; B0 first runs free, then divides by 8 from edge settle_periods on
    edges = [enable_at + 100e-9]
    for number in range(settle_periods + late_periods):
        ratio = free_ratio if number < settle_periods else 8
        edges.append(edges[-1] + ratio * input_period)
    step = input_period / 8
    count = int((edges[-1] + 2 * input_period) / step)
    time = [k * step for k in range(count)]
    b0 = []
    for when in time:
        level = 0.0
        for edge in edges:
            if edge <= when < edge + 2 * input_period:
                level = 1.8
        b0.append(level)
    en = [1.8 if when >= enable_at else 0.0 for when in time]
    vbn = [0.8 * min(1.0, max(0.0, (when - enable_at) / 150e-9)) for when in time]
    return {"time": time, "b0": b0, "vdd": [1.8] * count, "vbn": vbn, "en": en,
            "input_period": [input_period] * count}, edges


def test_enable_known_time():
    data, edges = enable_record(settle_periods=5)
    figures = measure.enable_figures(data)
    assert figures["enable_time_ns"] == pytest.approx((edges[5] - 5e-9) * 1e9, abs=0.05)
    assert figures["exact_periods"] == 20
    assert figures["vbn_settle_ns"] == pytest.approx(148.5, abs=1.0)


def test_enable_rejects_half_the_ratio():
    data, _ = enable_record(settle_periods=5)
    with pytest.raises(measure.MeasureError):
        measure.enable_figures(data, ratio=4)


def test_enable_takes_the_last_wrong_period():
    # a wrong period inside the exact run moves the figure past it
    data, edges = enable_record(settle_periods=3)
    bad = edges[8] + 1.5e-9
    data["b0"] = [1.8 if bad <= when < bad + 0.3e-9 else level for when, level in zip(data["time"], data["b0"])]
    assert measure.enable_figures(data)["enable_time_ns"] > (edges[8] - 5e-9) * 1e9


def test_enable_needs_exact_periods_at_the_end():
    data, _ = enable_record(settle_periods=20, late_periods=3)
    with pytest.raises(measure.MeasureError):
        measure.enable_figures(data)


def test_enable_needs_en_to_rise():
    data, _ = enable_record(settle_periods=5)
    data["en"] = [0.0] * len(data["time"])
    with pytest.raises(measure.MeasureError):
        measure.enable_figures(data)


def test_enable_command_fails_without_data(tmp_path):
    assert measure.main(["measure.py", "enable", str(tmp_path)]) == 1
