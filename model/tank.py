import math

import numpy as np
from scipy.optimize import brentq

import coil_netlist

boltzmann = 1.380649e-23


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
    controls = np.asarray(controls, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    if controls.ndim != 1 or controls.shape != capacitances.shape or len(controls) < 2:
        raise ValueError("controls and capacitances must be one curve of at least two points")
    if np.any(np.diff(controls) <= 0):
        raise ValueError("controls must rise")
    if gate_amplitude < 0:
        raise ValueError("the gate's swing must not be negative")
    if control - gate_amplitude < controls[0] - 1e-9 or control + gate_amplitude > controls[-1] + 1e-9:
        raise ValueError(f"control {control} V with a {gate_amplitude} V swing leaves the curve's range")

    theta = (np.arange(points) + 0.5) * math.pi / points
    weight = np.sin(theta) ** 2
    curve = np.interp(control - gate_amplitude * np.cos(theta), controls, capacitances)
    return float(np.sum(curve * weight) / np.sum(weight))


def oscillation_frequency(capacitance, qcoil, coil=coil_admittance, low=1.0e9, high=4.0e9):
    """Frequency where the coil resonates with the circuit's differential capacitance."""
    if not capacitance > 0:
        raise ValueError(f"capacitance {capacitance} F is not positive")

    def susceptance(frequency):
        return coil(frequency, qcoil).imag + 2 * math.pi * frequency * capacitance

    return brentq(susceptance, low, high, xtol=1.0)


def susceptance_slope(frequency, capacitance, qcoil, coil=coil_admittance):
    """d Im(Y) / d omega of the whole tank at its resonance; 2 C for an ideal LC."""
    step = frequency * 1e-4

    def susceptance(f):
        return coil(f, qcoil).imag + 2 * math.pi * f * capacitance

    return (susceptance(frequency + step) - susceptance(frequency - step)) / (2 * 2 * math.pi * step)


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
