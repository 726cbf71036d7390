"""Write ngspice control lines that find the largest device voltages of a bench.

The lines are generated from the schematic netlists, so every npn13G2 and
every sg13_lv device below the bench's instances is probed.
"""

import argparse
import itertools
import os
import re
import sys
from pathlib import Path

from measure.spice_data import DataError

GROUND = {"0", "gnd"}
HBT = {"npn13g2"}
THIN_OXIDE = {"sg13_lv_nmos", "sg13_lv_pmos"}


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$(?=\s|$)", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DataError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def parse_subcircuits(paths):
    """{name: (ports, [instance lines])} from SPICE files."""
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise DataError(f"{path}: .ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and words[0].startswith("x"):
                current[2].append(words)
    return subcircuits


def instance_parts(words):
    """Nodes and subcircuit name of an x line."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1]


def bench_instances(deck, root=".", title=True):
    """x lines at the top level of a deck and the files it includes from $ROOT."""
    lines = []
    included_files = []
    inside_control = False
    inside_subcircuit = False
    text = Path(deck).read_text()
    if title:
        # the first line of a deck is its title
        text = text.split("\n", 1)[1] if "\n" in text else ""
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".control":
            inside_control = True
        elif words[0] == ".endc":
            inside_control = False
        elif words[0] == ".subckt":
            inside_subcircuit = True
        elif words[0] == ".ends":
            inside_subcircuit = False
        elif inside_control or inside_subcircuit:
            continue
        elif words[0] == ".include" and words[1:2] and words[1].startswith("$root/build/"):
            # generated files hold probes and saves, never instances
            continue
        elif words[0] == ".include" and len(words) == 2 and words[1].startswith("$root/"):
            included = Path(root) / words[1][len("$root/"):]
            if not included.is_file():
                raise DataError(f"{deck}: included {included} does not exist")
            inner_lines, inner_files = bench_instances(included, root, title=False)
            lines += inner_lines
            included_files += [included] + inner_files
        elif words[0].startswith("x"):
            lines.append(words)
    return lines, included_files


def flatten(instances, subcircuits, prefix="", mapping=None):
    """Yield (kind, path, nodes) of every probed device below `instances`."""
    mapping = mapping or {}
    for words in instances:
        nodes, name = instance_parts(words)
        path = prefix + words[0]
        resolved = [mapping.get(node, node if node in GROUND or not prefix else prefix + node)
                    for node in nodes]
        if name in HBT:
            yield "hbt", path, resolved
        elif name in THIN_OXIDE:
            yield "thin", path, resolved
        elif name in subcircuits:
            ports, children = subcircuits[name]
            if len(ports) != len(resolved):
                raise DataError(f"{path}: {len(resolved)} nodes for {name} with {len(ports)} ports")
            inner = dict(zip(ports, resolved))
            yield from flatten(children, subcircuits, path + ".", inner)


def voltage(node):
    return "0" if node in GROUND else f"v({node})"


def difference(first, second):
    if first in GROUND and second in GROUND:
        return None
    if second in GROUND:
        return voltage(first)
    if first in GROUND:
        return f"-{voltage(second)}"
    return f"{voltage(first)}-{voltage(second)}"


def control_lines(devices, name, pairs, absolute):
    lines = [f"let {name} = 0", f"set {name}_device = none"]
    for _, path, nodes in devices:
        for first, second in pairs:
            expression = difference(nodes[first], nodes[second])
            if expression is None:
                continue
            if absolute:
                expression = f"abs({expression})"
            lines += [f"let probe = vecmax({expression})",
                      f"if probe gt {name}", f"  let {name} = probe", f"  set {name}_device = {path}", "end"]
    lines.append(f'echo "{name} = $&{name}"')
    lines.append(f'echo "{name} is at ${name}_device"')
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="bench whose instances are probed")
    parser.add_argument("netlists", nargs="+", help="SPICE files with the subcircuits")
    parser.add_argument("--output", required=True)
    parser.add_argument("--thin-oxide", action="store_true", help="also probe sg13_lv devices")
    parser.add_argument("--save", help="also write .save lines of the probed nodes to this file")
    args = parser.parse_args(argv)
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    try:
        files = list(args.netlists) + ([stdcells] if args.thin_oxide else [])
        for path in files:
            if not Path(path).is_file():
                raise DataError(f"{path}: no such file")
        instances, included = bench_instances(args.deck)
        subcircuits = parse_subcircuits(files + included)
        devices = list(flatten(instances, subcircuits))
        hbts = [device for device in devices if device[0] == "hbt"]
        thin = [device for device in devices if device[0] == "thin"]
        if not hbts:
            raise DataError(f"{args.deck}: no npn13G2 found below its instances")
        if args.thin_oxide and not thin:
            raise DataError(f"{args.deck}: no sg13_lv device found below its instances")
    except DataError as error:
        print(f"probes: {error}", file=sys.stderr)
        return 1
    lines = [f"* generated by measure/probes.py from {args.deck}; do not edit",
             f"* {len(hbts)} npn13G2 collector-emitter voltages"]
    lines += control_lines(hbts, "vce_max_v", [(0, 2)], absolute=False)
    if args.thin_oxide:
        lines.append(f"* {len(thin)} sg13_lv devices, every pair of terminals")
        lines += control_lines(thin, "vlv_max_v", list(itertools.combinations(range(4), 2)), absolute=True)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("\n".join(lines) + "\n")
    if args.save:
        nodes = sorted({node for _, _, terminals in hbts + thin for node in terminals if node not in GROUND})
        saves = [f"* generated by measure/probes.py from {args.deck}; do not edit"]
        saves += [".save " + " ".join(f"v({node})" for node in nodes[start:start + 8])
                  for start in range(0, len(nodes), 8)]
        Path(args.save).write_text("\n".join(saves) + "\n")
    print(f"probes: {args.output}: {len(hbts)} npn13G2, {len(thin)} sg13_lv devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
