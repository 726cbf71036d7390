"""Tone fit, receive gain and compression point against known waveforms."""

import math

import numpy as np
import pytest

from measure import tone
from measure.spice_data import DataError

STEP = 0.5e-12


def write(path, output, source, stop=1.0e-9):
    time = np.arange(0, stop, STEP)
    rows = [f"{t:.6e} {o:.9e} {t:.6e} {s:.9e}\n" for t, o, s in zip(time, output(time), source(time))]
    path.write_text("".join(rows))
    return path


def sine(amplitude, phase=0.0, offset=0.0):
    return lambda t: offset + amplitude * np.cos(2 * np.pi * tone.TONE_HZ * t + phase)


def test_phasor_of_a_cosine():
    time = np.arange(0, 1e-9, STEP)
    value = tone.phasor(time, 0.3 + 0.2 * np.cos(2 * np.pi * 35e9 * time - 0.4))
    assert abs(value) == pytest.approx(0.2, rel=1e-6)
    assert np.angle(value) == pytest.approx(-0.4, abs=1e-6)


def test_half_amplitude_is_minus_three_db(tmp_path):
    # 2 |Vd|^2 / |Es|^2: half the EMF at the pair is 0.5, -3.01 dB
    gain, _ = tone.transducer_gain_db(write(tmp_path / "w.txt", sine(0.05), sine(0.1)))
    assert gain == pytest.approx(10 * math.log10(0.5), abs=1e-4)


def test_available_power_of_minus_forty_dbm(tmp_path):
    emf = math.sqrt(400 * 1e-7)
    path = write(tmp_path / "w.txt", sine(0.01), sine(emf))
    assert tone.available_dbm(path) == pytest.approx(-40, abs=1e-4)


def test_sign_shows_in_the_phase(tmp_path):
    _, ratio = tone.transducer_gain_db(write(tmp_path / "w.txt", sine(-0.2), sine(0.1)))
    assert ratio.real == pytest.approx(-2, rel=1e-6)


def write_receive(path, positive, negative, switch=1.2e-9, stop=2.6e-9):
    """One run whose sign drive rises at `switch`, the output amplitude changing with it."""
    time = np.arange(0, stop, STEP)
    source = sine(0.1)(time)
    output = np.where(time < switch, sine(positive)(time), sine(-negative)(time))
    drive = np.where(time < switch, 0.0, 1.2)
    rows = [f"{t:.6e} {o:.9e} {t:.6e} {s:.9e} {t:.6e} {d:.3f}\n"
            for t, o, s, d in zip(time, output, source, drive)]
    path.write_text("".join(rows))
    return path


@pytest.mark.parametrize("levels", [(0.4, 0.3), (0.3, 0.4)])
def test_receive_takes_the_lower_sign(tmp_path, levels):
    write_receive(tmp_path / "recv.txt", *levels)
    result = tone.receive(tmp_path)
    assert result["gain_db"] == pytest.approx(10 * math.log10(2 * 9), abs=1e-4)
    assert result["gain_pos_db"] == pytest.approx(10 * math.log10(2 * (levels[0] / 0.1) ** 2), abs=1e-4)
    assert result["sign_phase_deg"] == pytest.approx(180, abs=1e-3)


def test_receive_sees_a_sign_that_does_not_flip(tmp_path):
    write_receive(tmp_path / "recv.txt", 0.3, -0.3)
    assert tone.receive(tmp_path)["sign_phase_deg"] == pytest.approx(0, abs=1e-3)


def test_receive_without_a_sign_change_fails(tmp_path):
    path = write_receive(tmp_path / "recv.txt", 0.3, 0.3, switch=5e-9)
    with pytest.raises(DataError, match="never switches"):
        tone.receive(tmp_path)
    assert path.exists()


DWELL = 0.5e-9


def write_steps(path, powers, gain_at):
    """One run whose source steps through `powers` (dBm), each for DWELL."""
    time = np.arange(0, DWELL * len(powers), STEP)
    index = np.minimum((time // DWELL).astype(int), len(powers) - 1)
    emf = np.sqrt(400 * 1e-3 * 10 ** (np.array(powers)[index] / 10))
    gain = np.array([gain_at(power) for power in powers])[index]
    carrier = np.cos(2 * np.pi * tone.TONE_HZ * time)
    output = emf * np.sqrt(10 ** (gain / 10) / 2) * carrier
    rows = [f"{t:.6e} {o:.9e} {t:.6e} {s:.9e}\n" for t, o, s in zip(time, output, emf * carrier)]
    path.write_text("".join(rows))


def test_compression_point(tmp_path):
    # a gain of 10 dB that falls by 1 dB per 10 dB of input above -30 dBm
    powers = [-50, -40, -30, -20, -10, 0]
    write_steps(tmp_path / "comp.txt", powers, lambda power: 10 - max(0, power + 30) / 10)
    result = tone.compression(tmp_path, len(powers), DWELL)
    assert result["ip1db_dbm"] == pytest.approx(-20, abs=0.01)
    assert result["small_signal_gain_db"] == pytest.approx(10, abs=1e-3)


def test_compression_point_halves_with_a_steeper_fall(tmp_path):
    powers = [-50, -40, -30, -20, -10, 0]
    write_steps(tmp_path / "comp.txt", powers, lambda power: 10 - max(0, power + 30) / 5)
    assert tone.compression(tmp_path, len(powers), DWELL)["ip1db_dbm"] == pytest.approx(-25, abs=0.01)


def test_no_compression_fails(tmp_path):
    write_steps(tmp_path / "comp.txt", [-50, -40, -30], lambda power: 10)
    with pytest.raises(DataError, match="did not compress"):
        tone.compression(tmp_path, 3, DWELL)


def test_run_shorter_than_its_levels_fails(tmp_path):
    write_steps(tmp_path / "comp.txt", [-50, -40, -30], lambda power: 10)
    with pytest.raises(DataError, match="ends before"):
        tone.compression(tmp_path, 4, DWELL)


def test_short_waveform_fails(tmp_path):
    path = write(tmp_path / "w.txt", sine(0.1), sine(0.1), stop=100e-12)
    with pytest.raises(DataError, match="shorter"):
        tone.transducer_gain_db(path)


def test_garbled_and_missing_files_fail(tmp_path):
    path = write_receive(tmp_path / "recv.txt", 0.3, 0.3)
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(DataError):
        tone.receive(tmp_path)
    assert tone.main(["receive", str(tmp_path)]) == 1
    assert tone.main(["receive", str(tmp_path / "nothing")]) == 1
