"""Coupled-pair arithmetic and netlist reading of the transformer stagger."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import stagger  # noqa: E402

CASES = Path(__file__).parent / "cases"
CHAIN = CASES / "stagger_chain.sp"
MODEL = CASES / "stagger_transformer.sp"


def pair(l1, c1, l2, c2, k):
    mutual = k * math.sqrt(l1 * l2)
    return np.array([[l1, mutual], [mutual, l2]]), np.diag([c1, c2])


def read(tmp_path, text):
    path = tmp_path / "chain.sp"
    path.write_text(text)
    return stagger.read_transformers(path, MODEL)


# Identical tanks

@pytest.mark.parametrize("k", [0.1, 0.34, 0.48, 0.79])
def test_identical_tanks(k):
    inductance, capacitance = pair(500e-12, 40e-15, 500e-12, 40e-15, k)
    f0 = stagger.resonance(500e-12, 40e-15)
    f_low, f_high = stagger.modes(inductance, capacitance)
    assert f_low == pytest.approx(f0 / math.sqrt(1 + k), rel=1e-9)
    assert f_high == pytest.approx(f0 / math.sqrt(1 - k), rel=1e-9)
    assert stagger.coupling_from_modes(f_low, f_high) == pytest.approx(k, rel=1e-9)


# Unequal tanks, closed form of the two modes

@pytest.mark.parametrize("order", ["primary first", "secondary first"])
def test_unequal_tanks(order):
    k = 0.4
    first, second = (1.2e-9, 12e-15), (300e-12, 35e-15)
    if order == "secondary first":
        first, second = second, first
    inductance, capacitance = pair(*first, *second, k)
    a, b = first[0] * first[1], second[0] * second[1]
    root = math.sqrt((a - b) ** 2 + 4 * k * k * a * b)
    expected_low = 1 / (2 * math.pi * math.sqrt((a + b + root) / 2))
    expected_high = 1 / (2 * math.pi * math.sqrt((a + b - root) / 2))

    f_low, f_high = stagger.modes(inductance, capacitance)
    assert f_low == pytest.approx(expected_low, rel=1e-9)
    assert f_high == pytest.approx(expected_high, rel=1e-9)
    assert f_low < min(stagger.resonance(*first), stagger.resonance(*second))
    assert f_high > max(stagger.resonance(*first), stagger.resonance(*second))
    assert stagger.coupling_from_modes(f_low, f_high) == pytest.approx(root / (a + b), rel=1e-9)
    assert stagger.coupling_from_modes(f_low, f_high) > k


def test_swapped_modes_rejected():
    with pytest.raises(ValueError):
        stagger.coupling_from_modes(40e9, 30e9)


# Loaded pair

def test_transimpedance_peaks_at_modes():
    inductance, capacitance = pair(500e-12, 40e-15, 500e-12, 40e-15, 0.3)
    frequency = np.linspace(20e9, 60e9, 40001)
    response = stagger.transimpedance(frequency, inductance, [1e-3, 1e-3], capacitance, [0, 0])
    f_low, f_high = stagger.modes(inductance, capacitance)
    found = stagger.peaks(frequency, response)
    assert len(found) == 2
    assert found[0] == pytest.approx(f_low, rel=1e-3)
    assert found[1] == pytest.approx(f_high, rel=1e-3)


def test_loaded_q():
    inductance = 500e-12
    reactance = 2 * math.pi * 35e9 * inductance
    assert stagger.loaded_q(inductance, reactance / 12, 0) == pytest.approx(12)
    assert stagger.loaded_q(inductance, 0, 1 / (4 * reactance)) == pytest.approx(4)


def test_load_fit():
    frequency = np.linspace(20e9, 50e9, 31)
    admittance = 2.6e-3 + 2j * math.pi * frequency * 11.7e-15
    conductance, capacitance, spread = stagger.fit_load(frequency, 1 / admittance)
    assert conductance == pytest.approx(2.6e-3, rel=1e-9)
    assert capacitance == pytest.approx(11.7e-15, rel=1e-9)
    assert spread < 1e-9


# Netlist reading

def test_chain_parameters():
    first, second, third = stagger.read_transformers(CHAIN, MODEL)
    assert [item.label for item in (first, second, third)] == ["T1", "T2", "T3"]
    assert first.parameters["lp"] == pytest.approx(1e-9)
    assert first.parameters["ls"] == pytest.approx(0.8e-9)
    assert first.parameters["k"] == pytest.approx(0.6)
    assert second.parameters["ls"] == pytest.approx(500e-12)
    assert second.parameters["cps"] == pytest.approx(2e-15)
    assert third.parameters["lp"] == pytest.approx(250e-12)
    assert third.parameters["cps"] == pytest.approx(3e-15)
    assert third.nets["s1"] == "outp"


def test_chain_windings():
    first, second, third = stagger.read_transformers(CHAIN, MODEL)
    primary, secondary = first.windings
    assert not primary.differential
    assert primary.nets == ("col", "feed")
    assert first.nets[primary.floating] == "open1"
    assert secondary.differential and secondary.nets == ("a_p", "a_n")
    assert all(winding.differential for winding in second.windings + third.windings)


def test_port_model():
    first, _, third = stagger.read_transformers(CHAIN, MODEL)

    # Half of T1's primary carries current
    inductance, resistance, capacitance = stagger.port_model(first)
    assert inductance[0, 0] == pytest.approx(1e-9 / 2.5, rel=1e-9)
    assert inductance[1, 1] == pytest.approx(0.8e-9, rel=1e-9)
    k_port = inductance[0, 1] / math.sqrt(inductance[0, 0] * inductance[1, 1])
    assert k_port == pytest.approx(0.6 * math.sqrt(1.25 / 2), rel=1e-9)
    assert resistance[0] == pytest.approx(6.283185 * 30e9 * 1e-9 / 20, rel=1e-9)
    assert capacitance[0, 0] == pytest.approx(4e-15 + 1e-15, rel=1e-9)

    # Whole windings couple by k
    inductance, resistance, capacitance = stagger.port_model(third)
    assert inductance[0, 0] == pytest.approx(250e-12, rel=1e-9)
    assert inductance[1, 1] == pytest.approx(1.1e-9, rel=1e-9)
    k_port = inductance[0, 1] / math.sqrt(inductance[0, 0] * inductance[1, 1])
    assert k_port == pytest.approx(0.35, rel=1e-9)
    assert capacitance[0, 0] == pytest.approx(8e-15 / 4 + 3e-15 / 4, rel=1e-9)
    assert capacitance[0, 1] == pytest.approx(-3e-15 / 4, rel=1e-9)


def test_missing_instance(tmp_path):
    text = CHAIN.read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.upper().startswith("XT3"))
    with pytest.raises(stagger.NetlistError, match="xt3"):
        read(tmp_path, cut)


def test_missing_file(tmp_path):
    with pytest.raises(stagger.NetlistError):
        stagger.read_transformers(tmp_path / "none.sp", MODEL)


@pytest.mark.parametrize("broken", [
    "xt2 b_p VCC b_n c_p c_ct c_n transformer lp=1.2x k=0.45",
    "xt2 b_p VCC b_n c_p c_n transformer lp=1.2n k=0.45",
    "xt2 b_p VCC b_n c_p c_ct c_n transformer lp=1.2n k=",
    "xt2 b_p VCC b_n c_p c_ct c_n transformer lp=1.2n kk=0.45",
    "xt2 b_p VCC b_n c_p c_ct c_n inductor lp=1.2n k=0.45",
])
def test_garbled_instance(tmp_path, broken):
    lines = [broken if line.startswith("xt2 ") else line for line in CHAIN.read_text().splitlines()]
    with pytest.raises(stagger.NetlistError):
        read(tmp_path, "\n".join(lines))
