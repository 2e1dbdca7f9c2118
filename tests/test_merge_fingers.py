import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def merged_case():
    text, before, after = merge_fingers.merge_netlist(CASE.read_text(), "case")
    return text, before, after, devices(text)


def test_counts():
    _, before, after, _ = merged_case()
    assert (before, after) == (8, 5)


def test_fingers_merge_with_summed_width_count_and_junctions():
    _, _, _, found = merged_case()
    terminals, values = found["X0"]
    assert terminals == ["tankn", "tankp", "tail", "tail", "sky130_fd_pr__pfet_01v8_lvt"]
    assert float(values["w"]) == pytest.approx(18)
    assert values["nf"] == "3"
    assert float(values["l"]) == pytest.approx(0.35)
    # X1 is drawn with drain and source the other way round, so its source area joins the drain's
    assert float(values["ad"]) == pytest.approx(0.87 + 1.5 + 0.87)
    assert float(values["pd"]) == pytest.approx(6.29 + 8 + 6.29)
    assert float(values["as"]) == pytest.approx(0.87 + 0.5 + 0)
    assert float(values["ps"]) == pytest.approx(6.29 + 4 + 0)
    assert "X1" not in found and "X2" not in found


def test_scale_suffix_is_read():
    _, _, _, found = merged_case()
    terminals, values = found["X7"]
    assert terminals[:4] == ["tankn", "tankp", "vss", "vss"]
    assert float(values["w"]) == pytest.approx(10)
    assert float(values["ps"]) == pytest.approx(1500 + 5.29)
    assert float(values["as"]) == pytest.approx(21.75 + 0.725)


def test_other_drain_length_or_model_stays_apart():
    _, _, _, found = merged_case()
    assert found["X3"][0][0] == "tankp" and found["X3"][1]["nf"] == "1"
    assert float(found["X4"][1]["l"]) == pytest.approx(0.5) and found["X4"][1]["nf"] == "1"
    assert found["X5"][0][4] == "sky130_fd_pr__pfet_01v8" and found["X5"][1]["nf"] == "1"


def test_no_multiplier_is_written():
    text, _, _, _ = merged_case()
    assert " m=" not in text and "mult=" not in text


def test_capacitors_ports_and_other_elements_unchanged():
    text, _, _, _ = merged_case()
    original = CASE.read_text().splitlines()
    kept = [line for line in original if not ("fet" in line and line.startswith("X"))]
    assert [line for line in text.splitlines() if not ("fet" in line and line.startswith("X"))] == kept
    assert ".subckt pair tankp tankn tail vss" in text.splitlines()


def run(tmp_path, text):
    source = tmp_path / "in.spice"
    source.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)


def test_command_writes_the_merged_netlist(tmp_path):
    result = run(tmp_path, CASE.read_text())
    assert result.returncode == 0, result.stderr
    written = (tmp_path / "out.spice").read_text()
    assert written.startswith("* written by layout/merge_fingers.py")
    assert "8 transistors into 5" in result.stdout


@pytest.mark.parametrize("bad", [
    "X10 tankn tankp sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35",
    "X10 tankn tankp tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.87 w=six l=0.35",
    "X10 tankn tankp tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.87 w=6",
    "X10 tankn tankp tail tail sky130_fd_pr__pfet_01v8_lvt ad w=6 l=0.35",
    "X10 tankn tankp tail tail sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=2",
    "Cw9 tankp tankn",
    "R1 tankp tankn 10",
])
def test_garbled_line_fails(tmp_path, bad):
    lines = CASE.read_text().splitlines()
    lines.insert(3, bad)
    result = run(tmp_path, "\n".join(lines) + "\n")
    assert result.returncode == 1
    assert "merge_fingers:" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_or_unclosed_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "does not exist" in result.stderr
    result = run(tmp_path, "\n".join(CASE.read_text().splitlines()[:-1]) + "\n")
    assert result.returncode == 1 and "no whole .subckt" in result.stderr
