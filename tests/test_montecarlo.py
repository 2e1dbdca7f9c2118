import importlib.util
import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "montecarlo.py"
spec = importlib.util.spec_from_file_location("montecarlo", SCRIPT)
montecarlo = importlib.util.module_from_spec(spec)
spec.loader.exec_module(montecarlo)


def sample_runs(folder, values, bench="detector", corner="tt", log="post.log"):
    # values[k] is a list of figures for sample k + 1, or None for a run that printed none
    for index, figures in enumerate(values):
        run = folder / "spec" / bench / f"{corner}_sample_{index + 1}"
        run.mkdir(parents=True)
        lines = ["other_v = 9"] + ([f"balance_v = {value}" for value in figures] if figures is not None else [])
        (run / log).write_text("\n".join(lines) + "\n")
    (folder / "spec" / bench / corner).mkdir(parents=True, exist_ok=True)
    return folder


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_known_mean_and_sigma(tmp_path):
    folder = sample_runs(tmp_path / "run", [[0.7], [0.8], [0.9], None])
    samples = montecarlo.read_samples(str(folder), "detector", "balance_v", 4)
    figures = montecarlo.summary(samples, 4)
    assert figures["mean"] == pytest.approx(0.8)
    assert figures["sigma"] == pytest.approx(0.1)
    assert figures["high"] == pytest.approx(1.1)
    assert figures["low"] == pytest.approx(0.5)
    assert figures["missing"] == [4]


@pytest.mark.parametrize("order", [[0.66, 0.95], [0.95, 0.66]])
def test_extremes_in_either_order(tmp_path, order):
    folder = sample_runs(tmp_path / "run", [[order[0]], [order[1]]], corner="ff_hot_qcoil_6.0", log="run.log")
    figures = montecarlo.summary(montecarlo.read_samples(str(folder), "detector", "balance_v", 2), 2)
    assert (figures["least"], figures["greatest"]) == (0.66, 0.95)


def test_two_cases_a_sample_both_count(tmp_path):
    folder = sample_runs(tmp_path / "run", [[0.7, 0.9]])
    figures = montecarlo.summary(montecarlo.read_samples(str(folder), "detector", "balance_v", 1), 1)
    assert figures["values"] == 2 and figures["mean"] == pytest.approx(0.8)


def test_document_lists_missing_samples(tmp_path):
    folder = sample_runs(tmp_path / "run", [None, [0.8], [0.82]])
    result = run("--out", tmp_path / "mc.rst", "--run", "detector tt", "detector", "balance_v", folder, 3)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "mc.rst").read_text()
    assert "2 of 3" in text and "     - 1\n" in text


def test_missing_folder_fails(tmp_path):
    result = run("--out", tmp_path / "mc.rst", "--run", "detector tt", "detector", "balance_v", tmp_path / "absent", 3)
    assert result.returncode == 1
    assert "no runs" in result.stderr


def test_garbled_value_fails(tmp_path):
    folder = sample_runs(tmp_path / "run", [["x"]])
    result = run("--out", tmp_path / "mc.rst", "--run", "detector tt", "detector", "balance_v", folder, 1)
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_no_sample_fails(tmp_path):
    folder = sample_runs(tmp_path / "run", [None, None])
    result = run("--out", tmp_path / "mc.rst", "--run", "detector tt", "detector", "balance_v", folder, 2)
    assert result.returncode == 1
    assert "no sample" in result.stderr
