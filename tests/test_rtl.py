import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "rtl.py"
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("rtl", SCRIPT)
rtl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rtl)


def run(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, env=env)


def figures(completed):
    assert completed.returncode == 0, completed.stderr
    return {name: rtl.read_figure(completed.stdout, name) for name in ("failures", "reset_unknown")}


def test_shipped_rtl_passes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures(run()) == {"failures": 0, "reset_unknown": 0}
    assert "failures = 0" in (tmp_path / "vco_ctrl_tb.log").read_text()


def test_reset_code_fault_is_caught(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "vco_ctrl.sv", tmp_path / "rtl")
    with open(ROOT / "tests" / "faults" / "ctrl_reset_code.patch") as patch:
        subprocess.run(["patch", "-p1"], stdin=patch, cwd=tmp_path, check=True, capture_output=True)
    result = figures(run("--rtl", str(tmp_path / "rtl" / "vco_ctrl.sv")))
    assert result["failures"] > 0
    assert result["reset_unknown"] > 0


def test_load_ignored_is_caught():
    assert figures(run("--rtl", str(CASES / "rtl_load_ignored.sv")))["failures"] > 0


def test_missing_reset_is_caught():
    assert figures(run("--rtl", str(CASES / "rtl_no_reset.sv")))["reset_unknown"] > 0


def test_missing_rtl_fails(tmp_path):
    completed = run("--rtl", str(tmp_path / "vco_ctrl.sv"))
    assert completed.returncode != 0
    assert "failures" not in completed.stdout


def test_missing_simulator_fails(tmp_path):
    completed = run(env={"PATH": str(tmp_path)})
    assert completed.returncode != 0
    assert "not found" in completed.stderr
    assert completed.stdout == ""


def test_rtl_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "vco_ctrl.sv"
    broken.write_text((ROOT / "rtl" / "vco_ctrl.sv").read_text().replace("endmodule", ""))
    completed = run("--rtl", str(broken))
    assert completed.returncode != 0
    assert "iverilog failed" in completed.stderr


def test_figure_known_answer():
    text = "12.50 ns: mismatch after the rising edge\nresets = 35\nchecks = 1596\nfailures = 3\n"
    assert rtl.read_figure(text, "failures") == 3
    assert rtl.read_figure(text, "checks") == 1596


@pytest.mark.parametrize("text", [
    "",
    "checks = 16\n",
    "failures_seen = 2\n",
    "vco_ctrl_tb.sv:177: $finish called at 1527100 (10ps)\n",
])
def test_missing_figure_is_refused(text):
    with pytest.raises(ValueError, match="no 'failures = N' line"):
        rtl.read_figure(text, "failures")


@pytest.mark.parametrize("line", [
    "failures = many",
    "failures = -1",
    "failures = 2.5",
    "failures =",
    "failures=0",
    "failures = 0 0",
])
def test_garbled_figure_is_refused(line):
    with pytest.raises(ValueError, match="garbled"):
        rtl.read_figure("checks = 10\n" + line + "\n", "failures")


def test_repeated_figure_is_refused():
    with pytest.raises(ValueError, match="2 'failures' lines"):
        rtl.read_figure("failures = 0\nfailures = 0\n", "failures")
