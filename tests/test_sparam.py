"""S-parameter measurement against known networks."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import sparam
from measure.spice_data import DataError

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.linspace(1e9, 100e9, 199)


def write_ports(folder, s):
    """wrdata files of port voltages for a known single-ended S-matrix (EMF 1 V)."""
    for column in range(3):
        rows = []
        for index, frequency in enumerate(FREQUENCY):
            fields = []
            for row in range(3):
                voltage = (s[index, row, column] + (row == column)) / 2
                fields += [frequency, voltage.real, voltage.imag]
            rows.append(" ".join(f"{value:.12e}" for value in fields) + "\n")
        (folder / f"sp_port{column + 1}.txt").write_text("".join(rows))


def network(s21, s31, s11=0.1, s22=0.0, s33=0.0):
    s = np.zeros((len(FREQUENCY), 3, 3), dtype=complex)
    s[:, 0, 0], s[:, 1, 1], s[:, 2, 2] = s11, s22, s33
    s[:, 1, 0] = s21
    s[:, 2, 0] = s31
    return s


def measure(folder):
    return sparam.figures(*sparam.mixed_mode(sparam.single_ended(folder)))


def test_balanced_six_db_pad(tmp_path):
    write_ports(tmp_path, network(0.5 / math.sqrt(2), -0.5 / math.sqrt(2)))
    result = measure(tmp_path)
    assert result["s21_min_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-6)
    assert result["s11_max_db"] == pytest.approx(-20, abs=1e-6)


def test_output_sign_matters(tmp_path):
    write_ports(tmp_path, network(0.5, -0.1))
    assert measure(tmp_path)["s21_min_db"] == pytest.approx(20 * math.log10(0.6 / math.sqrt(2)), abs=1e-6)
    write_ports(tmp_path, network(0.5, 0.1))
    assert measure(tmp_path)["s21_min_db"] == pytest.approx(20 * math.log10(0.4 / math.sqrt(2)), abs=1e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_band_edges_pick_the_worst_in_either_order(tmp_path, reverse):
    low, high = 0.5, 0.25
    if reverse:
        low, high = high, low
    gain = np.where(FREQUENCY < 34.5e9, low, high)
    match = np.where(FREQUENCY < 34.5e9, 0.1, 0.3) if reverse else np.where(FREQUENCY < 34.5e9, 0.3, 0.1)
    write_ports(tmp_path, network(gain / math.sqrt(2), -gain / math.sqrt(2), s11=match))
    result = measure(tmp_path)
    assert result["s21_min_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-6)
    assert result["s21_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-6)
    assert result["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)


def test_gain_outside_the_band_is_ignored(tmp_path):
    gain = np.where((FREQUENCY >= 26e9) & (FREQUENCY <= 43e9), 0.5, 0.01)
    write_ports(tmp_path, network(gain / math.sqrt(2), -gain / math.sqrt(2)))
    assert measure(tmp_path)["s21_min_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-6)


def test_mu_of_a_unilateral_two_port():
    s = np.zeros((1, 2, 2), dtype=complex)
    # unilateral: mu = 1 / |S22|
    s[0] = [[0.5, 0], [4, 0.5]]
    assert sparam.mu_factor(s)[0] == pytest.approx(2.0)
    s[0] = [[0.5, 0], [4, 1.2]]
    assert sparam.mu_factor(s)[0] < 1


def test_mu_with_feedback():
    s = np.array([[[0.2, 0.1], [3.0, 0.4]]], dtype=complex)
    delta = 0.2 * 0.4 - 0.1 * 3.0
    expected = (1 - 0.04) / (abs(0.4 - delta * 0.2) + 0.3)
    assert sparam.mu_factor(s)[0] == pytest.approx(expected)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is installed by .ci/run")
def test_series_resistor_through_ngspice(tmp_path):
    subprocess.run(["ngspice", "-b", str(CASES / "sparam_series.sp")], cwd=tmp_path, check=True,
                   capture_output=True)
    network_ = sparam.single_ended(tmp_path)
    # a 50 ohm series element between two 50 ohm ports: S11 = 1/3, S21 = 2/3
    assert network_.s[10, 0, 0] == pytest.approx(1 / 3, abs=1e-6)
    assert network_.s[10, 1, 0] == pytest.approx(2 / 3, abs=1e-6)
    assert network_.s[10, 2, 2] == pytest.approx(1, abs=1e-6)
    result = measure(tmp_path)
    assert result["s21_min_db"] == pytest.approx(20 * math.log10(2 / 3 / math.sqrt(2)), abs=1e-4)
    assert result["mu_min"] >= 1 - 1e-9


def test_garbled_port_file_fails(tmp_path):
    write_ports(tmp_path, network(0.5, -0.5))
    path = tmp_path / "sp_port2.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3][:40]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="columns"):
        sparam.single_ended(tmp_path)


def test_missing_port_file_fails(tmp_path):
    write_ports(tmp_path, network(0.5, -0.5))
    (tmp_path / "sp_port3.txt").unlink()
    assert sparam.main([str(tmp_path)]) == 1
