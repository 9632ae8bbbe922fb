"""Tests of the calibration bench's measurement"""

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import calibration  # noqa: E402

VDD = 1.8


def linear_swing(threshold, lsb=0.009):
    # replica swing rising by one LSB a code, at 400 mV on a fractional code
    return [0.4 + (code - threshold) * lsb for code in range(32)]


def code_volts(code):
    # CODE4 first, as the deck echoes code_v
    return [VDD if code >> (4 - index) & 1 else 0.0 for index in range(5)]


def log_text(sar_code, swing, time_ns=245.36, cal_volts=2e-7, early=None, bits=None):
    # the lines of an ngspice log as the calibration deck prints them
    early = swing if early is None else early
    bits = code_volts(sar_code) if bits is None else bits
    lines = ["Circuit: * calibration through the sar logic, against a sweep of the codes", "",
             "No. of Data Rows : 13030",
             "t_release           =  2.505000e-08",
             f"t_done              =  {2.505e-08 + time_ns * 1e-9:.6e}",
             f"time_ns = {time_ns}"]
    lines += [f"code{4 - index}_v             =  {volts:.6e}" for index, volts in enumerate(bits)]
    lines += [f"cal_v               =  {cal_volts:.6e}",
              "code_v = " + " ".join(f"{volts:g}" for volts in bits),
              f"cal_v = {cal_volts:g}"]
    for code in range(32):
        lines += [f"swing_v             =  {swing[code]:.6e}",
                  f"swing_early         =  {early[code]:.6e}",
                  f"sweep {code} {swing[code]:.6g} {early[code]:.6g}"]
    lines.append("Note: Simulation executed from .control section")
    return "\n".join(lines) + "\n"


def sweep_line(text, code, replacement):
    # replace one code's sweep line, or drop it with None
    lines = []
    for line in text.splitlines():
        if line.startswith(f"sweep {code} "):
            if replacement is not None:
                lines.append(replacement)
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


# known answers
def test_known_figures():
    figures = calibration.measure(log_text(12, linear_swing(12.3)), VDD)
    assert figures["time_ns"] == pytest.approx(245.36)
    assert figures["sar_code"] == 12
    assert figures["sweep_code"] == 12
    assert figures["code_error_lsb"] == 0
    assert figures["tie_margin_lsb"] == pytest.approx(0.4, abs=1e-3)
    assert figures["rounding_loss_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert figures["swing_at_sar_code_mv"] == pytest.approx(397.3, abs=0.01)
    assert figures["lsb_mv"] == pytest.approx(9.0, abs=0.01)
    assert figures["sweep_settle_lsb"] == pytest.approx(0.0, abs=1e-3)


def test_code_reads_msb_first():
    # 10010 read the other way round would be 01001, code 9
    figures = calibration.measure(log_text(18, linear_swing(18.2)), VDD)
    assert figures["sar_code"] == 18
    assert figures["code_error_lsb"] == 0


# nearest code, in both orders
def test_nearest_code_below_400_mv():
    figures = calibration.measure(log_text(13, linear_swing(12.3)), VDD)
    assert figures["sweep_code"] == 12
    assert figures["code_error_lsb"] == 1
    assert figures["tie_margin_lsb"] == pytest.approx(0.4, abs=1e-3)
    assert figures["rounding_loss_lsb"] == pytest.approx(0.4, abs=1e-3)


def test_nearest_code_above_400_mv():
    figures = calibration.measure(log_text(12, linear_swing(12.7)), VDD)
    assert figures["sweep_code"] == 13
    assert figures["code_error_lsb"] == 1
    assert figures["tie_margin_lsb"] == pytest.approx(0.4, abs=1e-3)
    assert figures["rounding_loss_lsb"] == pytest.approx(0.4, abs=1e-3)


def test_code_error_on_either_side():
    below = calibration.measure(log_text(10, linear_swing(12.2)), VDD)
    above = calibration.measure(log_text(14, linear_swing(12.2)), VDD)
    assert below["code_error_lsb"] == 2 and above["code_error_lsb"] == 2
    assert below["rounding_loss_lsb"] == pytest.approx(2.0, abs=1e-3)
    assert above["rounding_loss_lsb"] == pytest.approx(1.6, abs=1e-3)


def test_near_tie_has_a_small_margin():
    figures = calibration.measure(log_text(20, linear_swing(20.45)), VDD)
    assert figures["sweep_code"] == 20
    assert figures["tie_margin_lsb"] == pytest.approx(0.1, abs=1e-3)


def test_tie_margin_in_the_local_lsb():
    # 10 mV steps up to code 16, then flat at the top as at ss_hot, so the mean step is about half the local one
    swing = [0.4 + (min(code, 16) - 12.3) * 0.010 for code in range(32)]
    figures = calibration.measure(log_text(12, swing), VDD)
    assert figures["lsb_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["tie_margin_lsb"] == pytest.approx(0.4, abs=1e-3)


def test_settle_in_the_mean_lsb_without_code_0():
    swing = linear_swing(12.3, lsb=0.010)
    early = list(swing)
    early[0] += 0.050
    early[7] -= 0.005
    early[21] += 0.002
    figures = calibration.measure(log_text(12, swing, early=early), VDD)
    assert figures["sweep_settle_lsb"] == pytest.approx(0.5, abs=1e-3)


# states that are not a result
def test_cal_still_high_fails():
    with pytest.raises(calibration.BenchError, match="CAL"):
        calibration.measure(log_text(12, linear_swing(12.3), cal_volts=1.79), VDD)


def test_code_between_levels_fails():
    bits = code_volts(12)
    bits[2] = 0.9
    with pytest.raises(calibration.BenchError, match="CODE"):
        calibration.measure(log_text(12, linear_swing(12.3), bits=bits), VDD)


def test_done_before_release_fails():
    with pytest.raises(calibration.BenchError, match="time_ns"):
        calibration.measure(log_text(12, linear_swing(12.3), time_ns=-4.6), VDD)


def test_swing_crossing_twice_fails():
    swing = linear_swing(12.3)
    swing[20] = 0.39
    with pytest.raises(calibration.BenchError, match="crosses"):
        calibration.measure(log_text(12, swing), VDD)


def test_swing_never_reaching_400_mv_fails():
    with pytest.raises(calibration.BenchError, match="crosses"):
        calibration.measure(log_text(12, linear_swing(40.0)), VDD)


# garbled logs
def test_missing_time_fails():
    text = log_text(12, linear_swing(12.3)).replace("time_ns = 245.36\n", "")
    with pytest.raises(calibration.BenchError, match="no time_ns"):
        calibration.measure(text, VDD)


@pytest.mark.parametrize("printed", ["time_ns = ", "time_ns = abc", "time_ns = nan", "time_ns = 245.36 12"])
def test_garbled_time_fails(printed):
    text = log_text(12, linear_swing(12.3)).replace("time_ns = 245.36", printed)
    with pytest.raises(calibration.BenchError, match="time_ns"):
        calibration.measure(text, VDD)


def test_short_code_fails():
    text = log_text(12, linear_swing(12.3))
    lines = [line.rsplit(" ", 1)[0] if line.startswith("code_v = ") else line for line in text.splitlines()]
    with pytest.raises(calibration.BenchError, match="code_v"):
        calibration.measure("\n".join(lines), VDD)


def test_missing_sweep_code_fails():
    text = sweep_line(log_text(12, linear_swing(12.3)), 17, None)
    with pytest.raises(calibration.BenchError, match="31 of 32"):
        calibration.measure(text, VDD)


def test_repeated_sweep_code_fails():
    text = sweep_line(log_text(12, linear_swing(12.3)), 17, "sweep 16 0.44 0.44")
    with pytest.raises(calibration.BenchError, match="code 16 twice"):
        calibration.measure(text, VDD)


def test_garbled_sweep_value_fails():
    text = sweep_line(log_text(12, linear_swing(12.3)), 5, "sweep 5 0.35x 0.35")
    with pytest.raises(calibration.BenchError, match="sweep code 5"):
        calibration.measure(text, VDD)


# log files
def test_log_file_known_answer(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text(13, linear_swing(12.7)))
    figures = calibration.measure(calibration.read_log(str(path)), VDD)
    assert figures["sweep_code"] == 13 and figures["code_error_lsb"] == 0


def test_missing_log_fails(tmp_path):
    path = str(tmp_path / "run.log")
    with pytest.raises(calibration.BenchError, match="cannot read the ngspice log .*run.log"):
        calibration.read_log(path)


def test_empty_log_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("\n\n")
    with pytest.raises(calibration.BenchError, match="is empty"):
        calibration.read_log(str(path))


def test_binary_log_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(calibration.BenchError):
        calibration.measure(calibration.read_log(str(path)), VDD)


@pytest.mark.parametrize("line", ["Error: measure  t_done  (WHEN) : out of interval",
                                  "doAnalyses: TRAN:  Timestep too small; time = 2.7e-07",
                                  "Warning: singular matrix:  check node vbn"])
def test_log_reporting_a_failure_fails(tmp_path, line):
    path = tmp_path / "run.log"
    text = log_text(12, linear_swing(12.3))
    path.write_text(text.replace("No. of Data Rows", line + "\nNo. of Data Rows"))
    with pytest.raises(calibration.BenchError, match="ngspice: .*run.log"):
        calibration.read_log(str(path))


def test_log_with_recovered_gmin_stepping_passes(tmp_path):
    path = tmp_path / "run.log"
    text = log_text(12, linear_swing(12.3))
    path.write_text("Warning: gmin stepping failed\nNote: source stepping completed\n" + text)
    assert calibration.measure(calibration.read_log(str(path)), VDD)["sar_code"] == 12


# the command's figures
def fake_run(monkeypatch, tmp_path, text):
    # stand in for iverilog and ngspice with a written log
    path = tmp_path / "run.log"
    path.write_text(text)
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.sp")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.sp")
    monkeypatch.setattr(calibration, "compile_logic", lambda root, run_dir: None)
    monkeypatch.setattr(calibration, "write_deck", lambda *arguments: str(tmp_path / "run.sp"))
    monkeypatch.setattr(calibration, "run_ngspice", lambda run_dir, deck: calibration.read_log(str(path)))
    return calibration.main()


def test_command_prints_figures(monkeypatch, tmp_path, capsys):
    assert fake_run(monkeypatch, tmp_path, log_text(12, linear_swing(12.7))) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "time_ns = 245.36" in printed
    assert "code_error_lsb = 1" in printed
    assert "tie_margin_lsb = 0.4" in printed


def test_command_fails_on_garbled_log(monkeypatch, tmp_path, capsys):
    text = sweep_line(log_text(12, linear_swing(12.3)), 5, "sweep 5 0.35x 0.35")
    assert fake_run(monkeypatch, tmp_path, text) == 1
    printed = capsys.readouterr()
    assert "time_ns" not in printed.out
    assert "failed: sweep code 5 reads '0.35x', not a number" in printed.err
