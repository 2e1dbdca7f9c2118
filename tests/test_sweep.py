import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import sweep  # noqa: E402
import sweep_record  # noqa: E402


def write(path, frequencies):
    lines = ["control f_hz"] + [f"{control} {f}" for control, f in zip(sweep.CONTROLS, frequencies)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_least_step_of_a_rising_curve(tmp_path):
    frequencies = [2.40e9 + 5e6 * k for k in range(15)]
    frequencies[9] += 2e6
    points = sweep.read_sweep(str(write(tmp_path / "a.txt", frequencies)))
    # the step after the raised point is 3 MHz, the smallest
    assert sweep.least_step(points) == pytest.approx(3e6)


def test_least_step_sees_a_fold_back_wherever_it_is(tmp_path):
    for where in (1, 13):
        frequencies = [2.40e9 + 5e6 * k for k in range(15)]
        frequencies[where] = frequencies[where - 1] - 1e6
        points = sweep.read_sweep(str(write(tmp_path / f"b{where}.txt", frequencies)))
        assert sweep.least_step(points) == pytest.approx(-1e6)


def test_overlap_of_codes_seven_and_eight(tmp_path):
    upper = sweep.read_sweep(str(write(tmp_path / "7.txt", [2.45e9 + 2e6 * k for k in range(15)])))
    lower = sweep.read_sweep(str(write(tmp_path / "8.txt", [2.43e9 + 2e6 * k for k in range(15)])))
    # step 20 MHz at 0.9 V, lower code's top 2.458 GHz against the upper code's bottom 2.45 GHz
    assert sweep_record.overlap(upper, lower) == pytest.approx(40.0)


@pytest.mark.parametrize("text", [
    "",
    "control f\n0.2 1e9\n",
    "control f_hz\n0.2 2.4e9\n0.3 2.41e9\n",
    "control f_hz\n" + "".join(f"{c} x\n" for c in sweep.CONTROLS),
    "control f_hz\n" + "".join(f"{c} 0\n" for c in sweep.CONTROLS),
])
def test_garbled_sweeps_are_refused(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        sweep.read_sweep(str(path))


def test_missing_sweep_is_refused(tmp_path):
    with pytest.raises(ValueError):
        sweep.read_sweep(str(tmp_path / "none.txt"))


def test_record_lists_missing_runs_as_failures(tmp_path):
    found = sweep_record.collect(tmp_path)
    lines, failures = sweep_record.table("tt", found)
    assert len(failures) == 4 and any("Failed: code 0" in line for line in lines)
