"""Probe generator: every npn13G2 below a bench, with hierarchical node names."""

import shutil
import subprocess
from pathlib import Path

import pytest

from measure import probes

CASES = Path(__file__).parent / "cases"


def generate(tmp_path, deck_text=None):
    deck = CASES / "probe_chain.sp"
    if deck_text is not None:
        deck = tmp_path / "deck.sp"
        deck.write_text(deck_text)
    output = tmp_path / "probes.sp"
    code = probes.main([str(deck), str(CASES / "probe_cells.sp"), "--output", str(output)])
    return code, output


def test_nodes_follow_the_hierarchy(tmp_path):
    code, output = generate(tmp_path)
    assert code == 0
    text = output.read_text()
    assert "vecmax(v(xtop.col)-v(mid))" in text
    assert "vecmax(v(vcc)-v(xtop.xinner.tap))" in text


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is installed by .ci/run")
@pytest.mark.parametrize("lower", [1500, 100])
def test_largest_voltage_through_ngspice(tmp_path, lower):
    code, output = generate(tmp_path)
    assert code == 0
    cells = (CASES / "probe_cells.sp").read_text().replace("rmid out gnd 1500", f"rmid out gnd {lower}")
    deck = (CASES / "probe_chain.sp").read_text().replace("op\n", "op\n" + output.read_text())
    (tmp_path / "run.sp").write_text(deck.replace(".end\n", cells + ".end\n"))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    line = next(line for line in run.stdout.splitlines() if line.startswith("vce_max_v"))
    # xq2 takes half the supply, xq1 its share of the 300 ohm, 1k and rmid divider
    first = 1.8 * 1000 / (1300 + lower)
    assert float(line.split("=")[1]) == pytest.approx(max(0.9, first), rel=1e-4)
    worst = "xtop.xq1" if first > 0.9 else "xtop.xinner.xq2"
    assert f"vce_max_v is at {worst}" in run.stdout


def test_bench_without_hbt_fails(tmp_path):
    code, _ = generate(tmp_path, "empty bench\nr1 a 0 1k\n.end\n")
    assert code == 1


def test_wrong_port_count_fails(tmp_path):
    code, _ = generate(tmp_path, "bad bench\nxtop vcc mid stage\n.end\n")
    assert code == 1


def test_save_lines_name_every_probed_node(tmp_path):
    save = tmp_path / "save.sp"
    code = probes.main([str(CASES / "probe_chain.sp"), str(CASES / "probe_cells.sp"),
                        "--output", str(tmp_path / "probes.sp"), "--save", str(save)])
    assert code == 0
    text = save.read_text()
    for node in ("v(xtop.col)", "v(mid)", "v(vcc)", "v(xtop.xinner.tap)"):
        assert node in text
