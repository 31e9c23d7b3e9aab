import os

import pytest

from tools import cost_table


def make_job(spec, bench, corner, seconds, log):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text(log)
    os.utime(folder / "run.log.cmd", (1000, 1000))
    os.utime(folder / "run.log", (1000 + seconds, 1000 + seconds))


def test_samples_summed_and_longest_first(tmp_path):
    frame = "Total analysis time (seconds) = {}\nstop_us_a = {}\n"
    make_job(tmp_path, "testmode", "tt_sample_1", 300, frame.format(290, 2.0))
    make_job(tmp_path, "testmode", "tt_sample_2", 500, frame.format(480, 3.0))
    make_job(tmp_path, "convert", "tt", 600, frame.format(590, 5.0) + frame.format(5, 0.5))
    rows = cost_table.table(tmp_path)
    assert rows[0][:3] == ("testmode", "tt_samples", 2)
    assert rows[0][3:] == pytest.approx((800, 770, 5.0))
    assert rows[1][3:] == pytest.approx((600, 595, 5.5))
    text = cost_table.markdown(rows, smallest=700)
    assert "| other benches (1) | | 1 | 600 | 595 | |" in text
    assert "| all | | 3 | 1400 | 1365 | |" in text


def test_folder_without_command_fails(tmp_path):
    (tmp_path / "convert" / "tt").mkdir(parents=True)
    with pytest.raises(cost_table.BadInput):
        cost_table.table(tmp_path)
    with pytest.raises(cost_table.BadInput):
        cost_table.table(tmp_path / "nothing")
