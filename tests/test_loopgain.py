import numpy as np
import pytest

from tools import loopgain


def closed_loop(frequency, gain, poles):
    loop = gain * np.ones_like(frequency, dtype=complex)
    for pole in poles:
        loop /= 1 + 1j * frequency / pole
    return loop / (1 + loop)


def write(path, frequency, closed):
    path.write_text("".join(f"{f:.9e} {h.real:.12e} {h.imag:.12e}\n" for f, h in zip(frequency, closed)))


def test_two_pole_known_margin(tmp_path):
    # 60 dB with poles at 1 kHz and 1 MHz crosses near 786 kHz with 51.9 degrees of margin
    frequency = np.logspace(0, 9, 901)
    write(tmp_path / "loop_case.txt", frequency, closed_loop(frequency, 1000, [1e3, 1e6]))
    margin, crossing = loopgain.phase_margin(*loopgain._closed_to_loop(loopgain.read_response(tmp_path / "loop_case.txt")))
    assert margin == pytest.approx(51.9, abs=0.3)
    assert crossing == pytest.approx(786e3, rel=0.02)


def test_single_pole_is_ninety_degrees(tmp_path):
    frequency = np.logspace(0, 9, 901)
    write(tmp_path / "loop.txt", frequency, closed_loop(frequency, 1000, [1e3]))
    margin, _ = loopgain.phase_margin(*loopgain._closed_to_loop(loopgain.read_response(tmp_path / "loop.txt")))
    assert margin == pytest.approx(90, abs=0.5)


def test_smallest_margin_of_several_crossings():
    frequency = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    # |L| falls through 1 twice; the second crossing has less margin
    loop = np.array([10, 0.5, 10, 0.5, 0.1]) * np.exp(1j * np.radians([0, -60, -90, -150, -170]))
    margin, _ = loopgain.phase_margin(frequency, loop)
    # the same worst crossing placed first
    reverse = np.array([10, 0.5, 10, 0.5, 0.1]) * np.exp(1j * np.radians([-90, -150, 0, -60, -170]))
    other, _ = loopgain.phase_margin(frequency, reverse)
    share = np.log10(10) / (np.log10(10) - np.log10(0.5))
    assert margin == pytest.approx(180 - 90 - 60 * share, abs=1e-6)
    assert other == pytest.approx(margin, abs=1e-6)


def test_no_crossing_fails():
    frequency = np.array([1.0, 2.0, 3.0])
    with pytest.raises(loopgain.BadInput):
        loopgain.phase_margin(frequency, np.array([0.5, 0.4, 0.3], dtype=complex))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "loop_x.txt").write_text("1 0.5 0.1\n2 nan-ish 0\n3 0.1 0\n")
    with pytest.raises(loopgain.BadInput):
        loopgain.read_response(tmp_path / "loop_x.txt")
    assert loopgain.main([str(tmp_path)]) == 1


def test_empty_folder_fails(tmp_path):
    assert loopgain.main([str(tmp_path)]) == 1


def test_case_names():
    assert loopgain.case_name("loop_open_120n.txt") == "open_120n"
    assert loopgain.case_name("loop.txt") == ""
