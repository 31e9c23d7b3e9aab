from pathlib import Path

import pytest

from tools import reference_table as table


def test_steps_sit_at_half_lsb_of_the_quadratic():
    for code in (1, 2, 128, 255):
        clock = table.step_clock(code)
        assert table.ideal_reference(clock) == pytest.approx(table.code_voltage(code - 0.5), abs=table.SPAN / 255 * 0.01)


def test_steps_rise_and_leave_room_for_the_hold():
    steps = table.steps()
    assert steps[0] == 3353 and steps[-1] == 74926
    assert min(b - a for a, b in zip(steps, steps[1:])) > table.HOLD_LEAD
    assert steps[-1] < table.LAST_SAMPLE


def test_reference_code_counts_a_step_after_its_edge():
    first = table.step_clock(1)
    assert table.reference_code(first) == 0
    assert table.reference_code(first + 1) == 1
    assert table.reference_code(table.LAST_SAMPLE) == 255


def test_bad_code_fails():
    with pytest.raises(ValueError):
        table.step_clock(0)
    with pytest.raises(ValueError):
        table.step_clock(256)


def test_committed_package_matches_generator():
    committed = Path(__file__).parents[1] / "rtl" / "elb_table_pkg.sv"
    assert committed.read_text() == table.package_text()
