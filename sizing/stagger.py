#!/usr/bin/env python3
"""Transformer stagger of the receive chain"""

import argparse
import ast
import json
import math
import operator
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.spice_data import DataError, read_wrdata  # noqa: E402

CHAIN = ROOT / "circuits" / "oshbeam.sp"
TRANSFORMER = ROOT / "circuits" / "transformer.sp"
CONFIG = ROOT / "signoff" / "oshbeam.toml"
RECORD = ROOT / "doc" / "records" / "stagger.md"
RUNS = ROOT / "build" / "sizing" / "stagger"

INSTANCES = {"xt1": "T1", "xt2": "T2", "xt3": "T3"}
WINDINGS = (("primary", ("p1", "pc", "p2")), ("secondary", ("s1", "sc", "s2")))
BAND = (26e9, 43e9)
F_CENTRE = 35e9
FIT_BAND = (30e9, 40e9)
SWEEP = (20e9, 50e9, 31)
TIGHT = 0.5
CORNER = "typical"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow}


class NetlistError(ValueError):
    pass


class SimulationError(RuntimeError):
    pass


# Read the netlists

def spice_number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def evaluate(expression, parameters):
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    else:
        return spice_number(text)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in parameters:
                raise NetlistError(f"unknown parameter {node.id!r} in {expression!r}")
            return parameters[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        raise NetlistError(f"unsupported expression {expression!r}")

    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise NetlistError(f"unreadable expression {expression!r}") from None
    return walk(tree)


def logical_lines(text):
    """Lower-case statements with comments removed and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation without a statement: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def split_assignments(tokens):
    positional, named = [], {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"broken assignment {token!r}")
            named[key] = value
        elif named:
            raise NetlistError(f"{token!r} follows the parameters")
        else:
            positional.append(token)
    return positional, named


def read_subckt(path, name):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    body = None
    for line in logical_lines(path.read_text()):
        tokens = line.replace(" = ", "=").split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            ports, defaults = split_assignments(tokens[2:])
            body = []
        elif tokens[0] == ".ends" and body is not None:
            return ports, defaults, body
        elif body is not None:
            body.append(tokens)
    raise NetlistError(f"{path}: no complete subcircuit {name}")


@dataclass
class Winding:
    name: str
    ends: tuple
    tap: str
    nets: tuple
    differential: bool
    floating: str = None


@dataclass
class Transformer:
    label: str
    instance: str
    nets: dict
    parameters: dict
    elements: list
    windings: list = field(default_factory=list)


def read_transformers(chain=CHAIN, model=TRANSFORMER, instances=INSTANCES):
    """Every transformer instance of the chain with its evaluated elements."""
    ports, defaults, elements = read_subckt(model, "transformer")
    for _, names in WINDINGS:
        missing = [port for port in names if port not in ports]
        if missing:
            raise NetlistError(f"{model}: transformer has no port {', '.join(missing)}")
    chain_ports, _, statements = read_subckt(chain, "oshbeam")

    # Count where each net is used
    usage = {net: 1 for net in chain_ports}
    found = {}
    for tokens in statements:
        positional, named = split_assignments(tokens)
        if len(positional) < 2 or not positional[0].startswith("x"):
            continue
        nodes, cell = positional[1:-1], positional[-1]
        for net in nodes:
            usage[net] = usage.get(net, 0) + 1
        if positional[0] in instances:
            if cell != "transformer":
                raise NetlistError(f"{chain}: {positional[0]} is a {cell}, not a transformer")
            if len(nodes) != len(ports):
                raise NetlistError(f"{chain}: {positional[0]} has {len(nodes)} nodes, "
                                   f"transformer has {len(ports)}")
            found[positional[0]] = (nodes, named)
    missing = [name for name in instances if name not in found]
    if missing:
        raise NetlistError(f"{chain}: no instance {', '.join(missing)}")

    result = []
    for name, label in instances.items():
        nodes, named = found[name]
        unknown = [key for key in named if key not in defaults]
        if unknown:
            raise NetlistError(f"{chain}: {name} sets unknown parameter {', '.join(unknown)}")
        parameters = {key: spice_number(value) for key, value in defaults.items()}
        for key, value in named.items():
            try:
                parameters[key] = spice_number(value)
            except NetlistError as error:
                raise NetlistError(f"{chain}: {name} {key}: {error}") from None
        nets = dict(zip(ports, nodes))
        transformer = Transformer(label, name, nets, parameters, evaluate_elements(elements, parameters))

        # Classify each winding's connection
        for winding, (end_a, tap, end_b) in WINDINGS:
            used = [usage.get(nets[end], 0) > 1 for end in (end_a, end_b)]
            if all(used):
                transformer.windings.append(Winding(winding, (end_a, end_b), tap,
                                                    (nets[end_a], nets[end_b]), True))
            elif used[0] or used[1]:
                driven, floating = (end_a, end_b) if used[0] else (end_b, end_a)
                transformer.windings.append(Winding(winding, (driven, tap), tap,
                                                    (nets[driven], nets[tap]), False, floating))
            else:
                raise NetlistError(f"{chain}: {name} {winding} is connected at neither end")
        result.append(transformer)
    return result


def evaluate_elements(statements, parameters):
    elements = []
    for tokens in statements:
        kind = tokens[0][0]
        if kind not in "lrck" or len(tokens) != 4:
            raise NetlistError(f"transformer: unexpected element {' '.join(tokens)!r}")
        elements.append((kind, tokens[0], tokens[1], tokens[2], evaluate(tokens[3], parameters)))
    return elements


# Reduce a transformer to its ports

def winding_path(elements, start, stop):
    """Series L and R elements from start to stop, with the direction of each."""
    branches = [element for element in elements if element[0] in "lr"]

    def search(node, visited):
        if node == stop:
            return []
        for element in branches:
            if element[1] in visited:
                continue
            for here, there, sign in ((element[2], element[3], 1), (element[3], element[2], -1)):
                if here == node:
                    rest = search(there, visited | {element[1]})
                    if rest is not None:
                        return [(element, sign)] + rest
        return None

    path = search(start, frozenset())
    if path is None:
        raise NetlistError(f"transformer: no winding path from {start} to {stop}")
    return path


def port_model(transformer):
    """Inductance, series resistance and capacitance at the two winding ports."""
    elements = transformer.elements
    inductors = [element for element in elements if element[0] == "l"]
    index = {element[1]: number for number, element in enumerate(inductors)}
    full = np.diag([element[4] for element in inductors])
    for kind, _, first, second, value in elements:
        if kind == "k":
            if first not in index or second not in index:
                raise NetlistError(f"transformer: coupling of unknown {first} or {second}")
            a, b = index[first], index[second]
            full[a, b] = full[b, a] = value * math.sqrt(full[a, a] * full[b, b])

    # Currents and voltages of each port
    paths = np.zeros((len(inductors), 2))
    resistance = np.zeros(2)
    weights = {}
    for column, winding in enumerate(transformer.windings):
        for element, sign in winding_path(elements, *winding.ends):
            if element[0] == "l":
                paths[index[element[1]], column] = sign
            else:
                resistance[column] += element[4]
        share = 0.5 if winding.differential else 1.0
        weights.setdefault(winding.ends[0], np.zeros(2))[column] += share
        if winding.differential:
            weights.setdefault(winding.ends[1], np.zeros(2))[column] -= share
    inductance = paths.T @ full @ paths

    # Project each capacitor on the port voltages
    capacitance = np.zeros((2, 2))
    for kind, _, first, second, value in elements:
        if kind == "c":
            across = weights.get(first, np.zeros(2)) - weights.get(second, np.zeros(2))
            capacitance += value * np.outer(across, across)
    return inductance, resistance, capacitance


# Solve the coupled pair

def resonance(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def modes(inductance, capacitance):
    """Eigenfrequencies (fL, fH) of the lossless coupled pair."""
    products = np.linalg.eigvals(np.asarray(inductance) @ np.asarray(capacitance))
    if np.any(np.abs(products.imag) > 1e-9 * np.abs(products.real)) or np.any(products.real <= 0):
        raise ValueError(f"no pair of real modes: {products}")
    low, high = sorted(1 / (2 * math.pi * np.sqrt(products.real)))
    return float(low), float(high)


def coupling_from_modes(f_low, f_high):
    if not 0 < f_low <= f_high:
        raise ValueError(f"modes out of order: {f_low:g}, {f_high:g}")
    return (f_high ** 2 - f_low ** 2) / (f_high ** 2 + f_low ** 2)


def loaded_q(inductance, resistance, conductance, frequency=F_CENTRE):
    reactance = 2 * math.pi * frequency * inductance
    return 1 / (resistance / reactance + reactance * conductance)


def transimpedance(frequency, inductance, resistance, capacitance, conductance):
    """Secondary voltage per primary current of the loaded pair."""
    result = []
    for f in np.atleast_1d(frequency):
        s = 2j * math.pi * f
        admittance = np.diag(conductance) + s * np.asarray(capacitance)
        impedance = np.diag(resistance) + s * np.asarray(inductance)
        voltage = impedance @ np.linalg.solve(admittance @ impedance + np.eye(2), [1, 0])
        result.append(voltage[1])
    return np.array(result)


def peaks(frequency, values):
    magnitude = np.abs(values)
    inner = (magnitude[1:-1] > magnitude[:-2]) & (magnitude[1:-1] >= magnitude[2:])
    return [float(frequency[number + 1]) for number in np.flatnonzero(inner)]


def fit_load(frequency, impedance, band=FIT_BAND):
    """Shunt conductance and capacitance of an admittance near mid-band."""
    mask = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if mask.sum() < 3:
        raise DataError(f"fewer than three points between {band[0]:g} and {band[1]:g} Hz")
    admittance = 1 / impedance[mask]
    omega = 2 * math.pi * frequency[mask]
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.sum(admittance.imag * omega) / np.sum(omega ** 2))
    model = conductance + 1j * omega * capacitance
    spread = float(np.max(np.abs(admittance - model)) / np.max(np.abs(admittance)))
    return conductance, capacitance, spread


# Simulate the loads

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    raise TypeError(f"no TOML form for {value!r}")


def toml_text(settings):
    lines = [f"{key} = {toml_value(value)}" for key, value in settings.items()
             if not isinstance(value, (dict, list)) or
             (isinstance(value, list) and not any(isinstance(item, dict) for item in value))]
    for key, value in settings.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]"] + [f"{name} = {toml_value(item)}" for name, item in value.items()]
        elif isinstance(value, list) and any(isinstance(item, dict) for item in value):
            for item in value:
                lines += ["", f"[[{key}]]"] + [f"{name} = {toml_value(entry)}"
                                               for name, entry in item.items()]
    return "\n".join(lines) + "\n"


def load_config(decks, title):
    """The chain's sign-off configuration with the load decks as its only benches."""
    with CONFIG.open("rb") as handle:
        chain = tomllib.load(handle)
    settings = {key: chain[key] for key in ("include", "models", "library", "cell", "spice")
                if key in chain}
    settings["bench"] = [{"name": name, "deck": str(path)} for name, path in decks.items()]
    return f"# {title}\n" + toml_text(settings)


def dc_paths(transformer):
    """The transformer's DC paths alone, with its windings open at RF."""
    name = f"stagger_dc_{transformer.label.lower()}"
    ports = [port for _, names in WINDINGS for port in names]
    lines = [f".subckt {name} {' '.join(ports)}"]
    for kind, element, first, second, value in transformer.elements:
        if kind == "l":
            # 1 H carries the bias and is open at 20 GHz and above.
            lines.append(f"{element} {first} {second} 1")
        elif kind == "r":
            lines.append(f"{element} {first} {second} {value:.6g}")
    lines.append(f".ends {name}")
    return name, lines


def load_deck(transformer, winding, data_file):
    chain_lines = logical_lines(CHAIN.read_text())
    dc_name, dc_lines = dc_paths(transformer)
    plus, minus = winding.nets

    # Swap the transformer for its DC paths and a test current
    body = []
    for line in chain_lines:
        tokens = line.split()
        if tokens[0] == transformer.instance:
            nets = [transformer.nets[port] for _, names in WINDINGS for port in names]
            body.append(f"{transformer.instance} {' '.join(nets)} {dc_name}")
            body.append(f"itest {minus} {plus} dc 0 ac 1")
        else:
            body.append(line)
    start, stop, points = SWEEP
    middle = points // 2
    return "\n".join([
        f"Load of the {transformer.label} {winding.name} winding at typical",
        *dc_lines,
        *body,
        ".include $ROOT/benches/dut.inc",
        ".include $ROOT/benches/mission.inc",
        ".include $ROOT/benches/signs.inc",
        "rport1 rfin 0 50",
        "rport2 outp 0 50",
        "rport3 outn 0 50",
        ".option warn=1",
        ".control",
        "op",
        f"ac lin {points} {start:g} {stop:g}",
        f"let zport = v(xdut.{plus}) - v(xdut.{minus})",
        f"wrdata {data_file} zport",
        f"let zport_real_ohm = real(zport[{middle}])",
        f"let zport_imag_ohm = imag(zport[{middle}])",
        'echo "zport_real_ohm = $&zport_real_ohm"',
        'echo "zport_imag_ohm = $&zport_imag_ohm"',
        ".endc",
        ".end",
        "",
    ])


def measure_loads(transformers, jobs, schematic):
    """Shunt G and C at every winding port, fitted from the chain's own AC runs."""
    decks_folder = RUNS / "decks"
    decks_folder.mkdir(parents=True, exist_ok=True)

    # Write one deck a winding
    decks, files = {}, {}
    for transformer in transformers:
        for winding in transformer.windings:
            bench = f"{transformer.label.lower()}_{winding.name}"
            data_file = f"{bench}.txt"
            path = decks_folder / f"{bench}.sp"
            path.write_text(load_deck(transformer, winding, data_file))
            decks[bench] = path
            files[(transformer.label, winding.name)] = (bench, data_file)
    title = "Winding loads of the transformers, generated by sizing/stagger.py"
    config = decks_folder / "stagger.toml"
    config.write_text(load_config(decks, title))

    # Run every deck through the sign-off tool, which writes the kit header
    command = ["signoff", "sim", str(config), *decks, "--corner", CORNER, "--samples", "0",
               "-j", str(jobs), "--out", str(RUNS / "runs")]
    if schematic:
        command.append("--schematic")
    print(f"running {len(decks)} load decks at {CORNER}, {jobs} at a time", flush=True)
    start = time.time()
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SimulationError("signoff is not on PATH") from None
    for line in process.stdout:
        print(f"  {line.rstrip()}", flush=True)
    if process.wait() != 0:
        raise SimulationError(f"signoff sim exited with {process.returncode}")
    print(f"load runs done in {time.time() - start:.0f} s", flush=True)

    # Fit each winding's load
    loads = {}
    for key, (bench, data_file) in files.items():
        folder = RUNS / "runs" / "spec" / bench / CORNER
        log = folder / "run.log"
        if not log.is_file():
            raise SimulationError(f"{log}: no such file")
        text = log.read_text(errors="replace")
        if re.search(r"^\s*Error|simulation\(s\) aborted|singular matrix", text, re.M | re.I):
            raise SimulationError(f"{log}: ngspice reported an error")
        frequency, (impedance,) = read_wrdata(folder / data_file, 1)
        if len(frequency) != SWEEP[2]:
            raise DataError(f"{folder / data_file}: {len(frequency)} points, expected {SWEEP[2]}")
        loads[key] = fit_load(frequency, impedance)
    return loads


# Report

@dataclass
class Stagger:
    transformer: Transformer
    inductance: np.ndarray
    resistance: np.ndarray
    self_capacitance: np.ndarray
    load_conductance: np.ndarray
    load_capacitance: np.ndarray
    f0: tuple
    f_low: float
    f_high: float
    k_port: float
    k_modes: float
    q: tuple
    response_peaks: list
    fit_spread: tuple


def analyse(transformer, loads):
    inductance, resistance, self_capacitance = port_model(transformer)
    conductance = np.array([loads[(transformer.label, winding.name)][0]
                            for winding in transformer.windings])
    load_capacitance = np.array([loads[(transformer.label, winding.name)][1]
                                 for winding in transformer.windings])
    capacitance = self_capacitance + np.diag(load_capacitance)
    f0 = tuple(resonance(inductance[side, side], capacitance[side, side]) for side in range(2))
    f_low, f_high = modes(inductance, capacitance)
    k_port = inductance[0, 1] / math.sqrt(inductance[0, 0] * inductance[1, 1])
    q = tuple(loaded_q(inductance[side, side], resistance[side], conductance[side])
              for side in range(2))
    frequency = np.linspace(10e9, 80e9, 1401)
    response = transimpedance(frequency, inductance, resistance, capacitance, conductance)
    return Stagger(transformer, inductance, resistance, self_capacitance, conductance,
                   load_capacitance, f0, f_low, f_high, k_port,
                   coupling_from_modes(f_low, f_high), q, peaks(frequency, response),
                   tuple(loads[(transformer.label, winding.name)][2]
                         for winding in transformer.windings))


def check_port_model(result, folder, limit=0.05):
    """Largest gap between the port model and the transformer model in ngspice."""
    transformer = result.transformer
    nodes = {name: name for name in transformer.nets}
    for winding in transformer.windings:
        nodes[winding.tap] = "0"
    lines = [f"Port model check of {transformer.label}", f".include {TRANSFORMER}",
             f"xt {' '.join(nodes[name] for _, names in WINDINGS for name in names)} transformer "
             + " ".join(f"{key}={value:.9g}" for key, value in transformer.parameters.items())]
    for side, winding in enumerate(transformer.windings):
        plus, minus = (nodes[end] for end in winding.ends)
        lines.append(f"cload{side} {plus} {minus} {result.load_capacitance[side]:.9g}")
        if result.load_conductance[side] != 0:
            lines.append(f"rload{side} {plus} {minus} {1 / result.load_conductance[side]:.9g}")
    primary, secondary = ([nodes[end] for end in winding.ends] for winding in transformer.windings)
    data_file = f"{transformer.label.lower()}_check.txt"
    lines += [f"itest {primary[1]} {primary[0]} dc 0 ac 1", ".control", "set num_threads=1",
              "ac lin 141 10g 80g", f"let zout = v({secondary[0]}) - v({secondary[1]})",
              f"wrdata {data_file} zout", ".endc", ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{transformer.label.lower()}_check.sp"
    deck.write_text("\n".join(lines))
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                             text=True, timeout=60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    if run.returncode != 0 or re.search(r"^\s*Error", run.stdout + run.stderr, re.M | re.I):
        raise SimulationError(f"{deck}: ngspice failed\n{(run.stdout + run.stderr)[-2000:]}")
    frequency, (simulated,) = read_wrdata(folder / data_file, 1)
    modelled = transimpedance(frequency, result.inductance, result.resistance,
                              result.self_capacitance + np.diag(result.load_capacitance),
                              result.load_conductance)
    gap = float(np.max(np.abs(simulated - modelled)) / np.max(np.abs(simulated)))
    if gap > limit:
        raise SimulationError(f"{transformer.label}: port model is {100 * gap:.1f}% off the "
                              f"transformer model in ngspice")
    return gap


def ghz(value):
    return f"{value / 1e9:.1f}"


def ohms(conductance):
    return "open" if conductance == 0 else f"{1 / conductance:.0f}"


def table(results):
    header = ("| Transformer | lp (pH) | ls (pH) | k | Port k | Primary load C (fF) "
              "| Primary load R (ohm) | Secondary load C (fF) | Secondary load R (ohm) "
              "| f0 primary (GHz) | f0 secondary (GHz) | fL (GHz) | fH (GHz) | k from modes "
              "| Q primary | Q secondary |")
    lines = [header, "|" + "---|" * header.count(" | ") + "---|"]
    for result in results:
        parameters = result.transformer.parameters
        lines.append(
            f"| {result.transformer.label} | {parameters['lp'] * 1e12:.0f} "
            f"| {parameters['ls'] * 1e12:.0f} | {parameters['k']:.2f} | {result.k_port:.3f} "
            f"| {result.load_capacitance[0] * 1e15:.1f} | {ohms(result.load_conductance[0])} "
            f"| {result.load_capacitance[1] * 1e15:.1f} | {ohms(result.load_conductance[1])} "
            f"| {ghz(result.f0[0])} | {ghz(result.f0[1])} | {ghz(result.f_low)} "
            f"| {ghz(result.f_high)} | {result.k_modes:.3f} | {result.q[0]:.1f} | {result.q[1]:.1f} |")
    return "\n".join(lines)


def band_position(frequency):
    if frequency < BAND[0]:
        return f"{(BAND[0] - frequency) / 1e9:.1f} GHz below the band"
    if frequency > BAND[1]:
        return f"{(frequency - BAND[1]) / 1e9:.1f} GHz above the band"
    return "inside the band"


def port_sentences(results):
    lines = []
    for result in results:
        for side, winding in enumerate(result.transformer.windings):
            if winding.differential:
                continue
            whole = result.transformer.parameters["lp" if side == 0 else "ls"]
            q_series = 2 * math.pi * F_CENTRE * result.inductance[side, side] / result.resistance[side]
            lines.append(
                f"The {winding.name} of {result.transformer.label} is driven single-ended from "
                f"{winding.nets[0]} against its centre tap ({winding.nets[1]}), and its other end "
                f"({result.transformer.nets[winding.floating]}) is open. Only one half of the "
                f"winding carries current, so the port sees {result.inductance[side, side] * 1e12:.0f} "
                f"pH of the {whole * 1e12:.0f} pH winding with a series Q of {q_series:.1f} at 35 GHz, "
                f"and its port coupling is {result.k_port:.3f} against the netlist's "
                f"{result.transformer.parameters['k']:.2f}.")
    return lines


def coupling_for_top_mode(result, target=BAND[1]):
    """Port coupling at which fH reaches target, by bisection."""
    capacitance = result.self_capacitance + np.diag(result.load_capacitance)
    inductance = result.inductance

    def top(k):
        mutual = k * math.sqrt(inductance[0, 0] * inductance[1, 1])
        return modes([[inductance[0, 0], mutual], [mutual, inductance[1, 1]]], capacitance)[1]

    low, high = 0.0, 0.95
    if top(low) >= target or top(high) < target:
        return None
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if top(middle) < target else (low, middle)
    return (low + high) / 2


def tight_sentences(results):
    lines = []
    for result in results:
        parameters = result.transformer.parameters
        if parameters["k"] < TIGHT:
            continue
        label = result.transformer.label
        low, high = sorted(result.f0)
        sentence = (
            f"{label} is tightly coupled (k = {parameters['k']:.2f} in the netlist and "
            f"{result.k_port:.3f} at its ports, where {TIGHT} is taken as the limit of a loose "
            f"coupling). "
            f"Its windings resonate at {ghz(low)} and {ghz(high)} GHz on their own, and the "
            f"coupling splits them to {ghz(result.f_low)} and {ghz(result.f_high)} GHz.")
        needed = coupling_for_top_mode(result)
        if needed is not None and result.f_low <= BAND[0] and needed > TIGHT:
            sentence += (
                f" With the loads it has, fH reaches the top of the band ({BAND[1] / 1e9:.0f} GHz) "
                f"only above a port coupling of {needed:.2f}, so a loose coupling could not span "
                f"the band from these windings.")
        else:
            sentence += " The modes alone do not show why the coupling is this tight."
        q_low = min(result.q)
        if q_low < 2 and len(result.response_peaks) < 2:
            side = result.transformer.windings[int(np.argmin(result.q))].name
            peaks_text = ", ".join(ghz(value) for value in result.response_peaks) or "no"
            sentence += (
                f" Its {side} is loaded to a Q of {q_low:.1f}, so the loaded transimpedance shows "
                f"one broad peak ({peaks_text} GHz) rather than two.")
        lines.append(sentence)
    return lines


def band_rows(results):
    lines = ["| Transformer | fL (GHz) | fL against 26 to 43 GHz | fH (GHz) | fH against 26 to 43 GHz "
             "| Peaks of the loaded transimpedance (GHz) |",
             "|---|---|---|---|---|---|"]
    for result in results:
        response = ", ".join(ghz(value) for value in result.response_peaks) or "none"
        lines.append(f"| {result.transformer.label} | {ghz(result.f_low)} | "
                     f"{band_position(result.f_low)} | {ghz(result.f_high)} | "
                     f"{band_position(result.f_high)} | {response} |")
    return "\n".join(lines)


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits",
                                  "benches/dut.inc", "benches/mission.inc", "benches/signs.inc"],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown revision"
    return f"commit {commit}" + (" with local changes to the circuits"
                                 if changed else "")


def record(results, schematic, command):
    source = "every block as a schematic" if schematic else \
        "the blocks as schematics and the VGA array extracted from its layout, as in the chain benches"
    negative = any(np.any(result.load_conductance < 0) for result in results)
    spread, worst = max((value, f"{result.transformer.label} {winding.name}")
                        for result in results
                        for value, winding in zip(result.fit_spread, result.transformer.windings))
    text = [
        f"Generated by sizing/stagger.py (`{command}`). Do not edit.",
        "",
        "# Transformer stagger",
        "",
        "Each transformer couples two resonant windings, and the coupling splits them into a lower "
        "mode fL and an upper mode fH, with k = (fH² − fL²)/(fH² + fL²). The figures below come "
        f"from the schematic, with {source}, at typical. They were made by `{command}` on "
        f"{revision()}, and its ngspice runs are kept in build/sizing/stagger.",
        "",
        "## Couplings",
        "",
        "Each winding's load was taken from an AC run of the whole chain in which the transformer "
        "is replaced by its DC paths and a test current drives the winding's port. The load is "
        f"fitted as a shunt C and R between {FIT_BAND[0] / 1e9:.0f} and {FIT_BAND[1] / 1e9:.0f} GHz, "
        "differential where the winding is differential. Every fit is within "
        f"{100 * spread:.0f}% of the simulated admittance over that span, the {worst} load "
        "being the worst." + (" A negative R is a load that gives power." if negative else ""),
        "",
        "Each f0 is a winding's own resonance with its self and load capacitance while the other "
        "winding carries no current. fL and fH are the eigenfrequencies of the lossless coupled pair, "
        "and the port k is the magnetic coupling between the two ports as the windings are "
        "connected. Q is each winding's loaded Q at 35 GHz from its series loss and its load "
        "conductance. The centre taps are taken as AC ground.",
        "",
        table(results),
        "",
    ]
    for sentences in (port_sentences(results), tight_sentences(results)):
        if sentences:
            text += [" ".join(sentences), ""]
    text += [
        "## Modes against the band",
        "",
        "The chain's band is 26 to 43 GHz. The loaded transimpedance "
        "is the secondary voltage per primary current with every loss in place. Where the damping "
        "merges the two modes, it has one peak.",
        "",
        band_rows(results),
        "",
    ]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description="couplings of the chain's transformers with their loads")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="load runs at a time")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the VGA array from its schematic, not its layout")
    parser.add_argument("--record", default=str(RECORD))
    args = parser.parse_args()
    command = "make sizing" if not args.schematic else "python3 sizing/stagger.py --schematic"

    try:
        # Read the transformers
        print(f"reading {CHAIN.relative_to(ROOT)} and {TRANSFORMER.relative_to(ROOT)}", flush=True)
        transformers = read_transformers()
        for transformer in transformers:
            parameters = transformer.parameters
            ports = ", ".join(
                f"{winding.name} {'differential' if winding.differential else 'single-ended'} "
                f"{winding.nets[0]}/{winding.nets[1]}" for winding in transformer.windings)
            print(f"  {transformer.label}: lp {parameters['lp'] * 1e12:.0f} pH, "
                  f"ls {parameters['ls'] * 1e12:.0f} pH, k {parameters['k']:.2f}, {ports}", flush=True)

        # Measure the loads
        loads = measure_loads(transformers, args.jobs, args.schematic)
        for (label, winding), (conductance, capacitance, spread) in loads.items():
            print(f"  {label} {winding}: {capacitance * 1e15:.1f} fF, {ohms(conductance)} ohm, "
                  f"fit within {100 * spread:.1f}% of |Y|", flush=True)

        # Work out the couplings
        results = [analyse(transformer, loads) for transformer in transformers]

        # Check the port model against the transformer itself
        for result in results:
            gap = check_port_model(result, RUNS / "check")
            print(f"  {result.transformer.label}: port model within {100 * gap:.1f}% of the "
                  f"transformer model in ngspice", flush=True)
    except (NetlistError, DataError, SimulationError, ValueError, OSError) as error:
        sys.exit(f"error: {error}")

    print()
    print(table(results))
    print()
    for sentence in port_sentences(results) + tight_sentences(results):
        print(sentence)
    print()
    print(band_rows(results))

    path = Path(args.record)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(record(results, args.schematic, command))
    print(f"\nwrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


if __name__ == "__main__":
    main()
