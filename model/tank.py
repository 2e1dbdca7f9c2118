import math

import numpy as np
from scipy.optimize import brentq

import coil_netlist

boltzmann = 1.380649e-23


def curve_over_control(controls, values, least, message):
    """A curve as two arrays, refused unless it has at least least points and its controls rise."""
    controls = np.asarray(controls, dtype=float)
    values = np.asarray(values, dtype=float)
    if controls.ndim != 1 or controls.shape != values.shape or len(controls) < least:
        raise ValueError(message)
    if np.any(np.diff(controls) <= 0):
        raise ValueError("controls must rise")
    return controls, values


def coil_admittance(frequency, qcoil, values=None):
    """Differential admittance of the coil's pi network, both ends driven."""
    values = values or coil_netlist.physical_values()
    offset, slope = coil_netlist.kloss_line(values)
    return 1 / coil_netlist.differential_impedance(frequency, offset + slope / qcoil, values)


def swing_average(controls, capacitances, control, gate_amplitude, points=64):
    """Capacitance seen by the fundamental when the varactor gate swings by gate_amplitude.

    The gate's swing against its well is equivalent to the control moving the other way, so the
    small-signal curve over control is averaged along the cycle with the sin^2 weight of the
    fundamental's quadrature current.
    """
    controls, capacitances = curve_over_control(controls, capacitances, 2,
                                                "controls and capacitances must be one curve of at least two points")
    if gate_amplitude < 0:
        raise ValueError("the gate's swing must not be negative")
    if control - gate_amplitude < controls[0] - 1e-9 or control + gate_amplitude > controls[-1] + 1e-9:
        raise ValueError(f"control {control} V with a {gate_amplitude} V swing leaves the curve's range")

    theta = (np.arange(points) + 0.5) * math.pi / points
    weight = np.sin(theta) ** 2
    curve = np.interp(control - gate_amplitude * np.cos(theta), controls, capacitances)
    return float(np.sum(curve * weight) / np.sum(weight))


def circuit_susceptance(frequency, capacitance, tuning=0.0, bus=0.0):
    """Susceptance of the fixed capacitance and of the tuning network behind its buses' series inductance."""
    omega = 2 * math.pi * frequency
    return omega * capacitance + omega * tuning / (1 - omega ** 2 * bus * tuning)


def oscillation_frequency(capacitance, qcoil, coil=coil_admittance, low=1.0e9, high=4.0e9, tuning=0.0, bus=0.0):
    """Frequency where the coil resonates with the circuit's differential capacitance.

    capacitance sits across the tank's ports; tuning, if given, sits behind a series inductance bus.
    """
    if not capacitance + tuning > 0 or capacitance < 0 or tuning < 0 or bus < 0:
        raise ValueError(f"capacitances {capacitance} and {tuning} F and bus {bus} H must not be negative")

    def susceptance(frequency):
        return coil(frequency, qcoil).imag + circuit_susceptance(frequency, capacitance, tuning, bus)

    return brentq(susceptance, low, high, xtol=1.0)


def susceptance_slope(frequency, capacitance, qcoil, coil=coil_admittance, tuning=0.0, bus=0.0):
    """d Im(Y) / d omega of the whole tank at its resonance; 2 C for an ideal LC."""
    step = frequency * 1e-4

    def susceptance(f):
        return coil(f, qcoil).imag + circuit_susceptance(f, capacitance, tuning, bus)

    return (susceptance(frequency + step) - susceptance(frequency - step)) / (2 * 2 * math.pi * step)


MU0 = 4e-7 * math.pi


def bus_inductance(length, width, thickness, spacing):
    """Loop inductance of two parallel bars carrying opposite currents, from the partial self and mutual
    inductances of straight rectangular conductors (Grover), all in metres."""
    if min(length, width, thickness, spacing) <= 0:
        raise ValueError("length, width, thickness and spacing must be positive")
    if spacing <= width:
        raise ValueError(f"spacing {spacing} m between centres leaves no gap for bars {width} m wide")
    scale = MU0 * length / (2 * math.pi)
    size = width + thickness
    self_inductance = scale * (math.log(2 * length / size) + 0.5 + 0.2235 * size / length)
    ratio = length / spacing
    mutual = scale * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)
    return 2 * (self_inductance - mutual)


def bus_resistance(length, width, sheet):
    """Loop resistance of two equal bars, each length long and width wide, of sheet resistance sheet in
    ohms per square, at d.c."""
    if min(length, width, sheet) <= 0:
        raise ValueError("length, width and sheet resistance must be positive")
    return 2 * sheet * length / width


def kvco_ratio(controls, frequencies):
    """Largest over least slope of a tuning curve; the curve must rise everywhere."""
    controls, frequencies = curve_over_control(controls, frequencies, 3,
                                               "a tuning curve needs at least three points of control and frequency")
    slopes = np.diff(frequencies) / np.diff(controls)
    if slopes.min() <= 0:
        worst = controls[int(np.argmin(slopes))]
        raise ValueError(f"the frequency does not rise with the control from {worst:.3g} V")
    return float(slopes.max() / slopes.min())


def overlap_percent(bands, low_control, high_control, mid_control):
    """Least overlap of adjacent codes as a share of the code step.

    bands maps each code to a function of control giving the frequency, which falls with code and
    rises with control.
    """
    codes = sorted(bands)
    if len(codes) < 2 or codes != list(range(codes[0], codes[0] + len(codes))):
        raise ValueError("the bands must be consecutive codes")
    least = math.inf
    for code in codes[:-1]:
        upper, lower = bands[code], bands[code + 1]
        step = upper(mid_control) - lower(mid_control)
        if step <= 0:
            raise ValueError(f"codes {code} and {code + 1} do not step down at {mid_control} V")
        least = min(least, 100 * (lower(high_control) - upper(low_control)) / step)
    return least


def amplitude(set_point, current_limit, parallel_resistance):
    """Differential peak: the loop's set point, unless the tail runs out first."""
    if parallel_resistance <= 0 or current_limit <= 0 or set_point <= 0:
        raise ValueError("set point, current and resistance must be positive")
    return min(set_point, 4 / math.pi * current_limit * parallel_resistance)


def tail_current(peak, parallel_resistance):
    """Tail current of a complementary core for a differential peak; it commutates the whole tail."""
    if parallel_resistance <= 0 or peak <= 0:
        raise ValueError("peak and resistance must be positive")
    return math.pi * peak / (4 * parallel_resistance)


def phase_noise(offset, peak, slope, white_current, frequency_noises):
    """Single-sideband phase noise in dBc/Hz at an offset.

    white_current is the summed current noise across the tank near the carrier (A^2/Hz), half of
    which turns into phase noise over the tank's susceptance slope; frequency_noises are
    frequency-noise densities (Hz^2/Hz) at the offset, from low-frequency sources through their
    sensitivities.
    """
    if offset <= 0 or peak <= 0 or slope <= 0:
        raise ValueError("offset, peak and slope must be positive")
    voltage = white_current / (slope * 2 * math.pi * offset) ** 2
    spectrum = voltage / peak ** 2 + sum(frequency_noises) / (2 * offset ** 2)
    return 10 * math.log10(spectrum)


def thermal_current(conductance, temperature_c):
    return 4 * boltzmann * (temperature_c + 273.15) * conductance


def fundamental_capacitance(time, voltage, current, frequency):
    """Capacitance of the fundamental of a current against its voltage, over whole cycles."""
    time = np.asarray(time, dtype=float)
    span = time[-1] - time[0]
    cycles = span * frequency
    if len(time) < 100 or abs(cycles - round(cycles)) > 0.02 or round(cycles) < 1:
        raise ValueError(f"the run spans {cycles:.3f} cycles, not a whole number")
    omega = 2 * math.pi * frequency
    phasor = np.exp(-1j * omega * time)
    admittance = np.trapezoid(np.asarray(current) * phasor, time) / np.trapezoid(np.asarray(voltage) * phasor, time)
    return float(admittance.imag / omega)


def step_transfer(times, response, frequency, settled_fraction=0.1):
    """Transfer at a frequency from a response to a unit step at time 0, sampled after it.

    The response is taken as constant past the window at the mean of its last settled_fraction, so the
    transfer is that value plus j w times the transform of the response's departure from it.
    """
    times = np.asarray(times, dtype=float)
    response = np.asarray(response, dtype=float)
    if times.ndim != 1 or times.shape != response.shape or len(times) < 20 or not np.isfinite(response).all():
        raise ValueError("the step response must be a finite run of at least 20 points")
    if times[0] < 0 or np.any(np.diff(times) <= 0):
        raise ValueError("the step response's times must rise from the step")
    if frequency <= 0 or not 0 < settled_fraction <= 0.5:
        raise ValueError("the frequency must be positive and the settled fraction within (0, 0.5]")
    if frequency * times[-1] < 0.25:
        raise ValueError(f"a window of {times[-1]:.3g} s is too short for {frequency:.3g} Hz")

    omega = 2 * math.pi * frequency
    settled = float(np.mean(response[times >= times[-1] * (1 - settled_fraction)]))
    window = np.concatenate(([0.0], times))
    departure = np.concatenate(([response[0]], response)) - settled
    return settled + 1j * omega * np.trapezoid(departure * np.exp(-1j * omega * window), window)


def loop_margin(frequencies, response, gain, band=(0.5, 2.0)):
    """Least phase margin, in degrees, of a negative-feedback loop whose gain is -gain * response, over the
    frequencies where that gain's magnitude lies within band; the band stands for the uncertainty of gain."""
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != response.shape or len(frequencies) < 3:
        raise ValueError("frequencies and response must be one curve of at least three points")
    if not np.isfinite(frequencies).all() or not np.isfinite(response).all() or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must rise and every point must be finite")
    if gain <= 0 or not 0 < band[0] < 1 < band[1]:
        raise ValueError("the gain must be positive and the band must hold unity")
    loop = -gain * response
    magnitude = np.abs(loop)
    if magnitude[0] <= 1 or magnitude[-1] >= 1:
        raise ValueError("the loop's gain does not cross unity within the frequencies given")
    near = (magnitude >= band[0]) & (magnitude <= band[1])
    if not near.any():
        raise ValueError("no frequency given puts the loop's gain within the band")
    return float(np.min(180 + np.degrees(np.angle(loop[near]))))
