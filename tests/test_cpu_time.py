import importlib.util
import os
import pathlib
import signal
import subprocess
import sys
import time

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "cpu_time.py"
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("cpu_time", SCRIPT)
cpu_time = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_time)

BUSY = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end:\n    pass\n"


def busy(seconds, cwd, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.Popen([sys.executable, "-c", BUSY.format(seconds=seconds)], cwd=cwd, env=environment)


def test_known_cpu_time_by_bench(tmp_path):
    # two benches of unequal cost, one found by its working folder and one by SIGNOFF_DIR, in both orders
    root = tmp_path / "signoff"
    for bench in ("freq", "top"):
        (root / "vco" / "spec" / bench / "tt").mkdir(parents=True)
    (root / "vco" / "faults" / "planted").mkdir(parents=True)
    samples = tmp_path / "cpu.txt"
    watcher = subprocess.Popen([sys.executable, str(SCRIPT), "watch", "--root", str(root), "--out", str(samples),
                                "--period", "0.05"])
    time.sleep(0.5)
    short = busy(0.6, root / "vco" / "spec" / "freq" / "tt")
    long = busy(1.5, tmp_path, signoff_dir=root / "vco" / "spec" / "top" / "tt")
    outside = busy(0.5, tmp_path)
    # a fault's command works in a copy of the project and logs under the sign-off folder; its child
    # writes elsewhere and is found through its parent
    quiet = "import os\nos.dup2(os.open(os.devnull, os.O_WRONLY), 1)\n" + BUSY.format(seconds=1.0)
    with open(root / "vco" / "faults" / "planted" / "run.log", "w") as log:
        fault = subprocess.Popen([sys.executable, "-c", f"import subprocess, sys\nsubprocess.run([sys.executable, '-c', {quiet!r}])"],
                                 cwd=tmp_path, stdout=log)
    for process in (short, long, outside, fault):
        process.wait()
    watcher.send_signal(signal.SIGTERM)
    assert watcher.wait(timeout=10) == 0
    rows = {(config, bench): cpu for config, bench, cpu, _ in cpu_time.table(cpu_time.read_samples(samples))}
    assert set(rows) == {("vco", "freq"), ("vco", "top"), ("vco", "faults")}
    assert rows[("vco", "faults")] == pytest.approx(1.0, abs=0.3)
    assert rows[("vco", "top")] == pytest.approx(1.5, abs=0.3)
    assert rows[("vco", "freq")] == pytest.approx(0.6, abs=0.3)


def write(path, lines):
    path.write_text("\n".join(["run pid cpu_s"] + lines) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_largest_bench_first_in_either_order(tmp_path, order):
    lines = ["vco/spec/freq/tt 11 100.0", "vco/spec/top/tt 12 300.5", "vco/spec/top/ss_cold 13 200.0",
             "crossings/spec/startup/tt_res_high_hot 14 50.0", "vco/cells/vco_core 15 2.0"][::order]
    rows = cpu_time.table(cpu_time.read_samples(write(tmp_path / "cpu.txt", lines)))
    assert rows[0] == ("vco", "top", pytest.approx(500.5), 2)
    assert rows[1] == ("vco", "freq", pytest.approx(100.0), 1)
    assert rows[2] == ("vco", "cells", pytest.approx(2.0), 1)
    assert rows[3] == ("crossings", "startup", pytest.approx(50.0), 1)
    text, total = cpu_time.report(tmp_path / "cpu.txt")
    assert total == pytest.approx(652.5)
    assert "top" in text.splitlines()[1]


@pytest.mark.parametrize("lines", [
    ["vco/spec/freq/tt 11"],
    ["vco/spec/freq/tt 11 fast"],
    ["vco/spec/freq/tt 11 -3"],
    ["../elsewhere 11 3"],
])
def test_garbled_samples_fail(tmp_path, lines):
    result = subprocess.run([sys.executable, str(SCRIPT), "report", str(write(tmp_path / "cpu.txt", lines))],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "cpu_time:" in result.stderr


def test_missing_or_empty_samples_fail(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "report", str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "cannot read" in result.stderr
    result = subprocess.run([sys.executable, str(SCRIPT), "report", str(write(tmp_path / "cpu.txt", []))],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "no process" in result.stderr
    (tmp_path / "empty.txt").write_text("")
    result = subprocess.run([sys.executable, str(SCRIPT), "report", str(tmp_path / "empty.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "empty file" in result.stderr
    (tmp_path / "bad.txt").write_text("folder seconds\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "report", str(tmp_path / "bad.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "header" in result.stderr
