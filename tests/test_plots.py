import pytest

from tools import plots


def write_model(folder, corner, text):
    log = folder / "spec/model" / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_model_curves_by_corner(tmp_path):
    write_model(tmp_path, "tt", "err_100n_pct = 2.2\nerr_600n_pct = -3.1\ntransistor_err_100n_pct = 2.5\n")
    write_model(tmp_path, "tt_temp_70", "err_100n_pct = 9\n")
    curves = plots.model_curves([tmp_path])
    assert list(curves) == ["tt"]
    points, own = curves["tt"]
    assert points == [(100e-9, 2.2), (600e-9, -3.1)]
    assert own == 2.5


def test_missing_or_empty_model_output_fails(tmp_path):
    with pytest.raises(plots.BadInput):
        plots.model_curves([tmp_path])
    write_model(tmp_path, "slow", "lowest_pa = 13\n")
    with pytest.raises(plots.BadInput):
        plots.model_curves([tmp_path])


def test_transistor_points_need_a_table(tmp_path):
    with pytest.raises(plots.BadInput):
        plots.transistor_points([tmp_path])
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text(
        "row,where,value,unit,netlist\nconvert_600n,fast vset=0.7,-2.5,%,layout\npower,tt,268,uW,layout\n")
    assert plots.transistor_points([tmp_path]) == [("fast", 600e-9, -2.5, "layout")]
