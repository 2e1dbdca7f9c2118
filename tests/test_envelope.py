import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "envelope.py"
sys.path.insert(0, str(SCRIPT.parent))
specification = importlib.util.spec_from_file_location("envelope", SCRIPT)
envelope = importlib.util.module_from_spec(specification)
specification.loader.exec_module(envelope)

FREQUENCY = 2.44e9
STEP = 5e-12
FINAL = 0.8


def oscillation(shape, duration):
    time = np.arange(0, duration, STEP)
    return time, shape(time) * np.sin(2 * np.pi * FREQUENCY * time + 0.3)


def write_wrdata(path, time, value, header="time v(tankp)-v(tankn)"):
    np.savetxt(path, np.column_stack([time, value]), fmt="%.8e", header=header, comments="")
    return path


def measure(path):
    return envelope.cycle_envelope(*envelope.read_wrdata(path))


def run(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                            cwd=SCRIPT.parents[1], env=environment)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


def logistic(t_start, tau, initial=1e-3):
    centre = t_start + tau * np.log(FINAL / initial - 1)
    return lambda time: np.where(time >= t_start, FINAL / (1 + np.exp(-(time - centre) / tau)), 0.0)


def ringing(time, t_step, size, ratio, period=40e-9):
    # half-period lobes scaled by ratio each, so consecutive extremes differ by exactly ratio
    elapsed = np.clip(time - t_step, 0, None)
    return size * np.cos(2 * np.pi * elapsed / period) * ratio ** np.round(2 * elapsed / period)


def step_file(path, down_ratio, up_ratio, t_down=30e-9, t_up=180e-9, duration=330e-9):
    low = 0.8 * FINAL
    shape = lambda time: np.where(time < t_up, low + ringing(time, t_down, FINAL - low, down_ratio),
                                  FINAL + ringing(time, t_up, low - FINAL, up_ratio))
    return write_wrdata(path, *oscillation(shape, duration))


# amplitude

def test_sine_amplitude_is_peak(tmp_path):
    path = write_wrdata(tmp_path / "sine.txt", *oscillation(lambda time: np.full_like(time, FINAL), 100e-9))
    times, amplitudes = measure(path)
    assert envelope.settled_amplitude(times, amplitudes) == pytest.approx(FINAL, rel=0.01)
    assert np.diff(times).mean() == pytest.approx(1 / FREQUENCY, rel=1e-3)


def test_command_line_startup(tmp_path):
    write_wrdata(tmp_path / "startup.txt", *oscillation(logistic(20e-9, 8e-9), 300e-9))
    result, figures = run("startup", "startup.txt", "--t-start", 20e-9, folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["amp_v", "t90_ns", "overshoot_pct"]
    assert figures["amp_v"] == pytest.approx(FINAL, rel=0.01)
    assert figures["t90_ns"] == pytest.approx(8 * (np.log(FINAL / 1e-3 - 1) + np.log(9)), rel=0.02)


def test_false_crossing_is_dropped():
    time, value = oscillation(np.ones_like, 20e-9)
    clean_times, clean_amplitudes = envelope.cycle_envelope(time, value)
    rising = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0))[3]
    value[rising + 2] = -1e-4
    times, amplitudes = envelope.cycle_envelope(time, value)
    assert len(times) == len(clean_times)
    assert amplitudes == pytest.approx(clean_amplitudes, rel=1e-3)


# rise time

@pytest.mark.parametrize("shape, expected", [
    (logistic(20e-9, 8e-9), 8e-9 * (np.log(FINAL / 1e-3 - 1) + np.log(9))),
    (lambda time: np.where(time >= 20e-9, FINAL * (1 - np.exp(-(time - 20e-9) / 15e-9)), 0.0), 15e-9 * np.log(10)),
])
def test_rise_time(tmp_path, shape, expected):
    times, amplitudes = measure(write_wrdata(tmp_path / "rise.txt", *oscillation(shape, 300e-9)))
    final = envelope.settled_amplitude(times, amplitudes)
    assert envelope.rise_time_90(times, amplitudes, 20e-9, final) == pytest.approx(expected, rel=0.02)


def test_rise_time_never_reached():
    with pytest.raises(ValueError, match="never reaches"):
        envelope.rise_time_90(np.arange(10.0), np.full(10, 0.5), 0.0, 0.8)


# overshoot

def test_overshoot(tmp_path):
    rise = logistic(10e-9, 5e-9)
    bump = lambda time: rise(time) * (1 + 0.1 * np.exp(-((time - 120e-9) / 15e-9) ** 2))
    times, amplitudes = measure(write_wrdata(tmp_path / "bump.txt", *oscillation(bump, 400e-9)))
    final = envelope.settled_amplitude(times, amplitudes)
    assert envelope.overshoot_percent(amplitudes, final) == pytest.approx(10, abs=1)

    times, amplitudes = measure(write_wrdata(tmp_path / "smooth.txt", *oscillation(rise, 400e-9)))
    assert envelope.overshoot_percent(amplitudes, envelope.settled_amplitude(times, amplitudes)) < 0.2


# ringing

@pytest.mark.parametrize("ratio", [0.3, 0.1])
def test_ring_ratio(tmp_path, ratio):
    times, amplitudes = measure(step_file(tmp_path / "step.txt", ratio, ratio))
    assert envelope.ring_percent(times, amplitudes, 30e-9, 180e-9) == pytest.approx(100 * ratio, abs=2)
    assert envelope.ring_percent(times, amplitudes, 180e-9, 330e-9) == pytest.approx(100 * ratio, abs=2)


@pytest.mark.parametrize("ripple", [0.0, 0.01])
def test_ring_smooth_settle(tmp_path, ripple):
    decay = lambda time: np.exp(-np.clip(time - 30e-9, 0, None) / 6e-9)
    modulation = lambda time: 1 + ripple * np.sin(2 * np.pi * FREQUENCY / 3.3 * time)
    shape = lambda time: FINAL * (0.8 + 0.2 * decay(time)) * modulation(time)
    times, amplitudes = measure(write_wrdata(tmp_path / "settle.txt", *oscillation(shape, 200e-9)))
    assert envelope.ring_percent(times, amplitudes, 30e-9, 200e-9) < 2


def test_ring_fails_on_a_step_too_small(tmp_path):
    low = 0.99 * FINAL
    shape = lambda time: low + ringing(time, 30e-9, FINAL - low, 0.3)
    times, amplitudes = measure(write_wrdata(tmp_path / "small.txt", *oscillation(shape, 180e-9)))
    with pytest.raises(ValueError, match="too small"):
        envelope.ring_percent(times, amplitudes, 30e-9, 180e-9)


def test_ripple_on_ringing(tmp_path):
    low = 0.8 * FINAL
    modulation = lambda time: 1 + 0.01 * np.sin(2 * np.pi * FREQUENCY / 2.5 * time)
    shape = lambda time: (low + ringing(time, 30e-9, FINAL - low, 0.3)) * modulation(time)
    times, amplitudes = measure(write_wrdata(tmp_path / "ripple.txt", *oscillation(shape, 180e-9)))
    assert envelope.ring_percent(times, amplitudes, 30e-9, 180e-9) == pytest.approx(30, abs=3)


@pytest.mark.parametrize("down_ratio, up_ratio", [(0.3, 0.1), (0.1, 0.3)])
def test_command_line_step_reports_worst(tmp_path, down_ratio, up_ratio):
    path = step_file(tmp_path / "step.txt", down_ratio, up_ratio)
    result, figures = run("step", path, "--t-down", 30e-9, "--t-up", 180e-9, "--t-end", 330e-9)
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["ring_pct", "amp_v"]
    assert figures["ring_pct"] == pytest.approx(30, abs=2)
    assert figures["amp_v"] == pytest.approx(FINAL, rel=0.01)


def test_worst_ignores_order():
    assert envelope.worst([10, 30]) == envelope.worst([30, 10]) == 30
    assert envelope.worst([10, 30], larger_is_worse=False) == 10
    with pytest.raises(ValueError):
        envelope.worst([])


# failures

def short_sine(path, header="time v(tankp)-v(tankn)"):
    write_wrdata(path, *oscillation(np.ones_like, 20e-9), header)


def garbled(path):
    short_sine(path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def two_time_columns(path):
    time, value = oscillation(np.ones_like, 20e-9)
    np.savetxt(path, np.column_stack([time, value, time, -value]), header="time v(tankp) time v(tankn)", comments="")


def not_a_number(path):
    time, value = oscillation(np.ones_like, 20e-9)
    value[50] = np.nan
    write_wrdata(path, time, value)


FAILURES = {
    "missing": lambda path: None,
    "empty": lambda path: path.write_text(""),
    "garbled": garbled,
    "no header": lambda path: np.savetxt(path, np.column_stack(oscillation(np.ones_like, 20e-9))),
    "wrong header": lambda path: short_sine(path, "index v(tankp)-v(tankn)"),
    "two time columns": two_time_columns,
    "spaced name": lambda path: short_sine(path, "time v(tankp) - v(tankn)"),
    "header only": lambda path: path.write_text("time v(tankp)-v(tankn)\n"),
    "few points": lambda path: write_wrdata(path, np.arange(5.0), np.zeros(5)),
    "not a number": not_a_number,
    "time goes back": lambda path: write_wrdata(path, np.arange(100.0)[::-1], np.sin(np.arange(100.0))),
    "no cycles": lambda path: write_wrdata(path, np.arange(4000) * STEP, np.full(4000, 0.8)),
    "two cycles": lambda path: write_wrdata(path, *oscillation(np.ones_like, 1e-9)),
}


@pytest.mark.parametrize("case", FAILURES)
def test_failure(tmp_path, case):
    path = tmp_path / "wave.txt"
    FAILURES[case](path)
    with pytest.raises(ValueError):
        measure(path)

    result, figures = run("startup", path, "--t-start", 0)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.strip()


def test_bad_arguments(tmp_path):
    path = write_wrdata(tmp_path / "sine.txt", *oscillation(np.ones_like, 50e-9))
    for arguments in [("startup", path), ("step", path, "--t-down", 40e-9, "--t-up", 20e-9, "--t-end", 50e-9),
                      ("startup", path, "--t-start", "late")]:
        result, figures = run(*arguments)
        assert (result.returncode, result.stdout) == (1, "")


def test_cycle_frequencies_of_a_sine():
    time = np.arange(0, 200e-9, 2e-12)
    times, frequencies = envelope.cycle_frequencies(time, 0.4 * np.sin(2 * np.pi * 2.44e9 * time + 0.3))
    assert frequencies == pytest.approx(2.44e9, rel=1e-5)
    assert len(times) > 480


def test_cycle_frequencies_refuses_a_short_or_garbled_run():
    time = np.arange(0, 5e-9, 2e-12)
    with pytest.raises(ValueError):
        envelope.cycle_frequencies(time, np.sin(2 * np.pi * 2.44e9 * time))
    time = np.arange(0, 50e-9, 2e-12)
    voltage = np.sin(2 * np.pi * 2.44e9 * time)
    with pytest.raises(ValueError):
        envelope.cycle_frequencies(time[::-1], voltage)
    voltage[100] = np.nan
    with pytest.raises(ValueError):
        envelope.cycle_frequencies(time, voltage)


def test_cycle_frequencies_place_a_frequency_step_at_its_time():
    # 2.40 GHz up to 100 ns, then 2.48 GHz: each cycle is read at its midpoint, on the side it lies on
    time = np.arange(0, 200e-9, 1e-12)
    phase = 2 * np.pi * np.where(time < 100e-9, 2.40e9 * time, 2.40e9 * 100e-9 + 2.48e9 * (time - 100e-9))
    times, frequencies = envelope.cycle_frequencies(time, np.sin(phase + 0.3))
    assert frequencies[times < 99e-9] == pytest.approx(2.40e9, rel=1e-4)
    assert frequencies[times > 101e-9] == pytest.approx(2.48e9, rel=1e-4)
