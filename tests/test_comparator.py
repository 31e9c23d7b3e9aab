import re

import pytest

from tools import comparator, readout


def figures(**changes):
    values = {"offset_v0_mv": 0.3, "offset_top_mv": -0.1, "delay_rise_v0_ns": 2.0, "delay_fall_v0_ns": 2.5,
              "delay_rise_top_ns": 3.0, "delay_fall_top_ns": 1.0, "kickback_v0_mv": 0.4, "kickback_top_mv": 0.7,
              "clocked_v0_ua": 33.0, "clocked_top_ua": 30.0, "input_v0_ff": 8.0, "input_top_ff": 9.0}
    values.update(changes)
    return values


def test_worst_of_both_levels(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    result = comparator.summary(figures(), full=True)
    assert result["offset_mv"] == 0.3
    assert result["delay_ns"] == 3.0
    assert result["kickback_mv"] == 0.7
    assert result["input_ff"] == 9.0
    # 33 uA at 3.3 V and 100 MHz is 100 fF switched each cycle
    assert result["switched_ff"] == pytest.approx(100.0)
    # the same worst with the levels the other way round, and a negative offset kept with its sign
    swapped = comparator.summary(figures(offset_v0_mv=-0.1, offset_top_mv=-0.6, delay_rise_v0_ns=3.0,
                                         delay_rise_top_ns=2.0, kickback_v0_mv=0.7, kickback_top_mv=0.4,
                                         clocked_v0_ua=30.0, clocked_top_ua=33.0), full=True)
    assert swapped["offset_mv"] == -0.6
    assert swapped["delay_ns"] == 3.0
    assert swapped["kickback_mv"] == 0.7
    assert swapped["switched_ff"] == pytest.approx(100.0)


def test_switched_capacitance_follows_the_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    assert comparator.summary(figures(), full=True)["switched_ff"] == pytest.approx(110.0)


def test_offset_only_needs_no_clocked_figures():
    result = comparator.summary({"offset_v0_mv": 1.2, "offset_top_mv": 0.4}, full=False)
    assert result == {"offset_mv": 1.2}


def test_missing_figure_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    partial = figures()
    del partial["kickback_top_mv"]
    with pytest.raises(readout.BadInput):
        comparator.summary(partial, full=True)
    with pytest.raises(readout.BadInput):
        comparator.summary({"offset_v0_mv": 1.2}, full=False)


def test_ramps_pass_through_the_level_both_ways():
    for stimulus in (comparator.FULL, comparator.OFFSET_ONLY):
        line = stimulus.sources().splitlines()[0]
        points = re.findall(r"([0-9.e+-]+) \{vlevel([+-][^}]+)\}", line)
        times = [float(time) for time, _ in points]
        offsets = [float(offset) for _, offset in points]
        assert times == sorted(times)
        # up from below the level to above it, then back below, at the stated slope
        assert offsets[-3:] == [-stimulus.span, stimulus.span, -stimulus.span]
        assert (times[-2] - times[-3]) * stimulus.slope == pytest.approx(2 * stimulus.span)
        assert times[-1] == pytest.approx(stimulus.ramp_end)
    # the full bench steps VREF either side of the level before its ramps, for the delay of each sign
    assert [offset for _, offset in re.findall(r"([0-9.e+-]+) \{vlevel([+-][^}]+)\}", comparator.FULL.sources())][:5] == [
        "-0.01", "-0.01", "+0.01", "+0.01", "-0.01"]


def test_runs_only_under_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert comparator.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
