"""Tests of the mismatch spread table"""

import os
import subprocess
import sys

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "spread.py")


def make_run(folder, name, run_lines, post_lines=()):
    run = folder / name
    run.mkdir()
    (run / "run.log").write_text("\n".join(run_lines) + "\n")
    if post_lines:
        (run / "post.log").write_text("\n".join(post_lines) + "\n")


def run_script(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)


def test_known_spread(tmp_path):
    # Three samples of one group, the nominal run beside them is left out
    make_run(tmp_path, "tt", ["min_mv = 100"])
    make_run(tmp_path, "tt_sample_1", ["trim_code = 12", "min_mv = 1"], ["min_mv = 390"])
    make_run(tmp_path, "tt_sample_2", ["min_mv = 400"])
    make_run(tmp_path, "tt_sample_3", ["min_mv = 410"])
    result = run_script(tmp_path, "min_mv")
    assert result.returncode == 0, result.stderr
    line = [text for text in result.stdout.splitlines() if text.startswith("tt ")][0]
    fields = line.split()
    assert fields[1:] == ["min_mv", "3", "390", "1", "410", "3", "400", "10"]


def test_groups_by_corner_and_parameters(tmp_path):
    make_run(tmp_path, "ss_hot_ckamp_0.152_sample_1", ["max_mv = 420"])
    make_run(tmp_path, "ss_hot_sample_1", ["max_mv = 410"])
    result = run_script(tmp_path, "max_mv")
    assert result.returncode == 0, result.stderr
    groups = [text.split()[0] for text in result.stdout.splitlines()[2:]]
    assert groups == ["ss_hot", "ss_hot_ckamp_0.152"]


def test_missing_figure_fails(tmp_path):
    make_run(tmp_path, "tt_sample_1", ["min_mv = 390"])
    make_run(tmp_path, "tt_sample_2", ["max_mv = 400"])
    result = run_script(tmp_path, "min_mv")
    assert result.returncode == 1
    assert "tt min_mv: samples [2]" in result.stderr


def test_run_without_figures_fails(tmp_path):
    make_run(tmp_path, "tt_sample_1", ["ngspice stopped"])
    result = run_script(tmp_path, "min_mv")
    assert result.returncode != 0
    assert "no figures" in result.stderr


def test_missing_folder_fails(tmp_path):
    result = run_script(tmp_path / "absent", "min_mv")
    assert result.returncode != 0
    assert "no folder" in result.stderr


def test_folder_without_samples_fails(tmp_path):
    make_run(tmp_path, "tt", ["min_mv = 390"])
    result = run_script(tmp_path, "min_mv")
    assert result.returncode != 0
    assert "no mismatch samples" in result.stderr
