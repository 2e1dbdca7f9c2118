import importlib.util
import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "stress.py"
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("stress", SCRIPT)
stress = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stress)

HEADER = " ".join(stress.COLUMNS)


def write_pairs(path, rows):
    text = HEADER + "\n" + "\n".join(" ".join(str(cell) for cell in row) for row in rows) + "\n"
    path.write_text(text)
    return path


SWING = [1, 0, 1.6, "tankp", "tankn", 0.45, -0.47, 0.44, -0.46]
VARACTOR = [1, 0, 0.2, "gatep", "vctrl", 1.91, 0.62, 1.88, 0.64]
STATIC = [2, 15, 0.2, "b3_gate", "groundref", 1.81, 1.76, 1.80, 1.77]


def run(path, supply="1.8"):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--supply", supply], capture_output=True, text=True)


def test_known_peaks(tmp_path):
    result = run(write_pairs(tmp_path / "s.txt", [SWING, VARACTOR, STATIC]))
    assert result.returncode == 0, result.stderr
    assert "stress_swing_v = 1.91\n" in result.stdout
    assert "stress_static_ratio = 1.00556" in result.stdout
    assert "gatep to vctrl" in result.stdout


def test_negative_peak_counts_by_its_size(tmp_path):
    deep = [1, 0, 1.6, "gatep", "vctrl", 0.3, -2.02, 0.28, -1.99]
    _, _, result = stress.figures(stress.read_pairs(str(write_pairs(tmp_path / "s.txt", [SWING, deep, STATIC]))), 1.8)
    assert result["stress_swing_v"] == pytest.approx(2.02)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_worst_swing_in_either_order(tmp_path, order):
    rows = [VARACTOR, [4, 0, 1.6, "p0_0", "n0_0", 1.2, -1.2, 1.1, -1.1]]
    rows = [rows[index] for index in order] + [STATIC]
    _, _, result = stress.figures(stress.read_pairs(str(write_pairs(tmp_path / "s.txt", rows))), 1.8)
    assert result["stress_swing_v"] == pytest.approx(1.91)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_worst_static_in_either_order(tmp_path, order):
    rows = [STATIC, [2, 15, 0.2, "b2_gate", "p2_0", 1.9, 1.79, 1.85, 1.8]]
    rows = [SWING] + [rows[index] for index in order]
    _, _, result = stress.figures(stress.read_pairs(str(write_pairs(tmp_path / "s.txt", rows))), 1.9)
    assert result["stress_static_ratio"] == pytest.approx(1.0)


def test_enable_step_alone_is_not_swing(tmp_path):
    # a pair that moves only at enable and then sits still is judged against the supply
    step = [2, 15, 0.2, "p3_0", "b3_gate", 0.2, -1.8, -1.78, -1.8]
    worst_swing, worst_static, result = stress.figures(
        stress.read_pairs(str(write_pairs(tmp_path / "s.txt", [SWING, step]))), 1.8)
    assert worst_static["first"] == "p3_0"
    assert result["stress_static_ratio"] == pytest.approx(1.0)


def test_unmeasured_pair_fails(tmp_path):
    unmeasured = [1, 0, 1.6, "tankp", "groundref", -99, 99, -99, 99]
    result = run(write_pairs(tmp_path / "s.txt", [SWING, unmeasured, STATIC]))
    assert result.returncode == 1
    assert "unmeasured" in result.stderr


def test_garbled_value_fails(tmp_path):
    result = run(write_pairs(tmp_path / "s.txt", [SWING, [1, 0, 1.6, "a", "b", "0.4x", -0.4, 0.3, -0.3], STATIC]))
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode == 1


def test_only_one_kind_of_pair_fails(tmp_path):
    result = run(write_pairs(tmp_path / "s.txt", [SWING, VARACTOR]))
    assert result.returncode == 1
    assert "static" in result.stderr
