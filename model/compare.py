"""Model against transistors at 35 GHz"""

import argparse
import cmath
import math
import os
import sys
from pathlib import Path

from measure.spice_data import DataError
from measure import tone
from measure.steps import WEIGHTS, read_codes
from model import fit as fitting

ROOT = fitting.ROOT
STEPS_DECK = ROOT / "benches" / "steps.sp"
COMPRESSION_DECK = ROOT / "benches" / "compression.sp"
# Levels and dwell of benches/compression.sp, as its post-processing is given them
COMPRESSION_LEVELS = 11
COMPRESSION_DWELL = 0.8e-9
OSDI = ROOT / "build" / "model" / "oshbeam.osdi"

# Self-test codes through the model, unit bits {6, 3, 2, 1} and their signs
SELFTEST_CODES = [
    ("zero", 0b0000, 0b0000),
    ("unit1", 0b0001, 0b0000),
    ("null_m3_2_1", 0b0111, 0b0100),
    ("null_m6_3_2_1", 0b1111, 0b1000),
    ("null_3_2_1", 0b0111, 0b0011),
    ("null_6_3_2_1", 0b1111, 0b0111),
    ("unit3_m2", 0b0110, 0b0011),
]
SELFTEST_DWELL = 5e-9


def bench_deck(path, oshbeam_include):
    """A bench deck with its includes resolved and the top level given."""
    lines = Path(path).read_text().splitlines()
    out = []
    for line in lines:
        if line.lower().startswith(".include $root/circuits/oshbeam.sp"):
            out.extend(oshbeam_include)
        elif line.lower().startswith(".include $root/"):
            out.append(".include " + str(ROOT / line.split("$ROOT/", 1)[1]))
        else:
            out.append(line)
    if not any(line.lower().startswith(".end") and line.strip().lower() == ".end" for line in out):
        raise fitting.FitError(f"{path}: no .end line")
    return out


def wrapper(card):
    """The model as a subckt named and wired like the top level."""
    head, _ = fitting.read_top()
    return head + [
        card.strip(),
        "nmodel RFIN TONE TONE_ON EN0 EN1 EN2 EN3 SGN0 SGN1 SGN2 SGN3 OUTP OUTN det GND oshbeam_fitted",
        ".ends oshbeam",
    ]


def supply_params():
    vdd = os.environ.get("SIGNOFF_VDD")
    vdd_lv = os.environ.get("SIGNOFF_VDD_LV")
    if not vdd or not vdd_lv:
        raise fitting.FitError("SIGNOFF_VDD and SIGNOFF_VDD_LV must be set")
    return [f".param vdd={vdd}", f".param vdd_lv={vdd_lv}"]


def chain_gains(folder):
    lines = bench_deck(STEPS_DECK, [f".include {ROOT / 'circuits' / 'oshbeam.sp'}"])
    text = "\n".join(lines[:1] + fitting.header_lines() + lines[1:]) + "\n"
    fitting.run(folder, "chain", text)
    return read_codes(Path(folder) / "steps.txt")


def model_run(folder, path, card):
    """A bench deck through the model instead of the transistors."""
    lines = bench_deck(path, wrapper(card))
    text = "\n".join(lines[:1] + supply_params() + [".option rshunt=1e12"] + lines[1:]) + "\n"
    fitting.run(folder, "model", text, osdi=OSDI)


def model_gains(folder, card):
    model_run(folder, STEPS_DECK, card)
    return read_codes(Path(folder) / "steps.txt")


def model_compression(folder, card):
    """Input 1 dB compression point of the model at maximum magnitude."""
    model_run(folder, COMPRESSION_DECK, card)
    return tone.compression(folder, COMPRESSION_LEVELS, COMPRESSION_DWELL)


def gain_error(chain, model):
    """Largest gain gap in dB and phase gap in degrees over every magnitude and sign."""
    if set(chain) != set(WEIGHTS) or set(model) != set(WEIGHTS):
        raise fitting.FitError("both runs must give every weight")
    gain = max(abs(20 * math.log10(abs(model[w]) / abs(chain[w]))) for w in WEIGHTS)
    phase = max(abs(math.degrees(cmath.phase(model[w] / chain[w]))) for w in WEIGHTS)
    return gain, phase


def code_levels(bits, bit, vdd_lv):
    """PWL points of one code pin over the self-test codes."""
    points = []
    for index, code in enumerate(SELFTEST_CODES):
        level = vdd_lv if (code[bits] >> bit) & 1 else 0.0
        start = index * SELFTEST_DWELL
        points.append(f"{start + 10e-12:.4g} {level:g} {start + SELFTEST_DWELL:.4g} {level:g}")
    first = vdd_lv if (SELFTEST_CODES[0][bits] >> bit) & 1 else 0.0
    return f"pwl(0 {first:g} {' '.join(points)})"


def selftest_readings(folder, card):
    """Detector readings of the self-test codes through the model, with the 0 dBm tone."""
    vdd_lv = float(os.environ.get("SIGNOFF_VDD_LV", "nan"))
    if not math.isfinite(vdd_lv):
        raise fitting.FitError("SIGNOFF_VDD_LV must be set")
    lines = ["oshbeam model self-test readings", card.strip(),
             "vtone tone_src 0 dc 0 sin(0 0.6325 35g)", "rtone_src tone_src tone 50",
             f"vtone_on tone_on 0 {vdd_lv:g}"]
    for bit in range(4):
        lines.append(f"ven{bit} en{bit} 0 {code_levels(1, bit, vdd_lv)}")
        lines.append(f"vsgn{bit} sgn{bit} 0 {code_levels(2, bit, vdd_lv)}")
    # RFIN and the outputs open, as on a DC tester
    lines += ["rrfin rfin 0 1e12", "routp outp 0 1e12", "routn outn 0 1e12",
              "nmodel rfin tone tone_on en0 en1 en2 en3 sgn0 sgn1 sgn2 sgn3 outp outn det 0 oshbeam_fitted",
              ".option method=trap", ".save v(det)", ".control",
              f"tran 1p {len(SELFTEST_CODES) * SELFTEST_DWELL:.4g} 0 1p"]
    for index, (name, _, _) in enumerate(SELFTEST_CODES):
        end = (index + 1) * SELFTEST_DWELL
        lines.append(f"meas tran level_{name} avg v(det) from={end - 0.5e-9:.4g} to={end:.4g}")
        lines.append(f'echo "reading_{name} = $&level_{name}"')
    lines += [".endc", ".end"]
    log = fitting.run(folder, "selftest", "\n".join(lines) + "\n", osdi=OSDI)
    levels = {name: fitting.one(log, f"reading_{name}").real for name, _, _ in SELFTEST_CODES}
    return {name: levels["zero"] - level for name, level in levels.items()}


def selftest_figures(readings):
    """Unit-1 reading in mV and the largest null over it."""
    one = readings["unit1"]
    if one <= 0:
        raise fitting.FitError(f"the unit-1 reading is {one:.3g} V, not above zero")
    nulls = [abs(value) for name, value in readings.items() if name.startswith("null")]
    return 1000 * one, max(nulls) / one


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--compression", action="store_true",
                        help="only fit and print the model's compression at maximum magnitude")
    args = parser.parse_args(argv)
    if not args.out:
        print("model: give --out or run as a signoff command bench", file=sys.stderr)
        return 1
    folder = Path(args.out)
    try:
        if not OSDI.is_file():
            raise fitting.FitError(f"{OSDI}: no such file (make model)")
        parameters, figures = fitting.fit(folder / "fit")
        card = fitting.model_card(parameters)
        (folder / "fitted.inc").write_text(card)
        if args.compression:
            figures = model_compression(folder / "compression", card)
            for name, value in figures.items():
                print(f"{name} = {value:.4g}")
            return 0
        chain = chain_gains(folder / "chain")
        model = model_gains(folder / "model", card)
        gain, phase = gain_error(chain, model)
        readings = selftest_readings(folder / "selftest", card)
        reading_one, null_ratio = selftest_figures(readings)
    except (fitting.FitError, DataError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"gain_max_db = {20 * math.log10(abs(chain[12])):.4g}")
    print(f"reading_one_mv = {reading_one:.4g}")
    print(f"null_ratio = {null_ratio:.4g}")
    print(f"phase_error_deg = {phase:.4g}")
    print(f"gain_error_db = {gain:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
