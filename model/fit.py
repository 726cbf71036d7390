"""Model parameters from block simulations"""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "circuits" / "oshbeam.sp"
PASSIVES = ["circuits/inductor.sp", "circuits/transformer.sp", "circuits/wire.sp"]
FREQ = 35e9
UNITS = (1, 2, 3, 6)
# Test tone: 0 dBm available from 50 ohm, so 0.316 V peak at a matched pin
TONE_AVAILABLE = 0.6325 / 2
# Detector drive levels, as multiples of the unit-1 amplitude at T3's secondary
DETECTOR_LEVELS = (0.0, 0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 9.0, 12.0)
DETECTOR_DWELL = 4e-9
# Release of the detector's offset storage, within the zero level's dwell
DETECTOR_RELEASE = 1e-9
# Half the differential input swept for the input pair's static transfer
SWEEP = 0.4
# Array output current amplitudes for the buffer's compression, and the time at each
BUFFER_LEVELS = (0.5e-3, 1e-3, 2e-3, 4e-3, 6e-3, 8e-3, 11e-3, 15e-3)
BUFFER_DWELL = 0.6e-9
# Available amplitudes at RFIN for the front end's compression, and the time at each
FRONT_END_LEVELS = (2e-3, 5e-3, 10e-3, 15e-3, 20e-3, 30e-3, 45e-3, 60e-3)
FRONT_END_DWELL = 0.8e-9
# Cycles of the tone taken for the fundamental at the end of each level
FIT_CYCLES = 10


class FitError(Exception):
    """A block run that failed or printed something unreadable."""


# Top-level netlist surgery

def read_top(path=TOP):
    """The .subckt line (with continuations) and the body lines of the top level."""
    lines = Path(path).read_text().splitlines()
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(".subckt oshbeam")), None)
    end = next((i for i, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if start is None or end is None or end < start:
        raise FitError(f"{path}: no .subckt oshbeam ... .ends")
    head = [lines[start]]
    index = start + 1
    while index < end and lines[index].startswith("+"):
        head.append(lines[index])
        index += 1
    return head, lines[index:end]


def statements(body):
    """Join continuation lines, so each statement is one string; comments dropped."""
    joined = []
    for line in body:
        text = line.split("$")[0].rstrip() if " $ " in line else line.rstrip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise FitError(f"continuation with nothing before it: {line!r}")
            joined[-1] += " " + text[1:].strip()
        else:
            joined.append(text)
    return joined


def cut(drop=(), replace=None, add=()):
    """The top level as a subckt of the same name and ports, with instances
    dropped or replaced by measurement lines."""
    replace = replace or {}
    head, body = read_top()
    names = {}
    kept = []
    for statement in statements(body):
        name = statement.split()[0].lower()
        names[name] = statement
        if name in drop:
            continue
        if name in replace:
            kept.extend(replace[name])
            continue
        kept.append(statement)
    missing = [name for name in list(drop) + list(replace) if name not in names]
    if missing:
        raise FitError(f"{TOP.name} has no instance {', '.join(missing)}")
    return "\n".join(head + kept + list(add) + [".ends oshbeam"]) + "\n"


BACK_END = ["xt3", "xwire_buf_p", "xwire_buf_n", "xbuffer", "xwire_outp", "xwire_outn",
            "xwire_det_p", "xwire_det_n", "xdetector", "xsampler", "xcomparator"]


# Running ngspice

def header_lines():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise FitError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run as a signoff command bench)")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise FitError(f"{path}: no such file")
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in PASSIVES]
    return lines + [".option rshunt=1e12"]


def deck(title, subckt, body):
    """A deck of the cut top level on the bench's supplies."""
    text = [title] + header_lines() + [subckt, f".include {ROOT / 'benches' / 'dut.inc'}", body, ".end"]
    return "\n".join(text) + "\n"


def kit_osdi():
    """The compiled device models that the kit's own .spiceinit loads."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    paths = [folder / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise FitError(f"kit models missing: {missing}")
    return paths


def run(folder, name, text, osdi=None):
    """Run one deck in its folder; the log, or FitError on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1"] + [f"osdi {path}" for path in kit_osdi()]
    if osdi:
        init.append(f"osdi {osdi}")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"model fit: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|failed|timestep too small", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise FitError(f"{name}: ngspice exit {result.returncode}; {errors[:3]}")
    return log


def values(log, name):
    """Every 'name = re,im' or 'name = value' line of a log, in order."""
    found = []
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)(?:\s*,\s*(\S+))?\s*$")
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if match:
            try:
                real = float(match.group(1))
                imag = float(match.group(2)) if match.group(2) else 0.0
            except ValueError:
                raise FitError(f"{name}: not a number in {line!r}") from None
            found.append(complex(real, imag))
    return found


def one(log, name):
    found = values(log, name)
    if len(found) != 1:
        raise FitError(f"{name}: printed {len(found)} times, expected once")
    return found[0]


# Code pins through 100 ohm, as the logic's cells drive them

def code_drives(tone_on=False):
    lines = []
    for pin in [f"en{bit}" for bit in range(4)] + [f"sgn{bit}" for bit in range(4)]:
        lines.append(f"v{pin} {pin}_drive 0 dc 0")
        lines.append(f"r{pin} {pin}_drive {pin} 100")
    lines.append(f"vtone_on tone_on_drive 0 dc {{{'vdd_lv' if tone_on else 0}}}")
    lines.append("rtone_on tone_on_drive tone_on 100")
    # The sampler tracks and the comparator and detector autozero, as in mission mode
    lines.append("vidle idle_drive 0 {vdd_lv}")
    for pin in ("track_zero", "track_one", "autozero", "detector_zero"):
        lines.append(f"r{pin} idle_drive {pin} 100")
    lines.append("rshare share 0 100")
    lines.append("rlatch latch 0 100")
    return lines


def complex_print(name, expression):
    return [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})",
            f'echo "{name} = $&{name}_re, $&{name}_im"']


# Block runs

def front_end(folder):
    """VGA input per available volt at RFIN (mission) and at TONE (self-test, RFIN open)."""
    subckt = cut(replace={
        "xwire_t3_p": ["vshort_p VCC vga_outp dc 0"],
        "xwire_t3_n": ["vshort_n VCC vga_outn dc 0"],
    }, drop=BACK_END)
    body = code_drives() + [
        "* RF source, 2 V EMF so the available voltage is 1 V",
        "vrf src 0 dc 0 ac 2",
        "rsource src rfin 50",
        "vtone tone_src 0 dc 0 ac 0",
        "rtone_src tone_src tone 50",
        ".control",
        "ac lin 1 35g 35g",
        *complex_print("front_end", "v(xdut.vga_inp) - v(xdut.vga_inn)"),
        "* self-test: RFIN open, tone switch closed",
        "alter rsource = 1e12",
        "alter vrf ac = 0",
        "alter vtone ac = 2",
        "alter vtone_on dc = $&vdd_lv_value",
        "ac lin 1 35g 35g",
        *complex_print("tone", "v(xdut.vga_inp) - v(xdut.vga_inn)"),
        ".endc",
    ]
    log = run(folder, "front_end", deck("oshbeam model fit: front end", subckt,
                                       "\n".join(with_levels(body))))
    return one(log, "front_end"), one(log, "tone")


def with_levels(body):
    """Put the logic level in a control variable, for alter."""
    out = []
    for line in body:
        out.append(line)
        if line == ".control":
            out.append("let vdd_lv_value = @vvdd_lv_ref[dc]")
    return ["vvdd_lv_ref vdd_lv_ref 0 dc {vdd_lv}", "rvdd_lv_ref vdd_lv_ref 0 1meg"] + out


def array(folder):
    """Differential output current per volt at the VGA input, each unit alone, both
    signs, and the static transfer with every unit on, for the input pair's compression."""
    subckt = cut(replace={
        "xwire_vga_p": ["vdrive_p t2_sp drive_p dc 0 ac 1", "xwire_vga_p drive_p vga_inp wire"],
        "xwire_vga_n": ["edrive_n drive_n t2_sn t2_sp drive_p 1", "xwire_vga_n drive_n vga_inn wire"],
        "xwire_t3_p": ["xwire_t3_p vga_outp sense_p wire", "vsense_p VCC sense_p dc 0"],
        "xwire_t3_n": ["xwire_t3_n vga_outn sense_n wire", "vsense_n VCC sense_n dc 0"],
    }, drop=BACK_END)
    current = "(i(v.xdut.vsense_p) - i(v.xdut.vsense_n)) / 2"
    drive = "(v(xdut.vga_inp) - v(xdut.vga_inn))"
    body = code_drives() + ["rrf rfin 0 50", "rtone tone 0 50", ".control"]
    for unit in UNITS:
        for negative in (0, 1):
            name = f"unit{unit}_{'neg' if negative else 'pos'}"
            body += code(unit, negative)
            body.append("ac lin 1 35g 35g")
            body += complex_print(name, f"{current} / {drive}")

    # Sweep the input with every unit on, positive
    for bit in range(4):
        body.append(f"alter ven{bit} dc = $&vdd_lv_value")
        body.append(f"alter vsgn{bit} dc = 0")
    body.append(f"dc v.xdut.vdrive_p {-SWEEP:g} {SWEEP:g} {SWEEP / 20:g}")
    body.append(f"let drive = {drive}")
    body.append(f"let current = {current}")
    body.append("wrdata array_dc.txt drive current")
    body.append(".endc")
    log = run(folder, "array", deck("oshbeam model fit: Gm units", subckt, "\n".join(with_levels(body))))
    units = {(unit, negative): one(log, f"unit{unit}_{'neg' if negative else 'pos'}")
             for unit in UNITS for negative in (0, 1)}
    table = read_table(Path(folder) / "array_dc.txt", 2)
    return units, table[:, 0], table[:, 1]


def code(unit, negative):
    """Control lines that enable one unit alone with its sign."""
    lines = []
    for bit, weight in enumerate(UNITS):
        on = "$&vdd_lv_value" if weight == unit else "0"
        sign = "$&vdd_lv_value" if (weight == unit and negative) else "0"
        lines.append(f"alter ven{bit} dc = {on}")
        lines.append(f"alter vsgn{bit} dc = {sign}")
    return lines


def read_table(path, vectors):
    """A real wrdata table: one scale and value pair a vector, all on the same scale."""
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    if table.shape[1] != 2 * vectors or len(table) < 3 or not np.all(np.isfinite(table)):
        raise FitError(f"{path}: expected {2 * vectors} finite columns, got {table.shape}")
    return table[:, 1::2]


def back_end(folder):
    """Loaded output and open-output T3 secondary per differential array current,
    with every unit off and with every cell on.

    The current enters where the array's output routes meet T3, the node at which
    the array runs measure it."""
    subckt = cut(drop=["xsampler", "xcomparator"],
                 add=["iinject_p t3_pp 0 dc 0 ac 1", "iinject_n t3_pn 0 dc 0 ac 1 180"])
    body = code_drives() + ["rrf rfin 0 50", "rtone tone 0 50", "rloadp outp 0 50", "rloadn outn 0 50",
                            ".control"]
    for state in ("off", "full"):
        if state == "full":
            body += [f"alter ven{bit} dc = $&vdd_lv_value" for bit in range(4)]
        body += ["alter rloadp = 50", "alter rloadn = 50", "ac lin 1 35g 35g"]
        body += complex_print(f"output_{state}", "v(outp) - v(outn)")
        # outputs open, as on a DC tester
        body += ["alter rloadp = 1e12", "alter rloadn = 1e12", "ac lin 1 35g 35g"]
        body += complex_print(f"t3_{state}", "v(xdut.t3_sp) - v(xdut.t3_sn)")
    body.append(".endc")
    log = run(folder, "back_end", deck("oshbeam model fit: T3, buffer and detector load", subckt,
                                      "\n".join(with_levels(body))))
    return {name: one(log, name) for name in ("output_off", "output_full", "t3_off", "t3_full")}


def keep_only(kept, replace=None, add=()):
    """The top level with every instance dropped but the pads, the decoupling and `kept`."""
    replace = replace or {}
    _, body_lines = read_top()
    drop = []
    for statement in statements(body_lines):
        name = statement.split()[0].lower()
        if name in kept or name in replace or name.startswith("xpad") or name.startswith("xdecouple"):
            continue
        drop.append(name)
    return cut(drop=drop, replace=replace, add=add)


def staircase(levels, dwell):
    """PWL points holding each level for one dwell, with 10 ps edges."""
    points = []
    for index, level in enumerate(levels):
        start = index * dwell
        points += [f"{start + 10e-12:.4g} {level:.6g}", f"{start + dwell:.4g} {level:.6g}"]
    return f"pwl(0 0 {' '.join(points)})"


def buffer_output(folder):
    """Fundamental of the loaded output at each array current amplitude, T3 and the
    buffer alone, for the buffer's compression."""
    subckt = keep_only({"xt3", "xwire_buf_p", "xwire_buf_n", "xbuffer", "xwire_outp", "xwire_outn",
                        "xwire_det_p", "xwire_det_n", "xdetector"}, add=[
        f"vamplitude amplitude 0 {staircase(BUFFER_LEVELS, BUFFER_DWELL)}",
        "binject_p t3_pp 0 i = v(amplitude) * sin(6.283185307 * 35g * time)",
        "binject_n t3_pn 0 i = -v(amplitude) * sin(6.283185307 * 35g * time)",
    ])
    stop = len(BUFFER_LEVELS) * BUFFER_DWELL
    # The detector loads T3 as in mission mode, its preamplifier off and its storage reset
    body = ["rrf rfin 0 50", "rtone tone 0 50", "rloadp outp 0 50", "rloadn outn 0 50",
            "vtone_on tone_on 0 0", "vdetector_zero detector_zero 0 {vdd_lv}",
            ".option method=trap", ".save v(outp) v(outn)", ".control",
            f"tran 0.5p {stop:.4g} 0 0.5p", "linearize v(outp) v(outn)",
            "wrdata buffer_tran.txt v(outp)-v(outn)", ".endc"]
    run(folder, "buffer", deck("oshbeam model fit: buffer compression", subckt, "\n".join(body)))
    return fundamentals(Path(folder) / "buffer_tran.txt", len(BUFFER_LEVELS), BUFFER_DWELL)


def front_end_output(folder):
    """Fundamental at the VGA input at each available amplitude at RFIN, front end
    loaded by the array, for the front end's compression."""
    subckt = cut(replace={
        "xwire_t3_p": ["vshort_p VCC vga_outp dc 0"],
        "xwire_t3_n": ["vshort_n VCC vga_outn dc 0"],
    }, drop=BACK_END)
    stop = len(FRONT_END_LEVELS) * FRONT_END_DWELL
    # The EMF is twice the available amplitude
    body = code_drives() + [
        f"vamplitude amplitude 0 {staircase([2 * level for level in FRONT_END_LEVELS], FRONT_END_DWELL)}",
        "bsource src 0 v = v(amplitude) * sin(6.283185307 * 35g * time)",
        "rsource src rfin 50", "rtone tone 0 50",
        ".option method=trap", ".save v(xdut.vga_inp) v(xdut.vga_inn)", ".control",
        f"tran 1p {stop:.4g} 0 1p", "linearize v(xdut.vga_inp) v(xdut.vga_inn)",
        "wrdata front_end_tran.txt v(xdut.vga_inp)-v(xdut.vga_inn)", ".endc"]
    run(folder, "front_end_large", deck("oshbeam model fit: front-end compression", subckt, "\n".join(body)))
    return fundamentals(Path(folder) / "front_end_tran.txt", len(FRONT_END_LEVELS), FRONT_END_DWELL)


def fundamentals(path, count, dwell):
    """The 35 GHz amplitude over the last cycles of each level of a stepped run."""
    table = read_table(path, 1)
    time = np.loadtxt(path, ndmin=2)[:, 0]
    amplitudes = []
    for index in range(count):
        end = (index + 1) * dwell
        window = (time > end - FIT_CYCLES / FREQ) & (time <= end)
        if window.sum() < 10 * FIT_CYCLES:
            raise FitError(f"{path}: too few points in level {index}")
        phase = 2 * np.pi * FREQ * time[window]
        amplitudes.append(2 * abs(np.mean(table[window, 0] * np.exp(-1j * phase))))
    return np.array(amplitudes)


def tanh_fundamental(amplitude, saturation):
    """Fundamental of s tanh(A sin(t) / s), by a 256-point average over one period."""
    angle = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    amplitude = np.atleast_1d(amplitude)[:, None]
    wave = saturation * np.tanh(amplitude * np.sin(angle) / saturation)
    return 2 * np.mean(wave * np.sin(angle), axis=1)


def fit_saturation(drives, amplitudes):
    """Saturation s that makes s tanh through the small-signal gain give each
    fundamental, and the largest relative error."""
    drives = np.asarray(drives, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(drives) != len(amplitudes) or len(drives) < 3 or np.any(amplitudes <= 0):
        raise FitError("a compression fit needs three or more positive levels")
    gain = amplitudes[0] / drives[0]
    linear = gain * drives
    best = None
    for saturation in np.geomspace(0.05, 20, 500):
        error = float(np.max(np.abs(tanh_fundamental(linear, saturation) - amplitudes) / amplitudes))
        if best is None or error < best[0]:
            best = (error, saturation)
    return best[1], best[0]


def detector(folder, amplitudes):
    """Detector output at each peak differential amplitude, and its settling time."""
    subckt = keep_only({"xdetector"}, replace={
        "xwire_det_p": ["bdrive_p det_inp VCC v = 0.5 * v(amplitude) * sin(6.283185307 * 35g * time)"],
        "xwire_det_n": ["bdrive_n det_inn VCC v = -0.5 * v(amplitude) * sin(6.283185307 * 35g * time)"],
    }, add=[f"vamplitude amplitude 0 {staircase(amplitudes, DETECTOR_DWELL)}"])
    stop = len(amplitudes) * DETECTOR_DWELL
    # The preamplifier runs with TONE_ON high, and the offset storage is released
    # before the zero level is read, as the self-test logic does.
    body = ["rrf rfin 0 50", "rtone tone 0 50",
            "vtone_on tone_on 0 {vdd_lv}",
            f"vdetector_zero detector_zero 0 pwl(0 {{vdd_lv}} {DETECTOR_RELEASE:.4g} {{vdd_lv}} "
            f"{DETECTOR_RELEASE + 50e-12:.4g} 0)",
            ".option method=trap",
            ".save v(xdut.det)",
            ".control",
            f"tran 1p {stop:.4g} 0 1p"]
    for index in range(len(amplitudes)):
        start = index * DETECTOR_DWELL
        body.append(f"meas tran level_{index} avg v(xdut.det) from={start + DETECTOR_DWELL - 0.5e-9:.4g} "
                    f"to={start + DETECTOR_DWELL:.4g}")
        body.append(f'echo "detector_{index} = $&level_{index}"')
    # the first step from zero gives the settling time
    body.append("let target = level_0 + 0.632 * (level_1 - level_0)")
    body.append(f"meas tran settle when v(xdut.det)=$&target cross=1 from={DETECTOR_DWELL:.4g}")
    body.append('echo "settle_time = $&settle"')
    body.append(".endc")
    log = run(folder, "detector", deck("oshbeam model fit: detector law", subckt, "\n".join(body)))
    levels = [one(log, f"detector_{index}").real for index in range(len(amplitudes))]
    settle = one(log, "settle_time").real - DETECTOR_DWELL
    return levels, settle


# Fitting

def polar(value):
    return abs(value), math.degrees(cmath.phase(value))


def fit_detector(amplitudes, levels):
    """det_v0, det_slope and det_span of v0 - span tanh(slope p / span), p = A^2 / 2,
    by the least largest weighted error over a grid, and the largest error in volts."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if len(amplitudes) != len(levels) or len(levels) < 4 or amplitudes[0] != 0:
        raise FitError("the detector law needs a zero level and at least three more")
    v0 = levels[0]
    drops = v0 - levels
    power = amplitudes ** 2 / 2
    if np.any(drops[1:] <= 0):
        raise FitError(f"detector output does not fall with the tone: {levels}")
    # Weigh each level by its own drop, so the small readings that the self-test
    # compares are fitted as closely as the limited ones
    weights = 1 / (drops + 0.02 * drops.max())
    spans = np.geomspace(0.9 * drops.max(), 10 * drops.max(), 300)[:, None, None]
    small_signal = float(np.median(drops[1:] / power[1:]))
    slopes = np.geomspace(0.01, 100, 1200)[None, :, None] * small_signal
    errors = np.max(np.abs(spans * np.tanh(slopes * power / spans) - drops) * weights, axis=2)
    row, column = np.unravel_index(np.argmin(errors), errors.shape)
    fitted = spans[row, 0, 0] * np.tanh(slopes[0, column, 0] * power / spans[row, 0, 0])
    error = float(np.max(np.abs(fitted - drops)))
    return v0, float(slopes[0, column, 0]), float(spans[row, 0, 0]), error


def fit_compression(drive, current):
    """Saturation voltage s of i = g s tanh(v / s) through a static transfer curve,
    with g the least-squares slope for each s."""
    order = np.argsort(drive)
    drive = np.asarray(drive, dtype=float)[order]
    current = np.asarray(current, dtype=float)[order]
    if len(drive) < 5:
        raise FitError("too few sweep points for the input pair's transfer")
    current = current - np.interp(0.0, drive, current)
    scale = np.max(np.abs(current))
    if scale == 0:
        raise FitError("the input pair has no transconductance")
    best = None
    for saturation in np.geomspace(0.01, 10, 600):
        shape = saturation * np.tanh(drive / saturation)
        slope = float(np.dot(current, shape) / np.dot(shape, shape))
        error = float(np.max(np.abs(slope * shape - current)))
        if best is None or error < best[0]:
            best = (error, saturation)
    error, saturation = best
    return saturation, error / scale


def fit(folder):
    """Every parameter of the model at the bench's corner."""
    folder = Path(folder)
    fe, tone = front_end(folder / "front_end")
    units, sweep_drive, sweep_current = array(folder / "array")
    saturation, saturation_error = fit_compression(sweep_drive, sweep_current)
    back = back_end(folder / "back_end")
    t3 = back["t3_off"]

    # Detector law over the self-test's range, from the unit-1 amplitude at T3's secondary
    unit_one = abs(TONE_AVAILABLE * tone * units[(1, 0)] * t3)
    amplitudes = [level * unit_one for level in DETECTOR_LEVELS]
    levels, settle = detector(folder / "detector", amplitudes)
    v0, slope, span, law_error = fit_detector(amplitudes, levels)

    parameters = {}
    parameters["fe_gain"], parameters["fe_phase"] = polar(fe)
    parameters["tone_gain"], parameters["tone_phase"] = polar(tone)
    for (unit, negative), value in units.items():
        side = "neg" if negative else "pos"
        parameters[f"unit{unit}_{side}_gain"], parameters[f"unit{unit}_{side}_phase"] = polar(value)
    parameters["vga_in_sat"] = saturation
    buffer_amplitudes = buffer_output(folder / "buffer")
    out_sat, out_sat_error = fit_saturation(BUFFER_LEVELS, buffer_amplitudes)
    front_end_amplitudes = front_end_output(folder / "front_end_large")
    fe_sat, fe_sat_error = fit_saturation(FRONT_END_LEVELS, front_end_amplitudes)
    parameters["fe_sat"] = fe_sat
    parameters["out_sat"] = out_sat
    parameters["out_gain"], parameters["out_phase"] = polar(back["output_off"])
    parameters["out_full_gain"], parameters["out_full_phase"] = polar(back["output_full"])
    parameters["t3_gain"], parameters["t3_phase"] = polar(back["t3_off"])
    parameters["t3_full_gain"], parameters["t3_full_phase"] = polar(back["t3_full"])
    parameters["det_v0"] = v0
    parameters["det_slope"] = slope
    parameters["det_span"] = span
    parameters["det_tau"] = settle
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"{name} is not finite")
    figures = {"detector_law_error_mv": 1000 * law_error, "unit_one_amplitude_mv": 1000 * unit_one,
               "compression_fit_error": saturation_error, "buffer_fit_error": out_sat_error,
               "front_end_fit_error": fe_sat_error}
    return parameters, figures


def model_card(parameters, name="oshbeam_fitted"):
    fields = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model {name} oshbeam ({fields})\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder for the block runs and fitted.inc")
    args = parser.parse_args(argv)
    try:
        parameters, figures = fit(args.out)
    except FitError as error:
        print(f"model fit: {error}", file=sys.stderr)
        return 1
    card = model_card(parameters)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    (Path(args.out) / "fitted.inc").write_text(
        f"* Model parameters fitted at {corner} by model/fit.py from block simulations\n" + card)
    for name, value in {**parameters, **figures}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
