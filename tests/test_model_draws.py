import math
import statistics

import pytest

from mistrim.linearity import LinearityError
from mistrim.model_draws import (DrawError, draw_models, mismatch_header, relative_spread, spread,
                                 thresholds, worst_linearity)
from mistrim.model_fit import FitError
from mistrim.model_runs import bus_current

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1
.temp 27"""


# KNOWN ANSWERS

def test_mismatch_header_takes_the_mismatch_sections_and_the_seed():
    lines = mismatch_header(HEADER, 7).split("\n")
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch" in lines
    assert ".lib /kit/models/cornerRES.lib res_typ_mismatch" in lines
    assert ".lib /kit/models/cornerDIO.lib dio_tt" in lines
    assert ".option seed=7" in lines
    assert ".option seed=1" not in lines


def test_spread_of_a_known_sample():
    assert spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(statistics.stdev([1.0, 2.0, 3.0, 4.0]))
    assert relative_spread([9.0, 10.0, 11.0]) == pytest.approx(0.1)


def test_draws_follow_their_sigmas():
    draws = draw_models(4000, 3, 0.002, 1e-4)
    series = [value for draw in draws for value in draw.series]
    legs = [value for draw in draws for value in draw.legs]
    offsets = [draw.buffer_offset for draw in draws]
    assert statistics.stdev(series) == pytest.approx(0.002, rel=0.05)
    assert statistics.stdev(legs) == pytest.approx(0.002 / math.sqrt(2), rel=0.05)
    assert statistics.stdev(offsets) == pytest.approx(1e-4, rel=0.05)


def test_draws_repeat_with_the_seed_and_keep_units_when_the_offset_is_zero():
    both = draw_models(5, 11, 0.002, 1e-4)
    units = draw_models(5, 11, 0.002, 0.0)
    assert [draw.series for draw in both] == [draw.series for draw in units]
    assert all(draw.buffer_offset == 0.0 for draw in units)
    assert draw_models(5, 12, 0.002, 1e-4)[0].series != both[0].series


def test_thresholds_midway_between_strobes():
    levels = [-2e-3, -1e-3, 0.0, 1e-3, 2e-3]
    decisions = [[False, False], [False, False], [False, True], [True, True], [True, True]]
    assert thresholds(levels, decisions) == pytest.approx([0.5e-3, -0.5e-3])


def test_bus_current_where_the_output_crosses_the_target(tmp_path):
    sweep = tmp_path / "buffer.txt"
    rows = [(current, 1.0 - 20e3 * current, 0.0) for current in (0.0, 10e-6, 20e-6, 30e-6)]
    sweep.write_text("".join(f"{i:.10g} {v:.10g} {e:.10g}\n" for i, v, e in rows))
    assert bus_current(sweep, 0.7) == pytest.approx(15e-6, rel=1e-9)


# WORST VALUE IN BOTH ORDERS

def ramp(errors):
    return [0.1 + 0.8 / 255 * code + errors.get(code, 0.0) for code in range(256)]


@pytest.mark.parametrize("first, second, worst", [(1.5e-3, 0.5e-3, 0), (0.5e-3, 1.5e-3, 1)])
def test_worst_draw_is_found_in_either_order(first, second, worst):
    result = worst_linearity([ramp({100: first}), ramp({100: second})])
    assert result.inl_draw == worst
    assert result.dnl_draw == worst
    assert result.inl == pytest.approx(1.5e-3 / (0.8 / 255), rel=1e-6)


# BROKEN INPUT

def test_header_without_mismatch_sections_is_refused():
    with pytest.raises(DrawError, match="no corner section"):
        mismatch_header(".temp 27\n.option seed=1", 1)


@pytest.mark.parametrize("values, message", [([1.0, 2.0], "too few"), ([1.0, math.nan, 2.0], "not a finite")])
def test_bad_samples_are_refused(values, message):
    with pytest.raises(DrawError, match=message):
        spread(values)


@pytest.mark.parametrize("decisions, message", [
    ([[True], [True], [True]], "high at the bottom"),
    ([[False], [True], [False]], "turns 2 times"),
    ([[False], [False], [False]], "turns 0 times"),
])
def test_comparator_that_does_not_turn_once_is_refused(decisions, message):
    with pytest.raises(DrawError, match=message):
        thresholds([-1e-3, 0.0, 1e-3], decisions)


def test_falling_levels_are_refused():
    with pytest.raises(DrawError, match="do not rise"):
        thresholds([1e-3, 0.0, -1e-3], [[False], [True], [True]])


def test_flat_transfer_is_refused():
    with pytest.raises(LinearityError):
        worst_linearity([[0.5] * 256])


def test_sweep_that_misses_the_target_is_refused(tmp_path):
    sweep = tmp_path / "buffer.txt"
    sweep.write_text("0 1.0 0\n1e-5 0.9 0\n2e-5 0.8 0\n")
    with pytest.raises(FitError, match="does not cross"):
        bus_current(sweep, 0.3)
