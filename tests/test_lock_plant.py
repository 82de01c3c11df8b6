import math

import pytest

from model import params
from sim.measure import MeasureError

VOLTS = [0.75, 0.80, 0.85, 0.90, 0.95]
HZ = [52.6e6, 53.1e6, 53.7e6, 54.3e6, 54.9e6]


def test_band_surface_gives_back_its_points():
    surface = params.band_surface(1, 18, VOLTS, HZ)
    for volts, hz in zip(VOLTS, HZ):
        assert params.vco_frequency(surface, 1, 18, volts) == pytest.approx(hz, rel=1e-12)
    assert params.vco_frequency(surface, 1, 18, 0.825) == pytest.approx(0.5 * (HZ[1] + HZ[2]), rel=1e-12)


def test_band_surface_leaves_other_bands_unknown():
    surface = params.band_surface(1, 18, VOLTS, HZ)
    assert math.isnan(params.vco_frequency(surface, 1, 17, 0.85))
    assert math.isnan(params.vco_frequency(surface, 2, 18, 0.85))


@pytest.mark.parametrize("volts, hz", [
    (VOLTS[:3], HZ[:3]),
    (VOLTS, HZ[:4]),
    (list(reversed(VOLTS)), HZ),
    (VOLTS, HZ[:4] + [math.nan]),
])
def test_band_surface_refuses_short_or_garbled_curves(volts, hz):
    with pytest.raises(MeasureError):
        params.band_surface(1, 18, volts, hz)
