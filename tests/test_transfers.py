import pytest

from measure.records import RecordError
from measure.timing import figures
from measure.transfers import CLOCK, NODES, VTH, analyse, stalled

VDD = 1.8
NS = 1e-9


def pwl(points, moment):
    """Piecewise-linear value at one moment from (ns, volts) breakpoints."""
    if moment <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


def pulse(*windows):
    """Logic waveform high inside each (start, stop) window, with 0.2 ns edges."""
    points = [(-1, 0)]
    for start, stop in windows:
        points += [(start, 0), (start + 0.2, VDD), (stop, VDD), (stop + 0.2, 0)]
    return points


def two_transfers():
    """Transfer 1 on A (refn, coarse 9 ns, fine 20 ns, S 575 ns before the edge, load pair B down to
    0.15 V in the preset), transfer 2 on B (refp, coarse 6 ns, fine 35 ns, S 465 ns before the edge)."""
    shapes = {
        CLOCK: pulse((0, 500), (1000, 1500), (2000, 2500)),
        VTH: [(0, 0.91)],
        NODES["swap_a"]: pulse((5, 999)),
        NODES["swap_b"]: pulse((1005, 1999)),
        NODES["refn_a"]: pulse((4, 999)),
        NODES["vcm_a"]: [(0, 0)],
        NODES["refp_a"]: [(0, VDD)],
        NODES["refn_b"]: [(0, 0)],
        NODES["vcm_b"]: [(0, 0)],
        NODES["refp_b"]: [(0, VDD), (1004, VDD), (1004.2, 0), (1999, 0), (1999.2, VDD)],
        NODES["preset"]: pulse((6, 46), (1008, 1048)),
        NODES["cmp"]: pulse((109, 420), (1106, 1535)),
        NODES["s"]: pulse((425, 999), (1535, 1999)),
        NODES["gtop_a"]: pulse((1005, 1536)),
        NODES["gtop_b"]: pulse((5, 427)),
        NODES["strobe"]: pulse((430, 999), (1541, 1999)),
        NODES["status"]: pulse((5, 100), (1005, 1100)),
        NODES["x_a"]: [(0, 0.91), (10, 0.5), (46, 0.5), (100, 0.91), (130, 0.95), (400, 0.91), (420, 0.9)],
        NODES["x_b"]: [(0, 0.9), (20, 0.9), (30, 0.15), (60, 0.9), (1000, 0.9), (1010, 0.25), (1048, 0.3),
                       (1100, 0.91), (1130, 0.95), (1500, 0.91), (1520, 0.9)],
    }
    times = [k * 0.5 for k in range(4200)]
    waves = {"time": [t * NS for t in times]}
    for name, points in shapes.items():
        waves[name] = [pwl(points, t) for t in times]
    return waves


def test_figures_pick_the_worst_transfer():
    records = analyse(two_transfers(), VDD)
    assert [r["pair"] for r in records] == ["a", "b"]
    result = figures(records)
    assert result["edge_to_s_margin_ns"] == pytest.approx(465, abs=0.5)
    assert result["preset_after_swap_ns"] == pytest.approx(2, abs=0.3)
    assert result["strobe_after_open_ns"] == pytest.approx(3, abs=0.3)
    assert result["lowest_summing_node_v"] == pytest.approx(0.15, abs=0.01)
    assert result["coarse_delay_ns"] == pytest.approx(9, abs=0.5)
    assert result["fine_delay_ns"] == pytest.approx(35, abs=0.5)


def test_lowest_summing_node_covers_both_pairs():
    records = analyse(two_transfers(), VDD)
    assert records[0]["lowest_x"] == pytest.approx(0.15, abs=0.01)
    assert records[1]["lowest_x"] == pytest.approx(0.25, abs=0.01)


def test_reference_from_any_of_the_three_gates():
    records = analyse(two_transfers(), VDD)
    assert records[0]["reference"] == pytest.approx(4.1 * NS, abs=0.3 * NS)
    assert records[1]["reference"] == pytest.approx(1004.1 * NS, abs=0.3 * NS)


def test_transfer_without_s_is_a_stall_unless_timed_out():
    records = analyse(two_transfers(), VDD)
    assert not any(stalled(r) for r in records)
    record = dict(records[0], s=None, status=False)
    assert stalled(record)
    assert not stalled(dict(record, status=True))


def test_missing_vector_fails():
    waves = two_transfers()
    del waves[NODES["s"]]
    with pytest.raises(RecordError):
        analyse(waves, VDD)


def test_no_transfer_fails():
    waves = two_transfers()
    waves[NODES["swap_a"]] = [0.0] * len(waves["time"])
    waves[NODES["swap_b"]] = [0.0] * len(waves["time"])
    with pytest.raises(RecordError):
        analyse(waves, VDD)


def test_comparator_ahead_of_the_fine_crossing_leaves_only_that_figure_out():
    waves = two_transfers()
    early = pulse((109, 390), (1106, 1490))
    waves[NODES["cmp"]] = [pwl(early, t / NS) for t in waves["time"]]
    result = figures(analyse(waves, VDD))
    assert result["fine_delay_ns"] is None
    assert result["coarse_delay_ns"] == pytest.approx(9, abs=0.5)
    assert result["edge_to_s_margin_ns"] == pytest.approx(465, abs=0.5)
