import importlib.util
import pathlib
import subprocess
import sys

import numpy as np
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "tune_swing.py"
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("tune_swing", SCRIPT)
tune_swing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tune_swing)

FREQUENCY = tune_swing.FREQUENCY


def write_points(path, capacitances, amplitude=0.96, conductance=2e-3, cycles=12, header=None, names=None):
    # a linear capacitor in parallel with a conductance at each point, sampled at uneven times
    rng = np.random.default_rng(3)
    steps = rng.uniform(2e-12, 4e-12, size=int(cycles / FREQUENCY / 3e-12) + 50)
    time = 3.3e-9 + np.concatenate(([0.0], np.cumsum(steps)))
    omega = 2 * np.pi * FREQUENCY
    columns = [time]
    for capacitance in capacitances:
        voltage = amplitude * np.sin(omega * time)
        current = conductance * voltage + capacitance * amplitude * omega * np.cos(omega * time)
        columns += [voltage, current]
    points = names or [str(index) for index in range(len(capacitances))]
    names = header or ["time"] + [name for point in points for name in (f"vd{point}", f"ip{point}")]
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")
    return path


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)


def test_known_capacitance_and_loss_are_separated(tmp_path):
    time, points = tune_swing.read_points(str(write_points(tmp_path / "t.txt", [1.3e-12, 0.65e-12])))
    values = [tune_swing.capacitance(time, voltage, current) for voltage, current in points.values()]
    assert values == pytest.approx([1.3e-12, 0.65e-12], rel=2e-3, abs=0)


def test_falling_curve_gives_positive_least_drop(tmp_path):
    result = run(write_points(tmp_path / "t.txt", [1.40e-12, 1.39e-12, 1.36e-12, 1.355e-12]))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["c_drop_min_ff"]) == pytest.approx(5, rel=2e-3)
    assert float(figures["c_swing_max_ff"]) == pytest.approx(1400, rel=2e-3)


@pytest.mark.parametrize("capacitances", [[1.40e-12, 1.38e-12, 1.385e-12, 1.36e-12], [1.40e-12, 1.38e-12, 1.36e-12, 1.365e-12]])
def test_a_fold_back_anywhere_is_negative(tmp_path, capacitances):
    _, result = tune_swing.figures(*tune_swing.read_points(str(write_points(tmp_path / "t.txt", capacitances))))
    assert result["c_drop_min_ff"] == pytest.approx(-5, abs=0.05)


def test_sign_of_the_current_matters(tmp_path):
    time, points = tune_swing.read_points(str(write_points(tmp_path / "t.txt", [1.0e-12, 1.0e-12])))
    voltage, current = points["0"]
    assert tune_swing.capacitance(time, voltage, -current) == pytest.approx(-1.0e-12, rel=2e-3, abs=0)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_garbled_row_fails(tmp_path):
    path = write_points(tmp_path / "t.txt", [1.3e-12, 1.2e-12])
    path.write_text(path.read_text().replace("\n", "\n1 2 x 4 5\n", 1))
    result = run(path)
    assert result.returncode == 1
    assert "unreadable" in result.stderr


def test_wrong_header_fails(tmp_path):
    path = write_points(tmp_path / "t.txt", [1.3e-12, 1.2e-12], header=["time", "ip0", "vd0", "vd1", "ip1"])
    result = run(path)
    assert result.returncode == 1
    assert "header" in result.stderr


def test_too_short_a_record_fails(tmp_path):
    result = run(write_points(tmp_path / "t.txt", [1.3e-12, 1.2e-12], cycles=4))
    assert result.returncode == 1
    assert "cycles" in result.stderr


# tuning ranges in code steps

def range_file(path, low_first=True):
    # code 0 falls 2.0 to 1.7 pF over control, code 1 adds 0.1 pF; code 15 falls 3.0 to 2.8 pF, code 14 is 0.08 pF less
    sweep = [2.0e-12, 1.9e-12, 1.8e-12, 1.7e-12]
    extra = {"c15low": 3.0e-12, "c15high": 2.8e-12, "c14low": 2.92e-12, "c1high": 1.8e-12}
    order = list(extra) if low_first else list(reversed(list(extra)))
    return write_points(path, sweep + [extra[name] for name in order], names=["0", "1", "2", "3"] + order)


@pytest.mark.parametrize("low_first", [True, False])
def test_ranges_known_answer_in_either_order(tmp_path, low_first):
    result = run(range_file(tmp_path / "t.txt", low_first), "--ranges")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["range_steps_low"]) == pytest.approx(2.5, rel=5e-3)
    assert float(figures["range_steps_high"]) == pytest.approx(3.0, rel=5e-3)


def test_ranges_need_their_points(tmp_path):
    result = run(write_points(tmp_path / "t.txt", [1.3e-12, 1.2e-12]), "--ranges")
    assert result.returncode == 1
    assert "c15low" in result.stderr


def test_a_code_step_of_the_wrong_sign_fails(tmp_path):
    path = write_points(tmp_path / "t.txt", [2.0e-12, 1.7e-12, 2.8e-12, 2.7e-12, 2.9e-12, 1.8e-12],
                        names=["0", "1", "c15low", "c15high", "c14low", "c1high"])
    result = run(path, "--ranges")
    assert result.returncode == 1
    assert "not positive" in result.stderr
