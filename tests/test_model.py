"""Model fit and comparison arithmetic."""

import math

import numpy as np
import pytest

from model import compare
from model import fit as fitting
from measure.steps import WEIGHTS


def test_detector_law_recovered():
    amplitudes = np.array([0, 0.5, 1, 1.5, 2, 3, 4, 6]) * 0.02
    v0, slope, span = 0.72, 900.0, 0.26
    levels = v0 - span * np.tanh(slope * amplitudes ** 2 / 2 / span)
    found_v0, found_slope, found_span, error = fitting.fit_detector(amplitudes, levels)
    assert found_v0 == pytest.approx(v0)
    assert found_slope == pytest.approx(slope, rel=0.02)
    assert found_span == pytest.approx(span, rel=0.02)
    assert error < 1e-3


def test_detector_law_rejects_rising_output():
    amplitudes = np.array([0, 0.01, 0.02, 0.03])
    with pytest.raises(fitting.FitError):
        fitting.fit_detector(amplitudes, [0.5, 0.51, 0.45, 0.4])


def test_detector_law_needs_zero_level_first():
    with pytest.raises(fitting.FitError):
        fitting.fit_detector([0.01, 0.02, 0.03, 0.04], [0.5, 0.4, 0.3, 0.2])


def test_input_compression_recovered_in_either_sweep_order():
    drive = np.linspace(-0.8, 0.8, 41)
    current = 0.012 * 0.3 * np.tanh(drive / 0.3) + 1e-4
    saturation, error = fitting.fit_compression(drive, current)
    assert saturation == pytest.approx(0.3, rel=0.02)
    reversed_saturation, _ = fitting.fit_compression(drive[::-1], current[::-1])
    assert reversed_saturation == pytest.approx(saturation)
    assert error < 0.01
    # twice the saturation voltage must be told apart
    assert fitting.fit_compression(drive, 0.012 * 0.6 * np.tanh(drive / 0.6))[0] == pytest.approx(0.6, rel=0.02)


def test_tanh_fundamental_small_and_large():
    assert fitting.tanh_fundamental(0.001, 1.0)[0] == pytest.approx(0.001, rel=1e-5)
    # a hard limiter's fundamental is 4/pi of its level
    assert fitting.tanh_fundamental(1000.0, 1.0)[0] == pytest.approx(4 / math.pi, rel=0.01)


def test_saturation_recovered():
    currents = np.array([0.5e-3, 1e-3, 2e-3, 4e-3, 8e-3, 15e-3])
    amplitudes = fitting.tanh_fundamental(75 * currents, 0.9)
    saturation, error = fitting.fit_saturation(currents, amplitudes)
    assert saturation == pytest.approx(0.9, rel=0.03)
    assert error < 0.01


def test_values_parse_complex_and_real():
    log = "front_end = -8.5, 16.75\nlevel = 0.25\nnoise line\n"
    assert fitting.one(log, "front_end") == complex(-8.5, 16.75)
    assert fitting.one(log, "level") == 0.25


def test_values_reject_garbled_missing_and_repeated():
    with pytest.raises(fitting.FitError):
        fitting.one("front_end = abc, 1\n", "front_end")
    with pytest.raises(fitting.FitError):
        fitting.one("other = 1\n", "front_end")
    with pytest.raises(fitting.FitError):
        fitting.one("tone = 1\ntone = 2\n", "tone")


def test_cut_replaces_and_drops_instances():
    text = fitting.cut(drop=["xdetector"], replace={"xwire_t3_p": ["vshort_p VCC vga_outp dc 0"]})
    assert text.startswith(".subckt oshbeam")
    assert "vshort_p VCC vga_outp dc 0" in text
    assert "xdetector " not in text
    assert "xwire_t3_n" in text
    assert text.rstrip().endswith(".ends oshbeam")


def test_cut_rejects_an_unknown_instance():
    with pytest.raises(fitting.FitError):
        fitting.cut(drop=["xnothing"])


def gains(scale=1.0, phase=0.0, at=None):
    table = {w: complex(w, 0) for w in WEIGHTS}
    if at is not None:
        table[at] *= scale * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase)))
    return table


def test_gain_error_finds_the_worst_code_in_both_orders():
    chain = gains()
    model = gains(scale=10 ** (0.3 / 20), phase=2.0, at=-7)
    gain, phase = compare.gain_error(chain, model)
    assert gain == pytest.approx(0.3, abs=1e-9)
    assert phase == pytest.approx(2.0, abs=1e-9)
    assert compare.gain_error(model, chain)[0] == pytest.approx(0.3, abs=1e-9)
    # a factor of two is 6 dB
    assert compare.gain_error(chain, gains(scale=2.0, at=12))[0] == pytest.approx(6.0206, abs=1e-3)


def test_gain_error_needs_every_weight():
    chain = gains()
    model = gains()
    del model[5]
    with pytest.raises(fitting.FitError):
        compare.gain_error(chain, model)


def test_selftest_figures():
    readings = {"zero": 0.0, "unit1": 0.2, "null_3_2_1": -0.01, "null_6_3_2_1": 0.004,
                "null_m3_2_1": 0.0, "null_m6_3_2_1": 0.002, "unit3_m2": 0.2}
    one, ratio = compare.selftest_figures(readings)
    assert one == pytest.approx(200)
    assert ratio == pytest.approx(0.05)
    readings["unit1"] = -0.2
    with pytest.raises(fitting.FitError):
        compare.selftest_figures(readings)


def test_code_levels_follow_the_codes():
    text = compare.code_levels(1, 0, 1.2)
    levels = [float(value) for value in text[4:-1].split()[3::4]]
    expected = [1.2 if code[1] & 1 else 0.0 for code in compare.SELFTEST_CODES]
    assert levels == expected


def test_saturation_needs_positive_levels():
    with pytest.raises(fitting.FitError):
        fitting.fit_saturation([1e-3, 2e-3, 4e-3], [0.1, 0.0, 0.3])
    with pytest.raises(fitting.FitError):
        fitting.fit_saturation([1e-3, 2e-3], [0.1, 0.2])


def test_fundamentals_of_a_stepped_tone(tmp_path):
    dwell = 0.8e-9
    time = np.arange(0, 2 * dwell, 0.5e-12)
    amplitude = np.where(time < dwell, 0.1, 0.25)
    wave = amplitude * np.sin(2 * np.pi * 35e9 * time + 0.3)
    path = tmp_path / "tran.txt"
    np.savetxt(path, np.column_stack([time, wave]))
    found = fitting.fundamentals(path, 2, dwell)
    assert found == pytest.approx([0.1, 0.25], rel=1e-3)
    with pytest.raises(fitting.FitError):
        fitting.fundamentals(path, 3, dwell)
    path.write_text("0 abc\n")
    with pytest.raises(fitting.FitError):
        fitting.fundamentals(path, 1, dwell)
