from pathlib import Path

import pytest

from tools import readout

CASES = Path(__file__).parent / "cases"


def test_gain_and_error_known_answer():
    # 300 nA crossing at 667 clocks gives G = 300n * 666.5, so 100 nA crosses at 2000
    calibration = readout.gain(667)
    assert readout.reading(2000, calibration) == pytest.approx(100e-9, rel=1e-9)
    assert readout.error_pct(2000, calibration, 100e-9) == pytest.approx(0, abs=1e-9)
    assert readout.error_pct(2000, calibration, 98e-9) == pytest.approx(100 * (100 / 98 - 1), abs=1e-6)
    # a count twice too long reads half, and a short one reads high
    assert readout.error_pct(3999.5, calibration, 100e-9) == pytest.approx(-50, abs=0.05)
    assert readout.error_pct(1000.25, calibration, 100e-9) == pytest.approx(100, abs=0.1)


def test_convert_log():
    result = readout.convert((CASES / "convert_run.log").read_text())
    assert result["err_100n_pct"] == pytest.approx(100 * (300 * 666.5 / 1999.5 / 100 - 1))
    assert result["err_600n_pct"] == pytest.approx(100 * (300 * 666.5 / 333.5 / 600 - 1))
    assert result["err_30n_pct"] == pytest.approx(100 * (300 * 666.5 / 6999.5 / 30 - 1))
    assert result["overrange_2u"] == 1
    assert result["cpu_s_per_us"] == pytest.approx(200 / 11.0)


def test_ripple_sign():
    # a reading that crosses later under ripple is lower, so the shift is negative
    assert readout.ripple("count_quiet = 2000\ncount_ripple = 2020\n")["shift_pct"] < 0
    assert readout.ripple("count_quiet = 2020\ncount_ripple = 2000\n")["shift_pct"] > 0
    assert readout.ripple("count_quiet = 2000.5\ncount_ripple = 1000.5\n".replace(".5", ""))["shift_pct"] == pytest.approx(100 * (1999.5 / 999.5 - 1))


def test_worst_in_both_orders():
    assert readout.worst([-3.0, 5.0, 1.0]) == (-3.0, 5.0)
    assert readout.worst([5.0, 1.0, -3.0]) == (-3.0, 5.0)
    with pytest.raises(readout.BadInput):
        readout.worst([])


def test_testmode_picks_worst_codes():
    lines = ["count_cal = 667"]
    for code in range(3, 16):
        ideal = 300 * 666.5 / (40 * code) + 0.5
        lines.append(f"count_code{code} = {round(ideal)}")
    text = "\n".join(lines)
    low = readout.testmode(text.replace("count_code3 = 1667", "count_code3 = 1800"))
    assert low["err_min_pct"] == pytest.approx(100 * (300 * 666.5 / 1799.5 / 120 - 1))
    high = readout.testmode(text.replace("count_code15 = 334", "count_code15 = 300"))
    assert high["err_max_pct"] == pytest.approx(100 * (300 * 666.5 / 299.5 / 600 - 1))


@pytest.mark.parametrize("text, why", [
    ("count_300n = 667\n", "no count_100n"),
    ("count_300n = nan\n", "not a number"),
    ("count_300n = failed\n", "not a number"),
    ("count_300n = 667.5\ncount_100n = 2000\n", "no count"),
])
def test_garbled_or_missing_input_fails(text, why):
    with pytest.raises(readout.BadInput):
        readout.convert(text)


def test_under_range_run_fails():
    text = (CASES / "convert_run.log").read_text().replace("under_100n = 0", "under_100n = 1")
    with pytest.raises(readout.BadInput, match="under range"):
        readout.convert(text)


def test_missing_log_fails(tmp_path, capsys):
    assert readout.main(["convert", str(tmp_path / "absent.log")]) == 1
