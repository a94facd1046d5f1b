import math
import os

import pytest

from measure.codes import ideal_code, is_monotonic, pair_codes, rms_change, staircase_errors
from measure.edges import crossings, first_after, minimum_between
from measure.linefit import departures, fit_groups, fit_line, group_departures, max_departure
from measure.records import RecordError, read_codes, read_samples, read_waves

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


# line fit

def test_fit_line_known_answer():
    gain, offset = fit_line([0, 1, 2, 3], [1, 3, 5, 7])
    assert gain == pytest.approx(2.0)
    assert offset == pytest.approx(1.0)


def test_fit_line_negative_slope():
    gain, offset = fit_line([0, 1, 2], [4, 2, 0])
    assert gain == pytest.approx(-2.0)
    assert offset == pytest.approx(4.0)


def test_departure_of_one_bump():
    x = [0, 1, 2, 3, 4]
    y = [0, 1, 2 + 0.5, 3, 4]
    assert max_departure(x, y) == pytest.approx(0.4)
    assert departures(x, y)[2] == pytest.approx(0.4)
    assert departures(x, [-v for v in y])[2] == pytest.approx(-0.4)


def test_fit_line_refuses_bad_input():
    with pytest.raises(ValueError):
        fit_line([1], [1])
    with pytest.raises(ValueError):
        fit_line([1, 2], [1])
    with pytest.raises(ValueError):
        fit_line([1, 1], [1, 2])


def test_fit_groups_known_answer():
    x = [-0.4, -0.2, 0.0, 0.2, 0.4, 0.1]
    group = [-1, 0, 0, 0, 1, 1]
    y = [2 * a - 0.5 * g + 0.003 + (0.001 if g == 1 else 0.0) for a, g in zip(x, group)]
    gain, offsets = fit_groups(x, group, y)
    assert gain == pytest.approx(2.0)
    assert offsets[0] == pytest.approx(0.003)
    assert offsets[1] == pytest.approx(-0.496)
    assert offsets[-1] == pytest.approx(0.503)
    bumped = list(y)
    bumped[2] -= 0.003
    assert min(group_departures(x, group, bumped)) == pytest.approx(-0.002)
    assert max(group_departures(x, group, [-v for v in bumped])) == pytest.approx(0.002)


def test_fit_groups_refuses_bad_input():
    with pytest.raises(ValueError):
        fit_groups([0, 1, 2], [0, 1], [1, 2, 3])
    with pytest.raises(ValueError):
        fit_groups([0, 1], [0, 1], [1, 2])


# codes

def test_ideal_code_ends():
    assert ideal_code(0.4) == pytest.approx(-0.5)
    assert ideal_code(1.3375) == pytest.approx(959.5)
    assert ideal_code(1.4) == pytest.approx(1023.5)


def test_staircase_error_finds_one_bad_code():
    inputs = [0.4625 + 0.125 * k for k in range(8)]
    perfect = [round(ideal_code(v) + 0.5) for v in inputs]
    assert max(abs(e) for e in staircase_errors(inputs, perfect)) < 0.01
    bad = list(perfect)
    bad[3] += 4
    errors = staircase_errors(inputs, bad)
    assert max(abs(e) for e in errors) == pytest.approx(3.476, abs=0.001)
    assert errors[3] > 0


def test_staircase_removes_gain_and_offset():
    inputs = [0.4625 + 0.125 * k for k in range(8)]
    scaled = [2 * round(ideal_code(v) + 0.5) + 7 for v in inputs]
    assert max(abs(e) for e in staircase_errors(inputs, scaled)) < 0.01


def test_rms_change_known_answer():
    assert rms_change(100, [100, 100, 102, 98]) == pytest.approx(math.sqrt(2))
    assert rms_change(100, [100] * 8) == 0
    with pytest.raises(ValueError):
        rms_change(100, [])


def test_monotonic_in_both_orders():
    assert is_monotonic([0.39, 0.40, 1.40, 1.41], [0, 0, 1023, 1023])
    assert is_monotonic([1.41, 0.39, 1.40, 0.40], [1023, 0, 1023, 0])
    assert not is_monotonic([0.39, 0.40], [15, 0])
    assert not is_monotonic([0.40, 0.39], [0, 15])


def test_pair_codes_needs_every_conversion():
    assert pair_codes([0.5, 0.6], [(1, 10), (2, 20), (3, 30)]) == [10, 20]
    with pytest.raises(ValueError):
        pair_codes([0.5, 0.6], [(1, 10)])


# records

def test_read_codes():
    assert read_codes(case("codes_good.log")) == [(10834, 960), (20834, 64)]


@pytest.mark.parametrize("name", ["codes_garbled.log", "codes_out_of_range.log", "no_such.log"])
def test_read_codes_refuses(name):
    with pytest.raises(RecordError):
        read_codes(case(name))


def test_read_samples_by_tag():
    assert read_samples(case("run_samples.log")) == [1.3375, 0.4625]
    assert read_samples(case("run_samples.log"), "held") == [0.875, -0.875]


@pytest.mark.parametrize("name, tag", [("run_gap.log", "sample"), ("run_samples.log", "vin"),
                                       ("no_such.log", "sample")])
def test_read_samples_refuses(name, tag):
    with pytest.raises(RecordError):
        read_samples(case(name), tag)


def test_read_waves_refuses_short_row():
    with pytest.raises(RecordError):
        read_waves(case("waves_short_row.txt"))


# edges

def test_crossings_of_a_triangle():
    time = [0, 1, 2, 3, 4]
    value = [0, 1, 2, 1, 0]
    assert crossings(time, value, 1.5, rising=True) == [pytest.approx(1.5)]
    assert crossings(time, value, 1.5, rising=False) == [pytest.approx(2.5)]
    assert crossings(time, value, 3.0) == []


def test_first_after_and_minimum():
    assert first_after([1, 2, 3], 1.5) == 2
    assert first_after([1, 2, 3], 1.5, 1.9) is None
    assert minimum_between([0, 1, 2, 3], [5, -1, 4, -3], 0, 2) == -1
    with pytest.raises(ValueError):
        minimum_between([0, 1], [1, 2], 5, 6)
