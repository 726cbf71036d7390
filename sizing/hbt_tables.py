#!/usr/bin/env python3
"""npn13G2 gm/IC and fT tables"""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time

CORNERS = {
    "typical": ("hbt_typ", 27),
    "slow_cold": ("hbt_wcs", -40),
    "slow_hot": ("hbt_wcs", 125),
    "fast_cold": ("hbt_bcs", -40),
    "fast_hot": ("hbt_bcs", 125),
}

SIZES = range(1, 11)
DENSITIES_MA = [0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9,
                1.0, 1.2, 1.5, 2.0, 2.5, 3.0]
F_LOW = 1e6
F_HIGH = 10e9
VCE = 1.0

ROW = re.compile(r"^row\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")


def model_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("error: PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    if not os.path.isfile(os.path.join(path, "cornerHBT.lib")):
        sys.exit(f"error: no cornerHBT.lib under {path}")
    return path


def build_deck(models, section, temp):
    lines = [
        "npn13G2 gm and fT sweep",
        f".lib {models}/cornerHBT.lib {section}",
        f".temp {temp}",
    ]

    # One bench per size: base at 0 V with the AC drive, emitter current
    # forced and shunted to AC ground, collector tracking the emitter at VCE.
    for nx in SIZES:
        lines += [
            f"vb{nx} b{nx} 0 dc 0 ac 1",
            f"xq{nx} c{nx} b{nx} e{nx} 0 npn13G2 Nx={nx}",
            f"ie{nx} e{nx} 0 dc {DENSITIES_MA[0] * nx}m",
            f"ce{nx} e{nx} 0 1",
            f"vm{nx} c{nx} k{nx} 0",
            f"bc{nx} k{nx} 0 v=v(e{nx})+{VCE}",
        ]

    lines += [".control", "set num_threads=1", "set noaskquit"]
    for density in DENSITIES_MA:
        for nx in SIZES:
            lines.append(f"alter ie{nx} dc = {density * nx * 1e-3:.6e}")
        lines += ["op"]
        for nx in SIZES:
            lines += [
                f"let ic{nx} = -i(vm{nx})",
                f"let vbe{nx} = -v(e{nx})",
            ]
        lines += [f"ac lin 1 {F_LOW:g} {F_LOW:g}"]
        for nx in SIZES:
            lines.append(f"let gm{nx} = real(-i(vm{nx}))")
        lines += [f"ac lin 1 {F_HIGH:g} {F_HIGH:g}"]
        for nx in SIZES:
            lines += [
                f"let h21{nx} = mag(i(vm{nx}) / i(vb{nx}))",
                f"let rin{nx} = real(-1 / i(vb{nx}))",
                f"let cin{nx} = imag(-i(vb{nx})) / (2 * pi * {F_HIGH:g})",
                f"echo row {nx} {density} $&op1.ic{nx} $&op1.vbe{nx} $&ac1.gm{nx} "
                f"$&h21{nx} $&rin{nx} $&cin{nx}",
            ]
        lines += ["destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(deck):
    if shutil.which("ngspice") is None:
        sys.exit("error: ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix="hbt_tables_") as folder:
        path = os.path.join(folder, "sweep.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], cwd=folder,
                                capture_output=True, text=True, timeout=300)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "Error" in text:
        sys.stderr.write(text[-3000:])
        sys.exit(f"error: ngspice exited with {result.returncode}")
    return text


def parse(text):
    rows = []
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if not match:
            continue
        nx, density, ic, vbe, gm, h21, rin, cin = match.groups()
        ic = float(ic)
        gm = float(gm)
        rows.append({
            "nx": int(nx),
            "j_ma_per_nx": float(density),
            "ic_ma": ic * 1e3,
            "vbe_v": float(vbe),
            "gm_ms": gm * 1e3,
            "gm_over_ic": gm / ic,
            "ft_ghz": float(h21) * F_HIGH / 1e9,
            "rin_10g_ohm": float(rin),
            "cin_10g_ff": float(cin) * 1e15,
        })
    expected = len(SIZES) * len(DENSITIES_MA)
    if len(rows) != expected:
        sys.exit(f"error: parsed {len(rows)} table points, expected {expected}")
    return rows


def write_csv(rows, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def print_summary(rows, corner):
    print(f"\nnpn13G2 at {corner}, Vce {VCE} V, fT from h21 at {F_HIGH / 1e9:g} GHz")
    print(f"{'Nx':>3} {'J (mA/Nx)':>9} {'IC (mA)':>8} {'gm/IC (1/V)':>11} "
          f"{'fT (GHz)':>9} {'Rin (ohm)':>9}   peak fT")
    for nx in SIZES:
        points = [row for row in rows if row["nx"] == nx]
        peak = max(points, key=lambda row: row["ft_ghz"])
        for row in points:
            if row["j_ma_per_nx"] in (0.3, 0.6, 1.0):
                mark = f"{peak['ft_ghz']:.0f} GHz at {peak['j_ma_per_nx']:g} mA/Nx" \
                    if row["j_ma_per_nx"] == 0.6 else ""
                print(f"{nx:>3} {row['j_ma_per_nx']:>9.2f} {row['ic_ma']:>8.2f} "
                      f"{row['gm_over_ic']:>11.1f} {row['ft_ghz']:>9.0f} "
                      f"{row['rin_10g_ohm']:>9.1f}   {mark}")


def lookup(rows, nx, ic_ma):
    """Interpolate a table row at a size and collector current."""
    points = sorted((row for row in rows if row["nx"] == nx), key=lambda row: row["ic_ma"])
    if not points:
        raise ValueError(f"no table rows for Nx={nx}")
    if not points[0]["ic_ma"] <= ic_ma <= points[-1]["ic_ma"]:
        raise ValueError(f"{ic_ma} mA is outside the table for Nx={nx}")
    for low, high in zip(points, points[1:]):
        if low["ic_ma"] <= ic_ma <= high["ic_ma"]:
            weight = (ic_ma - low["ic_ma"]) / (high["ic_ma"] - low["ic_ma"])
            return {key: low[key] + weight * (high[key] - low[key]) for key in low}
    return dict(points[-1])


def read_csv(path):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no table at {path}; run sizing/hbt_tables.py first")
    with open(path) as handle:
        rows = []
        for raw in csv.DictReader(handle):
            rows.append({key: (int(value) if key == "nx" else float(value))
                         for key, value in raw.items()})
    if not rows:
        raise ValueError(f"{path} is empty")
    return rows


def main():
    parser = argparse.ArgumentParser(description="npn13G2 gm/IC and fT tables from ngspice")
    parser.add_argument("--corner", default="typical", choices=sorted(CORNERS))
    parser.add_argument("--out", help="CSV path (default build/sizing/hbt_CORNER.csv)")
    args = parser.parse_args()

    section, temp = CORNERS[args.corner]
    out = args.out or os.path.join("build", "sizing", f"hbt_{args.corner}.csv")

    # Build and run the sweep
    print(f"sweeping npn13G2 Nx 1..10 at {args.corner} ({section}, {temp} C)", flush=True)
    start = time.time()
    text = run_ngspice(build_deck(model_dir(), section, temp))
    rows = parse(text)
    print(f"ngspice done in {time.time() - start:.1f} s, {len(rows)} points", flush=True)

    # Write the table
    write_csv(rows, out)
    print(f"wrote {out}")
    print_summary(rows, args.corner)


if __name__ == "__main__":
    main()
