import pytest

from tools import logic_bench
from tools import logic_vectors as vectors
from tools import reference_table as table

LAG = table.COMPARATOR_LAG_CLOCKS


def test_ramp_crossings_known_answer():
    # 300 nA takes 1 V off 200 fF in 66.67 clocks, and the comparator decides 2.29 clocks later
    assert vectors.meet_clock(300e-9) == pytest.approx(200 / 3)
    assert vectors.result(300e-9) == (69, 0, 0)
    assert vectors.result(600e-9) == (36, 0, 0)
    # half the current takes twice as long
    assert vectors.result(150e-9) == (136, 0, 0)
    # with a lag of 0.5 clock the same ramp is decided one edge earlier
    assert vectors.result(300e-9, lag=0.5) == (68, 0, 0)


def test_range_flags():
    assert vectors.result(2e-6) == (table.FIRST_SAMPLE, 1, 0)
    # a decision at the first sample is over range, one edge later it is a reading
    assert vectors.result(vectors.decided_current(0, 20)) == (20, 1, 0)
    assert vectors.result(vectors.decided_current(0, 21)) == (21, 0, 0)
    assert vectors.result(vectors.decided_current(255, 79_000)) == (79_000, 0, 0)
    assert vectors.result(vectors.decided_current(255, 79_001)) == (79_000, 0, 1)
    assert vectors.result(10e-12) == (table.LAST_SAMPLE, 0, 1)
    assert vectors.result(0.0) == (table.LAST_SAMPLE, 0, 1)


def test_step_crossings_come_three_edges_after_the_step():
    for code in (32, 128, 250):
        current = vectors.step_current(code)
        assert vectors.meet_clock(current) == table.step_clock(code)
        assert vectors.result(current)[0] == table.step_clock(code) + 3
    # 20 pA meets the first extension step
    assert vectors.result(20e-12)[0] == table.step_clock(246) + 3


def test_ramp_current_meets_between_steps():
    for code in (32, 255):
        meet = vectors.meet_clock(vectors.ramp_current(code))
        assert table.step_clock(code) < meet < table.LAST_SAMPLE
        assert vectors.result(vectors.ramp_current(code))[0] == int(meet + LAG) + 1


def test_test_mode_sequence():
    rows = {row["frame"].label: row for row in vectors.expected(vectors.frames())}
    assert rows["test_rises"]["injector"] == (0, 0) and rows["test_rises"]["after"] == (1, 3)
    assert rows["test_settle"]["kind"] == "settle"
    # code 3 reads 120 nA and code 15 reads 600 nA, each with the pin open
    assert rows["test_code_3"]["count"] == vectors.result(120e-9)[0]
    assert rows["test_code_15"]["count"] == vectors.result(600e-9)[0]
    assert rows["test_left"]["kind"] == "measure" and rows["test_left"]["injector"] == (0, 0)
    assert rows["reset_in_hold"]["kind"] == "reset"


def test_pins_after_the_finish_are_refused():
    with pytest.raises(ValueError):
        vectors.expected([vectors.Frame("late_pins", 300e-9, pins_at=5000, test=1, tcode=3)])


def test_vectors_file_lists_every_step_and_frame():
    text = vectors.vectors_text()
    lines = text.splitlines()
    steps = [line.split() for line in lines if line.startswith("step ")]
    assert len(steps) == table.CODES
    assert steps[31] == ["step", "32", "26876", "26776", "26775"]
    assert lines[-1] == f"end {len(vectors.frames())}"


def test_result_line_is_read():
    assert logic_bench.read_result("19 frames, 5 checks\nfailures = 0\n", "failures") == 0
    assert logic_bench.read_result("unknowns = 12\n", "unknowns") == 12


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\nfailures = 0\n",
    "failures = x\n",
    "failures = -1\n",
    "ERROR: cannot open the vectors file\nfailures = 0\n",
])
def test_missing_or_garbled_result_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_result(text, "failures")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.design_sources(tmp_path / "none.v", tmp_path)
