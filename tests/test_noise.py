"""Noise-figure measurement against known noise."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import noise
from measure.spice_data import DataError

CASES = Path(__file__).parent / "cases"
REFERENCE = 4 * noise.BOLTZMANN * 290 * 50


def test_noiseless_circuit_is_zero_db():
    assert noise.noise_figure_db([0.0])[0] == pytest.approx(0)


def test_added_source_noise_is_three_db():
    assert noise.noise_figure_db([REFERENCE])[0] == pytest.approx(10 * math.log10(2))


def test_negative_density_fails():
    with pytest.raises(DataError):
        noise.noise_figure_db([-1e-20])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is installed by .ci/run")
def test_matched_pad_at_290_kelvin(tmp_path):
    subprocess.run(["ngspice", "-b", str(CASES / "noise_pad.sp")], cwd=tmp_path, check=True,
                   capture_output=True)
    assert noise.main([str(tmp_path)]) == 0
    frequency = np.loadtxt(tmp_path / "noise_in.txt")
    figure = noise.noise_figure_db(frequency[:, 1])
    # a matched 6 dB pad at 290 K has F = 4
    assert figure.max() == pytest.approx(10 * math.log10(4), abs=0.01)


@pytest.mark.parametrize("order", [(1e-19, 4e-19), (4e-19, 1e-19)])
def test_worst_in_band_point_wins(tmp_path, order, capsys):
    rows = [(26e9, order[0]), (35e9, 2e-19), (43e9, order[1]), (50e9, 9e-18)]
    (tmp_path / "noise_in.txt").write_text("".join(f"{f:.6e} {v:.6e}\n" for f, v in rows))
    shutil.copy(CASES / "noise_35g_ascii.txt", tmp_path / "noise_35g.raw")
    assert noise.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    expected = 10 * math.log10(1 + 4e-19 / REFERENCE)
    assert f"nf_max_db = {expected:.4g}" in printed


def test_missing_raw_file_fails(tmp_path):
    (tmp_path / "noise_in.txt").write_text("3.5e10 1e-19\n")
    assert noise.main([str(tmp_path)]) == 1
