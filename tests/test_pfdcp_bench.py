import pytest

from benches import pfdcp
from sim import pfdcp_runs, spice


def test_probe_plan_holds_each_group_in_order():
    plan = pfdcp.probe_plan(-1000.0)
    words = [word for _, word in plan]
    assert words == [0] * (pfdcp_runs.SETTLE + 2) + [16, 0, 0, 31, 31, 31, 16, 0, 0, -32, -32, -32, 16]
    memory = [offset for offset, word in plan if word == 16]
    assert memory == pytest.approx([-1000.0 + pfdcp.T_CLK * 1e12] * 3)
    assert all(offset == -1000.0 for offset, word in plan if word != 16)


def test_a_long_pulse_is_held_at_its_edges_and_a_short_one_whole():
    delays = (0.9e-9, 1.9e-9, 4.9e-9, 20e-9, 57e-9)
    settle = pfdcp_runs.SETTLE
    plan = [(0.0, 0)] * (settle + 1) + [(pfdcp.T_CLK * 1e12, 16)]
    edge = pfdcp_runs.fb_edge(settle + 1)
    spans = pfdcp_runs.sweep_windows(plan, delays, cycles=[], long_cycles=[settle + 1])
    pulse = [span for span in spans if span[1] < edge + 10e-9]
    assert len(pulse) == 3
    assert min(start for start, _ in pulse) == pytest.approx(edge - pfdcp.T_CLK - pfdcp_runs.EDGE_BEFORE)
    assert not any(start < edge - 5e-9 < stop for start, stop in pulse)
    short = pfdcp_runs.sweep_windows(plan[:settle + 1], delays)
    assert len(short) == 1 and short[0][1] - short[0][0] < 8e-9


def test_pwl_refuses_points_that_print_at_one_time():
    assert pfdcp_runs.pwl([(0, 0), (9.131311e-6, 0), (9.131312e-6, 1)]).startswith("pwl(0.000000e+00 0 9.131311e-06 0")
    with pytest.raises(spice.SimulationError):
        pfdcp_runs.pwl([(0, 0), (10.131311e-6, 0), (10.131312e-6, 1)])
    assert "1.0131312000e-05 1" in pfdcp_runs.pwl([(0, 0), (10.131311e-6, 0), (10.131312e-6, 1)], 10)
