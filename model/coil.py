import math

mu0 = 4e-7 * math.pi
eps0 = 8.8541878128e-12
eps_oxide = 3.9
eps_silicon = 11.7

met5_sheet = 0.0285
met5_thickness = 1.26e-6

# 3 um is an effective height. met5 sits 5.37 um above the substrate, and the
# thinner figure folds the fringe field of a 10 um line into the plate formula.
met5_oxide = 3.0e-6

# the kit's extraction figure for met5 over met4, 68.33 aF/um2
met4_met5_capacitance = 68.33e-18 / 1e-12

# assumed low-resistivity p-type bulk, 10 ohm cm
substrate_resistivity = 0.1

# tank coil on met5, in metres
tank_coil = dict(outer_side=200e-6, width=10.5e-6, spacing=2e-6, turns=2.5)


def check_length(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive length, got {value!r}")


def check_spiral(outer_side, width, spacing, turns):
    check_length("outer_side", outer_side)
    check_length("width", width)
    check_length("spacing", spacing)
    if not (math.isfinite(turns) and turns >= 1):
        raise ValueError(f"turns must be at least 1, got {turns!r}")
    if innermost_segment(outer_side, width, spacing, turns) <= width:
        raise ValueError("the turns do not fit inside the outer side")


def innermost_segment(outer_side, width, spacing, turns):
    return outer_side - width - (2 * turns - 1) * (width + spacing)


def spiral_length(outer_side, width, spacing, turns):
    """Centre-line length of a square spiral of 4N segments, in metres."""
    check_spiral(outer_side, width, spacing, turns)

    # the first segment and the pair after it run the full centre-line side,
    # and every later pair is one pitch shorter
    return 4 * turns * (outer_side - width) - (2 * turns - 1) ** 2 * (width + spacing)


def jenei_inductance(outer_side, width, spacing, thickness, turns):
    """Low-frequency inductance of a square spiral in henries, all lengths in metres.

    S. Jenei, B. Nauwelaers, S. Decoutere, "Physics-based closed-form
    inductance expression for compact modeling of integrated spiral
    inductors", IEEE JSSC 37 (2002).
    """
    check_length("thickness", thickness)
    length = spiral_length(outer_side, width, spacing, turns)
    pitch = width + spacing
    whole = math.floor(turns)

    # self inductance of the 4N straight segments of length/4N, summed, gives
    # ln(length/(N(w+t))) + 1/2 - ln 2. Tsui Chiu's thesis (section 1.5.3,
    # eq. 1.12) prints the logarithm without the N, which is taken as a
    # transcription slip.
    self_term = math.log(length / (turns * (width + thickness))) - 0.2

    # opposite sides, about a side apart, each couple by -(ln(1 + sqrt 2) + 1 - sqrt 2)
    # = -0.467 of a side's length, so 0.47 N is used where the thesis prints 0.447
    opposite_sides = 0.47 * turns

    # parallel segments on one side, at their mean distance d+
    if turns == 1:
        same_side = 0.0
    else:
        mean_distance = pitch * (3 * turns - 2 * whole - 1) * (whole + 1) / (3 * (2 * turns - whole - 1))
        ratio = length / (4 * turns * mean_distance)
        same_side = (turns - 1) * (math.log(ratio + math.sqrt(1 + ratio ** 2))
                                   - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)

    return mu0 / (2 * math.pi) * length * (self_term - opposite_sides + same_side)


def dc_resistance(outer_side, width, spacing, turns, sheet=met5_sheet):
    return sheet * spiral_length(outer_side, width, spacing, turns) / width


def metal_area(outer_side, width, spacing, turns):
    return spiral_length(outer_side, width, spacing, turns) * width


def oxide_capacitance(outer_side, width, spacing, turns, oxide=met5_oxide):
    """Oxide capacitance at each end, half the spiral's plate."""
    return eps_oxide * eps0 * metal_area(outer_side, width, spacing, turns) / 2 / oxide


def underpass_capacitance(width, turns):
    """Overlap of a met4 underpass, as wide as the line, with every whole turn it crosses."""
    return math.floor(turns) * width ** 2 * met4_met5_capacitance


def substrate_branch(outer_side, width, spacing, turns, resistivity=substrate_resistivity):
    """Substrate resistance and capacitance at each end, (ohms, farads)."""
    area = metal_area(outer_side, width, spacing, turns) / 2

    # spreading resistance of a disc of the same area on a half-space
    radius = math.sqrt(area / math.pi)
    resistance = resistivity / (4 * radius)

    # conduction and displacement currents share one field pattern
    capacitance = eps_silicon * eps0 * resistivity / resistance
    return resistance, capacitance
