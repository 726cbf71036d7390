#!/usr/bin/env python3
"""Transformer stagger of the receive chain"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hbt_tables  # noqa: E402

BAND = (26e9, 43e9)
F0_MODEL = 35e9
Q_WINDING = 12.0
T3_MODES = (32e9, 44.6e9)
T3_SECONDARY_Q = 4.0


def modes_to_coupling(f_low, f_high):
    k = (f_high ** 2 - f_low ** 2) / (f_high ** 2 + f_low ** 2)
    f0 = f_low * math.sqrt(1 + k)
    return f0, k


def coupling_to_modes(f0, k):
    return f0 / math.sqrt(1 + k), f0 / math.sqrt(1 - k)


def coupled_pair(freq, f0, k, c1, c2, g1, g2):
    """Transimpedance from a current into the primary to the secondary voltage."""
    w0 = 2 * math.pi * f0
    l1 = 1 / (w0 ** 2 * c1)
    l2 = 1 / (w0 ** 2 * c2)
    mutual = k * math.sqrt(l1 * l2)
    r1 = 2 * math.pi * F0_MODEL * l1 / Q_WINDING
    r2 = 2 * math.pi * F0_MODEL * l2 / Q_WINDING
    s = 2j * np.pi * np.asarray(freq)
    y1 = g1 + s * c1
    y2 = g2 + s * c2
    z1 = r1 + s * l1
    z2 = r2 + s * l2
    zm = s * mutual

    # Eliminate the winding currents of the two loops
    loop = z1 + 1 / y1 - zm ** 2 / (z2 + 1 / y2)
    i1 = 1 / (y1 * loop)
    out = zm * i1 / (y2 * z2 + 1)
    return out, l1, l2


def input_stage(freq, ft, f_match, q_match):
    """Q1 collector current per source EMF: series-resonant match times fT/f."""
    detune = freq / f_match - f_match / freq
    match = 1 / (1 + 1j * q_match * detune)
    return match * ft / freq


def response_db(freq, plan, stages):
    total = input_stage(freq, plan["ft"], plan["f_match"], plan["q_match"])
    for stage in stages:
        z, _, _ = coupled_pair(freq, *stage)
        total = total * z
    return 20 * np.log10(np.abs(total))


def stage_tuple(modes, capacitances, conductances):
    f0, k = modes_to_coupling(*modes)
    return (f0, k) + capacitances + conductances


def search(freq, plan, args):
    t3 = stage_tuple(T3_MODES, (args.c3p, args.c3s),
                     (1 / args.r3p, 2 * math.pi * 38e9 * args.c3s / T3_SECONDARY_Q))
    lows = np.arange(20e9, 34.01e9, 1e9)
    highs = np.arange(34e9, 56.01e9, 1e9)
    best = None

    # Scan T1 and T2 modes on a coarse grid
    for low1 in lows:
        for high1 in highs[highs > low1]:
            t1 = stage_tuple((low1, high1), (args.c1p, args.c1s), (1 / args.r1p, 1 / args.r1s))
            base = response_db(freq, plan, [t1, t3])
            for low2 in lows:
                for high2 in highs[highs > low2]:
                    t2 = stage_tuple((low2, high2), (args.c2p, args.c2s),
                                     (1 / args.r2p, 1 / args.r2s))
                    z, _, _ = coupled_pair(freq, *t2)
                    gain = base + 20 * np.log10(np.abs(z))
                    ripple = gain.max() - gain.min()
                    score = ripple
                    if best is None or score < best[0]:
                        best = (score, ripple, (low1, high1), (low2, high2))
    return best[1:], t3


def main():
    parser = argparse.ArgumentParser(description="double-resonant stagger of T1 and T2")
    parser.add_argument("--table", default=os.path.join("build", "sizing", "hbt_typical.csv"))
    parser.add_argument("--q1-nx", type=int, default=10)
    parser.add_argument("--q1-ic-ma", type=float, default=5.4)
    parser.add_argument("--f-match", type=float, default=33e9)
    parser.add_argument("--q-match", type=float, default=0.9)
    parser.add_argument("--c1p", type=float, default=30e-15, help="T1 primary, single-ended (F)")
    parser.add_argument("--c1s", type=float, default=40e-15, help="T1 secondary, differential (F)")
    parser.add_argument("--r1p", type=float, default=2000.0, help="T1 primary shunt load (ohm)")
    parser.add_argument("--r1s", type=float, default=300.0, help="T1 secondary shunt load (ohm)")
    parser.add_argument("--c2p", type=float, default=20e-15)
    parser.add_argument("--c2s", type=float, default=45e-15)
    parser.add_argument("--r2p", type=float, default=600.0)
    parser.add_argument("--r2s", type=float, default=3000.0)
    parser.add_argument("--c3p", type=float, default=40e-15)
    parser.add_argument("--c3s", type=float, default=40e-15)
    parser.add_argument("--r3p", type=float, default=500.0)
    args = parser.parse_args()

    # Read Q1's fT from the table
    try:
        rows = hbt_tables.read_csv(args.table)
        point = hbt_tables.lookup(rows, args.q1_nx, args.q1_ic_ma)
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")
    ft = point["ft_ghz"] * 1e9
    print(f"Q1 Nx={args.q1_nx} at {args.q1_ic_ma} mA: fT {ft / 1e9:.0f} GHz, "
          f"gm/IC {point['gm_over_ic']:.1f}/V, input tilt "
          f"{20 * math.log10(BAND[1] / BAND[0]):.1f} dB over the band", flush=True)
    plan = {"ft": ft, "f_match": args.f_match, "q_match": args.q_match}

    # Search the T1 and T2 modes
    freq = np.linspace(BAND[0], BAND[1], 35)
    print("searching T1 and T2 modes with T3 fixed at "
          f"{T3_MODES[0] / 1e9:g} and {T3_MODES[1] / 1e9:g} GHz", flush=True)
    (ripple, modes1, modes2), t3 = search(freq, plan, args)

    # Report the plan
    print(f"\n{'coupling':<8} {'fL GHz':>7} {'fH GHz':>7} {'f0 GHz':>7} {'k':>6} "
          f"{'lp pH':>7} {'ls pH':>7}")
    stages = []
    for name, modes, caps, loads in (
            ("T1", modes1, (args.c1p, args.c1s), (1 / args.r1p, 1 / args.r1s)),
            ("T2", modes2, (args.c2p, args.c2s), (1 / args.r2p, 1 / args.r2s)),
            ("T3", T3_MODES, (args.c3p, args.c3s), t3[4:])):
        stage = stage_tuple(modes, caps, loads)
        stages.append(stage)
        f0, k = stage[0], stage[1]
        _, l1, l2 = coupled_pair(np.array([f0]), *stage)
        check_low, check_high = coupling_to_modes(f0, k)
        assert abs(check_low - modes[0]) < 1e3 and abs(check_high - modes[1]) < 1e3
        owner = "" if name != "T3" else "  (back end)"
        print(f"{name:<8} {modes[0] / 1e9:>7.1f} {modes[1] / 1e9:>7.1f} {f0 / 1e9:>7.1f} "
              f"{k:>6.3f} {l1 * 1e12:>7.0f} {l2 * 1e12:>7.0f}{owner}")

    gain = response_db(freq, plan, stages)
    gain -= gain.max()
    print(f"\nchain ripple over 26 to 43 GHz: {ripple:.2f} dB peak to peak")
    for f in (26e9, 30e9, 35e9, 40e9, 43e9):
        index = int(np.argmin(np.abs(freq - f)))
        print(f"  {f / 1e9:>4.0f} GHz  {gain[index]:6.2f} dB")
    if ripple > 2.0:
        print("warning: the stagger does not reach +/-1 dB with these loads")


if __name__ == "__main__":
    main()
