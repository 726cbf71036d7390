"""Gain-step measurement against known gains."""

import cmath
import math

import pytest

from measure import steps
from measure.spice_data import DataError

UNIT = 0.2 * cmath.exp(1j * 0.7)


def write(path, gains):
    path.write_text("".join(f"{w} {g.real:.9g} {g.imag:.9g}\n" for w, g in gains.items()))
    return path


def ideal():
    return {w: UNIT * w for w in steps.WEIGHTS}


def measure(tmp_path, gains):
    return steps.figures(steps.read_codes(write(tmp_path / "steps.txt", gains)))


def test_ideal_array_has_no_error(tmp_path):
    result = measure(tmp_path, ideal())
    assert result["error_db"] < 1e-6
    assert result["error_w1_db"] < 1e-6
    assert result["phase_spread_deg"] < 1e-6
    assert result["sign_errors"] == 0


def test_doubled_code_is_six_db(tmp_path):
    gains = ideal()
    gains[5] *= 2
    result = measure(tmp_path, gains)
    assert result["error_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert result["error_w1_db"] < 1e-6


def test_unit_code_is_judged_apart(tmp_path):
    gains = ideal()
    gains[-1] *= 0.5
    result = measure(tmp_path, gains)
    assert result["error_w1_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert result["error_db"] < 1e-6


def test_each_sign_is_relative_to_its_own_maximum(tmp_path):
    gains = ideal()
    for w in range(1, 13):
        gains[-w] *= 1.5
    result = measure(tmp_path, gains)
    assert result["error_db"] < 1e-6
    assert result["gain_ratio_db"] == pytest.approx(-20 * math.log10(1.5), abs=1e-6)


def test_swapped_sign_is_counted(tmp_path):
    gains = ideal()
    gains[-4] = -gains[-4]
    result = measure(tmp_path, gains)
    assert result["sign_errors"] == 1
    assert result["phase_spread_deg"] == pytest.approx(180, abs=1e-6)


@pytest.mark.parametrize("order", [(3, 9), (9, 3)])
def test_worst_error_wins_in_either_order(tmp_path, order):
    gains = ideal()
    gains[order[0]] *= 10 ** (0.5 / 20)
    gains[order[1]] *= 10 ** (-0.8 / 20)
    assert measure(tmp_path, gains)["error_db"] == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("order", [(2, -7), (-7, 2)])
def test_worst_phase_spread_wins_in_either_order(tmp_path, order):
    gains = ideal()
    gains[order[0]] *= cmath.exp(1j * math.radians(3))
    gains[order[1]] *= cmath.exp(1j * math.radians(-5))
    assert measure(tmp_path, gains)["phase_spread_deg"] == pytest.approx(5, abs=1e-6)


def test_missing_code_fails(tmp_path):
    gains = ideal()
    del gains[7]
    with pytest.raises(DataError, match="missing"):
        measure(tmp_path, gains)


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "steps.txt", ideal())
    path.write_text(path.read_text() + "12 0.1 oops\n")
    with pytest.raises(DataError):
        steps.read_codes(path)


def test_missing_file_fails(tmp_path):
    assert steps.main([str(tmp_path)]) == 1
