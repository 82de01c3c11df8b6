import numpy as np
import pytest

from model import noise

REF_HZ = 2e6
FILTER = {"r2": 230e3, "c1": 46e-12, "c2": 1.0e-12, "r3": 130e3, "c3": 1.0e-12}


@pytest.mark.parametrize("sigma", [1e-12, 40e-12])
def test_white_timing_record_gives_its_rms(sigma):
    record = np.random.default_rng(3).normal(0.0, sigma, 1 << 16)
    freq, density = noise.timing_density(record, REF_HZ)
    # the band reaches the record's Nyquist frequency, so it holds all but the lowest 0.1% of the variance
    assert noise.jitter(freq, density) == pytest.approx(sigma * np.sqrt(0.999), rel=0.03)
    assert np.median(density) == pytest.approx(2 * sigma ** 2 / REF_HZ, rel=0.1)


def test_phase_noise_of_a_known_timing_density():
    f_lo = 27.12e6
    sigma = 100e-12
    freq = np.geomspace(*noise.BAND, 301)
    density = np.full(len(freq), sigma ** 2 / (noise.BAND[1] - noise.BAND[0]))
    assert noise.jitter(freq, density) == pytest.approx(sigma, rel=1e-3)
    # both sidebands of L(f) add up to the phase variance (2 pi f_lo sigma)^2
    sideband = 10 ** (noise.lo_phase_noise_dbc(density, f_lo) / 10)
    assert 2 * noise.integrate(freq, sideband) == pytest.approx((2 * np.pi * f_lo * sigma) ** 2, rel=1e-3)


@pytest.mark.parametrize("current, window", [(100e-6, 50e-12), (20e-6, 200e-12)])
def test_edge_timing_of_white_current_noise_against_a_simulated_edge(current, window):
    white = 4e-24
    dt = window / 50
    edges = 1 << 14
    rng = np.random.default_rng(5)
    # a one-sided density S has variance S / (2 dt) in samples dt apart
    samples = rng.normal(0.0, np.sqrt(white / (2 * dt)), (edges, 50))
    record = samples.sum(axis=1) * dt / current
    assert np.std(record) == pytest.approx(np.sqrt(white * window / 2) / current, rel=0.03)

    freq = np.geomspace(1e2, 1e9, 36)
    timing = noise.edge_timing(freq, np.full(len(freq), white), current, window, REF_HZ)
    measured_freq, measured = noise.timing_density(record, REF_HZ)
    assert noise.jitter(freq, timing) == pytest.approx(noise.jitter(measured_freq, measured), rel=0.04)


def test_edge_timing_of_slow_current_noise_takes_the_window_squared():
    freq = np.geomspace(1e2, 1e9, 36)
    white = 1e-24
    density = white * (1 + (1e5 / freq) ** 2)
    current, window = 50e-6, 100e-12
    timing = noise.edge_timing(freq, density, current, window, REF_HZ)
    slow = (density - white) * window ** 2 / current ** 2
    assert timing == pytest.approx(white * window / (current ** 2 * REF_HZ) + slow, rel=1e-9)
    # a window twice as long doubles the white part and quadruples the slow part
    longer = noise.edge_timing(freq, density, current, 2 * window, REF_HZ)
    assert longer[0] / timing[0] == pytest.approx(4.0, rel=0.01)
    assert longer[-1] / timing[-1] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("current, window", [(0.0, 50e-12), (-1e-6, 50e-12), (1e-6, 0.0), (1e-6, 1e-6)])
def test_edge_timing_refuses_a_bad_edge(current, window):
    with pytest.raises(ValueError):
        noise.edge_timing([1e3, 1e6], [1e-24, 1e-24], current, window, REF_HZ)


def test_edge_groups_are_summed_apart():
    point = {"density_a2_per_hz": [1e-24] * 3, "current_a": 1e-4, "window_s": 1e-10}
    edges = {"hz": [1e2, 1e5, 1e9], "points": [point | {"group": "detector"}, point | {"group": "detector"},
                                                point | {"group": "retimer"}]}
    _, detector = noise.edge_group_timing(edges, "detector", REF_HZ)
    _, retimer = noise.edge_group_timing(edges, "retimer", REF_HZ)
    assert detector == pytest.approx(2 * retimer, rel=1e-9)
    assert np.all(retimer > 0)
    with pytest.raises(ValueError):
        noise.edge_group_timing(edges, "pump", REF_HZ)


def test_reference_timing_passes_the_loop_at_unit_gain():
    f_vco = 54.24e6
    transfer = noise.Transfer(6.4e-6, 1.0, 11e6, f_vco / REF_HZ, FILTER, f_vco)
    low, high = transfer.reference(np.array([1e3, 5e6]))
    assert low == pytest.approx(1.0, abs=0.02)
    assert high < 0.1


# the band in which the pump's and the dac's noise scales as their cells and mirrors do
CELLS_BAND_HZ = 1e5


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    from benches.logic import make_corner
    return make_corner("typical", tmp_path_factory.mktemp("corner"))


def test_pump_noise_scales_with_the_code_as_its_current_does(typical, tmp_path):
    from model import params
    runs = [params.pump_noise_codes(typical, tmp_path / "first", [16, 32]),
            params.pump_noise_codes(typical, tmp_path / "second", [32, 16])]
    for hz, found in runs:
        assert len(hz) > 30
        for name in ("up", "down", "dac"):
            ratio = found[16][f"{name}_a"] / found[32][f"{name}_a"]
            assert ratio == pytest.approx(0.5, abs=0.03)
            # the cells' own noise adds as the cells do, and the shared mirror's noise scales with their gain
            density = np.asarray(found[16][name]) / np.asarray(found[32][name])
            cells = np.asarray(hz) <= CELLS_BAND_HZ
            assert np.all(density[cells] > 0.9 * ratio ** 2) and np.all(density[cells] < 1.1 * ratio)
            # above it the dac's ratio wanders (0.21 at 400 kHz, 0.77 at 1 GHz at typical), and from 100 MHz up its
            # on switch (xs4o) and cascode (xs4c), which do not scale with the code, reach out through zs4
            assert np.all(density > 0) and np.all(density < 1)
    for code in (16, 32):
        for name in ("up", "down", "dac"):
            assert runs[0][1][code][name] == pytest.approx(runs[1][1][code][name], rel=1e-3)


def test_pump_noise_needs_codes_it_can_set(tmp_path):
    from model import params
    corner = {"vdd": 1.8, "name": "nokit"}
    for codes in ([], [0], [64], [16, 16]):
        with pytest.raises(params.MeasureError):
            params.pump_noise_codes(corner, tmp_path, codes)
