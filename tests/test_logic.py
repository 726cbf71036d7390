"""Logic bench results read from made-up runs."""

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 2.5e-9

SPEC = importlib.util.spec_from_file_location(
    "logic", Path(__file__).resolve().parents[1] / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


def nominal():
    return next(case for case in logic.build_cases() if case.name == "nominal")


def test_good_sequence_passes():
    run = logic.read_run(CASES / "logic_good.txt", PERIOD)
    assert (run.passed, run.results, run.passed_again) == (1, "1111111111", 1)
    assert run.reading_one == pytest.approx(0.15)
    assert len(run.margins) == 10
    assert logic.judge(nominal(), run) == []


def test_wrong_bit_is_read_in_place():
    run = logic.read_run(CASES / "logic_swapped.txt", PERIOD)
    assert (run.passed, run.results) == (0, "1111101111")
    assert logic.judge(nominal(), run) == ["SO reads FAIL with DONE", "step 8 reads 0, 1 expected"]


@pytest.mark.parametrize("name, message", [
    ("logic_short.txt", "ends before bit"),
    ("logic_no_done.txt", "DONE never rises"),
    ("logic_garbled.txt", "not a number"),
    ("logic_missing.txt", "no waveform file"),
])
def test_unreadable_run_raises(name, message):
    with pytest.raises(logic.ReadError, match=message):
        logic.read_run(CASES / name, PERIOD)


def test_predicted_faults():
    cases = {case.name: case for case in logic.build_cases()}
    assert logic.predict(cases["nominal"]) == [1] * 10
    assert logic.predict(cases["unit1_dead"]) == [None, 0, 0, 0, 0, 1, None, 1, 1, 1]
    assert logic.predict(cases["unit6_dead"]) == [1, 1, 0, 1, 0, 1, 1, 1, 1, 0]
    assert logic.predict(cases["en0_stuck_high"]) == [None, 1, 1, 1, 1, 0, None, 1, 1, 1]


def test_garbled_card_raises(tmp_path):
    card = tmp_path / "fitted.inc"
    card.write_text(".model oshbeam_fitted oshbeam (det_slope=700 nokit_gain=1)\n")
    with pytest.raises(logic.ReadError, match="not an oshbeam parameter"):
        logic.read_card(card, logic.model_defaults())
    card.write_text(".model oshbeam_fitted oshbeam (det_slope=700\n+ det_v0=0.55m)\n")
    assert logic.read_card(card, logic.model_defaults()) == {"det_slope": 700.0, "det_v0": 0.55e-3}
