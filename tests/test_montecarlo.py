import importlib.util
import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "montecarlo.py"
spec = importlib.util.spec_from_file_location("montecarlo", SCRIPT)
montecarlo = importlib.util.module_from_spec(spec)
spec.loader.exec_module(montecarlo)


def values_file(folder, rows):
    (folder / "spec").mkdir(parents=True)
    text = "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},V,schematic\n" for row, where, value in rows)
    (folder / "spec" / "values.csv").write_text(text)
    return folder


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_known_mean_and_sigma(tmp_path):
    rows = [("balance", f"tt sample {index + 1}", value) for index, value in enumerate([0.7, 0.8, 0.9])]
    rows.append(("balance", "tt", 0.5))
    rows.append(("other", "tt sample 1", 9.0))
    samples, unit = montecarlo.read_samples(str(values_file(tmp_path / "run", rows)), "balance")
    figures = montecarlo.summary(samples, 4)
    assert figures["mean"] == pytest.approx(0.8)
    assert figures["sigma"] == pytest.approx(0.1)
    assert figures["high"] == pytest.approx(1.1)
    assert figures["low"] == pytest.approx(0.5)
    assert figures["missing"] == [4]
    assert unit == "V"


@pytest.mark.parametrize("order", [[0.66, 0.95], [0.95, 0.66]])
def test_extremes_in_either_order(tmp_path, order):
    rows = [("balance", f"ff_hot qcoil=6.0 sample {index + 1}", value) for index, value in enumerate(order)]
    samples, _ = montecarlo.read_samples(str(values_file(tmp_path / "run", rows)), "balance")
    figures = montecarlo.summary(samples, 2)
    assert (figures["least"], figures["greatest"]) == (0.66, 0.95)


def test_document_lists_missing_samples(tmp_path):
    folder = values_file(tmp_path / "run", [("balance", "tt sample 2", 0.8), ("balance", "tt sample 3", 0.82)])
    result = run("--out", tmp_path / "mc.rst", "--run", "detector tt", "balance", folder, 3)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "mc.rst").read_text()
    assert "2 of 3" in text and "     - 1\n" in text


def test_missing_folder_fails(tmp_path):
    result = run("--out", tmp_path / "mc.rst", "--run", "detector tt", "balance", tmp_path / "absent", 3)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_garbled_value_fails(tmp_path):
    folder = values_file(tmp_path / "run", [("balance", "tt sample 1", "x")])
    result = run("--out", tmp_path / "mc.rst", "--run", "detector tt", "balance", folder, 1)
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_no_sample_fails(tmp_path):
    folder = values_file(tmp_path / "run", [("balance", "tt", 0.8)])
    result = run("--out", tmp_path / "mc.rst", "--run", "detector tt", "balance", folder, 3)
    assert result.returncode == 1
    assert "no sample" in result.stderr
