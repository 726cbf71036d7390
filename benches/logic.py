#!/usr/bin/env python3
"""Self-test logic around the receive-chain model"""

import argparse
import bisect
import concurrent.futures
import math
import os
import re
import string
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "logic.sp"
MODEL_SOURCE = ROOT / "model" / "oshbeam.va"
MODELS = ("oshbeam", "sampler", "comparator")
VVP = ROOT / "build" / "rtl" / "selftest.vvp"
OSDI = ROOT / "build" / "model"

UNITS = (1, 2, 3, 6)
STEPS = range(3, 13)
RESULTS = len(STEPS)
COLUMNS = ("time", "v(latch)", "v(track_zero)", "v(track_one)", "v(det)", "v(thr)", "v(cmp)", "v(so)", "v(done)")

# Logic levels on the bench's pins
THRESHOLD = 0.6
LOW_MAX = 0.3
HIGH_MIN = 0.9

# A decision nearer the threshold than 1 mV, four times the comparator's offset
# sigma limit, is left to the detector law and not checked bit by bit.
MARGIN = 1e-3

# T3 detunes with the cells that are on, by up to about 17% in power from none to
# all (slow_hot), so a decision is predicted only where the square of its code's
# net weight lies at least 25% from the threshold's.
POWER_MARGIN = 0.25

# Codes of steps 1 to 12 as (enable, sign) over units {6, 3, 2, 1}
CODES = {
    1: (0b0000, 0b0000),
    2: (0b0001, 0b0000),
    3: (0b0000, 0b0000),
    4: (0b0111, 0b0100),
    5: (0b1111, 0b1000),
    6: (0b0111, 0b0011),
    7: (0b1111, 0b0111),
    8: (0b0110, 0b0011),
    9: (0b0001, 0b0000),
    10: (0b0010, 0b0000),
    11: (0b0100, 0b0000),
    12: (0b1000, 0b0000),
}
ABOVE = range(8, 13)

# Cycles for which each step's code is applied before its latch phase
DWELL = {step: 3 if step == 3 else 2 for step in STEPS}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
PAIR = re.compile(r"(\w+)\s*=\s*(\S+)")


class SimulationError(Exception):
    pass


class ReadError(Exception):
    pass


@dataclass
class Case:
    name: str
    scale: dict = field(default_factory=dict)
    crossed: tuple = ()
    stuck: dict = field(default_factory=dict)


@dataclass
class Run:
    passed: int
    results: str
    passed_again: int
    done_time: float
    margins: list
    reading_one: float


def build_cases():
    """The nominal circuit and every single-unit fault."""
    cases = [Case("nominal")]
    cases += [Case(f"unit{unit}_dead", scale={unit: 0.0}) for unit in UNITS]

    # A shorted cell leaves unit K at (K - 1)/K, which for unit 1 is the dead unit above
    cases += [Case(f"unit{unit}_cell_short", scale={unit: (unit - 1) / unit}) for unit in UNITS if unit > 1]

    cases += [Case(f"unit{unit}_polarity_crossed", crossed=(unit,)) for unit in UNITS]
    for kind in ("en", "sgn"):
        for bit in range(4):
            for level in (0, 1):
                name = f"{kind}{bit}_stuck_{'high' if level else 'low'}"
                cases.append(Case(name, stuck={f"{kind}{bit}": level}))
    return cases


def net_weight(case, step):
    """Magnitude of the net weight that a step's code gives under a fault."""
    enable, sign = CODES[step]
    net = 0.0
    for bit, unit in enumerate(UNITS):
        on = case.stuck.get(f"en{bit}", (enable >> bit) & 1)
        negative = case.stuck.get(f"sgn{bit}", (sign >> bit) & 1)
        if unit in case.crossed:
            negative ^= 1
        net += on * unit * case.scale.get(unit, 1.0) * (-1 if negative else 1)
    return round(abs(net), 9)


def predict(case, decay=0.0):
    """Expected result bits of steps 3 to 12, None where the detector decides.

    Only the order of the net weights is used, so that the prediction holds for
    any monotonic detector law. decay is the fraction of a code's power that the
    detector still holds a cycle later.
    """
    zero, one = net_weight(case, 1), net_weight(case, 2)
    low, high = min(zero, one), max(zero, one)
    threshold = zero ** 2 + (one ** 2 - zero ** 2) / 4
    bits = []
    for step in STEPS:
        net = net_weight(case, step)
        if zero == one:
            above = None if net == zero else net > zero
        elif net <= low:
            above = False
        elif net >= high:
            above = True
        else:
            above = None

        # Drop a step too near the threshold, the previous code's tail included
        # The power threshold is taken as linear, and the tail doubled, because the
        # detector's compression puts the real one lower.
        tail = 2 * decay ** DWELL[step] * (net_weight(case, step - 1) ** 2 - net ** 2)
        if above is False and net ** 2 + max(tail, 0) > (1 - POWER_MARGIN) * threshold:
            above = None
        if above is True and net ** 2 + min(tail, 0) < (1 + POWER_MARGIN) * threshold:
            above = None

        bits.append(None if above is None else int(above == (step in ABOVE)))
    return bits


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    for name in sorted(SUFFIXES, key=len, reverse=True):
        if suffix.startswith(name):
            return value * SUFFIXES[name]
    return value


def model_defaults(source=MODEL_SOURCE):
    """Parameter defaults of the oshbeam module, None where a default is an expression."""
    defaults = {}
    for match in re.finditer(r"parameter\s+real\s+(\w+)\s*=\s*([^;]+?)\s*(?:from\s[^;]*)?;", source.read_text()):
        try:
            defaults[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            defaults[match.group(1).lower()] = None
    if not defaults:
        raise ReadError(f"{source}: no parameters")
    return defaults


def read_card(path, known):
    """Parameters of the one oshbeam .model card in a file."""
    if not path.is_file():
        raise ReadError(f"{path}: no model card")
    lines = []
    for line in path.read_text().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ReadError(f"{path}: continuation before any card")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    if len(lines) != 1:
        raise ReadError(f"{path}: {len(lines)} statements, one .model card expected")
    match = re.fullmatch(r"\.model\s+(\S+)\s+oshbeam\s*\((.*)\)\s*", lines[0], re.IGNORECASE)
    if not match:
        raise ReadError(f"{path}: not an oshbeam .model card")
    parameters = {}
    body = match.group(2).strip()
    if PAIR.sub("", body).strip():
        raise ReadError(f"{path}: unparsed text in the card")
    for name, value in PAIR.findall(body):
        name = name.lower()
        if name not in known:
            raise ReadError(f"{path}: {name} is not an oshbeam parameter")
        try:
            parameters[name] = spice_number(value)
        except ValueError as error:
            raise ReadError(f"{path}: {error}") from None
    return parameters


def case_parameters(case, fitted, defaults):
    """The fitted parameters with a unit fault applied."""
    parameters = dict(fitted)

    def value(name):
        if name in parameters:
            return parameters[name]
        if defaults.get(name) is None:
            raise ReadError(f"{name}: neither fitted nor a plain default")
        return defaults[name]

    for unit, factor in case.scale.items():
        for sign in ("pos", "neg"):
            parameters[f"unit{unit}_{sign}_gain"] = value(f"unit{unit}_{sign}_gain") * factor
    for unit in case.crossed:
        for quantity in ("gain", "phase"):
            positive, negative = f"unit{unit}_pos_{quantity}", f"unit{unit}_neg_{quantity}"
            parameters[positive], parameters[negative] = value(negative), value(positive)
    return parameters


def write_deck(case, parameters, folder, period, vdd_lv, osdi):
    """One case's deck, from the template."""
    pairs = " ".join(f"{name}={value:.12g}" for name, value in sorted(parameters.items()))
    pins = {f"{kind}{bit}": f"{kind}{bit}" for kind in ("en", "sgn") for bit in range(4)}
    for pin, level in case.stuck.items():
        pins[pin] = "vdd_lv" if level else "0"

    # Hold reset for at least 9 ns, then release it a quarter cycle after an edge
    first_edge = period / 2
    edges = max(0, math.ceil((9e-9 - first_edge - period / 4) / period))
    release = first_edge + edges * period + period / 4

    # Stop after DONE, 29 cycles after reset, the ten results and PASS again, with cycles to spare
    stop = release + 49 * period

    # The parameter list must be parted from the model type by a space, because
    # ngspice drops it without a word for an OSDI model otherwise.
    values = {
        "vdd_lv": f"{vdd_lv:g}",
        "clock_delay": f"{first_edge:.6g}",
        "clock_high": f"{period / 2 - 50e-12:.6g}",
        "period": f"{period:.6g}",
        "reset_start": f"{release - 50e-12:.6g}",
        "reset_end": f"{release:.6g}",
        "vvp": str(VVP),
        "card": f".model oshbeam_case oshbeam ({pairs})",
        "grid": f"{period / 50:.6g}",
        "stop": f"{stop:.6g}",
        "osdi": str(osdi),
        "waves": "waves.txt",
        **pins,
    }
    deck = folder / "logic.sp"
    deck.write_text(string.Template(TEMPLATE.read_text()).substitute(values))
    return deck


def read_waves(path):
    """Columns of an ngspice wrdata file written with one time scale and names."""
    if not path.is_file():
        raise ReadError(f"{path}: no waveform file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise ReadError(f"{path}: empty")
    names = lines[0].split()
    if tuple(name.lower() for name in names) != COLUMNS:
        raise ReadError(f"{path}: columns {' '.join(names)}, expected {' '.join(COLUMNS)}")
    columns = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ReadError(f"{path}:{number}: {len(fields)} fields")
        try:
            values = [float(text) for text in fields]
        except ValueError:
            raise ReadError(f"{path}:{number}: not a number") from None
        for name, value in zip(COLUMNS, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise ReadError(f"{path}: no samples")
    return columns


def crossings(times, values, rising):
    """Times at which a signal crosses the logic threshold in one direction."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < THRESHOLD <= after) if rising else (before > THRESHOLD >= after):
            fraction = (THRESHOLD - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def value_at(times, values, moment):
    """Linear interpolation of a signal at one moment."""
    if not times[0] <= moment <= times[-1]:
        raise ReadError(f"no sample at {moment:.4g} s")
    high = min(bisect.bisect_right(times, moment), len(times) - 1)
    low = high - 1
    fraction = (moment - times[low]) / (times[high] - times[low])
    return values[low] + fraction * (values[high] - values[low])


def value_before(times, values, moment):
    """The last sample taken before a moment."""
    return values[max(0, bisect.bisect_left(times, moment) - 1)]


def logic_level(voltage, name, moment):
    if voltage <= LOW_MAX:
        return 0
    if voltage >= HIGH_MIN:
        return 1
    raise ReadError(f"{name} is {voltage:.3f} V at {moment * 1e9:.2f} ns, no logic level")


def read_run(path, period):
    """PASS on SO as DONE rises, the ten results after it and PASS again."""
    waves = read_waves(path)
    times = waves["time"]

    # PASS comes with DONE, then one result a cycle; read each in mid-cycle
    rises = crossings(times, waves["v(done)"], rising=True)
    if not rises:
        raise ReadError(f"{path}: DONE never rises")
    done_time = rises[0]
    bits = []
    for index in range(RESULTS + 2):
        moment = done_time + (index + 0.5) * period
        if moment > times[-1]:
            raise ReadError(f"{path}: the run ends before bit {index} after DONE")
        if not logic_level(value_at(times, waves["v(done)"], moment), "DONE", moment):
            raise ReadError(f"{path}: DONE falls at {moment * 1e9:.2f} ns")
        bits.append(logic_level(value_at(times, waves["v(so)"], moment), "SO", moment))

    # Threshold less detector as each latch phase starts, positive for a reading above
    margins = [value_before(times, waves["v(thr)"], moment) - value_before(times, waves["v(det)"], moment)
               for moment in crossings(times, waves["v(latch)"], rising=True) if moment < done_time]

    # Unit-1 reading as held by the sampler
    zero_opens = crossings(times, waves["v(track_zero)"], rising=False)
    one_opens = crossings(times, waves["v(track_one)"], rising=False)
    if not zero_opens or not one_opens:
        raise ReadError(f"{path}: the sampler never holds")
    reading_one = (value_before(times, waves["v(det)"], zero_opens[0])
                   - value_before(times, waves["v(det)"], one_opens[0]))

    return Run(bits[0], "".join(str(bit) for bit in bits[1:RESULTS + 1]), bits[-1], done_time, margins, reading_one)


def judge(case, run, decay=0.0):
    """What is wrong with a case's outcome; nothing for a right one."""
    problems = []
    expected_pass = int(not (case.scale or case.crossed or case.stuck))
    if run.passed != expected_pass:
        problems.append(f"SO reads {'PASS' if run.passed else 'FAIL'} with DONE")
    if run.passed_again != run.passed:
        problems.append("PASS after the results differs")
    if len(run.margins) != RESULTS:
        problems.append(f"{len(run.margins)} latch phases, {RESULTS} expected")
        return problems
    for step, expected, actual, margin in zip(STEPS, predict(case, decay), run.results, run.margins):
        if expected is None or abs(margin) < MARGIN:
            continue
        if int(actual) != expected:
            problems.append(f"step {step} reads {actual}, {expected} expected")
    return problems


def expected_text(case, run=None, decay=0.0):
    """Expected results in step order, x where not checked."""
    bits = predict(case, decay)
    margins = run.margins if run and len(run.margins) == RESULTS else [MARGIN] * RESULTS
    return "".join("x" if bit is None or abs(margin) < MARGIN else str(bit) for bit, margin in zip(bits, margins))


def simulate(case, parameters, folder, period, vdd_lv, osdi):
    """Run one case in its own folder and read it."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("waves.txt", "ngspice.log"):
        (folder / stale).unlink(missing_ok=True)
    deck = write_deck(case, parameters, folder, period, vdd_lv, osdi)
    start = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "OMP_NUM_THREADS": "1"}).returncode
    seconds = time.monotonic() - start
    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"^\s*error", line, re.IGNORECASE)]
    if status or errors:
        raise SimulationError(f"{case.name}: ngspice exit {status}, {errors[0] if errors else 'see ' + str(folder)}")
    if not (folder / "waves.txt").is_file():
        raise SimulationError(f"{case.name}: no waveform file, see {folder / 'ngspice.log'}")
    return read_run(folder / "waves.txt", period), seconds


def fit_card(folder):
    """Fit the model at the bench's corner."""
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "fit.log", "w") as log:
        status = subprocess.run([sys.executable, "-m", "model.fit", "--out", str(folder)], cwd=ROOT,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status:
        raise SimulationError(f"model.fit exit {status}, see {folder / 'fit.log'}")
    return folder / "fitted.inc"


def check_built(osdi):
    """The logic and the models must be built from their current sources."""
    for built, source in [(VVP, ROOT / "rtl" / "selftest.sv")] + [
            (osdi / f"{name}.osdi", ROOT / "model" / f"{name}.va") for name in MODELS]:
        if not built.is_file():
            raise SimulationError(f"{built}: missing, run make rtl")
        if built.stat().st_mtime < source.stat().st_mtime:
            raise SimulationError(f"{built}: older than {source.name}, run make rtl")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--card", type=Path, help="a fitted oshbeam .model card, in place of fitting one")
    parser.add_argument("--clock", type=float, default=400e6, help="clock frequency, Hz")
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ["SIGNOFF_DIR"]) / "logic" if "SIGNOFF_DIR" in os.environ
                        else ROOT / "build" / "logic")
    parser.add_argument("--vdd-lv", type=float, default=float(os.environ.get("SIGNOFF_VDD_LV", "1.2")))
    parser.add_argument("--parallel", type=int, default=3, help="simulations at once, at most 3")
    parser.add_argument("--only", help="comma-separated case names")
    args = parser.parse_args(argv)
    period = 1 / args.clock
    cases = build_cases()
    if args.only:
        names = args.only.split(",")
        unknown = set(names) - {case.name for case in cases}
        if unknown:
            parser.error(f"unknown case {', '.join(sorted(unknown))}")
        cases = [case for case in cases if case.name in names]
    parallel = max(1, min(args.parallel, 3))
    start = time.monotonic()

    # Take the fitted model
    try:
        check_built(OSDI)
        if args.card:
            card = args.card
        else:
            print(f"logic: fitting the model at {os.environ.get('SIGNOFF_CORNER', 'the default corner')}", flush=True)
            card = fit_card(args.work.resolve() / "fit")
        defaults = model_defaults()
        fitted = read_card(card, defaults)
        parameters = {case.name: case_parameters(case, fitted, defaults) for case in cases}
    except (SimulationError, ReadError) as error:
        print(f"logic: {error}", flush=True)
        return 1
    decay = math.exp(-period / fitted.get("det_tau", defaults["det_tau"]))
    print(f"logic: model card {card}, {len(fitted)} parameters, {args.clock / 1e6:g} MHz clock, "
          f"{len(cases)} cases, {parallel} at a time", flush=True)

    # Run the cases, a few at a time
    failures = 0
    broken = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = {pool.submit(simulate, case, parameters[case.name], args.work.resolve() / case.name,
                               period, args.vdd_lv, OSDI): case for case in cases}
        for future in concurrent.futures.as_completed(futures):
            case = futures[future]
            try:
                run, seconds = future.result()
            except SimulationError as error:
                failures += 1
                broken += 1
                print(f"logic: {case.name}: simulation failed: {error}", flush=True)
                continue
            except ReadError as error:
                failures += 1
                print(f"logic: {case.name}: unreadable: {error}", flush=True)
                continue
            problems = judge(case, run, decay)
            failures += bool(problems)
            print(f"logic: {case.name}: {'PASS' if run.passed else 'FAIL'} at {run.done_time * 1e9:.1f} ns, "
                  f"results {run.results}, expected {expected_text(case, run, decay)}, "
                  f"unit-1 reading {run.reading_one * 1e3:.1f} mV, {seconds:.1f} s"
                  + (f", wrong: {'; '.join(problems)}" if problems else ""), flush=True)

    print(f"logic: {time.monotonic() - start:.0f} s in all", flush=True)
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
