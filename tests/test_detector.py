import importlib.util
import pathlib
import subprocess
import sys

import numpy as np
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "detector.py"
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("detector", SCRIPT)
detector = importlib.util.module_from_spec(spec)
spec.loader.exec_module(detector)

HEADER = " ".join(detector.COLUMNS)
STILL = "0 -0.24 0.23 0.47 1.137 0.848 0 1.2e-05"


def write_cases(path, peaks, set_point=0.29, slope=1.2, temperature=27.0, coupling=0.95, offset=0.0, order=None,
                transconductance=50e-6, ota_offset=0.0, currents=None):
    # an ideal ota gives out a current in proportion to the gap less its own offset, positive below balance
    rows = []
    for index, peak in enumerate(peaks):
        if peak == 0:
            gap = -set_point / slope
        else:
            gap = detector.weak_inversion_gap(coupling * peak / 2, set_point, slope, temperature)
        gap += offset if peak else 0.0
        current = -transconductance * (gap - ota_offset) if currents is None else currents[index]
        rows.append([peak, gap, 0.23, 0.47, 1.137, 1.137 - set_point, coupling * peak, current])
    if order is not None:
        rows = [rows[index] for index in order]
    text = HEADER + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n"
    path.write_text(text)
    return path


def run(path, temperature="27"):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--temp", temperature],
                          capture_output=True, text=True)


def figure(stdout, name):
    values = [float(line.split("=")[1]) for line in stdout.splitlines() if line.startswith(name + " = ")]
    assert len(values) == 1
    return values[0]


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


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 3, 2, 1, 0], [2, 4, 0, 3, 1]])
def test_balance_is_where_the_ota_current_crosses_zero(tmp_path, order):
    # a current that is linear in the peak crosses zero at exactly 0.83 V, between the second and third
    # driven cases, whatever the order of the rows and whatever the gap says
    peaks = [0, 0.64, 0.8, 0.96, 1.2]
    currents = [12e-6] + [4e-6 * (0.83 - peak) / 0.16 for peak in peaks[1:]]
    path = write_cases(tmp_path / "d.txt", peaks, currents=currents, order=order)
    completed = run(path)
    assert completed.returncode == 0
    assert figure(completed.stdout, "balance_amplitude_v") == pytest.approx(0.83, abs=1e-6)


def test_ota_offset_moves_the_balance_and_not_the_error(tmp_path):
    # 10 mV of ota offset moves the balance up by the offset over the gap's slope, about 0.37, and leaves
    # the detector's own error alone
    peaks = [0, 0.64, 0.8, 0.96, 1.2]
    plain = detector.figures(detector.read_cases(str(write_cases(tmp_path / "a.txt", peaks))), 27.0)
    shifted = detector.figures(detector.read_cases(str(write_cases(tmp_path / "b.txt", peaks, ota_offset=0.01))), 27.0)
    move = shifted["balance_amplitude_v"] - plain["balance_amplitude_v"]
    assert 0.02 < move < 0.03
    assert np.allclose(shifted["deficit_error_mv"], plain["deficit_error_mv"], atol=1e-9)


def test_ota_current_rising_through_zero_fails(tmp_path):
    # a swapped sign reads as a loop that would run away, so no balance is given
    peaks = [0, 0.64, 0.8, 0.96]
    currents = [12e-6] + [-4e-6 * (0.83 - peak) / 0.16 for peak in peaks[1:]]
    completed = run(write_cases(tmp_path / "d.txt", peaks, currents=currents))
    assert completed.returncode == 1
    assert completed.stdout == ""


def test_ota_current_not_monotonic_fails(tmp_path):
    completed = run(write_cases(tmp_path / "d.txt", [0, 0.64, 0.8, 0.96], currents=[12e-6, 3e-6, 4e-6, -2e-6]))
    assert completed.returncode == 1
    assert completed.stdout == ""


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


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_worst_negative_error_either_order(tmp_path, order):
    path = write_cases(tmp_path / "d.txt", [0, 0.64, 0.8, 0.96], order=order)
    text = path.read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    for row in rows:
        if float(row[0]) == 0.96:
            row[1] = f"{float(row[1]) + 0.01:.9g}"
        if float(row[0]) == 0.64:
            row[1] = f"{float(row[1]) - 0.025:.9g}"
    path.write_text(text[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    completed = run(path)
    assert completed.returncode == 0
    assert figure(completed.stdout, "deficit_error_worst_mv") == pytest.approx(25, abs=1e-3)


def test_sink_headroom_is_the_lowest(tmp_path):
    path = write_cases(tmp_path / "d.txt", [0, 0.64, 0.8, 0.96])
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    fields[3] = "0.05"
    lines[2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert detector.figures(detector.read_cases(str(path)), 27.0)["sink_vds_v"] == pytest.approx(0.05)


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
@pytest.mark.parametrize("lowest", ["sink_detector", "sink_replica"])
def test_sink_headroom_lowest_either_column_and_order(tmp_path, order, lowest):
    path = write_cases(tmp_path / "d.txt", [0, 0.64, 0.8, 0.96], order=order)
    other = "sink_replica" if lowest == "sink_detector" else "sink_detector"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if float(row[0]) == 0.8:
            row[detector.COLUMNS.index(lowest)] = "0.05"
        if float(row[0]) == 0.96:
            row[detector.COLUMNS.index(other)] = "0.07"
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    completed = run(path)
    assert completed.returncode == 0
    assert figure(completed.stdout, "sink_vds_v") == pytest.approx(0.05)


@pytest.mark.parametrize("content", [
    "",
    "peak gap\n0 -0.2\n",
    HEADER + "\n" + STILL + "\n0.64 x 0.41 0.47 1.137 0.848 0.61 3e-06\n0.96 0.05 0.52 0.47 1.137 0.848 0.91 -3e-06\n",
    HEADER + "\n" + STILL + "\n0.64 -0.06 0.41 0.47 1.137 0.848 0.61\n0.96 0.05 0.52 0.47 1.137 0.848 0.91 -3e-06\n",
    HEADER + "\n" + STILL + "\n0.64 -0.06 0.41 0.47 1.137 0.848 0.61 3e-06\n",
    HEADER + "\n" + STILL + "\n0.64 nan 0.41 0.47 1.137 0.848 0.61 3e-06\n0.8 0 0.47 0.47 1.137 0.848 0.77 0\n",
    HEADER + "\n" + STILL + "\n0.64 -0.06 0.41 0.47 1.137 0.848 0.61 inf\n0.96 0.05 0.52 0.47 1.137 0.848 0.91 -3e-06\n",
    HEADER + "\n" + STILL + "\n0.64 -0.06 0.41 0.47 1.137 0.848 0.61 3e-06 1\n0.96 0.05 0.52 0.47 1.137 0.848 0.91 -3e-06 1\n",
    "peak gap sink_detector sink_replica gate_replica gate_detector gate_swing\n0 -0.24 0.23 0.47 1.137 0.848 0\n"
    "0.64 -0.06 0.41 0.47 1.137 0.848 0.61\n0.96 0.05 0.52 0.47 1.137 0.848 0.91\n",
    HEADER.replace("gate_replica gate_detector", "gate_detector gate_replica") + "\n" + STILL
    + "\n0.64 -0.06 0.41 0.47 1.137 0.848 0.61 3e-06\n0.96 0.05 0.52 0.47 1.137 0.848 0.91 -3e-06\n",
    "detector: 1 cases not measured\n",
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


def test_garbled_temperature_fails(tmp_path):
    completed = run(write_cases(tmp_path / "d.txt", [0, 0.64, 0.8, 0.96]), temperature="warm")
    assert completed.returncode == 1
    assert completed.stdout == ""


def test_no_balance_inside_range_fails(tmp_path):
    path = write_cases(tmp_path / "d.txt", [0, 0.64, 0.8], set_point=0.5)
    completed = run(path)
    assert completed.returncode == 1
