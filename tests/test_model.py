import math
import os

import pytest

from tools import model, readout
from tools.reference_table import LSB, V0, steps


def test_nominal_counts_follow_c_dv_over_i():
    p = model.nominal()
    # 200 fF x 1 V / 300 nA is 66.67 clocks after a ramp delay of 2.0 clocks, decided 2.29 clocks later
    assert model.frame(p, 300e-9) == (71, False, False)
    doubled = model.nominal(capacitance=400e-15)
    assert model.frame(doubled, 300e-9)[0] == 138


def test_calibration_current_reads_back():
    p = model.nominal()
    assert model.error_pct(p, 300e-9) == pytest.approx(0, abs=1e-9)
    gain = model.calibration(p)
    count = model.frame(p, 100e-9)[0]
    assert model.reading(count, gain) == pytest.approx(100e-9, rel=0.02)


def test_release_delay_adds_clocks():
    late = model.nominal(release_delay=46e-9)
    assert model.frame(late, 300e-9)[0] == model.frame(model.nominal(), 300e-9)[0] + 3
    # a constant delay reads low currents high after the 300 nA calibration, and 600 nA low
    assert model.error_pct(late, 100e-9) > 1
    assert model.error_pct(late, 600e-9) < -1


def test_offset_and_leakage_signs():
    p = model.nominal()
    needs_more = model.nominal(offset=5e-3)
    assert model.frame(needs_more, 20e-12)[0] > model.frame(p, 20e-12)[0]
    leaky = model.nominal(leakage=((1.0, 2e-12), (2.0, 2e-12)))
    assert model.frame(leaky, 20e-12)[0] < model.frame(p, 20e-12)[0]


def test_range_flags():
    p = model.nominal()
    assert model.frame(p, 2e-6) == (20, True, False)
    assert model.frame(p, 1e-12) == (79_000, False, True)
    assert math.isnan(model.error_pct(p, 1e-12))
    assert 5e-12 < model.lowest_current(p) < 20e-12


def test_table_level():
    first = steps()[0]
    assert model.table_level(100) == V0
    assert model.table_level(first + 5) == pytest.approx(V0 + 0.5 * LSB)


def test_fit_line_and_ramp_parameters():
    intercept, slope = model.fit_line([1, 2, 3], [5, 7, 9])
    assert (intercept, slope) == pytest.approx((3, 2))
    with pytest.raises(readout.BadInput):
        model.fit_line([1, 1], [2, 3])

    capacitance, delay, pedestal, vrst, v0 = 210e-15, 7e-9, 4e-3, 2.0, 1.0
    runs = []
    for current in (100e-9, 300e-9, 600e-9):
        t_cross = 50e-9 + delay + capacitance * (vrst + pedestal - v0) / current
        runs.append(dict(current=current, t_rel=50e-9, t_cross=t_cross))
    ramp = model.ramp_parameters(runs, vrst, v0, pedestal)
    assert ramp["capacitance"] == pytest.approx(capacitance)
    assert ramp["release_delay"] == pytest.approx(delay)
    assert ramp["reset_pedestal"] == pytest.approx(pedestal)


def test_lag_parameters():
    delay, offset = 20e-9, 1e-3
    slopes = (0.5e6, 1.5e6, 3e6)
    lags = [(slope, (delay + offset / slope) / 10e-9) for slope in slopes]
    fitted = model.lag_parameters(lags)
    assert fitted["delay"] == pytest.approx(delay)
    assert fitted["offset"] == pytest.approx(offset)


def test_noise_of_white_current():
    density = 1e-15
    p = model.nominal(noise=[(10 ** (k / 10), density) for k in range(71)])
    for seconds in (1e-6, 750e-6):
        assert model.noise_sigma(p, seconds) == pytest.approx(density / math.sqrt(2 * seconds), rel=0.02)


def test_noise_lines():
    text = "\n".join(f"noise_point = {10 ** k} 1e-15" for k in range(12))
    assert len(model.noise_of(text)) == 12
    with pytest.raises(model.BadInput):
        model.noise_of("noise_point = 1e3\n" * 12)
    with pytest.raises(model.BadInput):
        model.noise_of("noise_point = 1e3 nan\n" * 12)
    with pytest.raises(model.BadInput):
        model.noise_of("")


def test_levels_need_both_ends():
    with pytest.raises(model.BadInput):
        model.nominal(levels={0: 1.0, 128: 1.5})


def fake_bench(tmp_path, monkeypatch, script):
    tools_dir = tmp_path / "bin"
    tools_dir.mkdir(parents=True)
    (tools_dir / "ngspice").write_text("#!/bin/sh\n" + script)
    (tools_dir / "ngspice").chmod(0o755)
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("PATH", f"{tools_dir}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return model.Bench(tmp_path)


def test_run_keeps_each_decks_cpu(tmp_path, monkeypatch):
    runner = fake_bench(tmp_path, monkeypatch, 'i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done; echo "x = 1"\n')
    assert "x = 1" in runner.run("busy", "", "")
    assert runner.cpu["busy"] > 0.05


def test_run_fails_on_error_and_time_out(tmp_path, monkeypatch):
    runner = fake_bench(tmp_path / "broken", monkeypatch, 'echo "Error: no such vector" >&2\n')
    with pytest.raises(model.BadInput):
        runner.run("broken", "", "")
    runner = fake_bench(tmp_path / "stuck", monkeypatch, "sleep 30\n")
    with pytest.raises(model.BadInput, match="ran past"):
        runner.run("stuck", "", "", minutes=0.01)
