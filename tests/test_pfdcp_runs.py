import numpy as np
import pytest

from model import params
from sim import pfdcp_runs
from sim.measure import MeasureError

ICP = 6.2e-6


def sweep(offsets_ps, slope=0.85 * ICP, zero_ps=350.0):
    """A finished sweep's record with a settled cycle first and a straight charge line through zero_ps."""
    settle = pfdcp_runs.SETTLE
    offsets = np.array([0.0] * settle + [x * 1e-12 for x in offsets_ps])
    charges = slope * (offsets - zero_ps * 1e-12)
    charges[:settle] = np.nan
    return {"offsets": offsets, "cycle_charges": charges}


def forward_offsets(shift=0):
    return [x + shift for x in pfdcp_runs.OFFSETS_PS]


def test_gain_and_zero_of_a_known_line_in_either_order():
    offsets = forward_offsets()
    for order in (offsets, offsets[::-1]):
        found = pfdcp_runs.small_phase_gain(sweep(order), ICP)
        assert found["gain"] == pytest.approx(0.85, rel=1e-9)
        assert found["centre"] == pytest.approx(350e-12, abs=1e-15)
        assert found["monotonic"]
        assert list(found["offsets"]) == sorted(found["offsets"])
    forward = pfdcp_runs.small_phase_gain(sweep(offsets), ICP)["cycles"]
    reverse = pfdcp_runs.small_phase_gain(sweep(offsets[::-1]), ICP)["cycles"]
    count = len(pfdcp_runs.OFFSETS_PS)
    assert [pfdcp_runs.SETTLE + count - 1 - (m - pfdcp_runs.SETTLE) for m in reverse][::-1] == forward


def test_a_falling_line_reads_a_negative_gain_and_doubling_doubles_it():
    offsets = forward_offsets()
    assert pfdcp_runs.small_phase_gain(sweep(offsets, slope=-ICP), ICP)["gain"] == pytest.approx(-1.0)
    assert pfdcp_runs.small_phase_gain(sweep(offsets, slope=2 * ICP), ICP)["gain"] == pytest.approx(2.0)


def test_reverse_schedule_holds_the_same_offsets_backwards():
    forward = pfdcp_runs.schedule(120.0)
    reverse = pfdcp_runs.schedule(120.0, reverse=True)
    settle = pfdcp_runs.SETTLE
    assert forward[:settle] == reverse[:settle] == [(120.0, 0)] * settle
    assert reverse[settle:] == forward[settle:][::-1]
    assert [offset for offset, _ in forward[settle:]] == [120.0 + x for x in pfdcp_runs.OFFSETS_PS]


def test_sweep_shift_reads_the_same_in_either_order():
    offsets = forward_offsets(-300)
    assert pfdcp_runs.sweep_shift(sweep(offsets, zero_ps=650.0)) == pfdcp_runs.sweep_shift(
        sweep(offsets[::-1], zero_ps=650.0)) != 0


def test_a_zero_outside_the_span_fails():
    offsets = forward_offsets()
    with pytest.raises(MeasureError):
        pfdcp_runs.small_phase_gain(sweep(offsets, zero_ps=offsets[0] + 50), ICP)
    garbled = sweep(offsets)
    garbled["cycle_charges"][pfdcp_runs.SETTLE + 2] = np.nan
    with pytest.raises(MeasureError):
        pfdcp_runs.small_phase_gain(garbled, ICP)


def test_model_small_gain_is_the_slope_near_the_zero():
    offsets = [x * 1e-12 for x in forward_offsets()]
    record = {"offsets_s": offsets, "charge_c": [0.9 * ICP * (x - 400e-12) for x in offsets],
              "span_s": pfdcp_runs.GAIN_SPAN}
    assert params.small_gain(record) / ICP == pytest.approx(0.9)


def test_held_deck_puts_out_on_a_source_in_place_of_the_filter(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfdcp vdd vss en ref div clk i0 i1 i2 i3 i4 i5 q0 q1 q2 q3 q4 q5 ib out fb\n"
                       ".ends pfdcp\n")
    corner = {"name": "typical", "vdd": 1.8, "header": str(tmp_path / "header.spice"), "netlist": str(netlist)}
    plan = [(0, 0)] * pfdcp_runs.SETTLE + [(0, 16), (0, -16)]
    held = pfdcp_runs.tran_deck(corner, plan=plan, held=True).splitlines()
    loaded = pfdcp_runs.tran_deck(corner, plan=plan).splitlines()
    for deck in (held, loaded):
        assert "vmeter out pump 0" in deck and any(line.startswith("wrdata tran.txt i(vmeter)") for line in deck)
    assert "vhold pump 0 0.85" in held
    assert not any(line.startswith(("xlf", ".ic v(pump)")) for line in held)
    assert "xlf 0 pump tune lf" in loaded and not any(line.startswith("vhold") for line in loaded)


# detector timing (up rise, dn rise, reset fall, window rise, window fall), centre 300 ps
DELAYS = (1.0e-9, 0.7e-9, 1.5e-9, 18.0e-9, 55.0e-9)


def test_a_centred_sweep_holds_every_pulse_whole():
    plan = pfdcp_runs.schedule(pfdcp_runs.centre(DELAYS))
    whole, long = pfdcp_runs.held_cycles(plan, DELAYS)
    assert whole == list(range(pfdcp_runs.SETTLE, len(plan))) and long == []


def test_a_sweep_moved_far_from_its_centre_holds_its_pulses_at_their_edges_either_way():
    for shift in (-58233, 58233):
        plan = pfdcp_runs.schedule(pfdcp_runs.centre(DELAYS) + shift)
        whole, long = pfdcp_runs.held_cycles(plan, DELAYS)
        assert whole == [] and long == list(range(pfdcp_runs.SETTLE, len(plan)))


def test_only_the_pulses_past_the_limit_are_held_at_their_edges():
    # offsets from the centre -100 to 700 ps: with a 250 ps limit, -100, 0, 100 and 200 stay whole
    plan = pfdcp_runs.schedule(pfdcp_runs.centre(DELAYS))
    whole, long = pfdcp_runs.held_cycles(plan, DELAYS, longest_ps=250)
    settle = pfdcp_runs.SETTLE
    assert whole == list(range(settle, settle + 4)) and long == list(range(settle + 4, len(plan)))


def moved_runs(zero_ps, overshoot=0.0):
    """run_at for centre_by_moves: a sweep at the centre plus shift whose charge line crosses zero at zero_ps where
    the sweep lies within 2 ns of it, and further away a line whose zero overshoots by a share of the distance;
    and the shifts asked."""
    asked = []

    def run_at(folder, shift):
        asked.append(shift)
        offsets = forward_offsets(shift)
        distance = zero_ps - (shift + 300)
        apparent = zero_ps + overshoot * distance if abs(distance) > 2000 else zero_ps
        return sweep(offsets, zero_ps=apparent)
    return run_at, asked


def test_a_zero_far_from_the_centre_is_reached_in_more_than_one_move(tmp_path):
    # the line through a sweep far from its zero overshoots it by 30% of the distance, so it takes four moves
    run_at, asked = moved_runs(-37000.0, overshoot=0.3)
    run, shift = pfdcp_runs.centre_by_moves(None, tmp_path, None, run_at(tmp_path, 0), run_at=run_at)
    assert len(asked) == 5 and asked[1] < -45000 and asked[2] > -37000
    assert pfdcp_runs.sweep_shift(run) == 0 and shift == asked[-1]
    assert abs(pfdcp_runs.small_phase_gain(run, ICP)["centre"] * 1e12 + 37000) < 1


def test_a_centred_sweep_is_not_moved(tmp_path):
    run_at, asked = moved_runs(350.0)
    run, shift = pfdcp_runs.centre_by_moves(None, tmp_path, None, run_at(tmp_path, 0), run_at=run_at)
    assert shift == 0 and asked == [0]


def test_a_zero_that_flees_every_move_fails(tmp_path):
    def run_at(folder, shift):
        return sweep(forward_offsets(shift), zero_ps=shift + 5000.0)
    with pytest.raises(MeasureError):
        pfdcp_runs.centre_by_moves(None, tmp_path, None, run_at(tmp_path, 0), run_at=run_at)
