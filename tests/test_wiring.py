from pathlib import Path

import pytest

from tools import wiring

CASE = Path(__file__).parent / "cases" / "wiring_frontend.spice"


def test_known_pairs_and_switched_sum():
    result = wiring.figures(wiring.read_capacitors(CASE))
    assert result["follow_p_ff"] == pytest.approx(40.0)
    assert result["follow_n_ff"] == pytest.approx(21.0)
    assert result["follow_p_vdda_ff"] == pytest.approx(10.0)
    assert result["follow_n_vdda_ff"] == pytest.approx(1.0)
    assert result["follow_mismatch_pct"] == pytest.approx(19 / 30.5 * 100)
    assert result["pre_mismatch_pct"] == pytest.approx(0.2 / 10.1 * 100)
    # the latch coupling counts on both latch nodes
    assert result["latch_p_ff"] == pytest.approx(10.0)
    assert result["latch_mismatch_pct"] == pytest.approx(0.0)
    assert result["worst_mismatch_pct"] == pytest.approx(result["follow_mismatch_pct"])
    assert result["switched_ff"] == pytest.approx(5 + 3 + 3 + 4 + 4 + 10 + 10 + 2 + 2 + 4 * 1)


def test_mismatch_does_not_depend_on_order():
    assert wiring.mismatch(40.0, 21.0) == pytest.approx(wiring.mismatch(21.0, 40.0))
    assert wiring.mismatch(40.0, 21.0) > 60


def test_worst_is_taken_whichever_pair_is_worse(tmp_path):
    text = CASE.read_text().replace("xcmp_pre_n VSS 10.2f", "xcmp_pre_n VSS 30f")
    text = text.replace("Cw1 xcmp_follow_p VDDA 10e-15", "Cw1 xcmp_follow_n VDDA 9e-15")
    netlist = tmp_path / "case.spice"
    netlist.write_text(text)
    result = wiring.figures(wiring.read_capacitors(netlist))
    assert result["follow_mismatch_pct"] == pytest.approx(0.0)
    assert result["worst_mismatch_pct"] == pytest.approx(100.0)


def test_missing_pair_net_fails(tmp_path, capsys):
    netlist = tmp_path / "case.spice"
    netlist.write_text(CASE.read_text().replace("xcmp_pre_n", "xcmp_other"))
    assert wiring.main([str(netlist)]) == 1
    assert "xcmp_pre_n" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, capsys):
    netlist = tmp_path / "case.spice"
    netlist.write_text(CASE.read_text().replace("10.2f", "ten"))
    assert wiring.main([str(netlist)]) == 1
    assert "error" in capsys.readouterr().err


def test_netlist_without_capacitors_fails(tmp_path):
    netlist = tmp_path / "case.spice"
    netlist.write_text("* empty\n.subckt elb_frontend A B\n.ends\n")
    with pytest.raises(wiring.BadInput):
        wiring.read_capacitors(netlist)


def test_prints_figures(capsys):
    assert wiring.main([str(CASE)]) == 0
    out = capsys.readouterr().out
    assert "worst_mismatch_pct = 62.295" in out
    assert "switched_ff = 47.000" in out
