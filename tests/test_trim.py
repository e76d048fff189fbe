import math

import pytest

from godtsc.trim import DEFAULT_CODE, HIGHEST_CODE, LOWEST_CODE, MOST_RUNS, code_for, ratio, search


def power_plant(f0, slope=0.67):
    """fc = f0 * ((78 + code)/(78 + 31 - code))^slope, the ratio DAC's law."""
    return lambda code: f0 * ((78 + code) / (109 - code)) ** slope


def table_plant(centres):
    return lambda code: centres[code]


def codes(found):
    return [code for code, _ in found.runs]


def check_bounds(found):
    assert codes(found)[0] == DEFAULT_CODE
    assert len(found.runs) <= MOST_RUNS
    assert len(set(codes(found))) == len(found.runs)
    assert all(LOWEST_CODE <= code <= HIGHEST_CODE for code in codes(found))


# the DAC's law

def test_ratio_at_the_ends_and_default():
    assert ratio(0) == pytest.approx(78 / 109)
    assert ratio(31) == pytest.approx(109 / 78)
    assert ratio(DEFAULT_CODE) == pytest.approx(93 / 94)


@pytest.mark.parametrize("code", [0, 7, 15, 31])
def test_code_for_inverts_ratio(code):
    assert code_for(ratio(code)) == pytest.approx(code)


# plants near both ends and in the middle, on either side of the target

@pytest.mark.parametrize("f0, code", [(803.0, 31), (857.0, 26), (1000.0, 15), (1190.0, 3), (1243.5, 0)])
def test_search_finds_code(f0, code):
    plant = power_plant(f0)
    found = search(plant)
    check_bounds(found)
    assert found.code == code
    assert found.bracketed and not found.off_target
    assert abs(found.error_pct) < 1.0
    assert found.fc == pytest.approx(plant(code))

    # the kept code is the nearer of the two that bracket 1 kHz
    neighbour = code - 1 if plant(code) > 1000.0 else code + 1
    assert min(plant(code), plant(neighbour)) <= 1000.0 <= max(plant(code), plant(neighbour))
    assert abs(plant(code) - 1000.0) < abs(plant(neighbour) - 1000.0)


@pytest.mark.parametrize("f0", [857.0, 1190.0])
def test_secant_learns_slope(f0):
    found = search(power_plant(f0, slope=0.9))
    check_bounds(found)
    assert found.bracketed and not found.off_target


# the nearer of a bracketing pair, with each one nearer in turn

@pytest.mark.parametrize("f0, slope, visited, kept", [
    (950.0, 0.5, [20, 21], 20), (943.5, 0.5, [20, 21], 21),
    (932.0, 0.6, [21, 20], 21), (925.5, 0.8, [21, 20], 20)])
def test_keeps_nearer_code(f0, slope, visited, kept):
    plant = power_plant(f0, slope)
    found = search(plant)
    check_bounds(found)
    assert found.bracketed
    assert codes(found)[-2:] == visited
    assert plant(20) < 1000.0 < plant(21)
    assert found.code == kept


# plants that cannot reach the target

@pytest.mark.parametrize("f0, code, error_pct", [(700.0, 31, -12.41), (1500.0, 0, 19.87)])
def test_unreachable_target_reported(f0, code, error_pct):
    found = search(power_plant(f0))
    check_bounds(found)
    assert found.code == code
    assert found.off_target and not found.bracketed
    assert found.error_pct == pytest.approx(error_pct, abs=0.01)


def test_search_stops_after_six_runs():
    # flat near the target, so every run moves one code and none brackets
    found = search(lambda code: 985.0)
    check_bounds(found)
    assert len(found.runs) == MOST_RUNS
    assert found.off_target and not found.bracketed
    assert found.error_pct == pytest.approx(-1.5)


def test_just_inside_tolerance_is_on_target():
    found = search(lambda code: 990.5)
    assert not found.off_target
    assert found.error_pct == pytest.approx(-0.95)


def test_plant_record_is_kept():
    class Record:
        def __init__(self, fc):
            self.fc = fc

    found = search(lambda code: Record(power_plant(857.0)(code)))
    assert isinstance(found.record, Record)
    assert found.record.fc == found.fc


@pytest.mark.parametrize("bad", [math.nan, 0.0, -5.0])
def test_bad_plant_reading(bad):
    with pytest.raises(ValueError, match="centre frequency"):
        search(lambda code: bad)
