from pathlib import Path

import pytest

from tools import reference_table as table


def test_steps_sit_at_half_lsb_of_the_quadratic():
    for code in (1, 2, 128, table.QUADRATIC_CODES):
        clock = table.step_clock(code)
        assert table.ideal_reference(clock) == pytest.approx(table.code_voltage(code - 0.5), abs=table.LSB * 0.01)


def test_lsb_and_top_code():
    assert table.LSB == pytest.approx(3.765e-3, abs=0.001e-3)
    assert table.code_voltage(255) == pytest.approx(1.960)
    # the quadratic's top, 1.925 V, falls between codes 245 and 246
    assert table.code_voltage(245) < table.V0 + table.SPAN < table.code_voltage(246)


def test_extension_steps_every_360_clocks():
    extension = [table.step_clock(code) for code in range(246, 256)]
    assert extension[0] == 75_360 and extension[-1] == 78_600
    assert {b - a for a, b in zip(extension, extension[1:])} == {360}
    assert table.step_clock(245) < 75_000


def test_steps_rise_and_leave_room_for_the_hold():
    steps = table.steps()
    assert steps[0] == 3415 and steps[-1] == 78_600
    assert min(b - a for a, b in zip(steps, steps[1:])) > table.HOLD_LEAD
    assert table.LAST_SAMPLE - steps[-1] == 400


def test_reference_code_counts_a_step_after_its_edge():
    first = table.step_clock(1)
    assert table.reference_code(first) == 0
    assert table.reference_code(first + 1) == 1
    assert table.reference_code(75_361) == 246
    assert table.reference_code(table.LAST_SAMPLE) == 255


def test_bad_code_fails():
    with pytest.raises(ValueError):
        table.step_clock(0)
    with pytest.raises(ValueError):
        table.step_clock(256)


def test_committed_package_matches_generator():
    committed = Path(__file__).parents[1] / "rtl" / "elb_table_pkg.sv"
    assert committed.read_text() == table.package_text()
