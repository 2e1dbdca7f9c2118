import math
import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))

import bench  # noqa: E402
import tank  # noqa: E402


def ideal_inductor(inductance):
    return lambda frequency, qcoil: 1 / (1j * 2 * math.pi * frequency * inductance)


def test_lc_frequency():
    f = tank.oscillation_frequency(2e-12, 6, coil=ideal_inductor(2e-9))
    assert f == pytest.approx(1 / (2 * math.pi * math.sqrt(2e-9 * 2e-12)), rel=1e-6)


def test_susceptance_slope_of_lc_is_twice_c():
    f = tank.oscillation_frequency(2e-12, 6, coil=ideal_inductor(2e-9))
    assert tank.susceptance_slope(f, 2e-12, 6, coil=ideal_inductor(2e-9)) == pytest.approx(4e-12, rel=1e-4, abs=0)


def test_coil_frequency_falls_with_capacitance():
    assert tank.oscillation_frequency(2.2e-12, 6) < tank.oscillation_frequency(2.0e-12, 6)


def test_swing_average_of_a_step():
    # a step at 0 V seen from half the swing's amplitude above it: (2/pi)(pi/3 + sin(2pi/3)/4) of the way up
    controls = [-1.0, -1e-6, 1e-6, 1.0]
    low, high = 1.0, 2.0
    share = 2 / math.pi * (math.pi / 3 + math.sin(2 * math.pi / 3) / 4)
    value = tank.swing_average(controls, [low, low, high, high], 0.2, 0.4, points=2000)
    assert value == pytest.approx(low + share * (high - low), rel=1e-3)
    # and from below, the other share
    value = tank.swing_average(controls, [low, low, high, high], -0.2, 0.4, points=2000)
    assert value == pytest.approx(low + (1 - share) * (high - low), rel=1e-3)


def test_swing_average_keeps_a_line():
    assert tank.swing_average([0, 2], [1.0, 3.0], 1.0, 0.5) == pytest.approx(2.0)
    assert tank.swing_average([0, 2], [1.0, 3.0], 1.0, 0.0) == pytest.approx(2.0)


@pytest.mark.parametrize("controls, capacitances, control, swing", [
    ([0, 1], [1.0, 2.0], 0.5, 0.6),
    ([1, 0], [1.0, 2.0], 0.5, 0.1),
    ([0], [1.0], 0.0, 0.0),
    ([0, 1], [1.0], 0.5, 0.1),
    ([0, 1], [1.0, 2.0], 0.5, -0.1),
])
def test_swing_average_refuses_bad_input(controls, capacitances, control, swing):
    with pytest.raises(ValueError):
        tank.swing_average(controls, capacitances, control, swing)


def linear_bands(steps, slope):
    bands = {}
    top = 3.0e9
    for code, step in enumerate(steps + [0]):
        bands[code] = lambda control, top=top: top + slope * control
        top -= step
    return bands


def test_overlap_known_answer():
    # range 15 MHz over 1.4 V against a 10 MHz step leaves half a step of overlap
    bands = linear_bands([10e6, 10e6], 15e6 / 1.4)
    assert tank.overlap_percent(bands, 0.2, 1.6, 0.9) == pytest.approx(50.0)


def test_overlap_picks_the_worst_step_in_either_order():
    slope = 15e6 / 1.4
    first = tank.overlap_percent(linear_bands([10e6, 12e6], slope), 0.2, 1.6, 0.9)
    second = tank.overlap_percent(linear_bands([12e6, 10e6], slope), 0.2, 1.6, 0.9)
    assert first == pytest.approx(25.0) and second == pytest.approx(25.0)


def test_overlap_refuses_codes_that_do_not_step_down():
    with pytest.raises(ValueError):
        tank.overlap_percent(linear_bands([10e6, -1e6], 1e7), 0.2, 1.6, 0.9)
    with pytest.raises(ValueError):
        tank.overlap_percent({0: lambda c: 1.0, 2: lambda c: 0.5}, 0.2, 1.6, 0.9)


def test_phase_noise_of_the_tank_alone():
    # 155 ohm, 0.8 V, 2 nH at 2.44 GHz: 2kT/P (f0/2QdF)^2, about -126.3 dBc/Hz
    capacitance = 1 / ((2 * math.pi * 2.44e9) ** 2 * 2e-9)
    noise = tank.thermal_current(1 / 155, 27)
    value = tank.phase_noise(1e6, 0.8, 2 * capacitance, noise, [])
    power = 0.8 ** 2 / (2 * 155)
    quality = 155 * 2 * math.pi * 2.44e9 * capacitance
    expected = 10 * math.log10(2 * tank.boltzmann * 300.15 / power * (2.44e9 / (2 * quality * 1e6)) ** 2)
    assert value == pytest.approx(expected, abs=0.01)
    assert value == pytest.approx(-126.3, abs=0.2)


def test_phase_noise_of_a_frequency_noise():
    # 2 Hz^2/Hz at 1 MHz: S_f / (2 df^2) = 1e-12, -120 dBc/Hz
    assert tank.phase_noise(1e6, 0.8, 4e-12, 0.0, [2.0]) == pytest.approx(-120.0, abs=1e-9)


def test_amplitude_and_tail_current():
    assert tank.amplitude(0.8, 10e-3, 155) == 0.8
    assert tank.amplitude(0.8, 1e-3, 155) == pytest.approx(4 / math.pi * 1e-3 * 155)
    assert tank.tail_current(tank.amplitude(0.8, 1e-3, 155), 155) == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        tank.amplitude(0.8, 0, 155)


def test_records_read_and_refused(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("tune 0 0.2 1e-12 1e-4 0.8\nfixed_noise 4e-3 2e-18\n")
    records = bench.read_records(good, {"tune": 5, "fixed_noise": 2})
    assert records["tune"][0][2] == 1e-12
    for text in ("tune 0 0.2 1e-12 1e-4\n", "tune 0 0.2 x 1e-4 0.8\n", "other 1\n", "tune 0 0.2 nan 1 1\n", ""):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(bench.BenchError):
            bench.read_records(bad, {"tune": 5})
    with pytest.raises(bench.BenchError):
        bench.read_records(tmp_path / "missing.txt", {"tune": 5})


def test_figure_refuses_a_missing_line():
    assert bench.figure("balance_amplitude_v = 0.81\n", "balance_amplitude_v") == 0.81
    with pytest.raises(bench.BenchError):
        bench.figure("balance_amplitude_v = nan\n", "balance_amplitude_v")


def test_fundamental_capacitance_of_a_lossy_capacitor():
    frequency = 2.44e9
    time = np.linspace(0, 10 / frequency, 2001)
    omega = 2 * math.pi * frequency
    voltage = 0.8 * np.sin(omega * time)
    # 300 fF with 5 mS of negative conductance and a third harmonic that the fundamental ignores
    current = 300e-15 * 0.8 * omega * np.cos(omega * time) - 5e-3 * voltage + 1e-3 * np.sin(3 * omega * time)
    assert tank.fundamental_capacitance(time, voltage, current, frequency) == pytest.approx(300e-15, rel=1e-3, abs=0)
    assert tank.fundamental_capacitance(time, voltage, -current, frequency) == pytest.approx(-300e-15, rel=1e-3, abs=0)


def test_fundamental_capacitance_refuses_a_part_cycle():
    frequency = 2.44e9
    time = np.linspace(0, 9.5 / frequency, 2001)
    with pytest.raises(ValueError):
        tank.fundamental_capacitance(time, np.sin(time), np.cos(time), frequency)


def test_swing_capacitance_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "swing.txt"
    path.write_text("0 1\n")
    with pytest.raises(bench.BenchError):
        bench.swing_capacitance(path, 2.44e9)
    with pytest.raises(bench.BenchError):
        bench.swing_capacitance(tmp_path / "none.txt", 2.44e9)


def test_bus_inductance_of_long_bars():
    # far longer than their spacing, two bars tend to (mu0 l / pi)(ln(d / (w + t)) + 1.5 - d / l)
    length, width, thickness, spacing = 10e-3, 4e-6, 1e-6, 50e-6
    expected = 4e-7 * length * (math.log(spacing / (width + thickness)) + 1.5 - spacing / length)
    assert tank.bus_inductance(length, width, thickness, spacing) == pytest.approx(expected, rel=2e-3, abs=0)
    assert expected == pytest.approx(15.19e-9, rel=2e-3, abs=0)


def test_bus_inductance_grows_with_spacing_and_length():
    short = tank.bus_inductance(60e-6, 4e-6, 1.26e-6, 10e-6)
    assert short == pytest.approx(48.06e-12, rel=1e-3, abs=0)
    assert tank.bus_inductance(120e-6, 4e-6, 1.26e-6, 10e-6) > 2 * short
    assert tank.bus_inductance(60e-6, 4e-6, 1.26e-6, 20e-6) > short


@pytest.mark.parametrize("geometry", [(0, 4e-6, 1e-6, 10e-6), (60e-6, 4e-6, 1e-6, -1e-6), (60e-6, 10e-6, 1e-6, 8e-6)])
def test_bus_inductance_refuses_bad_geometry(geometry):
    with pytest.raises(ValueError):
        tank.bus_inductance(*geometry)


def test_bus_inductance_in_series_with_the_tuning_network():
    # 1 pF behind 100 pH at 2.5 GHz looks like 1 pF / (1 - w^2 L C)
    omega = 2 * math.pi * 2.5e9
    expected = omega * 1e-12 / (1 - omega ** 2 * 100e-12 * 1e-12)
    assert tank.circuit_susceptance(2.5e9, 0.0, 1e-12, 100e-12) == pytest.approx(expected, rel=1e-9, abs=0)
    assert expected / (omega * 1e-12) == pytest.approx(1.0253, rel=1e-3)
    lone = tank.oscillation_frequency(2e-12, 6, coil=ideal_inductor(2e-9))
    behind = tank.oscillation_frequency(1e-12, 6, coil=ideal_inductor(2e-9), tuning=1e-12, bus=40e-12)
    assert behind < lone


def test_kvco_ratio_known_answer_in_both_orders():
    controls = [0.2, 0.6, 1.0, 1.4]
    # slopes of 30, 60 and 90 MHz/V
    rising = [2.40e9, 2.412e9, 2.436e9, 2.472e9]
    assert tank.kvco_ratio(controls, rising) == pytest.approx(3.0)
    # the same slopes in the other order
    falling = [2.40e9, 2.436e9, 2.460e9, 2.472e9]
    assert tank.kvco_ratio(controls, falling) == pytest.approx(3.0)


@pytest.mark.parametrize("controls, frequencies", [
    ([0.2, 0.6, 1.0], [2.40e9, 2.41e9, 2.405e9]),
    ([0.2, 0.6, 1.0], [2.40e9, 2.40e9, 2.41e9]),
    ([0.2, 0.6], [2.40e9, 2.41e9]),
    ([0.2, 0.6, 1.0], [2.40e9, 2.41e9]),
    ([0.6, 0.2, 1.0], [2.40e9, 2.41e9, 2.42e9]),
])
def test_kvco_ratio_refuses_folds_and_garbled_curves(controls, frequencies):
    with pytest.raises(ValueError):
        tank.kvco_ratio(controls, frequencies)


def tuning_records(ratio, group_curve):
    # group_curve(group, offset) gives each group's capacitance over its well less its gate
    records = {"taps": [[0.6, 0.7, 1.4]], "tune": [], "group": []}
    for code in range(16):
        for index in range(bench.GRID_POINTS):
            control = bench.GRID_START + bench.GRID_STEP * index
            records["tune"].append([code, control, 2e-12, 1e-4, ratio, ratio, ratio])
    for group in range(bench.GROUPS):
        for index in range(bench.GRID_POINTS):
            control = bench.GRID_START + bench.GRID_STEP * index
            for step in range(bench.LOCAL_POINTS):
                delta = -bench.LOCAL_SPAN + bench.LOCAL_STEP * step
                offset = control - (records["taps"][0][group] + delta)
                records["group"].append([group, control, delta, group_curve(group, offset)])
    return records


def test_tuning_averages_each_group_over_its_own_swing():
    # group 0's curve steps down by 10 fF at 0.1 V past its tap; the others are flat
    def step(group, offset):
        return 20e-15 if group == 0 and offset < 0.1 else 10e-15

    # no swing keeps the small-signal total, and so does a line
    assert bench.Tuning(tuning_records(0.0, step)).capacitance(0, 0.8, 0.8) == pytest.approx(2e-12, rel=1e-9, abs=0)
    line = bench.Tuning(tuning_records(0.8, lambda group, offset: 1e-15 * offset))
    assert line.capacitance(0, 0.8, 0.8) == pytest.approx(2e-12, rel=1e-9, abs=0)

    # group 0 alone moves, by its own curve averaged over a 0.32 V swing (0.8 of half the 0.8 V peak)
    # about its offset from its own 0.6 V tap, on both sides of its step
    # at two controls of the grid, on both sides of its step
    tuning = bench.Tuning(tuning_records(0.8, step))
    offsets = [-2.0 + bench.GRID_STEP * index for index in range(100)]
    values = [step(0, offset) for offset in offsets]

    def expected(control, swing=0.32):
        return tank.swing_average(offsets, values, control - 0.6, swing) - float(np.interp(control - 0.6, offsets, values))

    for control in (0.85, 0.55):
        assert abs(expected(control)) > 1e-15
        assert tuning.capacitance(0, control, 0.8) - 2e-12 == pytest.approx(expected(control), rel=1e-6, abs=0)
    # between them, the corrections of the two nearest controls, weighted by distance
    between = 0.6 * expected(0.85) + 0.4 * expected(0.9)
    assert expected(0.85) != pytest.approx(expected(0.9), rel=0.05, abs=0)
    assert tuning.capacitance(0, 0.87, 0.8) - 2e-12 == pytest.approx(between, rel=1e-6, abs=0)
    # a swing twice as large, as if the whole peak reached the gate, gives another answer
    assert tuning.capacitance(0, 0.85, 0.8) - 2e-12 != pytest.approx(expected(0.85, 0.64), rel=0.05, abs=0)


def test_tuning_reads_each_group_at_its_own_control():
    # group 0's curve flattened at the 0.55 V control alone: the correction vanishes there and stays at
    # the other controls, so each control reads its own curve
    def step(group, offset):
        return 20e-15 if group == 0 and offset < 0.1 else 10e-15

    whole = bench.Tuning(tuning_records(0.8, step))
    records = tuning_records(0.8, step)
    for row in records["group"]:
        if row[0] == 0 and abs(row[1] - 0.55) < 1e-9:
            row[3] = 10e-15
    cut = bench.Tuning(records)
    assert whole.capacitance(0, 0.55, 0.8) != pytest.approx(2e-12, rel=1e-4, abs=0)
    assert cut.capacitance(0, 0.55, 0.8) == pytest.approx(2e-12, rel=1e-12, abs=0)
    assert cut.capacitance(0, 0.85, 0.8) == pytest.approx(whole.capacitance(0, 0.85, 0.8), rel=1e-12, abs=0)


def test_tuning_refuses_a_group_short_of_a_control(tmp_path):
    records = tuning_records(0.8, lambda group, offset: 10e-15)
    records["group"] = [row for row in records["group"] if not (row[0] == 1 and abs(row[1] - 0.9) < 1e-9)]
    with pytest.raises(bench.BenchError):
        bench.Tuning(records)


def test_tuning_refuses_a_missing_group(tmp_path):
    records = tuning_records(0.8, lambda group, offset: 10e-15)
    records["group"] = [row for row in records["group"] if row[0] != 2]
    with pytest.raises(bench.BenchError):
        bench.Tuning(records)


def test_modulation_response_known_answers_in_both_orders():
    slopes = [-1e-13, -1e-13, -2e-13]
    assert bench.modulation_response(slopes, [0, 0, 0]) == pytest.approx(1.0)
    assert bench.modulation_response(slopes, [0.2, 0.2, 0.2]) == pytest.approx(0.8)
    # half the step on the small group's gate keeps more than half of it on the large group's
    assert bench.modulation_response(slopes, [0.5, 0, 0]) == pytest.approx(0.875)
    assert bench.modulation_response(slopes, [0, 0, 0.5]) == pytest.approx(0.75)
    # a gate lagging by 90 degrees
    assert bench.modulation_response([-1e-13], [0.5j]) == pytest.approx(abs(1 - 0.5j))


def test_modulation_response_refuses_a_rising_capacitance():
    with pytest.raises(ValueError):
        bench.modulation_response([1e-13, -0.5e-13], [0, 0])


def test_whole_circuit_carries_the_model_bus_estimate():
    # vco_top splits the model's loop inductance between its two tank ports
    text = (pathlib.Path(__file__).resolve().parent.parent / "spice" / "vco_top.spice").read_text()
    values = [float(value) * 1e-12 for value in re.findall(r"^lbus([pn]) tank\1 bus\1 ([0-9.]+)p$", text, re.MULTILINE)
              for value in [value[1]]]
    assert len(values) == 2
    assert sum(values) == pytest.approx(bench.bus_estimate(), rel=0.01, abs=0)
    resistances = [float(value) for value in re.findall(r"^rbus([pn]) bus\1 tune\1 ([0-9.]+)$", text, re.MULTILINE)
                   for value in [value[1]]]
    assert len(resistances) == 2
    assert sum(resistances) == pytest.approx(bench.bus_resistance_estimate(), rel=0.01, abs=0)


def test_bus_resistance_known_answer():
    # two 70 um bars 7 um wide at 30 mOhm per square are 10 squares each, 0.6 ohm in the loop
    assert tank.bus_resistance(70e-6, 7e-6, 0.03) == pytest.approx(0.6, rel=1e-12, abs=0)
    assert tank.bus_resistance(70e-6, 3.5e-6, 0.03) == pytest.approx(1.2, rel=1e-12, abs=0)


@pytest.mark.parametrize("geometry", [(0, 7e-6, 0.03), (70e-6, -7e-6, 0.03), (70e-6, 7e-6, 0)])
def test_bus_resistance_refuses_bad_geometry(geometry):
    with pytest.raises(ValueError):
        tank.bus_resistance(*geometry)


def first_order_step(times, start, end, constant):
    return end + (start - end) * np.exp(-np.asarray(times) / constant)


def first_order_transfer(frequency, start, end, constant):
    # a step response from start to end with one time constant: end + (start - end) jwt / (1 + jwt)
    jwt = 2j * math.pi * frequency * constant
    return end + (start - end) * jwt / (1 + jwt)


def test_step_transfer_of_a_first_order_response():
    # 13 MHz/mA at once falling to 1 MHz/mA with 60 ns, read at 1 and 10 MHz within 2%
    times = np.arange(0.2e-9, 600e-9, 0.41e-9)
    response = first_order_step(times, 13.0, 1.0, 60e-9)
    for frequency in (1e6, 10e6):
        expected = first_order_transfer(frequency, 13.0, 1.0, 60e-9)
        assert abs(tank.step_transfer(times, response, frequency)) == pytest.approx(abs(expected), rel=0.02)
    assert abs(tank.step_transfer(times, response, 1e6)) == pytest.approx(4.68, rel=0.02)


def test_step_transfer_keeps_the_sign_and_the_order_of_its_ends():
    times = np.arange(0.2e-9, 600e-9, 0.41e-9)
    rising = first_order_step(times, 1.0, 13.0, 60e-9)
    falling = first_order_step(times, 13.0, 1.0, 60e-9)
    assert abs(tank.step_transfer(times, rising, 1e6)) == pytest.approx(abs(first_order_transfer(1e6, 1.0, 13.0, 60e-9)), rel=0.02)
    assert abs(tank.step_transfer(times, rising, 1e6)) > 2 * abs(tank.step_transfer(times, falling, 1e6))
    assert tank.step_transfer(times, -falling, 1e6) == pytest.approx(-tank.step_transfer(times, falling, 1e6))


def test_step_transfer_of_a_slow_tail_stays_within_ten_percent():
    # a response still falling at the window's end with 2 us, as the trim loop after the hold
    times = np.arange(0.2e-9, 500e-9, 0.41e-9)
    response = first_order_step(times, 14.0, 1.0, 2e-6)
    expected = first_order_transfer(1e6, 14.0, 1.0, 2e-6)
    assert abs(tank.step_transfer(times, response, 1e6)) == pytest.approx(abs(expected), rel=0.1)


@pytest.mark.parametrize("times, response, frequency", [
    (np.arange(0.2e-9, 600e-9, 0.41e-9), np.full(1463, np.nan), 1e6),
    (np.arange(0.2e-9, 600e-9, 0.41e-9)[::-1], np.ones(1463), 1e6),
    (np.arange(0.2e-9, 100e-9, 0.41e-9), np.ones(244), 1e6),
    (np.arange(0.2e-9, 600e-9, 0.41e-9), np.ones(1462), 1e6),
    (np.arange(0.2e-9, 600e-9, 0.41e-9), np.ones(1463), 0.0),
])
def test_step_transfer_refuses_garbled_input(times, response, frequency):
    with pytest.raises(ValueError):
        tank.step_transfer(times, response, frequency)


def two_pole_response(frequencies, dc, first, second):
    # the tail's current falls as the ota's input rises: a negative transfer with two poles
    return -dc / ((1 + 1j * frequencies / first) * (1 + 1j * frequencies / second))


def test_loop_margin_of_an_integrator_is_ninety_degrees():
    frequencies = np.logspace(1, 7, 121)
    assert tank.loop_margin(frequencies, -1e3 / (1j * frequencies), 1.0) == pytest.approx(90, abs=0.01)


def test_loop_margin_of_two_poles_known_answer():
    # dc gain 100, poles at 1 kHz and 100 kHz: unity near 99 kHz with 45 degrees; the band reaches down
    # to about 48 kHz, where the margin is least at its upper edge
    frequencies = np.logspace(1, 7, 1201)
    response = two_pole_response(frequencies, 100.0, 1e3, 1e5)
    loop = -response
    near = (np.abs(loop) >= 0.5) & (np.abs(loop) <= 2)
    expected = np.min(180 + np.degrees(np.angle(loop[near])))
    assert tank.loop_margin(frequencies, response, 1.0) == pytest.approx(expected, abs=1e-9)
    assert 25 < expected < 50


def test_loop_margin_picks_the_worst_edge_in_either_case():
    frequencies = np.logspace(1, 7, 1201)
    early = two_pole_response(frequencies, 100.0, 1e3, 2e4)
    late = two_pole_response(frequencies, 100.0, 1e3, 1e6)
    assert tank.loop_margin(frequencies, early, 1.0) < tank.loop_margin(frequencies, late, 1.0)
    assert tank.loop_margin(frequencies, late, 1.0) > 75


@pytest.mark.parametrize("frequencies, response, gain", [
    (np.logspace(1, 7, 50)[::-1], -1e3 / (1j * np.logspace(1, 7, 50)[::-1]), 1.0),
    (np.logspace(1, 7, 50), np.full(50, np.nan + 0j), 1.0),
    (np.logspace(1, 7, 50), -1e-9 / (1j * np.logspace(1, 7, 50)), 1.0),
    (np.logspace(1, 7, 50), -1e3 / (1j * np.logspace(1, 7, 50)), -1.0),
    (np.logspace(1, 7, 50), np.ones(49), 1.0),
    # the gain steps from 10 to 0.1 between two points, so no point lies within 0.5 to 2
    (np.array([1e3, 1e4, 1e5]), np.array([-100.0, -10.0, -0.1]) + 0j, 1.0),
])
def test_loop_margin_refuses_garbled_input(frequencies, response, gain):
    with pytest.raises(ValueError):
        tank.loop_margin(frequencies, response, gain)


def test_held_loop_interpolates_the_ac_run_and_refuses_beyond_it():
    # a loop response of -1e4/(j f) closed through 100 ohm: at 1 kHz its gain is 1000 at -90 degrees
    part = bench.FixedPart.__new__(bench.FixedPart)
    part.loop_frequencies = list(np.logspace(1, 7, 61))
    part.loop_response = [-1e4 / (1j * f) for f in part.loop_frequencies]
    part.loop_gain = 100.0
    gain = part.held_loop(1e3)
    assert abs(gain) == pytest.approx(1000, rel=1e-6)
    assert math.degrees(math.atan2(gain.imag, gain.real)) == pytest.approx(-90, abs=1e-6)
    assert abs(part.held_loop(1.5e3)) == pytest.approx(1e6 / 1.5e3, rel=0.05)
    with pytest.raises(bench.BenchError):
        part.held_loop(2e7)
