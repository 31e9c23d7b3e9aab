from pathlib import Path

import pytest

from tools import readout

CASES = Path(__file__).parent / "cases"
LAG = readout.COMPARATOR_LAG_CLOCKS
OFFSET = readout.READING_OFFSET_CLOCKS
COST = "Total analysis time (seconds) = 10\nstop_us_quiet = 2\n"
IN_RANGE = "over_quiet = 0\nover_ripple = 0\nover_cal = 0\n" + "".join(f"over_code{code} = 0\n" for code in range(3, 16))


def test_gain_and_error_known_answer():
    # 300 nA crossing at 667 clocks gives G = 300n * 666.5, so 100 nA crosses at 2000
    calibration = readout.gain(667, offset=0)
    assert readout.reading(2000, calibration, offset=0) == pytest.approx(100e-9, rel=1e-9)
    assert readout.error_pct(2000, calibration, 100e-9, offset=0) == pytest.approx(0, abs=1e-9)
    assert readout.error_pct(2000, calibration, 98e-9, offset=0) == pytest.approx(100 * (100 / 98 - 1), abs=1e-6)
    # a count twice too long reads half, and a short one reads high
    assert readout.error_pct(3999.5, calibration, 100e-9, offset=0) == pytest.approx(-50, abs=0.05)
    assert readout.error_pct(1000.25, calibration, 100e-9, offset=0) == pytest.approx(100, abs=0.1)


def test_lag_comes_off_both_counts():
    # with a lag of 3 clocks, 300 nA at 70 (66.5 + 3.5) makes 600 nA exact at 36.75
    calibration = readout.gain(70, offset=3)
    assert readout.error_pct(36.75, calibration, 600e-9, offset=3) == pytest.approx(0, abs=1e-9)
    # the same counts read without the lag give 600 nA about 2.5% low
    assert readout.error_pct(36.75, readout.gain(70, offset=0), 600e-9, offset=0) == pytest.approx(
        100 * (69.5 / 36.25 / 2 - 1))


def test_lag_residuals_against_the_constant():
    # edges spread evenly over a clock above LAG + 0.25 and LAG - 0.5 average half a clock more than the lag
    def phases(label, lag):
        return "".join(f"edge_{label}_{phase}_clk = {lag + phase / 8 + 0.0625}\n" for phase in range(8))
    result = readout.lag(phases("300n", LAG + 0.25) + phases("600n", LAG - 0.5))
    assert result["lag_300n_clk"] == pytest.approx(LAG + 0.25)
    assert result["residual_300n_clk"] == pytest.approx(0.25)
    assert result["residual_600n_clk"] == pytest.approx(-0.5)
    with pytest.raises(readout.BadInput):
        readout.lag(phases("300n", LAG) + phases("600n", LAG).replace("edge_600n_7_clk", "other"))


def test_convert_log():
    result = readout.convert((CASES / "convert_run.log").read_text())
    assert result["err_100n_pct"] == pytest.approx(100 * (300 * (666.5 - OFFSET) / (1999.5 - OFFSET) / 100 - 1))
    assert result["err_600n_pct"] == pytest.approx(100 * (300 * (666.5 - OFFSET) / (333.5 - OFFSET) / 600 - 1))
    assert result["err_30n_pct"] == pytest.approx(100 * (300 * (666.5 - OFFSET) / (6999.5 - OFFSET) / 30 - 1))
    assert result["overrange_2u"] == 1
    assert result["analysis_s_per_us"] == pytest.approx(200 / 11.0)
    assert result["analysis_s"] == pytest.approx(200) and result["sim_us"] == pytest.approx(11.0)


def test_cost_points_per_cycle():
    # 2 us of frames are 200 clocks, so 13,000 accepted points are 65 a cycle
    text = "Total analysis time (seconds) = 30\nTotal analysis time (seconds) = 70\n"
    figures = {"stop_us_a": 0.5, "stop_us_b": 1.5, "points_a": 3000, "points_b": 10000}
    result = readout.cost(text, figures)
    assert result["points_per_cycle"] == pytest.approx(65)
    assert result["analysis_s_per_us"] == pytest.approx(50)
    with pytest.raises(readout.BadInput):
        readout.cost("no timing here\n", figures)


def test_ripple_sign():
    # a reading that crosses later under ripple is lower, so the shift is negative
    assert readout.ripple("count_quiet = 2000\ncount_ripple = 2020\n" + COST + IN_RANGE)["shift_pct"] < 0
    assert readout.ripple("count_quiet = 2020\ncount_ripple = 2000\n" + COST + IN_RANGE)["shift_pct"] > 0
    assert readout.ripple("count_quiet = 2000\ncount_ripple = 1000\n" + COST + IN_RANGE)["shift_pct"] == pytest.approx(
        100 * ((1999.5 - OFFSET) / (999.5 - OFFSET) - 1))


def test_worst_in_both_orders():
    assert readout.worst([-3.0, 5.0, 1.0]) == (-3.0, 5.0)
    assert readout.worst([5.0, 1.0, -3.0]) == (-3.0, 5.0)
    with pytest.raises(readout.BadInput):
        readout.worst([])


def make_testmode_log(counts):
    return "\n".join([COST, IN_RANGE, "count_cal = 667"] + [f"count_code{code} = {count}" for code, count in counts.items()])


def test_testmode_picks_worst_codes():
    ideal = {code: round(300 * (666.5 - OFFSET) / (40 * code) + 0.5 + OFFSET) for code in range(3, 16)}
    low = readout.testmode(make_testmode_log(ideal | {3: 1800}))
    assert low["err_min_pct"] == pytest.approx(100 * (300 * (666.5 - OFFSET) / (1799.5 - OFFSET) / 120 - 1))
    high = readout.testmode(make_testmode_log(ideal | {15: 300}))
    assert high["err_max_pct"] == pytest.approx(100 * (300 * (666.5 - OFFSET) / (299.5 - OFFSET) / 600 - 1))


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


def test_over_range_calibration_fails():
    text = (CASES / "convert_run.log").read_text().replace("over_300n = 0", "over_300n = 1")
    with pytest.raises(readout.BadInput, match="over range"):
        readout.convert(text)
    with pytest.raises(readout.BadInput, match="over range"):
        readout.testmode(make_testmode_log({code: 300 for code in range(3, 16)}).replace("over_cal = 0", "over_cal = 1"))


def test_frame_without_range_flag_fails():
    text = (CASES / "convert_run.log").read_text().replace("over_100n = 0\n", "")
    with pytest.raises(readout.BadInput, match="over_100n"):
        readout.convert(text)


def test_missing_log_fails(tmp_path, capsys):
    assert readout.main(["convert", str(tmp_path / "absent.log")]) == 1


# RAMP
RAMP = (CASES / "ramp_run.log").read_text()


def test_ramp_known_offsets():
    result = readout.ramp(RAMP)
    assert result["charge_fc"] == pytest.approx(200, abs=1e-6)
    assert result["delay_clk"] == pytest.approx(1.6, abs=1e-6)
    assert result["offset_600n_clk"] == pytest.approx(1.6 + 2.3, abs=1e-6)
    assert result["residual_600n_clk"] == pytest.approx(1.6 + 2.3 - OFFSET, abs=1e-6)
    assert result["residual_300n_clk"] == pytest.approx(1.6 + 2.2 - OFFSET, abs=1e-6)
    assert result["residual_30n_clk"] == pytest.approx(1.6 + 2.9 - OFFSET, abs=1e-6)
    assert result["lag_30n_clk"] == pytest.approx(2.9, abs=1e-6)
    assert result["charge_open_fc"] == pytest.approx(190, abs=1e-6)
    assert result["delay_open_clk"] == pytest.approx(0.8, abs=1e-6)
    assert result["residual_code15_clk"] == pytest.approx(0.8 + 2.4 - OFFSET, abs=1e-6)
    assert result["line_worst_clk"] < 1e-6
    assert result["analysis_s"] == pytest.approx(12 * 19)


def shifted(text, prefix, clocks):
    lines = []
    for line in text.splitlines():
        if line.startswith(prefix):
            name, value = line.split(" = ")
            line = f"{name} = {float(value) + clocks}"
        lines.append(line)
    return "\n".join(lines)


def test_ramp_later_edges_raise_the_offset():
    result = readout.ramp(shifted(RAMP, "edge_600n_", 1))
    assert result["offset_600n_clk"] == pytest.approx(1.6 + 2.3 + 1, abs=1e-6)
    assert result["offset_300n_clk"] == pytest.approx(1.6 + 2.2, abs=1e-6)


def test_ramp_later_crossings_are_delay_not_lag():
    # every crossing 1 clock later is 1 clock more of D and 1 less of L, with the offsets unchanged
    result = readout.ramp(shifted(RAMP, "cross_", 1))
    assert result["delay_clk"] == pytest.approx(2.6, abs=1e-6)
    assert result["lag_600n_clk"] == pytest.approx(1.3, abs=1e-6)
    assert result["offset_600n_clk"] == pytest.approx(3.9, abs=1e-6)


def test_ramp_half_current_doubles_the_charge_time():
    # currents printed at half their value double Q, which the offsets follow, and the delay stays
    halved = RAMP
    for line in RAMP.splitlines():
        if line.startswith("current_"):
            name, value = line.split(" = ")
            halved = halved.replace(line, f"{name} = {float(value) / 2}")
    result = readout.ramp(halved)
    assert result["charge_fc"] == pytest.approx(100, abs=1e-6)
    assert result["delay_clk"] == pytest.approx(1.6, abs=1e-6)


def test_ramp_without_open_pin_runs():
    text = "\n".join(line for line in RAMP.splitlines() if "code" not in line)
    result = readout.ramp(text)
    assert "residual_code15_clk" not in result
    assert result["residual_600n_clk"] == pytest.approx(1.6 + 2.3 - OFFSET, abs=1e-6)


@pytest.mark.parametrize("change, why", [
    (lambda text: text.replace("edge_300n_4_clk", "edge_x"), "a phase without its edge"),
    (lambda text: "\n".join(line for line in text.splitlines() if "_30n_" not in line), "no 30 nA ramp"),
    (lambda text: "\n".join(line for line in text.splitlines() if "code8" not in line), "open pin partly run"),
    (lambda text: text.replace("edge_600n_2_clk = 37.8583333", "edge_600n_2_clk = nan"), "a garbled edge"),
    (lambda text: text.replace("current_100n_0_na = 100", "current_100n_0_na = -100"), "a negative current"),
    (lambda text: text.replace("_300n_6_", "_300n_5_"), "phases not spread over a clock"),
    (lambda text: text.replace("Total analysis time", "Analysis"), "no analysis time"),
])
def test_ramp_bad_input_fails(change, why):
    with pytest.raises(readout.BadInput):
        readout.ramp(change(RAMP))
