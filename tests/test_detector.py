import importlib.util
import pathlib
import subprocess
import sys

import numpy as np
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "detector.py"
spec = importlib.util.spec_from_file_location("detector", SCRIPT)
detector = importlib.util.module_from_spec(spec)
spec.loader.exec_module(detector)

HEADER = " ".join(detector.COLUMNS)


def write_cases(path, peaks, set_point=0.29, slope=1.2, temperature=27.0, coupling=0.95, offset=0.0, order=None):
    rows = []
    for peak in peaks:
        if peak == 0:
            gap = -set_point / slope
        else:
            gap = detector.weak_inversion_gap(coupling * peak / 2, set_point, slope, temperature)
        rows.append([peak, gap + (offset if peak else 0.0), 0.23, 0.47, 1.137, 1.137 - set_point, coupling * peak])
    if order is not None:
        rows = [rows[index] for index in order]
    text = HEADER + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n"
    path.write_text(text)
    return path


def run(path, temperature="27"):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--temp", temperature],
                          capture_output=True, text=True)


def test_ideal_detector_has_no_error(tmp_path):
    cases = detector.read_cases(str(write_cases(tmp_path / "d.txt", [0, 0.64, 0.8, 0.96])))
    result = detector.figures(cases, 27.0)
    assert np.allclose(result["deficit_error_mv"], 0, atol=1e-3)
    assert result["set_point_v"] == pytest.approx(0.29, abs=1e-6)
    assert result["sink_vds_v"] == pytest.approx(0.23)


def test_balance_amplitude_known_answer(tmp_path):
    # balance where coupling*A/2 - d = set point; the weak-inversion deficit at 27 C is 60 to 80 mV
    cases = detector.read_cases(str(write_cases(tmp_path / "d.txt", [0, 0.64, 0.8, 0.96, 1.2], set_point=0.29)))
    balance = detector.figures(cases, 27.0)["balance_amplitude_v"]
    thermal = 1.2 * 0.025864
    exact = 2 / 0.95 * (0.29 + thermal * np.log(np.sqrt(2 * np.pi * 0.37 / thermal)))
    assert balance == pytest.approx(exact, rel=0.03)
    assert 0.7 < balance < 0.8


def test_offset_shows_in_error(tmp_path):
    cases = detector.read_cases(str(write_cases(tmp_path / "d.txt", [0, 0.64, 0.8, 0.96], offset=0.02)))
    assert np.allclose(detector.figures(cases, 27.0)["deficit_error_mv"], 20, atol=0.01)


def test_temperature_enters_with_sign(tmp_path):
    path = write_cases(tmp_path / "d.txt", [0, 0.64, 0.8, 0.96], temperature=125)
    hot = detector.figures(detector.read_cases(str(path)), 125.0)["deficit_error_mv"]
    cold = detector.figures(detector.read_cases(str(path)), -40.0)["deficit_error_mv"]
    assert np.allclose(hot, 0, atol=1e-3)
    assert np.all(cold < -5)


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_worst_error_either_order(tmp_path, order):
    path = write_cases(tmp_path / "d.txt", [0, 0.64, 0.8, 0.96], order=order)
    text = path.read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    for row in rows:
        if float(row[0]) == 0.96:
            row[1] = f"{float(row[1]) + 0.03:.9g}"
        if float(row[0]) == 0.64:
            row[1] = f"{float(row[1]) - 0.01:.9g}"
    path.write_text(text[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    completed = run(path)
    assert completed.returncode == 0
    assert "deficit_error_worst_mv = 30" in completed.stdout


def test_sink_headroom_is_the_lowest(tmp_path):
    path = write_cases(tmp_path / "d.txt", [0, 0.64, 0.8, 0.96])
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    fields[3] = "0.05"
    lines[2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert detector.figures(detector.read_cases(str(path)), 27.0)["sink_vds_v"] == pytest.approx(0.05)


@pytest.mark.parametrize("content", [
    "",
    "peak gap\n0 -0.2\n",
    HEADER + "\n0 -0.24 0.23 0.47 1.137 0.848 0\n0.64 x 0.41 0.47 1.137 0.848 0.61\n",
    HEADER + "\n0 -0.24 0.23 0.47 1.137 0.848 0\n0.64 -0.06 0.41 0.47 1.137 0.848\n",
    HEADER + "\n0 -0.24 0.23 0.47 1.137 0.848 0\n0.64 -0.06 0.41 0.47 1.137 0.848 0.61\n",
    HEADER + "\n0 -0.24 0.23 0.47 1.137 0.848 0\n0.64 nan 0.41 0.47 1.137 0.848 0.61\n0.8 0 0.47 0.47 1.137 0.848 0.77\n",
])
def test_garbled_input_fails(tmp_path, content):
    path = tmp_path / "d.txt"
    path.write_text(content)
    completed = run(path)
    assert completed.returncode == 1
    assert completed.stdout == ""


def test_missing_file_fails(tmp_path):
    completed = run(tmp_path / "none.txt")
    assert completed.returncode == 1
    assert completed.stdout == ""


def test_no_balance_inside_range_fails(tmp_path):
    path = write_cases(tmp_path / "d.txt", [0, 0.64, 0.8], set_point=0.5)
    completed = run(path)
    assert completed.returncode == 1
