import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import coil
import coil_netlist

um = 1e-6
nH = 1e-9

# sample P10 of Table 3.1 in Tsui Chiu, "Integrated On-Chip Inductors for
# Radio Frequency CMOS Circuits" (2003), on its 0.94 um M3, measured at 5 nH
# below 1 GHz
P10 = dict(outer_side=212 * um, width=10 * um, spacing=2 * um, thickness=0.94 * um, turns=4.5)
P10_MEASURED = 5 * nH

# Jenei's expression sits about 5% under the segment-by-segment Greenhouse sum
# that sized P10, and the measured figure also carries the exit line, so the
# band is 10%. Swapped width and spacing already land 15% high.
P10_TOLERANCE = 0.10


def p10_error(**changes):
    return coil.jenei_inductance(**{**P10, **changes}) / P10_MEASURED - 1


def test_p10_against_measurement():
    assert abs(p10_error()) < P10_TOLERANCE


@pytest.mark.parametrize("mistake", [
    dict(width=2 * um, spacing=10 * um),
    dict(thickness=0.94e-3),
    dict(outer_side=212.0, width=10.0, spacing=2.0, thickness=0.94),
])
def test_p10_band_catches_mistakes(mistake):
    assert abs(p10_error(**mistake)) > P10_TOLERANCE


def test_p10_band_catches_factor_of_two():
    inductance = coil.jenei_inductance(**P10)
    for wrong in (2 * inductance, inductance / 2):
        assert abs(wrong / P10_MEASURED - 1) > P10_TOLERANCE


def test_budget_coil():
    inductance = coil.jenei_inductance(thickness=coil.met5_thickness, **coil.tank_coil)
    assert inductance == pytest.approx(2.0 * nH, rel=0.05)


@pytest.mark.parametrize("changes", [
    dict(turns=0),
    dict(turns=-2.5),
    dict(turns=math.nan),
    dict(width=250 * um),
    dict(width=45 * um),
    dict(spacing=0),
    dict(outer_side=-200 * um),
])
def test_garbled_input(changes):
    with pytest.raises(ValueError):
        coil.jenei_inductance(**{**coil.tank_coil, "thickness": coil.met5_thickness, **changes})


def test_netlist_is_current(tmp_path):
    fresh = tmp_path / "coil.spice"
    coil_netlist.write(fresh)
    assert fresh.read_text() == (ROOT / "spice" / "coil.spice").read_text()


@pytest.mark.parametrize("qcoil", coil_netlist.solved_qcoil)
def test_model_q(qcoil):
    values = coil_netlist.physical_values()
    offset, slope = coil_netlist.kloss_line(values)
    kloss = offset + slope / qcoil

    def quality(frequency):
        return coil_netlist.quality(frequency, kloss, values)

    assert quality(coil_netlist.operating_frequency) == pytest.approx(qcoil, rel=0.02)
    assert quality(6e9) < quality(4e9) < quality(coil_netlist.operating_frequency)
