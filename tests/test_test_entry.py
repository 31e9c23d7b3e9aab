from pathlib import Path

import numpy as np
import pytest

from tools import test_entry

CASES = Path(__file__).parent / "cases" / "test_entry"


def write_wave(path, time, *vectors):
    path.write_text("".join(" ".join(f"{t:.10e} {v:.10e}" for v in values) + "\n"
                            for t, *values in zip(time, *vectors)))


def run_folder(tmp_path, we_of_time, level_3=0.4, level_15=0.4, log="No. of Data Rows : 1\n"):
    """A synthetic run: TEST rises at 200 us, TCODE steps up at 1020 us and down at 1060 us, the run ends at 1100 us."""
    time = np.arange(0, 1100e-6 + 1e-9, 0.1e-6)
    test = np.where(time > 200e-6, 1.2, 0.0)
    msb = np.where((time > 1020e-6) & (time <= 1060e-6), 1.2, 0.0)
    write_wave(tmp_path / "test_entry_we.txt", time, we_of_time(time), np.full_like(time, 0.5), test, msb)
    write_wave(tmp_path / "test_entry_dc3.txt", [0.0], [level_3], [0.98])
    write_wave(tmp_path / "test_entry_dc15.txt", [0.0], [level_15], [1.04])
    (tmp_path / "run.log").write_text(log)
    return tmp_path


def decaying(start, amplitude, tau, level=0.4):
    return lambda time: level + np.where(time > start, amplitude * np.exp(-(time - start) / tau), 0.0)


def test_exponential_known_answer(tmp_path):
    # 2 mV decaying with 10 us is inside 0.1 mV after 10 us x ln(20) = 29.96 us
    figures = test_entry.measure(run_folder(tmp_path, decaying(200e-6, 2e-3, 10e-6)))
    assert figures["entry_settle_us"] == pytest.approx(10 * np.log(20), abs=0.05)
    assert figures["code_up_settle_us"] == 0
    assert figures["code_down_settle_us"] == 0


def test_negative_excursion_counts_as_much(tmp_path):
    up = test_entry.measure(run_folder(tmp_path, decaying(200e-6, 2e-3, 10e-6)))
    down = test_entry.measure(run_folder(tmp_path, decaying(200e-6, -2e-3, 10e-6)))
    assert down["entry_settle_us"] == pytest.approx(up["entry_settle_us"], abs=1e-6)


def test_settled_against_the_dc_level_not_the_end_value(tmp_path):
    # WE held 0.5 mV away for the whole run reads the whole window, over the 800 us frame
    figures = test_entry.measure(run_folder(tmp_path, lambda time: np.full_like(time, 0.4005)))
    assert figures["entry_settle_us"] == pytest.approx(820, abs=1e-6)
    assert figures["entry_settle_us"] > 800
    assert figures["entry_end_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["code_up_settle_us"] == pytest.approx(40, abs=1e-6)
    assert figures["code_down_end_mv"] == pytest.approx(0.5, abs=1e-6)


def test_each_code_has_its_own_level(tmp_path):
    # WE sits at the code-15 level while that code is on: only the code-3 windows see it away
    def we(time):
        return np.where((time > 1020e-6) & (time <= 1060e-6), 0.4003, 0.4)

    # the sample at each step still holds the old level, so the figures are within one sample of zero
    figures = test_entry.measure(run_folder(tmp_path, we, level_15=0.4003))
    assert figures["entry_settle_us"] == 0
    assert figures["code_up_settle_us"] < 0.1
    assert figures["code_down_settle_us"] < 0.1
    swapped = test_entry.measure(run_folder(tmp_path, we, level_3=0.4003, level_15=0.4))
    assert swapped["entry_settle_us"] == pytest.approx(820, abs=1e-6)
    assert swapped["code_up_settle_us"] == pytest.approx(40, abs=1e-6)


def test_later_step_is_timed_from_its_own_edge(tmp_path):
    # 1 mV at the down step decaying with 2 us: 2 us x ln(10) = 4.61 us
    figures = test_entry.measure(run_folder(tmp_path, decaying(1060e-6, 1e-3, 2e-6)))
    assert figures["code_down_settle_us"] == pytest.approx(2 * np.log(10), abs=0.05)
    assert figures["entry_settle_us"] == 0


def test_transient_fallback_fails(tmp_path):
    folder = run_folder(tmp_path, decaying(200e-6, 2e-3, 10e-6),
                        log="Note: Starting source stepping\nWarning: source stepping failed\n"
                            "Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(test_entry.BadInput, match="transient"):
        test_entry.measure(folder)
    assert test_entry.main([str(folder)]) == 1


def test_logged_fallback_of_a_real_run_fails():
    with pytest.raises(test_entry.BadInput):
        test_entry.check_log((CASES / "fallback_run.log").read_text())


def test_short_entry_window_fails(tmp_path):
    time = np.arange(0, 400e-6, 0.1e-6)
    test = np.where(time > 100e-6, 1.2, 0.0)
    msb = np.where((time > 300e-6) & (time <= 350e-6), 1.2, 0.0)
    write_wave(tmp_path / "test_entry_we.txt", time, np.full_like(time, 0.4), np.full_like(time, 0.5), test, msb)
    write_wave(tmp_path / "test_entry_dc3.txt", [0.0], [0.4], [0.98])
    write_wave(tmp_path / "test_entry_dc15.txt", [0.0], [0.4], [1.04])
    (tmp_path / "run.log").write_text("")
    with pytest.raises(test_entry.BadInput, match="entry window"):
        test_entry.measure(tmp_path)


def test_missing_level_fails(tmp_path):
    folder = run_folder(tmp_path, decaying(200e-6, 2e-3, 10e-6))
    (folder / "test_entry_dc15.txt").unlink()
    assert test_entry.main([str(folder)]) == 1


def test_garbled_waveform_fails(tmp_path):
    folder = run_folder(tmp_path, decaying(200e-6, 2e-3, 10e-6))
    lines = (folder / "test_entry_we.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e-01", "e-0x", 1)
    (folder / "test_entry_we.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(test_entry.BadInput):
        test_entry.measure(folder)


def test_test_never_rising_fails(tmp_path):
    folder = run_folder(tmp_path, decaying(200e-6, 2e-3, 10e-6))
    rows = np.loadtxt(folder / "test_entry_we.txt")
    rows[:, 5] = 0.0
    np.savetxt(folder / "test_entry_we.txt", rows)
    with pytest.raises(test_entry.BadInput, match="TEST"):
        test_entry.measure(folder)

