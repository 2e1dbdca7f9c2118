import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import sweep  # noqa: E402
import sweep_record  # noqa: E402


def write(path, frequencies, controls=None):
    controls = sweep.CONTROLS if controls is None else controls
    lines = ["control f_hz"] + [f"{control} {f}" for control, f in zip(controls, frequencies)]
    path.write_text("\n".join(lines) + "\n")
    return path


def runs(folder, code, frequencies, corner="tt"):
    # one settled run a control, each in a folder named as signoff names them
    for control, frequency in zip(sweep.CONTROLS, frequencies):
        run = folder / "spec" / "sweep" / f"{corner}_code_{code}.0_control_{control}"
        run.mkdir(parents=True, exist_ok=True)
        write(run / "sweep.txt", [frequency], [control])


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
    "control f_hz\n" + "".join(f"{c} 2.4e9\n" for c in sweep.CONTROLS + [0.9]),
])
def test_garbled_sweeps_are_refused(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        sweep.read_sweep(str(path))


def test_missing_sweep_is_refused(tmp_path):
    with pytest.raises(ValueError):
        sweep.read_sweep(str(tmp_path / "none.txt"))


def test_collect_joins_one_run_a_control(tmp_path):
    runs(tmp_path, 8, [2.40e9 + 5e6 * k for k in range(15)])
    found = sweep_record.collect(tmp_path, (8,))
    assert [f for _, f in found[8]] == pytest.approx([2.40e9 + 5e6 * k for k in range(15)])


def test_record_lists_missing_runs_as_failures(tmp_path):
    runs(tmp_path, 8, [2.40e9 + 5e6 * k for k in range(14)])
    found = sweep_record.collect(tmp_path)
    lines, failures = sweep_record.table("tt", found)
    assert len(failures) == 4 and any("Failed: code 0" in line for line in lines)


def test_freq_error_known_answer_and_worst_in_both_orders(tmp_path):
    runs(tmp_path, 0, [2.70e9 + 5e6 * k for k in range(15)])
    runs(tmp_path, 15, [2.20e9 + 5e6 * k for k in range(15)])
    found = sweep_record.collect(tmp_path, (0, 15))
    figures = {(15, 0.2): 2.20e9, (15, 1.6): 2.27e9, (0, 1.6): 2.77e9, (0, 0.2): 2.70e9}
    assert sweep_record.freq_error(found, figures) == (pytest.approx(0.0), (0, 0.2))
    # 2.2 MHz off at code 15, 0.2 V is 0.1%; 1.1 MHz off at code 0, 1.6 V is smaller, in either place
    for low, high in ((2.2022e9, 2.7711e9), (2.2011e9, 2.7722e9)):
        figures.update({(15, 0.2): low, (0, 1.6): high})
        error, where = sweep_record.freq_error(found, figures)
        expected = max(100 * abs(2.20e9 / low - 1), 100 * abs(2.77e9 / high - 1))
        assert error == pytest.approx(expected, rel=1e-9)
        assert where == ((15, 0.2) if low == 2.2022e9 else (0, 1.6))
    assert sweep_record.freq_error(found, {(15, 0.2): 2.2022e9})[0] == pytest.approx(0.0999001, rel=1e-6)


def test_kvco_error_known_answer_and_worst_in_both_orders():
    model = list(zip(sweep.CONTROLS, [2.40e9 + 5e6 * k for k in range(15)]))
    # one step 20% steeper than the model's, another 10% shallower, in either order
    for steep, shallow in ((3, 9), (9, 3)):
        frequencies = [2.40e9]
        for index in range(14):
            rise = 6e6 if index == steep else 4.5e6 if index == shallow else 5e6
            frequencies.append(frequencies[-1] + rise)
        points = list(zip(sweep.CONTROLS, frequencies))
        assert sweep_record.kvco_error(points, model) == (pytest.approx(20.0), sweep.CONTROLS[steep])


def test_model_curves_are_read_and_a_garbled_file_refused(tmp_path):
    good = tmp_path / "curves.txt"
    rows = [f"{code} {control:.1f} {2.4e9 - 1e7 * code + 5e6 * k:.6e}"
            for code in (0, 15) for k, control in enumerate(sweep.CONTROLS)]
    good.write_text("code control f_hz\n" + "\n".join(rows) + "\noffset_hz pn_dbc\n1e+06 -112.00\n")
    curves = sweep_record.read_model(good)
    assert sorted(curves) == [0, 15] and curves[15][0][1] == pytest.approx(2.25e9)
    for text in ("", "code f\n", "code control f_hz\n0 0.2 x\n", "code control f_hz\n0 0.2 2.4e9\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(ValueError):
            sweep_record.read_model(bad)


def test_freq_figures_are_read_and_a_missing_one_refused(tmp_path):
    run = tmp_path / "spec" / "freq" / "tt_qcoil_6.0"
    run.mkdir(parents=True)
    names = ["f_low_ghz = 2.2", "f_high_ghz = 2.77"]
    (run / "run.log").write_text("\n".join(names) + "\n")
    assert sweep_record.read_freq(tmp_path)[(0, 1.6)] == pytest.approx(2.77e9)
    assert sweep_record.read_freq(tmp_path)[(15, 0.2)] == pytest.approx(2.2e9)
    (run / "run.log").write_text("\n".join(names[:1]) + "\n")
    with pytest.raises(ValueError):
        sweep_record.read_freq(tmp_path)


def test_record_judges_the_cross_checks_on_both_sides_of_their_bounds():
    model = {0: list(zip(sweep.CONTROLS, [2.40e9 + 5e6 * k for k in range(15)]))}
    figures = {(0, 0.2): 2.40e9, (0, 1.6): 2.47e9}
    for rise, static_error, kvco_verdict, freq_verdict in ((5.5e6, 0.0, "met", "met"), (6.5e6, 0.002, "missed", "missed")):
        # every step 10% or 30% steeper than the model's; freq's figure 0 or 0.2% off at 0.2 V
        frequencies = [2.40e9 + rise * k for k in range(15)]
        found = {0: list(zip(sweep.CONTROLS, frequencies))}
        static = dict(figures)
        static[(0, 0.2)] = 2.40e9 * (1 + static_error)
        static[(0, 1.6)] = frequencies[-1]
        lines, failures = sweep_record.table("tt", found, static, model)
        text = "\n".join(lines)
        assert not failures
        assert f"at most 20% allowed, {kvco_verdict}" in text
        assert f"at most 0.1% allowed, {freq_verdict}" in text
