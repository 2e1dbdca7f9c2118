#!/usr/bin/env python3
import math
import os
import pathlib
import re
import subprocess
import sys

from scipy.optimize import brentq

import tank

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import envelope  # noqa: E402
DECKS = ROOT / "model" / "decks"
BIAS = [DECKS / "bias_block.spice"]
TAPS = [ROOT / "benches" / "taps.spice"] + BIAS
FIXED_BLOCK = [ROOT / "spice" / "divider_load.spice", DECKS / "fixed_block.spice"]

CARRIER = 2.44e9
OFFSET = 1e6
OFFSETS = (1e4, 1e5, 1e6, 1e7)
CONTROL_RANGE = (0.2, 1.6)
MID_CONTROL = 0.9

# the control's range, and each varactor group's own curve over the control less its tap, wide
# enough for every tap and the gate's largest swing; the group sweeps hold the control high so that
# no tap falls below 0.2 V, where a gate under its grounded source and drain would invert
GRID_START = 0.2
GRID_STEP = 0.05
GRID_POINTS = 29
GROUPS = 3
# each group's tap is swept this far either side of its level, at every control of the grid
LOCAL_SPAN = 0.45
LOCAL_STEP = 0.05
LOCAL_POINTS = 19
KVCO_CODES = (0, 15)
TRANSIENT_CASES = 2

# the tail's step response at the 2.44 GHz point, at tt only: the step comes after the hold (about 0.8 us
# after enable at tt) and is read over 500 ns against a run without it
NOISE_CORNER = "tt"
TAIL_LOOP_TERM = "tail and loop near the carrier through the whole circuit's step response"
RESPONSE_STEP = 250e-6
RESPONSE_AT = 1.0e-6
RESPONSE_WINDOW = 500e-9
RESPONSE_MAX_STEP = "16p"

# the core's gate bias settles within 60 ns of a drive; ten cycles are then read
SETTLE = 60e-9
SWING_CYCLES = 10

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise BenchError(f"{name} is not set; the model runs under signoff")
    return value


def inline_includes(path):
    # a fixture's own includes, made absolute, so that the deck runs from its folder
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not match.group(1).startswith("/"):
            line = f".include {ROOT / match.group(1)}"
        lines.append(line)
    return "\n".join(lines)


def balanced_loop(folder):
    """The loop block as configured, with its ota's detector input brought out as a port, so that a source
    in series can balance the ota at its operating point in .noise."""
    text = pathlib.Path(environment("SIGNOFF_NETLIST")).read_text()
    block = re.search(r"^\.subckt\s+vco_alc\s+([^\n]*)\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise BenchError("the configured netlist holds no vco_alc")
    body, count = re.subn(r"^(x\S+\s+vsteer\s+)det(\s+otatail\s)", r"\1detector_in\2", block.group(2),
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise BenchError(f"vco_alc has {count} ota inputs on det driving vsteer, not one")
    path = pathlib.Path(folder) / "loop_balanced.spice"
    path.write_text(f".subckt vco_alc_balanced {block.group(1).strip()} det detector_in\n{body}.ends\n")
    return path


def write_deck(folder, name, body, extra=()):
    """Writes one deck with the corner's header and the configured netlists into the run's folder."""
    left = re.search(r"@[A-Z_]+@", body)
    if left:
        raise BenchError(f"{name}.sp: {left.group(0)} was left unfilled")
    title, _, rest = body.partition("\n")
    deck = [title, f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    deck += [f".include {path}" for path in extra]
    deck.append(rest)
    (pathlib.Path(folder) / f"{name}.sp").write_text("\n".join(deck))
    for stale in pathlib.Path(folder).glob(f"{name}.txt"):
        stale.unlink()


def checked_log(folder, name, returncode):
    text = (pathlib.Path(folder) / f"{name}.log").read_text(errors="replace")
    if returncode != 0:
        raise BenchError(f"ngspice failed on {name}.sp, see {pathlib.Path(folder) / (name + '.log')}")
    for line in text.splitlines():
        if line.startswith("Error") or "aborted" in line:
            raise BenchError(f"{name}.sp: {line.strip()}")
    return text


def run_decks(folder, decks, extra=()):
    """Runs decks side by side, one ngspice process each; returns their logs by name."""
    running = []
    for name, body in decks.items():
        write_deck(folder, name, body, extra)
        log = open(pathlib.Path(folder) / f"{name}.log", "w")
        running.append((name, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                                    stderr=subprocess.STDOUT)))
    codes = {}
    for name, log, process in running:
        codes[name] = process.wait()
        log.close()
    return {name: checked_log(folder, name, code) for name, code in codes.items()}


def run_deck(folder, name, body, extra=()):
    """Runs one deck with the corner's header and the configured netlists; returns its log."""
    return run_decks(folder, {name: body}, extra)[name]


def read_records(path, expected):
    """Rows of a result file by their first word, each with its numbers; every kind must be there."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path} was not written")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        kind = words[0]
        if kind not in expected:
            raise BenchError(f"{path}: line {number} starts with '{kind}'")
        if len(words) != expected[kind] + 1:
            raise BenchError(f"{path}: line {number} holds {len(words) - 1} values, not {expected[kind]}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"{path}: line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}: line {number} holds a value that is not finite")
        records.setdefault(kind, []).append(values)
    missing = [kind for kind in expected if kind not in records]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)} line")
    return records


def figure(text, name):
    match = re.search(rf"^{name} = ({NUMBER})\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError(f"no {name} in the output")
    return float(match.group(1))


def swing_capacitance(path, frequency):
    """Differential capacitance from the fundamental of a driven swing and its current."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path} was not written")
    try:
        data = tank.np.loadtxt(path, ndmin=2)
    except ValueError:
        raise BenchError(f"{path} holds a line that is not three numbers") from None
    if data.shape[1] != 3 or len(data) < 100:
        raise BenchError(f"{path} does not hold a run of time, voltage and current")
    time, voltage, current = data.T
    return tank.fundamental_capacitance(time, voltage, current, frequency)


def by_offset(rows, what):
    """A noise density at each of the offsets, from rows of offset and density."""
    found = {}
    for offset, density in rows:
        match = [wanted for wanted in OFFSETS if abs(offset / wanted - 1) < 1e-6]
        if match:
            found[match[0]] = density
    missing = [offset for offset in OFFSETS if offset not in found]
    if missing:
        raise BenchError(f"{what} lacks the offsets {', '.join(f'{offset:g}' for offset in missing)} Hz")
    return found


class Tuning:
    """Small-signal capacitance, loss and gate coupling of the tuning network over code and control, with
    each varactor group's own capacitance over its tap's departure from its level at every control of the
    grid, its body biased as in the circuit."""

    def __init__(self, records):
        self.curves = {}
        for code, control, capacitance, conductance, *ratios in records["tune"]:
            self.curves.setdefault(int(round(code)), []).append((control, capacitance, conductance, *ratios))
        if sorted(self.curves) != list(range(16)):
            raise BenchError("the tuning grid does not hold every code")
        for code, points in self.curves.items():
            points.sort()
            if len(points) != GRID_POINTS:
                raise BenchError(f"code {code} has {len(points)} points, not {GRID_POINTS}")
        self.controls = self.column(0, 0)
        local = {}
        for group, control, delta, capacitance in records["group"]:
            index = int(round((control - GRID_START) / GRID_STEP))
            local.setdefault(int(round(group)), {}).setdefault(index, []).append((delta, capacitance))
        if sorted(local) != list(range(GROUPS)):
            raise BenchError("the group curves do not hold every varactor group")
        self.groups = {}
        for group, by_control in local.items():
            if sorted(by_control) != list(range(GRID_POINTS)):
                raise BenchError(f"group {group} has curves at {len(by_control)} controls, not {GRID_POINTS}")
            for index, points in by_control.items():
                if len(points) != LOCAL_POINTS:
                    raise BenchError(f"group {group} has {len(points)} points at one control, not {LOCAL_POINTS}")
                points.sort()
            self.groups[group] = [by_control[index] for index in range(GRID_POINTS)]

    def column(self, code, index):
        return [point[index] for point in self.curves[code]]

    def at(self, code, control, index):
        controls = self.column(code, 0)
        values = self.column(code, index)
        return float(tank.np.interp(control, controls, values))

    def swing_correction(self, group, index, gate, shift):
        """The group's capacitance at one control of the grid averaged over its gate's swing about its
        shifted tap, less its small-signal value at its level."""
        deltas = [point[0] for point in self.groups[group][index]]
        values = [point[1] for point in self.groups[group][index]]
        return tank.swing_average(deltas, values, shift, gate) - float(tank.np.interp(0.0, deltas, values))

    def capacitance(self, code, control, peak, shifts=(0.0,) * GROUPS):
        """Capacitance seen by the fundamental: each group's curve is averaged over its own gate swing, its
        coupling's share of half the differential peak; shifts move the groups' taps."""
        total = self.at(code, control, 1)
        place = float(tank.np.interp(control, self.controls, range(GRID_POINTS)))
        low = min(int(place), GRID_POINTS - 2)
        weight = place - low
        for group in range(GROUPS):
            gate = self.at(code, control, 3 + group) * peak / 2
            total += (1 - weight) * self.swing_correction(group, low, gate, shifts[group]) \
                + weight * self.swing_correction(group, low + 1, gate, shifts[group])
        return total

    def conductance(self, code, control):
        return self.at(code, control, 2)

    def group_slopes(self, code, control, peak, step=0.01):
        """Each group's swing-averaged capacitance change per volt of its well against its gate."""
        slopes = []
        for group in range(GROUPS):
            shifts = [step if index == group else 0.0 for index in range(GROUPS)]
            up = self.capacitance(code, control, peak, [-x for x in shifts])
            down = self.capacitance(code, control, peak, shifts)
            slopes.append((up - down) / (2 * step))
        return slopes


def modulation_response(slopes, gates):
    """kvco at a modulation frequency over its static value: each group's well moves with the control
    at once, while its gate follows by the complex share in gates, so the group keeps 1 - share of it."""
    total = sum(slopes)
    if not total < 0:
        raise ValueError("the groups' capacitance must fall with the control")
    return abs(sum(slope * (1 - gate) for slope, gate in zip(slopes, gates))) / abs(total)


def bus_geometry():
    """The tuning network's tank buses as drawn, from the layout script's constants."""
    sys.path.insert(0, str(ROOT / "layout"))
    try:
        import tune_buses
    except ImportError as error:
        raise BenchError(f"no bus geometry: {error}") from None
    return tune_buses


def bus_estimate():
    """Series loop inductance of the tuning network's tank buses, from the ports to the farthest unit, from
    the drawn geometry. Each branch off the trunk carries two units' current alone, at most 0.3 pF behind
    some 20 pH, a change of about 1e-3 in their capacitance, so the branches are left out."""
    buses = bus_geometry()
    return tank.bus_inductance(buses.TRUNK * 1e-6, buses.WIDTH * 1e-6, buses.THICKNESS * 1e-6, buses.SPACING * 1e-6)


# met5's least sheet resistance among the kit's extraction styles (Magic technology file, extract section:
# 29 mOhm per square typical, 21 to 36 at the corners); the least leaves the buses' own mode least damped
MET5_SHEET_LOW = 0.021


def bus_resistance_estimate():
    """Series loop resistance of the same trunk as bus_estimate, at d.c. and met5's least sheet resistance."""
    buses = bus_geometry()
    return tank.bus_resistance(buses.TRUNK * 1e-6, buses.WIDTH * 1e-6, MET5_SHEET_LOW)


def fill(body, values):
    for key, value in values.items():
        body = body.replace(key, str(value))
    return body


class Corner:
    """The corner the model runs at, and the folder its decks run in."""

    def __init__(self):
        self.name = environment("SIGNOFF_CORNER")
        self.folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
        self.supply = float(environment("SIGNOFF_VDD"))
        self.temperature = float(environment("SIGNOFF_TEMP"))
        self.qcoil = float(environment("SIGNOFF_QCOIL"))


def tuning_network(corner):
    """The tuning network's capacitance and loss over code and control, and the buses in series with it."""
    body = fill((DECKS / "tune.sp").read_text(), {
        "@POINTS@": GRID_POINTS, "@START@": GRID_START, "@STEP@": GRID_STEP, "@FREQUENCY@": CARRIER,
        "@LOCAL_POINTS@": LOCAL_POINTS, "@LOCAL_SPAN@": LOCAL_SPAN, "@LOCAL_STEP@": LOCAL_STEP})
    run_deck(corner.folder, "tune", body, extra=TAPS)
    tuning = Tuning(read_records(corner.folder / "tune.txt", {"taps": GROUPS, "tune": 4 + GROUPS, "group": 4}))
    bus = bus_estimate()
    print(f"model: tank buses of the tuning network, {bus * 1e12:.1f} pH and {bus_resistance_estimate() * 1e3:.0f} mOhm "
          "in series with it; the resistance adds under 1% to the tank's loss and the model leaves it out")
    return tuning, bus


def loop_set_point(corner):
    """The amplitude loop's set point, from the detector's own known-answer deck."""
    body = "\n".join(line for line in (ROOT / "benches" / "detector.sp").read_text().splitlines()
                     if not re.match(r"\.include\s+spice/", line, re.IGNORECASE))
    run_deck(corner.folder, "detector", body)
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "detector.py"), "detector.txt",
                           "--temp", str(corner.temperature)], cwd=corner.folder, capture_output=True, text=True)
    if post.returncode != 0:
        raise BenchError(f"detector: {post.stderr.strip()}")
    return figure(post.stdout, "balance_amplitude_v")


class FixedPart:
    """The tail's largest current and noise, and the core, loop and buffer's capacitance in oscillation, at the
    current that holds the set point across the tank's loss near the carrier."""

    def __init__(self, corner, tuning, bus, set_point):
        # operating point near the carrier, first with the fixed part left out
        coil_loss = tank.coil_admittance(CARRIER, corner.qcoil).real
        code = min(range(16), key=lambda c: abs(tank.oscillation_frequency(
            0.0, corner.qcoil, tuning=tuning.capacitance(c, MID_CONTROL, set_point), bus=bus) - CARRIER))
        resistance = 1 / (coil_loss + tuning.conductance(code, MID_CONTROL))

        # tail: the largest current it gives, and its noise at the current the set point needs, the loop's
        # devices included
        body = fill((DECKS / "tail_noise.sp").read_text(), {
            "@SUPPLY@": corner.supply, "@CURRENT@": tank.tail_current(set_point, resistance), "@DOUBLE@": 2 * CARRIER})
        run_deck(corner.folder, "tail_noise", body, extra=[ROOT / "spice" / "divider_load.spice", balanced_loop(corner.folder)])
        records = read_records(corner.folder / "tail_noise.txt", {"tail_largest": 1, "tail_balance": 1, "tail_current": 1,
                                                                  "tail_noise_offset": 2, "tail_noise_double": 1,
                                                                  "loop_response": 3})
        self.peak = tank.amplitude(set_point, records["tail_largest"][0][0], resistance)
        self.current = records["tail_current"][0][0]
        self.tail_offsets = by_offset(records["tail_noise_offset"], "the tail's noise")
        self.tail_double = records["tail_noise_double"][0][0]

        # the loop once held: the ota's input to the tail's current from the same deck, closed through the
        # tank and detector as half of a current-limited tank's 4 R / pi
        response = sorted(records["loop_response"])
        self.loop_frequencies = [row[0] for row in response]
        self.loop_response = [complex(row[1], row[2]) for row in response]
        self.loop_gain = 2 * resistance / math.pi
        self.hold_margin = tank.loop_margin(self.loop_frequencies, self.loop_response, self.loop_gain)

        # core, loop and buffer at that current, driven by the swing, so that the core's devices count as
        # they conduct over the cycle
        body = fill((DECKS / "fixed_swing.sp").read_text(), {
            "@CURRENTS@": f"{self.current:.6g}", "@FREQUENCY@": CARRIER,
            "@SETTLE_END@": f"{SETTLE + SWING_CYCLES / CARRIER:.6g}", "@SETTLE@": SETTLE, "@PEAK@": f"{self.peak:.6g}"})
        run_deck(corner.folder, "fixed_swing", body, extra=FIXED_BLOCK)
        self.capacitance = swing_capacitance(corner.folder / f"swing_{self.current:.6g}.txt", CARRIER)

    def held_loop(self, frequency):
        """The held loop's gain at a frequency, from the ac run and the tank's estimate."""
        logs = tank.np.log10(self.loop_frequencies)
        point = math.log10(frequency)
        if not logs[0] <= point <= logs[-1]:
            raise BenchError(f"{frequency:g} Hz lies outside the loop's ac run")
        response = complex(tank.np.interp(point, logs, [h.real for h in self.loop_response]),
                           tank.np.interp(point, logs, [h.imag for h in self.loop_response]))
        return -self.loop_gain * response


class Oscillator:
    """Frequency of the tank at a code and control: the coil against the fixed part and the tuning
    network behind its buses, each varactor group averaged over its own gate swing."""

    def __init__(self, corner, tuning, bus, fixed):
        self.qcoil = corner.qcoil
        self.tuning = tuning
        self.bus = bus
        self.fixed = fixed

    def frequency(self, code, control, extra=0.0, shifts=(0.0,) * GROUPS):
        return tank.oscillation_frequency(self.fixed.capacitance + extra, self.qcoil, bus=self.bus,
                                          tuning=self.tuning.capacitance(code, control, self.fixed.peak, shifts))

    def bands(self):
        """The least overlap of adjacent codes and the kvco ratio at the band's two ends."""
        bands = {c: (lambda control, c=c: self.frequency(c, control)) for c in range(16)}
        for code, control in ((15, 0.2), (15, 1.6), (0, 1.6), (0, 0.2)):
            print(f"model: code {code} at {control:g} V: {self.frequency(code, control) / 1e9:.4f} GHz")
        overlap = tank.overlap_percent(bands, *CONTROL_RANGE, MID_CONTROL)
        print(f"model: least overlap over codes 0 to 15, peak {self.fixed.peak:.3f} V, "
              f"fixed part {self.fixed.capacitance * 1e15:.1f} fF")

        # kvco over the control's range at the band's ends, on the swing-averaged curves
        controls = [CONTROL_RANGE[0] + GRID_STEP * index for index in range(GRID_POINTS)]
        ratios = []
        for c in KVCO_CODES:
            curve = [self.frequency(c, control) for control in controls]
            slopes = tank.np.diff(curve) / GRID_STEP
            ratios.append(tank.kvco_ratio(controls, curve))
            print(f"model: code {c} kvco from {slopes.min() / 1e6:.1f} to {slopes.max() / 1e6:.1f} MHz/V, "
                  f"ratio {ratios[-1]:.3f}")
        return overlap, max(ratios)

    def carrier_point(self):
        """The code nearest the carrier at mid control, and the control that puts it there."""
        code = min(range(16), key=lambda c: abs(self.frequency(c, MID_CONTROL) - CARRIER))
        low, high = (self.frequency(code, control) - CARRIER for control in CONTROL_RANGE)
        control = brentq(lambda v: self.frequency(code, v) - CARRIER, *CONTROL_RANGE) if low < 0 < high else MID_CONTROL
        return code, control


def modulation(corner, oscillator, code, control):
    """kvco against modulation frequency at the operating point, through each group's gate feed."""
    body = fill((DECKS / "tune_modulation.sp").read_text(), {"@CODE@": code, "@OPERATING_CONTROL@": f"{control:.4f}"})
    run_deck(corner.folder, "tune_modulation", body, extra=BIAS)
    rows = read_records(corner.folder / "tune_modulation.txt", {"modulation": 7})["modulation"]
    group_slopes = oscillator.tuning.group_slopes(code, control, oscillator.fixed.peak)
    response = [(row[0], modulation_response(group_slopes, [complex(row[1 + 2 * g], row[2 + 2 * g]) for g in range(GROUPS)]))
                for row in rows]
    if response[0][1] < 0.99:
        raise BenchError(f"the gates follow the control at {response[0][0]:.3g} Hz, where the feeds should hold them")
    print(f"model: kvco at {response[-1][0] / 1e6:.0f} MHz of modulation is {response[-1][1]:.3f} of its static value")
    return response


def tail_response(corner, fixed):
    """The frequency's response to a step of current drawn out of the tail, from the whole circuit at the
    2.44 GHz point after the hold, against a run without the step; its transfer at each offset."""
    values = {"@QCOIL@": f"{corner.qcoil:g}", "@CARRIER@": (ROOT / "benches" / "carrier.spice").read_text(),
              "@FIXTURE@": inline_includes(ROOT / "benches" / "fixture.spice"),
              "@BITS@": (ROOT / "benches" / "bits.spice").read_text(),
              "@CONTROL@": (ROOT / "benches" / "control.spice").read_text(),
              "@T_STEP@": f"{RESPONSE_AT:.6g}", "@T_RISE@": f"{RESPONSE_AT + 100e-12:.6g}",
              "@T_END@": f"{RESPONSE_AT + RESPONSE_WINDOW:.6g}", "@MAX_STEP@": RESPONSE_MAX_STEP}
    template = (DECKS / "tail_response.sp").read_text()
    run_decks(corner.folder, {name: fill(template, {**values, "@NAME@": name, "@STEP@": f"{step:g}"})
                              for name, step in (("response_base", 0.0), ("response_step", RESPONSE_STEP))})
    runs = []
    for name in ("response_base", "response_step"):
        held = read_records(corner.folder / f"{name}.txt", {"held": 1})["held"][0][0]
        if held > 0.1 * corner.supply:
            raise BenchError(f"{name}: the hold had not come by the step ({held:.3g} V on its track line)")
        runs.append(envelope.cycle_frequencies(*envelope.read_wrdata(corner.folder / f"{name}_run.txt")))
    (times, base), (_, stepped) = runs
    cycles = min(len(base), len(stepped))
    after = times[:cycles] > RESPONSE_AT
    response = (stepped[:cycles] - base[:cycles])[after] / RESPONSE_STEP
    window = times[:cycles][after] - RESPONSE_AT

    # an offset whose period exceeds four windows lies beyond the run; there the response is the plateau
    # before the trim acts over one plus the held loop's gain from its ac run
    early = response[(window > 5e-9) & (window < 100e-9)]
    if len(early) < 20:
        raise BenchError(f"{len(early)} cycles of the step response from 5 to 100 ns, fewer than 20")
    plateau = float(tank.np.mean(early))
    transfer = {offset: abs(tank.step_transfer(window, response, offset)) if offset * RESPONSE_WINDOW >= 0.25
                else abs(plateau / (1 + fixed.held_loop(offset))) for offset in OFFSETS}
    print(f"model: tail step response {plateau * 1e-3 / 1e6:.2f} MHz/mA from 5 to 100 ns, "
          + ", ".join(f"{transfer[offset] * 1e-3 / 1e6:.3g} at {offset:g} Hz" for offset in OFFSETS))
    return transfer


def phase_noise(corner, oscillator, code, control, transfer):
    """Phase noise at each offset: white current noise across the tank, the frequency noise of the varactor
    taps through their kvco, and the tail's noise with the loop's through the whole circuit's transfer."""
    fixed = oscillator.fixed
    carrier = oscillator.frequency(code, control)
    tuning_capacitance = oscillator.tuning.capacitance(code, control, fixed.peak)
    step = 0.02
    kvco = (oscillator.frequency(code, min(control + step, CONTROL_RANGE[1]))
            - oscillator.frequency(code, max(control - step, CONTROL_RANGE[0]))) \
        / (min(control + step, CONTROL_RANGE[1]) - max(control - step, CONTROL_RANGE[0]))

    # core, loop and buffer's noise at the operating current, small signal at their bias
    body = fill((DECKS / "fixed.sp").read_text(), {"@CURRENT@": f"{fixed.current:.6g}", "@FREQUENCY@": CARRIER})
    run_deck(corner.folder, "fixed", body, extra=FIXED_BLOCK)
    records = read_records(corner.folder / "fixed.txt", {"fixed_y": 1, "fixed_noise": 1})
    fixed_noise = records["fixed_noise"][0][0] * records["fixed_y"][0][0] ** 2

    # tuning network's noise at that point
    body = fill((DECKS / "tune_noise.sp").read_text(),
                {"@CODE@": code, "@OPERATING_CONTROL@": f"{control:.4f}", "@FREQUENCY@": CARRIER})
    run_deck(corner.folder, "tune_noise", body, extra=BIAS)
    records = read_records(corner.folder / "tune_noise.txt",
                           {"tune_tank_y": 1, "tune_tank_noise": 1, "gate_noise_single": 3, "gate_noise_pair": 3})
    tune_noise = records["tune_tank_noise"][0][0] * records["tune_tank_y"][0][0] ** 2

    # a group's gates share their tap's noise and each has its feed's own, so the frequency moves by
    # k (tap + (feed p + feed n) / 2): k^2 (single - pair / 4), with pair = 2 feed
    gate_noises = []
    for group in range(GROUPS):
        single, pair = (by_offset([row[1:] for row in records[kind] if round(row[0]) == group], f"group {group}'s {kind}")
                        for kind in ("gate_noise_single", "gate_noise_pair"))
        gate_noises.append({offset: single[offset] - pair[offset] / 4 for offset in OFFSETS})

    # each group's kvco, through its gate: the frequency's change with its tap
    step = 0.01
    group_kvco = []
    for group in range(GROUPS):
        shifts = [step if index == group else 0.0 for index in range(GROUPS)]
        group_kvco.append((oscillator.frequency(code, control, shifts=shifts)
                           - oscillator.frequency(code, control, shifts=[-x for x in shifts])) / (2 * step))

    # white noise across the tank, the tail's noise at twice the carrier commutated by the core
    terms = {
        "coil": tank.thermal_current(tank.coil_admittance(carrier, corner.qcoil).real, corner.temperature),
        "tuning network": tune_noise,
        "core, loop and buffer": fixed_noise,
        "tail at twice the carrier": (2 / math.pi) ** 2 * fixed.tail_double,
    }

    def frequency_terms(offset):
        return {
            "varactor taps and feeds through each group's kvco": sum(k ** 2 * noises[offset] for k, noises in zip(group_kvco, gate_noises)),
            TAIL_LOOP_TERM: transfer[offset] ** 2 * fixed.tail_offsets[offset],
        }

    slope = tank.susceptance_slope(carrier, fixed.capacitance, corner.qcoil, tuning=tuning_capacitance, bus=oscillator.bus)
    spectrum = {offset: tank.phase_noise(offset, fixed.peak, slope, sum(terms.values()), frequency_terms(offset).values())
                for offset in OFFSETS}
    for name, value in terms.items():
        print(f"model: {name}: {value:.3g} A^2/Hz, alone {tank.phase_noise(OFFSET, fixed.peak, slope, value, []):.1f} dBc/Hz")
    for name, value in frequency_terms(OFFSET).items():
        print(f"model: {name}: {value:.3g} Hz^2/Hz, alone {10 * math.log10(value / (2 * OFFSET ** 2)):.1f} dBc/Hz")
    print(f"model: group kvco " + ", ".join(f"{k / 1e6:.1f}" for k in group_kvco) + " MHz/V")
    print(f"model: code {code} at {control:.3f} V, {carrier / 1e9:.4f} GHz, kvco {kvco / 1e6:.1f} MHz/V, tail noise "
          f"{math.sqrt(fixed.tail_offsets[OFFSET]) * 1e9:.3f} nA/rtHz at {OFFSET / 1e6:g} MHz")
    tail_loop = frequency_terms(OFFSET)[TAIL_LOOP_TERM]
    return spectrum, 10 * math.log10(tail_loop / (2 * OFFSET ** 2))


def write_curves(folder, oscillator, response, spectrum):
    """Curves for the datasheet's plots."""
    with open(folder / "model_curves.txt", "w") as curves:
        curves.write("code control f_hz\n")
        for c in range(16):
            for step_index in range(15):
                v = round(CONTROL_RANGE[0] + 0.1 * step_index, 1)
                curves.write(f"{c} {v:.1f} {oscillator.frequency(c, v):.6e}\n")
        curves.write("modulation_hz kvco_share\n")
        for frequency_hz, share in response:
            curves.write(f"{frequency_hz:.4e} {share:.5f}\n")
        if spectrum:
            curves.write("offset_hz pn_dbc\n")
            for offset, value in spectrum.items():
                curves.write(f"{offset:.0e} {value:.2f}\n")


def transient_error(corner, oscillator):
    """The model's largest error against the whole circuit's transients at the same corner and q, at the band's
    two ends: code 15 at 0.2 V and code 0 at 1.6 V; the other two corners of the plan were dropped to save CI
    time."""
    body = fill((DECKS / "transient.sp").read_text(), {
        "@QCOIL@": f"{corner.qcoil:g}", "@FIXTURE@": inline_includes(ROOT / "benches" / "fixture.spice"),
        "@BITS@": (ROOT / "benches" / "bits.spice").read_text(),
        "@CONTROL@": (ROOT / "benches" / "control.spice").read_text(),
        "@TANK_MODE@": (ROOT / "benches" / "tank_mode.spice").read_text()})
    run_deck(corner.folder, "transient", body)
    rows = read_records(corner.folder / "transient.txt", {"transient": 3})["transient"]
    if len(rows) != TRANSIENT_CASES:
        raise BenchError(f"{TRANSIENT_CASES - len(rows)} transient cases did not oscillate in the tank mode through "
                         "20 cycles")
    errors = []
    for code, control, measured in rows:
        modelled = oscillator.frequency(int(round(code)), control)
        errors.append(100 * abs(modelled / measured - 1))
        print(f"model: code {int(round(code))} at {control:g} V: {modelled / 1e9:.4f} GHz against {measured / 1e9:.4f} GHz")
    return max(errors)


def main(arguments):
    bands_only = "--bands" in arguments
    unknown = [argument for argument in arguments if argument != "--bands"]
    if unknown:
        raise BenchError(f"unknown arguments {' '.join(unknown)}; only --bands, the overlap without noise or transients")
    corner = Corner()

    tuning, bus = tuning_network(corner)
    set_point = loop_set_point(corner)
    fixed = FixedPart(corner, tuning, bus, set_point)
    oscillator = Oscillator(corner, tuning, bus, fixed)
    overlap, kvco_ratio = oscillator.bands()
    if bands_only:
        print(f"overlap_pct = {overlap:.6g}")
        print(f"amplitude_v = {fixed.peak:.6g}")
        print(f"kvco_ratio = {kvco_ratio:.6g}")
        print(f"bus_inductance_ph = {bus * 1e12:.6g}")
        return

    # phase noise is stated at the typical corner alone, and its whole-circuit response runs there alone
    code, control = oscillator.carrier_point()
    response = modulation(corner, oscillator, code, control)
    spectrum = None
    if corner.name == NOISE_CORNER:
        spectrum, tail_loop = phase_noise(corner, oscillator, code, control, tail_response(corner, fixed))
    else:
        print(f"model: phase noise is estimated at {NOISE_CORNER} alone")
    write_curves(corner.folder, oscillator, response, spectrum)
    f_err = transient_error(corner, oscillator)

    print(f"overlap_pct = {overlap:.6g}")
    print(f"kvco_ratio = {kvco_ratio:.6g}")
    print(f"bus_inductance_ph = {bus * 1e12:.6g}")
    print(f"kvco_modulation_ratio = {response[-1][1]:.6g}")
    print(f"hold_loop_margin_deg = {fixed.hold_margin:.6g}")
    if spectrum:
        print(f"pn_dbc = {spectrum[OFFSET]:.6g}")
        print(f"pn_tail_loop_dbc = {tail_loop:.6g}")
    print(f"f_err_pct = {f_err:.6g}")
    print(f"amplitude_v = {fixed.peak:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
